# blockrestartpll

SIGNOFF ?= signoff
CONFIG := signoff/pll.toml
VENV := build/venv
SIM := build/signoff/pll.sim

# Every recipe runs the pinned Python environment first on PATH
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all env tables rtl test ring model loop divider detector signoff clean

all: env tables rtl

# Install the pinned Python packages
env: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# Build the gm/ID and delay tables from ngspice sweeps
tables: env
	python3 model/tables.py --out build/tables

# Compile the logic for d_cosim
rtl: build/rtl/pll_ctrl.vvp

build/rtl/pll_ctrl.vvp: rtl/pll_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Run the unit tests
test: env rtl
	python3 -m pytest -q tests

# Run the typical-corner ring bench and plot its tuning curves
ring: env
	$(SIGNOFF) sim $(CONFIG) ring --corner tt
	python3 benches/plot_ring.py $(SIM).ring/spec/ring/tt/ring.json doc/plots/ring_tuning.png

# Run the typical-corner model bench
model: env
	$(SIGNOFF) sim $(CONFIG) model --corner tt

# Run the typical-corner lock transient and plot it
loop: env rtl
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	python3 benches/plot_loop.py $(SIM).loop/spec/loop/tt/loop.json doc/plots/lock_transient.png

# Run the divider over every ratio at every corner
divider: env
	$(SIGNOFF) sim $(CONFIG) divider

# Run the whole sign-off
signoff: env rtl
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
