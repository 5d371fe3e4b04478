create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# en, vin_ok and cmp change at any time. en and vin_ok clear every register
# through the design's own reset and synchroniser, and cmp is read a whole
# clock after trim moves, so each only needs to reach all its registers well
# within one clock.
set asynchronous [get_ports {en vin_ok cmp}]
set_input_delay 0 -clock clk $asynchronous
set_max_delay 10 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# the level shifters and the dac settle in the rest of the clock
set_output_delay -max 200 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
