# Dither controller constraints

current_design ctrl

# Clock
# clk_out is at most about 4.8 MHz (4.667 MHz centre at ff_cold, 2.7% more at code +7), so
# a 100 ns period covers every corner and code with room to spare.
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# The oscillator's output inverter drives clk. Every output drives a kit buffer (sg13g2_buf_2,
# 2.5 fF) through a short wire, taken together as 10 fF.
set_driving_cell -lib_cell sg13g2_inv_4 -pin Y [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {en step32 dither_en}]
set_load 0.01 [all_outputs]

# Asynchronous inputs
# en, step32 and dither_en are not timed to clk and stay put for many clocks, and en is released
# microseconds before the first edge, while the ramp charges. Their paths are bounded to 10 ns so
# that a change settles well inside one period, and their hold and removal checks are dropped.
# The zero input delay only names clk as their reference.
set async_inputs [get_ports {en step32 dither_en}]
set_input_delay 0 -clock clk $async_inputs
set_max_delay 10 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Outputs
# The steering switches are not clocked. src, snk and tick must settle within 20 ns of the edge,
# about a fifth of the shortest half period.
set_output_delay -max 80 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
