# ngspice runs for the project's command benches: one thread a run, the kit's compiled models,
# figures read back as "name = number"

namespace eval ngspice {}

proc ngspice::spiceinit {folder} {
    global env
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle "set ng_nomodcheck"
    puts $handle "set numdgt=10"
    foreach model {psp103 r3_cmc mosvar} {
        puts $handle "osdi [file join $kit osdi $model.osdi]"
    }
    close $handle
}

# Title, models, cells and the regulator's bench parts of a whole-regulator deck, then the
# caller's own lines (parameters, options)
proc ngspice::head {title header netlist root args} {
    set lines [list $title ".include $header" ".include $netlist"]
    foreach part {{spice lovar.spice} {benches lib load.spice} {benches lib pins.spice}} {
        lappend lines ".include [file join $root {*}$part]"
    }
    join [concat $lines $args] \n
}

# Writes NAME.sp in FOLDER, runs it, and returns the printed figures. Any ngspice error, and any
# name of EXPECTED that was not printed as a number, stops the bench.
proc ngspice::run {folder name text expected} {
    spiceinit $folder
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
    set handle [open [file join $folder $name.log]]
    set log [read $handle]
    close $handle
    if {$status} {
        error "ngspice run $name failed: $message (see [file join $folder $name.log])"
    }
    foreach pattern {{^\s*error} {simulation interrupted} {timestep too small} {doAnalyses}} {
        if {[regexp -nocase -line $pattern $log line]} {
            error "ngspice run $name: $line (see [file join $folder $name.log])"
        }
    }
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    foreach key $expected {
        if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]} {
            error "ngspice run $name printed no number for $key (see [file join $folder $name.log])"
        }
    }
    return $figures
}

# .nodeset lines from the last point of an ascii raw file; only plain nodes, not the models' own
proc ngspice::nodesets {raw} {
    set handle [open $raw]
    set text [read $handle]
    close $handle
    set lines [split $text \n]
    set start [lsearch -glob $lines "Variables:*"]
    set values_at [lsearch -glob $lines "Values:*"]
    if {$start < 0 || $values_at < 0} {
        error "$raw is not an ascii raw file"
    }
    set names {}
    foreach line [lrange $lines [expr {$start + 1}] [expr {$values_at - 1}]] {
        lappend names [lindex [string trim $line] 1]
    }
    set count [llength $names]
    set numbers [regexp -all -inline {\S+} [join [lrange $lines [expr {$values_at + 1}] end] " "]]
    if {[llength $numbers] < $count + 1} {
        error "$raw holds no complete point"
    }
    set last [lrange $numbers end-[expr {$count - 1}] end]
    set result {}
    foreach name $names value $last {
        if {[regexp {^v\((.*)\)$} $name -> node] && ![string match *#* $node] && ![string match n.* $node]} {
            lappend result ".nodeset v($node)=$value"
        }
    }
    if {[llength $result] == 0} {
        error "$raw has no node voltages"
    }
    return [join $result \n]
}
