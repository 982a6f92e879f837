# Controller constraints

set period 25.0
set output_budget 5.0
set async_bound 10.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {en bias_ok speed}]
set_load 0.005 [all_outputs]

# Asynchronous inputs
# en and bias_ok reset every register at once. After release the sequence
# waits for the two-flop synchroniser, and speed has two flops of its own.
# The input delay only gives the bound below a start, so these paths keep a
# 10 ns limit with no clock relation and no hold or removal check.
set async_inputs [get_ports {en bias_ok speed}]
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay $async_bound -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Outputs
# The registers launch on the falling edge and the channels' gates use the
# next rising edge, so the budget comes out of the low half period.
set_output_delay -max $output_budget -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# Derates
# The flow repairs against the same 5% that the figures are taken with.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
