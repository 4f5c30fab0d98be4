"""Node voltage range: the highest and lowest voltage of every node of a run"""

import numpy as np

# The kit's operating voltages for the 1.8 V nfet_01v8 and pfet_01v8 (Device Details, 1.8 V NMOS and
# PMOS FET): VGS and VDS from 0 to 1.95 V, VBS from +0.3 to -1.95 V. Every body is at vdd or vss, so a
# node above HIGH puts more than 1.95 V across a device whose other terminal is at vss, and a node
# below LOW forward-biases an nfet junction by more than 0.3 V.
HIGH = 1.95
LOW = -0.3


def node_ranges(vectors, keep):
    """(node, lowest, highest) of every node voltage v(node) of a raw file's vectors that keep accepts."""
    ranges = []
    for name, values in vectors.items():
        if not (name.startswith("v(") and name.endswith(")")) or not keep(name[2:-1]):
            continue
        ranges.append((name[2:-1], float(np.min(values)), float(np.max(values))))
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
