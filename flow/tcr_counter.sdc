# ----------------------------------------------------------------------------
# tcr_counter.sdc  count clock, port budgets and derates
# ----------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

# Clock
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Host ports
# rst_n, start and test come from the host's clk domain. Their budgets count
# from the mean clock arrival at the registers once the tree is built.
set host_inputs [get_ports {rst_n start test}]
set outside     [at_mean_arrival clk]
set_input_delay  {*}$outside -max 2.0 $host_inputs
set_input_delay  {*}$outside -min 0.0 $host_inputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Oscillator inputs
# osc_s and osc_r are asynchronous to clk and reach only the first flop of
# each synchronizer. The zero input delay only ties them to clk. Their wire
# delay is bounded to half a period instead of a clk path, so that both
# channels see alike delays, and the hold check is dropped because no clk
# edge launches them.
set oscillators [get_ports {osc_s osc_r}]
set_input_delay 0.0 -clock clk $oscillators
set_max_delay 5.0 -ignore_clock_latency -from $oscillators
set_false_path -hold -from $oscillators

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
