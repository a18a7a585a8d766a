current_design cal_sar

# in_vector is {clk, rst_n, cmp}
create_clock -name clk -period 100 [get_ports {in_vector[2]}]
set_clock_uncertainty 0.2 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# rst_n is asserted asynchronously and its release passes the two-stage synchronizer
set_false_path -from [get_ports {in_vector[1]}]

# the comparator is clocked by compare at the falling edge and resolves within 30 ns
set_input_delay 30 -clock clk -clock_fall [get_ports {in_vector[0]}]

# the outputs drive kit buffers in front of the analog switches
set_output_delay 20 -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
