# blockrestartpll

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/pll.toml

.PHONY: all tables rtl test lock ring loop signoff clean

all: tables rtl

# Build the gm/ID and delay tables from ngspice sweeps
tables:
	$(PYTHON) model/tables.py --out build/tables

# Compile the accumulator for d_cosim
rtl: build/rtl/pll_ctrl.vvp

build/rtl/pll_ctrl.vvp: rtl/pll_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Run the unit tests
test:
	$(PYTHON) -m pytest -q tests

# Run the typical-corner ring bench
ring:
	$(SIGNOFF) sim $(CONFIG) ring --corner tt

# Run the typical-corner lock transient, with its plot
loop: rtl
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
