# Phase generator synthesis

yosys -import

set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)

# Read the cells and the design
read_liberty -lib $liberty
read_slang rtl/phase_gen.sv
hierarchy -check -top phase_gen

# Map onto the kit cells
synth -top phase_gen -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# Report the cells
stat -liberty $liberty

# Check for undriven and multiply driven nets
check -assert -mapped

# Write the netlist
write_json $netlist
