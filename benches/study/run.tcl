#!/usr/bin/env tclsh
# Runs a study deck outside signoff, on the netlisted leaves and one corner of the kit.
# usage: tclsh benches/study/run.tcl DECK CORNER FOLDER [NAME=VALUE ...]
# CORNER is tt, ss_cold or ff_hot; the deck's own .include lines are resolved from the project root.
# wrdata=V1,V2 writes those vectors of the deck's last analysis to FOLDER/waves.txt.

set corners {
    tt      {process tt vdd 2.5 temp 27 dvdd 1.2 res typ cap typ}
    ss_cold {process ss vdd 1.8 temp -40 dvdd 1.08 res wcs cap wcs}
    ff_hot  {process ff vdd 3.3 temp 105 dvdd 1.32 res bcs cap bcs}
}

if {$argc < 3} {
    puts stderr "usage: tclsh benches/study/run.tcl DECK CORNER FOLDER \[NAME=VALUE ...\]"
    exit 2
}
lassign $argv deck corner folder
set overrides [lrange $argv 3 end]
if {![dict exists $corners $corner]} {
    puts stderr "run.tcl: unknown corner $corner"
    exit 2
}
if {![info exists env(PDK_ROOT)]} {
    puts stderr "run.tcl: PDK_ROOT is not set"
    exit 2
}
set root [pwd]
set kit $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
set setting [dict get $corners $corner]
foreach override $overrides {
    lassign [split $override =] name value
    dict set setting $name $value
}
file mkdir $folder

set init [open [file join $folder .spiceinit] w]
puts $init "set num_threads=1"
puts $init "set ng_nomodcheck"
puts $init "set numdgt=10"
foreach model {mosvar psp103 psp103_nqs r3_cmc} {
    puts $init "osdi $kit/osdi/$model.osdi"
}
puts $init "setcs sourcepath = ( \$sourcepath '$root' )"
close $init

set process [dict get $setting process]
set handle [open $deck]
set text [read $handle]
close $handle
set lines [split $text \n]

set out [open [file join $folder run.sp] w]
puts $out [lindex $lines 0]
puts $out ".lib $kit/models/cornerMOSlv.lib mos_$process"
puts $out ".lib $kit/models/cornerMOShv.lib mos_$process"
puts $out ".lib $kit/models/cornerRES.lib res_[dict get $setting res]"
puts $out ".lib $kit/models/cornerCAP.lib cap_[dict get $setting cap]"
puts $out ".temp [dict get $setting temp]"
puts $out ".param vdd=[dict get $setting vdd] dvdd=[dict get $setting dvdd]"
set extra {}
set waves {}
foreach override $overrides {
    lassign [split $override =] name value
    if {$name eq "wrdata"} {
        set waves [split $value ,]
    } elseif {$name ni {process vdd temp dvdd res cap}} {
        lappend extra "$name=$value"
    }
}
foreach netlist [lsort [glob -nocomplain [file join $root build xschem *.spice]]] {
    puts $out ".include $netlist"
}
foreach line [lrange $lines 1 end] {
    if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> path] && [file pathtype $path] eq "relative"} {
        set line ".include [file join $root $path]"
    }
    if {[regexp -nocase {^\s*\.endc\s*$} $line] && [llength $waves]} {
        puts $out "wrdata waves.txt [join $waves]"
    }
    if {[regexp -nocase {^\s*\.end\s*$} $line] && [llength $extra]} {
        puts $out ".param [join $extra]"
    }
    puts $out $line
}
close $out

cd $folder
set status [catch {exec ngspice -b run.sp >& run.log} message]
set handle [open run.log]
set log [read $handle]
close $handle
foreach line [split $log \n] {
    if {[regexp {^\s*\w+\s*=\s*\S+\s*$} $line]} {puts $line}
}
if {$status || [regexp -nocase -line {^\s*error} $log]} {
    puts stderr "run.tcl: ngspice failed, see [file join $folder run.log]"
    exit 1
}
