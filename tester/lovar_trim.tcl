#!/usr/bin/env tclsh
# LOVAR production trim: VOUT is read at the middle code and at a second code eight codes towards
# 1.200 V, the code is computed from the two readings, and the result is checked against its
# neighbouring codes. The tester appends each reading to a datalog, one line "code N vout V", and
# the procedure takes its readings back from that file, so a run and a replay from the datalog
# give the same code.
#
#   tclsh tester/lovar_trim.tcl estimate DATALOG   the code from the middle and the second reading
#   tclsh tester/lovar_trim.tcl choose DATALOG     the final code once the neighbours are read

namespace eval lovar_trim {
    variable target 1.200
    variable tolerance 0.004
    variable middle 16
    variable span 8
    variable codes 32
    # the divider moves VOUT about 4.6 mV a code; outside 2 to 8 mV the part is rejected
    variable step_min 0.002
    variable step_max 0.008
    variable moves 4
}

# a part that the procedure cannot trim, as against a datalog or a call that is wrong
proc lovar_trim::reject {message} {
    return -code error -level 2 -errorcode {LOVAR_TRIM REJECT} $message
}

# datalog
proc lovar_trim::read_file {path} {
    variable codes
    set handle [open $path]
    set text [read $handle]
    close $handle
    set readings {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(#.*)?$} $line]} continue
        if {![regexp {^\s*code\s+(\d+)\s+vout\s+(\S+)\s*$} $line -> code vout]} {
            error "$path:$number: not a reading: $line"
        }
        scan $code %d code
        if {$code >= $codes} {
            error "$path:$number: code $code is out of range"
        }
        if {![string is double -strict $vout] || $vout <= 0.0 || $vout > 5.0} {
            error "$path:$number: VOUT is not a voltage: $vout"
        }
        if {[dict exists $readings $code]} {
            error "$path:$number: code $code is read twice"
        }
        dict set readings $code $vout
    }
    if {[dict size $readings] == 0} {
        error "$path: no readings"
    }
    return $readings
}

proc lovar_trim::append_reading {path code vout} {
    set handle [open $path a]
    puts $handle [format "code %d vout %.6f" $code $vout]
    close $handle
}

# the second code lies towards the target
proc lovar_trim::second_code {vout_middle} {
    variable middle
    variable span
    variable target
    expr {$vout_middle > $target ? $middle - $span : $middle + $span}
}

# code from the middle reading and one other, in either order
proc lovar_trim::estimate {readings} {
    variable middle
    variable target
    variable codes
    variable step_min
    variable step_max
    if {![dict exists $readings $middle]} {
        error "no reading at the middle code $middle"
    }
    set others [lsearch -all -inline -not [dict keys $readings] $middle]
    if {[llength $others] != 1} {
        error "the estimate needs exactly one reading besides the middle code, found [llength $others]"
    }
    set second [lindex $others 0]
    set vout_middle [dict get $readings $middle]
    set step [expr {([dict get $readings $second] - $vout_middle) / double($second - $middle)}]
    if {$step < $step_min || $step > $step_max} {
        reject [format "trim step %.2f mV a code is outside %.1f to %.1f mV" \
            [expr {$step * 1e3}] [expr {$step_min * 1e3}] [expr {$step_max * 1e3}]]
    }
    set code [expr {int(round($middle + ($target - $vout_middle) / $step))}]
    expr {min(max($code, 0), $codes - 1)}
}

# the code nearest the target among those read; it passes only with both neighbours read
proc lovar_trim::choose {readings} {
    variable target
    variable tolerance
    variable codes
    set best {}
    dict for {code vout} $readings {
        if {$best eq "" || abs($vout - $target) < abs([dict get $readings $best] - $target)} {
            set best $code
        }
    }
    foreach neighbour [list [expr {$best - 1}] [expr {$best + 1}]] {
        if {$neighbour >= 0 && $neighbour < $codes && ![dict exists $readings $neighbour]} {
            return [list unread $neighbour]
        }
    }
    set vout [dict get $readings $best]
    if {abs($vout - $target) > $tolerance} {
        reject [format "code %d gives %.4f V, more than %.0f mV from %.3f V" \
            $best $vout [expr {$tolerance * 1e3}] $target]
    }
    list trimmed $best $vout
}

# whole procedure; MEASURE is a command prefix that sets a code and returns VOUT in volts
proc lovar_trim::run {measure datalog} {
    variable middle
    variable moves
    file delete $datalog
    set read_code {{measure datalog code} {
        lovar_trim::append_reading $datalog $code [{*}$measure $code]
        lovar_trim::read_file $datalog
    }}
    set readings [apply $read_code $measure $datalog $middle]
    set untrimmed [dict get $readings $middle]
    set readings [apply $read_code $measure $datalog [second_code $untrimmed]]
    set code [estimate $readings]
    if {![dict exists $readings $code]} {
        set readings [apply $read_code $measure $datalog $code]
    }
    for {set move 0} {$move <= $moves + 2} {incr move} {
        set verdict [choose $readings]
        if {[lindex $verdict 0] eq "trimmed"} {
            lassign $verdict -> code vout
            return [dict create code $code vout $vout untrimmed $untrimmed \
                readings [dict size $readings]]
        }
        set readings [apply $read_code $measure $datalog [lindex $verdict 1]]
    }
    reject "no code settled within $moves moves of the estimate"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2 || [lindex $argv 0] ni {estimate choose}} {
        puts stderr "usage: tclsh tester/lovar_trim.tcl estimate|choose DATALOG"
        exit 2
    }
    lassign $argv action path
    if {[catch {
        set readings [lovar_trim::read_file $path]
        if {$action eq "estimate"} {
            puts "code = [lovar_trim::estimate $readings]"
        } else {
            set verdict [lovar_trim::choose $readings]
            if {[lindex $verdict 0] eq "unread"} {
                puts "read = [lindex $verdict 1]"
                exit 3
            }
            puts "code = [lindex $verdict 1]"
            puts "vout = [lindex $verdict 2]"
        }
    } message]} {
        puts stderr "reject: $message"
        exit 1
    }
}
