#!/usr/bin/env python3
"""Loop bench"""

import argparse
import concurrent.futures
import json
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import common  # noqa: E402
from benches.common import BenchError  # noqa: E402
from model import measure  # noqa: E402

WINDOW = 20e-9
RATIO = 20
HELD = 16
SETTLE_MARGIN = 4
OFFSET_PS = 60.0
FIRST_RESTART = 30e-9
# rst_n rises here, inside the reference's high phase after its 12 ns edge, so that every
# flop of the logic has seen a reset edge; the logic then writes its presets and releases rst
RESET = 15e-9
CALIBRATIONS = 3
STEPS_PER_CYCLE = 50
# The band plates go on drifting through the run, so the early start turns
# near 27 updates rather than 16 (doc/notes/ring-bank-drift.md); it holds 16
# windows after 4 more. The late start is read for its recovery alone.
# The logic takes its presets from the register bus after reset and starts
# TRACK at 72 ns, so the starts run 80 ns longer than they did with preset pins.
RUN_TIME = {"calibrate": 0.13e-6, "early": 1.13e-6, "late": 0.83e-6}
VVP = ROOT / "build" / "rtl" / "ctrl_preset.vvp"
# Hold mode for the calibration run, track mode with gear 1 for the starts
MODES = {"calibrate": 1, "early": 2, "late": 2}
TRIM_MID = 16

PROBES = ["v(ref)", "v(xpll.en)", "v(xpll.g)", "v(xpll.r)", "v(out)", "v(early)", "v(phase)", "v(overrun)",
          *[f"v(dac{bit})" for bit in range(9, -1, -1)], "i(vdd)"]


# A rejected time step can leave Icarus a few ps ahead of ngspice. The
# logic samples only ref-synchronous inputs, so the message is not a failure.
REVERSAL = re.compile(r"Error: time reversal \([^)]*\) in Icarus Shim VPI!")

log = common.logger("loop")


def loop_deck(start, preset, band, environment, plates=None):
    """The whole transistor deck, from a preset code and settled band plates, with the logic in d_cosim."""
    vdd = environment["vdd"]
    stop = RUN_TIME[start]
    step = 1e-9 / STEPS_PER_CYCLE
    includes = [*common.includes(environment, kit_cells=False),
                f'.include "{ROOT / "cells" / "pll.spice"}"', f'.include "{ROOT / "cells" / "ctrl_io.spice"}"',
                f'.include "{os.path.expandvars(common.KIT_CELLS)}"']
    dac_pins = " ".join(f"dac{bit}" for bit in range(9, -1, -1))
    band_pins = " ".join(f"band{bit}" for bit in range(4, -1, -1))
    trim_pins = " ".join(f"trim{bit}" for bit in range(4, -1, -1))
    ratio_pins = " ".join(f"ratio{bit}" for bit in range(4, -1, -1))
    settled = "\n".join(f".ic v(xpll.xring.{plate})={volts:.4f}" for plate, volts in (plates or {}).items())
    reset = f"pulse(0 {vdd} {RESET:.4g} 100p 100p 10u 20u)"
    return f"""* Loop bench, {start} start
{chr(10).join(includes)}

* Supplies; the IP alone draws from vdd
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* Reference through a source impedance and a kit driver
vrefsrc refsrc 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rsource refsrc refin 50
xrefdrv refin 0 0 vbench vbench ref sky130_fd_sc_hd__clkbuf_4
vrstsrc rstsrc 0 {reset}
xrstdrv rstsrc 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_1

* Logic, with a kit buffer on every output, its presets written through the register bus
xctrl vdd 0 ref rst_n early overrun phase count {dac_pins} {band_pins} {trim_pins} cal freerun {ratio_pins} enb
+ rst ctrl_io mode={MODES[start]} dac_preset={preset} band_preset={band} trim_preset={TRIM_MID}
+ ratio_set={RATIO} vvp="./ctrl_preset.vvp"

* The IP and its link clock tree, its band plates preset to their settled level
{settled}
xpll vdd 0 ref out early overrun phase count {dac_pins} {band_pins} {trim_pins} cal freerun {ratio_pins} enb rst pll
cload out 0 0.5p

* KLU halves the matrix solve time and changes no time point (doc/notes/loop-run-time.md)
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran {step:.4g} {stop:.4g} 0 {step:.4g}
wrdata loop_{start}.txt {" ".join(PROBES)}
quit
.endc
.end
"""



def run_ngspice(deck_path, log_path):
    """Run one deck; any error line but the co-simulator's time reversal fails it, as soon as it shows."""
    common.run_watched(deck_path, log_path, ignore=REVERSAL)


def window_codes(data, times, vdd):
    """The DAC code read from the logic's buffered outputs at each time."""
    code = np.zeros(len(times), dtype=int)
    for bit in range(10):
        level = np.interp(times, data["time"], data[f"v(dac{bit})"])
        code += (level > vdd / 2).astype(int) << bit
    return code


def windows(data, vdd):
    """Restart error, start and overrun flag of every window after the first restarts."""
    t = data["time"]
    half = vdd / 2
    ref_rise = measure.crossings(t, data["v(ref)"], half, "rise")
    phase = data["v(phase)"]
    # A restart edge is a ref edge after which phase goes high
    restarts = np.array([edge for edge in ref_rise
                         if np.interp(edge + 2e-9, t, phase) > half and np.interp(edge - 0.5e-9, t, phase) < half
                         and FIRST_RESTART < edge < t[-1] - WINDOW])
    en_rise = measure.crossings(t, data["v(xpll.en)"], half, "rise")
    r_rise = measure.crossings(t, data["v(xpll.r)"], half, "rise")
    g_fall = measure.crossings(t, data["v(xpll.g)"], half, "fall")
    return measure.window_errors(restarts, en_rise, r_rise, g_fall)


def window_length_error(errors):
    """Window-length error at a fixed code, from the restart errors of successive windows.

    A window starts at en or at the ring's arrival, whichever is later: an
    early ring waits at the gate, a late one carries its lateness on. With
    en edges 20 ns apart, the length error of window k is therefore
    e[k+1] - max(e[k], 0). The first window is the start-up one and is
    left out.
    """
    errors = np.asarray(errors, dtype=float)
    if len(errors) < 3:
        raise ValueError("the calibration run holds fewer than 3 windows")
    if not np.all(np.isfinite(errors)):
        raise ValueError("a restart error is not a number")
    following = errors[2:]
    starting = np.maximum(errors[1:-1], 0.0)
    return float(np.mean(following - starting))


def calibration_error(folder, attempt, code, band, environment, plates):
    """Window-length error of the whole deck with the logic held at code."""
    deck = folder / f"loop_calibrate{attempt}.sp"
    deck.write_text(loop_deck("calibrate", code, band, environment, plates).replace(
        "loop_calibrate.txt", f"loop_calibrate{attempt}.txt"))
    run_ngspice(deck, folder / f"loop_calibrate{attempt}.log")
    errors, _, _ = windows(measure.read_wrdata(folder / f"loop_calibrate{attempt}.txt"), environment["vdd"])
    return window_length_error(errors)


def recovery(data, vdd, direction):
    """Restart errors, codes and the updates made before the code turns, with no held windows, and the window starts."""
    errors, starts, overruns = windows(data, vdd)
    codes = window_codes(data, starts + WINDOW * 0.75, vdd)
    trace = {"window": list(range(len(errors))), "error_ps": [e * 1e12 for e in errors], "code": codes.tolist(),
             "overrun": overruns.tolist(), "recovered": measure.updates_to_turn(codes, direction),
             "first_held": len(errors)}
    return trace, starts


def analyse(data, vdd):
    """Restart errors and the figures of the held windows."""
    t = data["time"]
    half = vdd / 2
    en_rise = measure.crossings(t, data["v(xpll.en)"], half, "rise")
    en_fall = measure.crossings(t, data["v(xpll.en)"], half, "fall")
    r_rise = measure.crossings(t, data["v(xpll.r)"], half, "rise")
    g_fall = measure.crossings(t, data["v(xpll.g)"], half, "fall")
    # Updates down from the early preset, before the decisions turn
    trace, starts = recovery(data, vdd, -1)
    errors = np.array(trace["error_ps"]) * 1e-12
    codes = np.array(trace["code"])
    settled = trace["recovered"] + SETTLE_MARGIN
    first_held = len(errors) - HELD
    if first_held < settled:
        raise RuntimeError(f"the loop settled at window {settled} of {len(errors)}, too late to hold {HELD} windows")
    held = slice(first_held, len(errors))
    if not measure.dithers(codes[held]):
        raise RuntimeError(f"the code still moves one way in the {HELD} held windows, so the loop has not settled")
    span = (starts[first_held], starts[-1])
    if span[1] + WINDOW > t[-1]:
        span = (starts[first_held - 1], starts[-2])
    out_rise = measure.crossings(t, data["v(out)"], half, "rise")
    held_out = out_rise[(out_rise >= span[0]) & (out_rise < span[1])]
    inside = (t >= span[0]) & (t <= span[1])
    figures = {
        "lock_error_ps": float(np.max(np.abs(errors[held])) * 1e12),
        "f_out_mhz": float(len(held_out) / (span[1] - span[0]) / 1e6),
        "retime_margin_ps": measure.retime_margin(en_fall, r_rise, span) * 1e12,
        "spur_dbc": measure.spur_dbc(t[inside], data["v(out)"][inside], RATIO / WINDOW, 1 / WINDOW),
        "power_mw": measure.average_power(t[inside], -data["i(vdd)"][inside], vdd) * 1e3,
        "cycles_min": int(min(measure.cycles_per_window(g_fall, en_rise[en_rise > span[0]]), default=0)),
    }
    trace["first_held"] = int(first_held)
    return figures, trace


def main():
    parser = argparse.ArgumentParser(description="transistor loop at one corner")
    parser.add_argument("--preset", type=int, help="code for 1 GHz, when not searched")
    parser.add_argument("--band", type=int, help="band for 1 GHz, when not searched")
    parser.add_argument("--step-ps", type=float, help="window-end move of one code, when not searched")
    args = parser.parse_args()
    environment = common.environment_from(os.environ)
    folder = environment["dir"]
    if not VVP.exists():
        raise SystemExit(f"loop: {VVP} is missing; run make rtl")

    # ngspice lowers the case of sim_args, so the logic is linked beside the decks
    (folder / VVP.name).unlink(missing_ok=True)
    (folder / VVP.name).symlink_to(VVP)
    began = time.time()

    # Find the band and code for 1 GHz at this corner
    if args.preset is None:
        point = common.operating_point(environment, target_hz=RATIO / WINDOW)
        band, code, step_ps = point["band"], point["code"], point["step_ps"]
    else:
        band, code, step_ps = args.band, args.preset, args.step_ps
    log(f"{environment['corner']}: ring bench gives band {band}, code {code} for 1 GHz, {step_ps:.2f} ps a code")

    # Settle the band plates in the ring alone, so the loop starts without the bank's drift
    plates = common.settled_plates(environment, band, code)

    # Correct the code for the loop's own loads, with the logic held at it, by secant steps
    tried = []
    for attempt in range(CALIBRATIONS):
        length_error = calibration_error(folder, attempt, code, band, environment, plates)
        tried.append((code, length_error))
        log(f"calibration {attempt}: window length error {length_error * 1e12:.1f} ps at code {code}")
        if abs(length_error) * 1e12 < step_ps * 2:
            break
        if len(tried) > 1 and tried[-1][0] != tried[-2][0]:
            step_ps = (tried[-2][1] - tried[-1][1]) * 1e12 / (tried[-1][0] - tried[-2][0])
        code = int(np.clip(round(code + length_error * 1e12 / step_ps), 0, 1023))
    offset = int(round(OFFSET_PS / step_ps))
    presets = {"early": min(code + offset, 1023), "late": max(code - offset, 0)}
    log(f"code {code} for 1 GHz in the whole deck, {step_ps:.2f} ps a code, presets {presets}")

    # Run both starts side by side, one thread each
    decks = {}
    for start, preset in presets.items():
        decks[start] = folder / f"loop_{start}.sp"
        decks[start].write_text(loop_deck(start, preset, band, environment, plates))
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        jobs = {start: pool.submit(run_ngspice, deck, folder / f"loop_{start}.log") for start, deck in decks.items()}
        for start, job in jobs.items():
            job.result()
            log(f"{start} start simulated after {time.time() - began:.0f} s")

    # Measure the held windows of the early start, and the recovery of both
    results = {"early": analyse(measure.read_wrdata(folder / "loop_early.txt"), environment["vdd"])}
    results["late"] = (None, recovery(measure.read_wrdata(folder / "loop_late.txt"), environment["vdd"], +1)[0])
    figures, trace = results["early"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for start, (_, start_trace) in results.items():
        print(f"updates_{start} = {start_trace['recovered']}")
    print(f"loop_seconds = {time.time() - began:.0f}")
    summary = {"corner": environment["corner"], "band": band, "code": code, "step_ps": step_ps, "presets": presets,
               "figures": figures, "traces": {start: trace for start, (_, trace) in results.items()}}
    (folder / "loop.json").write_text(json.dumps(summary, indent=1))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, BenchError) as failure:
        raise SystemExit(f"loop: failed: {failure}") from failure
