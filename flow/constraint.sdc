# rsram_seq at the macro's 100 MHz clock
set period 10.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.015 [all_outputs]

# SLEEP and RSTN keep the macro's pin budget: 1.0 ns setup and 0.3 ns hold to the rising edge
set inputs [get_ports {SLEEP RSTN}]
set_input_delay -clock clk -max [expr {$period - 1.0}] $inputs
set_input_delay -clock clk -min 0.3 $inputs

# ACC_EN and SLP_BL go into the row decoder's CLK-low latches beside CE and WE, so every output
# gets the same budget at its receiver
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min -0.3 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
