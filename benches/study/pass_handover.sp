lovar_pass handover on a 0 to 20 mA edge: where the time from the 1.2 mA crossing goes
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
vload_meter VOUT load_in 0
xload load_in load_control load_sink

* 0 to 20 mA in 1 us at 60 us, bench current a tenth of the load
iload 0 load_control pwl(0 0 60u 0 61u 2m)

.control
set num_threads=1
save v(VOUT) v(VIN) i(vload_meter) v(xdut.gate_small) v(xdut.gate_large) v(xdut.sense) v(xdut.threshold)
+ v(xdut.xpass.decision) v(xdut.xpass.large_on_n) v(xdut.xpass.large_on) v(xdut.xpass.large_drive)
+ v(xdut.xpass.replica_drain) v(xdut.xpass.unit_source) v(xdut.sense_small_drain)
+ @n.xdut.xpass.xmp1.nsg13_hv_pmos[ids] @n.xdut.xpass.xmp2a.nsg13_hv_pmos[ids]
+ @n.xdut.xpass.xmsense1.nsg13_hv_pmos[ids] @n.xdut.xpass.xmd.nsg13_hv_pmos[ids]
+ @n.xdut.xpass.xmn2.nsg13_hv_nmos[ids] @n.xdut.xpass.xmu1.nsg13_hv_pmos[ids] @n.xdut.xpass.xmr1.nsg13_hv_pmos[ids]
+ @n.xdut.xpass.xmc1.nsg13_hv_pmos[ids] @n.xdut.xpass.xmp.nsg13_hv_pmos[ids] @n.xdut.xpass.xmf.nsg13_hv_pmos[ids]
+ @n.xdut.xpass.xma.nsg13_hv_pmos[ids]
tran 20n 62u 59u uic

let i_mp1 = @n.xdut.xpass.xmp1.nsg13_hv_pmos[ids]
let i_mp2 = 8*@n.xdut.xpass.xmp2a.nsg13_hv_pmos[ids]
let half = v(VIN)[length(time)-1]/2
meas tran t_cross when i(vload_meter)=1.2m rise=1 from=59u
meas tran t_mp1 when i_mp1=1.2m rise=1 from=59u
meas tran t_on when v(xdut.xpass.large_on)=$&half rise=1 from=59u
let share = i_mp2 - 0.1*i(vload_meter)
meas tran t_mp2 when share=0 rise=1 from=$&t_cross
let mp1_ns = (t_mp1 - t_cross)*1e9
let comparator_ns = (t_on - t_cross)*1e9
let handover_ns = (t_mp2 - t_cross)*1e9
echo "mp1_lag_ns = $&mp1_ns"
echo "t_comparator_ns = $&comparator_ns"
echo "t_handover_ns = $&handover_ns"
.endc
.end
