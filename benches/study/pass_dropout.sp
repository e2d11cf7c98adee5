lovar_pass in dropout: inner nodes of the drive path where VOUT has fallen 1 % at 20 mA
.include spice/lovar.spice
.include benches/lib/load.spice
.include benches/lib/pins.spice
.param code=16
.options method=trap trtol=1 reltol=1e-4

vin VIN 0 pwl(0 0 1u 1.8 60u 1.8 210u 1.2)
vdvdd DVDD 0 pwl(0 0 1u {dvdd})
ven en_high 0 pwl(0 0 1u {dvdd})
xpins VREF DVDD EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 en_high pins
xdut VIN 0 VOUT VREF DVDD EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 lovar
cl VOUT 0 100p
iload 0 load_control pwl(0 0 20u 0 30u 2m)
xload VOUT load_control load_sink

.control
set num_threads=1
save v(VOUT) v(VIN) v(xdut.gate_small) v(xdut.gate_large) v(xdut.xpass.large_drive) v(xdut.xpass.replica_drain)
+ v(xdut.xpass.replica_source) v(xdut.xpass.large_on) v(xdut.xpass.clamp_bottom) v(xdut.xpass.pull_bias)
+ v(xdut.bias_shift) v(xdut.sense) v(xdut.xpass.decision) v(xdut.enable_vin) v(xdut.threshold)
+ @n.xdut.xpass.xmr1.nsg13_hv_pmos[ids] @n.xdut.xpass.xmn1.nsg13_hv_nmos[ids] @n.xdut.xpass.xmn2.nsg13_hv_nmos[ids]
+ @n.xdut.xpass.xmd.nsg13_hv_pmos[ids] @n.xdut.xpass.xmu1.nsg13_hv_pmos[ids] @n.xdut.xpass.xmb2.nsg13_hv_nmos[ids]
+ @n.xdut.xpass.xmf.nsg13_hv_pmos[ids] @n.xdut.xpass.xmp1.nsg13_hv_pmos[ids] @n.xdut.xpass.xmp2a.nsg13_hv_pmos[ids] @n.xdut.xpass.xma.nsg13_hv_pmos[ids]
tran 50n 210u uic
meas tran vout_start avg v(VOUT) from=50u to=60u
let limit = 0.99*vout_start
meas tran t_drop when v(VOUT)=$&limit fall=1 from=60u
meas tran vin_drop find v(VIN) at=$&t_drop
let vdo_mv = (vin_drop - limit)*1000
echo "vdo_mv = $&vdo_mv"

* inner nodes at the dropout point and at 20 mA with 1.8 V
foreach t_read 59e-6 $&t_drop
  meas tran gate_small_v find v(xdut.gate_small) at=$t_read
  meas tran gate_large_v find v(xdut.gate_large) at=$t_read
  meas tran large_drive_v find v(xdut.xpass.large_drive) at=$t_read
  meas tran replica_drain_v find v(xdut.xpass.replica_drain) at=$t_read
  meas tran replica_source_v find v(xdut.xpass.replica_source) at=$t_read
  meas tran large_on_v find v(xdut.xpass.large_on) at=$t_read
  meas tran bias_shift_v find v(xdut.bias_shift) at=$t_read
  meas tran clamp_bottom_v find v(xdut.xpass.clamp_bottom) at=$t_read
  meas tran i_replica_ua find @n.xdut.xpass.xmr1.nsg13_hv_pmos[ids] at=$t_read
  meas tran i_mn1_ua find @n.xdut.xpass.xmn1.nsg13_hv_nmos[ids] at=$t_read
  meas tran i_mn2_ua find @n.xdut.xpass.xmn2.nsg13_hv_nmos[ids] at=$t_read
  meas tran i_md_ua find @n.xdut.xpass.xmd.nsg13_hv_pmos[ids] at=$t_read
  meas tran i_mu1_ua find @n.xdut.xpass.xmu1.nsg13_hv_pmos[ids] at=$t_read
  meas tran i_mb2_ua find @n.xdut.xpass.xmb2.nsg13_hv_nmos[ids] at=$t_read
  meas tran i_mf_ua find @n.xdut.xpass.xmf.nsg13_hv_pmos[ids] at=$t_read
  meas tran i_mp1_ma find @n.xdut.xpass.xmp1.nsg13_hv_pmos[ids] at=$t_read
  meas tran i_mp2a_ma find @n.xdut.xpass.xmp2a.nsg13_hv_pmos[ids] at=$t_read
  meas tran i_assist_ua find @n.xdut.xpass.xma.nsg13_hv_pmos[ids] at=$t_read
end
.endc
.end
