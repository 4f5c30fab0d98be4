"""Bench helpers"""

import contextlib
import fcntl
import hashlib
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import measure, windows
from model.tuning import (BANDS, FIT_CODES, MID_CODE, TARGET, code_gain, expected_periods, gain_fits, live_bands,
                          pick_1ghz)

KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# ngspice exits 0 after these
FAILURE = re.compile(r"(?i)\berror\b|simulation\(s\) aborted|no such vector|timestep too small|unable to open|"
                     r"mismatched|could not find a valid modelname")


class BenchError(Exception):
    pass


# Simulation slots shared by every bench on the machine. signoff starts every bench and corner at once,
# and more ngspice runs than cores more than halve the machine's throughput, so each run holds a slot.
# Runs wait in one queue of tickets, ordered by the bench's priority and then by arrival. The loop
# bench's chain of runs is the longest and the model bench's the next, so they set PRIORITY 0 and 1
SLOT_FOLDER = Path(tempfile.gettempdir()) / f"blockrestartpll-slots-{os.getuid()}"
SLOT_POLL = 0.5
PRIORITY = 2


def live_tickets(folder):
    """Ticket names of the runs still waiting, in queue order. A ticket whose process has ended is removed."""
    names = []
    for path in folder.glob("ticket-*"):
        try:
            handle = open(path)
        except FileNotFoundError:
            continue
        with handle:
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                names.append(path.name)
                continue
            path.unlink(missing_ok=True)
    return sorted(names)


@contextlib.contextmanager
def queue_ticket(folder, priority):
    """A ticket in the queue, locked for as long as its run waits."""
    if priority not in (0, 1, 2):
        raise ValueError(f"a run's priority is 0, 1 or 2, not {priority!r}")
    name = f"ticket-{priority}-{time.time_ns():020d}-{os.getpid()}-{threading.get_ident()}"
    handle = open(folder / f"new-{name}", "w")
    try:
        # Lock before the ticket shows, so that no other run takes it for a stale one
        fcntl.flock(handle, fcntl.LOCK_EX)
        os.rename(folder / f"new-{name}", folder / name)
        yield name
    finally:
        (folder / name).unlink(missing_ok=True)
        (folder / f"new-{name}").unlink(missing_ok=True)
        handle.close()


def take_slot(folder, cores, ahead):
    """The open, locked handle of a free slot when more slots are free than runs stand ahead, or None."""
    free = 0
    for index in range(cores):
        handle = open(folder / f"slot{index}", "w")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        if free >= ahead:
            return index, handle
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()
        free += 1
    return None


@contextlib.contextmanager
def simulation_slot(priority=None, folder=None, cores=None):
    """Hold a simulation slot while the block runs, after the runs queued ahead of this one."""
    priority = PRIORITY if priority is None else priority
    folder = SLOT_FOLDER if folder is None else folder
    cores = len(os.sched_getaffinity(0)) if cores is None else cores
    if cores < 1:
        raise ValueError(f"a machine needs a core, not {cores!r}")
    folder.mkdir(parents=True, exist_ok=True)
    with queue_ticket(folder, priority) as ticket:
        while True:
            queue = live_tickets(folder)
            taken = take_slot(folder, cores, queue.index(ticket))
            if taken is not None:
                break
            time.sleep(SLOT_POLL)
    index, handle = taken
    try:
        yield index
    finally:
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


def logger(bench):
    """A function that prints progress lines prefixed with the bench's name."""
    def log(message):
        print(f"{bench}: {message}", file=sys.stderr, flush=True)
    return log


def bits(value, width):
    """Bits of value, most significant first."""
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def environment_from(variables):
    """Paths, supply and corner that signoff hands a command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not variables.get(name)]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(variables[name]).is_file():
            raise BenchError(f"{name} names no file: {variables[name]}")
    try:
        vdd = float(variables["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {variables['SIGNOFF_VDD']}") from None
    return {"header": variables["SIGNOFF_HEADER"],
            "netlist": variables["SIGNOFF_NETLIST"],
            "dir": Path(variables["SIGNOFF_DIR"]),
            "vdd": vdd,
            "corner": variables["SIGNOFF_CORNER"],
            "temp": variables.get("SIGNOFF_TEMP"),
            "seed": variables.get("SIGNOFF_SEED")}


def run_bench(main, log):
    """Run a bench's main, and exit non-zero with its reason when a simulation or a measure fails."""
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        log(f"failed: {error}")
        sys.exit(1)


def includes(environment, kit_cells=True):
    """The include lines that every bench deck starts with."""
    lines = [f'.include "{environment["header"]}"', f'.include "{environment["netlist"]}"']
    if kit_cells:
        lines.append(f'.include "{os.path.expandvars(KIT_CELLS)}"')
    return lines


def reference_nodeset(path):
    """A .nodeset near the bias reference's working point, for the reference instance at path.

    The kit's xhigh-po resistor model has a second solution far outside its
    range (the resistor node near -141 V at ss_hot, 1.3 mA from vdd), which
    the operating point can land on. The guess steers it to the working point,
    which the reference's start-up reaches in a power-up transient.
    """
    return f".nodeset v({path}.xm)=0.05 v({path}.x)=0.6 v({path}.pg)=1.1 v({path}.y)=1.4"


def dac_nodeset(path, ibias):
    """A .nodeset near the DAC's working point, for the DAC instance at path fed from node ibias.

    The DAC's filter resistors are of the same xhigh-po model, and an operating
    point at ss_hot has landed with their node nb near 7.3 kV and ibias at
    -0.57 V, with the reference itself at its working point.
    """
    return f".nodeset v({ibias})=1.4 v({path}.nc)=1.4 v({path}.nbr)=0.7 v({path}.nb)=0.7"


def failure(text, ignore=None):
    """The first line of an ngspice log that reports a failure, or None.

    ignore is a compiled pattern whose matches are cut from each line first.
    """
    for line in text.splitlines():
        checked = ignore.sub("", line) if ignore is not None else line
        if FAILURE.search(checked) and "warning" not in checked.lower():
            return line.strip()[:200]
    return None


CPU_LEDGER = "cpu_seconds.txt"
_ledger_lock = threading.Lock()


def finish(process, folder, name, block=True):
    """Reap an ngspice process and add its user and system time to the folder's ledger; its exit code.

    With block False, None while the process still runs. The process must
    not have been waited for, or its CPU time is lost.
    """
    pid, status, usage = os.wait4(process.pid, 0 if block else os.WNOHANG)
    if pid == 0:
        return None
    process.returncode = os.waitstatus_to_exitcode(status)
    with _ledger_lock, open(Path(folder) / CPU_LEDGER, "a") as ledger:
        ledger.write(f"{name} {usage.ru_utime + usage.ru_stime:.2f}\n")
    return process.returncode


def end(process, deck_path):
    """Kill a run and book its time.

    Popen.kill would reap a run that has just ended, and its CPU time with it,
    so the signal goes to the pid, which stays reserved until finish reaps it.
    """
    os.kill(process.pid, signal.SIGKILL)
    finish(process, deck_path.parent, deck_path.name)


def ledger_total(folder):
    """CPU seconds of every run in a folder's ledger, by deck name and in all."""
    runs = {}
    for number, line in enumerate((Path(folder) / CPU_LEDGER).read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{CPU_LEDGER} line {number} is not 'deck seconds': {line!r}")
        seconds = float(fields[1])
        if not seconds >= 0:
            raise ValueError(f"{CPU_LEDGER} line {number} gives a negative time: {line!r}")
        runs[fields[0]] = runs.get(fields[0], 0.0) + seconds
    return runs, sum(runs.values())


# Shared runs. The loop and model benches read the same plant at each corner: the ring's sweeps,
# its free-running tuning, the probe and the held staircase are the same decks on the same cells.
# A deck that a signoff run has already simulated in another bench's folder is run once and its
# outputs are copied, keyed by the deck's text and the contents of the project's files that it
# includes. The store lies beside the run's spec folder, which signoff empties at every run
SHARED_RUNS = "shared_runs"
DONE = "done"
INCLUDE = re.compile(r'(?im)^\s*\.(?:include|lib)\s+"?([^"\s]+)"?')
WRDATA = re.compile(r"(?im)^\s*wrdata\s+(\S+)")
# Output that the store cannot name, or a deck that reads files beside it
UNSHARED = re.compile(r"(?im)^\s*(?:write|wrs2p|hardcopy|snsave|shell|codemodel|load|source)\b|"
                      r"^\s*(?:print|echo)\b[^\n]*>|d_cosim|\bfile\s*=")


def shared_folder(folder):
    """The store of shared runs for a run folder that lies at RUN/spec/BENCH/CORNER, else None."""
    folder = Path(folder).resolve()
    if len(folder.parents) < 3 or folder.parents[1].name != "spec":
        return None
    return folder.parents[2] / SHARED_RUNS


def deck_key(folder, text):
    """A hash of a deck and of every project file that it includes, or None for a deck that cannot be shared.

    The run folder's own path and comment lines are taken out of the text
    (signoff names the bench in the cells' first line), so that the same
    deck in two benches' folders gets the same key. Kit files are taken by path,
    and the project's (the header, the cells) by their contents, through
    their own includes. A deck with an output other than wrdata, or that
    reads a file the key does not cover, is not shared.
    """
    folder = Path(folder).resolve()
    kit = os.environ.get("PDK_ROOT")
    digest = hashlib.sha256()
    pending, seen = [(None, text)], set()
    while pending:
        source, content = pending.pop(0)
        if source is None and UNSHARED.search(content):
            return None
        digest.update(content_of(content, folder).encode())
        for name in INCLUDE.findall(content):
            path = Path(os.path.expandvars(name))
            path = path if path.is_absolute() else folder / path
            if path in seen:
                continue
            seen.add(path)
            if kit and str(path).startswith(kit.rstrip("/") + "/"):
                digest.update(f"kit {path}".encode())
                continue
            if not path.is_file():
                return None
            pending.append((path, path.read_text(errors="replace")))
    return digest.hexdigest()


def content_of(text, folder):
    """A deck's or an included file's lines as ngspice reads them: no comment lines, the run folder as {run}."""
    lines = [line for line in text.replace(str(folder), "{run}").splitlines() if not line.lstrip().startswith("*")]
    return "\n".join(lines)


@contextlib.contextmanager
def shared_run(folder, text):
    """Hold the store entry of a deck while it runs: its folder, or None when the deck is not shared.

    A second bench with the same deck waits here, outside the simulation
    slots, until the first has run it, and then finds the entry done.
    """
    store = shared_folder(folder)
    key = None if store is None else deck_key(folder, text)
    if key is None:
        yield None
        return
    entry = store / key
    entry.mkdir(parents=True, exist_ok=True)
    with open(store / f"{key}.lock", "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield entry
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def reuse(entry, folder, text):
    """Copy a done entry's outputs into the run folder; its standard output and log, or None when not done."""
    if entry is None or not (entry / DONE).exists():
        return None
    for name in WRDATA.findall(text):
        shutil.copyfile(entry / Path(name).name, Path(folder) / name)
    return (entry / "stdout.txt").read_text(), (entry / "log.txt").read_text()


def store(entry, folder, text, stdout, log_text):
    """Keep a successful run's outputs, standard output and log in its entry, and mark it done last."""
    if entry is None:
        return
    for name in WRDATA.findall(text):
        shutil.copyfile(Path(folder) / name, entry / Path(name).name)
    (entry / "stdout.txt").write_text(stdout)
    (entry / "log.txt").write_text(log_text)
    (entry / DONE).write_text(f"{folder}\n")


def run(environment, name, text, ignore=None):
    """Write deck name.cir in the bench folder, run it in batch mode and return its standard output.

    ignore is a compiled pattern of expected messages, cut from each line
    before the failure check. A deck that another bench of the same signoff
    run has simulated is not run again: its outputs are copied (shared_run).
    """
    folder = environment["dir"]
    path = folder / f"{name}.cir"
    path.write_text(text)
    with shared_run(folder, text) as entry:
        reused = reuse(entry, folder, text)
        if reused is not None:
            print(f"{environment['corner']}: {path.name} reused from {(entry / DONE).read_text().strip()}",
                  file=sys.stderr, flush=True)
            (folder / f"{name}.log").write_text(reused[1])
            return reused[0]
        with simulation_slot(), tempfile.TemporaryFile("w+") as output, tempfile.TemporaryFile("w+") as errors:
            print(f"{environment['corner']}: running {path.name}", file=sys.stderr, flush=True)
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=errors,
                                       text=True)
            code = finish(process, folder, path.name)
            output.seek(0)
            errors.seek(0)
            stdout, stderr = output.read(), errors.read()
        (folder / f"{name}.log").write_text(stdout + stderr)
        if code != 0:
            raise BenchError(f"ngspice failed on {path.name} (exit {code}), see {name}.log")
        found = failure(stdout + "\n" + stderr, ignore)
        if found:
            raise BenchError(f"ngspice reported '{found}' in {path.name}")
        store(entry, folder, text, stdout, stdout + stderr)
    return stdout


def run_watched(deck_path, log_path, ignore=None, poll=5, stop=None):
    """Run a long deck, killing it as soon as its log shows a failure or stop (an Event) is set."""
    stop = threading.Event() if stop is None else stop
    with simulation_slot(), open(log_path, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent, stdout=handle,
                                   stderr=subprocess.STDOUT)
        while finish(process, deck_path.parent, deck_path.name, block=False) is None:
            if stop.wait(poll):
                end(process, deck_path)
                raise BenchError(f"{deck_path.name} stopped before its end")
            found = failure(Path(log_path).read_text(errors="replace"), ignore)
            if found:
                end(process, deck_path)
                raise BenchError(f"ngspice failed on {deck_path.name}: {found}; see {log_path}")
    found = failure(Path(log_path).read_text(errors="replace"), ignore)
    if process.returncode != 0 or found:
        raise BenchError(f"ngspice failed on {deck_path.name}: {found or 'exit code'}; see {log_path}")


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


def report(figures):
    """Print figures as name = value lines, which signoff judges."""
    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


# Ring, DAC and reference deck
EN_RISE = 0.5e-9
SKIPPED_EDGES = 2
MEASURED_CYCLES = 10
STEPS_PER_CYCLE = 50
SHORT_RUN_PERIODS = 15

# Next-stage gates on g (buffer, prescaler, counter) and r (detector, restart)
LOAD_G = "12f"
LOAD_R = "7f"


class TooFewEdges(BenchError):
    pass


def bit_params(code, band):
    names = [f"d{bit}" for bit in range(9, -1, -1)] + [f"b{bit}" for bit in range(4, -1, -1)]
    return dict(zip(names, bits(code, 10) + bits(band, 5)))


def set_bits(code, band):
    return [f"alterparam {name}={value}" for name, value in bit_params(code, band).items()] + ["reset"]


def alter_bits(code, band, vdd):
    """Control lines that set the code and band bits on their sources.

    Use these between analyses in place of set_bits, whose reset parses the
    whole deck again. An altered source takes effect at the next analysis
    and gives the same operating point and waveform.
    """
    sources = [f"vdac{bit}src" for bit in range(9, -1, -1)] + [f"vband{bit}src" for bit in range(4, -1, -1)]
    return [f"alter {source} dc = {value * vdd}" for source, value in zip(sources, bit_params(code, band).values())]


def ring_deck(environment, title, body, code=0, band=0, options=""):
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


def run_stop(period, margin=1.3):
    """End of a ring run whose period is roughly known, with room for the edges it needs."""
    return EN_RISE + (SKIPPED_EDGES + MEASURED_CYCLES + 3) * period * margin


def transient_lines(code, band, vdd, period, stop, name):
    step = period / STEPS_PER_CYCLE
    return alter_bits(code, band, vdd) + [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                                          f"wrdata {name} v(r)",
                                          "destroy all"]


def read_r(path):
    """Time and v(r) of a ring run."""
    data = measure.read_wrdata(path)
    if "time" not in data or "v(r)" not in data:
        raise BenchError(f"{path.name} lacks time or v(r)")
    return data["time"], data["v(r)"]


def ring_frequency(path, vdd, until=None):
    """Frequency of r from the rising edges after the first few, counting only edges before until if given."""
    time, level = read_r(path)
    edges = measure.crossings(time, level, vdd / 2, "rise")
    edges = edges[edges > EN_RISE]
    if until is not None:
        edges = edges[edges < until]
    needed = SKIPPED_EDGES + MEASURED_CYCLES + 1
    if len(edges) < needed:
        raise TooFewEdges(f"{path.name} has {len(edges)} r edges, {needed} needed")
    return measure.frequency(edges[SKIPPED_EDGES:needed])


def ring_stopped(path, vdd):
    """Level (V) at which r has settled, or None while it still swings.

    A ring that stops oscillating sits at a DC level. It has settled when r
    crosses vdd/2 nowhere in the second half of the run and moves by less
    than 5 % of vdd over its last quarter.
    """
    time, level = read_r(path)
    if len(time) < 8:
        raise BenchError(f"{path.name} has {len(time)} points")
    second_half = time >= time[0] + (time[-1] - time[0]) / 2
    last_quarter = time >= time[0] + 3 * (time[-1] - time[0]) / 4
    if len(measure.crossings(time[second_half], level[second_half], vdd / 2, "rise")) > 0:
        return None
    if np.ptp(level[last_quarter]) >= 0.05 * vdd:
        return None
    return float(np.mean(level[last_quarter]))


def dc_currents(environment, codes):
    """Ring supply current (A) and ictl voltage at each code, from .op with the ring halted.

    The ring supply current is its input diode current plus the mirrored
    bias leg, a smooth function of the DAC current, and is the abscissa
    of every gain fit.
    """
    body = []
    for code in codes:
        body += alter_bits(code, 0, environment["vdd"])
        body += ["op", "let current = i(vring)", "let voltage = v(ictl)",
                 f'echo "DC {code}"', "print current voltage", "destroy all"]
    output = run(environment, "ring_dc", ring_deck(environment, "Ring bench, DAC currents", body,
                                               options="reltol=1e-7 abstol=1e-15 vntol=1e-9"))
    rows = printed(output, "DC", ["current", "voltage"])
    table = {int(code): (-current, voltage) for code, (current, voltage) in rows.items()}
    missing = [code for code in codes if code not in table]
    if missing:
        raise BenchError(f"no DC result for codes {missing[:5]}")
    return table


def estimate_periods(environment):
    """Rough period of every band at mid code, from the two ends of the bank.

    Delay grows about linearly with the band capacitance, so the period is
    interpolated in band code. The runs stop at run_stop's usual margin over
    the guessed periods, and again at 2.5 times the guesses if that holds
    too few edges. The time step follows the guess alone, so the edges read
    are the same in both.
    """
    vdd = environment["vdd"]
    guesses = {0: 1e-9, BANDS - 1: 4e-9}
    for margin in (1.3, 2.5):
        body = ["save v(r)"]
        limits = {}
        for band, guess in guesses.items():
            stop = run_stop(guess, margin)
            limits[band] = stop - 3 * guess / STEPS_PER_CYCLE
            body += transient_lines(MID_CODE, band, vdd, guess, stop, f"ring_estimate_{band}.txt")
        run(environment, "ring_estimate", ring_deck(environment, "Ring bench, period estimate", body))
        try:
            fast, slow = (1 / ring_frequency(environment["dir"] / f"ring_estimate_{band}.txt", vdd, limits[band])
                          for band in guesses)
        except TooFewEdges:
            if margin == 2.5:
                raise
            continue
        return {band: fast + (slow - fast) * band / (BANDS - 1) for band in range(BANDS)}


def currents_and_periods(environment, codes):
    """DC currents at codes and the rough period of every band, from two decks side by side."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        dc_job = pool.submit(dc_currents, environment, codes)
        period_job = pool.submit(estimate_periods, environment)
        return dc_job.result(), period_job.result()


def short_sweep(environment, points, periods, guesses, worker):
    """Frequencies from runs that stop SHORT_RUN_PERIODS expected periods after en rises.

    Each run keeps the time step of the full run. Its last three steps are
    not read, because ngspice shortens the final step to land on the stop
    time, so every edge read falls on the time points of the full run.
    Returns the frequencies and the points that lack edges, split into rings
    that still swing and rings that have settled at a DC level.
    """
    vdd = environment["vdd"]
    body = ["save v(r)"]
    limits = {}
    for band, code in points:
        step = periods[band] / STEPS_PER_CYCLE
        stop = EN_RISE + SHORT_RUN_PERIODS * guesses[(band, code)]
        limits[(band, code)] = stop - 3 * step
        body += transient_lines(code, band, vdd, periods[band], stop, f"ring_tran_{band}_{code}.txt")
    run(environment, f"ring_sweep{worker}_short", ring_deck(environment, f"Ring bench, sweep {worker}, short", body))

    frequencies, swinging, settled = {}, [], []
    for band, code in points:
        path = environment["dir"] / f"ring_tran_{band}_{code}.txt"
        try:
            frequencies[(band, code)] = ring_frequency(path, vdd, until=limits[(band, code)])
        except TooFewEdges:
            (swinging if ring_stopped(path, vdd) is None else settled).append((band, code))
    return frequencies, swinging, settled


def sweep(environment, points, periods, worker, log=None, guesses=None):
    """Frequencies at (band, code) points, one ngspice run for the lot.

    A point that ran out of edges, because its band is slower than the
    estimate, runs again in a second deck with a longer period. A ring that
    has stopped at a DC level by then is swept as 0 Hz.

    guesses, the expected period at each point, add a first deck whose runs
    stop soon after the last needed edge. The points it cannot measure go on
    as without guesses, except that a ring already settled there goes
    straight to the longer period.
    """
    vdd = environment["vdd"]
    frequencies = {}
    batches = [list(points), []]
    if guesses is not None:
        frequencies, swinging, settled = short_sweep(environment, points, periods, guesses, worker)
        batches = [swinging, settled]
        if log is not None and swinging + settled:
            log(f"sweep {worker}: {len(swinging) + len(settled)} points again after the short run")

    slow = []
    for attempt, stretch in enumerate((1, 3)):
        points = slow + batches[attempt]
        if not points:
            continue
        body = ["save v(r)"]
        for band, code in points:
            period = periods[band] * stretch
            body += transient_lines(code, band, vdd, period, run_stop(period), f"ring_tran_{band}_{code}.txt")
        run(environment, f"ring_sweep{worker}_{attempt}",
            ring_deck(environment, f"Ring bench, sweep {worker}, attempt {attempt}", body))
        slow = []
        for band, code in points:
            try:
                frequencies[(band, code)] = ring_frequency(environment["dir"] / f"ring_tran_{band}_{code}.txt", vdd)
            except TooFewEdges:
                slow.append((band, code))
        if log is not None and attempt == 0 and slow:
            log(f"sweep {worker}: {len(slow)} points again with a longer run")

    # Name rings that stopped, and fail on any that still swing
    for band, code in slow:
        level = ring_stopped(environment["dir"] / f"ring_tran_{band}_{code}.txt", vdd)
        if level is None:
            raise BenchError(f"band {band} at code {code} too slow to measure")
        if log is not None:
            log(f"sweep {worker}: ring stopped at band {band}, code {code}, r at {level:.3f} V")
        frequencies[(band, code)] = 0.0
    return frequencies


def operating_point(environment, target_hz=TARGET):
    """Band, code and window-end move per code for target_hz, from the bands near it alone.

    The loop bench presets its codes from this, so it sweeps only the bands
    whose estimated mid-code frequency lies within 15 % of the target.
    """
    currents, periods = currents_and_periods(environment, FIT_CODES)
    near = [band for band, period in periods.items() if abs(1 / period / target_hz - 1) < 0.15]
    if not near:
        raise BenchError(f"no band lies near {target_hz / 1e6:.0f} MHz")
    points = [(band, code) for band in near for code in FIT_CODES]
    guesses = expected_periods(periods, currents, points)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(sweep, environment, points[worker::2], periods, f"near{worker}", guesses=guesses)
                for worker in range(2)]
        frequencies = {point: value for job in jobs for point, value in job.result().items()}
    live = [band for band in live_bands(frequencies) if band in near]
    if not live:
        raise BenchError(f"the ring stopped in every band near {target_hz / 1e6:.0f} MHz")
    fits = gain_fits(currents, frequencies, live)
    band, code = pick_1ghz(frequencies, currents, fits, target_hz)
    move, _ = code_gain(fits[band], currents, code)
    return {"band": band, "code": code, "step_ps": float(move * 1e12), "currents": currents, "fits": fits,
            "frequencies": frequencies, "periods": periods}



# Whole transistor deck with its control inputs from sources
ROOT = Path(__file__).resolve().parents[1]
WHOLE_PROBES = ["v(ref)", "v(xpll.en)", "v(xpll.g)", "v(xpll.r)", "v(early)", "v(phase)", "v(overrun)",
                *[f"v(dac{bit})" for bit in range(9, -1, -1)]]
REFERENCE = "pulse(0 {vdd} 2n 100p 100p 4.9n 10n)"
FREERUN_START = 1e-9
# rst falls just after the 12 ns reference edge, as the logic releases it on a reference edge,
# so the first restart is the one at 32 ns
WHOLE_RESET = 12.4e-9

# Fine steps through the restart gate. At 50 steps a cycle the whole deck's decision did not
# follow its own restart error: at tt windows 11 to 14 ps early read late and windows 7 ps
# early read early, and the cut between early and late lay 8 ps from where a deck with
# 5 ps steps throughout put it (doc/notes/whole-deck-gate-step.md). Breakpoints every
# GATE_STEP from GATE_FROM to GATE_UNTIL after each restart's reference source edge make
# ngspice step finely where the ring meets en, the detector samples and the ring relaunches,
# and leave the rest of the window at 50 steps a cycle. The region holds en's rise (150 to
# 220 ps after the restart edge) and the sense amplifier's split; from 0.1 to 0.9 ns it gave
# the same decisions within 0.8 ps at tt and ss_hot, with 45 % more time points. Both the
# sources' decks (rst at WHOLE_RESET) and the loop's (the logic's reset) restart at the odd
# reference edges, 12 ns and every 20 ns on; check_gate_steps fails a run whose restarts
# fell elsewhere.
FIRST_RESTART_EDGE = 12e-9
GATE_SOURCE = "vgatestep"
GATE_STEP = 4e-12
GATE_FROM = 0.2e-9
GATE_UNTIL = 0.66e-9


def gate_steps(stop, first=FIRST_RESTART_EDGE, period=windows.WINDOW):
    """Deck lines of a source whose corners are breakpoints every GATE_STEP through each restart.

    The source drives a resistor alone, so it adds breakpoints and nothing
    else. Its level alternates so that no two corners are alike.
    """
    if not stop > first + GATE_FROM:
        raise ValueError(f"a run that stops at {stop!r} s reaches no restart edge")
    count = int(round((GATE_UNTIL - GATE_FROM) / GATE_STEP))
    points = ["0 0"]
    edge = first
    while edge + GATE_FROM < stop:
        for k in range(count + 1):
            when = edge + GATE_FROM + k * GATE_STEP
            if when >= stop:
                break
            points.append(f"{when:.10g} {len(points) % 2}")
        edge += period
    return [f"* Breakpoints every {GATE_STEP * 1e12:.0f} ps through each restart (fine steps at the gate)",
            f"{GATE_SOURCE} gatestep 0 pwl({' '.join(points)})",
            "rgatestep gatestep 0 1meg"]


def check_gate_steps(restarts, first=FIRST_RESTART_EDGE, period=windows.WINDOW):
    """Fail when a restart edge did not fall between its reference source edge and its fine-step region."""
    restarts = np.asarray(restarts, dtype=float)
    if not len(restarts):
        raise BenchError("no restart edge to check against the fine-step regions")
    edges = first + np.round((restarts - first) / period) * period
    after = restarts - edges
    outside = (after < 0) | (after > GATE_FROM)
    if outside.any():
        raise BenchError(f"restart edge at {restarts[outside][0] * 1e9:.3f} ns lies "
                         f"{after[outside][0] * 1e12:.0f} ps after its reference source edge, "
                         f"outside 0 to {GATE_FROM * 1e12:.0f} ps, where the fine-step region opens")


def whole_deck(environment, title, band, trim, schedule, stop, freerun=False, probes=WHOLE_PROBES, name="whole",
               reference=REFERENCE, ratio=20, until=None, step=None, raw=False):
    """The whole transistor deck with the logic replaced by sources.

    schedule lists (time, code) changes of the DAC code, the first at 0.
    The code bits reach the DAC through a bridge and kit buffers, as the logic's do.
    With freerun, freerun rises at FREERUN_START and the ring runs free.
    reference is the reference source's waveform, with {vdd} for the supply.
    until is (condition, not_before, after): the run ends after seconds past
    the first time from not_before on that the ngspice condition holds, or
    at stop. step is the largest time step, STEPS_PER_CYCLE a ns unless given.
    With the standard reference and the ring not free, the deck steps
    finely through each restart (gate_steps). With raw, every node and
    current is saved and written to name.raw in binary instead of the probes.
    """
    gate = reference == REFERENCE and not freerun
    vdd = environment["vdd"]
    step = step or 1e-9 / STEPS_PER_CYCLE
    edge = 50e-12
    lines = [f"* Whole deck, {title}",
             *includes(environment, kit_cells=False),
             f'.include "{ROOT / "cells" / "pll.spice"}"',
             f'.include "{os.path.expandvars(KIT_CELLS)}"',
             "",
             "* Supplies; the IP and the code buffers draw from vdd",
             f"vdd vdd 0 {vdd}",
             f"vbench vbench 0 {vdd}",
             "",
             "* Reference through a source impedance and a kit driver",
             f"vrefsrc refsrc 0 {reference.format(vdd=vdd)}",
             "rsource refsrc refin 50",
             "xrefdrv refin 0 0 vbench vbench ref sky130_fd_sc_hd__clkbuf_4",
             "",
             "* Code bits through the logic's output bridges and kit buffers. Any XSPICE instance makes",
             "* ngspice take a third more time points in a window's free-running part, so a deck without",
             "* one runs its ring slower than the loop deck does at the same code",
             f".model code_sense adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=10p fall_delay=10p",
             f".model code_drive dac_bridge out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} t_rise=50p t_fall=50p",
             f"acodesense [{' '.join(f'dac{bit}src' for bit in range(10))}] "
             f"[{' '.join(f'd_dac{bit}' for bit in range(10))}] code_sense",
             f"acodedrive [{' '.join(f'd_dac{bit}' for bit in range(10))}] "
             f"[{' '.join(f'dac{bit}in' for bit in range(10))}] code_drive"]
    for bit in range(10):
        points = []
        for index, (when, code) in enumerate(schedule):
            level = vdd * ((code >> bit) & 1)
            if index == 0:
                points.append(f"0 {level}")
            else:
                before = vdd * ((schedule[index - 1][1] >> bit) & 1)
                points += [f"{when:.6g} {before}", f"{when + edge:.6g} {level}"]
        lines += [f"vdac{bit}src dac{bit}src 0 pwl({' '.join(points)})",
                  f"xdac{bit}buf dac{bit}in 0 0 vdd vdd dac{bit} sky130_fd_sc_hd__buf_1"]
    lines += ["", "* Static levels through a source impedance"]
    statics = {**{f"band{bit}": (band >> bit) & 1 for bit in range(5)},
               **{f"trim{bit}": (trim >> bit) & 1 for bit in range(5)},
               **{f"ratio{bit}": (ratio >> bit) & 1 for bit in range(5)},
               "cal": 0, "enb": 0}
    for pin, value in statics.items():
        lines += [f"v{pin}src {pin}src 0 {value * vdd}", f"r{pin}src {pin}src {pin} 1k"]
    freerun_source = f"pwl(0 0 {FREERUN_START:.4g} 0 {FREERUN_START + edge:.4g} {vdd})" if freerun else "0"
    lines += [f"vfreerunsrc freerunsrc 0 {freerun_source}", "rfreerunsrc freerunsrc freerun 1k",
              "", "* rst as the logic drives it, through a kit buffer",
              f"vrstsrc rstsrc 0 pwl(0 {vdd} {WHOLE_RESET:.4g} {vdd} {WHOLE_RESET + edge:.4g} 0)",
              "xrstdrv rstsrc 0 0 vdd vdd rst sky130_fd_sc_hd__buf_1"]

    dac_pins = " ".join(f"dac{bit}" for bit in range(9, -1, -1))
    band_pins = " ".join(f"band{bit}" for bit in range(4, -1, -1))
    trim_pins = " ".join(f"trim{bit}" for bit in range(4, -1, -1))
    ratio_pins = " ".join(f"ratio{bit}" for bit in range(4, -1, -1))
    lines += ["",
              "* The IP",
              reference_nodeset("xpll.xiref"),
              f"xpll vdd 0 ref out early overrun phase count {dac_pins} {band_pins} {trim_pins} cal freerun "
              f"{ratio_pins} enb rst pll",
              "",
              "* Link clock tree and the logic's input gates",
              "cload out 0 0.5p",
              *[f"x{pin}load {pin} 0 0 vdd vdd {pin}_load sky130_fd_sc_hd__buf_1"
                for pin in ("early", "overrun", "phase", "count")],
              "",
              *(gate_steps(stop) if gate else []),
              ".options method=trap klu",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=12",
              "save all" if raw else f"save {' '.join(probes)}",
              *ending_lines(until, stop),
              f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
              *resume_lines(until, stop),
              *(["set filetype=binary", f"write {name}.raw"] if raw else [f"wrdata {name}.txt {' '.join(probes)}"]),
              "quit",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def ending_lines(until, stop):
    """A breakpoint where the until condition first holds, before the tran line."""
    if until is None:
        return []
    condition, not_before, _ = until
    if not 0 <= not_before < stop:
        raise ValueError(f"the condition is watched from {not_before!r} s, outside the run")
    return [f"stop when {condition} when time > {not_before:.6g}"]


def resume_lines(until, stop):
    """Run on for the after time once the breakpoint has been met, after the tran line.

    ngspice starts the analysis again on resume once it has run to its end,
    so the run resumes only when it stopped early.
    """
    if until is None:
        return []
    _, _, after = until
    if not after > 0:
        raise ValueError(f"the time after the condition must be positive, not {after!r}")
    return ["let last = time[length(time) - 1]",
            f"if last < {stop - 1e-12:.9g}",
            f"let until = last + {after:.6g}",
            "delete all",
            "stop when time > $&until",
            "resume",
            "end"]


def read_whole(path, vdd, gated):
    """A whole deck's wrdata columns; a gated run fails when a restart edge fell outside its fine steps."""
    data = measure.read_wrdata(path)
    if gated:
        check_gate_steps(windows.restart_edges(data, vdd, tail=0)[0])
    return data


def run_whole(environment, name, text):
    """Run a whole deck written by whole_deck and return its wrdata columns."""
    run(environment, name, text)
    return read_whole(environment["dir"] / f"{name}.txt", environment["vdd"], GATE_SOURCE in text)


FREERUN_SKIP = 4
FREERUN_CYCLES = 12


def freerun_frequency(environment, band, code, frequency_guess, trim, name, step=None):
    """Frequency of g with the ring running free in the whole deck, from the g falls after the first few."""
    stop = FREERUN_START + (FREERUN_SKIP + FREERUN_CYCLES + 4) * 1.3 / frequency_guess
    deck = whole_deck(environment, f"free-running ring, band {band}, code {code}", band, trim, [(0, code)], stop,
                      freerun=True, probes=["v(xpll.g)"], name=name, step=step)
    data = run_whole(environment, name, deck)
    edges = measure.crossings(data["time"], data["v(xpll.g)"], environment["vdd"] / 2, "fall")
    edges = edges[edges > FREERUN_START]
    needed = FREERUN_SKIP + FREERUN_CYCLES + 1
    if len(edges) < needed:
        raise BenchError(f"{name} has {len(edges)} g falls in freerun, {needed} needed")
    return measure.frequency(edges[FREERUN_SKIP:needed])
