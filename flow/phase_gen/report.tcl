# Phase generator timing after routing

# Read both corners and the routed design
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $::env(ROUTED_ODB)
read_sdc $::env(LOGIC_FLOW_DIR)/constraint.sdc
set_propagated_clock [all_clocks]

# Count logic cells with an open supply pin.
# Fillers and taps are left out, because they join the rails by abutment.
set open_supplies 0
foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getType] ne "CORE"} {
        continue
    }
    foreach iterm [$inst getITerms] {
        set type [[$iterm getMTerm] getSigType]
        if {($type eq "POWER" || $type eq "GROUND") && [$iterm getNet] eq "NULL"} {
            incr open_supplies
        }
    }
}
puts "logic_flow: open supply pins $open_supplies"

# Count antenna violations
set antennas [check_antennas]
puts "logic_flow: antenna violations $antennas"

# Extract the routed wiring
source $::env(PLATFORM_DIR)/setRC.tcl
extract_parasitics -ext_model_file $::env(PLATFORM_DIR)/rcx_patterns.rules

# Check the constraints
puts "logic_flow: checking the constraints"
check_setup -verbose

# Report each corner
foreach corner {slow fast} {
    puts "logic_flow: corner $corner"
    report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3
    report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3
    puts "logic_flow: $corner setup slack [sta::worst_slack -corner $corner -max]"
    puts "logic_flow: $corner hold slack [sta::worst_slack -corner $corner -min]"
}

# Print the worst over both corners
puts "logic_flow: worst setup slack [sta::worst_slack -max]"
puts "logic_flow: worst hold slack [sta::worst_slack -min]"
puts "logic_flow: timing checked"
