current_design trim_reg

# 1 MHz serial clock
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

set data_inputs [list [get_ports serial_in] [get_ports load] [get_ports reset_n]]
set_input_delay [expr {$clk_period * 0.2}] -clock clk $data_inputs
set_output_delay [expr {$clk_period * 0.2}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $data_inputs
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
