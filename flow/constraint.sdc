# Settle controller constraints

current_design settle_ctrl

set clk_period 10000
create_clock -name clk -period $clk_period [get_ports clk]

# pd is asynchronous. Its release reaches the sequence only through the two-flop
# synchroniser, and every other register holds its reset value until then.
set_false_path -from [get_ports pd]

set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports range]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_load 0.05 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
