# the project's own rule checks: the drawn cells pass, planted cases fail, bad input fails

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests rules]
file delete -force $work
file mkdir $work
exec klayout -b -r [file join $root tests cases rule_cases.py] -rd out=$work 2>@1

# exit status and printed count of one check, "" when no count was printed
proc check {rule gds} {
    global root
    set script [file join $root layout rules $rule.lydrc]
    set status 0
    if {[catch {exec klayout -b -r $script -rd input=$gds 2>@1} output options]} {
        set status 1
    }
    set count ""
    regexp -line {^violations = (\d+)$} $output -> count
    list $status $count
}

proc case {name} {
    global work
    file join $work $name.gds
}

# drawn cells
foreach cell {lovar_ea lovar_pass} {
    foreach rule {lu_b wide_metal} {
        test clean-$cell-$rule "$cell is clean under $rule" {
            check $rule [file join $root build layout $cell.gds]
        } {0 0}
    }
}

# latch-up: 20 um from a tie, measured to the farthest point of the N+ area
test lu_b-far "an N+ island 30 um from a tie" {check lu_b [case lu_b_far]} {0 1}
test lu_b-near "an N+ island whose far edge is 18 um from a tie" {check lu_b [case lu_b_near]} {0 0}
test lu_b-diagonal-far "a diagonal island 21.2 um from a tie at its far corner" {
    check lu_b [case lu_b_diagonal_far]
} {0 1}
test lu_b-diagonal-near "a diagonal island 18.4 um from a tie at its far corner" {
    check lu_b [case lu_b_diagonal_near]
} {0 0}
test lu_b-partial "an N+ bar that reaches 34 um from a tie" {check lu_b [case lu_b_partial]} {0 1}
test lu_b-in-well "an N+ island inside an n-well is not checked" {check lu_b [case lu_b_in_well]} {0 0}

# space beside wide lines
test wide-metal2-close "two 0.5 um Metal2 lines 0.2 um apart over 2 um" {
    check wide_metal [case metal2_close]
} {0 1}
test wide-metal2-between "the same lines 0.22 um apart, above the plain Metal2 space" {
    check wide_metal [case metal2_between]
} {0 1}
test wide-metal2-spaced "the same lines 0.25 um apart" {check wide_metal [case metal2_spaced]} {0 0}
test wide-metal2-short-run "the same lines 0.2 um apart over 0.8 um" {
    check wide_metal [case metal2_short_run]
} {0 0}
test wide-metal2-narrow "0.39 um Metal2 lines are not wide" {check wide_metal [case metal2_narrow]} {0 0}
test wide-metal1-close "two 0.4 um Metal1 lines 0.2 um apart" {check wide_metal [case metal1_close]} {0 1}
test wide-metal1-narrow "0.3 um Metal1 lines are not wide" {check wide_metal [case metal1_narrow]} {0 0}
test wide-metal3-very-wide "12 um Metal3 lines 0.5 um apart over 12 um" {
    check wide_metal [case metal3_very_wide]
} {0 1}
test wide-metal3-very-wide-spaced "the same lines 0.7 um apart" {
    check wide_metal [case metal3_very_wide_spaced]
} {0 0}
test wide-topmetal2-close "6 um TopMetal2 lines 4 um apart over 60 um" {
    check wide_metal [case topmetal2_close]
} {0 1}
test wide-topmetal2-spaced "the same lines 5.5 um apart" {check wide_metal [case topmetal2_spaced]} {0 0}

# a missing or unreadable layout fails and prints no count
set garbled [file join $work garbled.gds]
set handle [open $garbled w]
puts $handle "not a layout"
close $handle
set handle [open [case metal2_close] rb]
set head [read $handle 100]
close $handle
set truncated [file join $work truncated.gds]
set handle [open $truncated wb]
puts -nonewline $handle $head
close $handle

foreach rule {lu_b wide_metal} {
    test $rule-missing "$rule fails on a missing file" {check $rule [file join $work missing.gds]} {1 {}}
    test $rule-garbled "$rule fails on a file that is no GDS" {check $rule $garbled} {1 {}}
    test $rule-truncated "$rule fails on a GDS cut short" {check $rule $truncated} {1 {}}
}

cleanupTests
