#!/usr/bin/env python3
"""Divider bench"""

import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.common import (BenchError, bits, environment_from, estimate_periods, failure, includes, logger,  # noqa: E402
                            dac_nodeset, finish, reference_nodeset, simulation_slot)
from model import measure  # noqa: E402

RATIOS = list(range(10, 21))
WINDOW = 20e-9
REFERENCE = 10e-9
FIRST_EDGE = 2e-9
MEASURED_WINDOWS = 4

# rst is released a flop delay after the third reference edge, as the logic releases it. It holds phase
# at a restart, so the first restart edge comes two reference periods after that edge.
RESET_EDGES = 3
RELEASE = FIRST_EDGE + (RESET_EDGES - 1) * REFERENCE + 0.2e-9
FIRST_RESTART = FIRST_EDGE + (RESET_EDGES + 1) * REFERENCE

# The run ends once en has risen at the restart that closes the last window (0.55 ns after it at tt)
TAIL = 2e-9
STOP = FIRST_RESTART + MEASURED_WINDOWS * WINDOW + TAIL

# The divider steps through the ratios in rising order in one run, four windows each. The counter reads
# the ratio bits throughout a window, so they change while the ring is halted, this long before a
# restart edge. The window before it has at most 19 cycles, so it has halted by then at every corner.
SWITCH_LEAD = 1e-9
EDGE = 100e-12

# Start-up cases run side by side, at most this many at once
PARALLEL = 3

# 50 steps a cycle at 1 GHz; a 10 ps step moves the tt figures by under 2 ps
STEP = 20e-12
DAC_CODE = 960
PROBES = ["v(g)", "v(r)", "v(en)"]

# Start-up cases: ratio, the ring's speed (band 0 at DAC_CODE, or this much above M x 50 MHz) and the initial state
STARTUP_CASES = [(20, None, "running"), (20, 1.15, "running"), (10, 1.15, "running"), (20, 1.15, "halted")]
STARTUP_PROBES = PROBES + ["v(rst)", "v(phase)", "v(overrun)", "v(gdiv)", "v(tc)",
                           "v(xprescaler.q1b)", "v(xprescaler.q2b)",
                           *[f"v(xcounter.cb{bit})" for bit in range(4)]]


log = logger("divider")


def level_driver(name, level, vdd):
    """A fixed logic level (0 or 1) through a kit buffer on the bench supply."""
    return [f"v{name}src {name}src 0 {level * vdd:.4g}",
            f"x{name}drv {name}src 0 0 vbench vbench {name} sky130_fd_sc_hd__buf_1"]


def ratio_schedule(ratios=RATIOS):
    """(time, ratio) of every ratio change of the divider run, the first at 0."""
    return [(0.0, ratios[0])] + [(FIRST_RESTART + index * MEASURED_WINDOWS * WINDOW - SWITCH_LEAD, ratio)
                                 for index, ratio in enumerate(ratios) if index > 0]


def ratio_drivers(schedule, vdd):
    """Ratio bits from sources that follow the schedule, each through a kit buffer."""
    lines = []
    for bit in range(4, -1, -1):
        levels = [(when, (ratio >> bit) & 1) for when, ratio in schedule]
        points = [f"0 {levels[0][1] * vdd:.4g}"]
        for (_, before), (when, level) in zip(levels, levels[1:]):
            if level != before:
                points += [f"{when:.6g} {before * vdd:.4g}", f"{when + EDGE:.6g} {level * vdd:.4g}"]
        source = f"pwl({' '.join(points)})" if len(points) > 1 else f"{levels[0][1] * vdd:.4g}"
        lines += [f"vratio{bit}src ratio{bit}src 0 {source}",
                  f"xratio{bit}drv ratio{bit}src 0 0 vbench vbench ratio{bit} sky130_fd_sc_hd__buf_1"]
    return lines


def adverse_state(vdd, state):
    """Initial conditions that a reset must recover from.

    In both states the prescaler is in the phase that gives M + 1 cycles,
    the phase flop makes the next reference edge a restart and overrun is
    set. Running has en high with the ring running, the restart's armed
    and running latches set and the counter at 5. Halted has the ring halted and armed, as a reset
    without a prescaler preset would leave it, with the counter loaded.
    """
    values = {"xrestart.p": vdd, "xrestart.late": vdd}

    # A flop whose clock is high at the start drives its output from its inner nodes, so they are set too
    def flop(output, stage, level):
        values.update({output: level, f"{stage}.x": level, f"{stage}.y": vdd - level})

    flop("xprescaler.q1b", "xprescaler.xstage1", vdd)
    flop("xprescaler.q2b", "xprescaler.xstage2", 0.0)
    flop("xrestart.phasefall", "xrestart.xphasefall", 0.0)
    if state == "running":
        values.update({"en": vdd, "g": 0.0, "xring.s": vdd, "r": vdd, "xrestart.armed": vdd, "xrestart.running": vdd, "xrestart.tcq": 0.0})
        for bit, level in enumerate((0.0, vdd, 0.0, vdd)):
            flop(f"xcounter.cb{bit}", f"xcounter.xf{bit}", level)
    elif state == "halted":
        values.update({"en": 0.0, "g": vdd, "xring.s": 0.0, "r": vdd, "xrestart.armed": 0.0, "xrestart.running": 0.0, "xrestart.tcq": vdd})
    else:
        raise ValueError(f"no initial state named {state}")
    return [".ic " + " ".join(f"v({node})={value:.4g}" for node, value in values.items())]


def divider_deck(schedule, environment, name, stop, code=DAC_CODE, band=0, initial=(), probes=PROBES):
    """One deck and one run with the ratio bits following the schedule, written to name.txt."""
    vdd = environment["vdd"]
    ratios = " ".join(str(ratio) for _, ratio in schedule)
    lines = [f"* Divider bench, ratio {ratios}",
             *includes(environment),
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
             "* Reset from the start, released after a reference edge",
             f"vrstsrc rstsrc 0 pwl(0 {vdd} {RELEASE:.4g} {vdd} {RELEASE + EDGE:.4g} 0)",
             "xrstdrv rstsrc 0 0 vbench vbench rst sky130_fd_sc_hd__buf_1",
             "",
             "* Logic levels through kit buffers",
             *ratio_drivers(schedule, vdd)]
    for signal in ("freerun", "cal"):
        lines += level_driver(signal, 0, vdd)
    lines += ["", "* Static codes share one kit buffer a level"]
    lines += level_driver("high", 1, vdd) + level_driver("low", 0, vdd)
    dac_pins = " ".join("high" if value else "low" for value in bits(code, 10))
    band_pins = " ".join("high" if value else "low" for value in bits(band, 5))
    ratio_pins = " ".join(f"ratio{bit}" for bit in range(4, -1, -1))
    lines += ["",
              "* Blocks under test",
              "xiref vdd 0 low ibias iref",
              reference_nodeset("xiref"),
              f"xdac vdd 0 low ibias {dac_pins} ictl dac",
              dac_nodeset("xdac", "ibias"),
              f"xring vdd 0 ictl en {band_pins} g r ring",
              "xrestart vdd 0 ref tc freerun cal g r en overrun phase rst reload restart",
              "xprescaler vdd 0 g mc gdiv rst reload prescaler",
              f"xcounter vdd 0 gdiv en reload {ratio_pins} mc tc count rst counter",
              *initial,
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
              "cw_rst rst 0 3f",
              "",
              ".options method=trap klu",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=12",
              f"save {' '.join(probes)}",
              f"tran {STEP:.4g} {stop:.4g} 0 {STEP:.4g}",
              f"wrdata {name}.txt {' '.join(probes)}",
              "quit",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def window_figures(t, g, r, en, ratio, vdd, release=RELEASE, windows=MEASURED_WINDOWS):
    """Cycle counts, retime margins and en delays of the measured windows.

    Windows run from one en rising edge to the next, from the first after
    rst is released. The retime margin is the time from the en falling
    edge of a window to the next r rising edge, and the en delay the time
    from the last r falling edge before that en edge.
    """
    half = vdd / 2
    g_fall = measure.crossings(t, g, half, "fall")
    r_fall = measure.crossings(t, r, half, "fall")
    r_rise = measure.crossings(t, r, half, "rise")
    en_rise = measure.crossings(t, en, half, "rise")
    en_fall = measure.crossings(t, en, half, "fall")

    # take the windows from the release on
    en_rise = en_rise[en_rise > release]
    if len(en_rise) < windows + 1:
        raise ValueError(f"ratio {ratio}: {len(en_rise)} en rising edges after the release, {windows + 1} needed")
    starts = en_rise[:windows + 1]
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


def chain_figures(t, g, r, en, schedule, vdd):
    """(ratio, counts, retime margins, en delays) of each ratio of a run that follows the schedule.

    The first ratio's windows start at the release of rst, and each later
    ratio's at its change. Every window a ratio is measured on must start
    before the next change, with the ring halted at the change, so that no
    window is counted against two ratios.
    """
    en_rise = measure.crossings(t, en, vdd / 2, "rise")
    results = []
    for index, (when, ratio) in enumerate(schedule):
        begin = RELEASE if index == 0 else when
        counts, margins, delays = window_figures(t, g, r, en, ratio, vdd, release=begin)
        if index + 1 < len(schedule):
            change = schedule[index + 1][0]
            starts = int(np.sum((en_rise > begin) & (en_rise < change)))
            if starts != MEASURED_WINDOWS:
                raise ValueError(f"ratio {ratio}: {starts} windows start before the change to "
                                 f"M = {schedule[index + 1][1]}, {MEASURED_WINDOWS} expected")
            if np.interp(change, t, en) > vdd / 2:
                raise ValueError(f"ratio {ratio}: en is high at the change to M = {schedule[index + 1][1]}")
        results.append((ratio, counts, margins, delays))
    return results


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



def reset_rises(t, en, vdd, release=RELEASE):
    """en rising edges while rst is high; a reset that holds en low has none."""
    rises = measure.crossings(t, en, vdd / 2, "rise")
    return int(np.sum(rises < release))


def startup_summary(results, cases=STARTUP_CASES):
    """Start-up figures from (ratio, counts, retime margins, en rises under rst) of every case."""
    if len(results) != len(cases):
        raise ValueError(f"{len(results)} start-up results for {len(cases)} cases")
    errors, rises, retime = 0, 0, []
    for (ratio, counts, margins, reset), (expected, *_) in zip(results, cases):
        if ratio != expected:
            raise ValueError(f"start-up result for M = {ratio} where M = {expected} was run")
        if len(counts) != MEASURED_WINDOWS or len(margins) != MEASURED_WINDOWS:
            raise ValueError(f"ratio {ratio}: {MEASURED_WINDOWS} windows expected")
        errors += int(np.sum(np.asarray(counts) != ratio))
        rises += int(reset)
        retime.append(float(np.min(margins)))
    return {"count_errors": errors, "reset_en_rises": rises, "retime_min_ps": min(retime) * 1e12}


def counter_state(data, when, vdd):
    """Counter value c from its complement flops at a time."""
    value = 0
    for bit in range(4):
        value += int(np.interp(when, data["time"], data[f"v(xcounter.cb{bit})"]) < vdd / 2) << bit
    return value


def startup_points(environment):
    """Ratio, band and code of every start-up case.

    A case with a speed runs in the band whose period at code 512 is
    nearest to a ring that fast, from the ring's period at both ends of
    the bank.
    """
    periods = None
    points = []
    for ratio, speed, state in STARTUP_CASES:
        if speed is None:
            points.append((ratio, 0, DAC_CODE, state))
            continue
        if periods is None:
            periods = estimate_periods(environment)
        target = WINDOW / (ratio * speed)
        band = min(periods, key=lambda candidate: abs(periods[candidate] - target))
        points.append((ratio, band, 512, state))
    return points


def run_deck(folder, name, text):
    """Run one deck in batch mode; False when it fails."""
    deck = folder / f"{name}.cir"
    deck.write_text(text)
    with simulation_slot(), open(folder / f"{name}.log", "w") as logfile:
        code = finish(subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=logfile,
                                       stderr=subprocess.STDOUT), folder, deck.name)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if code != 0 or failure(text):
        log(f"ngspice run {name} failed ({code}), see {name}.log")
        return False
    return True


def run_decks(folder, decks):
    """Run decks side by side, at most PARALLEL ngspice processes at once; False when any fails."""
    with ThreadPoolExecutor(PARALLEL) as pool:
        passed = list(pool.map(lambda deck: run_deck(folder, *deck), decks))
    return all(passed)


def divider_main(environment, began):
    folder = environment["dir"]
    vdd = environment["vdd"]

    # run every ratio in turn
    schedule = ratio_schedule()
    stop = FIRST_RESTART + len(schedule) * MEASURED_WINDOWS * WINDOW + TAIL
    log(f"{environment['corner']}: running ratios {RATIOS[0]} to {RATIOS[-1]} in turn")
    if not run_deck(folder, "divider_ratios", divider_deck(schedule, environment, "divider_ratios", stop)):
        return 1

    # measure every ratio
    try:
        data = measure.read_wrdata(folder / "divider_ratios.txt")
        results = chain_figures(data["time"], data["v(g)"], data["v(r)"], data["v(en)"], schedule, vdd)
        for ratio, counts, margins, delays in results:
            log(f"M = {ratio}: counts {counts.tolist()}, retime {margins.min() * 1e12:.0f} ps, "
                f"en delay {delays.max() * 1e12:.0f} ps")
        figures = summary(results)
    except (KeyError, ValueError) as error:
        log(f"cannot measure: {error}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.1f}" if name.endswith("_ps") else f"{name} = {value}")
    print(f"divider_seconds = {time.time() - began:.0f}")
    return 0


def startup_main(environment, began):
    folder = environment["dir"]
    vdd = environment["vdd"]

    # pick the ring's speed of each case, then run the cases side by side
    try:
        points = startup_points(environment)
    except BenchError as error:
        log(str(error))
        return 1
    decks = []
    for index, (ratio, band, code, state) in enumerate(points):
        log(f"{environment['corner']}: start-up case {index}, M = {ratio}, band {band}, code {code}, {state}")
        name = f"divider_startup{index}"
        decks.append((name, divider_deck([(0.0, ratio)], environment, name, STOP, code, band,
                                         adverse_state(vdd, state), STARTUP_PROBES)))
    if not run_decks(folder, decks):
        return 1

    # count every window from the release
    results = []
    try:
        for index, (ratio, band, code, state) in enumerate(points):
            data = measure.read_wrdata(folder / f"divider_startup{index}.txt")
            t = data["time"]
            counts, margins, _ = window_figures(t, data["v(g)"], data["v(r)"], data["v(en)"], ratio, vdd)
            rises = reset_rises(t, data["v(en)"], vdd)
            levels = {name: float(np.interp(RELEASE, t, data[f"v({name})"]))
                      for name in ("en", "g", "r", "phase", "overrun", "xprescaler.q1b", "xprescaler.q2b")}
            log(f"M = {ratio}, band {band}, code {code}, {state}: counts {counts.tolist()}, "
                f"retime {margins.min() * 1e12:.0f} ps, en rises under rst {rises}")
            log("  at release: " + ", ".join(f"{name} {value:.2f} V" for name, value in levels.items())
                + f", counter at {counter_state(data, RELEASE, vdd)}")
            results.append((ratio, counts, margins, rises))
        figures = startup_summary(results)
    except (KeyError, ValueError) as error:
        log(f"cannot measure: {error}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.1f}" if name.endswith("_ps") else f"{name} = {value}")
    print(f"startup_seconds = {time.time() - began:.0f}")
    return 0


def main():
    parser = argparse.ArgumentParser(description="divider bench")
    parser.add_argument("--startup", action="store_true",
                        help="start from an adverse state under rst and count every window after its release")
    args = parser.parse_args()
    began = time.time()
    try:
        environment = environment_from(os.environ)
    except BenchError as error:
        log(str(error))
        return 2
    environment["dir"].mkdir(parents=True, exist_ok=True)
    if args.startup:
        return startup_main(environment, began)
    return divider_main(environment, began)


if __name__ == "__main__":
    sys.exit(main())
