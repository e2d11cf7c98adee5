# known answers for the stability bench's loop-gain measurement

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib margin.tcl]
source [file join $root benches lib ngspice.tcl]
set work [file join $root build tests margin]
file delete -force $work
file mkdir $work

# expected figures of a loop K / prod(1 + jf/p), poles real
proc expected {gain poles} {
    set magnitude {{gain poles f} {
        set m $gain
        foreach p $poles {set m [expr {$m / hypot(1.0, $f / $p)}]}
        return $m
    }}
    set low 1.0
    set high 1e12
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[apply $magnitude $gain $poles $middle] > 1.0} {set low $middle} else {set high $middle}
    }
    set phase 0.0
    foreach p $poles {set phase [expr {$phase + atan($low / $p) * 180.0 / acos(-1)}]}
    list $low [expr {180.0 - $phase}]
}

# the two-loop case run as the bench runs it: four ac runs, one table each
proc run_case {folder {mangle {}}} {
    global root
    set handle [open [file join $root tests cases two_loops.sp]]
    set network [read $handle]
    close $handle
    set vectors {v(DIV) v(EA) i(vouter) v(VOUT) v(CB) i(vinner)}
    set tables {}
    foreach {run magnitudes} {outer_v {1 0 0 0} outer_i {0 1 0 0} inner_v {0 0 1 0} inner_i {0 0 0 1}} {
        lassign $magnitudes a b c d
        set deck [string map [list @OUTER_V@ $a @OUTER_I@ $b @INNER_V@ $c @INNER_I@ $d] $network]
        append deck ".control\nop\nac dec 40 100 1g\nset wr_vecnames=false\n"
        append deck "wrdata ac_$run.txt [join $vectors]\n.endc\n.end\n"
        ngspice::run $folder $run $deck {}
        set path [file join $folder ac_$run.txt]
        if {$mangle ne ""} {
            {*}$mangle $path $run
        }
        lappend tables [margin::read_table $path [llength $vectors]]
    }
    lassign [margin::probe_gains $tables 0] outer inner
    list [margin::figures $outer] [margin::figures $inner]
}

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

set known [run_case $work]
lassign [expected [expr {0.9 * 200}] {10e3 1.5e6}] outer_fu outer_pm
lassign [expected [expr {0.5 * 300}] {20e3 2e6 8e6}] inner_fu inner_pm

test outer_margin {outer probe reads its known phase margin within 1 degree} -body {
    near [dict get [lindex $known 0] phase_margin] $outer_pm 1.0
} -result 1

test outer_unity {outer probe reads its unity frequency within 3 percent} -body {
    near [expr {[dict get [lindex $known 0] unity_hz] / $outer_fu}] 1.0 0.03
} -result 1

test inner_margin {inner probe, both sides finite, reads its known margin within 1 degree} -body {
    near [dict get [lindex $known 1] phase_margin] $inner_pm 1.0
} -result 1

test inner_unity {inner probe reads its unity frequency within 3 percent} -body {
    near [expr {[dict get [lindex $known 1] unity_hz] / $inner_fu}] 1.0 0.03
} -result 1

test probes_distinct {a swapped probe would show: the two known margins differ by 15 degrees} -body {
    expr {abs($outer_pm - $inner_pm) > 15.0}
} -result 1

# a voltage run alone misreads the inner loop, since both sides of its probe are finite
test voltage_alone_misreads {the inner probe's voltage ratio alone is off by more than 2 degrees} -body {
    set tables {}
    foreach run {outer_v outer_i inner_v inner_i} {
        lappend tables [margin::read_table [file join $work ac_$run.txt] 6]
    }
    set points {}
    foreach row [lindex $tables 2] {
        set tv [margin::scale [margin::div [lrange $row 10 11] [lrange $row 13 14]] -1]
        lappend points [list [lindex $row 0] {*}$tv]
    }
    expr {abs([dict get [margin::figures $points] phase_margin] - $inner_pm) > 2.0}
} -result 1

# a flipped sign: the loop gain negated reads a different margin
test flipped_sign {a negated loop gain reads no margin near the known one} -body {
    set flipped {}
    foreach row [margin::figures_input_outer $work] {
        lassign $row f re im
        lappend flipped [list $f [expr {-$re}] [expr {-$im}]]
    }
    set pm [dict get [margin::figures $flipped] phase_margin]
    expr {abs($pm - $outer_pm) > 20.0}
} -setup {
    proc margin::figures_input_outer {folder} {
        set tables {}
        foreach run {outer_v outer_i inner_v inner_i} {
            lappend tables [margin::read_table [file join $folder ac_$run.txt] 6]
        }
        lindex [margin::probe_gains $tables 0] 0
    }
} -result 1

test doubled_frequency {a table read at twice its frequencies misses the unity check} -body {
    set points {}
    foreach row [margin::figures_input_outer $work] {
        lassign $row f re im
        lappend points [list [expr {2 * $f}] $re $im]
    }
    near [expr {[dict get [margin::figures $points] unity_hz] / $outer_fu}] 1.0 0.03
} -result 0

# worst of several crossings, in both orders
proc synthetic {rows} {
    set points {}
    foreach row $rows {
        lassign $row f db degrees
        set m [expr {pow(10.0, $db / 20.0)}]
        set r [expr {$degrees * acos(-1) / 180.0}]
        lappend points [list $f [expr {$m * cos($r)}] [expr {$m * sin($r)}]]
    }
    return $points
}
set three_crossings {
    {1e4 20 -100} {1e5 10 -100} {2e5 -6 -100} {3e5 -6 -100} {4e5 -6 -150} {5e5 -6 -150} {6e5 6 -150}
    {7e5 6 -170} {8e5 6 -170} {2e6 -20 -170} {1e7 -40 -170}
}
test worst_last {the smallest margin is taken when it lies at the last crossing} -body {
    set figures [margin::figures [synthetic $three_crossings]]
    list [format %.1f [dict get $figures phase_margin]] [dict get $figures crossings]
} -result {10.0 3}

test worst_first {the smallest margin is taken when it lies at the first crossing} -body {
    set rows {
        {1e4 20 -170} {1e5 10 -170} {2e5 -6 -170} {3e5 -6 -170} {4e5 -6 -150} {5e5 -6 -150} {6e5 6 -150}
        {7e5 6 -100} {8e5 6 -100} {2e6 -20 -100} {1e7 -40 -100}
    }
    set figures [margin::figures [synthetic $rows]]
    list [format %.1f [dict get $figures phase_margin]] [dict get $figures crossings]
} -result {10.0 3}

test below_unity {a loop gain that never reaches unity sets no margin and gives its peak} -body {
    set figures [margin::figures [synthetic {{1e4 -10 -20} {1e5 -4.5 -60} {1e6 -40 -120}}]]
    list [dict get $figures crossings] [format %.1f [dict get $figures peak_db]] \
        [format %.3g [dict get $figures peak_hz]] [dict exists $figures phase_margin]
} -result {0 -4.5 1e+05 0}

test above_unity {a loop gain above unity over the whole band has no margin to read and fails} -body {
    margin::figures [synthetic {{1e4 40 -20} {1e5 20 -60} {1e6 3 -120}}]
} -returnCodes error -match glob -result {*stays above unity*}

# missing and garbled input
test missing_table {a missing ac table fails} -body {
    margin::read_table [file join $work no_such_table.txt] 6
} -returnCodes error -match glob -result {no ac data*}

test garbled_table {a table with a word in place of a number fails} -body {
    run_case [file join $work garbled] {apply {{path run} {
        if {$run ne "inner_i"} return
        set handle [open $path]
        set text [read $handle]
        close $handle
        regsub {\S+} [lindex [split $text \n] 5] nan garbled_line
        set lines [lreplace [split $text \n] 5 5 $garbled_line]
        set handle [open $path w]
        puts -nonewline $handle [join $lines \n]
        close $handle
    }}}
} -setup {file mkdir [file join $work garbled]} -returnCodes error -match glob -result {*not a number*}

test truncated_table {a table cut short in a line fails} -body {
    run_case [file join $work truncated] {apply {{path run} {
        if {$run ne "outer_i"} return
        set handle [open $path]
        set text [read $handle]
        close $handle
        set handle [open $path w]
        puts -nonewline $handle [string range $text 0 [expr {[string length $text] / 2}]]
        close $handle
    }}}
} -setup {file mkdir [file join $work truncated]} -returnCodes error -match glob -result {*numbers a line*}

cleanupTests
