lovar quiescent current at zero load, enabled and settled
.include spice/lovar.spice
.include benches/lib/load.spice
.include benches/lib/pins.spice
.param code=16
.options method=trap trtol=1 reltol=1e-4

vin VIN 0 pwl(0 0 1u {vdd})
vdvdd DVDD 0 pwl(0 0 1u {dvdd})
ven en_pulse 0 pwl(0 0 5u 0 5.01u {dvdd})
xpins VREF DVDD EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 en_pulse pins
xdut VIN 0 VOUT VREF DVDD EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 lovar
cl VOUT 0 100p
iload 0 load_control 0
xload VOUT load_control load_sink

.control
save v(VOUT) i(vin)
tran 50n 150u uic
meas tran iq_a avg i(vin) from=100u to=150u
let iq_ua = -iq_a*1e6
meas tran vout_v avg v(VOUT) from=100u to=150u
echo "iq_ua = $&iq_ua"
echo "vout_noload_v = $&vout_v"
.endc
.end
