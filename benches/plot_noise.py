#!/usr/bin/env python3
"""Phase noise by source, from the noise.json that the jitter estimate writes"""

import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLOURS = {"ring thermal": "tab:red", "ring flicker": "tab:orange", "DAC and starving current": "tab:blue",
           "bias chain": "tab:green", "reference current": "tab:brown", "loop dither": "tab:purple"}


def load(path):
    """Offsets, phase noise by source and the figures from the estimate's JSON."""
    data = json.loads(Path(path).read_text())
    try:
        spectrum = data["spectrum"]
        offsets = spectrum["offset_hz"]
        sources = spectrum["dbc_hz"]
        total = spectrum["total_dbc_hz"]
        by_source = data["by_source"]
        figures = {name: data[name] for name in ("rj_ps", "window_jitter_ps", "corner", "band", "code")}
    except KeyError as error:
        raise ValueError(f"{path} lacks {error}") from None
    if not offsets or not sources:
        raise ValueError(f"{path} holds no spectrum")
    for name, values in list(sources.items()) + [("total", total)]:
        if len(values) != len(offsets):
            raise ValueError(f"{name} has {len(values)} points, {len(offsets)} offsets")
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{name} holds a value that is not finite")
    if set(sources) != set(by_source):
        raise ValueError(f"{path} names different sources in its spectrum and its figures")
    return {"offsets": offsets, "sources": sources, "total": total, "by_source": by_source,
            "tones": spectrum.get("tones_hz", []), "width": spectrum.get("tone_width", 0.0), **figures}


def plot(estimate, output, run):
    figure, axis = plt.subplots(figsize=(7.5, 4.8), dpi=100)
    offsets = estimate["offsets"]
    for name, values in estimate["sources"].items():
        axis.semilogx(offsets, values, color=COLOURS.get(name), linewidth=1.2,
                      label=f"{name}, {estimate['by_source'][name]:.2f} ps")
    axis.semilogx(offsets, estimate["total"], color="black", linewidth=2,
                  label=f"total, {estimate['rj_ps']:.2f} ps rms")

    # Bins left out of the integral around the bang-bang tones
    for tone in estimate["tones"]:
        axis.axvspan(tone * (1 - estimate["width"]), tone * (1 + estimate["width"]), color="gold", alpha=0.5,
                     linewidth=0)

    axis.set_xlim(offsets[0], offsets[-1])
    axis.set_xlabel("Offset from 1 GHz (Hz)")
    axis.set_ylabel("Phase noise (dBc/Hz)")
    axis.set_title(f"Phase noise by source at 1 GHz, {estimate['corner']}, band {estimate['band']}, "
                   f"code {estimate['code']}\nestimate from simulated sensitivities and device noise (schematic)",
                   fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    figure.text(0.01, 0.01, f"Run: {run}.\nIntegrated 10 kHz to 50 MHz with the yellow bins (bang-bang tones) "
                f"left out; window-end jitter {estimate['window_jitter_ps']:.2f} ps rms.", fontsize=7)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("estimate", help="noise.json from the jitter estimate")
    parser.add_argument("--out", default="doc/plots/phase_noise.png")
    parser.add_argument("--run", default="signoff sim build/noise.toml noise --corner tt",
                        help="the run that wrote the JSON, for the caption")
    arguments = parser.parse_args()

    print(f"plot_noise: reading {arguments.estimate}", file=sys.stderr)
    plot(load(arguments.estimate), arguments.out, arguments.run)
    print(f"plot_noise: wrote {arguments.out}", file=sys.stderr)


if __name__ == "__main__":
    main()
