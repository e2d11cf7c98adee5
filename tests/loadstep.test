# known answers for the loadstep bench's release and crossing measurements

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib release.tcl]

# VOUT at LEVEL with a release at 10 us: it rises by PEAK over the 1 us ramp and falls back with time
# constant TAU, sampled every STEP from 0 to 50 us
proc release_trace {level peak tau {step 10e-9}} {
    set rows {}
    for {set i 0} {$i * $step <= 50e-6} {incr i} {
        set t [expr {$i * $step}]
        set v $level
        if {$t > 10e-6 && $t <= 11e-6} {
            set v [expr {$level + $peak * ($t - 10e-6) / 1e-6}]
        } elseif {$t > 11e-6} {
            set v [expr {$level + $peak * exp(-($t - 11e-6) / $tau)}]
        }
        lappend rows [list $t $v]
    }
    return $rows
}

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance ? 0 : "$value, not within $tolerance of $target"}
}

# An exponential from 1.2 V + 120 mV falls through 2% above 1.2 V (24 mV) after tau ln 5.
test recovery_known {a release of 120 mV with tau 1 us recovers in ln 5 us within 10 ns} -body {
    near [dict get [release::figures [release_trace 1.2 0.12 1e-6] 1 10e-6] settle] [expr {1e-6 * log(5.0)}] 10e-9
} -result 0

test recovery_scales {twice the time constant reads twice the recovery} -body {
    set one [dict get [release::figures [release_trace 1.2 0.12 1e-6] 1 10e-6] settle]
    set two [dict get [release::figures [release_trace 1.2 0.12 2e-6] 1 10e-6] settle]
    near [expr {$two / $one}] 2.0 0.01
} -result 0

test peak_known {the peak of the release is read to 0.1 mV} -body {
    near [dict get [release::figures [release_trace 1.2 0.12 1e-6] 1 10e-6] peak] 1.32 1e-4
} -result 0

test small_release {a release that stays within 2% reads no recovery time} -body {
    dict get [release::figures [release_trace 1.2 0.02 1e-6] 1 10e-6] settle
} -result 0.0

test coarse_steps {steps of 200 ns read the recovery within 20 ns} -body {
    near [dict get [release::figures [release_trace 1.2 0.12 1e-6 200e-9] 1 10e-6] settle] [expr {1e-6 * log(5.0)}] 20e-9
} -result 0

test no_return {a release still falling at the end of the window fails} -body {
    set rows [release_trace 1.2 0.3 100e-6]
    release::figures $rows 1 10e-6 20e-6
} -returnCodes error -match glob -result {*has not settled*}

test last_crossing {a second excursion above the band sets the recovery from its own fall} -body {
    set rows {}
    foreach row [release_trace 1.2 0.12 1e-6] {
        lassign $row t v
        if {$t > 15e-6 && $t < 16e-6} {set v 1.26}
        lappend rows [list $t $v]
    }
    near [dict get [release::figures $rows 1 10e-6] settle] 5e-6 20e-9
} -result 0

# crossings
test rise_time {a ramp through 1.2 mA is crossed where it reaches it} -body {
    set rows {}
    for {set i 0} {$i <= 100} {incr i} {
        lappend rows [list [expr {$i * 1e-8}] [expr {$i * 2e-5}]]
    }
    near [trace::when $rows 1 1.2e-3 rise 0 1e-6] 0.6e-6 1e-12
} -result 0

test no_crossing {a level never reached fails} -body {
    trace::when [list {0 0} {1e-6 1e-3} {2e-6 1e-3}] 1 1.2e-3 rise 0 2e-6
} -returnCodes error -match glob -result {*does not rise*}

test falling_not_rising {a falling crossing is not taken for a rising one} -body {
    trace::when [list {0 2e-3} {1e-6 0} {2e-6 0}] 1 1.2e-3 rise 0 2e-6
} -returnCodes error -match glob -result {*does not rise*}

cleanupTests
