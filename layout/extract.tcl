# First integrator extraction

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir/extract
cd $out_dir/extract
foreach old [glob -nocomplain *.ext *.spice] { file delete $old }
crashbackups stop
drc off

# Read the drawn block and flatten it
# Extract the flattened cell, because a hierarchical extraction hands each shared
# diffusion's whole area to one device inside the generated cells.
gds read ../int1.gds
load int1
select top cell
expand
flatten int1_flat
load int1_flat
cellname delete int1
cellname rename int1_flat int1
select top cell

# Extract devices and capacitance, every finger its own device
extract do local
extract do aliases
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o int1_fingers.spice
puts "int1: wrote $out_dir/extract/int1_fingers.spice"
quit -noprompt
