#!/usr/bin/env python3
"""Sizing tables from ngspice sweeps"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if __package__ in (None, ""):
    sys.path.insert(0, str(ROOT))

from model.measure import crossings, read_wrdata  # noqa: E402

VDD = 1.8
TEMPERATURE = 27
DEVICES = ("nfet_01v8", "pfet_01v8")
LENGTHS = (0.15, 0.3, 0.5, 1.0, 2.0)
VDS = 0.9
VGS_START, VGS_STOP, VGS_STEP = 0.2, 1.8, 0.01
GM_ID_POINTS = (5, 10, 15, 20)
GM_ID_QUOTED = 10

CELLS = ("inverter", "nand2")
CURRENTS_UA = (25, 50, 100, 200, 400)
LOADS_FF = (10, 20, 40, 80)
STAGE_LENGTH = 0.3
INVERTER_WN, INVERTER_WP = 1.0, 2.0
FOOTER_W, FOOTER_M = 4.0, 2
HEADER_W, HEADER_M = 4.0, 4
EDGE_RISE, EDGE_FALL, EDGE_TIME, STOP_TIME = 0.5e-9, 15e-9, 50e-12, 30e-9
MAX_STEP = 10e-12

NGSPICE_TIMEOUT = 600
GMID_COLUMNS = ("gm_id", "id_w", "gm_gds", "vgs")
DELAY_COLUMNS = ("current_ua", "load_ff", "delay_ps", "rise_ps", "fall_ps")


def mos(name, drain, gate, source, bulk, device, width, length, multiplier=1):
    """One kit MOS instance with the junction areas of a single finger."""
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    line = (f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{device} "
            f"w={width:g} l={length:g} ad={area:.4g} as={area:.4g} "
            f"pd={perimeter:.4g} ps={perimeter:.4g}")
    if multiplier != 1:
        line += f" m={multiplier}"
    return line


def model_library():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    library = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise RuntimeError(f"no kit model library at {library}")
    return f".lib {library} tt"


def instance_name(device, index):
    return f"xm{device[0]}{index}"


def operating_prefix(device, index):
    return f"@m.{instance_name(device, index)}.msky130_fd_pr__{device}"


def operating_vector(device, index, parameter):
    return f"{operating_prefix(device, index)}[{parameter}]"


def gmid_deck(library, output):
    lines = ["* gm/ID sweep", library, f".temp {TEMPERATURE}", ".option method=trap",
             f"vdn dn 0 {VDS}", f"vdp dp 0 {-VDS}", "vgs gn 0 0", "egp gp 0 gn 0 -1"]

    # place one device of each type and length on shared nodes
    vectors = []
    for device in DEVICES:
        drain, gate = ("dn", "gn") if device.startswith("n") else ("dp", "gp")
        for index, length in enumerate(LENGTHS):
            lines.append(mos(instance_name(device, index), drain, gate, "0", "0",
                             device, 1.0, length))
            vectors += [operating_vector(device, index, p) for p in ("id", "gm", "gds")]

    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(vectors),
              f"dc vgs {VGS_START} {VGS_STOP + VGS_STEP / 2:.4f} {VGS_STEP}",
              f"wrdata {output} " + " ".join(vectors),
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def stage_subcircuits():
    footer = mos("XMf", "vn", "nbias", "vss", "vss", "nfet_01v8",
                 FOOTER_W, STAGE_LENGTH, FOOTER_M)
    header = mos("XMh", "vp", "pbias", "vdd", "vdd", "pfet_01v8",
                 HEADER_W, STAGE_LENGTH, HEADER_M)
    length = STAGE_LENGTH
    wn, wp = INVERTER_WN, INVERTER_WP
    return [
        ".subckt tables_inverter in out vdd vss pbias nbias",
        header,
        mos("XMp", "out", "in", "vp", "vdd", "pfet_01v8", wp, length),
        mos("XMn", "out", "in", "vn", "vss", "nfet_01v8", wn, length),
        footer,
        ".ends",
        # both stack orders in parallel, with the inverter's drive
        ".subckt tables_nand2 a b out vdd vss pbias nbias",
        header,
        mos("XMpa", "out", "a", "vp", "vdd", "pfet_01v8", wp / 2, length, 2),
        mos("XMpb", "out", "b", "vp", "vdd", "pfet_01v8", wp / 2, length, 2),
        mos("XMna1", "out", "a", "x1", "vss", "nfet_01v8", wn, length),
        mos("XMnb1", "x1", "b", "vn", "vss", "nfet_01v8", wn, length),
        mos("XMnb2", "out", "b", "x2", "vss", "nfet_01v8", wn, length),
        mos("XMna2", "x2", "a", "vn", "vss", "nfet_01v8", wn, length),
        footer,
        ".ends",
        ".subckt tables_bias pbias nbias vdd vss",
        mos("XMd", "nbias", "nbias", "vss", "vss", "nfet_01v8", FOOTER_W, STAGE_LENGTH, FOOTER_M),
        mos("XMc", "pbias", "nbias", "vss", "vss", "nfet_01v8", FOOTER_W, STAGE_LENGTH, FOOTER_M),
        mos("XMr", "pbias", "pbias", "vdd", "vdd", "pfet_01v8", HEADER_W, STAGE_LENGTH, HEADER_M),
        ".ends",
    ]


def delay_nodes(cell, current, load):
    tag = f"{cell[0]}{current}_{load}"
    return f"a{tag}", f"y{tag}"


def delay_deck(library, cell, output):
    lines = [f"* Starved {cell} delay", library, f".temp {TEMPERATURE}", ".option method=trap"]
    lines += stage_subcircuits()
    lines += [f"vsupply vdd 0 {VDD}",
              f"vin in 0 pwl(0 0 {EDGE_RISE:g} 0 {EDGE_RISE + EDGE_TIME:g} {VDD} "
              f"{EDGE_FALL:g} {VDD} {EDGE_FALL + EDGE_TIME:g} 0)"]

    # build a driver, stage and load chain for each current and load
    vectors = []
    for current in CURRENTS_UA:
        for load in LOADS_FF:
            node_in, node_out = delay_nodes(cell, current, load)
            tag = node_in[1:]
            pbias, nbias = f"pb{tag}", f"nb{tag}"
            lines += [f"iref{tag} vdd {nbias} {current}u",
                      f"xbias{tag} {pbias} {nbias} vdd 0 tables_bias",
                      f"xdrive{tag} in {node_in} vdd 0 {pbias} {nbias} tables_inverter"]
            if cell == "inverter":
                lines.append(f"xstage{tag} {node_in} {node_out} vdd 0 {pbias} {nbias} "
                             "tables_inverter")
            else:
                lines.append(f"xstage{tag} {node_in} vdd {node_out} vdd 0 {pbias} {nbias} "
                             "tables_nand2")
            lines += [f"xload{tag} {node_out} z{tag} vdd 0 {pbias} {nbias} tables_inverter",
                      f"cload_a{tag} {node_in} 0 {load}f",
                      f"cload_y{tag} {node_out} 0 {load}f",
                      f"cload_z{tag} z{tag} 0 {load}f"]
            vectors += [f"v({node_in})", f"v({node_out})"]

    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(vectors),
              f"tran {MAX_STEP:g} {STOP_TIME:g} 0 {MAX_STEP:g}",
              f"wrdata {output} " + " ".join(vectors),
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ngspice_failure(log):
    """First line of an ngspice log that reports a failure, or None."""
    pattern = re.compile(r"error|could not find|fatal|aborted|timestep too small|singular",
                         re.IGNORECASE)
    for line in log.splitlines():
        if pattern.search(line):
            return line.strip()
    return None


def run_ngspice(deck_text, folder, name):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=NGSPICE_TIMEOUT)
    except FileNotFoundError:
        raise RuntimeError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"ngspice {name} run timed out") from None
    log = result.stdout + result.stderr
    failure = ngspice_failure(log)
    if result.returncode != 0 or failure:
        raise RuntimeError(f"ngspice {name} run failed (exit {result.returncode}): {failure}")
    return log


def gmid_table(data, vector_prefix, width=1.0):
    """gm/ID, ID/W, gm/gds and VGS columns for one device of a DC sweep."""
    try:
        vgs = np.abs(data["v-sweep"])
        drain = np.abs(data[f"{vector_prefix}[id]"])
        gm = data[f"{vector_prefix}[gm]"]
        gds = data[f"{vector_prefix}[gds]"]
    except KeyError as missing:
        raise ValueError(f"sweep output has no vector {missing}") from None
    if len(vgs) < 2:
        raise ValueError("sweep output holds fewer than 2 points")
    if np.any(drain <= 0) or np.any(gm <= 0) or np.any(gds <= 0):
        raise ValueError(f"{vector_prefix} has a drain current, gm or gds that is not positive")
    return {"gm_id": gm / drain, "id_w": drain / width * 1e6, "gm_gds": gm / gds, "vgs": vgs}


def at_gm_id(table, target, column):
    """Value of column where gm/ID last falls through target as VGS rises.

    The last crossing is the most strongly inverted point of that gm/ID,
    and it steps over the bumps that some kit models show in weak
    inversion.
    """
    gm_id = np.asarray(table["gm_id"], dtype=float)
    values = np.asarray(table[column], dtype=float)
    above = np.nonzero(gm_id >= target)[0]
    if not len(above):
        raise ValueError(f"gm/ID never reaches {target}")
    last = above[-1]
    if last == len(gm_id) - 1:
        raise ValueError(f"gm/ID stays above {target} to the end of the sweep")
    fraction = (gm_id[last] - target) / (gm_id[last] - gm_id[last + 1])
    return float(values[last] + fraction * (values[last + 1] - values[last]))


def stage_delay(t, vin, vout, level=VDD / 2):
    """Output-rising and output-falling delays of an inverting stage.

    Each is taken from the first input edge to the first opposite output
    edge after it, 50 % to 50 %.
    """
    delays = []
    for input_edge, output_edge in (("fall", "rise"), ("rise", "fall")):
        start = crossings(t, vin, level, input_edge)
        if not len(start):
            raise ValueError(f"input has no {input_edge} edge")
        finish = crossings(t, vout, level, output_edge)
        finish = finish[finish > start[0]]
        if not len(finish):
            raise ValueError(f"output has no {output_edge} edge after the input {input_edge}")
        delays.append(finish[0] - start[0])
    return tuple(delays)


def delay_table(data, cell):
    rows = {column: [] for column in DELAY_COLUMNS}
    if "time" not in data:
        raise ValueError("transient output has no time vector")
    for current in CURRENTS_UA:
        for load in LOADS_FF:
            node_in, node_out = delay_nodes(cell, current, load)
            try:
                vin, vout = data[f"v({node_in})"], data[f"v({node_out})"]
            except KeyError as missing:
                raise ValueError(f"transient output has no vector {missing}") from None
            rise, fall = stage_delay(data["time"], vin, vout)
            rows["current_ua"].append(current)
            rows["load_ff"].append(load)
            rows["delay_ps"].append((rise + fall) / 2 * 1e12)
            rows["rise_ps"].append(rise * 1e12)
            rows["fall_ps"].append(fall * 1e12)
    return {column: np.array(values, dtype=float) for column, values in rows.items()}


def write_csv(path, table, columns):
    lengths = {len(table[column]) for column in columns}
    if lengths == {0} or len(lengths) != 1:
        raise ValueError(f"table for {path} is empty or ragged")
    with open(path, "w") as output:
        output.write(",".join(columns) + "\n")
        for row in zip(*(table[column] for column in columns)):
            output.write(",".join(f"{value:.6g}" for value in row) + "\n")


def read_csv(path):
    """Read a table written by write_csv into a dict of numpy arrays."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    lines = [line for line in lines if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path} has no rows")
    columns = lines[0].split(",")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(columns):
            raise ValueError(f"{path} line {number} has {len(fields)} fields")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path} line {number} holds a field that is not a number") from None
    data = np.array(rows)
    return {column: data[:, index] for index, column in enumerate(columns)}


def gmid_file(device, length):
    return f"gmid_{device}_l{length:g}".replace(".", "p") + ".csv"


def quoted(table, target, column, form):
    try:
        return form.format(at_gm_id(table, target, column))
    except ValueError:
        return "-"


def delay_at(table, current, load):
    match = (table["current_ua"] == current) & (table["load_ff"] == load)
    if np.count_nonzero(match) != 1:
        raise ValueError(f"delay table has no single row for {current} uA and {load} fF")
    return float(table["delay_ps"][match][0])


def summary(gmid, delay):
    """doc/tables.md text from the gm/ID and delay tables."""
    points = " | ".join(f"gm/ID {point}" for point in GM_ID_POINTS)
    lines = [
        "<!-- Generated by model/tables.py from ngspice sweeps. Do not edit by hand. -->",
        "# Sizing tables",
        "",
        "These values are used to size the hand-written cells. They come from ngspice "
        f"sweeps of the kit devices in schematic at the typical corner (tt, {VDD} V, "
        f"{TEMPERATURE} °C). Run `make tables` to rebuild them. The full tables are the CSV "
        "files that it writes to build/tables.",
        "",
        "## gm/ID",
        "",
        f"Each device is 1 µm wide and biased at |VDS| = {VDS} V, with |VGS| swept from "
        f"{VGS_START} to {VGS_STOP} V. Each row gives ID/W in µA/µm at four values of gm/ID "
        "in 1/V, read where gm/ID last passes the value as VGS rises, and the intrinsic gain "
        f"gm/gds and |VGS| at gm/ID = {GM_ID_QUOTED}. A dash marks a value that the device "
        "does not reach in the sweep. The files gmid_DEVICE_lLENGTH.csv (for example "
        "gmid_nfet_01v8_l0p3.csv) hold the columns gm_id, id_w, gm_gds and vgs.",
    ]
    for device in DEVICES:
        lines += ["", f"### sky130_fd_pr__{device}", "",
                  f"| L (µm) | {points} | gm/gds | VGS (V) |",
                  "|---" * (len(GM_ID_POINTS) + 3) + "|"]
        for length in LENGTHS:
            table = gmid[device, length]
            cells = [quoted(table, point, "id_w", "{:.3g}") for point in GM_ID_POINTS]
            cells.append(quoted(table, GM_ID_QUOTED, "gm_gds", "{:.3g}"))
            cells.append(quoted(table, GM_ID_QUOTED, "vgs", "{:.3f}"))
            lines.append(f"| {length:g} | " + " | ".join(cells) + " |")

    high, higher = CURRENTS_UA[-2], CURRENTS_UA[-1]
    load = 40 if 40 in LOADS_FF else LOADS_FF[-1]
    lines += [
        "",
        "## Starved stage delay",
        "",
        f"The stage is the ring's inverter (Wn = {INVERTER_WN:g} µm, Wp = {INVERTER_WP:g} µm, "
        f"L = {STAGE_LENGTH:g} µm) or a NAND2 with both stack orders in parallel and the same "
        "drive, starved on both rails. An NMOS footer "
        f"({FOOTER_M} × {FOOTER_W:g}/{STAGE_LENGTH:g} µm) and a PMOS header "
        f"({HEADER_M} × {HEADER_W:g}/{STAGE_LENGTH:g} µm) mirror the starving current 1:1. "
        "The stage is driven by a starved inverter and drives one, and each of the three "
        "nodes carries the load capacitance. The NAND2's other input is held high. The "
        "delay is 50 % to 50 % in ps, the mean of the rising and falling output edges. The "
        "files delay_inverter.csv and delay_nand2.csv also give each edge.",
        "",
        "Note that the delay stops scaling with current once the stage's own transistors "
        f"limit it. From {high} to {higher} µA the inverter delay at {load} fF only falls "
        f"from {delay_at(delay['inverter'], high, load):.0f} to "
        f"{delay_at(delay['inverter'], higher, load):.0f} ps.",
    ]
    for cell in CELLS:
        table = delay[cell]
        title = "Inverter" if cell == "inverter" else "NAND2"
        lines += ["", f"### {title}", "",
                  "| I (µA) | " + " | ".join(f"{load} fF" for load in LOADS_FF) + " |",
                  "|---" * (len(LOADS_FF) + 1) + "|"]
        for current in CURRENTS_UA:
            cells = [f"{delay_at(table, current, load):.0f}" for load in LOADS_FF]
            lines.append(f"| {current} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, type=Path, help="folder for the CSV tables")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "tables.md",
                        help="summary to write (default doc/tables.md)")
    arguments = parser.parse_args(argv)
    started = time.monotonic()

    try:
        library = model_library()
        arguments.out.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryDirectory(prefix="tables_") as scratch:
            folder = Path(scratch)
            decks = {"gmid": gmid_deck(library, "gmid.txt")}
            for cell in CELLS:
                decks[cell] = delay_deck(library, cell, f"{cell}.txt")

            # run two ngspice processes at a time
            print(f"tables: running {len(decks)} ngspice sweeps at tt", flush=True)
            with ThreadPoolExecutor(max_workers=2) as pool:
                runs = {name: pool.submit(run_ngspice, text, folder, name)
                        for name, text in decks.items()}
                for name, run in runs.items():
                    run.result()
                    print(f"tables: {name} sweep done after {time.monotonic() - started:.0f} s",
                          flush=True)

            # write the gm/ID tables
            sweep = read_wrdata(folder / "gmid.txt")
            gmid = {}
            for device in DEVICES:
                for index, length in enumerate(LENGTHS):
                    table = gmid_table(sweep, operating_prefix(device, index))
                    gmid[device, length] = table
                    write_csv(arguments.out / gmid_file(device, length), table, GMID_COLUMNS)
            print(f"tables: wrote {len(gmid)} gm/ID tables", flush=True)

            # write the delay tables
            delay = {}
            for cell in CELLS:
                delay[cell] = delay_table(read_wrdata(folder / f"{cell}.txt"), cell)
                write_csv(arguments.out / f"delay_{cell}.csv", delay[cell], DELAY_COLUMNS)
            print(f"tables: wrote {len(delay)} delay tables", flush=True)

        arguments.doc.write_text(summary(gmid, delay))
        print(f"tables: wrote {arguments.doc} after {time.monotonic() - started:.0f} s")
    except (RuntimeError, ValueError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
