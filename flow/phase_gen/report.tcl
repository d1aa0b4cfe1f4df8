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

# List the disabled arcs
puts "logic_flow: disabled arcs"
set disabled_file $::env(LOGIC_FLOW_WORK)/disabled_arcs.txt
report_disabled_edges > $disabled_file
set handle [open $disabled_file]
set disabled [split [string trim [read $handle]] "\n"]
close $handle
foreach line $disabled {
    puts $line
}

# Check the constraints.
# OpenSTA still lists a loop whose cut arc is disabled in the SDC, so the phase latch
# loop is accepted only while the timer cuts it at that arc. The switch lines have no
# output delay on purpose. Any other warning counts as unexpected.
puts "logic_flow: checking the constraints"
set setup_file $::env(LOGIC_FLOW_WORK)/check_setup.txt
check_setup -verbose > $setup_file
set handle [open $setup_file]
set lines [split [read $handle] "\n"]
close $handle
set switch_lines {p1 p1e p2 p2e int1_p1_b int2_p1_b int1_p1e_b int2_p1e_b
    int1_p2_b int2_p2_b int1_p2e_b int2_p2e_b chop chop_b chop_straight chop_straight_b
    chop_cross chop_cross_b clear clear_b strobe}
set loop_cut_disabled [expr {[lsearch -exact $disabled "phase1_latch B Y constraint, loop"] >= 0}]
set unexpected 0
set section ""
set after_cut 0
foreach line $lines {
    puts $line
    set text [string trim $line]
    if {$text eq "" || [string match "---*" $text]} {
        continue
    }
    if {[string match "Warning: *" $line]} {
        if {[string match "*output ports missing set_output_delay*" $line]} {
            set section outputs
        } elseif {[string match "*unconstrained endpoints*" $line]} {
            set section outputs
        } elseif {$line eq "Warning: There is 1 combinational loop in the design."} {
            set section loop
            set after_cut 0
            if {!$loop_cut_disabled} {
                puts "logic_flow: unexpected loop, its cut arc is not disabled in the SDC"
                incr unexpected
            }
        } else {
            set section other
            puts "logic_flow: unexpected warning"
            incr unexpected
        }
        continue
    }
    switch -- $section {
        outputs {
            if {[lsearch -exact $switch_lines $text] < 0} {
                puts "logic_flow: unexpected unconstrained port $text"
                incr unexpected
            }
        }
        loop {
            if {$text eq "| loop cut point"} {
                set after_cut 1
            } elseif {$after_cut && $text ne "phase1_latch/Y"} {
                puts "logic_flow: unexpected loop cut at $text"
                incr unexpected
            } elseif {![regexp {^(phase[12]_|p[12]_driver/)} $text]} {
                puts "logic_flow: unexpected pin $text in the loop"
                incr unexpected
            }
        }
        default {
            puts "logic_flow: unexpected line $text"
            incr unexpected
        }
    }
}
puts "logic_flow: unexpected constraint warnings $unexpected"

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
