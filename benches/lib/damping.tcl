# Damping of a closed-loop step response. Used by the ringing bench and by its known-answer tests.

source [file join [file dirname [info script]] trace.tcl]
namespace eval damping {}

# Damping of COLUMN after an edge, from the first three extremes between START and START + WINDOW,
# against the level averaged over the following 1 us.
#
# The first swing starts where the trace first leaves a band of 5% of the largest deviation after
# the edge (at least 20 uV), and an extreme counts once the trace has come back from it by that
# band, so that solver noise makes no extremes. Peak-to-peak swings are
# compared, not extremes, because the centre of the ringing drifts slightly from the final level.
# A swing that never clears the band is taken as twice the band, which gives a lower bound.
proc damping::figure {trace column start {window 8e-6}} {
    set stop [expr {$start + $window}]
    set final [trace::average $trace $column $stop [expr {$stop + 1e-6}]]

    set largest 0.0
    set inside {}
    foreach row $trace {
        set t [lindex $row 0]
        if {$t > $start && $t < $stop} {
            set d [expr {[lindex $row $column] - $final}]
            lappend inside $d
            if {abs($d) > $largest} {set largest [expr {abs($d)}]}
        }
    }
    if {[llength $inside] < 10} {
        error "[llength $inside] points between $start and $stop s, too few for a step response"
    }
    set band [expr {max(0.05 * $largest, 20e-6)}]

    set extremes {}
    set direction 0
    foreach d $inside {
        if {$direction == 0} {
            if {abs($d) <= $band} continue
            set direction [expr {$d < 0 ? -1 : 1}]
            set extreme $d
            continue
        }
        if {$direction * ($d - $extreme) > 0} {
            set extreme $d
        }
        if {$direction * ($extreme - $d) > $band} {
            lappend extremes $extreme
            set direction [expr {-$direction}]
            set extreme $d
        }
    }

    set found [llength $extremes]
    lassign [concat $extremes 0 0 0] x1 x2 x3
    set zeta 1.0
    if {$found > 0} {
        set swing1 [expr {$found < 2 ? abs($x1) + $band : abs($x1 - $x2)}]
        set swing2 [expr {$found < 3 ? 2.0 * $band : abs($x2 - $x3)}]
        set r [expr {$swing1 / $swing2}]
        set zeta 0.0
        if {$r > 1.0} {
            set zeta [expr {log($r) / sqrt(acos(-1) ** 2 + log($r) ** 2)}]
        }
    }
    dict create zeta $zeta found $found extremes [lrange $extremes 0 2] band $band final $final
}
