# known answers for the PSRR bench's ripple measurement

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib ripple.tcl]
set work [file join $root build tests ripple]
file delete -force $work
file mkdir $work

# VIN at 2.5 V with 50 mV of 10 kHz from 60 us, VOUT at 1.2 V with AMPLITUDE of it delayed by
# PHASE degrees and DRIFT volts a second, sampled at steps that cycle through STEPS from 0 to 262 us
proc supply_pair {amplitude phase drift steps} {
    set omega [expr {2.0 * acos(-1) * 10e3}]
    set shift [expr {$phase * acos(-1) / 180.0}]
    set rows {}
    set t 0.0
    set k 0
    while {$t <= 262e-6} {
        set x [expr {max($t - 60e-6, 0.0)}]
        set vin [expr {2.5 + 0.05 * sin($omega * $x)}]
        set vout [expr {1.2 + $drift * $t + $amplitude * sin($omega * $x - $shift)}]
        lappend rows [list $t $vin $vout]
        set t [expr {$t + [lindex $steps [expr {$k % [llength $steps]}]]}]
        incr k
    }
    return $rows
}

proc rejection {rows} {
    set a_in [ripple::amplitude $rows 1 10e3 160e-6 260e-6]
    set a_out [ripple::amplitude $rows 2 10e3 160e-6 260e-6]
    expr {20.0 * log10($a_in / $a_out)}
}

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance ? 0 : "$value, not within $tolerance of $target"}
}

test even_steps {50 uV on VOUT against 50 mV reads 60 dB within 0.05 dB at 50 ns steps} -body {
    near [rejection [supply_pair 50e-6 30 0 {50e-9}]] 60.0 0.05
} -result 0

test uneven_steps {uneven steps of 0.2 to 1.3 us read 60 dB within 0.1 dB} -body {
    near [rejection [supply_pair 50e-6 30 0 {0.2e-6 1.3e-6 0.7e-6 0.45e-6 1.1e-6}]] 60.0 0.1
} -result 0

test drift {a drift of 10 mV a millisecond under the ripple reads 60 dB within 0.1 dB} -body {
    near [rejection [supply_pair 50e-6 75 10.0 {0.2e-6 1.3e-6 0.7e-6}]] 60.0 0.1
} -result 0

test phase {every phase of the output reads the same} -body {
    set readings [lmap phase {0 90 180 270} {rejection [supply_pair 50e-6 $phase 0 {50e-9}]}]
    expr {[tcl::mathfunc::max {*}$readings] - [tcl::mathfunc::min {*}$readings] < 0.01}
} -result 1

test amplitude_in_volts {the amplitude itself is read, 50 mV within 0.1%} -body {
    near [ripple::amplitude [supply_pair 50e-6 0 0 {50e-9}] 1 10e3 160e-6 260e-6] 0.05 50e-6
} -result 0

test harmonics {a second and a third harmonic as large as the ripple leave its reading within 0.1 dB} -body {
    set rows {}
    set omega [expr {2.0 * acos(-1) * 10e3}]
    foreach row [supply_pair 50e-6 30 10.0 {0.2e-6 1.3e-6 0.7e-6}] {
        lassign $row t vin vout
        set x [expr {$t - 60e-6}]
        lappend rows [list $t $vin [expr {$vout + 50e-6 * sin(2 * $omega * $x) + 50e-6 * cos(3 * $omega * $x)}]]
    }
    near [rejection $rows] 60.0 0.1
} -result 0

test other_frequency {a 20 kHz ripple on VOUT alone reads as none at 10 kHz} -body {
    set rows {}
    for {set i 0} {$i <= 5240} {incr i} {
        set t [expr {$i * 50e-9}]
        lappend rows [list $t 2.5 [expr {1.2 + 1e-3 * sin(2.0 * acos(-1) * 20e3 * $t)}]]
    }
    expr {[ripple::amplitude $rows 2 10e3 160e-6 260e-6] < 1e-8}
} -result 1

test doubled_ripple {twice the output ripple reads 6 dB less} -body {
    near [expr {[rejection [supply_pair 50e-6 30 0 {50e-9}]] - [rejection [supply_pair 100e-6 30 0 {50e-9}]]}] 6.02 0.02
} -result 0

# windows the measurement must refuse
test part_period {a window of one and a half periods fails} -body {
    ripple::amplitude [supply_pair 50e-6 0 0 {50e-9}] 1 10e3 110e-6 260e-6
} -returnCodes error -match glob -result {*not a whole number*}

test short_trace {a trace that ends inside the window fails} -body {
    ripple::amplitude [lrange [supply_pair 50e-6 0 0 {50e-9}] 0 4000] 1 10e3 160e-6 260e-6
} -returnCodes error -match glob -result {*does not cover*}

test sparse_trace {a window with too few points fails} -body {
    ripple::amplitude [supply_pair 50e-6 0 0 {20e-6}] 1 10e3 160e-6 260e-6
} -returnCodes error -match glob -result {*too few*}

cleanupTests
