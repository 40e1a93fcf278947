#!/usr/bin/env python3
"""Generator of doc/tuning_tt.png: the oscillator's tuning curves at typical, from the osc bench's tuning.csv."""
import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]


def read_table(path):
    bands = {}
    with open(path, newline="") as source:
        rows = list(csv.DictReader(source))
    if not rows:
        raise SystemExit(f"tuning: {path} holds no rows")
    for row in rows:
        bands.setdefault(int(row["band"]), []).append((float(row["vctrl_v"]), float(row["freq_hz"])))
    return bands


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", help="tuning.csv written by benches/osc.py at the tt corner")
    parser.add_argument("--out", default=str(ROOT / "doc/tuning_tt.png"))
    options = parser.parse_args()
    bands = read_table(options.table)

    figure, axes = plt.subplots(figsize=(5.5, 4), dpi=90)
    colours = plt.cm.viridis([band / max(bands) for band in sorted(bands)])
    for colour, band in zip(colours, sorted(bands)):
        points = sorted(bands[band])
        axes.plot([v for v, _ in points], [f / 1e9 for _, f in points], color=colour, linewidth=1)
        axes.annotate(str(band), (points[-1][0], points[-1][1] / 1e9), fontsize=6, xytext=(2, -2),
                      textcoords="offset points")
    for ghz in (7.68, 8.0):
        axes.axhline(ghz, color="0.5", linewidth=0.8, linestyle="--")
    for volts in (0.39, 0.65):
        axes.axvline(volts, color="0.5", linewidth=0.8, linestyle=":")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("vco tuning, tt, bands 0 to 15", fontsize=9)
    axes.set_xlim(0.2, 0.95)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(options.out, dpi=90)


if __name__ == "__main__":
    main()
