#!/usr/bin/env python3
"""Generator of doc/lock_tt.png: the settling run's phase error beside the linear loop's, and the control voltage,
at typical, from the loop bench's run folder (phase_error.txt and settle.txt)."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from jabfwd import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="the loop bench's run folder at the tt corner")
    parser.add_argument("--out", default=str(ROOT / "doc/lock_tt.png"))
    parser.add_argument("--title", default="settling run, tt, schematic")
    options = parser.parse_args()
    run = Path(options.run)
    errors = np.loadtxt(run / "phase_error.txt")
    if errors.ndim != 2 or errors.shape[1] != 3 or errors.shape[0] < 2:
        raise SystemExit(f"lock: {run / 'phase_error.txt'} is not a table of edges, errors and the linear loop's errors")
    wave = measure.read_wrdata(run / "settle.txt")
    keep = slice(None, None, max(1, wave["time"].size // 4000))

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.5), dpi=90, sharex=True)
    top.plot(errors[:, 0] * 1e9, errors[:, 1] * 1e12, marker=".", markersize=3, linewidth=0.8, label="run")
    top.plot(errors[:, 0] * 1e9, errors[:, 2] * 1e12, linewidth=0.8, linestyle="--", label="linear loop")
    top.axhline(0, color="0.5", linewidth=0.6)
    top.set_ylabel("fb - ref (ps)")
    top.set_title(options.title, fontsize=9)
    top.legend(fontsize=7)
    top.grid(linewidth=0.3)
    bottom.plot(wave["time"][keep] * 1e9, wave["v(vctrl)"][keep], linewidth=0.6)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(options.out, dpi=90)


if __name__ == "__main__":
    main()
