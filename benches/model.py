#!/usr/bin/env python3
"""Model and loop bench"""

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
from model import loop as logic_model  # noqa: E402
from model import measure  # noqa: E402
from model.plant import Plant, Ring  # noqa: E402
from model.tuning import FIT_CODES, TOP_CODE, gain_fits  # noqa: E402

# The window jitter estimate comes from its own module, which a run without
# it must not skip
try:
    from benches import noise
except ImportError:
    noise = None

WINDOW = 20e-9
RATIO = 20
RELOCK_RATIO = 19
HELD = 16
SETTLE_MARGIN = 4
OFFSET_PS = 60.0
FIRST_RESTART = 30e-9
CALIBRATIONS = 3
# The early start holds 16 windows after its turn and 4 more (turn at
# window 17 at tt, 43 windows run); the late start is read for its recovery alone.
# The logic takes its presets from the register bus after reset and starts
# TRACK at 72 ns, so the starts run 80 ns longer than they did with preset pins,
# and the calibration run holds five windows after the one that rst opens.
RUN_TIME = {"calibrate": 0.23e-6, "early": 0.99e-6, "late": 0.83e-6}
VVP = ROOT / "build" / "rtl" / "ctrl_preset.vvp"
# Hold mode for the calibration run, track mode with gear 1 for the starts
MODES = {"calibrate": 1, "early": 2, "late": 2}
TRIM_MID = 16
# rst_n rises here, inside the reference's high phase after its 12 ns edge, so that every
# flop of the logic has seen a reset edge; the logic then writes its presets and releases rst
RESET = 15e-9

# Block runs of the model
TRIM_CENTRE = 16
FREERUN_SKIP = 4
FREERUN_CYCLES = 12
CODE_CHANGE = 7e-9
SAMPLE_AFTER = 8e-9
# Staircases in window-end time, turned into codes by the step at the lock
# code: three windows far early, then down from above lock a step a window
FAR_EARLY = 176e-12
STAIRS = {"coarse": (44e-12, 13.2e-12), "fine": (8.8e-12, 8.8e-12)}
STAIR_WINDOWS = 19
RELOCK_SEEDS = 20

PROBES = ["v(ref)", "v(xpll.en)", "v(xpll.g)", "v(xpll.r)", "v(out)", "v(early)", "v(phase)", "v(overrun)",
          *[f"v(dac{bit})" for bit in range(9, -1, -1)], "i(vdd)"]

# A rejected time step can leave Icarus a few ps ahead of ngspice. The
# logic samples only ref-synchronous inputs, so the message is not a failure.
REVERSAL = re.compile(r"Error: time reversal \([^)]*\) in Icarus Shim VPI!")

log = common.logger("model")


def freerun_frequency(environment, band, code, frequency_guess):
    """Frequency of g with the ring running free in the whole deck."""
    stop = common.FREERUN_START + (FREERUN_SKIP + FREERUN_CYCLES + 4) * 1.3 / frequency_guess
    name = f"model_freerun_{band}_{code}"
    deck = common.whole_deck(environment, f"free-running ring, band {band}, code {code}", band, TRIM_CENTRE,
                             [(0, code)], stop, freerun=True, probes=["v(xpll.g)"], name=name)
    data = common.run_whole(environment, name, deck)
    edges = measure.crossings(data["time"], data["v(xpll.g)"], environment["vdd"] / 2, "fall")
    edges = edges[edges > common.FREERUN_START]
    needed = FREERUN_SKIP + FREERUN_CYCLES + 1
    if len(edges) < needed:
        raise BenchError(f"{name} has {len(edges)} g edges in freerun, {needed} needed")
    return measure.frequency(edges[FREERUN_SKIP:needed])


def whole_deck_ring(environment, point, bands):
    """The ring's tuning in the whole deck, from freerun runs at the fit codes and the DC currents."""
    points = [(band, code) for band in bands for code in FIT_CODES]
    # A band outside the 15 % that the operating point swept has only its period estimate
    middle = np.log(point["currents"][FIT_CODES[1]][0])
    guesses = {band: np.exp(point["fits"][band](middle)) if band in point["fits"] else 1 / point["periods"][band]
               for band in bands}
    frequencies = {}
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        jobs = {(band, code): pool.submit(freerun_frequency, environment, band, code, guesses[band])
                for band, code in points}
        for key, job in jobs.items():
            frequencies[key] = job.result()
            log(f"band {key[0]}, code {key[1]}: {frequencies[key] / 1e6:.2f} MHz free-running in the whole deck")
    return ring_from(point["currents"], frequencies, bands), frequencies


def ring_from(currents, frequencies, bands):
    """A Ring at every code, from the gain fit of ln f against ln I through the fit codes."""
    fits = gain_fits(currents, frequencies, bands)
    codes = np.arange(TOP_CODE + 1)
    known = sorted(currents)
    current = np.interp(codes, known, [currents[code][0] for code in known])
    return Ring(codes, {band: np.exp(fits[band](np.log(current))) for band in bands})


# Windows of a normal-mode run

def restart_edges(data, vdd):
    t = data["time"]
    half = vdd / 2
    ref_rise = measure.crossings(t, data["v(ref)"], half, "rise")
    phase = data["v(phase)"]

    # The ring waits armed under rst, so the window that the first restart opens has no arriving r edge
    r_rise = measure.crossings(t, data["v(xpll.r)"], half, "rise")
    running = r_rise[0] if len(r_rise) else t[-1]

    # A restart edge is a ref edge after which phase goes high
    return np.array([edge for edge in ref_rise
                     if np.interp(edge + 2e-9, t, phase) > half and np.interp(edge - 0.5e-9, t, phase) < half
                     and max(FIRST_RESTART, running) < edge < t[-1] - WINDOW])


def windows(data, vdd):
    """Restart error, start and overrun flag of every window after the first restarts."""
    t = data["time"]
    half = vdd / 2
    restarts = restart_edges(data, vdd)
    en_rise = measure.crossings(t, data["v(xpll.en)"], half, "rise")
    r_rise = measure.crossings(t, data["v(xpll.r)"], half, "rise")
    g_fall = measure.crossings(t, data["v(xpll.g)"], half, "fall")
    return measure.window_errors(restarts, en_rise, r_rise, g_fall)


def window_table(data, vdd):
    """One row a restart: its error, the detector's decision and overrun flag on it, and its start delay.

    start_delay is the time from en to the g fall that opens the window.
    The restarts start after FIRST_RESTART, past the start-up window. Once a window
    overruns, en stays high and the ring runs on, so no later restart can
    be measured against and the table ends at the first overrun.
    """
    t = data["time"]
    half = vdd / 2
    restarts = restart_edges(data, vdd)
    errors, starts, _ = windows(data, vdd)
    sampled = restarts + SAMPLE_AFTER
    if not len(restarts) or sampled[-1] > t[-1]:
        raise BenchError("the run ends before the last decision is read")
    early = np.interp(sampled, t, data["v(early)"]) > half
    overrun = np.interp(sampled, t, data["v(overrun)"]) > half
    g_fall = measure.crossings(t, data["v(xpll.g)"], half, "fall")
    opening = g_fall[np.searchsorted(g_fall, starts)]
    codes = window_codes(data, restarts - 1e-9, vdd)
    rows = []
    for index in range(len(errors)):
        rows.append({"error": float(errors[index]), "early": bool(early[index]), "overrun": bool(overrun[index]),
                     "code": int(codes[index]), "start_delay": float(opening[index] - starts[index])})
        if overrun[index]:
            break
    return rows


def window_codes(data, times, vdd):
    """The DAC code read from the logic's buffered outputs at each time."""
    code = np.zeros(len(times), dtype=int)
    for bit in range(10):
        level = np.interp(times, data["time"], data[f"v(dac{bit})"])
        code += (level > vdd / 2).astype(int) << bit
    return code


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


# Detector, gate, window-end step and overrun from the windows

def detector_threshold(table):
    """Restart error at which the detector flips, and the width of its uncertainty, from the clocked windows.

    The threshold is the middle of the range of cuts between sorted errors
    that miscalls the fewest windows. The width is that range, or the span
    of the miscalled windows when that is wider, since a decision depends a
    little on the windows before it.
    """
    clocked = sorted((row["error"], row["early"]) for row in table if not row["overrun"])
    early = [error for error, called in clocked if called]
    late = [error for error, called in clocked if not called]
    if not early or not late:
        raise ValueError(f"the detector never flipped ({len(early)} early and {len(late)} late windows)")
    errors = [error for error, _ in clocked]
    cuts = [(a + b) / 2 for a, b in zip(errors, errors[1:]) if b > a]
    miscalls = [sum(1 for error, called in clocked if called != (error < cut)) for cut in cuts]
    best = [cut for cut, count in zip(cuts, miscalls) if count == min(miscalls)]
    threshold = (min(best) + max(best)) / 2
    wrong = [error for error, called in clocked if called != (error < threshold)]
    if len(wrong) > 2:
        raise ValueError(f"the detector miscalled {len(wrong)} windows about {threshold * 1e12:.1f} ps")
    low = max(error for error in early if error < threshold) if any(e < threshold for e in early) else min(best)
    high = min(error for error in late if error > threshold) if any(e > threshold for e in late) else max(best)
    width = max(high - low, (max(wrong) - min(wrong)) if wrong else 0.0)
    return threshold, width


def gate_table(table, far_early=-70e-12):
    """c(x): the start delay of each window less that of a ring that waited long, and less max(0, x).

    Returns the errors and delays in increasing order of error, from the
    latest far-early window on, and the start delay from en alone.
    """
    far = [row["start_delay"] for row in table if row["error"] < far_early]
    if not far:
        raise ValueError(f"no window came more than {-far_early * 1e12:.0f} ps early")
    waited = float(np.median(far))
    points = {}
    for row in table:
        if row["error"] >= far_early:
            key = round(row["error"] * 1e13)
            points.setdefault(key, []).append((row["error"], row["start_delay"] - waited - max(0.0, row["error"])))
    if not points:
        raise ValueError(f"no window came later than {far_early * 1e12:.0f} ps")
    merged = sorted((np.mean([e for e, _ in group]), np.mean([c for _, c in group])) for group in points.values())
    errors = [max(row["error"] for row in table if row["error"] < far_early)] + [e for e, _ in merged]
    delays = [0.0] + [c for _, c in merged]
    return (errors, delays), waited


def overrun_threshold(table):
    """Restart error past which a window overruns: the midpoint of the closest clean and overrun windows."""
    clean = [row["error"] for row in table if not row["overrun"]]
    overrun = [row["error"] for row in table if row["overrun"]]
    if not overrun:
        raise ValueError(f"no window overran; the latest reached {max(clean) * 1e12:.0f} ps")
    if not clean:
        raise ValueError("every window overran")
    if max(clean) >= min(overrun):
        raise ValueError(f"a window {max(clean) * 1e12:.0f} ps late ran clean and one "
                         f"{min(overrun) * 1e12:.0f} ps late overran")
    return (max(clean) + min(overrun)) / 2, min(overrun) - max(clean)


def schedule_of(codes):
    """Code changes for one code a window, each 7 ns after a reference edge, from 27 ns on."""
    schedule = [(0.0, codes[0])]
    for index, code in enumerate(codes[1:]):
        schedule.append((CODE_CHANGE + (index + 1) * WINDOW, code))
    return schedule, CODE_CHANGE + (len(codes) + 1) * WINDOW


def stair_codes(lock, above, step, far):
    """Three windows far codes above lock, then the code down step a window from above lock until the windows overrun."""
    codes = [lock + far] * 3 + [lock + above - step * k for k in range(STAIR_WINDOWS)]
    return [int(np.clip(code, 0, TOP_CODE)) for code in codes]


def stair_plan(stairs, far_early, step):
    """Codes above lock and code steps of each staircase, and the far-early offset, from times and a step (s a code)."""
    if not step > 0:
        raise ValueError(f"the window-end step must be positive, not {step!r}")
    plan = {name: (int(round(above / step)), max(1, int(round(down / step)))) for name, (above, down) in stairs.items()}
    return plan, int(round(far_early / step))


def whole_deck_windows(environment, band, ring):
    """Detector threshold, gate delays and overrun threshold, from two staircase runs of the whole deck.

    Both start far early, then step the code down through the detector's
    threshold into late windows until they overrun, one coarsely from
    further above lock, one finely from nearer it.
    """
    vdd = environment["vdd"]
    lock = int(round(ring.code_for(band, RATIO / WINDOW)))
    plan, far = stair_plan(STAIRS, FAR_EARLY, logic_model.step_at(Plant(ring), band, lock))
    runs = {name: stair_codes(lock, above, step, far) for name, (above, step) in plan.items()}
    tables = {}
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        jobs = {}
        for name, codes in runs.items():
            schedule, stop = schedule_of(codes)
            jobs[name] = pool.submit(common.run_whole, environment, f"model_{name}",
                                     common.whole_deck(environment, f"{name} staircase about code {lock}", band,
                                                 TRIM_CENTRE, schedule, stop, name=f"model_{name}"))
        for name, job in jobs.items():
            tables[name] = window_table(job.result(), vdd)
            log(f"{name}: " + ", ".join(f"{row['code']}:{row['error'] * 1e12:.1f}{'e' if row['early'] else 'l'}"
                                        f"{'o' if row['overrun'] else ''}" for row in tables[name]))

    every = [row for table in tables.values() for row in table]
    threshold, resolution = detector_threshold(every)
    overrun, overrun_resolution = overrun_threshold(every)
    gate, waited = gate_table([row for row in every if not row["overrun"]])
    return {"lock": lock, "threshold": threshold, "threshold_resolution": resolution, "overrun": overrun,
            "overrun_resolution": overrun_resolution, "gate": gate, "waited": waited, "tables": tables}


def window_jitter(environment, band, code, stand_in_ps):
    """Window-end jitter (s) and the random jitter estimate, or the stand-in window jitter alone."""
    if stand_in_ps is not None:
        log(f"window jitter {stand_in_ps} ps from the command line, not estimated")
        return stand_in_ps * 1e-12, None
    if noise is None or not hasattr(noise, "estimate"):
        raise BenchError("benches/noise.py with its estimate() is missing, so the window jitter has no estimate")
    estimate = noise.estimate(environment, band, code, log)
    for key in ("rj_ps", "window_jitter_ps", "by_source"):
        if key not in estimate:
            raise BenchError(f"the jitter estimate lacks {key}")
    for name, value in estimate["by_source"].items():
        log(f"jitter from {name}: {value}")
    return float(estimate["window_jitter_ps"]) * 1e-12, float(estimate["rj_ps"])


def relock_band(ring, bands):
    """The measured band holding both 1000 and 950 MHz whose codes for them lie nearest its middle."""
    best = None
    for band in bands:
        try:
            codes = [ring.code_for(band, ratio / WINDOW) for ratio in (RATIO, RELOCK_RATIO)]
        except ValueError:
            continue
        distance = abs(sum(codes) / 2 - TOP_CODE / 2)
        if best is None or distance < best[1]:
            best = (band, distance)
    if best is None:
        raise BenchError(f"no band of {list(bands)} holds both 1000 and 950 MHz")
    return best[0]


def measure_model(environment, stand_in_ps, with_jitter=True):
    """Every model parameter from block runs at this corner, the plant, and the model's figures."""
    began = time.time()

    # Band and code for 1 GHz from the ring bench's deck
    point = common.operating_point(environment, target_hz=RATIO / WINDOW)
    band, code = point["band"], point["code"]
    log(f"{environment['corner']}: ring deck gives band {band}, code {code} for 1 GHz, {point['step_ps']:.2f} ps a code")
    bands = [b for b in (band, band + 1) if b <= 31]

    # Tune the ring with the loads of the whole deck, then read its windows
    ring, _ = whole_deck_ring(environment, point, bands)
    deck = whole_deck_windows(environment, band, ring)

    lock_step = logic_model.step_at(Plant(ring), band, deck["lock"])
    log(f"window-end step {lock_step * 1e12:.2f} ps a code at code {deck['lock']} in the free-running tuning")
    log(f"gate table (ps): " + ", ".join(f"{x * 1e12:.1f}:{c * 1e12:.1f}" for x, c in zip(*deck["gate"])))

    # Window jitter
    jitter, rj_ps = window_jitter(environment, band, code, stand_in_ps) if with_jitter else (0.0, None)

    plant_figures = {"offset": -deck["threshold"], "trim_step": 0.0, "trim_centre": TRIM_CENTRE,
                     "overrun": deck["overrun"], "gate": deck["gate"]}
    lock = logic_model.lock_code(Plant(ring, **plant_figures), band)

    # Trim target, then relock with the detector trimmed to it
    wait, scores = logic_model.choose_wait(Plant(ring, **plant_figures, jitter=jitter), band, lock)
    log(f"target wait {wait * 1e12:.1f} ps, rms restart error {scores[wait] * 1e12:.2f} ps")
    trimmed = {**plant_figures, "offset": wait}
    target_band = relock_band(ring, bands)
    start = logic_model.lock_code(Plant(ring, **trimmed), target_band)
    relocks = [logic_model.relock(Plant(ring, **trimmed, jitter=jitter, seed=seed), target_band, start)[0]
               for seed in range(1, RELOCK_SEEDS + 1)]
    noiseless, _ = logic_model.relock(Plant(ring, **trimmed), target_band, start)
    log(f"relock in band {target_band} from code {start}: {min(relocks) * 1e6:.2f} to {max(relocks) * 1e6:.2f} us over "
        f"{RELOCK_SEEDS} seeds, {noiseless * 1e6:.2f} us without jitter")

    figures = {"band": band, "lock_code": lock, "step_ps": lock_step * 1e12, "threshold_ps": deck["threshold"] * 1e12,
               "overrun_ps": deck["overrun"] * 1e12, "gate_peak_ps": max(deck["gate"][1]) * 1e12,
               "gate_late_ps": deck["gate"][1][-1] * 1e12, "window_jitter_ps": jitter * 1e12, "wait_ps": wait * 1e12,
               "relock_band": target_band, "relock_noiseless_us": noiseless * 1e6, "relock_us": max(relocks) * 1e6}
    if rj_ps is not None:
        figures["rj_ps"] = rj_ps
    summary = {"corner": environment["corner"], "point": {"band": band, "code": code, "step_ps": point["step_ps"]},
               "plant": {"offset": plant_figures["offset"], "overrun": plant_figures["overrun"],
                         "gate": [list(column) for column in deck["gate"]], "waited": deck["waited"]},
               "resolution_ps": {"threshold": deck["threshold_resolution"] * 1e12,
                                 "overrun": deck["overrun_resolution"] * 1e12},
               "wait_scores_ps": {f"{key * 1e12:.1f}": value * 1e12 for key, value in scores.items()},
               "relock_us": [value * 1e6 for value in relocks], "windows": deck["tables"], "figures": figures}
    (environment["dir"] / "model.json").write_text(json.dumps(summary, indent=1))
    log(f"model parameters measured in {time.time() - began:.0f} s")
    return {"point": point, "ring": ring, "band": band, "plant": plant_figures,
            "figures": figures}


# Transistor loop

def loop_deck(start, preset, band, environment):
    """The whole transistor deck, from a preset code, with the logic in d_cosim."""
    vdd = environment["vdd"]
    stop = RUN_TIME[start]
    step = 1e-9 / common.STEPS_PER_CYCLE
    includes = [*common.includes(environment, kit_cells=False),
                f'.include "{ROOT / "cells" / "pll.spice"}"', f'.include "{ROOT / "cells" / "ctrl_io.spice"}"',
                f'.include "{os.path.expandvars(common.KIT_CELLS)}"']
    dac_pins = " ".join(f"dac{bit}" for bit in range(9, -1, -1))
    band_pins = " ".join(f"band{bit}" for bit in range(4, -1, -1))
    trim_pins = " ".join(f"trim{bit}" for bit in range(4, -1, -1))
    ratio_pins = " ".join(f"ratio{bit}" for bit in range(4, -1, -1))
    reset = f"pulse(0 {vdd} {RESET:.4g} 100p 100p 10u 20u)"
    held = "\n".join(f".ic v({net})={level:.4g}" for net, level in reset_levels(vdd).items())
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

* The logic's outputs at their reset levels in the operating point. Icarus does not
* always answer within the operating point, and a code or rst left undefined there
* sent it into repeated slow solutions
{held}

* The IP and its link clock tree
{common.reference_nodeset("xpll.xiref")}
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


def reset_levels(vdd):
    """Levels of the logic's outputs while rst_n is low: dac 512, band 16, trim 16, ratio 20, rst high, the rest low."""
    levels = {}
    for name, value, width in (("dac", 512, 10), ("band", 16, 5), ("trim", 16, 5), ("ratio", RATIO, 5)):
        for bit in range(width):
            levels[f"{name}{bit}"] = vdd * ((value >> bit) & 1)
    levels.update({"cal": 0.0, "freerun": 0.0, "enb": 0.0, "rst": vdd})
    return levels


def run_ngspice(deck_path, log_path):
    """Run one deck; any error line but the co-simulator's time reversal fails it, as soon as it shows."""
    common.run_watched(deck_path, log_path, ignore=REVERSAL)


def calibration_error(folder, attempt, code, band, environment):
    """Window-length error of the whole deck with the logic held at code."""
    deck = folder / f"loop_calibrate{attempt}.sp"
    deck.write_text(loop_deck("calibrate", code, band, environment).replace(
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
    inside = (t >= span[0]) & (t <= span[1])
    figures = {
        "lock_error_ps": float(np.max(np.abs(errors[held])) * 1e12),
        "f_out_mhz": measure.held_frequency(out_rise, span, WINDOW) / 1e6,
        "retime_margin_ps": measure.retime_margin(en_fall, r_rise, span) * 1e12,
        "spur_dbc": measure.spur_dbc(t[inside], data["v(out)"][inside], RATIO / WINDOW, 1 / WINDOW),
        "power_mw": measure.average_power(t[inside], -data["i(vdd)"][inside], vdd) * 1e3,
        "cycles_min": int(min(measure.cycles_per_window(g_fall, en_rise[en_rise > span[0]]), default=0)),
    }
    trace["first_held"] = int(first_held)
    return figures, trace


def run_loop(environment, measured):
    """The transistor loop from both presets, and the model's updates from the same presets."""
    folder = environment["dir"]
    if not VVP.exists():
        raise BenchError(f"{VVP} is missing; run make rtl")

    # ngspice lowers the case of sim_args, so the logic is linked beside the decks
    (folder / VVP.name).unlink(missing_ok=True)
    (folder / VVP.name).symlink_to(VVP)
    began = time.time()
    band, code, step_ps = measured["band"], measured["point"]["code"], measured["point"]["step_ps"]

    # Correct the code for the loop's own loads, with the logic held at it, by secant steps
    tried = []
    for attempt in range(CALIBRATIONS):
        length_error = calibration_error(folder, attempt, code, band, environment)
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
        decks[start].write_text(loop_deck(start, preset, band, environment))
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        jobs = {start: pool.submit(run_ngspice, deck, folder / f"loop_{start}.log") for start, deck in decks.items()}
        for start, job in jobs.items():
            job.result()
            log(f"{start} start simulated after {time.time() - began:.0f} s")

    # Measure the held windows of the early start, and the recovery of both
    results = {"early": analyse(measure.read_wrdata(folder / "loop_early.txt"), environment["vdd"])}
    results["late"] = (None, recovery(measure.read_wrdata(folder / "loop_late.txt"), environment["vdd"], +1)[0])
    figures, _ = results["early"]
    transistor = {start: trace["recovered"] for start, (_, trace) in results.items()}

    # The model from the same presets, in codes from its own calibrated code, without jitter as the deck has none.
    # Its free-running lock code leaves out the gate's delay near lock, which the deck's calibration holds.
    plant = Plant(measured["ring"], **measured["plant"])
    calibrated = int(round(logic_model.calibrated_code(plant, band)))
    log(f"calibrated code {calibrated} in the model, free-running lock code {logic_model.lock_code(plant, band)}")
    model_counts = {}
    for start, preset in presets.items():
        model_counts[start], _ = logic_model.updates_to_recover(Plant(measured["ring"], **measured["plant"]), band,
                                                                calibrated, preset=calibrated + preset - code)
    log(f"updates to the turn: transistors {transistor}, model {model_counts}")
    figures.update({f"updates_{start}": count for start, count in transistor.items()})
    figures.update({f"model_updates_{start}": count for start, count in model_counts.items()})
    figures["agreement_pct"] = logic_model.agreement_pct(transistor, model_counts)
    summary = {"corner": environment["corner"], "band": band, "code": code, "model_code": calibrated, "step_ps": step_ps,
               "presets": presets,
               "figures": figures, "traces": {start: trace for start, (_, trace) in results.items()}}
    (folder / "loop.json").write_text(json.dumps(summary, indent=1))
    return figures


def main():
    parser = argparse.ArgumentParser(description="loop model, and with --loop the transistor loop, at one corner")
    parser.add_argument("--loop", action="store_true", help="go on to the whole transistor loop")
    parser.add_argument("--stand-in-jitter-ps", type=float,
                        help="window jitter to use in place of the estimate, while the estimate is not built")
    args = parser.parse_args()
    began = time.time()
    environment = common.environment_from(os.environ)
    environment["dir"].mkdir(parents=True, exist_ok=True)

    # The transistor deck has no noise, so the loop bench's model runs without jitter
    measured = measure_model(environment, args.stand_in_jitter_ps, with_jitter=not args.loop)
    if not args.loop:
        common.report(measured["figures"])
        print(f"model_seconds = {time.time() - began:.0f}")
        return
    common.report(run_loop(environment, measured))
    print(f"loop_seconds = {time.time() - began:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, BenchError, OSError) as failure:
        raise SystemExit(f"model: failed: {failure}") from failure
