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

# Read the CPU time of the finished tools into cpu, in seconds.
# times must run in this shell, because a subshell sees only its own children.
read_cpu() {
    times > "$work/times.txt"
    cpu=$(tail -1 "$work/times.txt" | tr 'ms' '  ' | awk '{printf "%.1f", $1 * 60 + $2 + $3 * 60 + $4}')
}

# Check the tools and the kit
for tool in make yosys openroad klayout; do
    command -v "$tool" > /dev/null || fail "$tool is not installed"
done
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

# Run the stock flow to the final design.
# One make call runs every stage once. The flow copies the netlist with its old time
# stamp, so each later make call would rerun every stage from synthesis.
echo "logic_flow: running the stock flow"
make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" \
    LOGIC_FLOW_DIR="$flow_dir" LOGIC_FLOW_NETLIST="$work/phase_gen.v" finish 2>&1 \
    | tee "$work/flow.log" \
    | sed -u -n 's/^Running .*, stage \([0-9a-z_]*\)$/logic_flow: stage \1/p' \
    || { tail -20 "$work/flow.log" >&2; fail "stock flow"; }
read_cpu
echo "logic_flow: stock flow took $cpu s of CPU"
[[ -s $results/6_final.odb ]] || fail "no final design"
[[ -s $results/6_final.gds ]] || fail "no final GDS"
[[ -f $reports/5_route_drc.rpt ]] || fail "no routing DRC report"

# Report timing on the extracted wiring
echo "logic_flow: timing at the slow and fast corners"
export LOGIC_FLOW_DIR=$flow_dir LOGIC_FLOW_WORK=$work ROUTED_ODB=$results/6_final.odb
export PLATFORM_DIR=$FLOW_HOME/platforms/sky130hd
export SLOW_LIB_FILES=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
if ! openroad -no_init -no_splash -threads 1 -exit "$flow_dir/report.tcl" > "$work/timing.log" 2>&1; then
    tail -20 "$work/timing.log" >&2
    fail "timing report"
fi

# Read the figures
violations=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
antennas=$(sed -n 's/^logic_flow: antenna violations \([0-9][0-9]*\)$/\1/p' "$work/timing.log")
open_supplies=$(sed -n 's/^logic_flow: open supply pins \([0-9][0-9]*\)$/\1/p' "$work/timing.log")
unexpected=$(sed -n 's/^logic_flow: unexpected constraint warnings \([0-9][0-9]*\)$/\1/p' "$work/timing.log")
setup=$(sed -n 's/^logic_flow: worst setup slack \([-0-9.e+]*\)$/\1/p' "$work/timing.log")
hold=$(sed -n 's/^logic_flow: worst hold slack \([-0-9.e+]*\)$/\1/p' "$work/timing.log")
number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
[[ $violations =~ ^[0-9]+$ ]] || fail "unparsed routing DRC report"
[[ $antennas =~ ^[0-9]+$ ]] || fail "unparsed antenna check"
[[ $open_supplies == 0 ]] || fail "cells with open supply pins: ${open_supplies:-unparsed}"
if [[ $unexpected != 0 ]]; then
    grep "^logic_flow: unexpected" "$work/timing.log" >&2 || true
    fail "constraint check: ${unexpected:-unparsed}"
fi
[[ $setup =~ $number ]] || fail "unparsed setup slack"
[[ $hold =~ $number ]] || fail "unparsed hold slack"
grep -q "^logic_flow: timing checked" "$work/timing.log" || fail "timing report incomplete"
paths=$(grep -c "^Path Group: clk$" "$work/timing.log" || true)
[[ $paths == 4 ]] || fail "$paths clocked paths where each corner needs a setup and a hold path"
grep "^logic_flow: \(slow\|fast\) \(setup\|hold\) slack" "$work/timing.log"

# Print the CPU time and the figures
read_cpu
echo "logic_flow: CPU time $cpu s"
echo "route_violations = $((violations + antennas))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
