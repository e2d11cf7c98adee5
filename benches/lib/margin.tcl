# Loop-gain figures from ac data: phase margin over every unity crossing, gain margin, first unity
# frequency, or the peak of a loop gain that stays below unity. Used by the stability bench and by
# its known-answer tests.

namespace eval margin {}

# ac table written by ngspice wrdata: frequency, then real and imaginary part of each vector
proc margin::read_table {path columns} {
    if {![file exists $path]} {
        error "no ac data at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3 * $columns} {
            error "$path: expected [expr {3 * $columns}] numbers a line, read [llength $words]"
        }
        foreach word $words {
            if {![string is double -strict $word] || [regexp -nocase {nan|inf} $word]} {
                error "$path: not a number: $word"
            }
        }
        lappend rows $words
    }
    if {[llength $rows] < 10} {
        error "$path: [llength $rows] points, too few for a loop gain"
    }
    return $rows
}

# complex arithmetic on {re im} pairs
proc margin::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc margin::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0.0} {
        error "division by zero in a loop gain"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc margin::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc margin::scale {a k} {
    list [expr {[lindex $a 0] * $k}] [expr {[lindex $a 1] * $k}]
}

# Middlebrook's combination of the voltage and current ratios
proc margin::combine {tv ti} {
    set numerator [add [mul $tv $ti] {-1 0}]
    set denominator [add [add $tv $ti] {2 0}]
    div $numerator $denominator
}

# Loop gain at one probe: a voltage source whose + side drives the loop's input (forward) and whose
# - side is the loop's return (back), and a current source injecting into the + side. The voltage
# run gives v_back and v_forward, the current run gives the source's own current (forward to back).
proc margin::loop_gain {v_back v_forward toward_back} {
    set tv [scale [div $v_back $v_forward] -1]
    set ti [div $toward_back [add {1 0} [scale $toward_back -1]]]
    combine $tv $ti
}

# Loop gains of both probes of one copy, from the four ac tables (outer_v, outer_i, inner_v,
# inner_i, each a list of rows) whose columns per copy are v(back) v(forward) i(source) of the
# outer probe, then of the inner probe.
proc margin::probe_gains {tables copy} {
    lassign $tables outer_v outer_i inner_v inner_i
    set count [llength $outer_v]
    foreach table [list $outer_i $inner_v $inner_i] {
        if {[llength $table] != $count} {
            error "ac tables differ in length"
        }
    }
    set base [expr {18 * $copy}]
    set outer {}
    set inner {}
    foreach row_ov $outer_v row_oi $outer_i row_iv $inner_v row_ii $inner_i {
        set f [lindex $row_ov 0]
        foreach row [list $row_oi $row_iv $row_ii] {
            if {abs([lindex $row 0] - $f) > 1e-6 * $f} {
                error "ac tables disagree in frequency at $f Hz"
            }
        }
        set column {{row first} {lrange $row [expr {$first + 1}] [expr {$first + 2}]}}
        set gain_outer [loop_gain [apply $column $row_ov $base] [apply $column $row_ov [expr {$base + 3}]] \
            [apply $column $row_oi [expr {$base + 6}]]]
        set gain_inner [loop_gain [apply $column $row_iv [expr {$base + 9}]] [apply $column $row_iv [expr {$base + 12}]] \
            [apply $column $row_ii [expr {$base + 15}]]]
        lappend outer [list $f {*}$gain_outer]
        lappend inner [list $f {*}$gain_inner]
    }
    list $outer $inner
}

# Figures of one loop gain, given as a list of {frequency re im}. The phase is unwrapped from the
# lowest frequency, where a negative-feedback loop gain sits near 0 degrees.
proc margin::figures {points} {
    set previous ""
    set offset 0.0
    set unwrapped {}
    foreach point $points {
        lassign $point f re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0.0} {
            error "zero loop gain at $f Hz"
        }
        set phase [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        if {$previous ne ""} {
            while {$phase + $offset - $previous > 180.0} {set offset [expr {$offset - 360.0}]}
            while {$phase + $offset - $previous < -180.0} {set offset [expr {$offset + 360.0}]}
        }
        set previous [expr {$phase + $offset}]
        lappend unwrapped [list $f [expr {20.0 * log10($magnitude)}] $previous]
    }

    set phase_margin 999.0
    set gain_margin 999.0
    set unity 0.0
    set crossings 0
    for {set i 0} {$i < [llength $unwrapped] - 1} {incr i} {
        lassign [lindex $unwrapped $i] f0 m0 p0
        lassign [lindex $unwrapped [expr {$i + 1}]] f1 m1 p1

        # unity crossings, either direction
        if {($m0 > 0) != ($m1 > 0)} {
            set x [expr {$m0 / ($m0 - $m1)}]
            set p [expr {$p0 + $x * ($p1 - $p0)}]
            set wrapped [expr {$p - 360.0 * floor(($p + 180.0) / 360.0)}]
            set pm [expr {180.0 - abs($wrapped)}]
            if {$pm < $phase_margin} {set phase_margin $pm}
            if {$crossings == 0} {
                set unity [expr {exp(log($f0) + $x * (log($f1) - log($f0)))}]
            }
            incr crossings
        }

        # crossings of an odd multiple of 180 degrees
        set k0 [expr {floor(($p0 + 180.0) / 360.0)}]
        set k1 [expr {floor(($p1 + 180.0) / 360.0)}]
        if {$k0 != $k1} {
            set boundary [expr {360.0 * max($k0, $k1) - 180.0}]
            set x [expr {($boundary - $p0) / ($p1 - $p0)}]
            set gm [expr {-($m0 + $x * ($m1 - $m0))}]
            if {$gm < $gain_margin} {set gain_margin $gm}
        }
    }
    if {$crossings > 0} {
        return [dict create phase_margin $phase_margin gain_margin $gain_margin unity_hz $unity \
            crossings $crossings]
    }

    # A loop gain below unity over the whole band sets no phase margin, so its peak is returned
    # instead. One above unity over the whole band was measured over too short a band.
    set peak [lindex [lsort -real -index 1 $unwrapped] end]
    if {[lindex $peak 1] >= 0} {
        error "the loop gain stays above unity between [lindex $unwrapped 0 0] and [lindex $unwrapped end 0] Hz, so it has no margin to read"
    }
    dict create crossings 0 peak_db [lindex $peak 1] peak_hz [lindex $peak 0] gain_margin $gain_margin
}
