lovar error amplifier inner nodes at 0, 1 and 20 mA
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
iload 0 load_control pwl(0 1n 40u 1n 41u 0.1m 70u 0.1m 71u 2m)

.control
save v(VOUT) v(VIN) v(xdut.gate_small) v(xdut.xea.vcn) v(xdut.xea.fold_b) v(xdut.xea.tail)
+ v(xdut.xea.vbn) v(xdut.xea.mirror_b) v(xdut.xea.out_a) v(xdut.xea.vcp)
tran 50n 100u uic
* 0 mA at 39 us, 1 mA at 69 us, 20 mA at 99 us
foreach at 39u 69u 99u
  meas tran vout_level find v(VOUT) at=$at
  meas tran gate_small find v(xdut.gate_small) at=$at
  meas tran vcn find v(xdut.xea.vcn) at=$at
  meas tran fold_b find v(xdut.xea.fold_b) at=$at
  meas tran tail find v(xdut.xea.tail) at=$at
  meas tran vbn find v(xdut.xea.vbn) at=$at
  meas tran mirror_b find v(xdut.xea.mirror_b) at=$at
  meas tran out_a find v(xdut.xea.out_a) at=$at
  meas tran vcp find v(xdut.xea.vcp) at=$at
  let headroom = tail - fold_b
  echo "at $at: vout $&vout_level gate_small $&gate_small fold_b $&fold_b pair_headroom $&headroom mirror_b $&mirror_b out_a $&out_a vcp $&vcp"
end
.endc
.end
