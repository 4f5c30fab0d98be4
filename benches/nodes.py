#!/usr/bin/env python3
"""Node voltage bench: the highest and lowest voltage of every node of the IP"""

import concurrent.futures
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import common  # noqa: E402
from benches.common import BenchError  # noqa: E402
from model import measure, nodes, windows  # noqa: E402

# Restart windows: the whole deck with the logic's codes held, rst released after the 12 ns
# reference edge, five windows from the first restart at 32 ns, and the ring at the band and code
# where it waits at the gate at tt
WINDOW_BAND = 7
WINDOW_CODE = 321
TRIM = 16
RATIO = 20
WINDOWS = 5
WINDOW_STOP = common.FIRST_RESTART_EDGE + (WINDOWS + 1) * windows.WINDOW + 2e-9

# The fastest ring, free-running, so the prescaler and counter run at their highest rate
FREERUN_BAND = 0
FREERUN_CODE = 1023
FREERUN_STOP = 30e-9

# The IP's own ports in the whole deck; every other node of the IP is under xpll
PORTS = {"vdd", "ref", "out", "early", "overrun", "phase", "count", "cal", "freerun", "enb", "rst",
         *[f"dac{bit}" for bit in range(10)], *[f"band{bit}" for bit in range(5)],
         *[f"trim{bit}" for bit in range(5)], *[f"ratio{bit}" for bit in range(5)]}
SHOWN = 6

log = common.logger("nodes")


def in_ip(name):
    """Whether a node belongs to the IP: its ports and every node inside it."""
    return name in PORTS or name.startswith("xpll.")


def decks(environment):
    """(name, deck text) of the restart windows' run and the free-running run."""
    return [("nodes_windows",
             common.whole_deck(environment, f"every node, band {WINDOW_BAND}, code {WINDOW_CODE}", WINDOW_BAND, TRIM,
                               [(0, WINDOW_CODE)], WINDOW_STOP, ratio=RATIO, name="nodes_windows", raw=True)),
            ("nodes_freerun",
             common.whole_deck(environment, f"every node, free-running, band {FREERUN_BAND}, code {FREERUN_CODE}",
                               FREERUN_BAND, TRIM, [(0, FREERUN_CODE)], FREERUN_STOP, freerun=True, ratio=RATIO,
                               name="nodes_freerun", raw=True))]


def run_one(environment, name, text):
    """Run one deck and return its node ranges, with the time beyond the limits of its worst nodes logged."""
    common.run(environment, name, text)
    path = environment["dir"] / f"{name}.raw"
    vectors = measure.read_raw(path)
    ranges = nodes.node_ranges(vectors, in_ip)
    if name == "nodes_windows":
        common.check_gate_steps(windows.restart_edges(vectors, environment["vdd"], tail=0)[0])
    t = vectors["time"]
    span = t[-1] - t[0]
    worst = sorted(ranges, key=lambda item: -max(item[2] - nodes.HIGH, nodes.LOW - item[1]))[:SHOWN]
    for node, low, high in worst:
        beyond = nodes.time_beyond(t, vectors[f"v({node})"])
        log(f"{environment['corner']} {name}: {node} from {low:.3f} to {high:.3f} V, "
            f"{beyond * 1e9:.2f} of {span * 1e9:.0f} ns beyond {nodes.LOW} to {nodes.HIGH} V")
    path.unlink()
    return ranges


def main():
    began = time.time()
    try:
        environment = common.environment_from(os.environ)
    except BenchError as error:
        log(str(error))
        return 2
    environment["dir"].mkdir(parents=True, exist_ok=True)
    try:
        with concurrent.futures.ThreadPoolExecutor(2) as pool:
            results = list(pool.map(lambda deck: run_one(environment, *deck), decks(environment)))
        ranges = nodes.merge(results)
        worst = nodes.extremes(ranges)
        log(f"{environment['corner']}: {len(ranges)} nodes, highest {worst['high_node']} "
            f"{worst['high']:.3f} V, lowest {worst['low_node']} {worst['low']:.3f} V")
        common.report({"high_v": worst["high"], "low_v": worst["low"],
                       "nodes_above": worst["above"], "nodes_below": worst["below"]})
    except (BenchError, ValueError, OSError, KeyError) as error:
        log(f"failed: {error}")
        return 1
    print(f"nodes_seconds = {time.time() - began:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
