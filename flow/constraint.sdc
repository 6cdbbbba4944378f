current_design osc_counter

# tester clock, 20 MHz at most
create_clock -name clk -period 50 [get_ports clk]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.005 [all_outputs]

# osc and start have no phase relation to clk, and each lands on the first flop of a two-flop
# synchroniser. Their paths are bounded to keep the wires short, and have no hold check.
set_max_delay 5 -ignore_clock_latency -from [get_ports {osc start}]
set_false_path -hold -from [get_ports {osc start}]

# rst_n may be asserted at any time, but the counter has no reset synchroniser, so the release
# must come on the tester clock. It is timed as an input of clk to keep recovery and removal.
set_input_delay -max 10 -clock clk [get_ports rst_n]
set_input_delay -min 0 -clock clk [get_ports rst_n]

set_output_delay -max 10 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
