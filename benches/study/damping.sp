lovar damping study: 5% load steps at 0, 1.25 and 20 mA with 100 ns edges
.include spice/lovar.spice
.include benches/lib/load.spice
.include benches/lib/pins.spice
.param code=16
.options method=trap trtol=1 reltol=1e-4
vin VIN 0 pwl(0 0 1u {vdd})
vdvdd DVDD 0 pwl(0 0 1u {dvdd})
ven en_pulse 0 pwl(0 0 2u 0 2.01u {dvdd})
.subckt step_copy VIN DVDD en load
xpins VREF DVDD EN T4 T3 T2 T1 T0 en pins
xreg VIN 0 VOUT VREF DVDD EN T4 T3 T2 T1 T0 lovar
cl VOUT 0 100p
xload VOUT load load_sink
.ends step_copy
iload_0 0 l0 pwl(0 0 40u 0 40.1u 2u)
iload_1 0 l1 pwl(0 0 20u 0 30u 125u 40u 125u 40.1u 131.25u)
iload_2 0 l2 pwl(0 0 20u 0 30u 2m 40u 2m 40.1u 2.1m)
x0 VIN DVDD en_pulse l0 step_copy
x1 VIN DVDD en_pulse l1 step_copy
x2 VIN DVDD en_pulse l2 step_copy
.control
save v(x0.VOUT) v(x1.VOUT) v(x2.VOUT)
tran 2n 46u 0 5n uic
wrdata waves.txt v(x0.VOUT) v(x1.VOUT) v(x2.VOUT)
.endc
.end
