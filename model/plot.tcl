#!/usr/bin/env tclsh
# usage: tclsh model/plot.tcl RUN_FOLDER OUTPUT_PNG   (a run folder of the model bench)

if {$argc != 2} {
    puts stderr "usage: tclsh model/plot.tcl RUN_FOLDER OUTPUT_PNG"
    exit 2
}
lassign $argv folder output
set corner [file tail $folder]
foreach name {model_vout.txt transistor_vout.txt} {
    set path [file join $folder $name]
    if {![file exists $path] || [file size $path] == 0} {
        puts stderr "plot.tcl: $path is missing or empty"
        exit 1
    }
}

# the 0 to 20 mA edge and its release, model against transistors
set script [file join $folder model_step.gp]
set handle [open $script w]
puts $handle "set terminal pngcairo size 720,360 font ',10'"
puts $handle "set output '$output'"
puts $handle "set multiplot layout 1,2 title 'Load steps 0 to 20 to 0 mA, 1 us edges, $corner'"
puts $handle "set grid"
puts $handle "set xtics 1"
puts $handle "set xlabel 'time (us)'"
puts $handle "set ylabel 'VOUT (V)'"
set traces "'[file join $folder transistor_vout.txt]' using (\$1*1e6):2 with lines title 'transistors', '[file join $folder model_vout.txt]' using (\$1*1e6):2 with lines title 'model'"
puts $handle "set title '0 to 20 mA'"
puts $handle "plot \[245.5:250\] $traces"
puts $handle "unset ylabel"
puts $handle "set title '20 to 0 mA'"
puts $handle "plot \[276.5:281\] $traces"
puts $handle "unset multiplot"
close $handle
exec gnuplot $script
