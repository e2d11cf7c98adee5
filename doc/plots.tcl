#!/usr/bin/env tclsh
# Plots the start-up and load-step waveforms that `make sim` leaves in its run folders.
# usage: tclsh doc/plots.tcl RUNS OUTPUT_FOLDER

if {$argc != 2} {
    puts stderr "usage: tclsh doc/plots.tcl RUNS OUTPUT_FOLDER"
    exit 2
}
lassign $argv runs output
set corner [file tail $runs]

proc need {path} {
    if {![file exists $path] || [file size $path] == 0} {
        puts stderr "plots.tcl: $path is missing or empty"
        exit 1
    }
}

set startup [file join $runs startup waves.txt]
set loadstep [file join $runs loadstep waves.txt]
need $startup
need $loadstep

set script [file join $runs plots.gp]
set handle [open $script w]
puts $handle "set terminal pngcairo size 640,400 font ',10'"
puts $handle "set grid"

puts $handle "set output '[file join $output startup.png]'"
puts $handle "set title 'Start-up, 1 mA, middle code, $corner (schematic)'"
puts $handle "set xlabel 'time (us)'"
puts $handle "set ylabel 'VOUT (V)'"
puts $handle "plot '$startup' using (\$1*1e6):2 with lines lw 2 title 'EN rises at 5 us', \\"
puts $handle "     '' using (\$3*1e6):4 with lines lw 2 title 'VIN ramps from 5 us'"

puts $handle "set output '[file join $output loadstep.png]'"
puts $handle "set title 'Load steps 0-1-0, 1-20-1, 0-20-0 mA, 1 us edges, $corner (schematic)'"
puts $handle "set ylabel 'VOUT (V)'"
puts $handle "set xrange \[50:310\]"
puts $handle "plot '$loadstep' using (\$1*1e6):2 with lines lw 1.5 title 'VOUT'"
close $handle
exec gnuplot $script
