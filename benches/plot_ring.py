#!/usr/bin/env python3
"""Ring tuning plot"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402


def load(path):
    """Tuning curves from the JSON that the ring bench writes."""
    data = json.loads(Path(path).read_text())
    codes = data["codes"]
    bands = data["bands"]
    if not bands:
        raise ValueError(f"{path} holds no bands")
    for entry in bands:
        if len(entry["f_mhz"]) != len(codes):
            raise ValueError(f"band {entry['band']} has {len(entry['f_mhz'])} points, "
                             f"{len(codes)} codes")
    return data["corner"], codes, bands


def plot(curves, output):
    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)

    # Draw one curve a band, shaded by band code
    colours = plt.get_cmap("viridis")
    corner, codes, bands = curves
    for entry in bands:
        shade = colours(entry["band"] / max(1, len(bands) - 1))
        axis.plot(codes, entry["f_mhz"], color=shade, linewidth=1)
        axis.annotate(str(entry["band"]), (codes[-1], entry["f_mhz"][-1]),
                      xytext=(3, 0), textcoords="offset points", fontsize=6, va="center")

    # Mark the output range
    for limit in (500, 1000):
        axis.axhline(limit, color="grey", linestyle="--", linewidth=0.8)

    axis.set_xlabel("DAC code")
    axis.set_ylabel("Ring frequency (MHz)")
    axis.set_yscale("log")
    axis.yaxis.set_major_locator(ticker.FixedLocator([200, 300, 400, 500, 700, 1000, 1400, 2000]))
    axis.yaxis.set_major_formatter(ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(ticker.NullFormatter())
    axis.set_title(f"Ring tuning per band, schematic, {corner}")
    axis.set_xlim(codes[0], codes[-1] * 1.06)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tuning", help="ring_tuning.json from the ring bench")
    parser.add_argument("--out", default="doc/plots/ring_tuning.png")
    arguments = parser.parse_args()

    print(f"plot_ring: reading {arguments.tuning}", file=sys.stderr)
    plot(load(arguments.tuning), arguments.out)
    print(f"plot_ring: wrote {arguments.out}", file=sys.stderr)


if __name__ == "__main__":
    main()
