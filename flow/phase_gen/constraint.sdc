# Phase generator constraints

current_design phase_gen

# Define the 16 MHz clock
create_clock -name clk -period 62.5 [get_ports clk]

# Break the phase latch loops at their hold inputs.
# The gap chains set the non-overlap, which the phases bench judges at transistor level.
set_disable_timing -from B -to Y [get_cells {phase1_latch phase2_latch}]

# Time the comparator word against the rising edge that strobes the comparators
set_input_delay -clock clk -max 10.0 [get_ports {therm[*]}]
set_input_delay -clock clk -min 1.0 [get_ports {therm[*]}]

# Leave the reset release untimed.
# rst_n is asynchronous, and clear holds both integrators until two phase edges after its release.
set_false_path -from [get_ports rst_n]

# Time the code for a receiver on the next rising edge
set_output_delay -clock clk -max 12.5 [get_ports {code[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*]}]

# Load the switch lines as the phases bench does
set_load 0.4 [get_ports {p1 p1e p2 p2e}]
set_load 1.1 [get_ports {p1_b p2_b}]
set_load 1.5 [get_ports {p1e_b p2e_b}]
set_load 0.2 [get_ports {chop chop_b clear_b}]
set_load 0.11 [get_ports {chop_straight chop_cross}]
set_load 0.25 [get_ports {chop_straight_b chop_cross_b}]
set_load 0.1 [get_ports clear]
set_load 0.35 [get_ports strobe]
set_load 0.02 [get_ports {code[*]}]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
