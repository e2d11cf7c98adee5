# known answers for the model bench's step deviation and its error figure

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model deviation.tcl]
set cases [file join $root tests cases]
set edges {10e-6 50e-6}

proc near {values targets tolerance} {
    foreach value $values target $targets {
        if {abs($value - $target) > $tolerance} {return 0}
    }
    return 1
}

# a dip of 80 mV after the first edge, then 30 mV above the new level of 1.19 V after the second
test model-dip-then-peak {each edge from the level before it, either sign} -body {
    set trace [deviation::read_trace [file join $cases model_dip_then_peak.txt]]
    near [deviation::per_edge $trace $edges] {80 30} 0.01
} -result 1

test model-peak-then-dip {the same with the signs and sizes swapped} -body {
    set trace [deviation::read_trace [file join $cases model_peak_then_dip.txt]]
    near [deviation::per_edge $trace $edges] {30 80} 0.01
} -result 1

test model-worst-first {largest deviation where the first edge is worse} -body {
    set trace [deviation::read_trace [file join $cases model_dip_then_peak.txt]]
    near [deviation::largest $trace $edges] 80 0.01
} -result 1

test model-worst-last {largest deviation where the second edge is worse} -body {
    set trace [deviation::read_trace [file join $cases model_peak_then_dip.txt]]
    near [deviation::largest $trace $edges] 80 0.01
} -result 1

test model-error-over {error of a model above the transistors, in percent of the transistors} -body {
    near [deviation::error_pct 100 80] 25 1e-9
} -result 1

test model-error-under {error of a model below the transistors} -body {
    near [deviation::error_pct 60 80] 25 1e-9
} -result 1

test model-error-order {the transistors' figure is the divisor} -body {
    near [deviation::error_pct 80 100] 20 1e-9
} -result 1

test model-missing-trace {a missing trace fails} -body {
    deviation::read_trace [file join $cases model_absent.txt]
} -returnCodes error -match glob -result {couldn't open*}

test model-garbled-trace {a line that is not two numbers fails} -body {
    deviation::read_trace [file join $cases model_garbled.txt]
} -returnCodes error -match glob -result {*line 3 is not a time and a value*}

test model-short-trace {a trace that ends inside a window fails} -body {
    deviation::per_edge [deviation::read_trace [file join $cases model_truncated.txt]] $edges
} -returnCodes error -match glob -result {*before the window*}

test model-missing-figure {an error figure without a number fails} -body {
    deviation::error_pct 100 {}
} -returnCodes error -match glob -result {*not a number*}

test model-zero-transistors {a zero transistor figure fails} -body {
    deviation::error_pct 100 0
} -returnCodes error -match glob -result {*no error can be formed*}

cleanupTests
