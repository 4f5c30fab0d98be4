#!/usr/bin/env python3
"""TRACK gear study"""

import argparse
import contextlib
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import loop  # noqa: E402
from model.plant import WINDOW, Plant  # noqa: E402

BAND = 3
LIMIT = 30e-12
THRESHOLDS_PS = (-0.5, -2.0, -3.5, -7.4)
OFFSETS_PS = (60.0, 100.0, 400.0)


class HalfStepBack(loop.Logic):
    """The dropped rule, in which the first late decision after a geared step moves up half that step."""

    def _track_step(self, late, changed):
        if late and changed and self.last_step > self.track_step:
            return max(self.last_step // 2, self.track_step)
        return super()._track_step(late, changed)


RULES = {"sum": loop.Logic, "half": HalfStepBack}


@contextlib.contextmanager
def variant(rule="sum", gear_run=loop.GEAR_RUN):
    """Swap the step back and the gear's first run into the model, also for loop.relock."""
    if rule not in RULES:
        raise ValueError(f"unknown rule {rule!r}")
    if not 1 <= gear_run <= loop.LOSS_RUN:
        raise ValueError(f"gear run {gear_run!r} lies outside 1 to {loop.LOSS_RUN}")
    kept = loop.Logic, loop.GEAR_RUN
    loop.Logic, loop.GEAR_RUN = RULES[rule], gear_run
    try:
        yield
    finally:
        loop.Logic, loop.GEAR_RUN = kept


def plant_at(seed, threshold_ps=None):
    """The typical plant, with its threshold set exactly at threshold_ps when given."""
    plant = Plant.typical(seed=seed)
    if threshold_ps is not None:
        plant.offset = -threshold_ps * 1e-12
        plant.trim_step = 0.0
    return plant


def preset(plant, offset_ps, lock):
    """The code offset_ps early (positive) or late of lock, at the window-end step of lock."""
    return lock + int(round(offset_ps * 1e-12 / loop.step_at(plant, BAND, lock)))


def first_within(errors, limit=LIMIT):
    """The first window whose error lies within limit, or None."""
    inside = np.nonzero(np.abs(errors) < limit)[0]
    return int(inside[0]) if len(inside) else None


def settled_from(errors, limit=LIMIT):
    """The first window from which every error lies within limit to the end of the run, or None."""
    beyond = np.nonzero(np.abs(errors) >= limit)[0]
    if not len(beyond):
        return 0
    return int(beyond[-1]) + 1 if beyond[-1] + 1 < len(errors) else None


def track(plant, code, windows, trim=None):
    """Run the logic in TRACK from code; the trace adds each window's step and the logic's decision."""
    trim = plant.trim_centre if trim is None else trim
    logic = loop.Logic(code, state="track")
    trace = {"code": [], "error": [], "overrun": [], "late": [], "step": []}
    for _ in range(windows):
        trace["code"].append(logic.code)
        early, overrun = plant.window(logic.code, BAND, 20, trim)
        logic.update(early, overrun)
        trace["error"].append(plant.error)
        trace["overrun"].append(overrun)
        trace["late"].append(logic.last)
        trace["step"].append(logic.last_step)
    trace["losses"] = logic.losses
    return trace


def start(plant, offset_ps, windows=200):
    """Figures of a TRACK start offset_ps from the lock code."""
    lock = loop.lock_code(plant, BAND)
    trace = track(plant, preset(plant, offset_ps, lock), windows)
    errors = np.array(trace["error"])
    return {"preset": trace["code"][0], "first_within": first_within(errors), "settled_from": settled_from(errors),
            "largest_late_ps": max(float(errors.max()), 0.0) * 1e12, "overruns": int(sum(trace["overrun"])),
            "losses": trace["losses"], "rms_last_100_ps": float(np.sqrt(np.mean(errors[-100:] ** 2))) * 1e12}


def at_lock(plant, windows=2000, skip=200):
    """Restart error and gear use over a run at lock from the lock code, the first skip windows left out."""
    trace = track(plant, loop.lock_code(plant, BAND), windows)
    errors = np.array(trace["error"][skip:])
    late = trace["late"][skip:]
    steps = trace["step"][skip:]
    geared = sum(1 for was_late, step in zip(late, steps) if not was_late and step > 1)
    runs = [len(run) for run in "".join("L" if was_late else "E" for was_late in late).split("L") if run]
    return {"rms_ps": float(np.sqrt(np.mean(errors ** 2))) * 1e12, "worst_ps": float(np.abs(errors).max()) * 1e12,
            "geared": geared, "longest_early_run": max(runs, default=0)}


def relock_up(plant):
    """Time from a write of 20 after a lock at 19 to a lock held 32 windows, s, and the largest error, s."""
    time, trace = loop.relock(plant, BAND, loop.lock_code(plant, BAND, ratio=19), from_ratio=19, to_ratio=20)
    return time, max(trace["error"])


def relock_down(plant):
    time, _ = loop.relock(plant, BAND, loop.lock_code(plant, BAND))
    return time


def spread(values, unit="", digits=0):
    """'a to b unit' over values, or the one value when all agree."""
    low, high = min(values), max(values)
    text = f"{low:.{digits}f}" if low == high else f"{low:.{digits}f} to {high:.{digits}f}"
    return f"{text} {unit}".strip()


def report_starts(seeds, threshold_ps=None):
    where = "centre trim code" if threshold_ps is None else f"threshold {threshold_ps} ps"
    for offset in OFFSETS_PS + (-400.0, 20.0):
        windows = 1000 if offset == 20.0 else 200
        figures = [start(plant_at(seed, threshold_ps), offset, windows) for seed in seeds]
        settled = ", ".join(str(f["settled_from"]) for f in figures)
        first = ", ".join(str(f["first_within"]) for f in figures)
        print(f"{offset:+.0f} ps ({where}, preset {figures[0]['preset']}, {windows} windows): "
              f"first within 30 ps {first}, settled from {settled}, "
              f"largest late error {spread([f['largest_late_ps'] for f in figures], 'ps')}, "
              f"overruns {spread([f['overruns'] for f in figures])}, losses {spread([f['losses'] for f in figures])}, "
              f"rms of the last 100 {spread([f['rms_last_100_ps'] for f in figures], 'ps', 1)}", flush=True)


def report_relocks(seeds, threshold_ps=None):
    where = "centre trim code" if threshold_ps is None else f"threshold {threshold_ps} ps"
    up = [relock_up(plant_at(seed, threshold_ps)) for seed in seeds]
    down = [relock_down(plant_at(seed, threshold_ps)) for seed in seeds]
    print(f"relock 19 to 20 ({where}): {spread([time * 1e6 for time, _ in up], 'us', 2)}, "
          f"largest error {spread([error * 1e9 for _, error in up], 'ns', 2)}", flush=True)
    print(f"relock 20 to 19 ({where}): {spread([time * 1e6 for time in down], 'us', 2)}", flush=True)


def report_lock(seeds):
    for threshold in THRESHOLDS_PS:
        figures = [at_lock(plant_at(seed, threshold)) for seed in seeds]
        geared = ", ".join(str(f["geared"]) for f in figures)
        print(f"lock at {threshold} ps: rms {spread([f['rms_ps'] for f in figures], 'ps', 1)}, "
              f"worst {spread([f['worst_ps'] for f in figures], 'ps')}, geared early steps {geared}, "
              f"longest early run {spread([f['longest_early_run'] for f in figures])}", flush=True)


def report_seeds(seeds):
    settled = [start(plant_at(seed), 400.0)["settled_from"] for seed in seeds]
    print(f"400 ps early, settled from, seeds {seeds[0]} to {seeds[-1]}: {settled}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rule", choices=sorted(RULES), default="sum",
                        help="step back by the sum of the last two steps (built) or by half the last step")
    parser.add_argument("--gear-run", type=int, default=loop.GEAR_RUN, help="longest early run on the track step")
    parser.add_argument("--seeds", type=int, default=5, help="seeds 1 to this")
    parser.add_argument("--many", type=int, default=40, help="seeds 1 to this for the spread of the 400 ps start")
    args = parser.parse_args(argv)
    seeds = list(range(1, args.seeds + 1))

    # Each section prints as it finishes
    print(f"rule {args.rule}, gear from run {args.gear_run + 1}, seeds 1 to {args.seeds}, band {BAND}, "
          f"window {WINDOW * 1e9:.0f} ns", flush=True)
    with variant(args.rule, args.gear_run):
        report_starts(seeds)
        report_relocks(seeds)
        report_relocks(seeds, -2.0)
        report_lock(seeds)
        for threshold in THRESHOLDS_PS[:3]:
            report_starts(seeds, threshold)
        report_seeds(list(range(1, args.many + 1)))


if __name__ == "__main__":
    main()
