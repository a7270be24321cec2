# Conversion logic constraints

current_design conversion_logic

set clock_period 231.5
create_clock -name count_clock -period $clock_period [get_ports clk]

# input and output budgets
# The controller that drives start, signal_first and the release of rst_n, the
# column drivers behind every output and the read lines' sense path each take
# 30 % of the period, which leaves the logic the other 40 %. The read lines
# are sampled a whole cycle after RSEL rises, and their discharge is simulated
# in the latch_pattern bench, not timed here.
set io_budget [expr {0.3 * $clock_period}]
set_input_delay $io_budget -clock count_clock [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay $io_budget -clock count_clock [all_outputs]

# port drive and load
# Each output is taken to drive one column driver's input and its wire (20 fF).
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.02 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
