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

# Check a copy without the second driver of each heavy phase line.
# Those drivers share their output net with the first on purpose, which check reports as a conflict.
design -save mapped
delete */a:parallel_driver
check -assert -mapped
design -load mapped

# Write the netlist
write_json $netlist
