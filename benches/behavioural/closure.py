#!/usr/bin/env python3
"""Loop closure with behavioural stand-ins"""

import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import loop  # noqa: E402
from model import measure  # noqa: E402

HERE = Path(__file__).resolve().parent
BLOCKS = ["iref", "dac", "ring", "detector", "buffer"]
VERILOG = [HERE / "standin_top.v", HERE / "restart_standin.v", HERE / "divider_standin.v", ROOT / "benches" / "ctrl_preset.sv",
           *sorted((ROOT / "rtl").glob("*.sv"))]


def closure_deck(start, preset, band, real, folder, vdd=1.8):
    """Stand-ins for every block not in real; restart and divider run in the logic's Icarus top."""
    files = [ROOT / "cells" / f"{block}.spice" if block in real else HERE / f"{block}_behavioural.spice"
             for block in BLOCKS]
    dac_bits = " ".join(f"d_dac{bit}" for bit in range(9, -1, -1))
    band_bits = " ".join(f"d_band{bit}" for bit in range(4, -1, -1))
    preset_bits = " ".join(f"p_dac{bit}" for bit in range(9, -1, -1))
    band_preset_bits = " ".join(f"p_band{bit}" for bit in range(4, -1, -1))
    ratio_bits = " ".join(f"p_ratio{bit}" for bit in range(4, -1, -1))
    constants = [(f"p_dac{bit}", preset >> bit & 1) for bit in range(10)]
    constants += [(f"p_band{bit}", band >> bit & 1) for bit in range(5)]
    constants += [(f"p_ratio{bit}", loop.RATIO >> bit & 1) for bit in range(5)]
    sources = "\n".join(f"a{name} {name} {'standin_one' if value else 'standin_zero'}" for name, value in constants)
    includes = "\n".join(f'.include "{path}"' for path in files)
    # Stand-in detectors sample on a time step, so they need a fine one
    step = "20p" if "detector" in real else "5p"
    header = f'.lib "{os.environ["PDK_ROOT"]}/sky130A/libs.tech/combined/sky130.lib.spice" tt' if real else ""
    return f"""* Behavioural loop, {start} start
{header}
.param vdd={vdd}
.temp 27
{includes}

vdd vdd 0 {vdd}
vrefsrc ref 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
vrst rst_n 0 pulse(0 {vdd} 15n 100p 100p 10u 20u)

* Stand-in logic: accumulator, restart and divider in one Icarus top
.model standin_one d_pullup (load=0)
.model standin_zero d_pulldown (load=0)
{sources}
.model standin_sense adc_bridge (in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
.model standin_drive dac_bridge (out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.model standin_logic d_cosim simulation="ivlng" sim_args=["./standin_top.vvp"] delay=10p
asense [ref rst_n early g r] [d_ref d_rst_n d_early d_g d_r] standin_sense
alogic [d_ref d_rst_n d_early d_g d_r {preset_bits} {band_preset_bits} {ratio_bits}]
+ [{dac_bits} {band_bits} d_en d_overrun d_phase] standin_logic
adrive [{dac_bits} {band_bits} d_en d_overrun d_phase]
+ [{dac_bits.replace("d_", "")} {band_bits.replace("d_", "")} en overrun phase] standin_drive

* Blocks
xiref vdd 0 0 ibias iref
xdac vdd 0 0 ibias {dac_bits.replace("d_", "")} ictl dac
xring vdd 0 ictl en {band_bits.replace("d_", "")} g r ring
xdetector vdd 0 r en 0 0 0 0 0 0 early detector
xbuffer vdd 0 g out buffer
cload out 0 0.5p

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran {step} {loop.RUN_TIME[start]:.4g} 0 {step}
wrdata loop_{start}.txt v(ref) v(en) v(g) v(r) v(out) v(early) v(phase) v(overrun) {" ".join(f"v(dac{bit})" for bit in range(9, -1, -1))} i(vdd)
quit
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description="loop closure with behavioural stand-ins")
    parser.add_argument("--real", default="", help="comma-separated blocks taken from cells/")
    parser.add_argument("--band", type=int, default=4)
    parser.add_argument("--code", type=int, default=512, help="code for 1 GHz")
    parser.add_argument("--step-ps", type=float, default=4.0)
    parser.add_argument("--out", default="build/closure")
    args = parser.parse_args()
    real = [block for block in args.real.split(",") if block]
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "standin_top.vvp"), *map(str, VERILOG)], check=True)

    # Run both starts and measure them as the loop bench does
    offset = round(loop.OFFSET_PS / args.step_ps)
    results = {}
    for start, preset in (("early", args.code + offset), ("late", args.code - offset)):
        began = time.time()
        deck = folder / f"loop_{start}.sp"
        deck.write_text(closure_deck(start, preset, args.band, real, folder))
        loop.run_ngspice(deck, folder / f"loop_{start}.log")
        data = measure.read_wrdata(folder / f"loop_{start}.txt")
        data["v(xpll.en)"], data["v(xpll.g)"], data["v(xpll.r)"] = data["v(en)"], data["v(g)"], data["v(r)"]
        figures, trace = loop.analyse(data, 1.8)
        results[start] = {"figures": figures, "trace": trace}
        print(f"{start}: {time.time() - began:.0f} s, updates {trace['recovered']}, "
              + ", ".join(f"{name} {value:.4g}" for name, value in figures.items()), flush=True)
    (folder / "closure.json").write_text(json.dumps(results, indent=1))


if __name__ == "__main__":
    main()
