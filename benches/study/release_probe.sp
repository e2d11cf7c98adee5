lovar release probe: gate_small, MP1 and the boost on the 20 to 0 mA release
.include spice/lovar.spice
.include benches/lib/load.spice
.include benches/lib/pins.spice
.param code=16
.options method=gear reltol=1e-4

vin VIN 0 pwl(0 0 1u {vdd})
vdvdd DVDD 0 pwl(0 0 1u {dvdd})
ven en_pulse 0 pwl(0 0 2u 0 2.01u {dvdd})
xpins VREF DVDD EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 en_pulse pins
xdut VIN 0 VOUT VREF DVDD EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 lovar
cl VOUT 0 100p
xload VOUT load_control load_sink
iload 0 load_control pwl(0 1n 20u 1n 21u 2m 60u 2m 60.1u 1n)

.control
save v(VOUT) v(VIN) v(xdut.gate_small) v(xdut.gate_large) v(xdut.boost) v(xdut.xdynamic.boost_gate) v(xdut.xea.fold_b)
+ @n.xdut.xdynamic.xme.nsg13_hv_nmos[ids] @n.xdut.xpass.xmp1.nsg13_hv_pmos[ids] @n.xdut.xea.xmnc2.nsg13_hv_nmos[ids]
tran 20n 80u uic
let vin_last = v(VIN)[length(time)-1]
foreach at 59u 60.5u 61u 62u 64u 67u 70u 75u 79u
  meas tran vout_level find v(VOUT) at=$at
  meas tran gs find v(xdut.gate_small) at=$at
  meas tran gl find v(xdut.gate_large) at=$at
  meas tran boost find @n.xdut.xdynamic.xme.nsg13_hv_nmos[ids] at=$at
  meas tran mp1 find @n.xdut.xpass.xmp1.nsg13_hv_pmos[ids] at=$at
  meas tran branch find @n.xdut.xea.xmnc2.nsg13_hv_nmos[ids] at=$at
  meas tran fold find v(xdut.xea.fold_b) at=$at
  let vsg = vin_last - gs
  let boost_ua = boost*1e6
  let mp1_ua = -mp1*1e6
  let branch_ua = branch*1e6
  echo "at $at: vout $&vout_level vin_minus_gate_small $&vsg gate_large $&gl boost_ua $&boost_ua mp1_ua $&mp1_ua branch_ua $&branch_ua fold_b $&fold"
end
.endc
.end
