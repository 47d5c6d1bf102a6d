# cretau_ctrl timing, 32 MHz calibration clock
current_design cretau_ctrl

set clk_period 31.25
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Status and codes leave the block within a fifth of the period
set_output_delay -max [expr {$clk_period * 0.2}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# rst_n and cmp are asynchronous and meet synchronisers, so only their wire delay is bounded
set_max_delay 5 -ignore_clock_latency -from [get_ports {rst_n cmp}]
set_false_path -hold -from [get_ports {rst_n cmp}]

# band selects the codes with the clock stopped, so it has a combinational bound
# of 10 ns that includes the output budget above
set_max_delay 10 -ignore_clock_latency -from [get_ports band]
set_false_path -hold -from [get_ports band]
