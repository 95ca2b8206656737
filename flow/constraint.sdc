# ----------------------------------------------------------------------------
# constraint.sdc  combiner timing constraints
# ----------------------------------------------------------------------------

current_design nyala_combiner

set clk_period 976.5625

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]

# Latch1 answers the rising edge and latch2 the falling edge. The fastest
# latch (ff, 1.32 V, 0 C, 0.25 V input) moves 1.44 ns (y1) and 1.46 ns (y2)
# after its edge and the slowest 3.5 ns (make latch_timing), so the minimum
# lies below the first and the maximum well above the second.
set_input_delay -clock clk -max 20.0 [get_ports {y1 rst_n}]
set_input_delay -clock clk -min  1.4 [get_ports {y1 rst_n}]
set_input_delay -clock clk -clock_fall -max 20.0 [get_ports y2]
set_input_delay -clock clk -clock_fall -min  1.4 [get_ports y2]

# decimator registers the code on the next rising edge
set_output_delay -clock clk -max 100.0 [all_outputs]
set_output_delay -clock clk -min   0.0 [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {y1 y2 rst_n}]

# 5% on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
