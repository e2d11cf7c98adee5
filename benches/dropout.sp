lovar dropout at 20 mA: VIN ramped down slowly from 1.8 V
.include spice/lovar.spice
.include benches/lib/load.spice
.include benches/lib/pins.spice
.param code=16
.options method=trap trtol=1 reltol=1e-4

* 1.8 V while the regulator starts and settles, then down to 1.2 V over 150 us
vin VIN 0 pwl(0 0 1u 1.8 60u 1.8 210u 1.2)
vdvdd DVDD 0 pwl(0 0 1u {dvdd})
ven en_high 0 pwl(0 0 1u {dvdd})
xpins VREF DVDD EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 en_high pins
xdut VIN 0 VOUT VREF DVDD EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 lovar
cl VOUT 0 100p
iload 0 load_control pwl(0 0 20u 0 30u 2m)
xload VOUT load_control load_sink

.control
save v(VOUT) v(VIN) v(xdut.gate_small) v(xdut.gate_large)
tran 50n 210u uic
meas tran vout_start avg v(VOUT) from=50u to=60u
let limit = 0.99*vout_start
meas tran t_drop when v(VOUT)=$&limit fall=1 from=60u
meas tran vin_drop find v(VIN) at=$&t_drop
let vdo_mv = (vin_drop - limit)*1000
echo "vout_1v8_v = $&vout_start"
echo "vdo_mv = $&vdo_mv"

* both gates where VOUT has fallen 1 %: the array carries 20 mA there only with both near their floor
meas tran gate_small_v find v(xdut.gate_small) at=$&t_drop
meas tran gate_large_v find v(xdut.gate_large) at=$&t_drop
.endc
.end
