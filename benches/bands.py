#!/usr/bin/env python3
"""Band order bench"""

import math
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.common import (EN_RISE, MEASURED_CYCLES, SHORT_RUN_PERIODS, SKIPPED_EDGES, STEPS_PER_CYCLE,  # noqa: E402
                            BenchError, TooFewEdges, alter_bits, environment_from, logger, printed, report,
                            ring_deck, ring_frequency, ring_stopped, run, run_bench)
from model.tuning import BANDS, MID_CODE  # noqa: E402

# Band 0 has no band below it to take its period from. Its step comes from a
# period shorter than band 0's at ff_cold (0.45 ns) and its run from one
# longer than band 0's at ss_hot (0.77 ns), so it keeps at least 50 steps a
# cycle at every corner.
FIRST_PERIOD = 0.4e-9
FIRST_REACH = 1.0e-9

# Each band's run takes its step from the band below and its length from that
# period times MARGIN, which covers the 1.13 that band_step allows between
# neighbours. A band that still lacks edges runs again, RETRY times as long.
MARGIN = 1.15
RETRY = 3

# ngspice reports a meas that finds too few edges as an error, which the
# deck expects and handles itself
MISSED_EDGE = re.compile(r"Error: measure\s+edge_(first|last)\s+when\(WHEN\)\s*: out of interval")

log = logger("bands")


def band_ratio_min(frequencies):
    """Smallest f(band) / f(band + 1) over the whole bank, and the band where it falls.

    frequencies maps every band to its frequency in Hz. A band that has
    stopped is given as 0 Hz and makes the ratio 0, so the row fails.
    """
    missing = [band for band in range(BANDS) if band not in frequencies]
    if missing:
        raise ValueError(f"no frequency for bands {missing}")
    extra = sorted(set(frequencies) - set(range(BANDS)), key=str)
    if extra:
        raise ValueError(f"frequencies for unknown bands {extra}")

    values = []
    for band in range(BANDS):
        value = frequencies[band]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"band {band} frequency is not a number: {value!r}")
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"band {band} frequency is {value}")
        values.append(float(value))

    # a stopped band fails the row
    stopped = [band for band, value in enumerate(values) if value == 0]
    if stopped:
        return 0.0, stopped[0]

    ratios = [values[band] / values[band + 1] for band in range(BANDS - 1)]
    worst = min(range(BANDS - 1), key=lambda band: ratios[band])
    return ratios[worst], worst


def band_lines(band, vdd):
    """Control lines that run one band at mid code, again longer if it lacks edges, and print its step and stop."""
    level = vdd / 2
    last_rise = SKIPPED_EDGES + MEASURED_CYCLES + 1
    stop = f"{EN_RISE:.4g} + {SHORT_RUN_PERIODS} * reach"
    tran = "tran $&const.run_step $&const.run_stop 0 $&const.run_step"
    meas = ["let edge_first = -1",
            "let edge_last = -1",
            f"meas tran edge_first when v(r)={level:.4g} rise={SKIPPED_EDGES + 1} td={EN_RISE:.4g}",
            f"meas tran edge_last when v(r)={level:.4g} rise={last_rise} td={EN_RISE:.4g}"]
    short = "edge_last < 0 | edge_last > const.run_stop - 3 * const.run_step"
    return [f"* band {band}",
            *alter_bits(MID_CODE, band, vdd),
            f"let run_step = period / {STEPS_PER_CYCLE}",
            f"let run_stop = {stop}",
            tran,
            f"wrdata bands_{band}.txt v(r)",
            *meas,
            f"if {short}",
            f"let const.run_stop = {EN_RISE:.4g} + {RETRY * SHORT_RUN_PERIODS} * const.reach",
            "destroy all",
            tran,
            f"wrdata bands_{band}.txt v(r)",
            *meas,
            "end",
            "if edge_last > 0 & edge_last < const.run_stop - 3 * const.run_step",
            f"let const.period = (edge_last - edge_first) / {MEASURED_CYCLES}",
            f"let const.reach = {MARGIN} * const.period",
            "end",
            "destroy all",
            f'echo "BAND {band}"',
            "print run_step run_stop"]


def band_runs(output):
    """Step and stop of every band's last run, from the lines the deck printed."""
    rows = printed(output, "BAND", ["run_step", "run_stop"])
    found = sorted(rows, key=lambda key: int(key) if key.isdigit() else -1)
    if found != [str(band) for band in range(BANDS)]:
        raise BenchError(f"the deck printed runs for bands {found}, not 0 to {BANDS - 1}")
    runs = {}
    for band in range(BANDS):
        step, stop = rows[str(band)]
        if not 0 < step < stop - EN_RISE:
            raise BenchError(f"band {band} ran with step {step} to {stop}")
        runs[band] = (step, stop)
    return runs


def band_frequency(path, vdd, step, stop):
    """Frequency of one band's run, 0 Hz if its ring has stopped at a DC level.

    Edges in the last three steps are not read, because ngspice shortens the
    final step to land on the stop time.
    """
    try:
        return ring_frequency(path, vdd, until=stop - 3 * step)
    except TooFewEdges:
        level = ring_stopped(path, vdd)
        if level is None:
            raise BenchError(f"{path.name} still swings but lacks edges after {RETRY} times its run") from None
        log(f"{path.stem}: ring stopped, r at {level:.3f} V")
        return 0.0


def main():
    began = time.time()
    environment = environment_from(os.environ)
    environment["dir"].mkdir(parents=True, exist_ok=True)
    vdd = environment["vdd"]

    # Every band at mid code in one run
    body = ["save v(r)", f"let period = {FIRST_PERIOD:.4g}", f"let reach = {FIRST_REACH:.4g}"]
    for band in range(BANDS):
        body += band_lines(band, vdd)
    deck = ring_deck(environment, "Band order bench", body, code=MID_CODE)
    runs = band_runs(run(environment, "bands", deck, ignore=MISSED_EDGE))

    # Frequency of every band
    frequencies = {band: band_frequency(environment["dir"] / f"bands_{band}.txt", vdd, *runs[band])
                   for band in range(BANDS)}
    live = [band for band in range(BANDS) if frequencies[band] > 0]
    if live:
        coarsest = min(1 / frequencies[band] / runs[band][0] for band in live)
        log(f"fewest steps a cycle {coarsest:.1f}")

    # Smallest ratio, read as 0 if a band stopped
    ratio, band = band_ratio_min(frequencies)
    if ratio == 0:
        log(f"band {band} stopped, so the smallest ratio reads 0")
    else:
        log(f"smallest ratio {ratio:.4f}, bands {band} and {band + 1}")
    report({"band_ratio_min": ratio,
            "f_band0_mhz": frequencies[0] / 1e6,
            "f_band31_mhz": frequencies[BANDS - 1] / 1e6,
            "stopped_bands": BANDS - len(live),
            "bands_seconds": round(time.time() - began)})


if __name__ == "__main__":
    run_bench(main, log)
