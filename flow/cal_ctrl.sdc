current_design cal_ctrl

set clock_period 1000.0
set io_share 0.2

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# rst_n is released from the clk domain, so its release is timed like cmp (recovery
# and removal). a release that misses the edge at some flops only delays count[0],
# cal_en and settle by one cycle
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max [expr {$clock_period * $io_share}] $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max [expr {$clock_period * $io_share}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
