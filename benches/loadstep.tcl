#!/usr/bin/env tclsh
# Load-step bench: 0-1-0, 1-20-1 and 0-20-0 mA with 1 us edges, each held 31 us, on the compliant
# sink, then 0 to 20 and 1 to 20 mA edges of an ideal current sink from loads held since start-up,
# and the 0 to 20 mA edge again at VIN 3.3 V. Every edge gives its deviation from the level
# just before it, every release its peak and recovery, and the 0 to 20 mA edge of the sequence the
# handover time. Figures are read in Tcl from the traces of the runs.

set root [pwd]
source [file join $root benches lib ngspice.tcl]
source [file join $root benches lib release.tcl]
source [file join $root benches lib settled.tcl]
source [file join $root model deviation.tcl]

set folder $env(SIGNOFF_DIR)

# Largest deviation on a 1 us edge from CURRENT to 20 mA of an ideal sink, at VIN SUPPLY (a value or
# {vdd}). The load is held from 20 us after start-up, and the state at 500 us is carried as initial
# conditions into the run of the edge, whose time step is at most 2 ns, because the pass gates rang
# near 10 MHz at ss, 3.3 V and -40 C while MP2's gate resistor was 30 kOhm (a 10 ns step read 313.0 mV
# there, 2 ns 311.5 mV).
proc settled_edge {name current supply} {
    global env folder root
    set settle [ngspice::load_step_deck "lovar load step from a settled load" \
        $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root $supply]
    append settle "isink VOUT 0 pwl(0 0 20u 0 21u $current)

.control
set filetype=ascii
tran 100n 500u 499.9u 500n uic
write ${name}_settled.raw
.endc
.end
"
    ngspice::run_or_gear $folder ${name}_settle $settle
    set raw [file join $folder ${name}_settled.raw]
    set state [settled::conditions $raw {^(vin|dvdd|en_pulse|xpins\..*)$}]
    file delete $raw
    set step [ngspice::load_step_deck "lovar load step from a settled load" \
        $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root $supply 1]
    append step "isink VOUT 0 pwl(0 $current 2u $current 3u 20m 22u 20m)
$state

.control
save v(VOUT)
tran 2n 22u 0 2n
set wr_singlescale
set wr_vecnames=false
wrdata ${name}_trace.txt v(VOUT)
.endc
.end
"
    file delete [file join $folder ${name}_trace.txt]
    ngspice::run_or_gear $folder $name $step
    set trace [trace::load [file join $folder ${name}_trace.txt] 1]
    deviation::per_edge [list [lmap row $trace {lindex $row 0}] [lmap row $trace {lindex $row 1}]] \
        2e-6 0.1e-6 19.8e-6
}

set deck [ngspice::load_step_deck "lovar load steps with 1 us edges" \
    $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root]
append deck {vload_meter VOUT load_in 0
xload load_in load_control load_sink

* copies of MP2 and of the ea's output cascode on their terminal voltages: they read both
* currents without a probe inside the cells, so the figures hold on the extracted netlists
erep_source rep_source 0 VIN 0 1
erep_large rep_large 0 xdut.gate_large 0 1
erep_vout rep_vout 0 VOUT 0 1
vrep_mp2 rep_mp2_drain rep_vout 0
xrep_mp2 rep_mp2_drain rep_large rep_source rep_source sg13_hv_pmos w=2560u l=0.4u ng=128
erep_gate rep_gate 0 xdut.gate_small 0 1
vrep_branch rep_gate rep_branch_drain 0
erep_vcn rep_vcn 0 xdut.xea.vcn 0 1
erep_fold rep_fold 0 xdut.xea.fold_b 0 1
xrep_branch rep_branch_drain rep_vcn rep_fold 0 sg13_hv_nmos w=4u l=0.5u ng=2
erep_small_drain rep_small_drain 0 xdut.sense_small_drain 0 1
vrep_sense_small rep_sense_small rep_small_drain 0
xrep_sense_small rep_sense_small rep_gate rep_source rep_source sg13_hv_pmos w=1.6u l=0.4u ng=1
erep_large_drain rep_large_drain 0 xdut.sense_large_drain 0 1
vrep_sense_large rep_sense_large rep_large_drain 0
xrep_sense_large rep_sense_large rep_large rep_source rep_source sg13_hv_pmos w=12.8u l=0.4u ng=1

* load sequence, bench current is a tenth of the load
* edges at 60, 91, 122, 153, 184, 215, 246 and 277 us
iload 0 load_control pwl(0 0 60u 0 61u 0.1m 91u 0.1m 92u 0 122u 0 123u 0.1m 153u 0.1m 154u 2m
+ 184u 2m 185u 0.1m 215u 0.1m 216u 0 246u 0 247u 2m 277u 2m 278u 0)

.control
save v(VOUT) v(VIN) v(xdut.xpass.large_on) i(vload_meter) i(vrep_mp2) i(vrep_branch) i(vrep_sense_small) i(vrep_sense_large)
tran 20n 308u 0 200n uic
set wr_singlescale
set wr_vecnames=false
wrdata loadstep_trace.txt v(VOUT) v(VIN) v(xdut.xpass.large_on) i(vload_meter) i(vrep_mp2) i(vrep_branch) i(vrep_sense_small) i(vrep_sense_large)
.endc
.end
}
file delete [file join $folder loadstep_trace.txt]
ngspice::run_or_gear $folder loadstep $deck
set trace [trace::load [file join $folder loadstep_trace.txt] 8]
lassign {1 2 3 4 5 6 7 8} vout vin large_on load mp2 branch sense_small sense_large

# deviation after each edge from the level just before it
set names {0to1 1to0 0to1_again 1to20 20to1 1to0_again 0to20 20to0}
set edges {60e-6 91e-6 122e-6 153e-6 184e-6 215e-6 246e-6 277e-6}
set times [lmap row $trace {lindex $row 0}]
set values [lmap row $trace {lindex $row $vout}]
set deviations [deviation::per_edge [list $times $values] $edges]
foreach name $names deviation $deviations {
    puts "dev_${name}_mv = [format %.3f $deviation]"
}

# 0 to 20 and 1 to 20 mA edges from a load held since start-up, with an ideal current sink as the
# specification's load, each in runs of its own, because the boost filter still holds charge from the
# loads of the sequence above. The 0 to 20 mA edge is also run at VIN 3.3 V with the corner's
# transistors and temperature; where the corner's supply is 3.3 V already, that run is the first one.
set edge_runs {0to20_settled 0 {{vdd}} 1to20_settled 1m {{vdd}}}
if {$env(SIGNOFF_VDD) != 3.3} {
    lappend edge_runs 0to20_settled_high_supply 0 3.3
}
foreach {name current supply} $edge_runs {
    set dev_${name} [settled_edge $name $current $supply]
    puts "dev_${name}_mv = [format %.3f [set dev_${name}]]"
}
if {$env(SIGNOFF_VDD) == 3.3} {
    puts "dev_0to20_settled_high_supply_mv = [format %.3f $dev_0to20_settled]"
}
lappend deviations $dev_0to20_settled $dev_1to20_settled
puts "dev_max_mv = [format %.3f [tcl::mathfunc::max {*}$deviations]]"

# release edges: overshoot, peak and recovery
set peak 0.0
set settle 0.0
foreach name {1to0 20to1 1to0_again 20to0} edge {91e-6 184e-6 215e-6 277e-6} {
    set figures [release::figures $trace $vout $edge]
    set level [trace::at $trace $vout [expr {$edge - 0.1e-6}]]
    puts "over_${name}_mv = [format %.3f [expr {1e3 * ([dict get $figures peak] - $level)}]]"
    puts "settle_${name}_us = [format %.4f [expr {1e6 * [dict get $figures settle]}]]"
    set peak [expr {max($peak, [dict get $figures peak])}]
    set settle [expr {max($settle, [dict get $figures settle])}]
}
puts "release_peak_v = [format %.5f $peak]"
puts "release_settle_us = [format %.4f [expr {1e6 * $settle}]]"

# ea cascode branch at the end of every dwell (0, 1, 0, 1, 20, 1, 0 and 20 mA), over its no-load value
set noload [trace::at $trace $branch 59e-6]
set lowest $noload
foreach t {90e-6 121e-6 152e-6 183e-6 214e-6 245e-6 276e-6} {
    set lowest [expr {min($lowest, [trace::at $trace $branch $t])}]
}
puts "branch_noload_ua = [format %.5g [expr {$noload * 1e6}]]"
puts "branch_min_ua = [format %.5g [expr {$lowest * 1e6}]]"
puts "branch_ratio = [format %.5g [expr {$lowest / $noload}]]"

# sensed current over the load at the end of the 1 mA and 20 mA dwells, in units of the 1/200 design ratio
foreach name {1ma 20ma} t {90e-6 183e-6} {
    set sensed [expr {[trace::at $trace $sense_small $t] + [trace::at $trace $sense_large $t]}]
    puts "sense_ratio_$name = [format %.5g [expr {200.0 * $sensed / [trace::at $trace $load $t]}]]"
}

# handover time on the 0 to 20 mA edge: from the load at 1.2 mA to MP2 carrying a tenth of it
set cross [trace::when $trace $load 1.2e-3 rise 246e-6 308e-6]
set half [expr {[lindex $trace end $vin] / 2.0}]
set on [trace::when $trace $large_on $half rise 246e-6 308e-6]
set share [lmap row $trace {list [lindex $row 0] [expr {[lindex $row $mp2] - 0.1 * [lindex $row $load]}]}]
set carrying [trace::when $share 1 0.0 rise $cross 308e-6]
puts "t_comparator_ns = [format %.1f [expr {($on - $cross) * 1e9}]]"
puts "t_handover_ns = [format %.1f [expr {($carrying - $cross) * 1e9}]]"
