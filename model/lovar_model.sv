`timescale 1ns/1ps
module lovar_model (input logic en, input logic [4:0] trim, input real vin, input real iload, output real vout);

  // parameter file
  localparam int capacity = 256;
  string names [0:capacity-1];
  real values [0:capacity-1];
  int count = 0;
  string file_name;

  function automatic real parameter_value(input string name);
    for (int k = 0; k < count; k++)
      if (names[k] == name) return values[k];
    $fatal(1, "lovar_model: %s has no parameter %s", file_name, name);
    return 0.0;
  endfunction

  task automatic read_parameters();
    int handle, status, line_number;
    string line, name, rest;
    real value;
    if (!$value$plusargs("params=%s", file_name))
      $fatal(1, "lovar_model: no parameter file, give +params=FILE");
    handle = $fopen(file_name, "r");
    if (handle == 0)
      $fatal(1, "lovar_model: cannot open parameter file %s", file_name);
    line_number = 0;
    while ($fgets(line, handle) > 0) begin
      line_number++;
      status = $sscanf(line, "%s %g %s", name, value, rest);
      if (status <= 0 || name.substr(0, 0) == "#") continue;
      if (status != 2)
        $fatal(1, "lovar_model: %s line %0d is not a name and a number: %s", file_name, line_number, line);
      for (int k = 0; k < count; k++)
        if (names[k] == name)
          $fatal(1, "lovar_model: %s line %0d repeats %s", file_name, line_number, name);
      if (count == capacity)
        $fatal(1, "lovar_model: %s holds more than %0d parameters", file_name, capacity);
      names[count] = name;
      values[count] = value;
      count++;
    end
    $fclose(handle);
  endtask

  // trim table
  real reference;
  real divider_ratio [0:31];
  bit dynamics;
  bit ready = 0;

  // loop
  real supply, divider_resistance, load_capacitance, compensation_capacitance, gate_capacitance;
  real soft_start_time_constant, soft_start_delay, boost_time_constant;
  real switch_in, switch_out, comparator_delay, large_time_constant, large_coupling, park_time_constant;
  int pass_points;
  real pass_source_gate [0:31];
  real pass_small_current [0:31];
  real pass_large_current [0:31];
  real pass_triode_share [0:31];
  real shifter_source_gate [0:31];
  real ea_load [0:2];
  real ea_transconductance [0:2];
  real ea_balance [0:2];
  real ea_slew_up [0:2];
  real ea_slew_down [0:2];
  real ea_pull_up [0:2];
  real ea_cascode_slope [0:2];

  initial begin
    read_parameters();
    reference = parameter_value("reference");
    for (int code = 0; code < 32; code++)
      divider_ratio[code] = parameter_value($sformatf("divider_ratio_%0d", code));
    dynamics = parameter_value("dynamics") != 0.0;
    if (dynamics) begin
      supply = parameter_value("supply");
      divider_resistance = parameter_value("divider_resistance");
      load_capacitance = parameter_value("load_capacitance");
      compensation_capacitance = parameter_value("compensation_capacitance");
      gate_capacitance = parameter_value("gate_capacitance");
      soft_start_time_constant = parameter_value("soft_start_time_constant");
      soft_start_delay = parameter_value("soft_start_delay");
      boost_time_constant = parameter_value("boost_time_constant");
      switch_in = parameter_value("switch_in");
      switch_out = parameter_value("switch_out");
      comparator_delay = parameter_value("comparator_delay");
      large_time_constant = parameter_value("large_time_constant");
      large_coupling = parameter_value("large_coupling");
      park_time_constant = parameter_value("park_time_constant");
      pass_points = int'(parameter_value("pass_points"));
      if (pass_points < 2 || pass_points > 32)
        $fatal(1, "lovar_model: pass_points must be 2 to 32");
      for (int k = 0; k < pass_points; k++) begin
        pass_source_gate[k] = parameter_value($sformatf("pass_source_gate_%0d", k));
        pass_small_current[k] = parameter_value($sformatf("pass_small_current_%0d", k));
        pass_large_current[k] = parameter_value($sformatf("pass_large_current_%0d", k));
        pass_triode_share[k] = parameter_value($sformatf("pass_triode_share_%0d", k));
        shifter_source_gate[k] = parameter_value($sformatf("shifter_source_gate_%0d", k));
      end
      for (int k = 0; k < 3; k++) begin
        ea_load[k] = parameter_value($sformatf("ea_load_%0d", k));
        ea_transconductance[k] = parameter_value($sformatf("ea_transconductance_%0d", k));
        ea_balance[k] = parameter_value($sformatf("ea_balance_%0d", k));
        ea_slew_up[k] = parameter_value($sformatf("ea_slew_up_%0d", k));
        ea_slew_down[k] = parameter_value($sformatf("ea_slew_down_%0d", k));
        ea_pull_up[k] = parameter_value($sformatf("ea_pull_up_%0d", k));
        ea_cascode_slope[k] = parameter_value($sformatf("ea_cascode_slope_%0d", k));
      end
    end
    ready = 1;
  end

  // static form: a file from the divider alone holds only the trim table, and the output then
  // follows it at once
  initial vout = 0.0;
  always @(en, trim, vin, ready)
    if (ready && !dynamics)
      vout = en ? ((reference / divider_ratio[trim] < vin) ? reference / divider_ratio[trim] : vin) : 0.0;

  // pass device current against source-gate voltage, exponential between points and below the first;
  // its slope is left in pass_slope
  real pass_slope;
  function automatic real pass_current(input real source_gate, input bit large_device);
    int k;
    real low, high, fraction, current;
    k = 1;
    while (k < pass_points - 1 && source_gate > pass_source_gate[k]) k++;
    low = large_device ? pass_large_current[k-1] : pass_small_current[k-1];
    high = large_device ? pass_large_current[k] : pass_small_current[k];
    fraction = (source_gate - pass_source_gate[k-1]) / (pass_source_gate[k] - pass_source_gate[k-1]);
    if (fraction > 1.0) begin
      pass_slope = (high - low) / (pass_source_gate[k] - pass_source_gate[k-1]);
      return low + (high - low) * fraction;
    end
    current = low * $pow(high / low, fraction);
    pass_slope = current * $ln(high / low) / (pass_source_gate[k] - pass_source_gate[k-1]);
    return current;
  endfunction

  // linear between points of the pass grid, held beyond its ends
  typedef enum {triode_share, shifted_source_gate} grid_figure;
  function automatic real on_pass_grid(input real source_gate, input grid_figure figure);
    int k;
    real low, high;
    k = 1;
    while (k < pass_points - 1 && source_gate > pass_source_gate[k]) k++;
    low = figure == triode_share ? pass_triode_share[k-1] : shifter_source_gate[k-1];
    high = figure == triode_share ? pass_triode_share[k] : shifter_source_gate[k];
    if (source_gate <= pass_source_gate[0]) return low;
    if (source_gate >= pass_source_gate[pass_points-1]) return high;
    return low + (high - low) * (source_gate - pass_source_gate[k-1]) / (pass_source_gate[k] - pass_source_gate[k-1]);
  endfunction

  // the table was taken at VOUT 1.2 V; below 0.1 V of drain-source voltage the device is resistive
  function automatic real triode(input real source_gate, input real drain_source);
    real share, full;
    full = supply - 1.2;
    if (drain_source >= full) return 1.0;
    share = on_pass_grid(source_gate, triode_share);
    if (drain_source <= 0.0) return 0.0;
    if (drain_source < 0.1) return share * drain_source / 0.1;
    return share + (1.0 - share) * (drain_source - 0.1) / (full - 0.1);
  endfunction

  // ea figures at the boosted load, linear in the logarithm of the load, held beyond the ends
  typedef enum {transconductance_figure, balance_figure,
                slew_up_figure, slew_down_figure, pull_up_figure, cascode_slope_figure} ea_figure;
  function automatic real at_load(input real load, input ea_figure figure);
    real values [0:2];
    real x;
    int k;
    for (k = 0; k < 3; k++)
      case (figure)
        transconductance_figure: values[k] = ea_transconductance[k];
        balance_figure: values[k] = ea_balance[k];
        slew_up_figure: values[k] = ea_slew_up[k];
        slew_down_figure: values[k] = ea_slew_down[k];
        pull_up_figure: values[k] = ea_pull_up[k];
        default: values[k] = ea_cascode_slope[k];
      endcase
    if (load <= ea_load[0]) return values[0];
    if (load >= ea_load[2]) return values[2];
    k = load < ea_load[1] ? 1 : 2;
    x = $ln(load / ea_load[k-1]) / $ln(ea_load[k] / ea_load[k-1]);
    return values[k-1] + (values[k] - values[k-1]) * x;
  endfunction

  // loop state
  // Each Euler step is a fifth of the shortest time constant of the cb loop, the fold node and the
  // oscillation between gate and fold.
  localparam real longest_step = 1e-9;
  real step = longest_step;
  real small_transconductance = 0.0;
  real reference_soft = 0.0;
  real gate_small, gate_large;
  real small_current = 0.0, large_current = 0.0;
  real boosted_load = 0.0;
  real enabled_for = 0.0;
  real decision_time = 0.0;
  bit large_on = 0;

  real beta, error_current, output_slope, drain_source, target;
  real fold_drop = 0.0, cascode_current = 0.0, fold_current, mirror_current;

  // ea figures, updated as the boost moves by 1%
  real ea_figures_load = -1.0;
  real transconductance, balance, slew_up, slew_down, pull_up, cascode_slope;

  initial begin
    wait (ready);
    if (dynamics) begin
      gate_small = vin;
      gate_large = vin;
      forever begin
        #(step * 1e9);
        if (!en) begin

          // power-down: gates at VIN, the output decays through the divider
          reference_soft = 0.0;
          enabled_for = 0.0;
          gate_small = vin;
          gate_large = vin;
          large_on = 0;
          decision_time = 0.0;
          fold_drop = 0.0;
          cascode_current = 0.0;
          small_current = 0.0;
          large_current = 0.0;
          output_slope = -(vout / divider_resistance + (vout > 0.0 ? iload : 0.0)) / load_capacitance;
        end else begin

          // soft start
          enabled_for += step;
          if (enabled_for > soft_start_delay)
            reference_soft = reference * (1.0 - $exp(-(enabled_for - soft_start_delay) / soft_start_time_constant));

          // pass devices
          drain_source = vin - vout;
          small_current = pass_current(vin - gate_small, 0) * triode(vin - gate_small, drain_source);
          small_transconductance = pass_slope;
          large_current = pass_current(vin - gate_large, 1) * triode(vin - gate_large, drain_source);

          // ea figures at the boosted load
          boosted_load += (small_current + large_current - boosted_load) * (1.0 - $exp(-step / boost_time_constant));
          if (boosted_load > 1.01 * ea_figures_load || boosted_load < 0.99 * ea_figures_load) begin
            ea_figures_load = boosted_load;
            transconductance = at_load(boosted_load, transconductance_figure);
            balance = at_load(boosted_load, balance_figure);
            slew_up = at_load(boosted_load, slew_up_figure);
            slew_down = at_load(boosted_load, slew_down_figure);
            pull_up = at_load(boosted_load, pull_up_figure);
            cascode_slope = at_load(boosted_load, cascode_slope_figure);
          end

          // input pair: half the output current each side of the fold, limited by the tail
          beta = divider_ratio[trim];
          error_current = transconductance * (beta * vout - balance - (reference_soft - reference));
          if (error_current > slew_up) error_current = slew_up;
          if (error_current < -slew_down) error_current = -slew_down;

          // output cascode, exponential in the fold node's excursion
          cascode_current = pull_up * $exp(fold_drop / cascode_slope > 30.0 ? 30.0 : fold_drop / cascode_slope);
          fold_current = cascode_current - pull_up + error_current / 2.0;

          // output, fold and gate nodes in turn, each from the others' new values; cb carries the fold
          // current to VOUT
          output_slope = (small_current + large_current - (vout > 0.0 ? iload : 0.0) - vout / divider_resistance
                          + fold_current) / load_capacitance;
          fold_drop -= (output_slope + fold_current / compensation_capacitance) * step;
          cascode_current = pull_up * $exp(fold_drop / cascode_slope > 30.0 ? 30.0 : fold_drop / cascode_slope);
          mirror_current = pull_up + error_current / 2.0;
          if (mirror_current < 0.0) mirror_current = 0.0;
          gate_small += (mirror_current - cascode_current) * step / gate_capacitance;
          if (gate_small > vin) gate_small = vin;
          if (gate_small < 0.0) gate_small = 0.0;

          // handover comparator with hysteresis
          if (large_on ? small_current + large_current < switch_out : small_current + large_current > switch_in)
            decision_time += step;
          else
            decision_time = 0.0;
          if (decision_time >= comparator_delay) begin
            large_on = !large_on;
            decision_time = 0.0;
          end

          // large gate: follows the shifter in the large state, parked at VIN otherwise, and VOUT
          // through its gate-drain capacitance
          if (large_on)
            target = vin - on_pass_grid(vin - gate_small, shifted_source_gate);
          else
            target = vin;
          gate_large += (target - gate_large) * (1.0 - $exp(-step / (large_on ? large_time_constant : park_time_constant)))
                        + large_coupling * output_slope * step;
        end
        vout += output_slope * step;
        if (vout < 0.0) vout = 0.0;
        if (vout > vin) vout = vin;
        step = 0.2 * load_capacitance * gate_capacitance / (compensation_capacitance * (small_transconductance + 1e-12));
        if (step > longest_step) step = longest_step;
        if (cascode_current > 0.0) begin
          if (step > 0.2 * compensation_capacitance * cascode_slope / cascode_current)
            step = 0.2 * compensation_capacitance * cascode_slope / cascode_current;
          if (step > 0.2 * $sqrt(load_capacitance * gate_capacitance * cascode_slope / (small_transconductance * cascode_current + 1e-30)))
            step = 0.2 * $sqrt(load_capacitance * gate_capacitance * cascode_slope / (small_transconductance * cascode_current + 1e-30));
        end
      end
    end
  end

endmodule
