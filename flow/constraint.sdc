current_design arrow_taper_logic

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# gain word from the beam controller, launched on the rising edge
set_input_delay -max 20.0 -clock clk [get_ports {gain[*]}]
set_input_delay -min 1.0 -clock clk [get_ports {gain[*]}]

# the comparator decides up to 34 ns after the rising edge (slow_hot, 0.1 mV overdrive)
# and comp is sampled on the falling edge, 50 ns after it
set_input_delay -max 40.0 -clock clk [get_ports comp]
set_input_delay -min 0.5 -clock clk [get_ports comp]

# trim and code feed kit buffers ahead of the tail mirror and dac switches
set_output_delay -max 20.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# rst_n is asynchronous and released through the two-stage synchroniser,
# so it keeps only a bound on its recovery path
set_max_delay 20.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# bias_ready comes from the supply monitor and enters through a two-stage synchroniser
set_false_path -from [get_ports bias_ready]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
