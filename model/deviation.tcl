# step deviation of a VOUT trace: the largest excursion after each load edge from the level just before it

namespace eval deviation {}

# two numbers a line (time in s, VOUT in V), times rising; anything else stops
proc deviation::read_trace {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set times {}
    set values {}
    set number 0
    set previous -Inf
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]] || ![string is double -strict [lindex $fields 1]]} {
            error "$path line $number is not a time and a value: $line"
        }
        lassign $fields t v
        if {$t < $previous} {
            error "$path line $number goes back in time"
        }
        set previous $t
        lappend times $t
        lappend values $v
    }
    if {[llength $times] < 2} {
        error "$path holds no trace"
    }
    list $times $values
}

# value at time t, linear between samples
proc deviation::value_at {times values t} {
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t is outside the trace"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {set low $middle} else {set high $middle}
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {return $v1}
    expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}
}

# deviation in mV after each edge: the level is read `lead` before the edge and the excursion,
# either way, over `window` from there
proc deviation::per_edge {trace edges {lead 0.1e-6} {window 30e-6}} {
    lassign $trace times values
    if {[llength $edges] == 0} {
        error "no edges given"
    }
    set result {}
    foreach edge $edges {
        set start [expr {$edge - $lead}]
        set stop [expr {$start + $window}]
        if {$stop > [lindex $times end]} {
            error "the trace ends at [lindex $times end] s, before the window of the edge at $edge s closes"
        }
        set level [value_at $times $values $start]
        set high $level
        set low $level
        foreach t $times v $values {
            if {$t > $start && $t < $stop} {
                if {$v > $high} {set high $v}
                if {$v < $low} {set low $v}
            }
        }
        set v [value_at $times $values $stop]
        if {$v > $high} {set high $v}
        if {$v < $low} {set low $v}
        lappend result [expr {1e3 * max($high - $level, $level - $low)}]
    }
    return $result
}

proc deviation::largest {trace edges args} {
    tcl::mathfunc::max {*}[per_edge $trace $edges {*}$args]
}

# disagreement of the model with the transistors, in percent of the transistors' figure
proc deviation::error_pct {model transistors} {
    foreach value [list $model $transistors] {
        if {![string is double -strict $value]} {
            error "step deviation is not a number: $value"
        }
    }
    if {$transistors <= 0} {
        error "the transistors' step deviation is $transistors mV, so no error can be formed"
    }
    expr {abs(double($model) - $transistors) / $transistors * 100.0}
}
