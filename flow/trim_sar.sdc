current_design trim_sar

# the platform reads clk_period for the synthesis target
set clk_period 20.0
set io_max [expr {0.2 * $clk_period}]
set io_min [expr {0.05 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# tester inputs, reset included
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay -clock clk -max $io_max $inputs
set_input_delay -clock clk -min $io_min $inputs

# code to the bank's bit drivers, ask and done to the tester
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max $io_max [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
