lovar error amplifier release path on the 20 to 0 mA edge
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

* 20 mA from 40 to 70 us, released in 1 us
iload 0 load_control pwl(0 0 40u 0 41u 2m 70u 2m 71u 0)

.control
save v(VOUT) v(VIN) v(xdut.gate_small) v(xdut.gate_large) v(xdut.boost) v(xdut.xea.catch_ref) v(xdut.xea.mirror_b)
+ @n.xdut.xea.xmcatch.nsg13_hv_pmos[ids] @n.xdut.xea.xmro.nsg13_hv_nmos[ids] @n.xdut.xpass.xmp1.nsg13_hv_pmos[ids]
+ @n.xdut.xea.xmpc2.nsg13_hv_pmos[ids] @n.xdut.xea.xmnc2.nsg13_hv_nmos[ids]
tran 20n 100u uic
meas tran settled avg v(VOUT) from=97u to=99u
meas tran peak max v(VOUT) from=70u to=99u
let band_high = settled*1.02
meas tran t_back when v(VOUT)=$&band_high fall=last from=71u to=99u
let settle_us = (t_back - 71e-6)*1e6
echo "settle_us = $&settle_us"
let gate_drop = v(VIN) - v(xdut.gate_small)
let catch_drop = v(VIN) - v(xdut.xea.catch_ref)
let large_drop = v(VIN) - v(xdut.gate_large)
foreach at 71.2u 71.5u 72u 72.5u 73u 74u
  meas tran vout_level find v(VOUT) at=$at
  meas tran gate find gate_drop at=$at
  meas tran large find large_drop at=$at
  meas tran catch_ua find @n.xdut.xea.xmcatch.nsg13_hv_pmos[ids] at=$at
  meas tran discharge_ua find @n.xdut.xea.xmro.nsg13_hv_nmos[ids] at=$at
  meas tran mp1_ua find @n.xdut.xpass.xmp1.nsg13_hv_pmos[ids] at=$at
  meas tran stack_ua find @n.xdut.xea.xmpc2.nsg13_hv_pmos[ids] at=$at
  meas tran cascode_ua find @n.xdut.xea.xmnc2.nsg13_hv_nmos[ids] at=$at
end
.endc
.end
