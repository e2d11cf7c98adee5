# runs every tests/*.test in its own tclsh; a failed case passes only when tests/misses lists it

set here [file dirname [file normalize [info script]]]
set misses {}
set handle [open [file join $here misses]]
foreach line [split [read $handle] \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    lappend misses [lindex $line 0]
}
close $handle

set status 0
foreach file [lsort [glob [file join $here *.test]]] {
    set name [file rootname [file tail $file]]
    catch {exec tclsh $file 2>@1} output
    puts $output
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped failed]} {
        puts "$name: no summary line, so the file did not run through"
        set status 1
        continue
    }
    if {$skipped > 0} {
        puts "$name: $skipped cases skipped"
        set status 1
    }
    foreach case [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        if {[string match "====*" $case]} continue
        if {"$name.$case" in $misses} {
            puts "listed miss: $name.$case"
        } else {
            puts "unlisted failure: $name.$case"
            set status 1
        }
    }
}
exit $status
