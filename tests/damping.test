# known answers for the ringing bench's damping measurement

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib damping.tcl]
set work [file join $root build tests damping]
file delete -force $work
file mkdir $work

# Output of a second-order loop of damping ZETA and natural frequency F_N after a load step at
# 1 us: a dip of about DEPTH that rings back to the level, sampled every STEP from 0 to 12 us. A
# second column holds the response mirrored (a release). Damping 1 gives a dip with no ringing.
proc second_order {zeta f_n depth {step 5e-9}} {
    set wn [expr {2.0 * acos(-1) * $f_n}]
    set rows {}
    for {set i 0} {$i * $step <= 12e-6} {incr i} {
        set t [expr {$i * $step}]
        set v 0.0
        if {$t > 1e-6} {
            set tau [expr {$t - 1e-6}]
            if {$zeta < 1.0} {
                set wd [expr {$wn * sqrt(1.0 - $zeta * $zeta)}]
                set v [expr {-$depth * exp(-$zeta * $wn * $tau) * sin($wd * $tau)}]
            } else {
                set v [expr {-$depth * 4.0 * (exp(-$wn * $tau / 2.0) - exp(-$wn * $tau))}]
            }
        }
        lappend rows [list $t [expr {1.2 + $v}] [expr {1.2 - $v}]]
    }
    return $rows
}

proc write_table {name rows} {
    global work
    set path [file join $work $name]
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join [lmap x $row {format %.10e $x}] "  "]
    }
    close $handle
    return $path
}

proc measured {zeta f_n height {column 1}} {
    set trace [trace::load [write_table case.txt [second_order $zeta $f_n $height]] 2]
    dict get [damping::figure $trace $column 1e-6 8e-6] zeta
}

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance ? 0 : "$value, not within $tolerance of $target"}
}

# known damping at 1 MHz, 3 mV steps as in the bench
foreach zeta {0.15 0.25 0.4 0.6} {
    test known_$zeta "a second-order step of damping $zeta reads within 0.02" -body {
        near [measured $zeta 1e6 3e-3] $zeta 0.02
    } -result 0
}

test known_fast {a 30 MHz ring of damping 0.2 sampled every 0.5 ns reads within 0.02} -body {
    set trace [second_order 0.2 30e6 3e-3 0.5e-9]
    near [dict get [damping::figure $trace 1 1e-6 8e-6] zeta] 0.2 0.02
} -result 0

test release_twin {a mirrored response (a release) reads as its step twin} -body {
    set trace [trace::load [write_table falling.txt [second_order 0.3 1e6 3e-3]] 2]
    near [dict get [damping::figure $trace 2 1e-6 8e-6] zeta] [dict get [damping::figure $trace 1 1e-6 8e-6] zeta] 1e-9
} -result 0

test halved_damping {half the damping does not read within 0.05 of the whole} -body {
    expr {abs([measured 0.2 1e6 3e-3] - 0.4) > 0.05}
} -result 1

test no_ringing {a dip with no ringing has one extreme and reads the lower bound near 0.6} -body {
    set trace [second_order 1.0 1e6 3e-3]
    set figures [damping::figure $trace 1 1e-6 8e-6]
    list [dict get $figures found] [format %.2f [dict get $figures zeta]]
} -result {1 0.60}

test noise_below_band {ripple of 5 uV on a settled trace makes no extremes} -body {
    set rows {}
    for {set i 0} {$i <= 2400} {incr i} {
        set t [expr {$i * 5e-9}]
        lappend rows [list $t [expr {1.2 + 5e-6 * sin(2.0 * acos(-1) * 20e6 * $t)}]]
    }
    dict get [damping::figure $rows 1 1e-6 8e-6] found
} -result 0

# missing and garbled input
test missing_trace {a missing trace fails} -body {
    trace::load [file join $work no_such_trace.txt] 2
} -returnCodes error -match glob -result {no trace at *}

test garbled_trace {a word in place of a number fails} -body {
    set rows [second_order 0.3 1e6 3e-3]
    set path [write_table garbled.txt $rows]
    set handle [open $path a]
    puts $handle "1.3e-05  nan  0.0"
    close $handle
    trace::load $path 2
} -returnCodes error -match glob -result {*not a number*}

test short_line {a line cut short fails} -body {
    set path [write_table short.txt [list {0 1 1} {1e-9 1}]]
    trace::load $path 2
} -returnCodes error -match glob -result {*expected 3 numbers*}

test time_backwards {a table whose time steps back fails} -body {
    set rows [second_order 0.3 1e6 3e-3]
    set path [write_table backwards.txt [concat $rows [list {1e-6 0 0}]]]
    trace::load $path 2
} -returnCodes error -match glob -result {*does not increase*}

test trace_too_short {a trace that ends inside the window fails} -body {
    set rows [lrange [second_order 0.3 1e6 3e-3] 0 1000]
    damping::figure $rows 1 1e-6 8e-6
} -returnCodes error -match glob -result {*the trace ends at*}

cleanupTests
