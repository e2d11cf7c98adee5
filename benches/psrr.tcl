#!/usr/bin/env tclsh
# PSRR bench: rejection of a 50 mV, 10 kHz ripple on VIN at zero load and at 20 mA. The operating
# point of the whole regulator is reached by a transient from power-up, and the ripple's amplitude
# on VIN and on each VOUT is read over its last whole period, from 160 to 260 us.

set root [pwd]
source [file join $root benches lib ngspice.tcl]
source [file join $root benches lib ripple.tcl]

set folder $env(SIGNOFF_DIR)
set deck [ngspice::head "lovar supply rejection at 10 kHz, zero load and 20 mA" \
    $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root \
    ".param code=16" \
    ".options method=trap trtol=1 reltol=1e-4"]
append deck {
vsupply supply 0 pwl(0 0 1u {vdd})
vripple VIN supply sin(0 50m 10k 60u)
vdvdd DVDD 0 pwl(0 0 1u {dvdd})
ven en_high 0 pwl(0 0 1u {dvdd})

xpins_0 VREF_0 DVDD EN_0 T4_0 T3_0 T2_0 T1_0 T0_0 en_high pins
x0 VIN 0 VOUT_0 VREF_0 DVDD EN_0 T4_0 T3_0 T2_0 T1_0 T0_0 lovar
cl_0 VOUT_0 0 100p
iload_0 0 load_0 0
xload_0 VOUT_0 load_0 load_sink

xpins_1 VREF_1 DVDD EN_1 T4_1 T3_1 T2_1 T1_1 T0_1 en_high pins
x1 VIN 0 VOUT_1 VREF_1 DVDD EN_1 T4_1 T3_1 T2_1 T1_1 T0_1 lovar
cl_1 VOUT_1 0 100p
iload_1 0 load_1 pwl(0 0 20u 0 30u 2m)
xload_1 VOUT_1 load_1 load_sink

.control
save v(VIN) v(VOUT_0) v(VOUT_1) v(x1.xpass.large_on)
tran 50n 260u uic
meas tran level_full find v(x1.xpass.large_on) at=255u
let state_full = level_full/v(VIN)[length(time)-1]
echo "state_full = $&state_full"
set wr_singlescale
set wr_vecnames=false
wrdata psrr_trace.txt v(VIN) v(VOUT_0) v(VOUT_1)
.endc
.end
}
file delete [file join $folder psrr_trace.txt]
set printed [ngspice::run $folder psrr $deck {state_full}]
puts "state_full = [dict get $printed state_full]"

set trace [trace::load [file join $folder psrr_trace.txt] 3]
set ripple_in [ripple::amplitude $trace 1 10e3 160e-6 260e-6]
foreach name {noload full} column {2 3} {
    set ripple_out [ripple::amplitude $trace $column 10e3 160e-6 260e-6]
    puts "ripple_${name}_uv = [format %.4g [expr {$ripple_out * 1e6}]]"
    puts "psrr_${name}_db = [format %.3f [expr {20.0 * log10($ripple_in / $ripple_out)}]]"
}
