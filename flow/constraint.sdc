current_design hawcol_ctrl

set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# imager and system inputs, launched from their own flops on the same clock
set_input_delay -max 30.0 -clock clk [get_ports {wake rst_in rst_n}]
set_input_delay -min 0.0 -clock clk [get_ports {wake rst_in rst_n}]

# cmp resolves within 80 ns of the cmp_clk edge that this clock launches
set_input_delay -max 85.0 -clock clk [get_ports cmp]
set_input_delay -min 2.0 -clock clk [get_ports cmp]

# interface buffers and wiring into the column
set_output_delay -max 10.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
