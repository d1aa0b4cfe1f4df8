# Keep the phase generator as synthesized

# Mark every signal net.
# The delay chains and line drivers set the non-overlap that the phases bench judges at
# transistor level, so no step may buffer their nets or resize or remove their cells.
puts "logic_flow: keeping [llength [get_cells *]] cells and [llength [get_nets *]] nets"
set_dont_touch [get_nets *]

# Connect the supplies before marking the cells.
# Global connection skips a cell marked do-not-touch, so the kept cells are connected here
# with the platform's own pin patterns.
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {VPWR} -power
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {VGND} -ground
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {VNB}
global_connect

# Mark every cell
set_dont_touch [get_cells *]
