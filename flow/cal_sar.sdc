current_design cal_sar

# CLOCK
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# PORTS
# COMP_OUT settles within a few ns of COMP_CLK, and RST_N is released away from CLK's edge.
set_input_delay 4.0 -clock clk [get_ports {rst_n comp_out}]
set_output_delay 4.0 -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n comp_out}]
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
