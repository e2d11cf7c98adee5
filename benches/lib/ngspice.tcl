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

# Head of a load-step deck: the regulator at the middle code, VIN (SUPPLY, a value or {vdd}) and DVDD
# ramped in 1 us, EN raised at 2 us, and the load's 100 pF; the caller adds the load sink and the
# control lines. With STEADY, VIN, DVDD and EN are held at their final levels from time 0, for a run
# that goes on from a settled state given as initial conditions.
proc ngspice::load_step_deck {title header netlist root {supply {{vdd}}} {steady 0}} {
    set deck [head $title $header $netlist $root ".param code=16" ".options method=trap trtol=1 reltol=1e-4"]
    if {$steady} {
        append deck "
vin VIN 0 $supply
vdvdd DVDD 0 {dvdd}
ven en_pulse 0 {dvdd}
"
    } else {
        append deck "
vin VIN 0 pwl(0 0 1u $supply)
vdvdd DVDD 0 pwl(0 0 1u {dvdd})
ven en_pulse 0 pwl(0 0 2u 0 2.01u {dvdd})
"
    }
    append deck {xpins VREF DVDD EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 en_pulse pins
xdut VIN 0 VOUT VREF DVDD EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 lovar
cl VOUT 0 100p
}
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

# A load-step run that stops with a time step too small is run again with gear integration, and
# gear_NAME = 1 is printed. The stop comes from the trapezoidal rule's step control and moves with any
# change of the netlist; on the extracted cells at tt both methods give every edge's deviation of the
# load-step bench within 0.3 mV.
proc ngspice::run_or_gear {folder name deck} {
    if {![catch {run $folder $name $deck {}} message]} {
        puts "gear_$name = 0"
        return
    }
    set handle [open [file join $folder $name.log]]
    set log [read $handle]
    close $handle
    if {![regexp -nocase {timestep too small} $log]} {
        error $message
    }
    file rename -force [file join $folder $name.log] [file join $folder ${name}_trapezoidal.log]
    regsub {method=trap} $deck {method=gear} deck
    run $folder $name $deck {}
    puts "gear_$name = 1"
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
