#!/usr/bin/env python3
"""Lock transient plot"""

import json
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot_loop.py LOOP_JSON PNG [RUN]")
    summary = json.loads(open(sys.argv[1]).read())
    traces = summary["traces"]
    if set(traces) != {"early", "late"}:
        raise SystemExit(f"plot_loop: {sys.argv[1]} lacks the early and late traces")

    # Draw code and restart error per window for both starts
    figure, (code_axis, error_axis) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True)
    for start, colour in (("early", "tab:blue"), ("late", "tab:red")):
        trace = traces[start]
        code_axis.plot(trace["window"], trace["code"], ".-", color=colour, label=f"{start} start")
        error_axis.plot(trace["window"], trace["error_ps"], ".-", color=colour, label=f"{start} start")
        error_axis.axvline(trace["first_held"], color=colour, linestyle=":", linewidth=1)
    code_axis.set_ylabel("DAC code")
    code_axis.legend(loc="best", fontsize=8)
    error_axis.axhline(0, color="gray", linewidth=0.8)
    error_axis.set_ylabel("restart error (ps)")
    error_axis.set_xlabel("window (20 ns)")
    code_axis.set_title(f"Transistor loop at {summary['corner']}, 1 GHz, band {summary['band']} (schematic)", fontsize=10)
    if len(sys.argv) == 4:
        figure.text(0.01, 0.005, f"run: {sys.argv[3]}", fontsize=7, color="gray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(sys.argv[2])
    print(f"plot_loop: wrote {sys.argv[2]}")


if __name__ == "__main__":
    main()
