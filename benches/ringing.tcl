#!/usr/bin/env tclsh
# Ringing bench: closed-loop steps of 5% of the load with 100 ns edges at each stability load and
# state, and the damping of each copy's response.
#
# A first transient on a copy of its own finds switch-in and switch-out. Then the small-state load
# rises slowly to just below switch-in, the large-state load visits 3 mA and settles just above
# switch-out, and every copy takes a 5% step up at 80 us and back at 90 us (20 uA at zero load).
# Every copy's bench current is at least 1 nA, because the sink's diode node has no conductance
# at zero current and the first step of a ramp from zero stalls the time step there.

set root [pwd]
source [file join $root benches lib ngspice.tcl]
source [file join $root benches lib damping.tcl]

set folder $env(SIGNOFF_DIR)
set deck [ngspice::head "lovar ringing: 5% load steps at each stability load" \
    $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root \
    ".param code=16 measure=0 i_small=100u i_large=100u" \
    ".options method=trap trtol=1 reltol=1e-4"]
append deck {
vin VIN 0 pwl(0 0 1u {vdd})
vdvdd DVDD 0 pwl(0 0 1u {dvdd})
vsearch en_search 0 pwl(0 0 1u {dvdd*(1 - measure)})
vmeasure en_measure 0 pwl(0 0 1u {dvdd*measure})

* threshold search copy: 0.3 to 3 to 0.3 mA over 200 us (bench current is a tenth)
xpins_s VREF_S DVDD EN_S T4_S T3_S T2_S T1_S T0_S en_search pins
xs VIN 0 VOUT_S VREF_S DVDD EN_S T4_S T3_S T2_S T1_S T0_S lovar
cl_s VOUT_S 0 100p
iload_s 0 load_s pwl(0 30u 60u 30u 160u 300u 260u 30u)
xload_s VOUT_S load_s load_sink

.subckt step_copy VIN DVDD en load
xpins VREF DVDD EN T4 T3 T2 T1 T0 en pins
xreg VIN 0 VOUT VREF DVDD EN T4 T3 T2 T1 T0 lovar
cl VOUT 0 100p
xload VOUT load load_sink
.ends step_copy

iload_0 0 l0 pwl(0 1n 80u 1n 80.1u 2u 90u 2u 90.1u 1n)
iload_1 0 l1 pwl(0 1n 20u 1n 60u {i_small} 80u {i_small} 80.1u {1.05*i_small} 90u {1.05*i_small}
+ 90.1u {i_small})
iload_2 0 l2 pwl(0 1n 20u 1n 21u 300u 40u 300u 50u {i_large} 80u {i_large} 80.1u {1.05*i_large}
+ 90u {1.05*i_large} 90.1u {i_large})
iload_3 0 l3 pwl(0 1n 20u 1n 21u 2m 80u 2m 80.1u 2.1m 90u 2.1m 90.1u 2m)
x0 VIN DVDD en_measure l0 step_copy
x1 VIN DVDD en_measure l1 step_copy
x2 VIN DVDD en_measure l2 step_copy
x3 VIN DVDD en_measure l3 step_copy

.control
* switch-in and switch-out on a slow ramp
save v(VIN) v(xs.xpass.large_on)
tran 50n 270u uic
let half = v(VIN)[length(time)-1]/2
meas tran t_on when v(xs.xpass.large_on)=$&half rise=1 from=55u
meas tran t_off when v(xs.xpass.large_on)=$&half fall=1 from=160u
let i_on_ma = 0.3 + 2.7*(t_on - 60e-6)/100e-6
let i_off_ma = 3 - 2.7*(t_off - 160e-6)/100e-6
echo "i_on_ma = $&i_on_ma"
echo "i_off_ma = $&i_off_ma"

let small = 0.9*i_on_ma*1e-4
let large = 1.1*i_off_ma*1e-4
alterparam i_small = $&small
alterparam i_large = $&large
alterparam measure = 1
reset

save v(VIN) v(x0.VOUT) v(x1.VOUT) v(x2.VOUT) v(x3.VOUT) v(x1.xreg.xpass.large_on) v(x2.xreg.xpass.large_on)
tran 20n 100u uic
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
set printed [ngspice::run $folder ringing $deck {i_on_ma i_off_ma state_handover_small state_handover_large}]
foreach name {i_on_ma i_off_ma state_handover_small state_handover_large} {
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
