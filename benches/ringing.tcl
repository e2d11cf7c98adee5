#!/usr/bin/env tclsh
# Ringing bench: closed-loop steps of 5% of the load with 100 ns edges at each stability load and
# state, and the damping of each copy's response.
#
# A first transient on a copy of its own finds switch-in and switch-out. Then, in a second deck,
# the small-state load rises slowly to just below switch-in, the large-state load visits 3 mA and
# settles just above switch-out, and every copy takes a 5% step up at 80 us and back at 90 us
# (20 uA at zero load). Neither deck carries the other's copies, which would only be solved idle.
# Every copy's bench current is at least 1 nA, because the sink's diode node has no conductance at
# zero current and the first step of a ramp from zero stalls the time step there.

set root [pwd]
source [file join $root benches lib ngspice.tcl]
source [file join $root benches lib damping.tcl]
source [file join $root benches lib handover.tcl]

set folder $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)

# switch-in and switch-out
set found [handover::thresholds $folder $header $netlist $root]
set i_on [dict get $found i_on_ma]
set i_off [dict get $found i_off_ma]
puts "i_on_ma = [format %.6g $i_on]"
puts "i_off_ma = [format %.6g $i_off]"

# Step copies, all four in one deck, so that each takes the smallest step that any of them needs.
# A copy alone steps at 20 ns through a ripple of some 50 ns after each edge, which moved the
# damping of the large-state copy from 0.60 to 0.41.
set small [format %.10g [expr {0.9 * $i_on * 1e-4}]]
set large [format %.10g [expr {1.1 * $i_off * 1e-4}]]
set deck [ngspice::head "lovar ringing: 5% load steps at each stability load" $header $netlist $root \
    ".param code=16 i_small=$small i_large=$large" \
    ".options method=trap trtol=1 reltol=1e-4"]
append deck {
vin VIN 0 pwl(0 0 1u {vdd})
vdvdd DVDD 0 pwl(0 0 1u {dvdd})
ven en_source 0 pwl(0 0 1u {dvdd})

.subckt step_copy VIN DVDD en load
xpins VREF DVDD EN T4 T3 T2 T1 T0 en pins
xreg VIN 0 VOUT VREF DVDD EN T4 T3 T2 T1 T0 lovar
cl VOUT 0 100p
xload VOUT load load_sink
.ends step_copy

* bench currents, a tenth of the load
iload_0 0 l0 pwl(0 1n 80u 1n 80.1u 2u 90u 2u 90.1u 1n)
iload_1 0 l1 pwl(0 1n 20u 1n 60u {i_small} 80u {i_small} 80.1u {1.05*i_small} 90u {1.05*i_small}
+ 90.1u {i_small})
iload_2 0 l2 pwl(0 1n 20u 1n 21u 300u 40u 300u 50u {i_large} 80u {i_large} 80.1u {1.05*i_large}
+ 90u {1.05*i_large} 90.1u {i_large})
iload_3 0 l3 pwl(0 1n 20u 1n 21u 2m 80u 2m 80.1u 2.1m 90u 2.1m 90.1u 2m)
x0 VIN DVDD en_source l0 step_copy
x1 VIN DVDD en_source l1 step_copy
x2 VIN DVDD en_source l2 step_copy
x3 VIN DVDD en_source l3 step_copy

.control
save v(VIN) v(x0.VOUT) v(x1.VOUT) v(x2.VOUT) v(x3.VOUT) v(x1.xreg.xpass.large_on) v(x2.xreg.xpass.large_on)
tran 20n 100u uic
rusage all
let half = v(VIN)[length(time)-1]/2
meas tran level_small find v(x1.xreg.xpass.large_on) at=79u
meas tran level_large find v(x2.xreg.xpass.large_on) at=79u
let state_handover_small = level_small gt half
let state_handover_large = level_large gt half
echo "state_handover_small = $&state_handover_small"
echo "state_handover_large = $&state_handover_large"
set wr_singlescale
set wr_vecnames=false
wrdata ringing_vout.txt v(x0.VOUT) v(x1.VOUT) v(x2.VOUT) v(x3.VOUT)
.endc
.end
}
file delete [file join $folder ringing_vout.txt]
set printed [ngspice::run $folder ringing $deck {state_handover_small state_handover_large}]
foreach name {state_handover_small state_handover_large} {
    puts "$name = [dict get $printed $name]"
}

# damping after each edge; a copy's figure is the lower of its two edges
set trace [trace::load [file join $folder ringing_vout.txt] 4]
foreach name {noload handover_small handover_large full} column {1 2 3 4} {
    set zeta 1.0
    foreach edge {80e-6 90e-6} {
        set figures [damping::figure $trace $column [expr {$edge + 0.1e-6}]]
        puts "edge [expr {round($edge * 1e6)}] us, $name: [dict get $figures found] extremes\
            [lmap x [dict get $figures extremes] {format %.3g $x}], damping [format %.3f [dict get $figures zeta]]"
        set zeta [expr {min($zeta, [dict get $figures zeta])}]
    }
    puts "zeta_$name = [format %.4f $zeta]"
}
