#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from jabfwd import divider  # noqa: E402
from jabfwd.bench import BenchError, cpu_seconds, kit, run, setup  # noqa: E402
from jabfwd.spicetext import subcircuits  # noqa: E402

CELLS = ["bias", "cmldiv2", "cml2cmos", "tspc2", "div4"]
METERED = ["cmldiv2", "cml2cmos", "tspc2", "div4"]
INPUTS = (8e9, 9e9)     # the band's top and the toggle margin above it


def cells_file(folder, netlist):
    """The cells with the divider stages renamed *_core, so that the deck's supply meters wrap them."""
    blocks = subcircuits(Path(netlist).read_text())
    parts = []
    for name in CELLS:
        block = blocks[name]
        if name in METERED:
            block = block.replace(f".subckt {name} ", f".subckt {name}_core ", 1)
        parts.append(block)
    parts.append((ROOT / "spice/divchain.spice").read_text())
    text = "\n".join(parts)
    path = Path(folder) / "cells.spice"
    path.write_text(text + "\n" + kit(text + (ROOT / "benches/divchain.sp").read_text(), ["sg13g2_buf_2"]) + "\n")


def main():
    base, header, netlist, vdd, vref = setup("divchain", CELLS)
    for fin in INPUTS:
        folder = base / f"fin{fin / 1e9:g}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(f".include {header}\n.param vregd={2 * vref:g} fin={fin:g}\n")
        cells_file(folder, netlist)
        log = run(folder, "divchain", (ROOT / "benches/divchain.sp").read_text())
        tag = f"{fin / 1e9:g}ghz"
        for name, value in divider.figures(folder, log, vdd, vref).items():
            print(f"{name.split('.', 1)[1]}_{tag} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, KeyError) as error:
        sys.exit(f"divchain: {error}")
