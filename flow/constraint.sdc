current_design gs_sequencer

# CLOCK
set clock_period 100.0
create_clock -name clock -period $clock_period [get_ports CLK]
set_clock_uncertainty 0.25 [get_clocks clock]

# INPUTS AND OUTPUTS
# The tester's pins and the DAC's bit drivers take a fifth of the period each way.
set inputs [all_inputs -no_clocks]
set_input_delay  -max [expr {0.2 * $clock_period}] -clock clock $inputs
set_input_delay  -min 2.0 -clock clock $inputs
set_output_delay -max [expr {0.2 * $clock_period}] -clock clock [all_outputs]
set_output_delay -min 0.0 -clock clock [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
