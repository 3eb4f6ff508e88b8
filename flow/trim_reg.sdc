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

# chain hold between neighbouring channels of a bank
# serial_in is the previous channel's serial_out, which changes no sooner than clk_to_out_min after
# that channel's clock, and that clock may lead this one by up to bank_skew
# the hold check on serial_out holds this block to the same clk_to_out_min, taken from the least
# clk to serial_out delay at fast before hold repair (0.59 ns) less the 0.2 ns uncertainty, rounded down
set clk_to_out_min 0.35
set bank_skew 0.5
set_input_delay -min [expr {$clk_to_out_min - $bank_skew}] -clock clk [get_ports serial_in]
set_output_delay -min [expr {-$clk_to_out_min}] -clock clk [get_ports serial_out]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
