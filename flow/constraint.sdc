current_design tune_fsm

set clock_period 50.0
set io_fraction 0.2

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# INPUTS
set inputs [all_inputs -no_clocks]
set_input_delay [expr {$clock_period * $io_fraction}] -clock clk $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_transition 0.5 [get_ports clk]

# OUTPUTS
set_output_delay [expr {$clock_period * $io_fraction}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
