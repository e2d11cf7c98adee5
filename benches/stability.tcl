#!/usr/bin/env tclsh
# Stability bench: ac loop gains of the outer loop (at feedback) and the inner loop (in series with cb)
# at zero load, just below switch-in (small state), just above switch-out (large state) and 20 mA.
#
# The whole regulator's dc operating point does not solve from scratch, so each copy is first
# settled by a transient, and its node voltages there become the nodesets of the operating point
# that the ac runs linearise. The nodesets also set the handover comparator's state in the
# hysteresis band. Switch-in and switch-out come from a slow ramp on a copy of their own.

set root [pwd]
source [file join $root benches lib margin.tcl]
source [file join $root benches lib ngspice.tcl]
source [file join $root benches lib handover.tcl]

set folder $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set vdd $env(SIGNOFF_VDD)

proc deck_head {title} {
    global header netlist root
    ngspice::head $title $header $netlist $root \
        ".include [file join $root benches lib probed.spice]" \
        ".param code=16" \
        ".options method=trap trtol=1 reltol=1e-4"
}

# switch-in and switch-out, with the enable delayed as in the copies below
set found [handover::thresholds $folder $header $netlist $root "pwl(0 0 2u 0 2.01u {dvdd})"]
set i_on [format %.6g [dict get $found i_on_ma]]
set i_off [format %.6g [dict get $found i_off_ma]]
puts "i_on_ma = $i_on"
puts "i_off_ma = $i_off"

# loads in bench current (a tenth of the load): ramps that reach each state from its own side
set small [expr {0.9 * $i_on * 1e-4}]
set large [expr {1.1 * $i_off * 1e-4}]
# every bench current is at least 1 nA (10 nA of load), because the sink's diode node has no
# conductance at zero current and stalled the time step there
set loads [list \
    noload "dc 1n" \
    handover_small "dc $small pwl(0 1n 20u 1n 60u $small)" \
    handover_large "dc $large pwl(0 1n 20u 1n 21u 300u 40u 300u 50u $large)" \
    full "dc 2m pwl(0 1n 20u 1n 21u 2m)"]

proc copies {names} {
    global loads
    set text {
.subckt probed_copy VIN DVDD en load
xpins VREF DVDD EN T4 T3 T2 T1 T0 en pins
xreg VIN 0 VOUT VREF DVDD EN T4 T3 T2 T1 T0 DIV EA CB lovar_probed
cl VOUT 0 100p
xload VOUT load load_sink
vouter EA DIV dc 0 ac 0
iouter 0 EA dc 0 ac 0
vinner CB VOUT dc 0 ac 0
iinner 0 CB dc 0 ac 0
.ends probed_copy
vin VIN 0 dc {vdd} pwl(0 0 1u {vdd})
vdvdd DVDD 0 dc {dvdd} pwl(0 0 1u {dvdd})
ven en_pulse 0 dc {dvdd} pwl(0 0 2u 0 2.01u {dvdd})
}
    set k 0
    foreach {name load} $loads {
        if {$name in $names} {
            append text "iload_$k 0 load_$k $load\n"
            append text "x$k VIN DVDD en_pulse load_$k probed_copy\n"
        }
        incr k
    }
    return $text
}

# settle every copy, keep the last point. At zero load MP1's sensed current is a few nA, so at ss_cold
# the boost filter's node is still 0.26 V short of its operating point at 100 us, and nodesets taken
# there found no operating point; at 200 us it is about 0.05 V short, and the first setting below
# finds every copy at the three corners.
set settle [deck_head "lovar stability: settled copies"]
append settle [copies [dict keys $loads]]
append settle {
.control
set filetype=ascii
tran 50n 200u 199.9u 50n uic
write settled.raw
.endc
.end
}
ngspice::run $folder settle $settle {}
set nodesets [split [ngspice::nodesets [file join $folder settled.raw]] \n]

# ac runs, one copy a deck, because the four copies together found no operating point from
# their nodesets at ss_cold. Voltage and current injection at each probe, one after the other on
# the same operating point.
set runs {outer_v {1 0 0 0} outer_i {0 1 0 0} inner_v {0 0 1 0} inner_i {0 0 0 1}}

# Solver settings, tried in turn until the operating point regulates: at ss_cold some copies
# converged from their nodesets only with a shunt of 1 TOhm at every node and more iterations,
# and others only without them, and a failed one falls back to a transient operating point with
# VOUT near 0 V. The shunt draws 1 pA per volt, far below any current of the loop. The last setting
# loosens the operating point's tolerances tenfold (10 uV, 10 pA), which found the zero-load copy at
# ss_cold after the others had failed with cb cut to a fifth.
set solvers {{rshunt=1e12 itl1=1000} {} {rshunt=1e10 itl1=1000} {rshunt=1e11 itl1=2000 abstol=1e-11 vntol=1e-5}}
set k 0
foreach {name load} $loads {
    foreach solver $solvers {
        set ac [deck_head "lovar stability: ac runs at $name"]
        if {$solver ne ""} {
            append ac "\n.options $solver\n"
        }
        append ac [copies [list $name]]
        foreach line $nodesets {
            if {[regexp {^\.nodeset v\(x(\d+)\.} $line -> copy] && $copy != $k} continue
            if {[regexp {^\.nodeset v\(load_(\d+)\)} $line -> copy] && $copy != $k} continue
            append ac $line\n
        }
        append ac ".control\nop\n"
        append ac "let state = v(x$k.xreg.xpass.large_on) gt (v(VIN)/2)\n"
        append ac "echo \"state = \$&state\"\n"
        append ac "let vout = v(x$k.VOUT)\n"
        append ac "echo \"vout = \$&vout\"\n"
        append ac "set wr_vecnames=false\n"
        append ac "if abs(vout - 1.2) < 0.1\n"
        foreach {run magnitudes} $runs {
            foreach source {v.vouter i.iouter v.vinner i.iinner} magnitude $magnitudes {
                lassign [split $source .] kind device
                append ac "alter @$kind.x$k.$device\[acmag\] = $magnitude\n"
            }
            append ac "ac dec 40 100 1g\n"
            append ac "wrdata ac_${name}_$run.txt v(x$k.DIV) v(x$k.EA) i(v.x$k.vouter) v(x$k.VOUT) v(x$k.CB) i(v.x$k.vinner)\n"
        }
        append ac "end\n"
        append ac ".endc\n.end\n"
        foreach {run magnitudes} $runs {
            file delete [file join $folder ac_${name}_$run.txt]
        }
        # a run that fails (an operating point of NaN ends ngspice) counts as a setting that missed
        if {[catch {ngspice::run $folder ac_$name $ac {state vout}} printed]} {
            puts "solver [lsearch -exact $solvers $solver] at $name: $printed"
            set printed {vout NaN state NaN}
            continue
        }
        if {abs([dict get $printed vout] - 1.2) <= 0.1} break
    }
    if {[dict get $printed vout] eq "NaN" || abs([dict get $printed vout] - 1.2) > 0.1} {
        error "the operating point of copy $name is not in regulation with any solver setting (last VOUT [dict get $printed vout] V), so its loop gain would describe another state"
    }
    puts "state_$name = [dict get $printed state]"
    puts "vout_op_${name}_v = [dict get $printed vout]"
    puts "solver_$name = [lsearch -exact $solvers $solver]"
    incr k
}

# loop gains and their margins
foreach {name load} $loads {
    set tables {}
    foreach {run magnitudes} $runs {
        lappend tables [margin::read_table [file join $folder ac_${name}_$run.txt] 6]
    }
    lassign [margin::probe_gains $tables 0] outer_gain inner_gain
    set a [margin::figures $outer_gain]
    set b [margin::figures $inner_gain]

    # the outer loop has the regulator's dc gain, so it must cross unity
    if {[dict get $a crossings] == 0} {
        error "the outer loop gain at $name stays below unity (peak [format %.1f [dict get $a peak_db]] dB), so the probe or the operating point is wrong"
    }
    puts "pm_outer_${name}_deg = [format %.2f [dict get $a phase_margin]]"
    puts "fu_outer_${name}_hz = [format %.4g [dict get $a unity_hz]]"
    set margin [dict get $a phase_margin]

    # an inner loop gain below unity everywhere sets no margin of its own
    if {[dict get $b crossings] > 0} {
        puts "pm_inner_${name}_deg = [format %.2f [dict get $b phase_margin]]"
        puts "fu_inner_${name}_hz = [format %.4g [dict get $b unity_hz]]"
        set margin [expr {min($margin, [dict get $b phase_margin])}]
    } else {
        puts "peak_inner_${name}_db = [format %.2f [dict get $b peak_db]]"
        puts "peak_inner_${name}_hz = [format %.4g [dict get $b peak_hz]]"
    }
    puts "pm_${name}_deg = [format %.2f $margin]"
    puts "gm_${name}_db = [format %.2f [expr {min([dict get $a gain_margin], [dict get $b gain_margin])}]]"
}
