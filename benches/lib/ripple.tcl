# Amplitude of one frequency in a transient trace, read over whole periods. Used by the PSRR bench
# and by its known-answer tests.

source [file join [file dirname [info script]] trace.tcl]
namespace eval ripple {}

# Amplitude of the sine at FREQUENCY in COLUMN of TRACE (rows of time and values, time rising) over
# FROM to TO, which must span whole periods. The sine is fitted together with a straight line,
# because a plain correlation on a trace sampled at uneven steps turns its level and a slow drift
# into a false component of the size of the tiny ripple on VOUT.
proc ripple::amplitude {trace column frequency from to} {
    set periods [expr {($to - $from) * $frequency}]
    if {abs($periods - round($periods)) > 1e-6 || round($periods) < 1} {
        error "the window from $from to $to s holds $periods periods of $frequency Hz, not a whole number"
    }
    set first [lindex $trace 0 0]
    set last [lindex $trace end 0]
    if {$first > $from || $last < $to} {
        error "the trace from $first to $last s does not cover the window from $from to $to s"
    }
    set points [list [list $from [trace::at $trace $column $from]]]
    foreach row $trace {
        set t [lindex $row 0]
        if {$t > $from && $t < $to} {
            lappend points [list $t [lindex $row $column]]
        }
    }
    lappend points [list $to [trace::at $trace $column $to]]
    if {[llength $points] < 20} {
        error "[llength $points] points between $from and $to s, too few for a ripple"
    }

    # least squares over a level, a slope and the first three harmonics together, each point
    # weighted by its share of the window; the slope alone would lend part of a harmonic to the
    # fundamental
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set count [llength $points]
    set size 8
    set normal [lrepeat $size [lrepeat [expr {$size + 1}] 0.0]]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $points $i] t v
        set left [lindex $points [expr {max($i - 1, 0)}] 0]
        set right [lindex $points [expr {min($i + 1, $count - 1)}] 0]
        set w [expr {0.5 * ($right - $left)}]
        set x [expr {$t - $from}]
        set basis [list 1.0 [expr {$x * $frequency}]]
        foreach harmonic {1 2 3} {
            lappend basis [expr {sin($harmonic * $omega * $x)}] [expr {cos($harmonic * $omega * $x)}]
        }
        lappend basis $v
        for {set r 0} {$r < $size} {incr r} {
            set wr [expr {$w * [lindex $basis $r]}]
            for {set k $r} {$k <= $size} {incr k} {
                lset normal $r $k [expr {[lindex $normal $r $k] + $wr * [lindex $basis $k]}]
            }
        }
    }
    for {set r 1} {$r < $size} {incr r} {
        for {set k 0} {$k < $r} {incr k} {
            lset normal $r $k [lindex $normal $k $r]
        }
    }
    set solution [solve $normal]
    expr {hypot([lindex $solution 2], [lindex $solution 3])}
}

# Gaussian elimination with partial pivoting on an augmented matrix of N rows and N + 1 columns
proc ripple::solve {matrix} {
    set n [llength $matrix]
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set r [expr {$col + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $matrix $r $col]) > abs([lindex $matrix $pivot $col])} {set pivot $r}
        }
        if {[lindex $matrix $pivot $col] == 0.0} {
            error "the ripple fit is singular"
        }
        set row [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $col]
        lset matrix $col $row
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $col} continue
            set factor [expr {[lindex $matrix $r $col] / [lindex $matrix $col $col]}]
            for {set k $col} {$k <= $n} {incr k} {
                lset matrix $r $k [expr {[lindex $matrix $r $k] - $factor * [lindex $matrix $col $k]}]
            }
        }
    }
    set solution {}
    for {set r 0} {$r < $n} {incr r} {
        lappend solution [expr {[lindex $matrix $r $n] / [lindex $matrix $r $r]}]
    }
    return $solution
}
