lovar error amplifier output headroom and branch currents with no load
.include spice/lovar.spice
.include benches/lib/load.spice
.include benches/lib/pins.spice
.param code=16
.options method=trap trtol=1 reltol=1e-4

vin VIN 0 pwl(0 0 1u {vdd})
vdvdd DVDD 0 pwl(0 0 1u {dvdd})
ven en_pulse 0 pwl(0 0 2u 0 2.01u {dvdd})
xpins VREF DVDD EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 en_pulse pins
xdut VIN 0 VOUT VREF DVDD EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 lovar
cl VOUT 0 100p
xload VOUT load_control load_sink
iload 0 load_control pwl(0 1n 40u 1n 41u 0.1m 70u 0.1m)

.control
save v(VOUT) v(VIN) v(xdut.gate_small) v(xdut.feedback) v(xdut.reference_soft) v(xdut.boost)
+ v(xdut.xea.mirror_b) v(xdut.xea.vcp) v(xdut.xea.catch_ref) v(xdut.xea.release_catch) v(xdut.xea.fold_b)
+ @n.xdut.xea.xmcatch.nsg13_hv_pmos[ids] @n.xdut.xea.xmpc2.nsg13_hv_pmos[ids] @n.xdut.xea.xmpm2.nsg13_hv_pmos[ids]
+ @n.xdut.xea.xmnc2.nsg13_hv_nmos[ids] @n.xdut.xea.xmro.nsg13_hv_nmos[ids] @n.xdut.xpass.xmp1.nsg13_hv_pmos[ids]
+ @n.xdut.xea.xmpb0.nsg13_hv_pmos[ids] @n.xdut.xea.xmpt.nsg13_hv_pmos[ids]
tran 50n 70u uic
* 0 mA at 39 us, 1 mA at 69 us
let offset = v(xdut.feedback) - v(xdut.reference_soft)
let gate_drop = v(VIN) - v(xdut.gate_small)
let mirror_drop = v(VIN) - v(xdut.xea.mirror_b)
let vcp_drop = v(VIN) - v(xdut.xea.vcp)
let catch_drop = v(VIN) - v(xdut.xea.catch_ref)
let boost_drop = v(VIN) - v(xdut.boost)
foreach at 39u 69u
  meas tran vout_level find v(VOUT) at=$at
  meas tran offset_v find offset at=$at
  meas tran gate_small find gate_drop at=$at
  meas tran mirror_b find mirror_drop at=$at
  meas tran vcp find vcp_drop at=$at
  meas tran catch_ref find catch_drop at=$at
  meas tran release_catch find v(xdut.xea.release_catch) at=$at
  meas tran boost find boost_drop at=$at
  meas tran i_catch find @n.xdut.xea.xmcatch.nsg13_hv_pmos[ids] at=$at
  meas tran i_cascode_p find @n.xdut.xea.xmpc2.nsg13_hv_pmos[ids] at=$at
  meas tran i_mirror find @n.xdut.xea.xmpm2.nsg13_hv_pmos[ids] at=$at
  meas tran i_cascode_n find @n.xdut.xea.xmnc2.nsg13_hv_nmos[ids] at=$at
  meas tran i_discharge find @n.xdut.xea.xmro.nsg13_hv_nmos[ids] at=$at
  meas tran i_mp1 find @n.xdut.xpass.xmp1.nsg13_hv_pmos[ids] at=$at
  meas tran i_master find @n.xdut.xea.xmpb0.nsg13_hv_pmos[ids] at=$at
  meas tran i_tail find @n.xdut.xea.xmpt.nsg13_hv_pmos[ids] at=$at
end
.endc
.end
