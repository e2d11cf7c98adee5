# known answers for the production trim procedure

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tester lovar_trim.tcl]
set work [file join $root build tests tester]
file delete -force $work
file mkdir $work

proc case {name} {
    global cases
    file join $cases $name
}

# a part whose VOUT is BASE at code 16 and moves STEP a code, plus BOW a code squared
proc part {base step bow code} {
    set offset [expr {$code - 16}]
    expr {$base + $step * $offset + $bow * $offset * $offset}
}

proc cli {args} {
    global root
    set status [catch {exec tclsh [file join $root tester lovar_trim.tcl] {*}$args} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
        return [list $code $output]
    }
    list 0 $output
}

# estimate: 1.185 V at 16 and 4.6 mV a code, so 15 mV is 3.3 codes up
test estimate-low {a low part, second code above} -body {
    lovar_trim::estimate [lovar_trim::read_file [case tester_low.log]]
} -result 19

test estimate-swapped {the same readings in the other order} -body {
    lovar_trim::estimate [lovar_trim::read_file [case tester_low_swapped.log]]
} -result 19

test estimate-high {a high part, second code below} -body {
    lovar_trim::estimate [lovar_trim::read_file [case tester_high.log]]
} -result 11

test estimate-flat {a trim that does not move VOUT is rejected} -body {
    lovar_trim::estimate [lovar_trim::read_file [case tester_flat.log]]
} -returnCodes error -match glob -result {trim step * outside *}

test estimate-inverted {a trim that moves VOUT the wrong way is rejected} -body {
    lovar_trim::estimate {16 1.185 24 1.1482}
} -returnCodes error -match glob -result {trim step -4.60 mV *}

test estimate-no-middle {readings without the middle code} -body {
    lovar_trim::estimate {8 1.15 24 1.22}
} -returnCodes error -match glob -result {no reading at the middle code*}

test estimate-clamped {a part beyond the trim range is clamped to the last code} -body {
    lovar_trim::estimate {16 1.100 24 1.1368}
} -result 31

test second-code {the second code lies towards the target} -body {
    list [lovar_trim::second_code 1.19] [lovar_trim::second_code 1.21]
} -result {24 8}

test estimate-rejection {a flat trim is a rejection of the part, a garbled datalog is not} -body {
    catch {lovar_trim::estimate {16 1.185 24 1.1851}} message options
    set flat [dict get $options -errorcode]
    catch {lovar_trim::read_file [case tester_garbled.log]} message options
    list $flat [expr {[dict get $options -errorcode] eq {LOVAR_TRIM REJECT}}]
} -result {{LOVAR_TRIM REJECT} 0}

# datalog
test read-garbled {a garbled number fails} -body {
    lovar_trim::read_file [case tester_garbled.log]
} -returnCodes error -match glob -result {*:2: VOUT is not a voltage: 1.22l800}

test read-truncated {a cut line fails} -body {
    lovar_trim::read_file [case tester_truncated.log]
} -returnCodes error -match glob -result {*:2: not a reading*}

test read-missing {a missing datalog fails} -body {
    lovar_trim::read_file [file join $work absent.log]
} -returnCodes error -match glob -result {couldn't open*}

test read-empty {an empty datalog fails} -setup {
    close [open [file join $work empty.log] w]
} -body {
    lovar_trim::read_file [file join $work empty.log]
} -returnCodes error -match glob -result {*no readings}

test read-twice {a code read twice fails} -setup {
    set handle [open [file join $work twice.log] w]
    puts $handle "code 16 vout 1.19\ncode 16 vout 1.21"
    close $handle
} -body {
    lovar_trim::read_file [file join $work twice.log]
} -returnCodes error -match glob -result {*code 16 is read twice}

test read-range {a code beyond 31 fails} -body {
    set handle [open [file join $work range.log] w]
    puts $handle "code 32 vout 1.2"
    close $handle
    lovar_trim::read_file [file join $work range.log]
} -returnCodes error -match glob -result {*out of range}

# choice among the neighbours
test choose-middle {the nearest code with both neighbours read} -body {
    lovar_trim::choose [lovar_trim::read_file [case tester_neighbours.log]]
} -result {trimmed 19 1.199800}

test choose-order {the nearest wins in either order} -body {
    list [lovar_trim::choose {18 1.1952 19 1.1998 20 1.2044}] \
        [lovar_trim::choose {20 1.2044 19 1.1998 18 1.1952}] \
        [lovar_trim::choose {21 1.2031 20 1.1992 19 1.2009 18 1.2052}]
} -result {{trimmed 19 1.1998} {trimmed 19 1.1998} {trimmed 20 1.1992}}

test choose-edge {a nearest code at the edge of the readings asks for its neighbour} -body {
    lovar_trim::choose {17 1.1906 18 1.1952 19 1.1998}
} -result {unread 20}

test choose-tolerance {no code within 4 mV rejects the part} -body {
    lovar_trim::choose {30 1.1850 31 1.1893}
} -returnCodes error -match glob -result {code 31 gives 1.1893 V, more than 4 mV *}

# whole procedure on parts with known codes
test run-linear {a linear trim lands on the estimate and reads five codes} -body {
    set result [lovar_trim::run {part 1.185 0.0046 0.0} [file join $work linear.log]]
    list [dict get $result code] [format %.4f [dict get $result vout]] [dict get $result readings]
} -result {19 1.1988 5}

test run-bowed {a bowed trim moves from the estimate to the nearest code} -body {
    set result [lovar_trim::run {part 1.225 0.0046 0.0001} [file join $work bowed.log]]
    list [dict get $result code] [format %.4f [dict get $result vout]] [dict get $result readings]
} -result {10 1.2010 5}

test run-datalog {the datalog holds every reading in the order taken} -body {
    lovar_trim::run {part 1.185 0.0046 0.0} [file join $work order.log]
    set handle [open [file join $work order.log]]
    set codes [regexp -all -inline -line {^code (\d+)} [read $handle]]
    close $handle
    lmap {line code} $codes {set code}
} -result {16 24 19 18 20}

test run-rejected {a part out of trim range is rejected} -body {
    lovar_trim::run {part 1.090 0.0046 0.0} [file join $work out.log]
} -returnCodes error -match glob -result {code 31 gives * more than 4 mV *}

# command line
test cli-estimate {the command prints the code} -body {
    cli estimate [case tester_low.log]
} -result {0 {code = 19}}

test cli-garbled {the command rejects a garbled datalog} -body {
    lindex [cli estimate [case tester_garbled.log]] 0
} -result 1

test cli-unread {the command asks for an unread neighbour} -body {
    cli choose [case tester_low.log]
} -result {3 {read = 15}}

cleanupTests
