#!/usr/bin/env python3
"""Detector bench"""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.common import (LOAD_G, TARGET, BenchError, bits, environment_from, includes, logger,  # noqa: E402
                            operating_point, printed, report, run, run_bench)
from model import measure  # noqa: E402
from model.tuning import code_for, frequency_at  # noqa: E402

CODES = 32
MID_TRIM = 16

# Trim codes searched by each of the three ngspice runs, in the order walked
MIDDLE_UP = [17, 18, 19, 20]
MIDDLE_DOWN = [15, 14, 13, 12, 11]
LOWER_WALK = list(range(0, 11))
UPPER_WALK = list(range(31, 20, -1))
TARGET_WAIT = -5e-12
PERIOD_TOLERANCE = 0.05
RING_START = 0.9e-9
EARLY_PRE = 0.5e-9
CAPTURE_STOP = 9e-9
STEP = 2e-12
EN_EDGE = 62.5e-12
PRE_WIDTH = 1.4e-9
LOW_MIN = 0.4e-9
OFFSET_REACH = 200e-12
DECIDE_AFTER = 0.8e-9
VALID_AFTER = 2e-9
HOLD_WIDTH = 2.6e-9
HOLD_AFTER = 1.0e-9
RESOLUTION = 0.5e-12
REPLAY_TOLERANCE = 2e-3
WIDEN = 20e-12
WALK_NEAR = 1.5e-12
WALK_FAR = 5e-12
STEP_GUESS = 3e-12
FIRST_REACH = 12e-12
MID_GUESS = -7e-12
WIDEN_LIMIT = 8
DECISION_MARGIN = 40e-12
CAL_STOP = EARLY_PRE + VALID_AFTER
LEVEL_MARGIN = 0.1

# Restart flop input and routing on r, beside the detector itself
LOAD_R = "2f"
WIRE_R = "2f"

# en driver of the restart cell
# refb's ramp gives 80 ps from 10 to 90 %, near the restart inverter's 77 ps at tt. tcq clears
# after en has risen, as the request clears the retime flop, and refb rises again 0.2 ns after
# the precondition edge and 1 ns after the test edge. holdb must then be high before tcq drops en,
# and the hold gate's series pfets take up to 1.2 ns (ss_hot) to raise it, so the precondition
# pulse lasts at least 1.4 ns.
REFB_EDGE = 100e-12
TCQ_EDGE = 50e-12
TCQ_CLEAR = 150e-12
PRE_LOW = 200e-12
TEST_LOW = 1.0e-9

# en's low time before the test edge at the pin. The counter's terminal count drops en 344 to 366 ps
# before the restart raises it at lock in held whole-deck windows at ss_hot, and the detector
# precharges only while en is low. tcq rises early by the driver's fall delay (parameter lag).
EN_LOW = 350e-12
HOLD_LEVEL = 0.8
LEAD_LIMIT = EARLY_PRE - REFB_EDGE
PLACEMENT_LIMIT = 5e-12
DRIVER_RUNS = 3
RISE_LIMIT = 200e-12

# Routing on en (3 fF in the restart cell, 2 fF at the top level), start and g
WIRE_EN = "5f"
WIRE_START = "1f"
WIRE_G = "3f"


log = logger("detector")


def ring_deck(environment, title, body, code):
    """Ring, DAC and iref at code, relaunched by an en edge, with the detector on r."""
    vdd = environment["vdd"]
    dac_levels = " ".join(f"dac{bit}" for bit in range(9, -1, -1))
    band_levels = " ".join(f"band{bit}" for bit in range(4, -1, -1))
    trim_levels = " ".join(f"trim{bit}" for bit in range(4, -1, -1))
    lines = [f"* {title}",
             *includes(environment),
             "",
             ".param " + " ".join(f"b{bit}=0" for bit in range(4, -1, -1)),
             f"vdd vdd 0 {vdd}",
             f"vbench vbench 0 {vdd}",
             "",
             "* Relaunch through a kit driver",
             f"vlaunch launch 0 pwl(0 0 {RING_START:.4g} 0 {RING_START + EN_EDGE:.4g} {vdd})",
             "rlaunch launch launchin 100",
             "xlaunch launchin 0 0 vbench vbench ringen sky130_fd_sc_hd__buf_2",
             "",
             "* Static levels"]
    for bit, value in zip(range(9, -1, -1), bits(code, 10)):
        lines.append(f"vdac{bit} dac{bit} 0 {value * vdd}")
    for bit in range(4, -1, -1):
        lines.append(f"vband{bit} band{bit} 0 {{b{bit}*{vdd}}}")
    for bit, value in zip(range(4, -1, -1), bits(MID_TRIM, 5)):
        lines.append(f"vtrim{bit} trim{bit} 0 {value * vdd}")
    lines += ["venb enb 0 0",
              "vcal cal 0 0",
              "vdeten deten 0 0",
              "",
              "* Blocks",
              "xiref vdd 0 enb ibias iref",
              f"xdac vdd 0 enb ibias {dac_levels} ictl dac",
              f"xring vdd 0 ictl ringen {band_levels} g r ring",
              f"xdetector vdd 0 r deten cal {trim_levels} early detector",
              f"cload_r r 0 {LOAD_R}",
              f"cwire_r r 0 {WIRE_R}",
              f"cload_g g 0 {LOAD_G}",
              f"cwire_g g 0 {WIRE_G}",
              "",
              ".options method=trap klu",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=12"]
    lines += body
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def set_band(band):
    return [f"alterparam b{bit} = {value}" for bit, value in zip(range(4, -1, -1), bits(band, 5))]


def trial_period(time, voltage, vdd):
    """Period of r from its second to its third rise after the relaunch, or None before the third."""
    rises = measure.crossings(time, voltage, vdd / 2, "rise")
    rises = rises[rises > RING_START]
    if len(rises) < 3:
        return None
    return float(rises[2] - rises[1])


def check_capture(period, band, code):
    """The captured r period, which must lie near the loop's period, as the ring deck's band and code give.

    A band set by alterparam takes effect only after reset, and a capture
    without it ran in band 0 while the bench reported the chosen band.
    """
    if period is None:
        raise BenchError("the capture holds fewer than three r rises")
    if abs(period * TARGET - 1) > PERIOD_TOLERANCE:
        raise BenchError(f"the captured r period {period * 1e9:.3f} ns lies more than {PERIOD_TOLERANCE:.0%} from "
                         f"{1e9 / TARGET:.3f} ns, so band {band} at code {code} was not set")
    return period


def aimed_code(fit, currents, code, period):
    """The code at which the ring runs at TARGET in this deck, from its period here at code.

    The ring deck's fit gives the frequency at each code, and this deck's
    loads are taken to scale it by the same factor at every code nearby.
    """
    return code_for(fit, currents, TARGET * frequency_at(fit, currents, code) * period)


def capture_at(environment, band, code):
    """ngspice output, r waveform and r period of the ring relaunched in band at code."""
    vdd = environment["vdd"]
    body = set_band(band) + ["reset", f"tran {STEP:.4g} {CAPTURE_STOP:.4g} 0 {STEP:.4g}", "wrdata capture.txt v(r)",
                             f"meas tran level avg v(ictl) from={RING_START:.4g} to={CAPTURE_STOP:.4g}",
                             'echo "ictl_mean $&level"']
    output = run(environment, f"detector_capture_{code}",
                 ring_deck(environment, "Detector bench, ring edge capture", body, code))
    data = measure.read_wrdata(environment["dir"] / "capture.txt")
    if "time" not in data or "v(r)" not in data:
        raise BenchError("capture.txt lacks time or v(r)")
    return output, data, check_capture(trial_period(data["time"], data["v(r)"], vdd), band, code)


def plan(time, voltage, vdd):
    """Precondition and test times from the captured r edges.

    The early precondition comes while the halted ring holds r high, the late
    one in the middle of the first low phase, so both are far from any edge.
    """
    rises = measure.crossings(time, voltage, vdd / 2, "rise")
    falls = measure.crossings(time, voltage, vdd / 2, "fall")
    falls = falls[falls > RING_START]
    rises = rises[rises > RING_START]
    if len(falls) < 2 or len(rises) < 2:
        raise BenchError(f"the ring gave {len(rises)} rising and {len(falls)} falling r edges")
    if voltage[time < RING_START].min() < 0.9 * vdd:
        raise BenchError("r is not high while the ring is halted")
    early = EARLY_PRE
    late = (falls[0] + rises[0]) / 2
    release = max(early, late) + PRE_WIDTH + EN_EDGE
    candidates = rises[rises - OFFSET_REACH - EN_EDGE > release + LOW_MIN]
    if not len(candidates):
        raise BenchError("no r edge late enough for the test edge")
    test = float(candidates[0])
    if test + HOLD_AFTER + HOLD_WIDTH + EN_EDGE > time[-1]:
        raise BenchError("the capture ends before the hold check")
    return {"early": early, "late": late, "release": release, "test": test, "replay": "replay.spice"}


def late_only(timeline, start, lead):
    """The timeline of decks that precondition late alone, with time 0 moved to start.

    Before its first corner the replay holds r at the halted level, so the
    detector sits at its operating point until then and these decks begin there.
    refb leads en by lead, and it must not move before start either.
    """
    if timeline["late"] - lead - REFB_EDGE / 2 < start:
        raise BenchError(f"r leaves its halted level at {start * 1e9:.3f} ns, after the en driver starts "
                         f"the late precondition")
    return {"early": None, "late": timeline["late"] - start, "release": timeline["release"] - start,
            "test": timeline["test"] - start, "replay": "replay_late.spice"}


def simplify(time, voltage, tolerance):
    """Indices of a PWL that follows the samples to within tolerance.

    Every PWL corner is a breakpoint for ngspice, so the raw samples would
    force a step at each of them.
    """
    keep = [0]
    start = 0
    while start < len(time) - 1:
        end = start + 1
        while end + 1 < len(time):
            span = slice(start, end + 2)
            line = np.interp(time[span], [time[start], time[end + 1]], [voltage[start], voltage[end + 1]])
            if np.max(np.abs(line - voltage[span])) > tolerance:
                break
            end += 1
        keep.append(end)
        start = end
    return keep


def replay_source(times, levels, start=0.0):
    """PWL corners from start on as a source at the detector pin, one point a line, time 0 at start."""
    points = [f"+ {when - start:.6e} {level:.6f}" for when, level in zip(times, levels) if when >= start]
    return "vr r 0 pwl(\n" + "\n".join(points) + "\n+ )"


def driver_sources(vdd, pulses):
    """refb and tcq sources that raise en at each (on, width, low) pulse's on time and drop it width later.

    on, and width where it is a string, are expressions in the deck's
    parameters, and on marks en's 50 % point at the detector pin once
    parameter lead holds the driver's delay. refb stays low for low after
    on, and holdb must be high again before tcq rises.
    """
    half = REFB_EDGE / 2
    refb = [f"0 {vdd}"]
    tcq = [f"0 {vdd}"]
    for on, width, low in pulses:
        span = width if isinstance(width, str) else f"{width:.4e}"
        refb += [f"{{{on}-lead-{half:.4e}}} {vdd}", f"{{{on}-lead+{half:.4e}}} 0",
                 f"{{{on}+{low - half:.4e}}} 0", f"{{{on}+{low + half:.4e}}} {vdd}"]
        tcq += [f"{{{on}+{TCQ_CLEAR - TCQ_EDGE / 2:.4e}}} {vdd}", f"{{{on}+{TCQ_CLEAR + TCQ_EDGE / 2:.4e}}} 0",
                f"{{{on}+{span}-{TCQ_EDGE / 2:.4e}}} 0", f"{{{on}+{span}+{TCQ_EDGE / 2:.4e}}} {vdd}"]
    return [f"vrefb refb 0 pwl({' '.join(refb)})", f"vtcq tcq 0 pwl({' '.join(tcq)})"]


def replay_deck(environment, timeline, drive, title, body, armed=False):
    """The detector with r replayed and en from the restart cell's driver into its loop load.

    Parameter offset places the test en edge so that r leads en by offset at
    the pins; pre chooses the early (1) or late (0) precondition, where the
    timeline has both. drive gives the ring's band and ictl level and the
    driver's delay from refb to en (lead). With armed, r is held high as the
    halted ring holds it in cal mode.
    """
    vdd = environment["vdd"]
    if timeline["early"] is None:
        pre = f"{timeline['late']:.6e}"
    else:
        pre = f"({timeline['early']:.6e}*pre+{timeline['late']:.6e}*(1-pre))"
    test = f"({timeline['test']:.6e}-offset)"
    trim_levels = " ".join(f"trim{bit}" for bit in range(4, -1, -1))
    band_levels = " ".join(f"band{bit}" for bit in range(4, -1, -1))
    lines = [f"* {title}",
             *includes(environment, kit_cells=False),
             f"vr r 0 {vdd}" if armed else f'.include "{environment["dir"] / timeline["replay"]}"',
             "",
             ".param offset=0 pre=0 calmode=0 " + " ".join(f"t{bit}=0" for bit in range(4, -1, -1))
             + f" lead={drive['lead']:.6e} lag={drive['lag']:.6e}",
             f"vdd vdd 0 {vdd}",
             "",
             "* Precondition pulse, then the test edge, through start, hold and the en driver",
             *driver_sources(vdd, [(pre, f"({test}-{EN_LOW:.4e}-lag-{pre})", PRE_LOW),
                                   (test, HOLD_WIDTH, TEST_LOW)]),
             "xstart refb 0 start vdd 0 restart_start",
             "xstartb start startb vdd 0 restart_inv",
             f"cwire_start start 0 {WIRE_START}",
             "xhold start 0 0 holdb vdd 0 restart_hold",
             "xdrive tcq holdb en vdd 0 restart_drive",
             "",
             "* Loads on en besides the detector",
             "* The ring's own third stage drives r against the replayed source, which wins, so its gate",
             "* loads en with the Miller charge of the r edge being tested.",
             f"victl ictl 0 {drive['ictl']:.6f}"]
    for bit, value in zip(range(4, -1, -1), bits(drive["band"], 5)):
        lines.append(f"vband{bit} band{bit} 0 {value * vdd}")
    lines += [f"xring vdd 0 ictl en {band_levels} g r ring",
              f"cload_g g 0 {LOAD_G}",
              f"cwire_g g 0 {WIRE_G}",
              "xreplica en ready vdd 0 restart_replica",
              f"cwire_en en 0 {WIRE_EN}",
              "",
              "* Trim and cal through a source impedance"]
    for bit in range(4, -1, -1):
        lines.append(f"vtrim{bit} trim{bit}src 0 {{t{bit}*{vdd}}}")
        lines.append(f"rtrim{bit} trim{bit}src trim{bit} 1k")
    lines += [f"vcal calsrc 0 {{calmode*{vdd}}}",
              "rcal calsrc cal 1k",
              "",
              f"xdetector vdd 0 r en cal {trim_levels} early detector",
              f"cload_r r 0 {LOAD_R}",
              f"cwire_r r 0 {WIRE_R}",
              "cload_early early 0 5f",
              "",
              ".options method=trap",
              ".control",
              "set num_threads=1",
              "option numdgt=12"]
    lines += body
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def trial(environment, timeline, tag, variable):
    """Control lines for one run at offset = variable; leaves $dec at 1 for early."""
    vdd = environment["vdd"]
    stop = timeline["test"] + OFFSET_REACH + DECIDE_AFTER
    return [f"alterparam offset = $&{variable}",
            "reset",
            f"tran {STEP:.4g} {stop:.4e} 0 {STEP:.4g}",
            f"meas tran tr when v(r)={vdd / 2} rise=1 td={timeline['test'] - OFFSET_REACH - EN_EDGE:.4e}",
            f"meas tran te when v(en)={vdd / 2} rise=1 td={timeline['release']:.4e}",
            f"meas tran ve find v(early) at={stop - 10e-12:.4e}",
            f'echo "run {tag} $&tr $&te $&ve"',
            "set dec = 0",
            f"if ve > {vdd / 2}",
            "set dec = 1",
            "end",
            "setplot const",
            "destroy all"]


def bisection(probe, tag, low=None, high=None):
    """Bisection of offset between lo (early) and hi (late), leaving the result in vector guess.

    An end is run only when the result rests on it, and one found on the
    wrong side moves the bracket by WIDEN beyond it, so every bracket and
    result are those of checking both ends first. lok and hok mark ends
    already run. probe(tag, variable) gives the lines of one run that leave
    $dec at 1 for early. Without low and high, lo, hi, lok and hok are set.
    """
    lines = []
    if low is not None:
        lines += [f"let lo = {low}", f"let hi = {high}", "let lok = 0", "let hok = 0"]
    lines += ["let widened = 0", "let done = 0", "while done < 1",
              f"while hi - lo > {RESOLUTION:.4e}", "let x = (lo + hi) / 2"]
    lines += probe(tag, "x")
    lines += ["if $dec > 0", "let lo = x", "let lok = 1", "else", "let hi = x", "let hok = 1", "end", "end",
              "let done = 1",
              "if lok < 0.5", "let x = lo"]
    lines += probe(tag, "x")
    lines += ["if $dec > 0", "let lok = 1", "else", "let hi = lo", "let hok = 1", f"let lo = lo - {WIDEN:.4e}",
              "let done = 0", "end", "end",
              "if done > 0.5", "if hok < 0.5", "let x = hi"]
    lines += probe(tag, "x")
    lines += ["if $dec > 0", "let lo = hi", "let lok = 1", f"let hi = hi + {WIDEN:.4e}", "let done = 0", "else",
              "let hok = 1", "end", "end", "end",
              "if done < 0.5", "let widened = widened + 1", f"if widened > {WIDEN_LIMIT}", "let done = 2", "end", "end",
              "end",
              "let guess = (lo + hi) / 2"]
    return lines


def grid_walk(probe, tag, low, high, prediction):
    """The result of bisection from low to high, found by walking its final grid from a prediction.

    Bisection ends on a cell of the grid that halves the bracket until a cell
    is no wider than RESOLUTION. The walk runs the grid point nearest the
    prediction, then steps one point at a time towards the threshold until an
    early and a late point are neighbours, so a close prediction takes two
    runs. A threshold outside the bracket hands over to bisection beyond the
    end passed, as checking both ends first would.
    """
    point = ["let x = base + at * cell", "if at > count - 0.5", "let x = top", "end"]
    lines = [f"let base = {low}", f"let top = {high}", f"let aim = {prediction}",
             "let count = 1", f"while (top - base) / count > {RESOLUTION:.4e}", "let count = count * 2", "end",
             "let cell = (top - base) / count",
             "let at = nint((aim - base) / cell)",
             "if at < 0", "let at = 0", "end",
             "if at > count", "let at = count", "end",
             "let lower = -2", "let upper = count + 2", "let found = 0", "let fell = 0"]

    # Step towards the threshold until an early and a late point are neighbours
    lines += ["while found < 1"] + point + probe(tag, "x")
    lines += ["if $dec > 0", "let lower = at", "let at = at + 1", "else", "let upper = at", "let at = at - 1", "end",
              "if upper - lower < 1.5", "let found = 1", "end",
              "if at < -0.5", "let fell = -1", "let found = 2", "end",
              "if at > count + 0.5", "let fell = 1", "let found = 2", "end",
              "end"]

    # Take the neighbours, or bisect beyond the end passed
    lines += ["let at = lower"] + point + ["let lo = x", "let at = upper"] + point + ["let hi = x"]
    lines += ["if fell < -0.5", "let hi = base", "let hok = 1", f"let lo = base - {WIDEN:.4e}", "let lok = 0", "end",
              "if fell > 0.5", "let lo = top", "let lok = 1", f"let hi = top + {WIDEN:.4e}", "let hok = 0", "end",
              "if found > 1.5"]
    lines += bisection(probe, tag) + ["end", "let guess = (lo + hi) / 2"]
    return lines


def set_code(code):
    return [f"alterparam t{bit} = {value}" for bit, value in zip(range(4, -1, -1), bits(code, 5))]


def walk_lines(probe, codes, previous=None):
    """Thresholds of a run of codes, each search starting beside the last one's result.

    The threshold rises with code by about STEP_GUESS, so each bracket sits
    just beyond the previous result in the direction of the walk, and the
    walk's mean step so far predicts where in it the threshold lies. previous
    is the code whose result is in vector guess, or None for a fresh start.
    """
    lines = [] if previous is None else ["let origin = guess", "let walked = 0"]
    for code in codes:
        lines += set_code(code) + ["alterparam pre = 0"]
        if previous is None:
            start = MID_GUESS + (code - MID_TRIM) * STEP_GUESS
            lines += bisection(probe, f"code{code}", f"{start - FIRST_REACH:.4e}", f"{start + FIRST_REACH:.4e}")
            lines += ["let origin = guess", "let walked = 0"]
        else:
            sign = "+" if code > previous else "-"
            if code > previous:
                low, high = f"guess + {WALK_NEAR:.4e}", f"guess + {WALK_FAR:.4e}"
            else:
                low, high = f"guess - {WALK_FAR:.4e}", f"guess - {WALK_NEAR:.4e}"
            lines += [f"let stride = {STEP_GUESS:.4e}", "if walked > 0.5", "let stride = abs(guess - origin) / walked",
                      "end", f"let aim = guess {sign} stride"]
            lines += grid_walk(probe, f"code{code}", low, high, "aim")
            lines += ["let walked = walked + 1"]
        previous = code
    return lines


def threshold(rows, tag):
    """Mean of the closest early and late offsets of one search, from the pin crossings."""
    early = [row["offset"] for row in rows if row["tag"] == tag and row["early"]]
    late = [row["offset"] for row in rows if row["tag"] == tag and not row["early"]]
    if not early or not late:
        raise BenchError(f"search {tag} has no {'early' if not early else 'late'} run")
    if max(early) >= min(late):
        raise BenchError(f"search {tag} reads early at {max(early) * 1e12:.2f} ps but late at "
                         f"{min(late) * 1e12:.2f} ps")
    if min(late) - max(early) > 2 * RESOLUTION:
        raise BenchError(f"search {tag} ended {1e12 * (min(late) - max(early)):.2f} ps wide")
    return (max(early) + min(late)) / 2


def parse_runs(output, vdd):
    """Rows of tag, offset (r 50 % minus en 50 % at the pins) and decision."""
    rows = []
    for line in output.splitlines():
        fields = line.split()
        if not fields or fields[0] != "run":
            continue
        if len(fields) != 5:
            raise BenchError(f"garbled line '{line.strip()}'")
        try:
            r_cross, en_cross, level = (float(field) for field in fields[2:])
        except ValueError:
            raise BenchError(f"garbled line '{line.strip()}'") from None
        # A run within a fraction of a ps of the threshold may still be resolving
        if abs(level - vdd / 2) < (0.5 - LEVEL_MARGIN) * vdd:
            log(f"early at {level:.3f} V, still resolving, in search {fields[1]}")
        rows.append({"tag": fields[1], "offset": r_cross - en_cross, "early": level > vdd / 2})
    return rows


def parse_tagged(output, tag, count):
    rows = []
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            if len(fields) != count + 1:
                raise BenchError(f"garbled line '{line.strip()}'")
            try:
                rows.append([float(field) for field in fields[1:]])
            except ValueError:
                raise BenchError(f"garbled line '{line.strip()}'") from None
    return rows


def decision_lines(environment, timeline, offset, pre, tag):
    """One run held long enough to time the decision and check that it holds."""
    vdd = environment["vdd"]
    stop = timeline["test"] + OFFSET_REACH + HOLD_WIDTH + HOLD_AFTER
    edge = "rise" if pre == 0 else "fall"
    return [f"alterparam pre = {pre}",
            f"let x = guess + {offset:.4e}",
            "alterparam offset = $&x",
            "reset",
            f"tran {STEP:.4g} {stop:.4e} 0 {STEP:.4g}",
            f"meas tran te when v(en)={vdd / 2} rise=1 td={timeline['release']:.4e}",
            f"meas tran tq when v(early)={vdd / 2} {edge}=1 td={timeline['release']:.4e}",
            f"let tvalid = te + {VALID_AFTER:.4e}",
            f"meas tran low min v(early) from=$&tvalid to={stop:.4e}",
            f"meas tran high max v(early) from=$&tvalid to={stop:.4e}",
            f'echo "{tag} $&te $&tq $&low $&high"',
            "setplot const",
            "destroy all"]


def cal_lines(environment):
    """Cal mode decision at every code, en alone driving both inputs.

    Each run starts from the operating point with en low and takes one
    decision, which the code alone sets.
    """
    vdd = environment["vdd"]
    lines = ["alterparam calmode = 1", "alterparam pre = 1", f"alterparam offset = {-OFFSET_REACH:.4e}"]
    for code in range(CODES):
        lines += set_code(code) + ["reset",
                                   f"tran {STEP:.4g} {CAL_STOP:.4e} 0 {STEP:.4g}",
                                   f"meas tran ve find v(early) at={CAL_STOP - 10e-12:.4e}",
                                   f'echo "calscan {code} $&ve"',
                                   "setplot const",
                                   "destroy all"]
    return lines


def driver_lines(environment, timeline):
    """The test edge at the middle guess from late, each run placed by the delay of the one before.

    The ring gate's Miller charge on en depends on where r is at en's edge, so
    the delay settles only once en is placed near r.
    """
    vdd = environment["vdd"]
    stop = timeline["test"] + OFFSET_REACH + DECIDE_AFTER
    release = f"td={timeline['release']:.4e}"
    lines = set_code(MID_TRIM) + ["alterparam pre = 0", f"alterparam offset = {MID_GUESS:.4e}"]
    for _ in range(DRIVER_RUNS):
        lines += ["reset",
                  f"tran {STEP:.4g} {stop:.4e} 0 {STEP:.4g}",
                  f"meas tran tb when v(refb)={vdd / 2:.4g} fall=1 {release}",
                  f"meas tran te when v(en)={vdd / 2:.4g} rise=1 {release}",
                  f"meas tran t10 when v(en)={0.1 * vdd:.4g} rise=1 {release}",
                  f"meas tran t90 when v(en)={0.9 * vdd:.4g} rise=1 {release}",
                  f"meas tran hold find v(holdb) when v(tcq)={0.1 * vdd:.4g} rise=1 {release}",
                  f"meas tran tf when v(en)={vdd / 2:.4g} fall=1 {release}",
                  f"meas tran tq when v(tcq)={vdd / 2:.4g} rise=1 {release}",
                  'echo "driver $&tb $&te $&t10 $&t90 $&hold $&tf $&tq"',
                  "let delay = te - tb",
                  "let fall = tf - tq",
                  "alterparam lead = $&delay",
                  "alterparam lag = $&fall",
                  "setplot const",
                  "destroy all"]
    return lines


def en_driver(rows, target, vdd):
    """Delay from refb to en, en's 10-90 % rise and its low time before it at the pin, from the last driver run.

    Each run is placed by the delay of the one before, and the last one's en
    must cross within PLACEMENT_LIMIT of target, so that offset holds at the pins.
    holdb is read as tcq starts to end the precondition pulse.
    """
    if len(rows) != DRIVER_RUNS:
        raise BenchError(f"the en driver gave {len(rows)} runs, not {DRIVER_RUNS}")
    for refb_cross, en_cross, low, high, hold, fall, tcq_rise in rows:
        if hold < HOLD_LEVEL * vdd:
            raise BenchError(f"holdb is at {hold:.3f} V when tcq rises to end the precondition")
        if not low < en_cross < high:
            raise BenchError(f"en crossed 10, 50 and 90 % at {low * 1e9:.4f}, {en_cross * 1e9:.4f} and "
                             f"{high * 1e9:.4f} ns, out of order")
        if not 0 < en_cross - refb_cross < LEAD_LIMIT:
            raise BenchError(f"en rose {(en_cross - refb_cross) * 1e12:.1f} ps after refb fell")
        if not 0 < fall - tcq_rise < LEAD_LIMIT:
            raise BenchError(f"en fell {(fall - tcq_rise) * 1e12:.1f} ps after tcq rose")
    refb_cross, en_cross, low, high, _, fall, tcq_rise = rows[-1]
    if abs(en_cross - fall - EN_LOW) > PLACEMENT_LIMIT:
        raise BenchError(f"en was low for {(en_cross - fall) * 1e12:.1f} ps before the test edge, not "
                         f"{EN_LOW * 1e12:.0f} ps")
    if abs(en_cross - target) > PLACEMENT_LIMIT:
        raise BenchError(f"en rose {(en_cross - target) * 1e12:.1f} ps from its place")
    if high - low > RISE_LIMIT:
        raise BenchError(f"en took {(high - low) * 1e12:.1f} ps from 10 to 90 %")
    return {"lead": en_cross - refb_cross, "rise": high - low, "miss": en_cross - target, "low": en_cross - fall,
            "lag": fall - tcq_rise,
            "hold": min(row[4] for row in rows)}


def control_level(output, vdd):
    """The ring's mean ictl in the capture, which the replay decks hold."""
    rows = parse_tagged(output, "ictl_mean", 1)
    if len(rows) != 1:
        raise BenchError(f"the capture printed ictl {len(rows)} times")
    level = rows[0][0]
    if not 0 < level < vdd:
        raise BenchError(f"ictl at {level:.4f} V lies outside the supply")
    return level


def middle_guess(output):
    """The code-16 result from late that the middle run prints for the walk beside it."""
    found = printed(output, "guess", ["middle"])
    if "code16" not in found:
        raise BenchError("the middle run printed no code-16 result")
    return found["code16"][0]


def middle_worker(environment, timeline, late_timeline, drive):
    """Code 16 from both sides and the decision delay, then the codes next to 16 from its result."""
    probe = partial(trial, environment, timeline)
    low, high = f"{MID_GUESS - 2 * FIRST_REACH:.4e}", f"{MID_GUESS + 2 * FIRST_REACH:.4e}"
    body = set_code(MID_TRIM) + ["alterparam pre = 1"]
    body += bisection(probe, "from_early", low, high)

    # Search from late on the same grid, starting at the result from early
    body += ["alterparam pre = 0"]
    body += grid_walk(probe, "from_late", low, high, "guess")
    body += ["let middle = guess", 'echo "guess code16"', "print middle"]
    body += decision_lines(environment, timeline, -DECISION_MARGIN, 0, "to_early")
    body += decision_lines(environment, timeline, DECISION_MARGIN, 1, "to_late")
    deck = replay_deck(environment, timeline, drive, "Detector bench, code 16", body)
    output = run(environment, "detector_middle", deck)

    # Walk out from the code-16 result
    middle = middle_guess(output)
    probe = partial(trial, environment, late_timeline)
    body = [f"let guess = {middle!r}"] + walk_lines(probe, MIDDLE_UP, MID_TRIM)
    body += [f"let guess = {middle!r}"] + walk_lines(probe, MIDDLE_DOWN, MID_TRIM)
    deck = replay_deck(environment, late_timeline, drive, "Detector bench, codes 11 to 20", body)
    return output + run(environment, "detector_near", deck)


def sweep_worker(environment, timeline, drive, name, codes):
    body = walk_lines(partial(trial, environment, timeline), codes)
    deck = replay_deck(environment, timeline, drive, f"Detector bench, {name}", body)
    return run(environment, f"detector_{name}", deck)


def cal_worker(environment, timeline, drive):
    deck = replay_deck(environment, timeline, drive, "Detector bench, cal mode", cal_lines(environment), True)
    return run(environment, "detector_cal", deck)


def decision_delay(rows, vdd, want_early):
    if len(rows) != 1:
        raise BenchError("decision run missing or repeated")
    en_cross, early_cross, low, high = rows[0]
    if not 0 < early_cross - en_cross < VALID_AFTER:
        raise BenchError(f"early moved {1e12 * (early_cross - en_cross):.0f} ps after en")
    settled = low > (1 - LEVEL_MARGIN) * vdd if want_early else high < LEVEL_MARGIN * vdd
    if not settled:
        raise BenchError(f"early left its {'high' if want_early else 'low'} level between "
                         f"{low:.3f} and {high:.3f} V after the decision time")
    return early_cross - en_cross


def cal_code(rows, vdd):
    """Lowest code at which cal mode reads early; exactly one change over the codes."""
    decisions = {int(code): level > vdd / 2 for code, level in rows}
    if sorted(decisions) != list(range(CODES)):
        raise BenchError("cal scan incomplete")
    for code, level in rows:
        if abs(level - vdd / 2) < (0.5 - LEVEL_MARGIN) * vdd:
            raise BenchError(f"cal early at {level:.3f} V is not a logic level at code {int(code)}")
    changes = [code for code in range(1, CODES) if decisions[code] != decisions[code - 1]]
    if len(changes) != 1 or decisions[0]:
        pattern = "".join("E" if decisions[code] else "L" for code in range(CODES))
        raise BenchError(f"cal mode does not flip from late to early at one code ({pattern})")
    return changes[0]


def trim_figures(thresholds):
    steps = np.diff([thresholds[code] for code in range(CODES)])
    target = min(range(CODES), key=lambda code: abs(thresholds[code] - TARGET_WAIT))
    return {"trim_step_max_ps": float(steps.max()) * 1e12,
            "trim_step_min_ps": float(steps.min()) * 1e12,
            "trim_range_ps": (thresholds[CODES - 1] - thresholds[0]) * 1e12,
            "target_code": target}


def main():
    began = time.time()
    environment = environment_from(os.environ)
    environment["dir"].mkdir(parents=True, exist_ok=True)
    vdd = environment["vdd"]

    # Take the loop's band and code for 1 GHz from the ring deck, then move the code to 1 GHz with this deck's loads
    point = operating_point(environment)
    band, code = point["band"], point["code"]
    log(f"ring deck gives band {band}, code {code} for {TARGET / 1e6:.0f} MHz")
    output, data, captured = capture_at(environment, band, code)
    aimed = aimed_code(point["fits"][band], point["currents"], code, captured)
    log(f"r period {captured * 1e9:.3f} ns at code {code}, so code {aimed} for {1e9 / TARGET:.3f} ns")
    if aimed != code:
        code = aimed
        output, data, captured = capture_at(environment, band, code)
    log(f"captured r period {captured * 1e9:.3f} ns in band {band} at code {code}")
    drive = {"band": band, "ictl": control_level(output, vdd), "lead": 0.0, "lag": 0.0}
    timeline = plan(data["time"], data["v(r)"], vdd)
    keep = simplify(data["time"], data["v(r)"], REPLAY_TOLERANCE)
    times, levels = data["time"][keep], data["v(r)"][keep]
    (environment["dir"] / timeline["replay"]).write_text(replay_source(times, levels) + "\n")
    log(f"ictl at {drive['ictl']:.4f} V, test edge at {timeline['test'] * 1e9:.3f} ns")

    # Time the en driver at the test edge, then place every en edge by its delay
    deck = replay_deck(environment, timeline, drive, "Detector bench, en driver", driver_lines(environment, timeline))
    output = run(environment, "detector_driver", deck)
    driver = en_driver(parse_tagged(output, "driver", 7), timeline["test"] - MID_GUESS, vdd)
    drive["lead"] = driver["lead"]
    drive["lag"] = driver["lag"]
    log(f"en rises {driver['lead'] * 1e12:.1f} ps after refb falls, in {driver['rise'] * 1e12:.1f} ps "
        f"from 10 to 90 %, {driver['miss'] * 1e12:+.2f} ps from its place; holdb at {driver['hold']:.3f} V "
        f"as tcq rises, after {driver['low'] * 1e12:.1f} ps low")

    late_timeline = late_only(timeline, float(times[1]), drive["lead"])
    (environment["dir"] / late_timeline["replay"]).write_text(replay_source(times, levels, times[1]) + "\n")
    log(f"late-only runs from {times[1] * 1e9:.3f} ns")

    # Search code 16 and the two halves of the trim range at once, and scan cal mode
    with ThreadPoolExecutor(max_workers=3) as pool:
        middle = pool.submit(middle_worker, environment, timeline, late_timeline, drive)
        lower = pool.submit(sweep_worker, environment, late_timeline, drive, "lower", LOWER_WALK)
        upper = pool.submit(sweep_worker, environment, late_timeline, drive, "upper", UPPER_WALK)
        calibration = pool.submit(cal_worker, environment, timeline, drive)
        outputs = {"middle": middle.result(), "lower": lower.result(), "upper": upper.result(),
                   "cal": calibration.result()}

    rows = [row for name in ("middle", "lower", "upper") for row in parse_runs(outputs[name], vdd)]
    log(f"{len(rows)} threshold runs")
    from_early = threshold(rows, "from_early")
    from_late = threshold(rows, "from_late")
    thresholds = {trim: threshold(rows, f"code{trim}") for trim in range(CODES) if trim != MID_TRIM}
    thresholds[MID_TRIM] = from_late

    to_early = decision_delay(parse_tagged(outputs["middle"], "to_early", 4), vdd, True)
    to_late = decision_delay(parse_tagged(outputs["middle"], "to_late", 4), vdd, False)
    balance = cal_code(parse_tagged(outputs["cal"], "calscan", 2), vdd)

    for trim in range(CODES):
        log(f"trim {trim:2d}: threshold {thresholds[trim] * 1e12:7.2f} ps")
    figures = {"threshold_ps": (from_early + from_late) / 2 * 1e12,
               "hysteresis_ps": (from_early - from_late) * 1e12}
    figures.update(trim_figures(thresholds))
    figures.update({"decision_ps": max(to_early, to_late) * 1e12,
                    "cal_code": balance,
                    "en_rise_ps": driver["rise"] * 1e12,
                    "en_low_ps": driver["low"] * 1e12,
                    "band": band,
                    "code": code,
                    "detector_seconds": round(time.time() - began)})
    report(figures)


if __name__ == "__main__":
    run_bench(main, log)
