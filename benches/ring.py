#!/usr/bin/env python3
"""Ring bench"""

import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

BANDS = 32
TOP_CODE = 1023
FIT_CODES = [0, 341, 682, 1023]
CARRIES = [(32 * k - 1, 32 * k) for k in range(1, 32)]
END_STEPS = [(0, 1), (1022, 1023)]
WINDOW = 20e-9
TARGET = 1000e6
EN_RISE = 0.5e-9
SKIPPED_EDGES = 2
MEASURED_CYCLES = 10
STEPS_PER_CYCLE = 50
WORKERS = 3
CHECK_TOLERANCE = 0.1
KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Next-stage gates on g (buffer, prescaler, counter) and r (detector, restart)
LOAD_G = "12f"
LOAD_R = "7f"


class BenchError(Exception):
    pass


class TooFewEdges(BenchError):
    pass


def log(message):
    print(f"ring: {message}", file=sys.stderr, flush=True)


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def bit_params(code, band):
    names = [f"d{bit}" for bit in range(9, -1, -1)] + [f"b{bit}" for bit in range(4, -1, -1)]
    return dict(zip(names, bits(code, 10) + bits(band, 5)))


def deck(environment, title, body, code=0, band=0, options=""):
    """A deck with iref, dac and ring on their own supplies, and body as its control lines."""
    vdd = environment["vdd"]
    params = bit_params(code, band)
    dac_pins = " ".join(f"dac{bit}" for bit in range(9, -1, -1))
    band_pins = " ".join(f"band{bit}" for bit in range(4, -1, -1))
    lines = [f"* {title}",
             f'.include "{environment["header"]}"',
             f'.include "{environment["netlist"]}"',
             f'.include "{os.path.expandvars(KIT_CELLS)}"',
             "",
             "* Code and band bits, set per run",
             ".param " + " ".join(f"{name}={value}" for name, value in params.items()),
             "",
             "* Supplies, one a block so that each power can be read",
             f"viref vdd_iref 0 {vdd}",
             f"vdac vdd_dac 0 {vdd}",
             f"vring vdd_ring 0 {vdd}",
             f"vbench vbench 0 {vdd}",
             "",
             "* Restart with a 50 ps edge through a source impedance and a kit driver",
             f"vensrc ensrc 0 pwl(0 0 {EN_RISE:.4g} 0 {EN_RISE + 50e-12:.4g} {vdd})",
             "rensrc ensrc enin 100",
             "xendrv enin 0 0 vbench vbench en sky130_fd_sc_hd__buf_2",
             "",
             "* Static levels through a source impedance",
             "venbsrc enbsrc 0 0",
             "renbsrc enbsrc enb 1k"]
    for bit in range(9, -1, -1):
        lines += [f"vdac{bit}src dac{bit}src 0 {{d{bit}*{vdd}}}", f"rdac{bit}src dac{bit}src dac{bit} 1k"]
    for bit in range(4, -1, -1):
        lines += [f"vband{bit}src band{bit}src 0 {{b{bit}*{vdd}}}", f"rband{bit}src band{bit}src band{bit} 1k"]
    lines += ["",
              "* Blocks under test",
              "xiref vdd_iref 0 enb ibias iref",
              f"xdac vdd_dac 0 enb ibias {dac_pins} ictl dac",
              f"xring vdd_ring 0 ictl en {band_pins} g r ring",
              "",
              "* Next stages and routing",
              f"cload_g g 0 {LOAD_G}",
              f"cload_r r 0 {LOAD_R}",
              "cw_g g 0 3f",
              "cw_r r 0 2f",
              "cw_ictl ictl 0 5f",
              "",
              f".options method=trap {options}".rstrip(),
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "set numdgt=12"]
    lines += body
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def set_bits(code, band):
    return [f"alterparam {name}={value}" for name, value in bit_params(code, band).items()] + ["reset"]


def run(environment, name, text):
    """Run one deck in batch mode and return its standard output."""
    folder = environment["dir"]
    path = folder / f"{name}.cir"
    path.write_text(text)
    log(f"running {path.name}")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {path.name} (exit {result.returncode}), see {name}.log")
    for line in result.stdout.splitlines() + result.stderr.splitlines():
        if "error" in line.lower() and "warning" not in line.lower():
            raise BenchError(f"ngspice reported '{line.strip()}' in {path.name}")
    return result.stdout


def printed(output, tag, names):
    """Values that ngspice printed after each 'tag KEY' line, by key.

    print gives twelve digits, where echo gives six, too few for a code step.
    """
    results = {}
    key = None
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == tag:
            key = fields[1]
            results[key] = {}
        elif key is not None and len(fields) == 3 and fields[0] in names and fields[1] == "=":
            if fields[0] in results[key]:
                raise BenchError(f"{fields[0]} printed twice under {tag} {key}")
            try:
                results[key][fields[0]] = float(fields[2])
            except ValueError:
                raise BenchError(f"garbled line '{line.strip()}'") from None
    rows = {}
    for key, values in results.items():
        missing = [name for name in names if name not in values]
        if missing:
            raise BenchError(f"{tag} {key} lacks {', '.join(missing)}")
        if not all(np.isfinite(list(values.values()))):
            raise BenchError(f"{tag} {key} holds a value that is not finite")
        rows[key] = [values[name] for name in names]
    return rows


def dc_currents(environment, codes):
    """Ring supply current (A) and ictl voltage at each code, from .op with the ring halted.

    The ring supply current is its input diode current plus the mirrored
    bias leg, a smooth function of the DAC current, and is the abscissa
    of every gain fit.
    """
    body = []
    for code in codes:
        body += set_bits(code, 0)
        body += ["op", "let current = i(vring)", "let voltage = v(ictl)",
                 f'echo "DC {code}"', "print current voltage", "destroy all"]
    output = run(environment, "ring_dc", deck(environment, "Ring bench, DAC currents", body,
                                               options="reltol=1e-7 abstol=1e-15 vntol=1e-9"))
    rows = printed(output, "DC", ["current", "voltage"])
    table = {int(code): (-current, voltage) for code, (current, voltage) in rows.items()}
    missing = [code for code in codes if code not in table]
    if missing:
        raise BenchError(f"no DC result for codes {missing[:5]}")
    return table


def transient_lines(code, band, period, name, margin=1.3):
    step = period / STEPS_PER_CYCLE
    stop = EN_RISE + (SKIPPED_EDGES + MEASURED_CYCLES + 3) * period * margin
    return set_bits(code, band) + [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                                   f"wrdata {name} v(r)",
                                   "destroy all"]


def ring_frequency(path, vdd):
    """Frequency of r from the rising edges after the first few."""
    data = measure.read_wrdata(path)
    if "time" not in data or "v(r)" not in data:
        raise BenchError(f"{path.name} lacks time or v(r)")
    edges = measure.crossings(data["time"], data["v(r)"], vdd / 2, "rise")
    edges = edges[edges > EN_RISE]
    needed = SKIPPED_EDGES + MEASURED_CYCLES + 1
    if len(edges) < needed:
        raise TooFewEdges(f"{path.name} has {len(edges)} r edges, {needed} needed")
    return measure.frequency(edges[SKIPPED_EDGES:needed])


def sweep(environment, points, periods, worker):
    """Frequencies at (band, code) points, one ngspice run for the lot.

    A point that ran out of edges, because its band is slower than the
    estimate, runs again in a second deck with a longer period.
    """
    frequencies = {}
    for attempt, stretch in enumerate((1, 3)):
        body = []
        for band, code in points:
            body += transient_lines(code, band, periods[band] * stretch, f"ring_tran_{band}_{code}.txt")
        run(environment, f"ring_sweep{worker}_{attempt}",
            deck(environment, f"Ring bench, sweep {worker}, attempt {attempt}", body))
        slow = []
        for band, code in points:
            try:
                frequencies[(band, code)] = ring_frequency(environment["dir"] / f"ring_tran_{band}_{code}.txt",
                                                           environment["vdd"])
            except TooFewEdges:
                slow.append((band, code))
        if not slow:
            return frequencies
        log(f"sweep {worker}: {len(slow)} points again with a longer run")
        points = slow
    raise BenchError(f"bands {sorted({band for band, _ in points})} too slow to measure")


def estimate_periods(environment):
    """Rough period of every band at mid code, from the two ends of the bank.

    Delay grows about linearly with the band capacitance, so the period is
    interpolated in band code.
    """
    body = []
    for band, guess in ((0, 1e-9), (BANDS - 1, 4e-9)):
        body += transient_lines(512, band, guess, f"ring_estimate_{band}.txt", margin=2.5)
    run(environment, "ring_estimate", deck(environment, "Ring bench, period estimate", body))
    fast = 1 / ring_frequency(environment["dir"] / "ring_estimate_0.txt", environment["vdd"])
    slow = 1 / ring_frequency(environment["dir"] / f"ring_estimate_{BANDS - 1}.txt", environment["vdd"])
    return {band: fast + (slow - fast) * band / (BANDS - 1) for band in range(BANDS)}


def gain_fits(currents, frequencies, bands=range(BANDS)):
    """Fit of ln f against ln I for each band through the fit codes, as numpy polynomials.

    One code moves the frequency by about 2e-4, too little to simulate code
    by code. The current at every code that matters comes from .op instead,
    which resolves it to better than 1e-6 of itself, and the ring's gain
    from this cubic through four transient frequencies per band, 6% apart.
    Its slope is good to a few tenths of a percent, which is 0.02 ps on a
    4 ps step, and window_check holds it to a direct window-end run.
    """
    fits = {}
    x = np.log([currents[code][0] for code in FIT_CODES])
    for band in bands:
        y = np.log([frequencies[(band, code)] for code in FIT_CODES])
        fits[band] = np.polynomial.Polynomial.fit(x, y, len(FIT_CODES) - 1)
    return fits


def window_move(fit, current_from, current_to):
    """Window-end move (s) for a current step, from the fitted gain at the start.

    The sign is kept, so a code step that slows the ring shows as a
    negative move and fails the smallest-step row.
    """
    slope = fit.deriv()(np.log(current_from))
    return WINDOW * slope * (current_to - current_from) / current_from


def step_range(currents, fits):
    moves = []
    for band, fit in fits.items():
        for low, high in END_STEPS + CARRIES:
            moves.append(window_move(fit, currents[low][0], currents[high][0]))
    return min(moves), max(moves)


def overlap(frequencies):
    """Smallest overlap of adjacent bands, in percent of the narrower band's width."""
    worst = None
    for band in range(BANDS - 1):
        faster = (frequencies[(band, 0)], frequencies[(band, TOP_CODE)])
        slower = (frequencies[(band + 1, 0)], frequencies[(band + 1, TOP_CODE)])
        width = min(faster[1] - faster[0], slower[1] - slower[0])
        if width <= 0:
            raise BenchError(f"band {band} or {band + 1} does not rise with code")
        share = 100 * (slower[1] - faster[0]) / width
        worst = share if worst is None else min(worst, share)
    return worst


def band_step(frequencies):
    """Largest frequency ratio of adjacent bands at the same code."""
    return max(frequencies[(band, code)] / frequencies[(band + 1, code)]
               for band in range(BANDS - 1) for code in FIT_CODES)


def code_for(fit, currents, frequency):
    """Code whose current gives frequency in a band, taking I linear in code between the ends."""
    low, high = currents[0][0], currents[TOP_CODE][0]
    codes = np.arange(TOP_CODE + 1)
    predicted = np.exp(fit(np.log(low + (high - low) * codes / TOP_CODE)))
    return int(np.argmin(np.abs(predicted - frequency)))


def pick_1ghz(frequencies, currents, fits, target=TARGET):
    """The band holding the target (1 GHz) nearest its mid code, and that code."""
    best = None
    for band, fit in fits.items():
        if not frequencies[(band, 0)] <= target <= frequencies[(band, TOP_CODE)]:
            continue
        code = code_for(fit, currents, target)
        if best is None or abs(code - TOP_CODE / 2) < abs(best[1] - TOP_CODE / 2):
            best = (band, code)
    if best is None:
        raise BenchError(f"no band holds {target / 1e6:.0f} MHz")
    return best


def code_gain(fit, currents, code):
    """Window-end move of one code step and the ictl voltage at a code that may lie between DC codes."""
    codes = sorted(currents)
    current = np.interp(code, codes, [currents[c][0] for c in codes])
    step = (currents[TOP_CODE][0] - currents[0][0]) / TOP_CODE
    voltage = np.interp(code, codes, [currents[c][1] for c in codes])
    return window_move(fit, current, current + step), float(voltage)


def window_check(environment, band, code, cycles):
    """Direct window-end move of one code step, both codes in one tight run.

    Returns, for each code, the time of r's rising edge that ends the
    window and the average supply currents of iref, dac and ring over it.
    The edge is read from the waveform because meas keeps only seven
    digits, 0.01 ps at 20 ns.
    """
    stop = EN_RISE + WINDOW + 2e-9
    span = f"from={EN_RISE:.4g} to={EN_RISE + WINDOW:.4g}"
    body = []
    for step_code in (code, code + 1):
        body += set_bits(step_code, band)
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
                 deck(environment, "Ring bench, window-end check", body,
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


def operating_point(environment, target_hz=TARGET):
    """Band, code and window-end move per code for target_hz, from the bands near it alone.

    The loop bench presets its codes from this, so it sweeps only the bands
    whose estimated mid-code frequency lies within 15 % of the target.
    """
    with ThreadPoolExecutor(max_workers=2) as pool:
        dc_job = pool.submit(dc_currents, environment, FIT_CODES)
        period_job = pool.submit(estimate_periods, environment)
        currents = dc_job.result()
        periods = period_job.result()
    near = [band for band, period in periods.items() if abs(1 / period / target_hz - 1) < 0.15]
    if not near:
        raise BenchError(f"no band lies near {target_hz / 1e6:.0f} MHz")
    points = [(band, code) for band in near for code in FIT_CODES]
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(sweep, environment, points[worker::2], periods, f"near{worker}") for worker in range(2)]
        frequencies = {point: value for job in jobs for point, value in job.result().items()}
    fits = {band: fit for band, fit in gain_fits(currents, frequencies, near).items()}
    band, code = pick_1ghz(frequencies, currents, fits, target_hz)
    move, _ = code_gain(fits[band], currents, code)
    return {"band": band, "code": code, "step_ps": float(move * 1e12)}


PLATES = [f"xbank{stage}.c{bit}" for stage in "gsr" for bit in range(5)]


def settled_plates(environment, band, code, settle=0.6e-6):
    """Mean voltage of every band capacitor's bottom plate after the ring has run for settle.

    A switched-off plate floats and is pumped up by its own switch over the
    first microsecond (doc/notes/ring-bank-drift.md). A deck that starts
    from these voltages starts with the bank settled.
    """
    window = f"from={settle - 20e-9:.4g} to={settle:.4g}"
    body = set_bits(code, band) + [f"tran 20p {settle:.4g} 0 20p"]
    for index, plate in enumerate(PLATES):
        body += [f"meas tran plate{index} avg v(xring.{plate}) {window}", f"let plate_{index} = plate{index}"]
    body += ['echo "PLATES 0"', "print " + " ".join(f"plate_{index}" for index in range(len(PLATES)))]
    output = run(environment, "ring_plates", deck(environment, "Ring bench, settled band plates", body, code, band))
    values = printed(output, "PLATES", [f"plate_{index}" for index in range(len(PLATES))])["0"]
    return dict(zip(PLATES, values))


def environment_from(variables):
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not variables.get(name)]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")
    return {"header": variables["SIGNOFF_HEADER"],
            "netlist": variables["SIGNOFF_NETLIST"],
            "dir": Path(variables["SIGNOFF_DIR"]),
            "vdd": float(variables["SIGNOFF_VDD"]),
            "corner": variables["SIGNOFF_CORNER"]}


def main():
    began = time.time()
    environment = environment_from(os.environ)
    environment["dir"].mkdir(parents=True, exist_ok=True)

    # DAC currents and rough periods, side by side
    codes = sorted(set(FIT_CODES) | {code for pair in END_STEPS + CARRIES for code in pair})
    with ThreadPoolExecutor(max_workers=2) as pool:
        dc_job = pool.submit(dc_currents, environment, codes)
        period_job = pool.submit(estimate_periods, environment)
        currents = dc_job.result()
        periods = period_job.result()

    # Sweep every band at the fit codes
    points = [(band, code) for band in range(BANDS) for code in FIT_CODES]
    shares = [points[worker::WORKERS] for worker in range(WORKERS)]
    frequencies = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(sweep, environment, share, periods, worker) for worker, share in enumerate(shares)]
        for job in jobs:
            frequencies.update(job.result())
    log(f"swept {len(frequencies)} points")

    fits = gain_fits(currents, frequencies)
    step_min, step_max = step_range(currents, fits)

    # Tuning curves for the plot
    curves = {"corner": environment["corner"], "codes": FIT_CODES,
              "bands": [{"band": b, "f_mhz": [frequencies[(b, c)] / 1e6 for c in FIT_CODES]}
                        for b in range(BANDS)]}
    (environment["dir"] / "ring_tuning.json").write_text(json.dumps(curves, indent=1))

    report({"f_low_mhz": frequencies[(BANDS - 1, 0)] / 1e6,
            "f_high_mhz": frequencies[(0, TOP_CODE)] / 1e6,
            "overlap_pct": overlap(frequencies),
            "step_min_ps": step_min * 1e12,
            "step_max_ps": step_max * 1e12,
            "band_step_max": band_step(frequencies)})

    # Check the fitted gain against a direct window-end run at 1 GHz
    band, code = pick_1ghz(frequencies, currents, fits)
    kvco, ictl = code_gain(fits[band], currents, code)
    cycles = round(TARGET * WINDOW)
    first = min(code, TOP_CODE - 1)
    (end_low, iiref, idac, iring), (end_high, *_) = window_check(environment, band, first, cycles)
    direct = end_low - end_high
    log(f"window-end move at band {band} code {code}: direct {direct * 1e12:.3f} ps, "
        f"fitted {kvco * 1e12:.3f} ps")
    if abs(direct - kvco) > CHECK_TOLERANCE * kvco:
        raise BenchError(f"fitted gain {kvco * 1e12:.3f} ps disagrees with the direct "
                         f"{direct * 1e12:.3f} ps")

    vdd = environment["vdd"]
    report({"band_1ghz": band,
            "code_1ghz": code,
            "kvco_ps_per_code": kvco * 1e12,
            "kvco_direct_ps_per_code": direct * 1e12,
            "ictl_v": ictl,
            "ring_power_mw": -iring * vdd * 1e3,
            "dac_power_mw": -idac * vdd * 1e3,
            "iref_power_mw": -iiref * vdd * 1e3,
            "ring_seconds": round(time.time() - began)})


def report(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        log(f"failed: {error}")
        sys.exit(1)
