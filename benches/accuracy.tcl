#!/usr/bin/env tclsh
# Accuracy after trim: the tester procedure trims the part at 27 C, 2.5 V and 1 mA, then load
# regulation is measured at the corner's own supply and temperature, and VIN is swept 1.8, 2.5 and
# 3.3 V by 0, 1 and 20 mA at the trimmed code, once per temperature.
#
# Each temperature has one start-up of 37 us at the corner's supply with no load, and the load
# regulation run and the sweep go on from its last point as initial conditions.

set root [pwd]
source [file join $root benches lib ngspice.tcl]
source [file join $root benches lib trim_reading.tcl]
source [file join $root tester lovar_trim.tcl]

set folder $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set vdd $env(SIGNOFF_VDD)
set corner_temperature [format %g $env(SIGNOFF_TEMP)]

set trim [trim_part $folder $header $netlist $root]
set code [dict get $trim code]
puts "trim_code = $code"
puts "vout_trim_v = [dict get $trim vout]"

# the part between its sources and the control section, in the same order in every deck so that a
# mismatch sample draws the same devices
proc part {title sources} {
    global header netlist root code
    set deck [ngspice::head $title $header $netlist $root \
        ".param code=$code" \
        ".options method=trap trtol=1 reltol=1e-4"]
    append deck \n $sources {
xpins VREF DVDD EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 en_high pins
xdut VIN 0 VOUT VREF DVDD EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 lovar
cl VOUT 0 100p
xload VOUT load_control load_sink
}
}

# One run of the part at TEMPERATURE from time START to STOP of the sweep's time scale, a start-up
# where FROM is empty, else going on from the state of that name as initial conditions. VIN and
# LOAD are corners of the sources from time 0 (bench current, a tenth of the load), READINGS pairs
# of times between which VOUT is averaged, and STEP the largest time step. With KEEP, the last
# point is kept as the state of that name. A run that ngspice stops with a step above 50 ns is
# taken again with 50 ns.
proc segment {name temperature from start stop step vin load readings {keep {}}} {
    global folder states
    if {$from eq ""} {
        set sources "vin VIN 0 [settled::pwl $vin]\nvdvdd DVDD 0 pwl(0 0 1u {dvdd})\nven en_high 0 pwl(0 0 1u {dvdd})\n"
        append sources "iload 0 load_control [settled::pwl $load]\n"
        set uic " uic"
    } else {
        set sources "vin VIN 0 [settled::pwl [settled::shift $vin $start]]\nvdvdd DVDD 0 {dvdd}\nven en_high 0 {dvdd}\n"
        append sources "iload 0 load_control [settled::pwl [settled::shift $load $start]]\n[dict get $states $from]\n"
        set uic ""
    }
    set control "option temp=$temperature\n"
    set stored $start
    if {$keep ne ""} {
        set stored [expr {$stop - 0.1e-6}]
        foreach {begin end} $readings {
            set stored [expr {min($stored, $begin - 0.1e-6)}]
        }
        append control "set filetype=ascii\nsave all\n"
    } else {
        append control "save v(VOUT)\n"
    }
    append control "tran 50n [format %.10g [expr {$stop - $start}]] [format %.10g [expr {$stored - $start}]] STEP$uic\n"
    append control "rusage all\n"
    set names {}
    foreach {begin end} $readings {
        set k [llength $names]
        append control "meas tran reading_$k avg v(VOUT) from=[format %.10g [expr {$begin - $start}]]\
            to=[format %.10g [expr {$end - $start}]]\nprint reading_$k\n"
        lappend names reading_$k
    }
    if {$keep ne ""} {
        append control "write $name.raw\n"
    }
    set text [part "lovar accuracy: $name" $sources]
    append text ".control\n$control.endc\n.end\n"
    if {[catch {ngspice::run $folder $name [string map [list STEP $step] $text] $names} figures options]} {
        if {$step eq "50n"} {
            return -options $options $figures
        }
        puts "$name: [lindex [split $figures \n] 0], taken again with a largest step of 50 ns"
        set figures [ngspice::run $folder ${name}_fine [string map {STEP 50n} $text] $names]
    }
    if {$keep ne ""} {
        set raw [file join $folder $name.raw]
        dict set states $keep [settled::conditions $raw {^(vin|dvdd|en_high|xpins\..*)$}]
        file delete $raw
    }
    lmap reading $names {dict get $figures $reading}
}

# Start-ups, one per temperature, at the corner's supply with no load, which the load regulation
# run and the sweep have in common until 37 us
set start 37e-6
set states {}
foreach temperature [lsort -unique -real [list -40 27 105 $corner_temperature]] {
    segment startup_$temperature $temperature {} 0 $start 50n [list 0 0 1e-6 $vdd] {0 0 1e-6 0} {} \
        start_$temperature
}

# load regulation at the corner's supply and temperature: 0 mA until 70 us, then 20 mA
lassign [segment regulation $corner_temperature start_$corner_temperature $start 85e-6 50n \
    [list 0 0 1e-6 $vdd] {0 0 70e-6 0 70.1e-6 2e-3} {50e-6 54e-6 80e-6 84e-6}] vout_0 vout_20
puts "loadreg_mv_per_ma = [format %.6g [expr {abs($vout_0 - $vout_20) * 1000 / 20}]]"

# Sweep at the trimmed code. Each supply holds 20 and 1 mA for 15 us and 0 mA for 40 us, because
# the unloaded output settles slowly. The supply moves in 2 us while the load is high, since an
# unloaded output has only the divider to pull it down after a fast line step.
#
# The first reading still carries the start-up's soft start, which decays over some 10 us, and
# read 0.14 mV higher with a largest step of 200 ns, so the sweep keeps 50 ns until it. From
# 54.5 us on, 200 ns reads every level within 0.02 mV of 50 ns.
set vin [list 0 0 1e-6 $vdd 39e-6 $vdd 41e-6 1.8 111e-6 1.8 113e-6 2.5 186e-6 2.5 188e-6 3.3]
set load {0 0 38e-6 0 38.1e-6 2e-3 55e-6 2e-3 55.1e-6 0.1e-3 70e-6 0.1e-3 70.1e-6 0 110e-6 0
    110.1e-6 2e-3 130e-6 2e-3 130.1e-6 0.1e-3 145e-6 0.1e-3 145.1e-6 0 185e-6 0 185.1e-6 2e-3
    205e-6 2e-3 205.1e-6 0.1e-3 220e-6 0.1e-3 220.1e-6 0}
set times {}
foreach t {54e-6 69e-6 109e-6 129e-6 144e-6 184e-6 204e-6 219e-6 259e-6} {
    lappend times [expr {$t - 3e-6}] $t
}
set early 54.5e-6
set levels {}
foreach temperature {-40 27 105} {
    lappend levels {*}[segment sweep_${temperature}_first $temperature start_$temperature $start $early 50n \
        $vin $load [lrange $times 0 1] early_$temperature]
    lappend levels {*}[segment sweep_$temperature $temperature early_$temperature $early 260e-6 200n \
        $vin $load [lrange $times 2 end]]
}
puts "vout_max_v = [format %.6g [tcl::mathfunc::max {*}$levels]]"
puts "vout_min_v = [format %.6g [tcl::mathfunc::min {*}$levels]]"
