"""Node voltage range: the highest and lowest voltage of every node of a run"""

from pathlib import Path

import numpy as np

# The kit's operating voltages for the 1.8 V nfet_01v8 and pfet_01v8 (Device Details, 1.8 V NMOS and
# PMOS FET): VGS and VDS from 0 to 1.95 V, VBS from +0.3 to -1.95 V. Every body is at vdd or vss, so a
# node above HIGH puts more than 1.95 V across a device whose other terminal is at vss, and a node
# below LOW forward-biases an nfet junction by more than 0.3 V.
HIGH = 1.95
LOW = -0.3


def read_raw(path):
    """The vectors of an ngspice binary raw file of a real transient analysis, by name.

    Node voltages are named as ngspice names them (v(a.b) or a.b both read
    as a.b), currents keep their #branch names.
    """
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path} has no Binary: section")
    header = blob[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    reading = False
    for line in header:
        if reading:
            parts = line.split()
            if len(parts) < 3:
                raise ValueError(f"{path}: garbled variable line '{line.strip()}'")
            if int(parts[0]) != len(names):
                raise ValueError(f"{path}: variable {parts[0]} out of order")
            names.append(parts[1])
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            reading = True
        elif key:
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path} gives no number of variables or points") from None
    if "complex" in fields.get("Flags", ""):
        raise ValueError(f"{path} holds complex data, not a transient")
    if len(names) != count:
        raise ValueError(f"{path} lists {len(names)} variables, its header says {count}")
    if not names or names[0] != "time":
        raise ValueError(f"{path} does not start with time")
    data = np.frombuffer(blob, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if data.size != count * points:
        raise ValueError(f"{path} holds {data.size} values, {count * points} expected")
    data = data.reshape(points, count)
    if points < 2:
        raise ValueError(f"{path} holds fewer than 2 points")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not finite")
    vectors = {}
    for column, name in enumerate(names):
        if name.lower().startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        vectors[name.lower()] = data[:, column]
    return vectors


def node_ranges(vectors, keep):
    """(node, lowest, highest) of every node voltage whose name keep accepts, time and currents left out."""
    ranges = []
    for name, values in vectors.items():
        if name == "time" or "#" in name or not keep(name):
            continue
        ranges.append((name, float(np.min(values)), float(np.max(values))))
    if not ranges:
        raise ValueError("no node voltage to judge")
    return ranges


def time_beyond(t, v, high=HIGH, low=LOW):
    """Seconds that v spends above high or below low, from its samples taken as steps to the next."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(t) != len(v) or len(t) < 2:
        raise ValueError("time and voltage must be of one length, at least 2")
    outside = (v[:-1] > high) | (v[:-1] < low)
    return float(np.sum(np.diff(t)[outside]))


def merge(runs):
    """One (node, lowest, highest) a node over several runs' ranges."""
    merged = {}
    for ranges in runs:
        for node, low, high in ranges:
            before = merged.get(node)
            merged[node] = (low, high) if before is None else (min(before[0], low), max(before[1], high))
    return [(node, low, high) for node, (low, high) in sorted(merged.items())]


def extremes(ranges, high=HIGH, low=LOW):
    """The highest and lowest node of the ranges, with the count of nodes beyond each limit."""
    if not ranges:
        raise ValueError("no node voltage to judge")
    top = max(ranges, key=lambda item: item[2])
    bottom = min(ranges, key=lambda item: item[1])
    return {"high": top[2], "high_node": top[0], "low": bottom[1], "low_node": bottom[0],
            "above": sum(1 for item in ranges if item[2] > high),
            "below": sum(1 for item in ranges if item[1] < low)}
