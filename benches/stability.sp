lovar loop stability: outer loop at feedback and inner loop through cb, at four loads
* The operating point of the whole regulator does not solve as a DC problem in ngspice, so the loop
* gains are taken from a transient: each loop is opened by a probe source (benches/lib/probed.spice)
* that injects a 6 ns pulse once the copy has settled, and the loop gain is the ratio of the
* spectra of the responses on both sides of the probe. The outer loop is probed by a voltage in
* series with the gate input at feedback; the inner loop, in series with cb, by a voltage and a
* current pulse one after the other, combined after Middlebrook. A first transient on a copy of
* its own finds switch-in and switch-out; the small-state load then rises slowly to just below
* switch-in, and the large-state load visits 3 mA before it settles just above switch-out.
.include benches/lib/probed.spice
.include benches/lib/load.spice
.include benches/lib/pins.spice
.param code=16 measure=0 i_small=100u i_large=100u
.options method=trap trtol=1 reltol=1e-4

vin VIN 0 pwl(0 0 1u {vdd})
vdvdd DVDD 0 pwl(0 0 1u {dvdd})
vsearch en_search 0 pwl(0 0 1u {dvdd*(1 - measure)})
vmeasure en_measure 0 pwl(0 0 1u {dvdd*measure})

* threshold search copy: 0.3 to 3 to 0.3 mA over 200 us (bench current is a tenth)
xpins_s VREF_S DVDD EN_S T4_S T3_S T2_S T1_S T0_S en_search pins
xs VIN 0 VOUT_S VREF_S DVDD EN_S T4_S T3_S T2_S T1_S T0_S FB_S FB_S VOUT_S lovar_probed
cl_s VOUT_S 0 100p
iload_s 0 load_s pwl(0 30u 60u 30u 160u 300u 260u 30u)
xload_s VOUT_S load_s load_sink

* probe pulses: outer at 100 us, inner voltage at 125 us, inner current at 150 us
vpulse_outer pulse_outer 0 pulse(0 50m 100u 1n 1n 4n 1)
vpulse_inner pulse_inner 0 pulse(0 50m 125u 1n 1n 4n 1)
vpulse_current pulse_current 0 pulse(0 50m 150u 1n 1n 4n 1)

.subckt probed_copy VIN DVDD en load pulse_outer pulse_inner pulse_current
xpins VREF DVDD EN T4 T3 T2 T1 T0 en pins
xreg VIN 0 VOUT VREF DVDD EN T4 T3 T2 T1 T0 DIV EA CB lovar_probed
eouter EA DIV pulse_outer 0 1
einner CB VOUT pulse_inner 0 1
ginner 0 CB pulse_current 0 1m
cl VOUT 0 100p
xload VOUT load load_sink
.ends probed_copy

iload_0 0 l0 0
iload_1 0 l1 pwl(0 0 20u 0 60u {i_small})
iload_2 0 l2 pwl(0 0 20u 0 21u 300u 40u 300u 50u {i_large})
iload_3 0 l3 pwl(0 0 20u 0 21u 2m)
x0 VIN DVDD en_measure l0 pulse_outer pulse_inner pulse_current probed_copy
x1 VIN DVDD en_measure l1 pulse_outer pulse_inner pulse_current probed_copy
x2 VIN DVDD en_measure l2 pulse_outer pulse_inner pulse_current probed_copy
x3 VIN DVDD en_measure l3 pulse_outer pulse_inner pulse_current probed_copy

.control
* switch-in and switch-out on a slow ramp
save v(VIN) v(xs.xpass.large_on)
tran 50n 270u uic
let half = v(VIN)[length(time)-1]/2
meas tran t_on when v(xs.xpass.large_on)=$&half rise=1 from=55u
meas tran t_off when v(xs.xpass.large_on)=$&half fall=1 from=160u
let i_on_ma = 0.3 + 2.7*(t_on - 60e-6)/100e-6
let i_off_ma = 3 - 2.7*(t_off - 160e-6)/100e-6
echo "i_on_ma = $&i_on_ma"
echo "i_off_ma = $&i_off_ma"

* loads of the handover copies, in bench current
let small = 0.9*i_on_ma*1e-4
let large = 1.1*i_off_ma*1e-4
alterparam i_small = $&small
alterparam i_large = $&large
alterparam measure = 1
reset

save v(VIN) v(pulse_current)
foreach k 0 1 2 3
  save v(x{$k}.DIV) v(x{$k}.EA) v(x{$k}.VOUT) v(x{$k}.CB) v(x{$k}.xreg.xpass.large_on) i(e.x{$k}.einner)
end
tran 2n 175u 0 20n uic

* state of each copy just before the probes
let half = v(VIN)[length(time)-1]/2
foreach k 0 1 2 3
  meas tran level_$k find v(x{$k}.xreg.xpass.large_on) at=99u
  let state_$k = level_$k gt half
end
echo "state_noload = $&state_0"
echo "state_handover_small = $&state_1"
echo "state_handover_large = $&state_2"
echo "state_full = $&state_3"

* responses, each less its level before its own pulse, inside its own 24 us window
linearize
let t = time
let window_outer = (t ge 99.9e-6) and (t lt 124e-6)
let window_inner = (t ge 124.9e-6) and (t lt 149e-6)
let window_current = (t ge 149.9e-6) and (t lt 174e-6)
foreach k 0 1 2 3
  meas tran div0 find v(x{$k}.DIV) at=99.9u
  meas tran ea0 find v(x{$k}.EA) at=99.9u
  meas tran out0 find v(x{$k}.VOUT) at=124.9u
  meas tran cb0 find v(x{$k}.CB) at=124.9u
  meas tran ia0 find i(e.x{$k}.einner) at=149.9u
  let r_div_$k = (v(x{$k}.DIV) - div0)*window_outer
  let r_ea_$k = (v(x{$k}.EA) - ea0)*window_outer
  let r_out_$k = (v(x{$k}.VOUT) - out0)*window_inner
  let r_cb_$k = (v(x{$k}.CB) - cb0)*window_inner
  let r_ia_$k = (i(e.x{$k}.einner) - ia0)*window_current
end
let r_inj = 1m*v(pulse_current)*window_current
set specwindow = none
fft r_inj r_div_0 r_ea_0 r_out_0 r_cb_0 r_ia_0 r_div_1 r_ea_1 r_out_1 r_cb_1 r_ia_1 r_div_2 r_ea_2 r_out_2 r_cb_2 r_ia_2 r_div_3 r_ea_3 r_out_3 r_cb_3 r_ia_3

* loop gains: outer from the voltage probe, inner after Middlebrook
foreach k 0 1 2 3
  let outer_$k = -r_div_$k/r_ea_$k
  let tv = -r_out_$k/r_cb_$k
  let ti = r_ia_$k/(r_inj - r_ia_$k)
  let inner_$k = (tv*ti - 1)/(tv + ti + 2)
end

* smallest margin over every unity crossing of both loops, 20 kHz to 50 MHz
let f = real(frequency)
let n = length(f)
let first = 0
while f[first] < 20e3
  let first = first + 1
end
let last = first
while f[last] < 50e6
  let last = last + 1
end
foreach k 0 1 2 3
  let pm_$k = 999
  let gm_$k = 999
  let fu_$k = 0
  foreach curve outer_$k inner_$k
    let tc = $curve
    let mag = db(tc)
    let ph = cph(tc)*180/pi
    let ph = ph - 360*floor((ph[first] + 180)/360)
    let crossings = 0
    let i = first
    while i < last
      if mag[i]*mag[i+1] <= 0
        let x = mag[i]/(mag[i] - mag[i+1])
        let crossing_phase = ph[i] + x*(ph[i+1] - ph[i])
        let crossing_phase = crossing_phase - 360*floor((crossing_phase + 180)/360)
        let margin = 180 - abs(crossing_phase)
        if margin < pm_$k
          let pm_$k = margin
        end
        if fu_$k = 0
          let fu_$k = f[i] + x*(f[i+1] - f[i])
        end
        let crossings = crossings + 1
      end
      let turn = floor((ph[i] + 180)/360)
      let turn_next = floor((ph[i+1] + 180)/360)
      if turn ne turn_next
        let boundary = 360*turn_next - 180
        if turn_next < turn
          let boundary = 360*turn - 180
        end
        let g = -(mag[i] + (mag[i+1] - mag[i])*(boundary - ph[i])/(ph[i+1] - ph[i]))
        if g < gm_$k
          let gm_$k = g
        end
      end
      let i = i + 1
    end
    if crossings = 0
      if mag[first] > 0
        let pm_$k = -999
      end
    end
  end
end

echo "pm_noload_deg = $&pm_0"
echo "pm_handover_small_deg = $&pm_1"
echo "pm_handover_large_deg = $&pm_2"
echo "pm_full_deg = $&pm_3"
echo "gm_noload_db = $&gm_0"
echo "gm_handover_small_db = $&gm_1"
echo "gm_handover_large_db = $&gm_2"
echo "gm_full_db = $&gm_3"
echo "fu_noload_hz = $&fu_0"
echo "fu_handover_small_hz = $&fu_1"
echo "fu_handover_large_hz = $&fu_2"
echo "fu_full_hz = $&fu_3"
.endc
.end
