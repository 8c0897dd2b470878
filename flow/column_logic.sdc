# ---------------------------------------------------------------------------
# column_logic.sdc   50 MHz clock, port budgets and derates
# ---------------------------------------------------------------------------
current_design column_logic

# Clock
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drivers and loads
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 $outputs

# Port budgets
# Before the tree this is the ideal clock. After it, the delays count from
# the register nearest the mean clock arrival, so the tree's insertion delay
# is not charged to the ports.
source $::env(CLOCK_ARRIVAL_TCL)
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max 4.0 $inputs
set_input_delay  {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 4.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
