# Phase generator after the clock tree

# Restore the constraints
puts "logic_flow: restoring the constraints"
read_sdc $::env(LOGIC_FLOW_DIR)/constraint.sdc
set_propagated_clock [all_clocks]
