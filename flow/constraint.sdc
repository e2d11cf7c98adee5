current_design lovar_trim

# the register is written a few times per test step, so 20 ns (50 MHz) matches a slow tester or control bus
# the platform makefile reads clk_period by name for synthesis
set clk_period 20.0
set io_fraction 0.2

create_clock -name trim_clock -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks trim_clock]
set_clock_transition 0.2 [get_clocks trim_clock]

# inputs come from DVDD-domain logic clocked by the same clock
set data_inputs [all_inputs -no_clocks]
set_input_delay [expr {$clk_period * $io_fraction}] -clock trim_clock $data_inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $data_inputs

# outputs drive the divider's level shifters, which are static
set_output_delay [expr {$clk_period * $io_fraction}] -clock trim_clock [all_outputs]
set_load 0.01 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
