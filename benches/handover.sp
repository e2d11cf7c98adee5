lovar handover: slow load ramp through switch-in and back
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

* 0.3 mA settled, up to 3 mA over 100 us, back to 0.3 mA over 100 us (bench current is a tenth)
iload 0 load_control pwl(0 30u 60u 30u 160u 300u 260u 30u 280u 30u)

.control
save v(VOUT) v(VIN) v(xdut.xpass.large_on)
tran 20n 280u 0 200n uic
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
let i_on_ma = 0.3 + 2.7*(t_rise - 60e-6)/100e-6
let i_off_ma = 3 - 2.7*(t_fall - 160e-6)/100e-6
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
