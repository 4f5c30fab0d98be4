#!/usr/bin/env python3
"""Divider bench"""

import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.common import BenchError, bits, environment_from, failure, includes, logger  # noqa: E402
from model import measure  # noqa: E402

RATIOS = list(range(10, 21))
GROUPS = [[10, 13, 16, 19], [11, 14, 17, 20], [12, 15, 18]]
WINDOW = 20e-9
FIRST_EDGE = 2e-9
SETTLING_WINDOWS = 1
MEASURED_WINDOWS = 4
# A ring running at power-up may overrun the first restart, so the first en rise can come 1.5 windows late
STOP = FIRST_EDGE + (SETTLING_WINDOWS + MEASURED_WINDOWS + 1.6) * WINDOW
# 50 steps a cycle at 1 GHz; a 10 ps step moves the tt figures by under 2 ps
STEP = 20e-12
DAC_CODE = 960
PROBES = ["v(g)", "v(r)", "v(en)"]


log = logger("divider")


def level_driver(name, param, vdd):
    """A logic level from a parameter through a kit buffer on the bench supply."""
    return [f"v{name}src {name}src 0 {{{param}*{vdd}}}",
            f"x{name}drv {name}src 0 0 vbench vbench {name} sky130_fd_sc_hd__buf_1"]


def divider_deck(ratios, environment, tag):
    """One deck that runs each ratio of a group in turn, changing only the ratio bits."""
    vdd = environment["vdd"]
    lines = [f"* Divider bench, ratios {' '.join(map(str, ratios))}",
             *includes(environment),
             "",
             "* Ratio bits, set per run",
             ".param " + " ".join(f"m{bit}={value}" for bit, value in zip(range(4, -1, -1), bits(ratios[0], 5))),
             "",
             "* Supplies; the blocks alone draw from vdd",
             f"vdd vdd 0 {vdd}",
             f"vbench vbench 0 {vdd}",
             "",
             "* Reference with 100 ps edges through a source impedance and a kit driver",
             f"vrefsrc refsrc 0 pulse(0 {vdd} {FIRST_EDGE:.4g} 100p 100p 4.9n 10n)",
             "rsource refsrc refin 50",
             "xrefdrv refin 0 0 vbench vbench ref sky130_fd_sc_hd__clkbuf_4",
             "",
             "* Logic levels through kit buffers"]
    for bit in range(4, -1, -1):
        lines += level_driver(f"ratio{bit}", f"m{bit}", vdd)
    for name in ("freerun", "cal"):
        lines += level_driver(name, "0", vdd)
    lines += ["", "* Static codes share one kit buffer a level"]
    lines += level_driver("high", "1", vdd) + level_driver("low", "0", vdd)
    dac_pins = " ".join("high" if value else "low" for value in bits(DAC_CODE, 10))
    band_pins = " ".join(["low"] * 5)
    ratio_pins = " ".join(f"ratio{bit}" for bit in range(4, -1, -1))
    lines += ["",
              "* Blocks under test",
              "xiref vdd 0 low ibias iref",
              f"xdac vdd 0 low ibias {dac_pins} ictl dac",
              f"xring vdd 0 ictl en {band_pins} g r ring",
              "xrestart vdd 0 ref tc freerun cal g r en overrun phase restart",
              "xprescaler vdd 0 g mc gdiv prescaler",
              f"xcounter vdd 0 gdiv en {ratio_pins} mc tc count counter",
              "",
              "* Next stages: output buffer on g, detector on r and en, logic inputs",
              "cbuffer g 0 5f",
              "cdetector_r r 0 3f",
              "cdetector_en en 0 5f",
              "clogic_overrun overrun 0 2f",
              "clogic_phase phase 0 2f",
              "clogic_count count 0 2f",
              "",
              "* Routing between blocks",
              "cw_g g 0 3f",
              "cw_r r 0 2f",
              "cw_en en 0 2f",
              "cw_ictl ictl 0 5f",
              "cw_tc tc 0 1f",
              "cw_mc mc 0 1f",
              "cw_gdiv gdiv 0 2f",
              "",
              ".options method=trap klu",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=12"]
    for ratio in ratios:
        values = bits(ratio, 5)
        lines += [f"alterparam m{bit}={value}" for bit, value in zip(range(4, -1, -1), values)]
        lines += ["reset",
                  f"save {' '.join(PROBES)}",
                  f"tran {STEP:.4g} {STOP:.4g} 0 {STEP:.4g}",
                  f"wrdata divider_{tag}_{ratio}.txt {' '.join(PROBES)}",
                  "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def window_figures(t, g, r, en, ratio, vdd, settling=SETTLING_WINDOWS, windows=MEASURED_WINDOWS):
    """Cycle counts, retime margins and en delays of the measured windows.

    Windows run from one en rising edge to the next. The first settling
    windows are skipped. The retime margin is the time from the en falling
    edge of a window to the next r rising edge, and the en delay the time
    from the last r falling edge before that en edge.
    """
    half = vdd / 2
    g_fall = measure.crossings(t, g, half, "fall")
    r_fall = measure.crossings(t, r, half, "fall")
    r_rise = measure.crossings(t, r, half, "rise")
    en_rise = measure.crossings(t, en, half, "rise")
    en_fall = measure.crossings(t, en, half, "fall")

    # take the windows after settling
    if len(en_rise) < settling + windows + 1:
        raise ValueError(f"ratio {ratio}: {len(en_rise)} en rising edges, "
                         f"{settling + windows + 1} needed")
    starts = en_rise[settling:settling + windows + 1]
    counts = measure.cycles_per_window(g_fall, starts)

    # time the halt at the end of each window
    retime, delay = [], []
    for begin, end in zip(starts[:-1], starts[1:]):
        falls = en_fall[(en_fall > begin) & (en_fall < end)]
        if len(falls) != 1:
            raise ValueError(f"ratio {ratio}: window at {begin:.4e} s has {len(falls)} en falling edges")
        fall = falls[0]
        after = r_rise[r_rise > fall]
        before = r_fall[r_fall < fall]
        if not len(after) or not len(before):
            raise ValueError(f"ratio {ratio}: en edge at {fall:.4e} s has no r edge around it")
        retime.append(after[0] - fall)
        delay.append(fall - before[-1])
    return counts, np.array(retime), np.array(delay)


def summary(results):
    """Bench figures from (ratio, counts, retime margins, en delays) of every ratio."""
    ratios = sorted(ratio for ratio, *_ in results)
    if ratios != RATIOS:
        raise ValueError(f"results cover ratios {ratios}, not {RATIOS[0]} to {RATIOS[-1]}")
    errors, retime, delay = 0, [], []
    for ratio, counts, margins, delays in results:
        if len(counts) != MEASURED_WINDOWS or len(margins) != MEASURED_WINDOWS or len(delays) != MEASURED_WINDOWS:
            raise ValueError(f"ratio {ratio}: {MEASURED_WINDOWS} windows expected")
        errors += int(np.sum(np.asarray(counts) != ratio))
        retime.append(float(np.min(margins)))
        delay.append(float(np.max(delays)))
    return {"count_errors": errors, "retime_min_ps": min(retime) * 1e12, "en_delay_max_ps": max(delay) * 1e12}



def main():
    began = time.time()
    try:
        environment = environment_from(os.environ)
    except BenchError as error:
        log(str(error))
        return 2
    folder = environment["dir"]
    folder.mkdir(parents=True, exist_ok=True)

    # start the groups in parallel
    runs = []
    for index, group in enumerate(GROUPS):
        tag = f"group{index}"
        deck = folder / f"divider_{tag}.cir"
        deck.write_text(divider_deck(group, environment, tag))
        log(f"{environment['corner']}: running ratios {group}")
        logfile = open(folder / f"divider_{tag}.log", "w")
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=logfile,
                                   stderr=subprocess.STDOUT)
        runs.append((tag, group, process, logfile))

    failed = False
    for tag, group, process, logfile in runs:
        code = process.wait()
        logfile.close()
        text = (folder / f"divider_{tag}.log").read_text(errors="replace")
        if code != 0 or failure(text):
            log(f"ngspice run {tag} failed ({code}), see divider_{tag}.log")
            failed = True
    if failed:
        return 1

    # measure every ratio
    results = []
    try:
        for index, group in enumerate(GROUPS):
            for ratio in group:
                data = measure.read_wrdata(folder / f"divider_group{index}_{ratio}.txt")
                counts, margins, delays = window_figures(
                    data["time"], data["v(g)"], data["v(r)"], data["v(en)"], ratio, environment["vdd"])
                log(f"M = {ratio}: counts {counts.tolist()}, retime {margins.min() * 1e12:.0f} ps, "
                    f"en delay {delays.max() * 1e12:.0f} ps")
                results.append((ratio, counts, margins, delays))
        figures = summary(results)
    except (KeyError, ValueError) as error:
        log(f"cannot measure: {error}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.1f}" if name.endswith("_ps") else f"{name} = {value}")
    print(f"divider_seconds = {time.time() - began:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
