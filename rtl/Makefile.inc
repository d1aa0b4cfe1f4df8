# Phase generator netlist, reset test, logic testbench and stock flow

PDK_ROOT ?= /opt/pdk
RTL_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RTL_CELLS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
RTL_MODELS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

.PHONY: rtl rtl-reset rtl-bench rtl-flow
rtl: build/rtl/phase_gen.spice

# Synthesize onto the kit cells
build/rtl/phase_gen.json: rtl/phase_gen.sv rtl/synth.tcl
	@mkdir -p build/rtl
	@echo "rtl: synthesizing phase_gen"
	TMPDIR=/tmp LIBERTY=$(RTL_LIBERTY) NETLIST=$@ yosys -q -l build/rtl/yosys.log -c rtl/synth.tcl

# Write the transistor netlist
build/rtl/phase_gen.spice: build/rtl/phase_gen.json scripts/spice_from_yosys.py
	python3 scripts/spice_from_yosys.py $< $(RTL_CELLS) $@

# Run the reset test on the kit's functional cell models
rtl-reset: rtl/phase_gen.sv rtl/phase_gen_reset.sv
	@mkdir -p build/rtl
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o build/rtl/phase_gen_reset.vvp \
		$(RTL_MODELS)/primitives.v $(RTL_MODELS)/sky130_fd_sc_hd.v $^
	vvp -n build/rtl/phase_gen_reset.vvp

# Run the logic testbench on the same models
rtl-bench: rtl/phase_gen.sv rtl/phase_gen_bench.sv
	@mkdir -p build/rtl
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o build/rtl/phase_gen_bench.vvp \
		$(RTL_MODELS)/primitives.v $(RTL_MODELS)/sky130_fd_sc_hd.v $^
	vvp -n build/rtl/phase_gen_bench.vvp

# Run the stock OpenROAD flow and time the routed design
rtl-flow:
	bash scripts/logic_flow.sh
