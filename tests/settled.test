# known answers for the settled state that the accuracy bench carries from its start-ups, read
# from a hand-written ascii raw file

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib ngspice.tcl]
source [file join $root benches lib settled.tcl]
set cases [file join $root tests cases]

# corners equal to EXPECTED within rounding
proc corners {got expected} {
    if {[llength $got] != [llength $expected]} {
        return "$got, not $expected"
    }
    foreach a $got b $expected {
        if {abs($a - $b) > 1e-9 * abs($b) + 1e-21} {
            return "$got, not $expected"
        }
    }
    return 0
}

test last_point {the last point's node voltages become initial conditions} -body {
    settled::conditions [file join $cases settled_state.txt] {^$}
} -result ".ic v(vin)=2.500000000000000e+00
.ic v(vout)=1.200200000000000e+00
.ic v(xdut.xea.fold_b)=4.100000000000000e-01
.ic v(xpins.t4)=1.200000000000000e+00"

test driven_nodes {nodes that the next deck drives are left out} -body {
    settled::conditions [file join $cases settled_state.txt] {^(vin|xpins\..*)$}
} -result ".ic v(vout)=1.200200000000000e+00
.ic v(xdut.xea.fold_b)=4.100000000000000e-01"

test all_driven {a state with no node left is refused} -body {
    settled::conditions [file join $cases settled_state.txt] {.}
} -returnCodes error -match glob -result {*every node is driven*}

test shift_between_corners {the value at the start is read between corners} -body {
    corners [settled::shift {0 0 1e-6 2.5 39e-6 2.5 41e-6 1.8} 40e-6] {0 2.15 1e-6 1.8}
} -result 0

test shift_on_a_corner {a corner at the start keeps its value} -body {
    corners [settled::shift {0 0 38e-6 0 38.1e-6 2e-3 55e-6 2e-3} 38e-6] {0 0 0.1e-6 2e-3 17e-6 2e-3}
} -result 0

test shift_after_the_end {after the last corner the last value holds} -body {
    corners [settled::shift {0 0 1e-6 2.5} 37e-6] {0 2.5}
} -result 0

test shift_before_the_first {a first corner after the start holds its value back to the start} -body {
    corners [settled::shift {5e-6 1.0 6e-6 2.0} 1e-6] {0 1.0 4e-6 1.0 5e-6 2.0}
} -result 0

test shift_odd {corners come in pairs} -body {
    settled::shift {0 0 1e-6} 0
} -returnCodes error -match glob -result {*pairs*}

test shift_backwards {time must not go back} -body {
    settled::shift {0 0 2e-6 1 1e-6 2} 0
} -returnCodes error -match glob -result {*comes after*}

test pwl_text {a source's pwl in seconds} -body {
    settled::pwl {0.0 2.15 1.0000000000000004e-6 1.8}
} -result {pwl(0 2.15 1e-06 1.8)}

cleanupTests
