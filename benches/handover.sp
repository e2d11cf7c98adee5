lovar handover: slow load ramp through switch-in and back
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

* 0.3 mA settled, up to 3 mA over 100 us, back to 0.3 mA over 100 us (bench current is a tenth).
* The sink's gain falls from about 14 at 1 mA to 10.4 at 20 mA, so the thresholds are read from the
* metered load, not from the bench current.
iload 0 load_control pwl(0 30u 60u 30u 160u 300u 260u 30u 280u 30u)

.control
save v(VOUT) v(VIN) v(xdut.xpass.large_on) i(vload_meter)
tran 20n 280u uic
let half = v(VIN)[length(time)-1]/2
let large_on = v(xdut.xpass.large_on)
let tv = time
let changes = 0
let n = length(large_on)
let i = 1
while i < n
  if tv[i] > 55e-6
    if (large_on[i] - half)*(large_on[i-1] - half) < 0
      let changes = changes + 1
    end
  end
  let i = i + 1
end
let transitions = changes/2
echo "transitions = $&transitions"

meas tran t_rise when v(xdut.xpass.large_on)=$&half rise=1 from=55u
meas tran t_fall when v(xdut.xpass.large_on)=$&half fall=1 from=55u
meas tran i_on find i(vload_meter) at=$&t_rise
meas tran i_off find i(vload_meter) at=$&t_fall
let i_on_ma = i_on*1000
let i_off_ma = i_off*1000
echo "i_on_ma = $&i_on_ma"
echo "i_off_ma = $&i_off_ma"

* deviation during the ramp from the level before it
meas tran level find v(VOUT) at=59u
meas tran high max v(VOUT) from=60u to=260u
meas tran low min v(VOUT) from=60u to=260u
let dev_ramp_mv = (high - level)*1000
if (level - low)*1000 > dev_ramp_mv
  let dev_ramp_mv = (level - low)*1000
end
echo "dev_ramp_mv = $&dev_ramp_mv"

let ratio = i_on_ma/i_off_ma
echo "ratio = $&ratio"
.endc
.end
