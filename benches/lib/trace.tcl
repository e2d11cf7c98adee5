# Transient traces written by ngspice's wrdata with one time scale, for the measurements of the
# command benches

namespace eval trace {}

# wrdata table with one time scale: time, then one column a vector
proc trace::load {path columns} {
    if {![file exists $path]} {
        error "no trace at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows {}
    set previous -1.0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $columns + 1} {
            error "$path: expected [expr {$columns + 1}] numbers a line, read [llength $words]"
        }
        foreach word $words {
            if {![string is double -strict $word] || [regexp -nocase {nan|inf} $word]} {
                error "$path: not a number: $word"
            }
        }
        if {[lindex $words 0] <= $previous} {
            error "$path: time does not increase at [lindex $words 0]"
        }
        set previous [lindex $words 0]
        lappend rows $words
    }
    if {[llength $rows] < 10} {
        error "$path: [llength $rows] points, too few for a step response"
    }
    return $rows
}

# value of COLUMN at time T, linear between points
proc trace::at {trace column t} {
    set below [lindex $trace 0]
    foreach row $trace {
        if {[lindex $row 0] >= $t} {
            set t0 [lindex $below 0]
            set t1 [lindex $row 0]
            if {$t1 == $t0} {
                return [lindex $row $column]
            }
            set x [expr {($t - $t0) / ($t1 - $t0)}]
            return [expr {[lindex $below $column] + $x * ([lindex $row $column] - [lindex $below $column])}]
        }
        set below $row
    }
    error "the trace ends at [lindex $trace end 0] s, before $t s"
}

# time average of COLUMN from FROM to TO, trapezoidal
proc trace::average {trace column from to} {
    set points [list [list $from [at $trace $column $from]]]
    foreach row $trace {
        set t [lindex $row 0]
        if {$t > $from && $t < $to} {
            lappend points [list $t [lindex $row $column]]
        }
    }
    lappend points [list $to [at $trace $column $to]]
    set area 0.0
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        set area [expr {$area + 0.5 * ([lindex $a 1] + [lindex $b 1]) * ([lindex $b 0] - [lindex $a 0])}]
    }
    expr {$area / ($to - $from)}
}

# time at which COLUMN crosses VALUE going up (rise) or down (fall) between FROM and TO, linear
# between points; which is first or last
proc trace::when {trace column value direction from to {which first}} {
    set found {}
    set previous {}
    foreach row $trace {
        set t [lindex $row 0]
        if {$t < $from} {
            set previous $row
            continue
        }
        if {$t > $to} break
        if {$previous ne ""} {
            set v0 [expr {[lindex $previous $column] - $value}]
            set v1 [expr {[lindex $row $column] - $value}]
            if {($direction eq "rise" && $v0 < 0 && $v1 >= 0) || ($direction eq "fall" && $v0 > 0 && $v1 <= 0)} {
                set t0 [lindex $previous 0]
                set crossing [expr {$t0 + ($t - $t0) * $v0 / ($v0 - $v1)}]
                if {$crossing >= $from} {
                    lappend found $crossing
                    if {$which eq "first"} break
                }
            }
        }
        set previous $row
    }
    if {[llength $found] == 0} {
        error "column $column does not $direction through $value between $from and $to s"
    }
    lindex $found end
}

# largest and smallest value of COLUMN from FROM to TO, the ends read between points
proc trace::extremes {trace column from to} {
    set high [at $trace $column $from]
    set low $high
    foreach row $trace {
        set t [lindex $row 0]
        if {$t > $from && $t < $to} {
            set v [lindex $row $column]
            if {$v > $high} {set high $v}
            if {$v < $low} {set low $v}
        }
    }
    set v [at $trace $column $to]
    list [expr {max($high, $v)}] [expr {min($low, $v)}]
}
