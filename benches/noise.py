#!/usr/bin/env python3
"""Random jitter from simulated sensitivities and device noise

A helper of the model bench, which imports estimate(). ngspice has no
periodic noise analysis and its devices are silent in a transient, so the
estimate is built from three kinds of simulation of iref, dac and ring at
the band and code given, loaded as in the ring bench:

- the impulse sensitivity function (ISF) of nodes g, s and r, from small
  charge kicks in one transient a node, each kick's settled edge shift read
  against an unkicked reference run, with every fourth of them repeated at
  twice the charge to check that the kicks are linear;
- device noise from .noise at bias points across the cycle: the loop is
  broken by holding g, s and r with DC sources at the reference run's
  values at each phase, and each stage's noise current into its held node
  is read device by device, flicker apart from thermal;
- the window-end move per current at ictl and at the ring's nbias node
  from short transients, through which the noise currents of the DAC, the
  ring's mirror and the bias chain (with the DAC's gate filters) enter.

model/noise.py turns these into window-end jitter and output phase noise,
with the restart every window and the bang-bang loop, which corrects
frequency only, and integrates the output from 10 kHz to 50 MHz with the
bang-bang tones left out.

Run alone it is a command bench for development: it picks the 1 GHz band
and code with benches/common.py operating_point and prints the figures.
"""

import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.common import (EN_RISE, BenchError, environment_from, logger, operating_point, printed,  # noqa: E402
                            report, ring_deck, run, set_bits)
from model import measure, noise  # noqa: E402
from model.tuning import TARGET, WINDOW  # noqa: E402

BOLTZMANN = 1.380649e-23

# Transients: 200 steps a cycle at the 1 GHz operating point
STEPS_PER_CYCLE = 200
PERIOD_GUESS = 1 / TARGET

# Charge kicks: a triangle of four steps into one node, 32 phases at the
# small charge and every fourth phase again at twice it, each read for
# 0.8 of a cycle after it has settled for 0.9 of one
KICK_PHASES = 32
KICK_CHARGE = 0.25e-15
KICK_STEPS = 4
LINEARITY_EVERY = 4
KICK_START = 6
SETTLE = 0.9
# The read window must hold at least three of the six g, s and r edges of a
# cycle wherever it falls. Half a cycle held two at the ring's 1 GHz band at tt
READ = 0.8
LINEARITY_LIMIT = 0.15
NODES = {"g": "g", "s": "xring.s", "r": "r"}

# Bias points for .noise, one per kick phase, taken in a cycle before the first kick
BIAS_CYCLE = KICK_START - 2
NOISE_SWEEP = "dec 2 1e3 1e9"
BIAS_SWEEP = "dec 10 1e3 1e9"
THERMAL_AT = 1e7

# Window-end move per current and per code
CURRENT_STEP = 1e-6
CODE_STEP = 8
SENSITIVITY_STEPS = 50

# Integration
BAND = (1e4, 5e7)
OFFSETS = 1500
TONE_WIDTH = 0.02

# Device groups: the ring's mirror belongs with the starving current
MIRROR = ("xring.xmpin", "xring.xmpleg", "xring.xmnleg")
BIAS_CHAIN = ("xdac.xmcin", "xdac.xmin", "xdac.xrb", "xdac.xrc", "xdac.xmpdb", "xdac.xmpdc")
SOURCES = ["ring thermal", "ring flicker", "DAC and starving current", "bias chain", "reference current",
           "loop dither"]
RATE_SOURCES = SOURCES[:-1]
LEFT_OUT = {
    "detector": "the sense amplifier's decision noise is not simulated; it reaches the output only "
                "through the loop's correction",
    "reference clock": "the 100 MHz reference clock's own jitter is outside the block and not given",
    "restart path and divider": "the divide-by-two, restart request, en buffer and the gate's en "
                                "input are not simulated for noise; the counter and prescaler only "
                                "halt the ring and do not time the output edges",
    "late-window carry": "the model is linear; a late window's error carried into the next is not included",
}

MOS_VECTOR = re.compile(r"^onoise\.m\.(?P<path>.+?)\.msky130_fd_pr__[a-z0-9_]+(?:\.(?P<part>[a-z0-9]+))?$")
RESISTOR_VECTOR = re.compile(r"^onoise_r\.?(?P<path>.+?)(?:_(?P<part>1overf|thermal))?$")
XHIGH = re.compile(r"sky130_fd_pr__res_xhigh_po_\w+", re.IGNORECASE)


# ngspice input and output

def with_elements(deck, lines):
    """The deck with element lines added before its options line."""
    marker = "\n.options method=trap"
    if deck.count(marker) != 1:
        raise BenchError("ring deck has no single options line to add elements before")
    return deck.replace(marker, "\n" + "\n".join(lines) + marker)


def device_noise(vectors):
    """Frequencies and each device's total and flicker noise densities (A²/Hz) from a noise1 plot.

    The 1 Ω current sense makes every output density a current. A device's
    total is checked against the sum of its parts, and the devices'
    against the output total.
    """
    for name in ("frequency", "onoise_spectrum"):
        if name not in vectors:
            raise BenchError(f"noise results lack {name}")
    totals, flicker = {}, {}
    for name, values in vectors.items():
        if name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
            continue
        match = MOS_VECTOR.match(name) or RESISTOR_VECTOR.match(name)
        if not match:
            raise BenchError(f"noise vector '{name}' is not a device's")
        path, part = match.group("path"), match.group("part")
        if part is None:
            totals[path] = values ** 2
        elif part == "1overf":
            flicker[path] = values ** 2
    if not totals:
        raise BenchError("noise results hold no device")
    output = vectors["onoise_spectrum"] ** 2
    summed = sum(totals.values())
    if not np.allclose(summed, output, rtol=0.02, atol=1e-40):
        raise BenchError("the devices' noise does not add up to the output noise")
    for path in totals:
        flicker.setdefault(path, np.zeros_like(output))
        flicker[path] = np.minimum(flicker[path], totals[path])
    return vectors["frequency"], totals, flicker


def group(path):
    """Which source a device's noise belongs to, or None for the bench's own parts."""
    if path.startswith(MIRROR):
        return "DAC and starving current"
    if path.startswith(BIAS_CHAIN):
        return "bias chain"
    if path.startswith("xiref."):
        return "reference current"
    if path.startswith("xdac."):
        return "DAC and starving current"
    if path.startswith("xring."):
        return "ring"
    return None


def xhigh_resistors(netlist):
    """Each kit xhigh-po resistor in iref and dac: its path in the ring deck and its model and sizes.

    The kit's xhigh-po body is a voltage-dependent resistor, which ngspice's
    .noise leaves silent, so its thermal noise is added by hand.
    """
    instances = {"iref": "xiref", "dac": "xdac"}
    found = []
    current = None
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt":
            current = fields[1].lower() if len(fields) > 1 else None
        elif word == ".ends":
            current = None
        elif current in instances and word.startswith("x"):
            models = [index for index, field in enumerate(fields) if XHIGH.fullmatch(field)]
            if models:
                found.append({"path": f"{instances[current]}.{word}", "model": fields[models[0]:]})
    return found


# Decks

def step_for(period):
    return period / STEPS_PER_CYCLE


def tran_line(step, stop):
    """A tran command whose stop lies half a step off the step grid.

    A stop on the grid can leave ngspice a vanishing last step, which it
    reports as a timestep too small.
    """
    stop = (math.ceil(stop / step) + 0.5) * step
    return f"tran {step:.6g} {stop:.6g} 0 {step:.6g}"


def waveform_lines(code, band, period, stop, name):
    return set_bits(code, band) + ["save v(g) v(xring.s) v(r)", tran_line(step_for(period), stop),
                                   f"wrdata {name} v(g) v(xring.s) v(r)",
                                   "destroy all"]


def kick_schedule():
    """Phases and charges of the kicks: 32 phases, then every fourth again at twice the charge.

    Each kick lands half a cycle from the last, so that they follow each
    other about one and a half cycles apart.
    """
    half = KICK_PHASES // 2
    order = [index for pair in zip(range(half), range(half, KICK_PHASES)) for index in pair]
    phases = [index / KICK_PHASES for index in order]
    charges = [KICK_CHARGE] * KICK_PHASES
    phases += [index / KICK_PHASES for index in order if index % LINEARITY_EVERY == 0]
    charges += [2 * KICK_CHARGE] * (len(phases) - KICK_PHASES)
    return np.array(phases), np.array(charges)


def kick_times(rises, period):
    """Kick centres on the reference ring's r rises, each far enough after the last to settle and be read."""
    phases, _ = kick_schedule()
    centres = []
    cycle = KICK_START
    for phase in phases:
        while True:
            if cycle + 2 >= len(rises):
                raise BenchError(f"reference run has {len(rises)} cycles, too few for the kicks")
            centre = rises[cycle] + phase * (rises[cycle + 1] - rises[cycle])
            if not centres or centre >= centres[-1] + (SETTLE + READ) * period + KICK_STEPS * step_for(period):
                break
            cycle += 1
        centres.append(centre)
    return np.array(centres)


def transient_stop(period):
    """Long enough for every kick, planned on an ideal ring 10 % slower than period."""
    slow = 1.1 * period
    rises = EN_RISE + slow * np.arange(10 * KICK_PHASES)
    return kick_times(rises, slow)[-1] + 3 * slow


def edges_of(data, vdd):
    """Crossings at vdd/2 of g, s and r, rising and falling, after the restart."""
    result = {}
    for node, vector in (("g", "v(g)"), ("s", "v(xring.s)"), ("r", "v(r)")):
        if vector not in data:
            raise BenchError(f"waveform lacks {vector}")
        for edge in ("rise", "fall"):
            times = measure.crossings(data["time"], data[vector], vdd / 2, edge)
            result[(node, edge)] = times[times > EN_RISE]
    return result


def kick_plan(reference_edges, period):
    """Kick centre times, planned phases and charges."""
    phases, charges = kick_schedule()
    return kick_times(reference_edges[("r", "rise")], period), phases, charges


def kick_source(node, centres, charges, width):
    """A current source of triangular kicks into node, continued over several lines."""
    points = ["0 0"]
    for centre, charge in zip(centres, charges):
        peak = 2 * charge / width
        points += [f"{centre - width / 2:.9e} 0", f"{centre:.9e} {peak:.6e}", f"{centre + width / 2:.9e} 0"]
    lines = [f"ikick 0 {node} pwl("]
    for start in range(0, len(points), 6):
        lines.append("+ " + " ".join(points[start:start + 6]))
    lines.append("+ )")
    return lines


def kicked_run(environment, band, code, period, node, centres, charges):
    stop = transient_stop(period)
    name = f"noise_kick_{node}"
    deck = ring_deck(environment, f"Noise, charge kicks into {node}",
                     waveform_lines(code, band, period, stop, f"{name}.txt"), code, band)
    deck = with_elements(deck, kick_source(NODES[node], centres, charges, KICK_STEPS * step_for(period)))
    run(environment, name, deck)
    return measure.read_wrdata(environment["dir"] / f"{name}.txt")


def reference_run(environment, band, code, period):
    stop = transient_stop(period)
    deck = ring_deck(environment, "Noise, reference run without kicks",
                     waveform_lines(code, band, period, stop, "noise_reference.txt"), code, band)
    run(environment, "noise_reference", deck)
    return measure.read_wrdata(environment["dir"] / "noise_reference.txt")


def sensitivity_cases(code):
    """Code and currents drawn from ictl and nbias for each window-end run."""
    return {"ictl_up": (code, CURRENT_STEP, 0.0), "ictl_down": (code, -CURRENT_STEP, 0.0),
            "nbias_up": (code, 0.0, CURRENT_STEP), "nbias_down": (code, 0.0, -CURRENT_STEP),
            "code_up": (min(code + CODE_STEP, 1023), 0.0, 0.0), "code_down": (max(code - CODE_STEP, 0), 0.0, 0.0)}


def sensitivity_run(environment, band, code, period):
    """Window-end time with a current step drawn from ictl or from nbias, and at code ± 8."""
    stop = EN_RISE + (round(TARGET * WINDOW) + 2) * period * 1.3
    step = period / SENSITIVITY_STEPS
    body = []
    for label, (case_code, ictl, nbias) in sensitivity_cases(code).items():
        body += set_bits(case_code, band)[:-1] + [f"alterparam di_ictl={ictl:.6g}", f"alterparam di_nbias={nbias:.6g}",
                                                  "reset", tran_line(step, stop),
                                                  f"wrdata noise_sense_{label}.txt v(r)", "destroy all"]
    deck = ring_deck(environment, "Noise, window-end move per current", body, code, band)
    deck = with_elements(deck, [".param di_ictl=0 di_nbias=0",
                                "iinj_ictl ictl 0 dc {di_ictl}",
                                "iinj_nbias xring.nbias 0 dc {di_nbias}"])
    run(environment, "noise_sense", deck)
    return read_sensitivity(environment, code)


def read_sensitivity(environment, code):
    """Window end, its move per current drawn at ictl and at nbias, and per code."""
    cycles = round(TARGET * WINDOW)
    cases = sensitivity_cases(code)
    ends = {}
    for label in cases:
        data = measure.read_wrdata(environment["dir"] / f"noise_sense_{label}.txt")
        rises = measure.crossings(data["time"], data["v(r)"], environment["vdd"] / 2, "rise")
        rises = rises[rises > EN_RISE]
        if len(rises) < cycles:
            raise BenchError(f"window-end run {label} has {len(rises)} r edges, {cycles} needed")
        ends[label] = rises[cycles - 1] - EN_RISE
    codes = cases["code_up"][0] - cases["code_down"][0]
    return {"window_end": (ends["ictl_up"] + ends["ictl_down"]) / 2,
            "per_ictl": (ends["ictl_up"] - ends["ictl_down"]) / (2 * CURRENT_STEP),
            "per_nbias": (ends["nbias_up"] - ends["nbias_down"]) / (2 * CURRENT_STEP),
            "step": (ends["code_down"] - ends["code_up"]) / codes}


def noise_run(environment, band, code, levels, resistors):
    """.noise of the held ring at every bias point and node, and of the bias network once.

    levels holds (g, s, r) voltages for each bias point. The bias network
    runs are referred to a current drawn from ictl or from nbias; each
    xhigh-po body gets a current source across it, whose transfer to ictl
    carries its thermal noise.
    """
    vdd = environment["vdd"]
    elements = [".param hold_g=0 hold_s=0 hold_r=0",
                f"vhold_en en 0 dc {vdd}"]
    for node, net in NODES.items():
        elements += [f"vhold_{node} {net} 0 dc {{hold_{node}}} ac 1", f"hsense_{node} sense_{node} 0 vhold_{node} 1"]
    elements += ["iinj_ictl ictl 0 dc 0 ac 1", "iinj_nbias xring.nbias 0 dc 0 ac 1"]
    for index, resistor in enumerate(resistors):
        elements += [f"ibody{index} {resistor['path']}.x0.t1 {resistor['path']}.x0.t2 dc 0 ac 1",
                     f"xcopy{index} copy{index} 0 0 " + " ".join(resistor["model"]),
                     f"vcopy{index} copy{index} 0 dc 0.1"]

    def hold(point):
        return [f"alterparam hold_{node}={value:.6f}" for node, value in zip(NODES, levels[point])]

    def analysis(output, source, name, sweep=NOISE_SWEEP):
        return [f"noise v({output}) {source} {sweep} 1", "setplot noise1", f"write {name}.raw", "destroy all"]

    body = ["set filetype=binary"] + set_bits(code, band)[:-1] + hold(0) + ["reset", "op"]
    if resistors:
        body += [f"let copy_current_{index} = i(vcopy{index})" for index in range(len(resistors))]
        body += ['echo "COPY 0"', "print " + " ".join(f"copy_current_{index}" for index in range(len(resistors)))]
    body += ["destroy all"]
    body += analysis("ictl", "iinj_ictl", "noise_ictl", BIAS_SWEEP)
    body += analysis("xring.nbias", "iinj_nbias", "noise_nbias", BIAS_SWEEP)
    for index in range(len(resistors)):
        body += analysis("ictl", f"ibody{index}", f"noise_body{index}", BIAS_SWEEP)
    for point in range(len(levels)):
        body += hold(point) + ["reset"]
        for node in NODES:
            body += analysis(f"sense_{node}", f"vhold_{node}", f"noise_{node}_{point}")
    deck = ring_deck(environment, "Noise, held ring at bias points", body, code, band)
    if "klu" in deck.lower():
        raise BenchError("the noise deck asks for KLU, which breaks .noise")
    return copy_ohms(run(environment, "noise_held", with_elements(deck, elements)), resistors)


def copy_ohms(output, resistors):
    """Resistance of each xhigh-po resistor, from its copy's current at 0.1 V."""
    values = {}
    if resistors:
        names = [f"copy_current_{index}" for index in range(len(resistors))]
        row = printed(output, "COPY", names).get("0")
        if row is None:
            raise BenchError("no resistor copy currents printed")
        for resistor, current in zip(resistors, row):
            if current == 0:
                raise BenchError(f"copy of {resistor['path']} carries no current")
            values[resistor["path"]] = 0.1 / abs(current)
    return values


# Analysis

def isf_of(reference, kicked, centres, phases, charges, vdd, log, node):
    """Each kick's settled shift and landing phase, read against the reference run."""
    ref = edges_of(reference, vdd)
    hit = edges_of(kicked, vdd)
    rises = ref[("r", "rise")]
    times, shifts = [], []
    for key in ref:
        count = min(len(ref[key]), len(hit[key]))
        times.append(ref[key][:count])
        shifts.append(hit[key][:count] - ref[key][:count])
    times = np.concatenate(times)
    shifts = np.concatenate(shifts)
    period = float(np.median(np.diff(rises[KICK_START:])))

    def settled(start, stop):
        chosen = (times > start) & (times < stop)
        if np.count_nonzero(chosen) < 3:
            raise BenchError(f"kicks into {node}: too few edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
        return float(np.mean(shifts[chosen]))

    before = settled(rises[1], centres[0] - period / 2)
    if abs(before) > 0.01e-12:
        raise BenchError(f"kicks into {node}: edges before the first kick differ by {before * 1e12:.3f} ps")
    cumulative = [before]
    landed = []
    ends = list(centres[1:] - KICK_STEPS * step_for(period)) + [times.max() - period / 4]
    for number, centre in enumerate(centres):
        # the kick lands on the reference ring delayed by the shifts so far
        cycle = int(np.searchsorted(rises, centre - cumulative[-1]) - 1)
        local = rises[cycle + 1] - rises[cycle]
        landed.append((centre - cumulative[-1] - rises[cycle]) / local)
        cumulative.append(settled(centre + SETTLE * period, ends[number]))
    shift = np.diff(cumulative)
    small = charges == KICK_CHARGE
    phase, h = noise.isf(np.array(landed)[small], shift[small], charges[small])
    # linearity: the same planned phases at twice the charge
    deviations = []
    for number in np.flatnonzero(~small):
        twin = np.flatnonzero(small & np.isclose(phases, phases[number]))[0]
        deviations.append(abs(shift[number] / charges[number] - shift[twin] / charges[twin]))
    peak = float(np.max(np.abs(h)))
    nonlinearity = max(deviations) / peak
    log(f"ISF of {node}: peak {peak * 1e-15 * 1e12:.2f} ps/fC, largest change at twice the charge "
        f"{100 * nonlinearity:.1f} % of the peak")
    return phase, h, nonlinearity, period


def bias_levels(reference, vdd):
    """Voltages of g, s and r at each kick phase of the bias cycle, and that cycle's period."""
    rises = edges_of(reference, vdd)[("r", "rise")]
    start, stop = rises[BIAS_CYCLE], rises[BIAS_CYCLE + 1]
    times = start + (stop - start) * np.arange(KICK_PHASES) / KICK_PHASES
    columns = ["v(g)", "v(xring.s)", "v(r)"]
    levels = np.column_stack([np.interp(times, reference["time"], reference[c]) for c in columns])
    return levels, stop - start


def ring_rates(environment, isfs, points):
    """Thermal S_y and each device's flicker S_y(f) of the ring's stages, through the ISFs."""
    grid = noise.phase_grid()
    bias_phases = np.arange(points) / KICK_PHASES
    thermal_rate = 0.0
    thermal_by_device = {}
    flicker_by_device = {}
    frequencies = None
    for node in NODES:
        phase, h = isfs[node]
        h_grid = noise.periodic(phase, h, grid)
        thermal, flicker = {}, {}
        for point in range(points):
            vectors = measure.read_raw(environment["dir"] / f"noise_{node}_{point}.raw")
            f, totals, flickers = device_noise(vectors)
            if frequencies is None:
                frequencies = f
            elif not np.allclose(f, frequencies):
                raise BenchError("noise runs differ in their frequencies")
            at = int(np.argmin(np.abs(np.log(f / THERMAL_AT))))
            for path, total in totals.items():
                if group(path) != "ring":
                    continue
                thermal.setdefault(path, np.zeros(points))[point] = total[at] - flickers[path][at]
                flicker.setdefault(path, np.zeros((len(f), points)))[:, point] = flickers[path]
        for path in thermal:
            on_grid = noise.periodic(bias_phases, thermal[path], grid)
            rate = noise.white_rate(h_grid, np.maximum(on_grid, 0))
            thermal_by_device[path] = thermal_by_device.get(path, 0.0) + rate
            thermal_rate += rate
            density = np.array([noise.periodic(bias_phases, row, grid) for row in flicker[path]])
            flicker_by_device[path] = flicker_by_device.get(path, 0.0) + noise.flicker_rate(h_grid, density)
    return frequencies, thermal_rate, thermal_by_device, flicker_by_device


def bias_rates(environment, sensitivity, resistors, temperature):
    """Each bias device's S_y(f), through the window-end move per current at ictl or nbias."""
    rates = {}
    per = {"ictl": noise.current_rate(sensitivity["per_ictl"], sensitivity["window_end"]),
           "nbias": noise.current_rate(sensitivity["per_nbias"], sensitivity["window_end"])}
    transfers = {}
    frequencies = None
    for node in ("ictl", "nbias"):
        vectors = measure.read_raw(environment["dir"] / f"noise_{node}.raw")
        f, totals, _ = device_noise(vectors)
        frequencies = f
        # referred to the current drawn at the node: divide by |H|² = (onoise/inoise)²
        gain = (vectors["onoise_spectrum"] / vectors["inoise_spectrum"]) ** 2
        transfers[node] = gain
        for path, total in totals.items():
            source = group(path)
            if source is None or source == "ring":
                continue
            if node == "nbias" and not path.startswith(MIRROR[1:]):
                continue
            if node == "ictl" and path.startswith(MIRROR[1:]):
                continue
            rates[path] = rates.get(path, 0.0) + per[node] * total / gain
    for index, resistor in enumerate(resistors):
        vectors = measure.read_raw(environment["dir"] / f"noise_body{index}.raw")
        gain = (vectors["onoise_spectrum"] / vectors["inoise_spectrum"]) ** 2
        body = 4 * BOLTZMANN * (temperature + 273.15) / resistor["ohms"]
        rates[resistor["path"] + ".body"] = per["ictl"] * body * gain / transfers["ictl"]
    return frequencies, rates


def spectrum_of(f, values):
    return noise.Spectrum(f, np.maximum(values, 1e-300))


def simulate(environment, band, code, log):
    """Every ngspice run of the estimate, two at a time; the noise results stay in the bench folder."""
    vdd = environment["vdd"]
    resistors = xhigh_resistors(environment["netlist"])
    with ThreadPoolExecutor(max_workers=2) as pool:
        sensitivity_job = pool.submit(sensitivity_run, environment, band, code, PERIOD_GUESS)
        reference = reference_run(environment, band, code, PERIOD_GUESS)
        centres, phases, charges = kick_plan(edges_of(reference, vdd), PERIOD_GUESS)
        levels, period = bias_levels(reference, vdd)
        log(f"reference period {period * 1e12:.1f} ps; {len(centres)} kicks a node")
        kick_jobs = {node: pool.submit(kicked_run, environment, band, code, PERIOD_GUESS, node, centres, charges)
                     for node in NODES}
        noise_job = pool.submit(noise_run, environment, band, code, levels, resistors)
        sensitivity = sensitivity_job.result()
        ohms = noise_job.result()
        kicked = {node: job.result() for node, job in kick_jobs.items()}
    for resistor in resistors:
        resistor["ohms"] = ohms[resistor["path"]]
    return {"reference": reference, "kicked": kicked, "centres": centres, "phases": phases, "charges": charges,
            "period": period, "sensitivity": sensitivity, "resistors": resistors}


def estimate(environment, band, code, log):
    """Random jitter at band and code (the 1 GHz operating point) from simulated sensitivities and device noise."""
    began = time.time()
    runs = simulate(environment, band, code, log)
    result = analyse(environment, runs, log)
    result.update({"corner": environment["corner"], "band": band, "code": code,
                   "seconds": round(time.time() - began)})
    (environment["dir"] / "noise.json").write_text(json.dumps(result, indent=1))
    log(f"random jitter {result['rj_ps']:.2f} ps rms, window-end jitter {result['window_jitter_ps']:.2f} ps rms "
        f"({result['seconds']} s)")
    return result


def analyse(environment, runs, log):
    """The estimate from the runs' results."""
    vdd = environment["vdd"]
    temperature = float(environment.get("temp") or 27)
    reference, kicked = runs["reference"], runs["kicked"]
    centres, phases, charges = runs["centres"], runs["phases"], runs["charges"]
    sensitivity, resistors, bias_period = runs["sensitivity"], runs["resistors"], runs["period"]

    # ISF of each node
    isfs, nonlinearity = {}, 0.0
    for node in NODES:
        phase, h, deviation, period = isf_of(reference, kicked[node], centres, phases, charges, vdd, log, node)
        isfs[node] = (phase, h)
        nonlinearity = max(nonlinearity, deviation)
    if nonlinearity > LINEARITY_LIMIT:
        raise BenchError(f"kicks are not linear: twice the charge moved the ISF by {100 * nonlinearity:.0f} % "
                         f"of its peak")

    # Sources as timing rates
    f_ring, thermal, thermal_devices, flicker_devices = ring_rates(environment, isfs, KICK_PHASES)
    f_bias, bias_devices = bias_rates(environment, sensitivity, resistors, temperature)
    step = abs(sensitivity["step"])
    rates = {"ring thermal": noise.White(thermal),
             "ring flicker": spectrum_of(f_ring, sum(flicker_devices.values()))}
    for source in RATE_SOURCES[2:]:
        members = [rate for path, rate in bias_devices.items() if group(path) == source]
        if not members:
            raise BenchError(f"no device of the {source} reached ictl or nbias")
        rates[source] = spectrum_of(f_bias, sum(members))
    gain, sigma = noise.loop_gain(list(rates.values()), WINDOW, step)
    log(f"window-end step {step * 1e12:.2f} ps a code, loop gain {gain:.3f}, error at the detector "
        f"{sigma * 1e12:.2f} ps rms")

    # Output spectrum by source
    offsets = noise.offset_grid(BAND[0], BAND[1], OFFSETS)
    tones = noise.bang_bang_tones(WINDOW)
    spectra = {name: noise.restarted_spectrum(offsets, rate, WINDOW, gain) for name, rate in rates.items()}
    spectra["loop dither"] = noise.sequence_spectrum(offsets, noise.QUANTISATION_VARIANCE, step, WINDOW, gain)
    by_source = {name: noise.integrate(offsets, spectra[name], *BAND, tones=tones, width=TONE_WIDTH) * 1e12
                 for name in SOURCES}
    rj = math.sqrt(sum(value ** 2 for value in by_source.values()))
    # the detector's noise is not simulated; what 1 ps rms of it would add
    detector = noise.integrate(offsets, noise.sequence_spectrum(offsets, 1e-24, gain, WINDOW, gain), *BAND,
                               tones=tones, width=TONE_WIDTH) * 1e12
    # Window-end jitter: what is new in each window, and all of it above 10 kHz
    window_sources = {name: math.sqrt(noise.window_change_variance(rate, WINDOW)) * 1e12
                      for name, rate in rates.items()}
    window_jitter = math.sqrt(sum(value ** 2 for value in window_sources.values()))
    window_all = math.sqrt(sum(noise.window_variance(rate, WINDOW, low=BAND[0]) for rate in rates.values())) * 1e12

    # The largest devices of each source
    contributors = []
    device_rates = {path: noise.White(rate) for path, rate in thermal_devices.items()}
    named = [("ring thermal", path, rate) for path, rate in device_rates.items()]
    named += [("ring flicker", path, spectrum_of(f_ring, rate)) for path, rate in flicker_devices.items()]
    named += [(group(path), path, spectrum_of(f_bias, rate)) for path, rate in bias_devices.items()]
    for source in RATE_SOURCES:
        members = [(path, rate) for name, path, rate in named if name == source]
        members.sort(key=lambda item: -float(item[1](1e6)))
        for path, rate in members[:4]:
            value = noise.integrate(offsets, noise.restarted_spectrum(offsets, rate, WINDOW, gain), *BAND,
                                    tones=tones, width=TONE_WIDTH) * 1e12
            contributors.append({"source": source, "device": path, "rj_ps": value})
    contributors.sort(key=lambda item: -item["rj_ps"])

    result = {
        "rj_ps": rj,
        "window_jitter_ps": window_jitter,
        "by_source": by_source,
        "window_by_source": window_sources,
        "window_jitter_all_ps": window_all,
        "spectrum": {"offset_hz": offsets.tolist(),
                     "dbc_hz": {name: noise.phase_noise_dbc(spectra[name], TARGET).tolist() for name in SOURCES},
                     "total_dbc_hz": noise.phase_noise_dbc(sum(spectra.values()), TARGET).tolist(),
                     "tones_hz": tones, "tone_width": TONE_WIDTH},
        "contributors": contributors,
        "isf": {node: {"phase": isfs[node][0].tolist(), "ps_per_fc": (isfs[node][1] * 1e-3).tolist()}
                for node in NODES},
        "isf_nonlinearity_pct": 100 * nonlinearity,
        "period_ps": bias_period * 1e12,
        "window_end_ns": sensitivity["window_end"] * 1e9,
        "step_ps": step * 1e12,
        "dt_end_ictl_ps_per_ua": sensitivity["per_ictl"] * 1e6,
        "dt_end_nbias_ps_per_ua": sensitivity["per_nbias"] * 1e6,
        "loop_gain": gain,
        "detector_ps_per_ps": detector,
        "decision_error_ps": sigma * 1e12,
        "xhigh_bodies_ohm": {resistor["path"]: resistor["ohms"] for resistor in resistors},
        "left_out": LEFT_OUT,
    }
    return result


def figure_name(source):
    return re.sub(r"[^a-z0-9]+", "_", source.lower()).strip("_") + "_ps"


def main():
    log = logger("noise")
    environment = environment_from(os.environ)
    environment["dir"].mkdir(parents=True, exist_ok=True)
    point = operating_point(environment)
    log(f"1 GHz at band {point['band']}, code {point['code']}")
    result = estimate(environment, point["band"], point["code"], log)
    report({"rj_ps": result["rj_ps"], "window_jitter_ps": result["window_jitter_ps"]})
    report({figure_name(source): value for source, value in result["by_source"].items()})
    report({"band_1ghz": point["band"], "code_1ghz": point["code"],
            "step_ps": result["step_ps"], "loop_gain": result["loop_gain"],
            "detector_ps_per_ps": result["detector_ps_per_ps"],
            "isf_nonlinearity_pct": result["isf_nonlinearity_pct"], "noise_seconds": result["seconds"]})


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"noise: failed: {error}", file=sys.stderr)
        sys.exit(1)
