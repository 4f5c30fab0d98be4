#!/usr/bin/env python3
"""Model and loop bench"""

import argparse
import concurrent.futures
import json
import os
import re
import sys
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import common  # noqa: E402
from benches.common import BenchError  # noqa: E402
from model import loop as logic_model  # noqa: E402
from model import measure  # noqa: E402
from model import windows  # noqa: E402
from model.plant import Plant, Ring  # noqa: E402
from model.tuning import FINE_CODES, FIT_CODES, TOP_CODE, gain_fits  # noqa: E402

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
# The early start holds its turn (window 17 at tt), 4 windows more and the 16 held windows, and
# the late start ends once the window after its first early decision from 150 ns on has its code,
# which is its turn. TRACK starts at 72 ns, once the logic has written its presets and released rst,
# and the ring launches at the restart of 92 ns
RUN_TIME = {"early": 0.89e-6, "late": 0.85e-6, "carry": 1.0e-6}
# Lock next to a coarse carry of the DAC. At tt the logic's own band search keeps band 8, where the
# loop locks within a few codes of the carry at 736 (code 735 to 736 turns every fine switch and
# bit 5). The carry start tracks down to it from 22 codes above the carry, at trim code 16, as the
# start-up's code, aimed fast, also comes down to its lock, and reaches the carry by 0.6 us. It runs
# at that corner alone
CARRY_START = {"corner": "tt", "band": 8, "preset": 758}
# Supply steps at lock, outside CI: from the held lock, the logic locks after 32 windows in TRACK,
# about 0.75 us into the run, and the loop has 2 us to hold lock again
SUPPLY_STEPS = {"down": -0.05, "up": 0.05}
SUPPLY_AT = 0.78e-6
SUPPLY_EDGE = 1e-9
SUPPLY_RECOVERY = 2e-6
TURN_WATCHED = 150e-9
TURN_READ = 25e-9
LOOP_LAUNCH = 92e-9
VVP = ROOT / "build" / "rtl" / "ctrl_preset.vvp"
# Hold mode, and track mode with gear 1
HOLD = 1
TRACK = 2
TRIM_MID = 16
# rst_n rises here, inside the reference's high phase after its 12 ns edge, so that every
# flop of the logic has seen a reset edge; the logic then writes its presets and releases rst
RESET = 15e-9

# Block runs of the model
TRIM_CENTRE = 16
SAMPLE_AFTER = windows.SAMPLE_AFTER
# The whole deck releases rst before its 12 ns reference edge, so the ring launches at 32 ns.
# A code is set just after the restart edge that opens its window, once g has fallen there
LAUNCH = 32e-9
HOLD_AFTER = 1.5e-9
READ_MARGIN = 1e-9
OVERRUN_READ = 5e-9
# Staircase in window-end time, turned into codes by the step at the lock code:
# two far-early windows, early stairs closing on lock, then late stairs. The detector's threshold
# lies 1 to 5 codes above the held lock, so the stairs there are one code apart. The late stairs
# are one code apart over the first 52.8 ps below lock, which the loop's late start crosses, and
# two codes apart beyond, where the lateness a window carries grows by 10 to 50 ps a stair anyway.
# The staircase ends at its first overrun or after STAIR_WINDOWS windows, whichever comes first
FAR_EARLY = 176e-12
FAR_WINDOWS = 2
EARLY_STAIRS = (35.2e-12, 26.4e-12, 22.0e-12, 17.6e-12, 13.2e-12, 8.8e-12, 4.4e-12)
LATE_STAIR = 4.4e-12
LATE_FINE = 52.8e-12
STAIR_WINDOWS = 33
# A window whose code moved further than this runs through the DAC's settling after the move
LARGEST_STEP = 2
PROBE_ABOVE = 40
PROBE_WINDOWS = 5
CARRY_WINDOWS = 3
RELOCK_SEEDS = 20
# A search run outside the tuned bands guesses its frequency from the rough mid-code period of every
# band. At the codes that the search reads the whole deck ran 0.97 to 1.39 times that frequency over
# the three corners, so the guess lies 15 % below it
SEARCH_GUESS = 0.85
# Windows within which an upward relock must hold lock, or counts as not relocked
UPWARD_LIMIT = 1000

PROBES = ["v(ref)", "v(xpll.en)", "v(xpll.g)", "v(xpll.r)", "v(out)", "v(early)", "v(phase)", "v(overrun)",
          *[f"v(dac{bit})" for bit in range(9, -1, -1)], "i(vdd)"]

# A rejected time step can leave Icarus a few ps ahead of ngspice. The
# logic samples only ref-synchronous inputs, so the message is not a failure.
REVERSAL = re.compile(r"Error: time reversal \([^)]*\) in Icarus Shim VPI!")

log = common.logger("model")


def whole_deck_ring(environment, point, bands):
    """The ring's tuning in the whole deck, from freerun runs at the fit codes and the DC currents."""
    points = [(band, code) for band in bands for code in FIT_CODES]
    # A band outside the 15 % that the operating point swept has only its period estimate
    middle = np.log(point["currents"][FIT_CODES[1]][0])
    guesses = {band: np.exp(point["fits"][band](middle)) if band in point["fits"] else 1 / point["periods"][band]
               for band in bands}
    frequencies = {}
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        jobs = {(band, code): pool.submit(common.freerun_frequency, environment, band, code, guesses[band], TRIM_CENTRE,
                                                f"model_freerun_{band}_{code}")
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


# Held staircase of the whole deck

def schedule_of(codes):
    """Code changes for one code a window, each just after the restart edge that opens the window.

    codes[0] runs from the start and opens at the launching restart; the
    run stops SAMPLE_AFTER and a margin after the restart that ends the last
    window, when its decision is read.
    """
    schedule = [(0.0, codes[0])]
    for index, code in enumerate(codes[1:], start=1):
        schedule.append((LAUNCH + index * WINDOW + HOLD_AFTER, code))
    return schedule, LAUNCH + len(codes) * WINDOW + SAMPLE_AFTER + READ_MARGIN


def stair_codes(lock, far, above, late_step, fine):
    """Codes a window: the dropped and far-early windows, the early stairs, then the late stairs.

    above lists the codes above lock of the early stairs, in falling order.
    The early stairs close on lock by steps of a few codes, because a
    window after a larger move of the code runs through the DAC's settling.
    The late stairs go down late_step a window for fine stairs and twice
    that beyond. A late window carries its lateness into the next, so
    the late stairs close on the overrun by growing steps of error.
    """
    codes = [lock + far] * (windows.AFTER_RESET + FAR_WINDOWS) + [lock + offset for offset in above]
    offset = 0
    for k in range(STAIR_WINDOWS - len(above)):
        codes.append(lock - offset)
        offset += late_step if k < fine else 2 * late_step
    return [int(np.clip(code, 0, TOP_CODE)) for code in codes]


def stair_plan(step):
    """Far-early offset, early stairs, late step and fine late stairs in codes, from the window-end move of a code (s)."""
    if not step > 0:
        raise ValueError(f"the window-end step must be positive, not {step!r}")
    above = []
    for offset in EARLY_STAIRS:
        code = max(1, int(round(offset / step)))
        if not above or code < above[-1]:
            above.append(code)
    late_step = max(1, int(round(LATE_STAIR / step)))
    return int(round(FAR_EARLY / step)), above, late_step, max(1, int(round(LATE_FINE / (late_step * step))))


def probe_codes(code):
    """Codes a window of the probe: code, then the next coarse carry above it, one code below and the carry again."""
    upper = FINE_CODES * (code // FINE_CODES + 1)
    if upper > TOP_CODE:
        upper -= FINE_CODES
    return [code] * PROBE_WINDOWS + [upper] * CARRY_WINDOWS + [upper - 1] * CARRY_WINDOWS + [upper] * 2


def probe_code(ring, band):
    """The code that the probe holds, PROBE_ABOVE codes above the free-running lock code."""
    return min(logic_model.lock_code(Plant(ring), band) + PROBE_ABOVE, TOP_CODE)


def probe_lock(environment, band, ring):
    """The code at which the whole deck's held windows last 20 cycles, and the kicks of a coarse carry.

    A restarted window is longer than 20 free-running periods by the gate's
    start delay, so the held lock lies some 20 codes above the free-running
    lock code. The probe holds a code PROBE_ABOVE codes above the latter,
    where the windows come early and carry nothing, and corrects it by the
    window-length error of the windows after the two that follow the launch.
    The run then moves down and back up across the next coarse carry of
    the DAC, still far early, and returns the lock and the kicks of the two
    moves (windows.carry_kicks), and the restart errors of the held
    windows after the two that follow the launch.
    """
    vdd = environment["vdd"]
    free_running = logic_model.lock_code(Plant(ring), band)
    code = probe_code(ring, band)
    codes = probe_codes(code)
    upper = codes[PROBE_WINDOWS]
    schedule, _ = schedule_of(codes)
    stop = LAUNCH + len(codes) * WINDOW + READ_MARGIN
    deck = common.whole_deck(environment, f"held probe at code {code} and across the carry at {upper}", band,
                             TRIM_CENTRE, schedule, stop, name="model_probe")
    data = common.run_whole(environment, "model_probe", deck)
    errors, _, _ = windows.windows(data, vdd, tail=READ_MARGIN / 2)
    length_error = windows.window_length_error(errors[:PROBE_WINDOWS])
    step = logic_model.step_at(Plant(ring), band, code)
    lock = int(np.clip(round(code + length_error / step), 0, TOP_CODE))
    log(f"probe at code {code}: restart errors " +
        ", ".join(f"{error * 1e12:.1f}" for error in errors[:PROBE_WINDOWS]) + f" ps, window length error {length_error * 1e12:.1f} ps, held lock near code {lock} "
        f"(free-running lock code {free_running})")

    # Read the kicks of the moves across the carry against the free-running tuning
    restarts, _ = windows.restart_edges(data, vdd, tail=READ_MARGIN / 2)
    held = windows.window_codes(data, restarts - 1e-9, vdd)
    table = [{"window": index + 1, "error": float(error), "code": int(held[index])}
             for index, error in enumerate(errors)]
    plant = Plant(ring)
    kicks = windows.carry_kicks(table[PROBE_WINDOWS:], lambda at: plant.window_length_error(at, band, RATIO))
    log(f"across the carry at {upper}: restart errors " + ", ".join(
        f"{row['code']}:{row['error'] * 1e12:.1f}" for row in table[PROBE_WINDOWS:]) +
        f" ps, kick {kicks[0] * 1e12:.1f} ps down and {kicks[1] * 1e12:.1f} ps up")
    return lock, kicks, errors[windows.AFTER_RESET:PROBE_WINDOWS]


def whole_deck_windows(environment, band, ring, lock):
    """Detector threshold, gate delays and overrun threshold, from a held staircase of the whole deck about lock.

    Each code is held for a whole window, set just after the restart edge
    that opens it, and the first two windows after the launch are dropped.
    The staircase starts far early, steps down through the detector's
    threshold and on into late windows, and ends soon after the first
    overrun.
    """
    vdd = environment["vdd"]
    far, above, late_step, fine = stair_plan(logic_model.step_at(Plant(ring), band, lock))
    codes = stair_codes(lock, far, above, late_step, fine)
    schedule, stop = schedule_of(codes)
    watched = LAUNCH + (windows.AFTER_RESET + 1) * WINDOW
    deck = common.whole_deck(environment, f"held staircase about code {lock}", band, TRIM_CENTRE, schedule, stop,
                             name="model_stairs", until=(f"v(overrun) > {vdd / 2:.4g}", watched, OVERRUN_READ))
    data = common.run_whole(environment, "model_stairs", deck)
    table = windows.window_table(data, vdd, tail=SAMPLE_AFTER + READ_MARGIN / 2)
    log("staircase (code:error ps, e early, l late, o overrun, en low ps): " + ", ".join(
        f"{row['code']}:{row['error'] * 1e12:.1f}{'e' if row['early'] else 'l'}{'o' if row['overrun'] else ''}"
        f"/{row['en_low'] * 1e12:.0f}" for row in table))
    (environment["dir"] / "staircase.json").write_text(json.dumps({"lock": lock, "codes": codes, "table": table},
                                                                  indent=1))
    held = windows.settled(table)
    if not held:
        raise BenchError("the staircase holds no window after the two that follow the launch")

    threshold, resolution = windows.detector_threshold(held)
    overrun, overrun_resolution, beyond = windows.overrun_onset(held)
    if beyond:
        log(f"no window overran in the staircase's {len(codes)} windows; the flag sets beyond "
            f"{overrun * 1e12:.1f} ps, which the plant takes as its onset")
    # Read c(x) end to end, and the gate's part of it from the start delays alone
    plant = Plant(ring)
    gate, offset = windows.carry_table(held, lambda code: plant.window_length_error(code, band, RATIO),
                                       largest_step=max(LARGEST_STEP, late_step))
    start_delays, waited = windows.gate_table([row for row in held if not row["overrun"]])
    log("carry c(x) (ps): " + ", ".join(f"{x * 1e12:.1f}:{c * 1e12:.1f}" for x, c in zip(*gate)) +
        f"; held windows {offset * 1e12:.1f} ps longer than the free-running tuning far early")
    log("of which the gate's start delay (ps): " + ", ".join(f"{x * 1e12:.1f}:{c * 1e12:.1f}"
                                                           for x, c in zip(*start_delays)))
    return {"lock": lock, "threshold": threshold, "threshold_resolution": resolution, "overrun": overrun,
            "overrun_resolution": overrun_resolution, "flag_beyond": beyond, "gate": gate, "offset": offset, "start_delays": start_delays,
            "waited": waited, "table": table}


def held_plant(environment, band, ring):
    """The probe's lock, kicks and held windows, and the held staircase about that lock."""
    lock, kicks, held = probe_lock(environment, band, ring)
    return {**whole_deck_windows(environment, band, ring, lock), "kicks": kicks, "probe_held": held}


# Stepping of the plant's decks against the loop deck

HOLD_READ = PROBE_WINDOWS - windows.AFTER_RESET


def link_logic(folder):
    """Link the compiled logic beside the decks, because ngspice lowers the case of sim_args."""
    if not VVP.exists():
        raise BenchError(f"{VVP} is missing; run make rtl")
    (folder / VVP.name).unlink(missing_ok=True)
    (folder / VVP.name).symlink_to(VVP)


def hold_windows(environment, band, code):
    """Restart errors of the loop deck's windows 3 to PROBE_WINDOWS, with the logic holding code (s).

    The probe reads the same windows of the whole deck at the same code, so
    the two differ only in how ngspice steps each deck.
    """
    folder, vdd = environment["dir"], environment["vdd"]
    link_logic(folder)
    stop = LOOP_LAUNCH + PROBE_WINDOWS * WINDOW + READ_MARGIN
    deck = folder / "loop_hold.sp"
    deck.write_text(loop_deck("hold", code, band, environment, mode=HOLD, stop=stop))
    run_ngspice(deck, folder / "loop_hold.log")
    data = common.read_whole(folder / "loop_hold.txt", vdd, gated=True)
    table = windows.window_table(data, vdd, tail=READ_MARGIN / 2, sample_after=0.0)
    held = [row for row in windows.settled(table) if row["window"] <= PROBE_WINDOWS]
    if len(held) < HOLD_READ:
        raise BenchError(f"the held loop deck ends {len(table)} windows after its launch, {PROBE_WINDOWS} needed")
    if any(row["code"] != code for row in held):
        raise BenchError(f"the logic held codes {[row['code'] for row in held]}, not {code}")
    log(f"loop deck holding code {code}: restart errors " + ", ".join(f"{row['error'] * 1e12:.1f}" for row in table) + " ps")
    return [row["error"] for row in held]


def deck_offset(loop_held, probe_held):
    """How much later the loop deck's held windows end than the probe's, on average (s)."""
    loop_held, probe_held = np.asarray(loop_held, dtype=float), np.asarray(probe_held, dtype=float)
    if not len(loop_held) or len(loop_held) != len(probe_held):
        raise ValueError(f"{len(loop_held)} loop windows against {len(probe_held)} probe windows")
    if not (np.all(np.isfinite(loop_held)) and np.all(np.isfinite(probe_held))):
        raise ValueError("a held window's error is not a number")
    return float(np.mean(loop_held) - np.mean(probe_held))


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


def relock_band(ring, bands, lengthen=0.0):
    """The measured band holding both 1000 and 950 MHz whose codes for them lie nearest its middle.

    lengthen is how much longer a restarted window runs than the free-running periods (s).
    """
    best = None
    for band in bands:
        try:
            codes = [ring.code_for(band, ratio / (WINDOW - lengthen)) for ratio in (RATIO, RELOCK_RATIO)]
        except ValueError:
            continue
        distance = abs(sum(codes) / 2 - TOP_CODE / 2)
        if best is None or distance < best[1]:
            best = (band, distance)
    if best is None:
        raise BenchError(f"no band of {list(bands)} holds both 1000 and 950 MHz")
    return best[0]


def logic_search(environment, point, ring, ratio=RATIO):
    """The band that the logic's own search keeps for ratio, with the ring free-running in the whole deck.

    A band that ring holds gives its frequencies from ring's tuning, which
    lies within 0.01 % of a run at the code itself. Every other (band, code)
    that the search reads is run once, the halving's bands one after another
    and the bracketing pair's codes two at a time. Returns the search's
    result and the frequencies (Hz) it read.
    """
    frequencies = {}

    def measure(band, code):
        if band in ring.bands:
            frequencies[(band, code)] = ring.frequency(band, code)
        else:
            guess = SEARCH_GUESS / point["periods"][band]
            frequencies[(band, code)] = common.freerun_frequency(environment, band, code, guess, TRIM_CENTRE,
                                                                 f"model_search_{band}_{code}")
        log(f"search: band {band}, code {code}: {frequencies[(band, code)] / 1e6:.2f} MHz free-running, "
            f"count {logic_model.search_count(frequencies[(band, code)], ratio)}")

    def count(band, code):
        if (band, code) not in frequencies:
            measure(band, code)
        return logic_model.search_count(frequencies[(band, code)], ratio)

    lower = logic_model.halve(lambda band: count(band, logic_model.MID_CODE))
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        list(pool.map(lambda key: measure(*key), [(band, code) for band in (lower, lower + 1)
                                                  for code in (logic_model.LOW_CODE, logic_model.HIGH_CODE)]))
    search = logic_model.band_search(count, ratio)
    if search["band"] is None:
        raise BenchError(f"the logic's search finds no band for {ratio * 50} MHz: counts {search['counts']}")
    log(f"search keeps band {search['band']} of {lower} and {lower + 1}, counts {search['counts']}")
    return search, frequencies


def with_band(environment, point, ring, band):
    """ring, with band tuned in the whole deck too when it lacks it."""
    if band in ring.bands:
        return ring
    extra, _ = whole_deck_ring(environment, point, [band])
    return Ring(ring.codes, {b: np.exp(curve) for b, curve in {**ring.bands, **extra.bands}.items()})


def start_up_band(environment, point, ring):
    """The logic's search at RATIO, and a ring that holds the band it keeps."""
    search, _ = logic_search(environment, point, ring)
    return search, with_band(environment, point, ring, search["band"])


def tune(environment, for_loop):
    """Band and code for 1 GHz from the ring deck, and the ring's tuning with the loads of the whole deck.

    The loop bench compares the model with the transistors in the lock band
    alone, so it tunes that band only. The model bench also tunes the next
    band, in which the relock may run.
    """
    point = common.operating_point(environment, target_hz=RATIO / WINDOW)
    band = point["band"]
    log(f"{environment['corner']}: ring deck gives band {band}, code {point['code']} for 1 GHz, "
        f"{point['step_ps']:.2f} ps a code")
    bands = [band] if for_loop else [b for b in (band, band + 1) if b <= 31]
    ring, _ = whole_deck_ring(environment, point, bands)
    return point, ring, bands


def flag_figures(deck):
    """The whole deck's detector threshold, the overrun flag's onset and the margin between them, in ps.

    When no window of the staircase overran, the onset and the margin are
    lower bounds, and flag_beyond is 1.
    """
    threshold, overrun = deck["threshold"] * 1e12, deck["overrun"] * 1e12
    return {"threshold_ps": threshold, "overrun_ps": overrun, "flag_margin_ps": overrun - threshold,
            "flag_beyond": int(bool(deck["flag_beyond"]))}


def plant_of(ring, deck):
    """The plant's figures: detector offset, overrun threshold, gate table, lengthening and carry kicks."""
    return {"offset": -deck["threshold"], "trim_step": 0.0, "trim_centre": TRIM_CENTRE,
            "overrun": deck["overrun"], "gate": deck["gate"], "lengthen": deck["offset"], "kicks": deck["kicks"]}


def relock_up(plant, band, code):
    """Time of an upward relock (RELOCK_RATIO to RATIO) from code, s, and its trace; None when it holds no lock."""
    try:
        return logic_model.relock(plant, band, code, from_ratio=RELOCK_RATIO, to_ratio=RATIO, limit=UPWARD_LIMIT)
    except logic_model.NoLock as failure:
        return None, failure.trace


def relock_after_start(plant_of_seed, search):
    """Relock from RATIO to RELOCK_RATIO in the band that the logic's search kept, s, worst of the seeds.

    The step relocks in place when the band's counts hold the new target, as
    the logic's ratio write tests them. Otherwise the logic runs the whole
    search again, and the figure is the search's time alone, a lower bound.
    Returns the time and whether the step ran a search.
    """
    band = search["band"]
    if not logic_model.holds(search["counts"][band], RATIO, RELOCK_RATIO):
        return logic_model.SEARCH_TIME, True
    start = logic_model.lock_code(plant_of_seed(None), band)
    return max(logic_model.relock(plant_of_seed(seed), band, start)[0] for seed in range(1, RELOCK_SEEDS + 1)), False


def measure_model(environment, point, ring, bands, deck, jitter, search):
    """The model's figures at this corner: relock with window jitter, and the random jitter estimate.

    jitter is the window jitter (s) and the random jitter estimate from
    window_jitter, and search the logic's band search at RATIO, whose band
    ring holds.
    """
    began = time.time()
    band, code = point["band"], point["code"]
    lock_step = logic_model.step_at(Plant(ring), band, deck["lock"])
    log(f"window-end step {lock_step * 1e12:.2f} ps a code at code {deck['lock']} in the free-running tuning")

    jitter, rj_ps = jitter

    plant_figures = plant_of(ring, deck)
    lock = logic_model.lock_code(Plant(ring, **plant_figures), band)

    # Trim target, then relock with the detector trimmed to it
    wait, scores = logic_model.choose_wait(Plant(ring, **plant_figures, jitter=jitter), band, lock)
    log(f"target wait {wait * 1e12:.1f} ps, rms restart error {scores[wait] * 1e12:.2f} ps")
    trimmed = {**plant_figures, "offset": wait}
    target_band = relock_band(ring, bands, plant_figures["lengthen"])
    start = logic_model.lock_code(Plant(ring, **trimmed), target_band)
    relocks = [logic_model.relock(Plant(ring, **trimmed, jitter=jitter, seed=seed), target_band, start)[0]
               for seed in range(1, RELOCK_SEEDS + 1)]
    noiseless, _ = logic_model.relock(Plant(ring, **trimmed), target_band, start)
    log(f"relock in band {target_band} from code {start}: {min(relocks) * 1e6:.2f} to {max(relocks) * 1e6:.2f} us over "
        f"{RELOCK_SEEDS} seeds, {noiseless * 1e6:.2f} us without jitter")

    # Relock upward, 950 to 1000 MHz in the same band, where the ring starts 5 % slow and overruns.
    # A seed that holds no lock within the relock's limit of windows counts as that limit, a lower bound
    below = logic_model.lock_code(Plant(ring, **trimmed), target_band, ratio=RELOCK_RATIO)
    upward = [relock_up(Plant(ring, **trimmed, jitter=jitter, seed=seed), target_band, below)
              for seed in range(1, RELOCK_SEEDS + 1)]
    beyond = [seed for seed, (time_up, _) in enumerate(upward, start=1) if time_up is None]
    latest = max(max(trace["error"]) for _, trace in upward)
    times = [UPWARD_LIMIT * WINDOW if time_up is None else time_up for time_up, _ in upward]
    log(f"relock upward in band {target_band} from code {below}: {min(times) * 1e6:.2f} to {max(times) * 1e6:.2f} us "
        f"over {RELOCK_SEEDS} seeds, the error reaching {latest * 1e9:.2f} ns" +
        (f"; seeds {beyond} held no lock within {UPWARD_LIMIT} windows" if beyond else ""))

    # Relock from 1000 to 950 MHz in the band that the logic's own search keeps at start-up
    start_time, searched = relock_after_start(
        lambda seed: Plant(ring, **trimmed) if seed is None else Plant(ring, **trimmed, jitter=jitter, seed=seed), search)
    log(f"relock after start-up in band {search['band']}: " +
        (f"the counts {search['counts'][search['band']]} do not hold {RELOCK_RATIO * 50} MHz, so the step runs the "
         f"search again, {start_time * 1e6:.1f} us at least" if searched else
         f"{start_time * 1e6:.2f} us, worst of {RELOCK_SEEDS} seeds"))

    figures = {"band": band, "lock_code": lock, "step_ps": lock_step * 1e12, **flag_figures(deck),
               "gate_peak_ps": max(deck["gate"][1]) * 1e12,
               "gate_late_ps": deck["gate"][1][-1] * 1e12, "window_jitter_ps": jitter * 1e12, "wait_ps": wait * 1e12,
               "relock_band": target_band, "relock_noiseless_us": noiseless * 1e6, "relock_us": max(relocks) * 1e6}
    figures.update({"relock_up_us": max(times) * 1e6, "relock_up_beyond": int(bool(beyond)),
                    "relock_up_error_ns": latest * 1e9})
    figures.update({"relock_start_us": start_time * 1e6, "relock_start_band": search["band"],
                    "relock_start_searched": int(searched)})
    if rj_ps is not None:
        figures["rj_ps"] = rj_ps
    summary = {"corner": environment["corner"], "point": {"band": band, "code": code, "step_ps": point["step_ps"]},
               "plant": {"offset": plant_figures["offset"], "overrun": plant_figures["overrun"],
                         "gate": [list(column) for column in deck["gate"]], "lengthen": deck["offset"],
                         "start_delays": [list(column) for column in deck["start_delays"]], "waited": deck["waited"]},
               "resolution_ps": {"threshold": deck["threshold_resolution"] * 1e12,
                                 "overrun": None if deck["flag_beyond"] else deck["overrun_resolution"] * 1e12},
               "wait_scores_ps": {f"{key * 1e12:.1f}": value * 1e12 for key, value in scores.items()},
               "relock_us": [value * 1e6 for value in relocks], "windows": deck["table"],
               "search": {"lower": search["lower"], "band": search["band"],
                          "counts": {str(key): list(value) for key, value in search["counts"].items()}},
               "figures": figures}
    (environment["dir"] / "model.json").write_text(json.dumps(summary, indent=1))
    log(f"model figures in {time.time() - began:.0f} s")
    return figures


# Transistor loop

def loop_deck(start, preset, band, environment, mode=TRACK, stop=None, supply_step=None):
    """The whole transistor deck, from a preset code, with the logic in d_cosim.

    The logic tracks from the preset in mode TRACK and holds it in mode
    HOLD. The run stops at RUN_TIME[start] unless stop is given. supply_step
    (volts) steps the IP's supply in SUPPLY_EDGE at SUPPLY_AT.
    """
    vdd = environment["vdd"]
    supply = f"{vdd}" if supply_step is None else (
        f"pwl(0 {vdd} {SUPPLY_AT:.6g} {vdd} {SUPPLY_AT + SUPPLY_EDGE:.6g} {vdd + supply_step:.6g})")
    stop = RUN_TIME[start] if stop is None else stop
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

    # The late start is read for its recovery alone, so it ends a few windows after its first early decision
    until = (f"v(early) > {vdd / 2:.4g}", TURN_WATCHED, TURN_READ) if start == "late" else None
    ending = "\n".join(common.ending_lines(until, stop))
    resume = "\n".join(common.resume_lines(until, stop))
    return f"""* Loop bench, {start} start
{chr(10).join(includes)}

* Supplies; the IP alone draws from vdd
vdd vdd 0 {supply}
vbench vbench 0 {vdd}

* Reference through a source impedance and a kit driver
vrefsrc refsrc 0 {common.REFERENCE.format(vdd=vdd)}
rsource refsrc refin 50
xrefdrv refin 0 0 vbench vbench ref sky130_fd_sc_hd__clkbuf_4
vrstsrc rstsrc 0 {reset}
xrstdrv rstsrc 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_1

* Logic, with a kit buffer on every output, its presets written through the register bus
xctrl vdd 0 ref rst_n early overrun phase count {dac_pins} {band_pins} {trim_pins} cal freerun {ratio_pins} enb
+ rst ctrl_io mode={mode} dac_preset={preset} band_preset={band} trim_preset={TRIM_MID}
+ ratio_set={RATIO} vvp="./ctrl_preset.vvp"

* The logic's outputs at their reset levels in the operating point. Icarus does not
* always answer within the operating point, and a code or rst left undefined there
* sent it into repeated slow solutions
{held}

* The IP and its link clock tree
{common.reference_nodeset("xpll.xiref")}
xpll vdd 0 ref out early overrun phase count {dac_pins} {band_pins} {trim_pins} cal freerun {ratio_pins} enb rst pll
cload out 0 0.5p

{chr(10).join(common.gate_steps(stop))}

* KLU halves the matrix solve time and changes no time point (doc/notes/loop-run-time.md)
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save {" ".join(PROBES)}
{ending}
tran {step:.4g} {stop:.4g} 0 {step:.4g}
{resume}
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


def run_ngspice(deck_path, log_path, stop=None):
    """Run one deck; any error line but the co-simulator's time reversal fails it, as soon as it shows."""
    common.run_watched(deck_path, log_path, ignore=REVERSAL, stop=stop)


def recovery(data, vdd, direction):
    """Restart errors, codes and the updates made before the code turns, with no held windows, and the window starts."""
    errors, starts, overruns = windows.windows(data, vdd)
    codes = windows.window_codes(data, starts + WINDOW * 0.75, vdd)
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


def ring_frequencies(ring, band):
    """The ring's frequencies (Hz) in band at its codes, so the model can be run again from loop.json."""
    return [ring.frequency(band, code) for code in ring.codes]


def side_by_side(transistor, model, first_window, shift=1):
    """Rows of window, transistor error and code, and model error and code.

    transistor holds the deck's trace, whose first entry is window
    first_window after the launch; model holds the model's errors (s) and
    codes, whose first entry stands beside the transistor's entry shift.
    """
    rows = []
    for index, (error_ps, code) in enumerate(zip(transistor["error_ps"], transistor["code"])):
        entry = {"window": first_window + index, "transistor_ps": error_ps, "transistor_code": code}
        if 0 <= index - shift < len(model["error"]):
            entry.update({"model_ps": model["error"][index - shift] * 1e12, "model_code": model["code"][index - shift]})
        rows.append(entry)
    return rows


def carry_plan(corner):
    """Band and preset of the carry start at corner, or None where it does not run."""
    if corner != CARRY_START["corner"]:
        return None
    return CARRY_START["band"], CARRY_START["preset"]


def carry_figures(figures, trace):
    """The carry start's rows and held codes, from analyse's figures and trace of its run."""
    codes = trace["code"][trace["first_held"]:]
    if not codes:
        raise ValueError("the carry start holds no window")
    return {"carry_lock_error_ps": figures["lock_error_ps"], "carry_spur_dbc": figures["spur_dbc"],
            "carry_f_out_mhz": figures["f_out_mhz"], "carry_code_low": min(codes), "carry_code_high": max(codes)}


def run_loop(environment, point, ring, band):
    """Held lock and plant, the transistor loop from both presets, and the model from the same presets.

    At the carry start's corner the loop also runs from the carry start,
    beside the rest, and its held windows give the carry rows.
    """
    folder = environment["dir"]
    link_logic(folder)
    began = time.time()
    stop = threading.Event()
    carry_pool = concurrent.futures.ThreadPoolExecutor(1)
    carry_job = None
    plan = carry_plan(environment["corner"])
    if plan is not None:
        carry_deck = folder / "loop_carry.sp"
        carry_deck.write_text(loop_deck("carry", plan[1], plan[0], environment))
        carry_job = carry_pool.submit(run_ngspice, carry_deck, folder / "loop_carry.log", stop)
    try:
        return loop_figures(environment, ring, band, began, stop, carry_job)
    except BaseException:
        stop.set()
        raise
    finally:
        carry_pool.shutdown(wait=True)


def loop_figures(environment, ring, band, began, stop, carry_job):
    """run_loop's probe, staircase and starts, and the carry start's figures once carry_job ends."""
    folder = environment["dir"]

    # Find the held lock from a probe held early of it, and set the presets 60 ps either side
    lock, kicks, _ = probe_lock(environment, band, ring)
    step_ps = logic_model.step_at(Plant(ring), band, lock) * 1e12
    offset = int(round(OFFSET_PS / step_ps))
    presets = {"early": min(lock + offset, TOP_CODE), "late": max(lock - offset, 0)}
    log(f"held lock near code {lock}, {step_ps:.2f} ps a code, presets {presets}, after {time.time() - began:.0f} s")

    # Read the held plant about the lock beside both starts, one thread each. A staircase that fails
    # stops the starts, because the comparison needs its plant
    decks = {}
    for start, preset in presets.items():
        decks[start] = folder / f"loop_{start}.sp"
        decks[start].write_text(loop_deck(start, preset, band, environment))
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        deck_job = pool.submit(whole_deck_windows, environment, band, ring, lock)
        jobs = {start: pool.submit(run_ngspice, deck, folder / f"loop_{start}.log", stop)
                for start, deck in decks.items()}
        try:
            deck = {**deck_job.result(), "kicks": kicks}
        except BaseException:
            stop.set()
            raise
        log(f"held plant read after {time.time() - began:.0f} s")
        for start, job in jobs.items():
            job.result()
            log(f"{start} start simulated after {time.time() - began:.0f} s")

    # Measure the held windows of the early start, and the recovery of both
    runs = {start: common.read_whole(folder / f"loop_{start}.txt", environment["vdd"], gated=True) for start in presets}
    results = {"early": analyse(runs["early"], environment["vdd"])}
    results["late"] = (None, recovery(runs["late"], environment["vdd"], +1)[0])
    figures, _ = results["early"]

    # The model without jitter, as the deck has none. Its plant holds the held windows' own length, so its
    # codes are the deck's; its calibrated code is printed beside the probe's as a check
    plant = Plant(ring, **plant_of(ring, deck))
    code = int(round(logic_model.calibrated_code(plant, band)))
    log(f"calibrated code {code} in the model against {lock} from the probe")

    # The logic has moved the code before the launch window ends, and that window runs short after rst,
    # so both start from the deck's state at the end of the launch window: its error, and the code of
    # the next window
    model_counts, transistor, compared = {}, {}, {}
    for start in presets:
        deck_trace = results[start][1]
        direction = -1 if start == "early" else 1
        transistor[start] = measure.updates_to_turn(deck_trace["code"][1:], direction)
        plant = Plant(ring, **plant_of(ring, deck))
        plant.error, plant.halted = deck_trace["error_ps"][0] * 1e-12, False
        model_counts[start], trace = logic_model.updates_to_recover(plant, band, code, preset=deck_trace["code"][1])
        restarts, launch = windows.restart_edges(runs[start], environment["vdd"])
        compared[start] = side_by_side(deck_trace, trace, int(round((restarts[0] - launch) / WINDOW)))
        log(f"{start} start, window: transistor error ps (code) | model error ps (code), codes from {code}")
        for row in compared[start][:30]:
            model_text = (f"{row['model_ps']:7.1f} ({row['model_code'] - code:+d})" if "model_ps" in row else "")
            log(f"  {row['window']:3d}: {row['transistor_ps']:7.1f} ({row['transistor_code'] - code:+d}) | {model_text}")
    log(f"updates to the turn: transistors {transistor}, model {model_counts}")
    figures.update({f"updates_{start}": count for start, count in transistor.items()})
    figures.update({f"model_updates_{start}": count for start, count in model_counts.items()})
    figures["agreement_pct"] = logic_model.agreement_pct(transistor, model_counts)
    carry_trace = None
    if carry_job is not None:
        carry_job.result()
        carry_figures_read, carry_trace = analyse(
            common.read_whole(folder / "loop_carry.txt", environment["vdd"], gated=True), environment["vdd"])
        figures.update(carry_figures(carry_figures_read, carry_trace))
        log(f"carry start in band {CARRY_START['band']} from code {CARRY_START['preset']}, after "
            f"{time.time() - began:.0f} s (window:code error ps): " +
            ", ".join(f"{window}:{code} {error:.1f}" for window, code, error in
                      zip(carry_trace["window"], carry_trace["code"], carry_trace["error_ps"])) +
            f"; held from window {carry_trace['first_held']}")
    summary = {"corner": environment["corner"], "band": band, "probe_code": lock, "model_code": code, "step_ps": step_ps,
               "presets": presets, "plant": {"threshold_ps": deck["threshold"] * 1e12, "overrun_ps": deck["overrun"] * 1e12,
                                             "kicks_ps": [kick * 1e12 for kick in kicks],
                                             "gate": [list(column) for column in deck["gate"]]},
               "ring": {"codes": ring.codes.tolist(), "frequencies": ring_frequencies(ring, band)},
               "staircase": deck["table"], "figures": figures,
               "traces": {start: trace for start, (_, trace) in results.items()}, "side_by_side": compared,
               "carry": None if carry_trace is None else {**CARRY_START, "trace": carry_trace}}
    (folder / "loop.json").write_text(json.dumps(summary, indent=1))
    return figures


def lock_flags(rows, preset):
    """The logic's lock flag after each window's decision, from the model of the logic fed the deck's decisions.

    The lock and its loss depend on the decisions alone, not on the codes,
    so the model of the logic in TRACK from the preset gives the flag that
    the logic in d_cosim holds. The first decision after the launch is
    dropped, as the logic drops it.
    """
    logic = logic_model.Logic(preset, state="track")
    flags = [False]
    for row in rows[1:]:
        logic.update(row["early"], row["overrun"])
        flags.append(logic.locked)
    return flags


def run_supply(environment, point, ring, band):
    """The transistor loop held at lock, with the IP's supply stepped each way: windows to a halt and to lock."""
    folder, vdd = environment["dir"], environment["vdd"]
    link_logic(folder)
    lock, _, _ = probe_lock(environment, band, ring)
    stop = SUPPLY_AT + SUPPLY_RECOVERY + 2 * WINDOW
    decks = {}
    for name, step in SUPPLY_STEPS.items():
        decks[name] = folder / f"loop_supply_{name}.sp"
        decks[name].write_text(loop_deck(f"supply_{name}", lock, band, environment, stop=stop, supply_step=step))
    with concurrent.futures.ThreadPoolExecutor(len(decks)) as pool:
        jobs = {name: pool.submit(run_ngspice, deck, folder / f"loop_supply_{name}.log") for name, deck in decks.items()}
        for job in jobs.values():
            job.result()
    figures, summary = supply_figures(folder, vdd, lock)
    summary.update({"corner": environment["corner"], "band": band})
    (folder / "supply.json").write_text(json.dumps(summary, indent=1))
    return figures


def supply_figures(folder, vdd, lock):
    """Windows to a halt and to a held lock after each supply step, read from the decks' wrdata in folder."""
    figures, summary = {}, {"preset": lock, "step_at": SUPPLY_AT}
    for name, step in SUPPLY_STEPS.items():
        data = measure.read_wrdata(Path(folder) / f"loop_supply_{name}.txt")
        rows = windows.decision_table(data, vdd)
        flags = lock_flags(rows, lock)
        found = windows.disturbance_recovery(rows, SUPPLY_AT, flags)
        log(f"supply {step * 1e3:+.0f} mV at {SUPPLY_AT * 1e9:.0f} ns (window:code decision, o overrun, L locked): " +
            ", ".join(f"{row['window']}:{row['code']}{'e' if row['early'] else 'l'}{'o' if row['overrun'] else ''}"
                      f"{'L' if flag else ''}" for row, flag in zip(rows, flags) if row["restart"] > SUPPLY_AT - 5 * WINDOW))
        for key in ("halted", "lock", "regained"):
            value = found[key]
            figures[f"{name}_{key}_windows"] = found["beyond"] if value is None else value
            figures[f"{name}_{key}_beyond"] = int(value is None)
        figures[f"{name}_overruns"] = found["overruns"]
        summary[name] = {"step_v": step, "rows": rows, "locked": flags, **found}
    return figures, summary


def main():
    parser = argparse.ArgumentParser(description="loop model, and with --loop the transistor loop, at one corner")
    parser.add_argument("--loop", action="store_true", help="go on to the whole transistor loop")
    parser.add_argument("--supply", action="store_true",
                        help="step the supply by -50 and +50 mV at lock in the transistor loop, outside CI")
    parser.add_argument("--stairs", action="store_true",
                        help="stop after the held staircase, with the detector threshold and the flag's margin")
    parser.add_argument("--stand-in-jitter-ps", type=float,
                        help="window jitter to use in place of the estimate, while the estimate is not built")
    args = parser.parse_args()
    began = time.time()
    environment = common.environment_from(os.environ)
    environment["dir"].mkdir(parents=True, exist_ok=True)

    # Tune the ring with the loads of the whole deck, then read its held windows. The loop's runs
    # go ahead of every other bench's in the queue for simulation slots, and the model's next
    common.PRIORITY = 0 if args.loop else 1
    point, ring, bands = tune(environment, args.loop or args.stairs or args.supply)
    if args.supply:
        common.report(run_supply(environment, point, ring, point["band"]))
        print(f"supply_seconds = {time.time() - began:.0f}")
        return
    if args.stairs:
        deck = held_plant(environment, point["band"], ring)
        common.report({"band": point["band"], "lock_code": deck["lock"], **flag_figures(deck)})
        print(f"stairs_seconds = {time.time() - began:.0f}")
        return
    if args.loop:
        common.report(run_loop(environment, point, ring, point["band"]))
        print(f"loop_seconds = {time.time() - began:.0f}")
        return
    with concurrent.futures.ThreadPoolExecutor(4) as pool:
        deck_job = pool.submit(held_plant, environment, point["band"], ring)
        hold_job = pool.submit(hold_windows, environment, point["band"], probe_code(ring, point["band"]))
        jitter_job = pool.submit(window_jitter, environment, point["band"], point["code"], args.stand_in_jitter_ps)
        search_job = pool.submit(start_up_band, environment, point, ring)
        deck, loop_held, jitter = deck_job.result(), hold_job.result(), jitter_job.result()
        search, ring = search_job.result()
    figures = measure_model(environment, point, ring, bands, deck, jitter, search)
    offset = deck_offset(loop_held, deck["probe_held"])
    log(f"the loop deck's held windows end {offset * 1e12:.2f} ps after the probe's at the same code")
    common.report({**figures, "deck_offset_ps": offset * 1e12})
    print(f"model_seconds = {time.time() - began:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, BenchError, OSError) as failure:
        raise SystemExit(f"model: failed: {failure}") from failure
