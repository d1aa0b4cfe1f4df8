# Phase generator constraints

current_design phase_gen

# Define the 16 MHz clock
create_clock -name clk -period 62.5 [get_ports clk]

# Cut the cross-coupled phase latches at the arc that the timer itself cuts.
# The two latches and their gap chains form one loop, and the non-overlap that it sets
# is judged by the phases bench at transistor level. Only this arc is disabled, so the
# phase-1 gap chain still times the rise of phase2_set, which clocks clear_armed.
set_disable_timing -from B -to Y [get_cells phase1_latch]

# Time the comparator word against the rising edge that strobes the comparators
set_input_delay -clock clk -max 10.0 [get_ports {therm[*]}]
set_input_delay -clock clk -min 1.0 [get_ports {therm[*]}]

# Bound the reset release without a hold check.
# rst_n is asynchronous, and clear holds both integrators until two phase edges after
# its release, so the release need only reach every register within half a clock.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 31.25 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Time the code for a receiver on the next rising edge
set_output_delay -clock clk -max 12.5 [get_ports {code[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*]}]

# Load the switch lines as the phases bench does.
# They drive analog switches, not registers, so they have no output delay, and the
# phases bench judges their edges.
set_load 0.4 [get_ports {p1 p1e p2 p2e}]
set_load 0.64 [get_ports int1_p1_b]
set_load 0.56 [get_ports int2_p1_b]
set_load 0.76 [get_ports int1_p2_b]
set_load 0.44 [get_ports int2_p2_b]
set_load 0.98 [get_ports {int1_p1e_b int1_p2e_b}]
set_load 0.63 [get_ports {int2_p1e_b int2_p2e_b}]
set_load 0.2 [get_ports {chop chop_b clear_b}]
set_load 0.11 [get_ports {chop_straight chop_cross}]
set_load 0.25 [get_ports {chop_straight_b chop_cross_b}]
set_load 0.1 [get_ports clear]
set_load 0.35 [get_ports strobe]
set_load 0.02 [get_ports {code[*]}]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
