# blockrestartpll

SIGNOFF ?= signoff
CONFIG := signoff/pll.toml
VENV := build/venv
SIM := build/signoff/pll.sim

# Every recipe runs the pinned Python environment first on PATH
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all env tables rtl test ring bands model loop noise divider startup detector logic halt supply flag-crossing signoff clean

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

RTL := $(wildcard rtl/*.sv)

# Compile the logic alone, and with its register presets for d_cosim
rtl: build/rtl/pll_ctrl.vvp build/rtl/ctrl_preset.vvp

build/rtl/pll_ctrl.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

build/rtl/ctrl_preset.vvp: benches/ctrl_preset.sv $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ benches/ctrl_preset.sv $(RTL)

# Run the unit tests
test: env rtl
	python3 -m pytest -q tests

# Run the typical-corner ring bench and plot its tuning curves
ring: env
	$(SIGNOFF) sim $(CONFIG) ring --corner tt
	python3 benches/plot_ring.py $(SIM).ring/spec/ring/tt/ring_tuning.json --out doc/plots/ring_tuning.png

# Run the band order bench at every corner
bands: env
	$(SIGNOFF) sim $(CONFIG) bands

# Run the typical-corner model bench
model: env
	$(SIGNOFF) sim $(CONFIG) model --corner tt

# Run the typical-corner lock transient and plot it. signoff sim exits non-zero when a row
# misses, and the plot is still drawn then; only a bench that wrote no loop.json stops here
LOOP_OUT ?= $(SIM).loop
LOCK_PLOT ?= doc/plots/lock_transient.png
loop: env rtl
	@$(SIGNOFF) sim $(CONFIG) loop --corner tt --out $(LOOP_OUT); status=$$?; \
	if [ $$status -ne 0 ]; then echo "loop: signoff sim exited $$status, so a row missed or the bench failed (see the rows above)"; fi
	@test -s $(LOOP_OUT)/spec/loop/tt/loop.json || \
		{ echo "loop: the bench wrote no $(LOOP_OUT)/spec/loop/tt/loop.json, so it did not run to its end" >&2; exit 1; }
	python3 benches/plot_loop.py $(LOOP_OUT)/spec/loop/tt/loop.json $(LOCK_PLOT) \
		"$(SIGNOFF) sim $(CONFIG) loop --corner tt (make loop), schematic"

# Run the cocotb logic bench and the reset test
logic: env
	$(SIGNOFF) sim $(CONFIG) logic --corner tt

# Run the typical-corner model bench, whose jitter estimate gives the phase noise by source, and plot it
noise: env
	$(SIGNOFF) sim $(CONFIG) model --corner tt
	python3 benches/plot_noise.py $(SIM).model/spec/model/tt/noise.json \
		--out doc/plots/phase_noise.png --run "signoff sim $(CONFIG) model --corner tt (make noise)"

# Run the divider over every ratio at every corner
divider: env
	$(SIGNOFF) sim $(CONFIG) divider

# Start the divider from adverse states under rst, at tt and ff_cold
startup: env
	$(SIGNOFF) sim $(CONFIG) startup --corner tt
	$(SIGNOFF) sim $(CONFIG) startup --corner ff_cold

# Read the overrun flag's margin over the detector threshold at the slow cold crossing (ss, 1.71 V,
# -40 C, high R and C), the ss_hot corner taken to -40 C. Its configuration is kept out of CI
flag-crossing: env
	$(SIGNOFF) sim benches/flag.toml stairs --corner ss_hot --at temp=-40 --out build/signoff/flag.ss_cold

# Read the window length against the halt before it, at tt and ss_hot. Its configuration
# lies outside signoff/, so CI does not run it
halt: env
	$(SIGNOFF) sim benches/halt.toml halt --corner tt --out build/signoff/halt.tt
	$(SIGNOFF) sim benches/halt.toml halt --corner ss_hot --out build/signoff/halt.ss_hot

# Step the IP's supply by -50 and +50 mV at lock in the transistor loop at tt, and print the windows
# until the ring halts again and until lock is held again. Its configuration lies outside signoff/,
# so CI does not run it
supply: env rtl
	$(SIGNOFF) sim benches/supply.toml supply --corner tt --out build/signoff/supply.tt

# Run the whole sign-off, every bench and corner at once as in CI; the benches queue
# their ngspice runs for the machine's cores themselves
BENCHES := $(shell grep -c '^\[\[bench\]\]' $(CONFIG))
signoff: env rtl
	$(SIGNOFF) run $(CONFIG) -j $$(( 3 * $(BENCHES) ))

clean:
	rm -rf build
