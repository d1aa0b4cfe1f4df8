#!/usr/bin/env bash
# Phase generator stock flow

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_dir=$root/flow/phase_gen
work=$root/build/logic_flow
results=$work/results/sky130hd/phase_gen/base
reports=$work/reports/sky130hd/phase_gen/base
export TMPDIR=/tmp

# Fail without figures on any error
fail() {
    echo "logic_flow: FAIL $1" >&2
    exit 1
}
trap 'fail "line $LINENO exited with $?"' ERR

[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold the stock flow"
[[ -n ${PDK_ROOT:-} && -d $PDK_ROOT/sky130A ]] || fail "PDK_ROOT does not hold sky130A"

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

# Synthesize with the project's script
echo "logic_flow: synthesizing phase_gen"
make -s -C "$root" build/rtl/phase_gen.json

# Write the Verilog netlist.
# The stock flow reads no constants on pins, so the clear register's constant input gets a tie cell.
echo "logic_flow: writing the netlist"
yosys -q -l "$work/netlist.log" -p "read_json $root/build/rtl/phase_gen.json; select phase_gen;
    hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO;
    write_verilog -noattr -noexpr -selected $work/phase_gen.v"

# Run the stock flow to the routed design
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work"
      LOGIC_FLOW_DIR="$flow_dir" LOGIC_FLOW_NETLIST="$work/phase_gen.v")
for step in synth floorplan place cts route; do
    echo "logic_flow: $step"
    if ! "${orfs[@]}" "$step" > "$work/$step.log" 2>&1; then
        tail -20 "$work/$step.log" >&2
        fail "$step"
    fi
done
[[ -s $results/5_route.odb ]] || fail "no routed design"
[[ -f $reports/5_route_drc.rpt ]] || fail "no routing DRC report"

# Report timing on the extracted wiring
echo "logic_flow: timing at the slow and fast corners"
export LOGIC_FLOW_DIR=$flow_dir ROUTED_ODB=$results/5_route.odb
export PLATFORM_DIR=$FLOW_HOME/platforms/sky130hd
export SLOW_LIB_FILES=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
if ! openroad -no_init -no_splash -exit "$flow_dir/report.tcl" > "$work/timing.log" 2>&1; then
    tail -20 "$work/timing.log" >&2
    fail "timing report"
fi

# Read the figures
violations=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
antennas=$(sed -n 's/^logic_flow: antenna violations \([0-9][0-9]*\)$/\1/p' "$work/timing.log")
open_supplies=$(sed -n 's/^logic_flow: open supply pins \([0-9][0-9]*\)$/\1/p' "$work/timing.log")
setup=$(sed -n 's/^logic_flow: worst setup slack \([-0-9.e+]*\)$/\1/p' "$work/timing.log")
hold=$(sed -n 's/^logic_flow: worst hold slack \([-0-9.e+]*\)$/\1/p' "$work/timing.log")
number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
[[ $violations =~ ^[0-9]+$ ]] || fail "unparsed routing DRC report"
[[ $antennas =~ ^[0-9]+$ ]] || fail "unparsed antenna check"
[[ $open_supplies == 0 ]] || fail "cells with open supply pins: ${open_supplies:-unparsed}"
[[ $setup =~ $number ]] || fail "unparsed setup slack"
[[ $hold =~ $number ]] || fail "unparsed hold slack"
grep -q "^logic_flow: timing checked" "$work/timing.log" || fail "timing report incomplete"

# Print the CPU time and the figures
read -r _ _ child_user child_system < <(times | tail -1 | tr 'ms' '  ' | awk '{print $1, $2, $3*60+$4, $5*60+$6}')
echo "logic_flow: CPU time $(awk "BEGIN {printf \"%.0f\", $child_user + $child_system}") s"
echo "route_violations = $((violations + antennas))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
