lovar_divider study: trim ratios, steps, tap resistance, feedback corner, shifter current
.options method=trap reltol=1e-4
.param late=0 code_late=15
.param bit0={code_late - 2*floor(code_late/2)}
.param bit1={floor(code_late/2) - 2*floor(code_late/4)}
.param bit2={floor(code_late/4) - 2*floor(code_late/8)}
.param bit3={floor(code_late/8) - 2*floor(code_late/16)}
.param bit4={floor(code_late/16) - 2*floor(code_late/32)}

* supplies and forced output
vin VIN vin_ramp dc {vdd}
vinramp vin_ramp 0 pwl(0 {-vdd*late} 5u 0)
vdvdd DVDD dvdd_delay dc {dvdd}
vdvddlate dvdd_delay 0 pwl(0 {-dvdd*late} 8u {-dvdd*late} 8.1u 0)
vforce force 0 dc 1.2 ac 1
rforce force VOUT 100

* trim inputs through 1 kohm
vtrim0 trim_source0 trim_delay0 dc {dvdd*late*bit0}
vtrim1 trim_source1 trim_delay1 dc {dvdd*late*bit1}
vtrim2 trim_source2 trim_delay2 dc {dvdd*late*bit2}
vtrim3 trim_source3 trim_delay3 dc {dvdd*late*bit3}
vtrim4 trim_source4 trim_delay4 dc {dvdd*late*bit4}
vtrimlate0 trim_delay0 0 pwl(0 {-dvdd*late*bit0} 8u {-dvdd*late*bit0} 8.1u 0)
vtrimlate1 trim_delay1 0 pwl(0 {-dvdd*late*bit1} 8u {-dvdd*late*bit1} 8.1u 0)
vtrimlate2 trim_delay2 0 pwl(0 {-dvdd*late*bit2} 8u {-dvdd*late*bit2} 8.1u 0)
vtrimlate3 trim_delay3 0 pwl(0 {-dvdd*late*bit3} 8u {-dvdd*late*bit3} 8.1u 0)
vtrimlate4 trim_delay4 0 pwl(0 {-dvdd*late*bit4} 8u {-dvdd*late*bit4} 8.1u 0)
rtrim0 trim_source0 TRIM0 1k
rtrim1 trim_source1 TRIM1 1k
rtrim2 trim_source2 TRIM2 1k
rtrim3 trim_source3 TRIM3 1k
rtrim4 trim_source4 TRIM4 1k

* error amplifier gate and test current
cgate feedback 0 30f
itap 0 feedback dc 0 ac 0

xdut VIN 0 DVDD VOUT feedback TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 lovar_divider

.control
set num_threads=1
let high = 0
op
let high = v(dvdd)
destroy $curplot

* every code at dc
let ratio = vector(32)
let ivin = vector(32)
let i_string = 0
let n = 0
while n < 32
  let level = high*(n - 2*floor(n/2))
  alter vtrim0 dc = $&level
  let level = high*(floor(n/2) - 2*floor(n/4))
  alter vtrim1 dc = $&level
  let level = high*(floor(n/4) - 2*floor(n/8))
  alter vtrim2 dc = $&level
  let level = high*(floor(n/8) - 2*floor(n/16))
  alter vtrim3 dc = $&level
  let level = high*(floor(n/16) - 2*floor(n/32))
  alter vtrim4 dc = $&level
  op
  let ratio[n] = v(feedback)/v(vout)
  let ivin[n] = -i(vin)
  if n = 16
    let i_string = -i(vforce)
  end
  destroy $curplot
  let n = n + 1
end

let target = 0.6/ratio
let step = target[1,31] - target[0,30]
let ratio_c0 = ratio[0]
let ratio_c16 = ratio[16]
let ratio_c31 = ratio[31]
let step_min_mv = vecmin(step)*1e3
let step_max_mv = vecmax(step)*1e3
let monotonic = 0
if vecmin(step) > 0
  let monotonic = 1
end
let i_string_ua = i_string*1e6
let iq_shifter_ua = vecmax(abs(ivin))*1e6
echo "ratio_c0 = $&ratio_c0"
echo "ratio_c16 = $&ratio_c16"
echo "ratio_c31 = $&ratio_c31"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "monotonic = $&monotonic"
echo "i_string_ua = $&i_string_ua"
echo "iq_shifter_ua = $&iq_shifter_ua"

* ac at codes 0, 16 and 31
let codes = vector(3)
let codes[1] = 16
let codes[2] = 31
let corner = vector(3)
let resistance = vector(3)
let gain_dev_db = 0
let phase_dev_deg = 0
let k = 0
while k < 3
  let c = codes[k]
  let level = high*(c - 2*floor(c/2))
  alter vtrim0 dc = $&level
  let level = high*(floor(c/2) - 2*floor(c/4))
  alter vtrim1 dc = $&level
  let level = high*(floor(c/4) - 2*floor(c/8))
  alter vtrim2 dc = $&level
  let level = high*(floor(c/8) - 2*floor(c/16))
  alter vtrim3 dc = $&level
  let level = high*(floor(c/16) - 2*floor(c/32))
  alter vtrim4 dc = $&level

  alter vforce acmag = 1
  alter itap acmag = 0
  ac dec 10 1k 10g
  let f = real(frequency)
  let gain = db(v(feedback)/v(vout))
  let phase = 180/pi*cph(v(feedback)/v(vout))
  let corner[k] = f[length(f)-1]
  let j = 1
  while j < length(f)
    if gain[j] < gain[0] - 3
      let corner[k] = f[j-1]*exp(ln(f[j]/f[j-1])*(gain[j-1] - gain[0] + 3)/(gain[j-1] - gain[j]))
      break
    end
    let j = j + 1
  end
  let j = 0
  while f[j] < 100e6
    if abs(gain[j] - gain[0]) > gain_dev_db
      let gain_dev_db = abs(gain[j] - gain[0])
    end
    if abs(phase[j]) > phase_dev_deg
      let phase_dev_deg = abs(phase[j])
    end
    let j = j + 1
  end
  destroy $curplot

  alter vforce acmag = 0
  alter itap acmag = 1
  ac lin 1 1 1
  let resistance[k] = abs(v(feedback))
  destroy $curplot
  let k = k + 1
end

let r_tap_kohm = vecmax(resistance)/1e3
let f_pole_mhz = vecmin(corner)/1e6
echo "r_tap_kohm = $&r_tap_kohm"
echo "f_pole_mhz = $&f_pole_mhz"
echo "gain_dev_db = $&gain_dev_db"
echo "phase_dev_deg = $&phase_dev_deg"

* VIN first, then DVDD with code 15
alterparam late = 1
reset
* the 20 ns step limit avoids a stop on a too small timestep at ss_cold with VIN 3.3 V
tran 20n 15u 0 20n
meas tran iq_off avg i(vin) from=6u to=8u
let iq_nodvdd_ua = -iq_off*1e6
let t = time
let last = length(t) - 1
let before = 0
while before < last - 1
  if t[before + 1] > 7.9e-6
    break
  end
  let before = before + 1
end
if t[last] < 14.9e-6
  echo "divider.sp: the transient stopped early"
end
let early = vector(5)
let final = vector(5)
let swing = v(xdut.shift0) - v(xdut.shift0_n)
let early[0] = swing[before]
let final[0] = swing[last]
let swing = v(xdut.shift1) - v(xdut.shift1_n)
let early[1] = swing[before]
let final[1] = swing[last]
let swing = v(xdut.shift2) - v(xdut.shift2_n)
let early[2] = swing[before]
let final[2] = swing[last]
let swing = v(xdut.shift3) - v(xdut.shift3_n)
let early[3] = swing[before]
let final[3] = swing[last]
let swing = v(xdut.shift4) - v(xdut.shift4_n)
let early[4] = swing[before]
let final[4] = swing[last]
let top = v(vin)
let top = top[last]

let code_nodvdd = 0
let code_late = 0
let half_selected = 0
let b = 0
while b < 5
  if early[b] > 0.8*top
    let code_nodvdd = code_nodvdd + 2^b
  end
  if final[b] > 0.8*top
    let code_late = code_late + 2^b
  end
  if abs(early[b]) < 0.8*top
    let half_selected = half_selected + 1
  end
  if abs(final[b]) < 0.8*top
    let half_selected = half_selected + 1
  end
  let b = b + 1
end
echo "iq_nodvdd_ua = $&iq_nodvdd_ua"
echo "code_nodvdd = $&code_nodvdd"
echo "code_late = $&code_late"
echo "half_selected = $&half_selected"
.endc

.end
