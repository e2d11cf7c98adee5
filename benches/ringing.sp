lovar ringing: closed-loop steps of 5% of the load with 100 ns edges at each stability load and state
* A first transient on a copy of its own finds switch-in and switch-out. Then the small-state load
* rises slowly to just below switch-in, the large-state load visits 3 mA and settles just above
* switch-out, and every copy takes a 5% step up at 80 us and back at 90 us (20 uA at zero load).
* Every copy's bench current is at least 1 nA, because the sink's diode node has no conductance
* at zero current and the first step of a ramp from zero stalls the time step there.
.include spice/lovar.spice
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
xs VIN 0 VOUT_S VREF_S DVDD EN_S T4_S T3_S T2_S T1_S T0_S lovar
cl_s VOUT_S 0 100p
iload_s 0 load_s pwl(0 30u 60u 30u 160u 300u 260u 30u)
xload_s VOUT_S load_s load_sink

.subckt step_copy VIN DVDD en load
xpins VREF DVDD EN T4 T3 T2 T1 T0 en pins
xreg VIN 0 VOUT VREF DVDD EN T4 T3 T2 T1 T0 lovar
cl VOUT 0 100p
xload VOUT load load_sink
.ends step_copy

iload_0 0 l0 pwl(0 1n 80u 1n 80.1u 2u 90u 2u 90.1u 1n)
iload_1 0 l1 pwl(0 1n 20u 1n 60u {i_small} 80u {i_small} 80.1u {1.05*i_small} 90u {1.05*i_small}
+ 90.1u {i_small})
iload_2 0 l2 pwl(0 1n 20u 1n 21u 300u 40u 300u 50u {i_large} 80u {i_large} 80.1u {1.05*i_large}
+ 90u {1.05*i_large} 90.1u {i_large})
iload_3 0 l3 pwl(0 1n 20u 1n 21u 2m 80u 2m 80.1u 2.1m 90u 2.1m 90.1u 2m)
x0 VIN DVDD en_measure l0 step_copy
x1 VIN DVDD en_measure l1 step_copy
x2 VIN DVDD en_measure l2 step_copy
x3 VIN DVDD en_measure l3 step_copy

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

let small = 0.9*i_on_ma*1e-4
let large = 1.1*i_off_ma*1e-4
alterparam i_small = $&small
alterparam i_large = $&large
alterparam measure = 1
reset

save v(VIN) v(x0.VOUT) v(x1.VOUT) v(x2.VOUT) v(x3.VOUT) v(x1.xreg.xpass.large_on) v(x2.xreg.xpass.large_on)
tran 20n 100u uic
let half = v(VIN)[length(time)-1]/2
meas tran level_small find v(x1.xreg.xpass.large_on) at=79u
meas tran level_large find v(x2.xreg.xpass.large_on) at=79u
let state_handover_small = level_small gt half
let state_handover_large = level_large gt half
echo "state_handover_small = $&state_handover_small"
echo "state_handover_large = $&state_handover_large"

* damping from the first three extremes after each edge
* An extreme counts once the output has come back from it by a band of 5% of the largest
* deviation after the edge, so that solver noise makes no extremes. Peak-to-peak swings are
* compared, not extremes, because the centre of the ringing drifts slightly from the final level.
* A swing that never clears the band is taken as twice the band, which gives a lower bound.
let tv = time
let n = length(tv)
foreach k 0 1 2 3
  let zeta_$k = 1
  foreach edge 80 90
    let t0 = $edge*1e-6 + 0.1e-6
    let t1 = t0 + 8e-6
    let t2 = t1 + 1e-6
    meas tran final avg v(x{$k}.VOUT) from=$&t1 to=$&t2
    let d = v(x{$k}.VOUT) - final
    meas tran d_high max v(x{$k}.VOUT) from=$&t0 to=$&t1
    meas tran d_low min v(x{$k}.VOUT) from=$&t0 to=$&t1
    let band = 0.05*abs(d_high - final)
    if abs(d_low - final) > abs(d_high - final)
      let band = 0.05*abs(d_low - final)
    end
    if band < 20e-6
      let band = 20e-6
    end
    let x1 = 0
    let x2 = 0
    let x3 = 0
    let found = 0
    let direction = 0
    let extreme = 0
    let i = 0
    while i < n
      if tv[i] > t0
        if tv[i] < t1
          if direction = 0
            let direction = 1
            if d[i] < 0
              let direction = -1
            end
            let extreme = d[i]
          else
            if direction*(d[i] - extreme) > 0
              let extreme = d[i]
            end
            if direction*(extreme - d[i]) > band
              let found = found + 1
              if found = 1
                let x1 = extreme
              end
              if found = 2
                let x2 = extreme
              end
              if found = 3
                let x3 = extreme
              end
              let direction = -direction
              let extreme = d[i]
            end
          end
        end
      end
      let i = i + 1
    end
    let zeta = 1
    if found > 0
      let swing1 = abs(x1 - x2)
      let swing2 = abs(x2 - x3)
      if found < 2
        let swing1 = abs(x1) + band
      end
      if found < 3
        let swing2 = 2*band
      end
      let r = swing1/swing2
      let zeta = 0
      if r > 1
        let zeta = ln(r)/sqrt(pi*pi + ln(r)*ln(r))
      end
    end
    echo "edge $edge copy $k: extremes $&found, swings $&x1 $&x2 $&x3"
    if zeta < zeta_$k
      let zeta_$k = zeta
    end
  end
end
echo "zeta_noload = $&zeta_0"
echo "zeta_handover_small = $&zeta_1"
echo "zeta_handover_large = $&zeta_2"
echo "zeta_full = $&zeta_3"
.endc
.end
