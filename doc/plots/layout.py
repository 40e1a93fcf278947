#!/usr/bin/env python3
"""Generator of doc/CELL_layout.png: a drawn block's layout from build/layout/CELL.gds (make layout), drawn by
KLayout with the kit's layer properties. Run it with $PYTHON_EXE, which has the klayout module."""
import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
SIZES = {"pfd": (1200, 620), "cp": (1000, 800)}   # pixels, about each block's aspect


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell", choices=sorted(SIZES))
    parser.add_argument("--gds", help="default build/layout/CELL.gds")
    parser.add_argument("--out", help="default doc/CELL_layout.png")
    options = parser.parse_args()
    gds = Path(options.gds or ROOT / f"build/layout/{options.cell}.gds")
    out = options.out or str(ROOT / f"doc/{options.cell}_layout.png")
    if not gds.is_file():
        raise SystemExit(f"layout: no layout {gds} (make layout)")
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not properties.is_file():
        raise SystemExit(f"layout: no layer properties {properties}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, *SIZES[options.cell])
    print(f"wrote {out}")


if __name__ == "__main__":
    sys.exit(main())
