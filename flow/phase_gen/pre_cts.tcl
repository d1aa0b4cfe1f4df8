# Phase generator before the clock tree

# Hide the clock from the tree builder.
# Every clock net is a kept net of the phase latches and delay chains, which the tree
# builder would otherwise buffer. post_cts.tcl restores the constraints.
puts "logic_flow: removing the clock for the tree builder"
delete_clock [all_clocks]
