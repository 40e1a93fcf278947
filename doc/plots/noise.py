#!/usr/bin/env python3
"""Generator of doc/phase_noise_tt.png: the output phase noise by source at typical, from the model bench's
phase_noise.txt."""
import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
COLUMNS = ["frequency", "vco_free", "vco", "pump", "r", "total"]
LABELS = {"vco_free": "oscillator, free-running", "vco": "oscillator in the loop", "pump": "pump",
          "r": "filter R", "total": "total"}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="the model bench's run folder at the tt corner")
    parser.add_argument("--out", default=str(ROOT / "doc/phase_noise_tt.png"))
    parser.add_argument("--title", default="model bench, tt, schematic (estimate)")
    options = parser.parse_args()
    path = Path(options.run) / "phase_noise.txt"
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != len(COLUMNS) or table.shape[0] < 2 or np.any(table <= 0):
        raise SystemExit(f"noise: {path} is not a table of {len(COLUMNS)} positive columns")
    data = dict(zip(COLUMNS, table.T))

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=90)
    for name, label in LABELS.items():
        # one-sided S_phi in rad^2/Hz is shown as L(f) = S_phi / 2 in dBc/Hz
        style = dict(linewidth=1.6, color="k") if name == "total" else dict(linewidth=0.9)
        if name == "vco_free":
            style["linestyle"] = ":"
        axes.semilogx(data["frequency"], 10 * np.log10(data[name] / 2), label=label, **style)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(options.title, fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(linewidth=0.3, which="both")
    figure.tight_layout()
    figure.savefig(options.out, dpi=90)


if __name__ == "__main__":
    main()
