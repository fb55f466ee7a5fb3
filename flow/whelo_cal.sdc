# Constraints of whelo_cal
current_design whelo_cal

# clocks
create_clock -name clk32 -period 31.25 [get_ports clk32]

# DIV is at most 104 MHz (code 127 at ff_hot over 16); 125 MHz leaves about 20% margin
create_clock -name div -period 8.0 [get_ports div]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set inputs [list [get_ports rst_n] [get_ports start] [get_ports pd] [get_ports target*]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [list [get_ports clk32] [get_ports div]]
set_input_delay -clock clk32 -max 6.25 $inputs
set_input_delay -clock clk32 -min 0.5 $inputs
set_output_delay -clock clk32 -max 6.25 [all_outputs]
set_output_delay -clock clk32 -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]

# Clock crossings. Only the window enable, its acknowledgement, the clear and the count cross, each into a
# two-flop synchroniser or held static while it is read, so we bound their delay to one DIV period and drop
# their hold checks.
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks clk32] -to [get_clocks div]
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks div] -to [get_clocks clk32]
set_false_path -hold -from [get_clocks clk32] -to [get_clocks div]
set_false_path -hold -from [get_clocks div] -to [get_clocks clk32]
