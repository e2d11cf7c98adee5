#!/usr/bin/env tclsh
# usage: tclsh model/extract.tcl PARAMETER_FILE            (every block, at the signoff corner)
#        tclsh model/extract.tcl -trim PARAMETER_FILE      (the divider alone at tt, trim table only)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib ngspice.tcl]

proc usage {} {
    puts stderr "usage: tclsh model/extract.tcl ?-trim? PARAMETER_FILE"
    exit 2
}

set trim_only 0
if {[lindex $argv 0] eq "-trim"} {
    set trim_only 1
    set argv [lrange $argv 1 end]
}
if {[llength $argv] != 1} usage
set output [file normalize [lindex $argv 0]]

# corner and netlists
# The trim mode runs outside signoff, so it writes its own tt header, works beside the parameter
# file and takes the divider from the build's schematic netlist.
if {$trim_only} {
    set folder [file join [file dirname $output] extract_trim]
    file mkdir $folder
    set netlist [file join $root build xschem lovar_divider.spice]
    if {![file exists $netlist]} {
        error "$netlist is missing: run make netlists"
    }
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set header [file join $folder header.spice]
    set handle [open $header w]
    puts $handle "* tt"
    foreach {library section} {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ cornerCAP.lib cap_typ} {
        puts $handle ".lib [file join $models $library] $section"
    }
    puts $handle ".temp 27\n.param vdd=2.5\n.param dvdd=1.2"
    close $handle
    set corner tt
    set vdd 2.5
} else {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            error "$name is not set: the full extraction runs under signoff, or with the signoff environment"
        }
    }
    set folder [file join $env(SIGNOFF_DIR) extract]
    file mkdir $folder
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
    set corner $env(SIGNOFF_CORNER)
    set vdd $env(SIGNOFF_VDD)
}

proc deck_head {title} {
    global header netlist
    return "$title\n.include $header\n.include $netlist\n.options method=gear reltol=1e-4\n"
}

set parameters {}
proc parameter {name value} {
    global parameters
    if {![string is double -strict $value]} {
        error "parameter $name is not a number: $value"
    }
    lappend parameters $name $value
}

# divider: ratio per trim code

set slot 1e-6
set start 3e-6
set bits {}
for {set bit 0} {$bit < 5} {incr bit} {
    set points "0 0"
    for {set code 0} {$code < 32} {incr code} {
        set level [expr {($code >> $bit) & 1 ? "{dvdd}" : "0"}]
        set t [expr {$start + $code * $slot}]
        append points " [format %.9g $t] $level [format %.9g [expr {$t + $slot - 10e-9}]] $level"
    }
    lappend bits $points
}
set deck [deck_head "lovar model extraction: divider ratio per trim code"]
append deck {
vin VIN 0 pwl(0 0 1u {vdd})
vdvdd DVDD 0 pwl(0 0 1u {dvdd})
vout VOUT 0 1.2
xdut VIN 0 DVDD VOUT feedback TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 lovar_divider
* the ea's input device as the feedback load
vload_source load_source 0 1.0
xload 0 feedback load_source load_source sg13_lv_pmos w=8u l=1u ng=2
}
for {set bit 0} {$bit < 5} {incr bit} {
    append deck "vtrim$bit trim_source$bit 0 pwl([lindex $bits $bit])\n"
    append deck "rtrim$bit trim_source$bit TRIM$bit 1k\nctrim$bit TRIM$bit 0 1p\n"
}
append deck ".control\nsave v(feedback) i(vout)\n"
append deck "tran 20n [format %.9g [expr {$start + 32 * $slot}]]\n"
for {set code 0} {$code < 32} {incr code} {
    set t [expr {$start + ($code + 1) * $slot - 50e-9}]
    append deck "meas tran fb_$code find v(feedback) at=[format %.9g $t]\n"
    append deck "let ratio_$code = fb_$code / 1.2\necho \"ratio_$code = \$&ratio_$code\"\n"
}
set t16 [expr {$start + 17 * $slot - 50e-9}]
append deck "meas tran i_divider find i(vout) at=[format %.9g $t16]\n"
append deck "let r_divider = -1.2 / i_divider\necho \"r_divider = \$&r_divider\"\n.endc\n.end\n"
set expected r_divider
for {set code 0} {$code < 32} {incr code} {lappend expected ratio_$code}
set found [ngspice::run $folder divider $deck $expected]
parameter divider_resistance [dict get $found r_divider]
for {set code 0} {$code < 32} {incr code} {
    parameter divider_ratio_$code [dict get $found ratio_$code]
}

proc write_parameters {} {
    global output parameters corner
    set handle [open $output w]
    puts $handle "# lovar_model parameters, corner $corner"
    foreach {name value} $parameters {
        puts $handle [format "%-24s %.6g" $name $value]
    }
    close $handle
}

if {$trim_only} {
    parameter dynamics 0
    parameter reference 0.6
    write_parameters
    exit 0
}

# output stage: bias, dynamic bias and pass devices with gate_small driven

# pins and bias of the regulator's blocks, with VOUT held at 1.2 V
proc output_stage {} {
    return {
vin VIN 0 pwl(0 0 1u {vdd})
vdvdd DVDD 0 pwl(0 0 1u {dvdd})
ven en_source 0 pwl(0 0 2u 0 2.01u {dvdd})
ren en_source EN 1k
vref vref_source 0 0.6
rref vref_source VREF 10k
vvout VOUT 0 1.2
xbias VIN 0 DVDD EN VREF reference_soft enable_vin enable_vin_n bias_ea bias_shift bias_compare bias_sense threshold lovar_bias
xdynamic VIN 0 VOUT sense_small_drain sense_large_drain bias_sense boost sense enable_vin lovar_dynamic_bias
xpass VIN 0 VOUT gate_small gate_large sense_small_drain sense_large_drain sense threshold bias_shift bias_compare enable_vin enable_vin_n lovar_pass
}
}

# copies of MP1 and MP2 on the driven gate voltage, at VOUT and at 0.1 V below VIN
proc pass_copies {} {
    return {
egate copy_gate 0 gate_small 0 1
vcopy_out copy_out 0 1.2
vcopy_small copy_small_drain copy_out 0
xcopy_small copy_small_drain copy_gate VIN VIN sg13_hv_pmos w=320u l=0.4u ng=16
vcopy_large copy_large_drain copy_out 0
xcopy_large copy_large_drain copy_gate VIN VIN sg13_hv_pmos w=2560u l=0.4u ng=128
edrop drop_out 0 VIN 0 1
vdrop_offset drop_out drop_drain 0.1
vcopy_drop drop_sense drop_drain 0
xcopy_drop_small drop_sense copy_gate VIN VIN sg13_hv_pmos w=320u l=0.4u ng=16
xcopy_drop_large drop_sense copy_gate VIN VIN sg13_hv_pmos w=2560u l=0.4u ng=128
}
}

# the ea's master diode as the boost load, and the ea's bias diode
proc ea_stand_in {} {
    return {
xboost_load boost boost VIN VIN sg13_hv_pmos w=10u l=1u ng=1
xea_bias bias_ea bias_ea 0 0 sg13_hv_nmos w=2u l=2u ng=1
}
}

set count 28
set source_gates {}
for {set k 0} {$k < $count} {incr k} {
    lappend source_gates [expr {0.15 + ($vdd - 0.15) * $k / ($count - 1.0)}]
}
set top [expr {$vdd - 0.14}]
set deck [deck_head "lovar model extraction: output stage on slow gate ramps"]
append deck [output_stage] [pass_copies] [ea_stand_in]
append deck "vgate gate_small 0 pwl(0 $vdd 20u $top 220u -0.01 230u -0.01 430u $top)\n"
append deck {.control
save v(gate_small) v(gate_large) v(xpass.large_on) i(vvout) i(vcopy_small) i(vcopy_large) i(vcopy_drop) v(VIN)
tran 20n 430u
let half = v(VIN)[length(time)-1]/2
let i_load = i(vvout)
meas tran t_in when v(xpass.large_on)=$&half rise=1
meas tran t_out when v(xpass.large_on)=$&half fall=1
meas tran i_in find i_load at=$&t_in
meas tran gate_in find v(gate_small) at=$&t_in
meas tran i_out find i_load at=$&t_out
meas tran gate_out find v(gate_small) at=$&t_out
echo "switch_in = $&i_in"
echo "switch_out = $&i_out"
echo "gate_in = $&gate_in"
echo "gate_out = $&gate_out"
}
set expected {switch_in switch_out gate_in gate_out}
set k 0
foreach source_gate $source_gates {
    set gate [expr {$vdd - $source_gate}]
    append deck "meas tran t_$k when v(gate_small)=$gate fall=1\n"
    append deck "meas tran small_$k find i(vcopy_small) at=\$&t_$k\n"
    append deck "meas tran large_$k find i(vcopy_large) at=\$&t_$k\n"
    append deck "meas tran drop_$k find i(vcopy_drop) at=\$&t_$k\n"
    append deck "meas tran t_up_$k when v(gate_small)=$gate rise=1 from=230u\n"
    append deck "meas tran shifted_$k find v(gate_large) at=\$&t_up_$k\n"
    append deck "meas tran state_$k find v(xpass.large_on) at=\$&t_up_$k\n"
    foreach name {small large drop shifted state} {
        append deck "echo \"${name}_$k = \$&${name}_$k\"\n"
        lappend expected ${name}_$k
    }
    incr k
}
append deck ".endc\n.end\n"
set found [ngspice::run $folder ramps $deck $expected]

# transfer tables: MP1 and MP2 against VIN - gate, the shifter's gate_large in the large state,
# and the share of each current that is left at 0.1 V of drain-source voltage.
# Points below 1 nA are left out: at -40 C the copies read leakage there, of either sign.
set kept {}
for {set k 0} {$k < $count} {incr k} {
    set small [dict get $found small_$k]
    set large [dict get $found large_$k]
    if {$small < 1e-9 || $large < 1e-9} {
        if {[llength $kept] > 0} {
            error "the pass devices carry no current at a source-gate voltage of [lindex $source_gates $k] V"
        }
        continue
    }
    lappend kept $k
}
if {[llength $kept] < 8} {
    error "only [llength $kept] points of the pass devices' transfer carry current"
}
parameter pass_points [llength $kept]

# The shifter is read on the rising ramp, so points above switch-out are parked. They take the
# level of the last point still in the large state.
set shifter {}
set shifted_last $vdd
foreach k [lreverse $kept] {
    if {[dict get $found state_$k] > $vdd / 2} {
        set shifted_last [dict get $found shifted_$k]
    }
    set shifter [linsert $shifter 0 $shifted_last]
}
if {$shifted_last == $vdd} {
    error "the large state held at no point of the rising ramp"
}
set index 0
foreach k $kept shifted $shifter {
    set small [dict get $found small_$k]
    set large [dict get $found large_$k]
    parameter pass_source_gate_$index [lindex $source_gates $k]
    parameter pass_small_current_$index $small
    parameter pass_large_current_$index $large
    parameter pass_triode_share_$index [expr {[dict get $found drop_$k] / ($small + $large)}]
    parameter shifter_source_gate_$index [expr {$vdd - $shifted}]
    incr index
}
parameter switch_in [dict get $found switch_in]
parameter switch_out [dict get $found switch_out]

# table lookups: current against VIN - gate, exponential between points
proc table_current {source_gate which} {
    global parameters
    set count [dict get $parameters pass_points]
    set previous_v {}
    for {set k 0} {$k < $count} {incr k} {
        set v [dict get $parameters pass_source_gate_$k]
        set i [dict get $parameters pass_${which}_current_$k]
        if {$source_gate <= $v && $previous_v ne ""} {
            set fraction [expr {($source_gate - $previous_v) / ($v - $previous_v)}]
            return [expr {$previous_i * pow($i / $previous_i, $fraction)}]
        }
        set previous_v $v
        set previous_i $i
    }
    return $previous_i
}
proc table_shifted {source_gate} {
    global parameters
    set count [dict get $parameters pass_points]
    set previous_v {}
    for {set k 0} {$k < $count} {incr k} {
        set v [dict get $parameters pass_source_gate_$k]
        set s [dict get $parameters shifter_source_gate_$k]
        if {$source_gate <= $v} {
            if {$previous_v eq ""} {return $s}
            return [expr {$previous_s + ($s - $previous_s) * ($source_gate - $previous_v) / ($v - $previous_v)}]
        }
        set previous_v $v
        set previous_s $s
    }
    return $previous_s
}
# gate voltage at which MP1 alone, or both devices in the large state, carry a load
proc gate_for {load state} {
    global vdd
    set low 0.0
    set high $vdd
    for {set n 0} {$n < 60} {incr n} {
        set middle [expr {($low + $high) / 2}]
        set total [table_current $middle small]
        if {$state eq "large"} {
            set total [expr {$total + [table_current [table_shifted $middle] large]}]
        }
        if {$total > $load} {set high $middle} else {set low $middle}
    }
    return [expr {$vdd - $middle}]
}

# output stage: comparator delay, large path, its coupling to VOUT, and park

set gate_light [gate_for [expr {0.5 * [dict get $parameters switch_out]}] small]
set gate_handover [gate_for [expr {2.0 * [dict get $parameters switch_in]}] small]
set gate_lower [expr {$gate_handover - 0.02}]
set deck [deck_head "lovar model extraction: output stage on gate steps"]
append deck [output_stage] [ea_stand_in]
append deck "vgate gate_small 0 pwl(0 $vdd 20u $gate_light 35u $gate_light 35.02u $gate_handover 45u $gate_handover 45.01u $gate_lower 70u $gate_lower 70.02u $gate_light 80u $gate_light)\n"
set deck [string map [list "vvout VOUT 0 1.2" "vvout VOUT 0 pwl(0 1.2 62u 1.2 62.01u 1.15 64u 1.15 64.01u 1.2)"] $deck]
append deck [string map [list @SWITCH_IN@ [dict get $parameters switch_in]] {.control
save v(gate_small) v(gate_large) v(xpass.large_on) i(vvout) i(vgate) v(VIN)
tran 10n 80u
let half = v(VIN)[length(time)-1]/2
meas tran t_cross when i(vvout)=@SWITCH_IN@ rise=1 from=35u
meas tran t_on when v(xpass.large_on)=$&half rise=1 from=35u
let comparator_delay = t_on - t_cross
echo "comparator_delay = $&comparator_delay"
meas tran large_before find v(gate_large) at=45u
meas tran large_after find v(gate_large) at=59.9u
let large_63 = large_before + 0.632 * (large_after - large_before)
meas tran t_63 when v(gate_large)=$&large_63 cross=1 from=45u
let large_time_constant = t_63 - 45.005e-6
echo "large_time_constant = $&large_time_constant"
meas tran large_coupled find v(gate_large) at=62.015u
let large_coupling = (large_after - large_coupled) / 0.05
echo "large_coupling = $&large_coupling"
meas tran t_off when v(xpass.large_on)=$&half fall=1 from=70u
meas tran large_at_off find v(gate_large) at=$&t_off
let park_90 = large_at_off + 0.9 * (v(VIN)[length(time)-1] - large_at_off)
meas tran t_parked when v(gate_large)=$&park_90 rise=1 from=$&t_off
let park_time_constant = (t_parked - t_off) / 2.303
echo "park_time_constant = $&park_time_constant"
.endc
.end
}]
set found [ngspice::run $folder steps $deck {comparator_delay large_time_constant large_coupling park_time_constant}]
foreach name {comparator_delay large_time_constant large_coupling park_time_constant} {
    parameter $name [dict get $found $name]
}

# error amplifier with its bias, boost and load, gate_small held

# time offset in us from the start of the current load's phase
proc at {offset} {
    upvar t t
    format %.9g [expr {$t + $offset * 1e-6}]
}

set loads [list [expr {1.2 / [dict get $parameters divider_resistance]}] small 1e-3 small 20e-3 large]
set gate_points "0 $vdd 19u $vdd"
set feedback_points "0 0.6"
set vout_points "0 1.2"
set k 0
foreach {load state} $loads {
    set t [expr {20e-6 + $k * 65e-6}]
    set gate [gate_for $load $state]
    append gate_points " [at 0.02] $gate [at 44] $gate [at 44.1] [expr {$gate + 0.05}] [at 46] [expr {$gate + 0.05}] [at 47] $gate"
    append feedback_points " [at 40] 0.6 [at 40.01] 0.601 [at 42] 0.601 [at 42.01] 0.599 [at 44] 0.599 [at 44.01] 0.6"
    append feedback_points " [at 46] 0.6 [at 46.01] 0.7 [at 48] 0.7 [at 48.01] 0.5 [at 50] 0.5 [at 50.01] 0.6"
    append vout_points " [at 54] 1.2 [at 54.1] 1.15 [at 55] 1.15 [at 56] 1.2 [at 57] 1.2 [at 57.02] 1.3 [at 58] 1.3 [at 59] 1.2 [at 60] 1.2 [at 60.002] 1.14 [at 61] 1.14 [at 62] 1.2"
    incr k
}
set deck [deck_head "lovar model extraction: error amplifier with gate_small held"]
append deck [output_stage]
append deck "xea VIN 0 VOUT feedback reference_soft gate_small bias_ea boost enable_vin enable_vin_n lovar_ea\n"
append deck "vhold gate_small 0 pwl($gate_points)\n"
append deck "vfeedback feedback 0 pwl($feedback_points)\n"
set deck [string map [list "vvout VOUT 0 1.2" "vvout VOUT 0 pwl($vout_points)"] $deck]
append deck ".control\nsave v(reference_soft) v(boost) i(vhold)\ntran 20n 215u\n"
append deck {meas tran reference find v(reference_soft) at=19u
echo "reference = $&reference"
meas tran t_10 when v(reference_soft)=0.06 rise=1
meas tran t_90 when v(reference_soft)=0.54 rise=1
let soft_start_time_constant = (t_90 - t_10) / 2.197
let soft_start_delay = t_10 - 0.105 * soft_start_time_constant - 2e-6
echo "soft_start_time_constant = $&soft_start_time_constant"
echo "soft_start_delay = $&soft_start_delay"
meas tran boost_before find v(boost) at=84u
meas tran boost_after find v(boost) at=124u
let boost_63 = boost_before + 0.632 * (boost_after - boost_before)
meas tran t_boost when v(boost)=$&boost_63 cross=1 from=85u
let boost_time_constant = t_boost - 85e-6
echo "boost_time_constant = $&boost_time_constant"
}
set expected {reference soft_start_time_constant soft_start_delay boost_time_constant}
set k 0
foreach {load state} $loads {
    set t [expr {20e-6 + $k * 65e-6}]
    set r [list]
    foreach {name from to} {base 38 40 plus 41.5 42 minus 43.5 44 up 47.5 48 down 49.5 50 cb 54.06 54.1 mirror 57.012 57.02 ramp 44.06 44.1} {
        append deck "meas tran ${name}_$k avg i(vhold) from=[at $from] to=[at $to]\n"
    }
    append deck "let gm_$k = (plus_$k - minus_$k) / 2e-3\necho \"gm_$k = \$&gm_$k\"\n"
    append deck "let balance_$k = 0.6 - base_$k / gm_$k\necho \"balance_$k = \$&balance_$k\"\n"
    append deck "echo \"up_$k = \$&up_$k\"\necho \"down_$k = \$&down_$k\"\n"
    append deck "let cb_$k = (base_$k - cb_$k) / 5e5\necho \"cb_$k = \$&cb_$k\"\n"
    append deck "echo \"mirror_$k = \$&mirror_$k\"\n"
    append deck "let output_$k = (base_$k - ramp_$k) / 5e5\necho \"output_$k = \$&output_$k\"\n"
    append deck "meas tran peak_$k min i(vhold) from=[at 60] to=[at 60.5]\n"
    append deck "let slope_$k = 0.06 / ln((mirror_$k - peak_$k) / mirror_$k)\necho \"slope_$k = \$&slope_$k\"\n"
    lappend expected gm_$k balance_$k up_$k down_$k cb_$k mirror_$k output_$k slope_$k
    incr k
}
append deck ".endc\n.end\n"
set found [ngspice::run $folder ea $deck $expected]
foreach name {reference soft_start_time_constant soft_start_delay boost_time_constant} {
    parameter $name [dict get $found $name]
}
set k 0
foreach {load state} $loads {
    if {[dict get $found up_$k] <= 0 || [dict get $found down_$k] >= 0 || abs([dict get $found balance_$k] - 0.6) > 0.05} {
        error "the error amplifier is not in its linear range at the gate level of [format %.3g $load] A"
    }
    parameter ea_load_$k $load
    parameter ea_transconductance_$k [dict get $found gm_$k]
    parameter ea_balance_$k [dict get $found balance_$k]
    parameter ea_slew_up_$k [dict get $found up_$k]
    parameter ea_slew_down_$k [expr {-[dict get $found down_$k]}]
    parameter ea_pull_up_$k [dict get $found mirror_$k]
    parameter ea_cascode_slope_$k [dict get $found slope_$k]
    incr k
}
parameter compensation_capacitance [dict get $found cb_1]
parameter gate_capacitance [dict get $found output_1]
parameter load_capacitance 100e-12
parameter supply $vdd
parameter dynamics 1
write_parameters
