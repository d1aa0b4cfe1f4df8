# First integrator layout

MAGIC ?= magic
PYTHON ?= python3
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-picture

layout: build/layout/int1.gds build/layout/int1.spice

# Draw the block from the kit's device generators
build/layout/int1.gds: layout/int1.tcl
	mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/int1.tcl > build/layout/int1.log 2>&1 \
		|| { tail -20 build/layout/int1.log; exit 1; }
	grep '^int1:' build/layout/int1.log
	test -s $@

# Extract the block and merge each transistor's fingers into one device
build/layout/int1.spice: build/layout/int1.gds layout/extract.tcl scripts/merge_fingers.py
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl > build/layout/extract.log 2>&1 \
		|| { tail -20 build/layout/extract.log; exit 1; }
	grep '^int1:' build/layout/extract.log
	$(PYTHON) scripts/merge_fingers.py build/layout/extract/int1_fingers.spice $@

# Draw the pictures of the block and of its capacitor array
layout-picture: build/layout/int1.gds
	$(PYTHON_EXE) scripts/layout_png.py build/layout/int1.gds doc/int1_layout.png
	$(PYTHON) scripts/array_map_png.py layout/int1.tcl doc/int1_array.png
