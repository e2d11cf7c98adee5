#!/usr/bin/env tclsh
# Accuracy after trim: the tester procedure trims the part at 27 C, 2.5 V and 1 mA, then one deck
# measures load regulation at the corner's own supply and temperature and sweeps VIN 1.8, 2.5 and
# 3.3 V by 0, 1 and 20 mA at the trimmed code, once per temperature.

set root [pwd]
source [file join $root benches lib ngspice.tcl]
source [file join $root benches lib trim_reading.tcl]
source [file join $root tester lovar_trim.tcl]

set folder $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)

set trim [trim_part $folder $header $netlist $root]
set code [dict get $trim code]
puts "trim_code = $code"
puts "vout_trim_v = [dict get $trim vout]"

set deck [ngspice::head "lovar accuracy at code $code" $header $netlist $root \
    ".param code=$code regulation=1 sweep=0" \
    ".options method=trap trtol=1 reltol=1e-4"]
append deck {
.param vin_a={sweep*1.8 + (1 - sweep)*vdd}
.param vin_b={sweep*2.5 + (1 - sweep)*vdd}
.param vin_c={sweep*3.3 + (1 - sweep)*vdd}

* each supply of the sweep holds 20 and 1 mA for 15 us and 0 mA for 40 us, because the unloaded
* output settles slowly. The supply moves in 2 us while the load is high, since an unloaded output
* has only the divider to pull it down after a fast line step.
vin VIN 0 pwl(0 0 1u {vdd} 39u {vdd} 41u {vin_a} 111u {vin_a} 113u {vin_b} 186u {vin_b} 188u {vin_c})
vdvdd DVDD 0 pwl(0 0 1u {dvdd})
ven en_high 0 pwl(0 0 1u {dvdd})
xpins VREF DVDD EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 en_high pins
xdut VIN 0 VOUT VREF DVDD EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 lovar
cl VOUT 0 100p
xload VOUT load_control load_sink

* bench currents, a tenth of the load
iload_regulation 0 load_control pwl(0 0 70u 0 70.1u {2m*regulation})
iload_sweep 0 load_control pwl(0 0 38u 0 38.1u {2m*sweep} 55u {2m*sweep} 55.1u {0.1m*sweep}
+ 70u {0.1m*sweep} 70.1u 0 110u 0 110.1u {2m*sweep} 130u {2m*sweep} 130.1u {0.1m*sweep} 145u {0.1m*sweep}
+ 145.1u 0 185u 0 185.1u {2m*sweep} 205u {2m*sweep} 205.1u {0.1m*sweep} 220u {0.1m*sweep} 220.1u 0)

.control
* load regulation
save v(VOUT)
tran 50n 85u uic
meas tran vout_0 avg v(VOUT) from=50u to=54u
meas tran vout_20 avg v(VOUT) from=80u to=84u
let loadreg_mv_per_ma = abs(vout_0 - vout_20)*1000/20
echo "loadreg_mv_per_ma = $&loadreg_mv_per_ma"

* sweep at the trimmed code
alterparam regulation = 0
alterparam sweep = 1
reset
set vout_max = 0
set vout_min = 10
set points = 0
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
    let points = $points + 1
    set points = "$&points"
  end
end
echo "points = $points"
echo "vout_max_v = $vout_max"
echo "vout_min_v = $vout_min"
.endc
.end
}
set figures [ngspice::run $folder accuracy $deck {loadreg_mv_per_ma points vout_max_v vout_min_v}]

# every one of the 27 readings must have been taken from a finished transient
set handle [open [file join $folder accuracy.log]]
set log [read $handle]
close $handle
set readings [regexp -all -line {^level\s+=\s+\S+\s+from=} $log]
if {[dict get $figures points] != 27 || $readings != 27} {
    error "the sweep took [dict get $figures points] points and $readings readings, not 27"
}
foreach name {loadreg_mv_per_ma vout_max_v vout_min_v} {
    puts "$name = [dict get $figures $name]"
}
