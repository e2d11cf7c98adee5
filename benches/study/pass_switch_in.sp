lovar_pass switch-in and switch-out in load current, read at VOUT on a slow ramp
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

* bench current a tenth of the nominal load: 0.03 to 0.3 mA and back over 100 us each
iload 0 load_control pwl(0 30u 60u 30u 160u 300u 260u 30u)

.control
set num_threads=1
save v(VIN) v(xdut.xpass.large_on) i(vload_meter) i(iload)
tran 50n 260u uic
let half = v(VIN)[length(time)-1]/2
meas tran t_in when v(xdut.xpass.large_on)=$&half rise=1 from=55u
meas tran t_out when v(xdut.xpass.large_on)=$&half fall=1 from=160u
meas tran load_in find i(vload_meter) at=$&t_in
meas tran load_out find i(vload_meter) at=$&t_out
let switch_in_ma = load_in*1e3
let switch_out_ma = load_out*1e3
echo "switch_in_ma = $&switch_in_ma"
echo "switch_out_ma = $&switch_out_ma"
.endc
.end
