# lasso-notch

CONFIG = signoff/lasso_notch.toml
CORNER ?= tt
BENCH ?= modulator_tt
PYTHON ?= python3

export TMPDIR := /tmp

.PHONY: all setup main test signoff sim plots clean

all: rtl layout

include rtl/Makefile.inc
include benches/crossings.mk
include layout/Makefile.inc

# Install the Python packages the measurements import
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Run the typical whole-circuit bench
main: setup rtl layout
	signoff sim $(CONFIG) modulator_tt --corner tt

# Run the measurement tests
test: setup
	$(PYTHON) -m pytest -q tests

# Run one bench at one corner
sim: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the whole sign-off
signoff: rtl layout
	signoff run $(CONFIG)

# Draw the datasheet plots from the last sign-off runs
plots:
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
