#!/usr/bin/env python3
"""Ring bench"""

import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.common import (BenchError, alter_bits, currents_and_periods, environment_from, logger,  # noqa: E402
                            printed, report, ring_deck, run, run_bench, sweep)
from model import measure  # noqa: E402
from model.tuning import (BANDS, CARRIES, END_STEPS, FIT_CODES, TARGET, TOP_CODE, WINDOW, band_step,  # noqa: E402
                          code_gain, expected_periods, gain_fits, live_bands, overlap, pick_1ghz, step_range)

EN_RISE = 0.5e-9
WORKERS = 3
CHECK_TOLERANCE = 0.1

# The drift run holds band and code from the operating point for 2 us and
# compares its windows from 0.1 us on. Its step is not a whole fraction of the
# period: at 40 steps a cycle the ring locked to the time grid and every
# window read 20000.00 ps (doc/notes/ring-bank-drift.md). It ends two periods
# after the last window it reads.
DRIFT_START = 0.1e-6
DRIFT_STOP = 2.0e-6
DRIFT_STEPS_PER_CYCLE = 36.3
DRIFT_TAIL = 2 / TARGET

log = logger("ring")


def window_check(environment, band, code, cycles):
    """Direct window-end move of one code step, both codes in one tight run.

    Returns, for each code, the time of r's rising edge that ends the
    window and the average supply currents of iref, dac and ring over it.
    The edge is read from the waveform because meas keeps only seven
    digits, 0.01 ps at 20 ns.
    """
    stop = EN_RISE + WINDOW + 2e-9
    span = f"from={EN_RISE:.4g} to={EN_RISE + WINDOW:.4g}"
    body = ["save v(r) i(viref) i(vdac) i(vring)"]
    for step_code in (code, code + 1):
        body += alter_bits(step_code, band, environment["vdd"])
        body += [f"tran 2p {stop:.4g} 0 2p",
                 f"wrdata ring_check_{step_code}.txt v(r)",
                 f"meas tran iiref avg i(viref) {span}",
                 f"meas tran idac avg i(vdac) {span}",
                 f"meas tran iring avg i(vring) {span}",
                 "let current_iref = iiref",
                 "let current_dac = idac",
                 "let current_ring = iring",
                 f'echo "END {step_code}"',
                 "print current_iref current_dac current_ring",
                 "destroy all"]
    output = run(environment, "ring_check",
                 ring_deck(environment, "Ring bench, window-end check", body,
                      options="reltol=1e-6 abstol=1e-13 vntol=1e-7"))
    rows = printed(output, "END", ["current_iref", "current_dac", "current_ring"])
    if sorted(rows) != sorted([str(code), str(code + 1)]):
        raise BenchError(f"window-end check gave results for codes {sorted(rows)}")

    results = []
    for step_code in (code, code + 1):
        data = measure.read_wrdata(environment["dir"] / f"ring_check_{step_code}.txt")
        edges = measure.crossings(data["time"], data["v(r)"], environment["vdd"] / 2, "rise")
        if len(edges) < cycles:
            raise BenchError(f"window-end check at code {step_code} has {len(edges)} r edges, "
                             f"{cycles} needed")
        results.append([edges[cycles - 1]] + rows[str(step_code)])
    return results


def drift(environment, band, code, cycles):
    """Largest less smallest window end of the ring held at band and code, from 0.1 to 2 us after start."""
    step = 1 / TARGET / DRIFT_STEPS_PER_CYCLE
    stop = DRIFT_STOP + DRIFT_TAIL
    body = ["save v(r)", f"tran {step:.5g} {stop:.4g} 0 {step:.5g}", "wrdata ring_drift.txt v(r)"]
    run(environment, "ring_drift", ring_deck(environment, "Ring bench, window-end drift", body, code, band))
    data = measure.read_wrdata(environment["dir"] / "ring_drift.txt")
    edges = measure.crossings(data["time"], data["v(r)"], environment["vdd"] / 2, "rise")
    spread, lengths = measure.window_drift(edges, cycles, DRIFT_START, DRIFT_STOP)
    log(f"drift at band {band} code {code}: windows {lengths.min() * 1e12:.1f} to {lengths.max() * 1e12:.1f} ps "
        f"over {len(lengths)} windows")
    return spread


def main():
    began = time.time()
    environment = environment_from(os.environ)
    environment["dir"].mkdir(parents=True, exist_ok=True)

    # DAC currents and rough periods, side by side
    codes = sorted(set(FIT_CODES) | {code for pair in END_STEPS + CARRIES for code in pair})
    currents, periods = currents_and_periods(environment, codes)

    # Sweep every band at the fit codes
    points = [(band, code) for band in range(BANDS) for code in FIT_CODES]
    shares = [points[worker::WORKERS] for worker in range(WORKERS)]
    guesses = expected_periods(periods, currents, points)
    frequencies = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(sweep, environment, share, periods, worker, log, guesses)
                for worker, share in enumerate(shares)]
        for job in jobs:
            frequencies.update(job.result())
    log(f"swept {len(frequencies)} points")

    # Judge the tuning over the bands whose ring runs at every code
    live = live_bands(frequencies)
    stopped = sorted(point for point, frequency in frequencies.items() if frequency == 0)
    if len(live) < 2:
        raise BenchError(f"the ring runs in {len(live)} bands")
    fits = gain_fits(currents, frequencies, live)
    step_min, step_max = step_range(currents, fits)

    # Tuning curves for the plot
    curves = {"corner": environment["corner"], "codes": FIT_CODES,
              "bands": [{"band": b, "f_mhz": [frequencies[(b, c)] / 1e6 for c in FIT_CODES]}
                        for b in range(BANDS)]}
    (environment["dir"] / "ring_tuning.json").write_text(json.dumps(curves, indent=1))

    report({"f_low_mhz": frequencies[(live[-1], 0)] / 1e6,
            "f_high_mhz": frequencies[(live[0], TOP_CODE)] / 1e6,
            "overlap_pct": overlap(frequencies, live),
            "step_min_ps": step_min * 1e12,
            "step_max_ps": step_max * 1e12,
            "band_step_max": band_step(frequencies, live),
            "stopped_points": len(stopped)})

    # Check the fitted gain against a direct window-end run at 1 GHz, and run
    # the drift at that band and code beside it
    band, code = pick_1ghz(frequencies, currents, fits)
    kvco, ictl = code_gain(fits[band], currents, code)
    cycles = round(TARGET * WINDOW)
    first = min(code, TOP_CODE - 1)
    with ThreadPoolExecutor(max_workers=2) as pool:
        drift_job = pool.submit(drift, environment, band, code, cycles)
        check_job = pool.submit(window_check, environment, band, first, cycles)
        (end_low, iiref, idac, iring), (end_high, *_) = check_job.result()
        direct = end_low - end_high
        log(f"window-end move at band {band} code {code}: direct {direct * 1e12:.3f} ps, "
            f"fitted {kvco * 1e12:.3f} ps")
        if abs(direct - kvco) > CHECK_TOLERANCE * kvco:
            raise BenchError(f"fitted gain {kvco * 1e12:.3f} ps disagrees with the direct "
                             f"{direct * 1e12:.3f} ps")

        # The window end at that band and code must not drift after start-up
        drift_ps = drift_job.result() * 1e12

    vdd = environment["vdd"]
    report({"band_1ghz": band,
            "code_1ghz": code,
            "kvco_ps_per_code": kvco * 1e12,
            "kvco_direct_ps_per_code": direct * 1e12,
            "ictl_v": ictl,
            "ring_power_mw": -iring * vdd * 1e3,
            "dac_power_mw": -idac * vdd * 1e3,
            "iref_power_mw": -iiref * vdd * 1e3,
            "drift_ps": drift_ps,
            "ring_seconds": round(time.time() - began)})


if __name__ == "__main__":
    run_bench(main, log)
