lovar accuracy after trim: 1.8 to 3.3 V, -40 to 105 C, 0 to 20 mA
* Three runs, chosen by parameters: load regulation at the corner's own supply and temperature,
* the trim search at 27 C, 2.5 V and 1 mA, then the sweep at the trimmed code, once per temperature.
.include spice/lovar.spice
.include benches/lib/load.spice
.include benches/lib/pins.spice
.include benches/lib/trim_steps.spice
.param code=16 regulation=1 trimming=0 sweep=0 vin_start={vdd}
.param vin_a={sweep*1.8 + (1 - sweep)*vin_start}
.param vin_b={sweep*2.5 + (1 - sweep)*vin_start}
.param vin_c={sweep*3.3 + (1 - sweep)*vin_start}
.options method=trap trtol=1 reltol=1e-4

* each supply of the sweep holds 20 and 1 mA for 15 us and 0 mA for 40 us, because the unloaded
* output settles slowly. The supply moves in 2 us while the load is high, since an unloaded output
* has only the divider to pull it down after a fast line step.
vin VIN 0 pwl(0 0 1u {vin_start} 39u {vin_start} 41u {vin_a} 111u {vin_a} 113u {vin_b} 186u {vin_b}
+ 188u {vin_c})
vdvdd DVDD 0 pwl(0 0 1u {dvdd})
ven en_high 0 pwl(0 0 1u {dvdd})
xpins VREF DVDD EN static4 static3 static2 static1 static0 en_high pins
xsteps step4 step3 step2 step1 step0 trim_steps
xselect4 static4 step4 TRIM4 select
xselect3 static3 step3 TRIM3 select
xselect2 static2 step2 TRIM2 select
xselect1 static1 step1 TRIM1 select
xselect0 static0 step0 TRIM0 select
xdut VIN 0 VOUT VREF DVDD EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 lovar
cl VOUT 0 100p
xload VOUT load_control load_sink

* bench currents, a tenth of the load
iload_regulation 0 load_control pwl(0 0 70u 0 70.1u {2m*regulation})
iload_trim 0 load_control dc {0.1m*trimming}
iload_sweep 0 load_control pwl(0 0 38u 0 38.1u {2m*sweep} 55u {2m*sweep} 55.1u {0.1m*sweep}
+ 70u {0.1m*sweep} 70.1u 0 110u 0 110.1u {2m*sweep} 130u {2m*sweep} 130.1u {0.1m*sweep} 145u {0.1m*sweep}
+ 145.1u 0 185u 0 185.1u {2m*sweep} 205u {2m*sweep} 205.1u {0.1m*sweep} 220u {0.1m*sweep} 220.1u 0)

* bench switch between the static and the stepping trim pins
.subckt select static step out
rstatic static out {1 + 1e9*trimming}
rstep step out {1 + 1e9*(1 - trimming)}
.ends select

.control
* load regulation
save v(VOUT)
tran 50n 85u uic
meas tran vout_0 avg v(VOUT) from=50u to=54u
meas tran vout_20 avg v(VOUT) from=80u to=84u
let loadreg_mv_per_ma = abs(vout_0 - vout_20)*1000/20
echo "loadreg_mv_per_ma = $&loadreg_mv_per_ma"

* trim search
alterparam regulation = 0
alterparam trimming = 1
alterparam vin_start = 2.5
reset
option temp=27
tran 50n 168u uic
let trim_code = 16
let best = 1
let c = 0
while c < 32
  let t_read = 40e-6 + c*4e-6 + 2.8e-6
  let t_end = t_read + 1e-6
  meas tran level avg v(VOUT) from=$&t_read to=$&t_end
  if abs(level - 1.2) < best
    let best = abs(level - 1.2)
    let trim_code = c
  end
  let c = c + 1
end
echo "trim_code = $&trim_code"

* sweep at the trimmed code
alterparam trimming = 0
alterparam sweep = 1
alterparam code = $&trim_code
reset
set vout_max = 0
set vout_min = 10
foreach temperature -40 27 105
  option temp=$temperature
  tran 50n 260u uic
  foreach t_read 54 69 109 129 144 184 204 219 259
    let t_end = $t_read*1e-6
    let t_begin = t_end - 3e-6
    meas tran level avg v(VOUT) from=$&t_begin to=$&t_end
    if level > $vout_max
      set vout_max = "$&level"
    end
    if level < $vout_min
      set vout_min = "$&level"
    end
  end
end
echo "vout_max_v = $vout_max"
echo "vout_min_v = $vout_min"
.endc
.end
