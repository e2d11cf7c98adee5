#!/usr/bin/env tclsh
# Production trim at 27 C, 2.5 V and 1 mA, run by the tester procedure on the simulated part

set root [pwd]
source [file join $root benches lib ngspice.tcl]
source [file join $root benches lib trim_reading.tcl]
source [file join $root tester lovar_trim.tcl]

set result [trim_part $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root]
puts "vout_untrimmed_v = [dict get $result untrimmed]"
puts "trim_code = [dict get $result code]"
puts "vout_trimmed_v = [dict get $result vout]"
puts "readings = [dict get $result readings]"
