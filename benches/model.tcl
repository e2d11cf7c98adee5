#!/usr/bin/env tclsh
# Model bench: the real-number model, with its parameters from block simulations at this corner,
# and the transistors run the load steps of the loadstep bench; both traces are measured alike.

set root [pwd]
source [file join $root benches lib ngspice.tcl]
source [file join $root model deviation.tcl]

set folder $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set vdd $env(SIGNOFF_VDD)
set started [clock milliseconds]

# load sequence in mA, as in the loadstep bench; its sink mirrors a tenth of it, 1 to 10
set sequence {0 0 60 0 61 1 91 1 92 0 122 0 123 1 153 1 154 20 184 20 185 1 215 1 216 0
    246 0 247 20 277 20 278 0}
set edges {60e-6 91e-6 122e-6 153e-6 184e-6 215e-6 246e-6 277e-6}
set stop_us 308

# parameters
set parameters [file join $folder lovar.params]
if {[catch {exec tclsh [file join $root model extract.tcl] $parameters 2>@1} message]} {
    error "parameter extraction failed: $message"
}
set extracted [clock milliseconds]

# model in Icarus
set load_times {}
set load_values {}
foreach {t value} $sequence {
    lappend load_times [expr {$t * 1000.0}]
    lappend load_values [expr {$value * 1e-3}]
}
set count [llength $load_times]
set bench [file join $folder lovar_model_bench.sv]
set handle [open $bench w]
puts $handle [string map [list @COUNT@ $count @TIMES@ [join $load_times ", "] @VALUES@ [join $load_values ", "] \
    @VDD@ $vdd @STOP@ [expr {$stop_us * 1000}] @TRACE@ [file join $folder model_vout.txt]] {`timescale 1ns/1ps
module lovar_model_bench;
  logic en = 0;
  logic [4:0] trim = 16;
  real vin = 0.0, iload = 0.0, vout;
  real load_times [0:@COUNT@-1] = '{@TIMES@};
  real load_values [0:@COUNT@-1] = '{@VALUES@};
  integer trace;

  lovar_model regulator (.en, .trim, .vin, .iload, .vout);

  // supply ramp and enable
  initial begin
    for (int k = 0; k <= 100; k++) begin
      vin = @VDD@ * k / 100.0;
      #10;
    end
    #1000 en = 1;
  end

  // load
  always #1 begin
    int k;
    k = 1;
    while (k < @COUNT@ - 1 && $realtime > load_times[k]) k++;
    if ($realtime >= load_times[@COUNT@-1])
      iload = load_values[@COUNT@-1];
    else
      iload = load_values[k-1] + (load_values[k] - load_values[k-1]) * ($realtime - load_times[k-1]) / (load_times[k] - load_times[k-1]);
  end

  // trace
  initial begin
    trace = $fopen("@TRACE@", "w");
    forever begin
      #1 $fwrite(trace, "%.6e %.9f\n", $realtime * 1e-9, vout);
      if ($realtime >= @STOP@) begin
        $fclose(trace);
        $finish;
      end
    end
  end
endmodule
}]
close $handle
set compiled [file join $folder lovar_model_bench.vvp]
if {[catch {exec iverilog -g2012 -o $compiled $bench [file join $root model lovar_model.sv] 2>@1} message]} {
    error "iverilog failed: $message"
}
if {[catch {exec vvp -n $compiled +params=$parameters > [file join $folder model.log] 2>@1} message]} {
    error "the model run failed: $message (see [file join $folder model.log])"
}
set handle [open [file join $folder model.log]]
set log [read $handle]
close $handle
if {[regexp -nocase -line {^(FATAL|ERROR).*$} $log line]} {
    error "the model run stopped: $line"
}
set model_trace [deviation::read_trace [file join $folder model_vout.txt]]
set modelled [clock milliseconds]

# transistors: the whole regulator on the same stimulus
set points {}
foreach {t value} $sequence {
    append points " ${t}u [expr {$value / 10.0}]m"
}
set deck [ngspice::load_step_deck "lovar model bench: load steps on transistors" $header $netlist $root]
append deck "xload VOUT load_control load_sink
iload 0 load_control pwl($points)
.control
save v(VOUT)
tran 20n ${stop_us}u uic
set wr_singlescale
wrdata transistor_vout.txt v(VOUT)
.endc
.end
"
ngspice::run_or_gear $folder transistors $deck
set transistor_trace [deviation::read_trace [file join $folder transistor_vout.txt]]
set simulated [clock milliseconds]

# figures
set model_edges [deviation::per_edge $model_trace $edges]
set transistor_edges [deviation::per_edge $transistor_trace $edges]
set names {0to1 1to0 0to1_again 1to20 20to1 1to0_again 0to20 20to0}
foreach name $names a $model_edges b $transistor_edges {
    puts "model_${name}_mv = [format %.2f $a]"
    puts "transistor_${name}_mv = [format %.2f $b]"
}
set step [tcl::mathfunc::max {*}$model_edges]
set transistor_step [tcl::mathfunc::max {*}$transistor_edges]
puts "step_dev_mv = [format %.2f $step]"
puts "transistor_step_dev_mv = [format %.2f $transistor_step]"
puts "step_error_pct = [format %.2f [deviation::error_pct $step $transistor_step]]"

# extracted parameters for the datasheet
set handle [open $parameters]
set values {}
foreach line [split [read $handle] \n] {
    if {[regexp {^(\w+)\s+(\S+)$} $line -> name value]} {
        dict set values $name $value
    }
}
close $handle
foreach {figure name scale} {
    gm_ea_us ea_transconductance_1 1e6
    slew_ea_ua ea_slew_up_1 1e6
    mirror_ea_ua ea_pull_up_1 1e6
    cb_pf compensation_capacitance 1e12
    gate_pf gate_capacitance 1e12
    switch_in_ma switch_in 1e3
    switch_out_ma switch_out 1e3
    comparator_delay_ns comparator_delay 1e9
    large_tau_ns large_time_constant 1e9
    soft_start_tau_us soft_start_time_constant 1e6
    trim_low_v divider_ratio_0 0
    trim_high_v divider_ratio_31 0
} {
    if {![dict exists $values $name]} {
        error "the parameter file has no $name"
    }
    set value [dict get $values $name]
    if {$scale == 0} {
        set value [expr {[dict get $values reference] / $value}]
    } else {
        set value [expr {$value * $scale}]
    }
    puts "param_$figure = [format %.4g $value]"
}
puts "extract_s = [expr {($extracted - $started) / 1000.0}]"
puts "model_s = [expr {($modelled - $extracted) / 1000.0}]"
puts "transistor_s = [expr {($simulated - $modelled) / 1000.0}]"
