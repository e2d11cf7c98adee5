# Peak and recovery of VOUT after a load release. Used by the loadstep bench and by its known-answer
# tests.

source [file join [file dirname [info script]] trace.tcl]
namespace eval release {}

# After the release edge at EDGE with a ramp of RAMP, over a window of WINDOW from 0.1 us before the
# edge: the highest VOUT, and the time from the end of the ramp until VOUT last falls through 2%
# above its level over the window's last 2 us (0 when it stays below that after the ramp). A level
# that still moves by 0.2% over 2 us is not a settled one, and no recovery is read against it.
proc release::figures {trace column edge {ramp 1e-6} {window 30e-6}} {
    set start [expr {$edge - 0.1e-6}]
    set stop [expr {$start + $window}]
    set from [expr {$edge + $ramp}]
    set high [lindex [trace::extremes $trace $column $start $stop] 0]
    set final [trace::average $trace $column [expr {$stop - 2e-6}] $stop]
    set before [trace::average $trace $column [expr {$stop - 4e-6}] [expr {$stop - 2e-6}]]
    if {abs($final - $before) > 0.002 * $final} {
        error "VOUT moves [format %.2f [expr {1e3 * ($final - $before)}]] mV over the window's last 2 us, so it has not settled within the window"
    }
    set band [expr {1.02 * $final}]
    set settle 0.0
    if {[lindex [trace::extremes $trace $column $from $stop] 0] >= $band} {
        set settle [expr {[trace::when $trace $column $band fall $from $stop last] - $from}]
    }
    dict create peak $high final $final settle $settle
}
