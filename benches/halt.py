#!/usr/bin/env python3
"""Halt memory bench"""

import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import common  # noqa: E402
from benches.common import BenchError  # noqa: E402
from model import halt, measure  # noqa: E402

WINDOW = 20e-9
RATIO = 20
TRIM = 16
FIRST_RESTART = 32e-9
REFERENCE_RISE = 2e-9
REFERENCE_PERIOD = 10e-9
EDGE = 100e-12
# The first two windows after rst run short and then long
DROPPED = 2
SETTLE = 3
NORMAL_AFTER = 3
# Below this halt a window counts as near lock in the linear fit
NEAR_LOCK = 130e-12
SETTLED_CYCLE = 5
# Arrivals this close to the clean windows' give the restart-to-en slope
EN_SPAN = 100e-12

# Calibration to a code whose windows come a few ps early
TARGET_HALT = 8e-12
HALT_RANGE = (2e-12, 20e-12)
CALIBRATIONS = 4
CALIBRATION_WINDOWS = 6
FREERUN_OFFSET = 80
# A window from en to arrival ran 80 ps longer than 20 free-running periods at tt (code 309)
WINDOWED_EXCESS = 80e-12

# Delays of the chosen restart edges, one run a list
RUNS = {"long": [0.3e-9, 0.6e-9, 1.0e-9, 1.5e-9, 2.0e-9],
        "short": [0.025e-9, 0.05e-9, 0.1e-9, 0.2e-9]}

# Use a largest step that is no whole fraction of the 1 ns period, because a ring
# with a whole number of steps a cycle can lock to the time grid (doc/notes/ring-bank-drift.md)
STEP = 1e-9 / 50.7

NODES = ["xpll.xring.hg", "xpll.xring.fg", "xpll.xring.hs", "xpll.xring.fs", "xpll.xring.hr", "xpll.xring.fr",
         "xpll.xring.na", "xpll.xring.nb", "xpll.ictl", "xpll.xring.nbias"]
PROBES = ["v(ref)", "v(xpll.en)", "v(xpll.g)", "v(xpll.r)", *[f"v({node})" for node in NODES]]

log = common.logger("halt")


def restart_times(delays, count):
    """Restart edges 0 to count - 1 (s), each moved by the delays given for it and every earlier one."""
    shift = 0.0
    times = []
    for index in range(count):
        shift += delays.get(index, 0.0)
        times.append(FIRST_RESTART + index * WINDOW + shift)
    return np.array(times)


def reference_wave(delays, stop):
    """The reference as a PWL with {vdd} for its high level.

    delays maps a restart index to the delay of that restart edge. The
    reference's own edges from it on move with it, so phase and the restart
    cell see an ordinary edge, only later.
    """
    points = ["0 0"]
    shift = 0.0
    edge = 0
    while True:
        rise = REFERENCE_RISE + edge * REFERENCE_PERIOD
        restart = (rise - FIRST_RESTART) / WINDOW
        if restart >= 0 and abs(restart - round(restart)) < 1e-6:
            shift += delays.get(int(round(restart)), 0.0)
        rise += shift
        if rise > stop:
            break
        fall = rise + REFERENCE_PERIOD / 2
        points += [f"{rise:.6g} 0", f"{rise + EDGE:.6g} {{vdd}}", f"{fall:.6g} {{vdd}}", f"{fall + EDGE:.6g} 0"]
        edge += 1
    return f"pwl({' '.join(points)})"


def run_windows(environment, name, band, code, delays, count):
    """Run the whole deck at a held code and return its windows 0 to count - 1 and their levels at en."""
    restarts = restart_times(delays, count + 1)
    stop = float(restarts[-1]) + 2e-9
    deck = common.whole_deck(environment, f"halt memory, band {band}, code {code}, {name}", band, TRIM, [(0, code)],
                             stop, probes=PROBES, name=name, reference=reference_wave(delays, stop), step=STEP)
    began = time.time()
    data = common.run_whole(environment, name, deck)
    log(f"{name}: simulated {stop * 1e9:.0f} ns in {time.time() - began:.0f} s")
    return read_windows(data, environment["vdd"], restarts)


def read_windows(data, vdd, restarts):
    """Windows of a run, checked against the restart edges that should open them."""
    for probe in ("v(xpll.en)", "v(xpll.g)", "v(xpll.r)"):
        if probe not in data:
            raise BenchError(f"the run lacks {probe}")
    t = data["time"]
    en_rise = measure.crossings(t, data["v(xpll.en)"], vdd / 2, "rise")
    g_fall = measure.crossings(t, data["v(xpll.g)"], vdd / 2, "fall")
    r_rise = measure.crossings(t, data["v(xpll.r)"], vdd / 2, "rise")
    if len(en_rise) != len(restarts):
        raise BenchError(f"en rose {len(en_rise)} times for {len(restarts)} restart edges")
    delay = en_rise - restarts
    if np.any(delay <= 0) or np.any(delay > 1.5e-9):
        raise BenchError(f"en rose {delay.min() * 1e12:.0f} to {delay.max() * 1e12:.0f} ps after its restart edge")
    found = halt.windows(en_rise, g_fall, r_rise, RATIO)
    found["en_delay"] = delay[:-1]

    # Split the first and a settled cycle into the gate and the two stages after it
    g_rise = measure.crossings(t, data["v(xpll.g)"], vdd / 2, "rise")
    r_fall = measure.crossings(t, data["v(xpll.r)"], vdd / 2, "fall")
    for key, cycle in (("first_stages", 1), ("settled_stages", SETTLED_CYCLE)):
        found[key] = halt.stage_delays(found["start"], g_fall, r_fall, g_rise, r_rise, cycle)
    found["levels"] = {node: np.interp(found["en"], t, data[f"v({node})"]) for node in NODES if f"v({node})" in data}
    return found


def freerun_period(environment, band, code, guess):
    """The whole deck's free-running period at code, from g falls."""
    return 1 / common.freerun_frequency(environment, band, code, 1 / guess, TRIM, f"halt_freerun_{code}", step=STEP)


def first_guess(environment, band, code):
    """A code for windows TARGET_HALT early, and the window's move a code (s), from two free-running runs."""
    other = code - FREERUN_OFFSET if code >= FREERUN_OFFSET else code + FREERUN_OFFSET
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {value: pool.submit(freerun_period, environment, band, value, WINDOW / RATIO) for value in (code, other)}
        periods = {value: job.result() for value, job in jobs.items()}
    for value, period in periods.items():
        log(f"code {value}: free-running period {period * 1e12:.2f} ps in the whole deck")
    step = RATIO * (periods[other] - periods[code]) / (code - other)
    if not step > 0:
        raise BenchError(f"the window does not shorten with code ({step * 1e12:.2f} ps a code)")
    guess = code + (RATIO * periods[code] + WINDOWED_EXCESS - WINDOW + TARGET_HALT) / step
    return int(np.clip(round(guess), 0, 1023)), step


def calibrate(environment, band, code, step):
    """A held code whose settled windows halt within HALT_RANGE, by whole-deck runs."""
    early = {}
    for attempt in range(CALIBRATIONS):
        found = run_windows(environment, f"halt_calibrate{attempt}", band, code, {}, CALIBRATION_WINDOWS)
        settled = found["halt"][CALIBRATION_WINDOWS - 2:]
        log(f"calibration {attempt}: code {code}, halts " + ", ".join(f"{h * 1e12:.1f}" for h in found["halt"][1:])
            + " ps")
        if np.all((settled >= HALT_RANGE[0]) & (settled <= HALT_RANGE[1])):
            return code

        # Take the step from two early runs once there are two
        if settled[-1] > 0:
            early[code] = settled[-1]
        if len(early) > 1:
            (low, low_halt), (high, high_halt) = sorted(early.items())[:2]
            step = max((high_halt - low_halt) / (high - low), step / 4)

        # Move by the halt's distance from the target; a late ring overshoots to early, which is safe
        move = (TARGET_HALT - settled[-1]) / step
        code = int(np.clip(code + (np.sign(move) * max(1, round(abs(move)))), 0, 1023))
    raise BenchError(f"no code within {CALIBRATIONS} runs put the windows {HALT_RANGE[0] * 1e12:.0f} to "
                     f"{HALT_RANGE[1] * 1e12:.0f} ps early")


def plan(delays):
    """Restart indices of the delayed edges and the number of windows read, for a list of delays."""
    first = DROPPED + SETTLE
    marked = [first + index * (NORMAL_AFTER + 1) for index in range(len(delays))]
    return dict(zip(marked, delays)), marked[-1] + NORMAL_AFTER + 1


def kinds(count, delays):
    """The kind of each window read: delayed, after (the next), before (the next edge is delayed) or clean."""
    result = {}
    for index in range(DROPPED, count):
        if index in delays:
            result[index] = "delayed"
        elif index - 1 in delays:
            result[index] = "after"
        elif index + 1 in delays:
            result[index] = "before"
        else:
            result[index] = "clean"
    return result


def table(found, delays):
    """One row a read window, in ps and V.

    arrival is the previous window's r arrival less this window's restart
    edge, and en_delay the restart edge to en rise.
    """
    rows = []
    for index, kind in kinds(len(found["start"]), delays).items():
        rows.append({"window": index, "kind": kind, "delay_ps": delays.get(index, 0.0) * 1e12,
                     "halt_ps": found["halt"][index] * 1e12, "en_delay_ps": found["en_delay"][index] * 1e12,
                     "arrival_ps": (found["en_delay"][index] - found["halt"][index]) * 1e12,
                     "start_delay_ps": found["start_delay"][index] * 1e12, "length_ps": found["length"][index] * 1e12,
                     "total_ps": found["total"][index] * 1e12, "first_period_ps": found["periods"][index][0] * 1e12,
                     "first_stages_ps": (found["first_stages"][index] * 1e12).tolist(),
                     "settled_stages_ps": (found["settled_stages"][index] * 1e12).tolist(),
                     "levels": {node: float(found["levels"][node][index]) for node in found["levels"]}})
    return rows


def fit_points(runs):
    """Halt, length, total and start delay of every delayed and every clean window, a row each.

    A late window has no halt and is left out.
    """
    points = []
    for found, delays in runs:
        for index, kind in kinds(len(found["start"]), delays).items():
            if kind in ("delayed", "clean") and found["halt"][index] >= 0:
                points.append((found["halt"][index], found["length"][index], found["total"][index],
                               found["start_delay"][index]))
    if not points:
        raise BenchError("no delayed or clean window halted")
    return np.array(points)


def main():
    began = time.time()
    parser = argparse.ArgumentParser(description="window length against the halt before it, at one corner")
    parser.add_argument("--reread", type=Path, metavar="FOLDER",
                        help="analyse the delay runs of a finished bench run in FOLDER again, without simulating")
    parser.add_argument("--vdd", type=float, help="the supply of the run read again")
    args = parser.parse_args()
    plans = {name: plan(delays) for name, delays in RUNS.items()}

    # Read a finished run's waveforms again
    if args.reread:
        if args.vdd is None:
            raise BenchError("--reread needs --vdd")
        try:
            before = json.loads((args.reread / "halt.json").read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise BenchError(f"cannot read the run's halt.json: {error}") from None
        results = {name: read_windows(measure.read_wrdata(args.reread / f"halt_{name}.txt"), args.vdd,
                                      restart_times(delays, count + 1))
                   for name, (delays, count) in plans.items()}
        summary, figures = analyse(results, plans)
        summary.update({key: before[key] for key in ("corner", "band", "code", "step_ps")})
        (args.reread / "halt_reread.json").write_text(json.dumps(summary, indent=1))
        common.report({key: before[key] for key in ("band", "code", "step_ps")} | figures)
        return

    environment = common.environment_from(os.environ)
    environment["dir"].mkdir(parents=True, exist_ok=True)
    corner = environment["corner"]

    # Band and code for 1 GHz, then a held code a few ps early in the whole deck
    point = common.operating_point(environment, target_hz=RATIO / WINDOW)
    band = point["band"]
    log(f"{corner}: ring deck gives band {band}, code {point['code']} for 1 GHz, {point['step_ps']:.2f} ps a code")
    guess, step = first_guess(environment, band, point["code"])
    log(f"free-running guess: code {guess}, {step * 1e12:.2f} ps a code")
    code = calibrate(environment, band, guess, step)
    log(f"held code {code}")

    # Both delay runs side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(run_windows, environment, f"halt_{name}", band, code, delays, count)
                for name, (delays, count) in plans.items()}
        results = {name: job.result() for name, job in jobs.items()}

    summary, figures = analyse(results, plans)
    summary.update({"corner": corner, "band": band, "code": code, "step_ps": step * 1e12})
    figures = {"band": band, "code": code, "step_ps": step * 1e12, **figures, "halt_seconds": round(time.time() - began)}
    (environment["dir"] / "halt.json").write_text(json.dumps(summary, indent=1))
    common.report(figures)


def analyse(results, plans):
    """Tables, cycle periods and fits of the delay runs, and the figures printed from them."""

    # Tables, and each delayed window against the clean windows of its run that halted
    summary = {"runs": {}}
    changes = []
    profiles = []
    late_first = []
    for name, found in results.items():
        delays = plans[name][0]
        rows = table(found, delays)
        for row in rows:
            log(f"{name} window {row['window']} ({row['kind']}): delay {row['delay_ps']:.0f}, halt "
                f"{row['halt_ps']:.1f}, en delay {row['en_delay_ps']:.1f}, start {row['start_delay_ps']:.1f}, "
                f"length {row['length_ps']:.1f}, total {row['total_ps']:.1f}, first period "
                f"{row['first_period_ps']:.1f} ps")
        marked = sorted(delays)
        clean = [index for index, kind in kinds(len(found["start"]), delays).items() if kind == "clean"]
        halted = [index for index in clean if found["halt"][index] >= 0]
        if not halted:
            raise BenchError(f"no clean window of the {name} run halted")
        near = {key: halt.against_reference(found[key], marked, halted)
                for key in ("length", "total", "start_delay")}
        near["first_period"] = halt.against_reference(found["periods"][:, 0], marked, halted)
        for position, index in enumerate(marked):
            change = {"run": name, "window": index, "delay_ps": delays[index] * 1e12,
                      "halt_ps": found["halt"][index] * 1e12}
            for key, values in near.items():
                change[f"{key}_ps"] = values[position][1] * 1e12
                change[f"{key}_next_ps"] = values[position][2] * 1e12
            changes.append(change)
            log(f"{name}: halt {change['halt_ps']:.0f} ps moves the length by {change['length_ps']:+.2f} ps "
                f"(next {change['length_next_ps']:+.2f}), en to arrival by {change['total_ps']:+.2f} ps "
                f"(next {change['total_next_ps']:+.2f}), against clean windows {halted}; first cycle "
                + ", ".join(f"{part * 1e12:.1f}" for part in found["first_stages"][index]) + " ps")

        # Cycle periods of the clean windows that halted, and the first period of those that came late
        profiles += [found["periods"][index] for index in halted]
        late_first += [found["periods"][index][0] for index in clean if index not in halted]
        summary["runs"][name] = {"delays_ps": {str(k): v * 1e12 for k, v in delays.items()}, "windows": rows,
                                 "clean_windows": clean, "halted_windows": halted,
                                 "delayed_periods_ps": {str(index): (found["periods"][index] * 1e12).tolist()
                                                        for index in marked}}
    summary["changes"] = changes
    mean, spread = halt.cycle_profile(profiles)
    summary["clean_periods_ps"] = (mean * 1e12).tolist()
    summary["clean_spread_ps"] = (spread * 1e12).tolist()
    summary["late_first_periods_ps"] = [value * 1e12 for value in late_first]
    for key in ("first_stages", "settled_stages"):
        parts = np.mean([results[name][key][index] for name in results
                         for index in summary["runs"][name]["halted_windows"]], axis=0)
        summary[f"clean_{key}_ps"] = (parts * 1e12).tolist()
        log(f"{key.replace('_', ' ')} of the clean windows that halted (g fall to r fall, r fall to g rise, "
            "g rise to r rise, r rise to g fall): " + ", ".join(f"{part * 1e12:.1f}" for part in parts) + " ps")
    log(f"cycle periods over {len(profiles)} clean windows that halted (ps): "
        + ", ".join(f"{p * 1e12:.2f}" for p in mean))
    if late_first:
        log(f"first periods of {len(late_first)} clean windows that came late (ps): "
            + ", ".join(f"{p * 1e12:.1f}" for p in late_first))

    # Fit length, en to arrival and start delay against the halt
    points = fit_points([(results[name], plans[name][0]) for name in results])
    clean_halts = [results[name]["halt"][index] for name in results for index in summary["runs"][name]["halted_windows"]]
    clean_delays = [results[name]["en_delay"][index] for name in results
                    for index in summary["runs"][name]["halted_windows"]]
    figures = {"clean_halt_ps": float(np.median(clean_halts) * 1e12),
               "clean_en_delay_ps": float(np.median(clean_delays) * 1e12),
               "least_en_delay_ps": float(min(np.min(found["en_delay"][DROPPED:]) for found in results.values()) * 1e12),
               "first_period_excess_ps": float((mean[0] - np.mean(mean[1:-1])) * 1e12)}
    summary["fits"] = {}
    near_lock = points[:, 0] <= NEAR_LOCK
    start = halt.saturating_fit(points[:, 0], points[:, 3])
    summary["fits"]["start_delay"] = {key: value * 1e12 if key != "resolved" else value for key, value in start.items()}
    log(f"start delay: {start['base'] * 1e12:.1f} ps {start['amplitude'] * 1e12:+.1f} ps at tau "
        f"{start['tau'] * 1e12:.0f} ps (rms {start['rms'] * 1e12:.2f} ps{'' if start['resolved'] else ', not bounded'})")
    figures.update({"start_delay_change_ps": start["amplitude"] * 1e12, "start_delay_tau_ps": start["tau"] * 1e12})
    for column, key in ((1, "length"), (2, "total")):
        both = halt.rise_and_fall_fit(points[:, 0], points[:, column])
        base, slope, rms = halt.linear_fit(points[near_lock, 0], points[near_lock, column])
        summary["fits"][key] = {**{name: value * 1e12 if name != "resolved" else value for name, value in both.items()},
                                "near_lock_slope_ps_per_ns": slope * 1e3, "near_lock_rms_ps": rms * 1e12}
        log(f"{key}: {both['base'] * 1e12:.1f} ps {both['rise'] * 1e12:+.1f} ps at {both['fast'] * 1e12:.0f} ps, "
            f"{-both['fall'] * 1e12:+.1f} ps at {both['slow'] * 1e12:.0f} ps (rms {both['rms'] * 1e12:.2f} ps"
            f"{'' if both['resolved'] else ', not bounded'}); {slope * 1e3:+.1f} ps a ns below "
            f"{NEAR_LOCK * 1e12:.0f} ps (rms {rms * 1e12:.2f} ps)")
        figures.update({f"{key}_rise_ps": both["rise"] * 1e12, f"{key}_fast_ps": both["fast"] * 1e12,
                        f"{key}_fall_ps": both["fall"] * 1e12, f"{key}_slow_ps": both["slow"] * 1e12,
                        f"{key}_fit_rms_ps": both["rms"] * 1e12, f"{key}_near_lock_ps_per_ns": slope * 1e3})

    # Windows after a long one, against the others at their own halt
    order = np.argsort(points[:, 0])
    misses = []
    for name, found in results.items():
        for index, kind in kinds(len(found["start"]), plans[name][0]).items():
            if kind == "after" and found["halt"][index] >= 0:
                misses.append([found[key][index] - np.interp(found["halt"][index], points[order, 0], points[order, column])
                               for key, column in (("length", 1), ("total", 2))])
    if misses:
        worst = np.max(np.abs(misses), axis=0)
        log(f"{len(misses)} windows after a long one lie within {worst[0] * 1e12:.2f} ps in length and "
            f"{worst[1] * 1e12:.2f} ps from en to arrival of the others at their own halt")
        figures.update({"after_length_miss_ps": worst[0] * 1e12, "after_total_miss_ps": worst[1] * 1e12})

    # Restart to en against the ring's arrival, near the clean windows' arrival
    arrivals = np.array([(found["en_delay"][index] - found["halt"][index], found["en_delay"][index])
                         for name, found in results.items() for index in kinds(len(found["start"]), plans[name][0])])
    centre = np.mean([results[name]["en_delay"][index] - results[name]["halt"][index] for name in results
                      for index in summary["runs"][name]["halted_windows"]])
    close = np.abs(arrivals[:, 0] - centre) <= EN_SPAN
    slope = float(np.polyfit(arrivals[close, 0], arrivals[close, 1], 1)[0])
    log(f"restart to en moves {slope:+.3f} ps a ps of arrival over {close.sum()} windows within "
        f"{EN_SPAN * 1e12:.0f} ps of the clean arrival")
    figures["en_delay_per_arrival"] = slope
    return summary, figures


if __name__ == "__main__":
    common.run_bench(main, log)
