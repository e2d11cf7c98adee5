# A settled state carried from one ngspice run into the next, and the bench sources that go on
# from it

namespace eval settled {}

# .ic lines from the last point of an ascii raw file. Nodes whose names match SKIP (a regular
# expression) are left out, because the next deck drives them from its own sources.
proc settled::conditions {raw skip} {
    set lines {}
    foreach line [split [ngspice::nodesets $raw] \n] {
        if {![regexp {^\.nodeset v\(([^)]*)\)=(\S+)$} $line -> node value]} {
            error "$raw: not a node voltage: $line"
        }
        if {[regexp -nocase -- $skip $node]} continue
        lappend lines ".ic v($node)=$value"
    }
    if {[llength $lines] == 0} {
        error "$raw: every node is driven by the next deck"
    }
    join $lines \n
}

# Corners of a piecewise-linear source, a flat list of times and values, from time START on and
# moved back by START, so that a run that starts from the state at START sees the same waveform.
# The value at START is interpolated.
proc settled::shift {corners start} {
    if {[llength $corners] < 2 || [llength $corners] % 2} {
        error "corners come in pairs of time and value: $corners"
    }
    set shifted {}
    set previous {}
    foreach {t v} $corners {
        if {$previous ne "" && $t < [lindex $previous 0]} {
            error "time $t comes after [lindex $previous 0]"
        }
        if {$t > $start} {
            if {[llength $shifted] == 0} {
                if {$previous eq ""} {
                    set level $v
                } else {
                    lassign $previous t0 v0
                    set level [expr {$v0 + ($v - $v0) * ($start - $t0) / ($t - $t0)}]
                }
                lappend shifted 0.0 $level
            }
            lappend shifted [expr {$t - $start}] $v
        }
        set previous [list $t $v]
    }
    if {[llength $shifted] == 0} {
        lappend shifted 0.0 [lindex $corners end]
    }
    return $shifted
}

# a source's pwl() from a list of corners, times in seconds
proc settled::pwl {corners} {
    set words {}
    foreach {t v} $corners {
        lappend words [format %.10g $t] [format %.10g $v]
    }
    return "pwl([join $words { }])"
}
