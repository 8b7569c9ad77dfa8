create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

set_input_delay 4 -clock clk [get_ports {start dec}]
set_output_delay 4 -clock clk [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {start dec}]

# pd and rst_n clear every flop at once and are released through the
# two-flop synchroniser, and the host holds clk low while pd is high
set_false_path -from [get_ports {pd rst_n}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
