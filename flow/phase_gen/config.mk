# Phase generator on the stock flow

export DESIGN_NAME = phase_gen
export DESIGN_NICKNAME = phase_gen
export PLATFORM = sky130hd

# Place the netlist that the transistor benches simulate.
# scripts/logic_flow.sh writes it from the project's own synthesis, so the stock
# synthesis does not run.
export SYNTH_NETLIST_FILES = $(LOGIC_FLOW_NETLIST)
export SDC_FILE = $(LOGIC_FLOW_DIR)/constraint.sdc

# Time both ends of the kit's range.
# The kit has no 1.71 V or 1.89 V views, so the nearest views outside the analog corners
# are used.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Keep every cell and net as synthesized.
# The repair steps can change nothing on kept cells, so they are skipped, and
# placement is neither timing nor routability driven.
export PRE_FLOORPLAN_TCL = $(LOGIC_FLOW_DIR)/keep.tcl
export DONT_BUFFER_PORTS = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export PRE_CTS_TCL = $(LOGIC_FLOW_DIR)/pre_cts.tcl
export POST_CTS_TCL = $(LOGIC_FLOW_DIR)/post_cts.tcl

# Run every tool on one thread.
# CI budgets CPU time, and on 52 cells the extra threads only wait.
export NUM_CORES = 1

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.5
