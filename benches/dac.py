#!/usr/bin/env python3
"""DAC bench"""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.common import (BenchError, currents_and_periods, environment_from, logger,  # noqa: E402
                            report, run_bench, sweep)
from model.tuning import (CARRIES, END_STEPS, FIT_CODES, TARGET, TOP_CODE, gain_fits, pick_1ghz,  # noqa: E402
                          window_move)

# Fine carries of one column slice, bits 1 to 4
FINE_CARRIES = [(513, 514), (515, 516), (519, 520), (527, 528)]

# Bands whose mid-code estimate lies this close to 1 GHz get a gain fit
NEAR = 0.15

log = logger("dac")


def code_steps(currents, pairs, fit):
    """Steps between code pairs, in LSB of the whole span and as window-end moves (s).

    currents maps a code to (ring supply current, ictl), as dc_currents
    gives it. The LSB is the span from code 0 to the top code over its
    codes, and a pair further apart than one code is divided by its
    distance. The move takes the fitted gain at the lower code and keeps
    its sign, so a step that slows the ring shows negative.
    """
    needed = {code for pair in pairs for code in pair} | {0, TOP_CODE}
    missing = sorted(needed - set(currents))
    if missing:
        raise ValueError(f"no current for codes {missing[:5]}")
    lsb = (currents[TOP_CODE][0] - currents[0][0]) / TOP_CODE
    if not lsb > 0:
        raise ValueError("the current does not rise from code 0 to the top code")
    steps, moves = [], []
    for low, high in pairs:
        if high <= low:
            raise ValueError(f"code pair ({low}, {high}) does not rise")
        steps.append((currents[high][0] - currents[low][0]) / lsb / (high - low))
        moves.append(window_move(fit, currents[low][0], currents[high][0]))
    return steps, moves


def main():
    began = time.time()
    environment = environment_from(os.environ)
    environment["dir"].mkdir(parents=True, exist_ok=True)

    # Read the DAC currents and rough periods side by side
    pairs = END_STEPS + CARRIES
    codes = sorted(set(FIT_CODES) | {code for pair in pairs + FINE_CARRIES for code in pair})
    currents, periods = currents_and_periods(environment, codes)
    log(f"read {len(currents)} DC points")

    # Fit the gain of the bands near 1 GHz
    near = [band for band, period in periods.items() if abs(1 / period / TARGET - 1) < NEAR]
    if not near:
        raise BenchError(f"no band lies near {TARGET / 1e6:.0f} MHz")
    points = [(band, code) for band in near for code in FIT_CODES]
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(sweep, environment, points[worker::2], periods, f"dac{worker}", log)
                for worker in range(2)]
        frequencies = {point: value for job in jobs for point, value in job.result().items()}
    fits = gain_fits(currents, frequencies, near)
    band, code = pick_1ghz(frequencies, currents, fits)
    log(f"1 GHz lies in band {band} at code {code}")

    # Convert every carry and end step with that band's gain
    steps, moves = code_steps(currents, pairs, fits[band])
    fine, _ = code_steps(currents, FINE_CARRIES, fits[band])
    worst = min(range(len(pairs)), key=lambda index: steps[index])
    log(f"smallest step {steps[worst]:.3f} LSB at {pairs[worst][0]} to {pairs[worst][1]}")

    report({"carry_step_min_lsb": min(steps),
            "carry_step_max_lsb": max(steps),
            "carry_step_min_ps": min(moves) * 1e12,
            "carry_step_max_ps": max(moves) * 1e12,
            "fine_step_min_lsb": min(fine),
            "fine_step_max_lsb": max(fine),
            "band_1ghz": band,
            "dac_seconds": round(time.time() - began)})


if __name__ == "__main__":
    run_bench(main, log)
