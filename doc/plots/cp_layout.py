#!/usr/bin/env python3
"""Generator of doc/cp_layout.png: the cp layout from build/layout/cp.gds (make layout), drawn by KLayout
with the kit's layer properties. Run it with $PYTHON_EXE, which has the klayout module."""
import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=str(ROOT / "build/layout/cp.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc/cp_layout.png"))
    options = parser.parse_args()
    gds = Path(options.gds)
    if not gds.is_file():
        raise SystemExit(f"cp_layout: no layout {gds} (make layout)")
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not properties.is_file():
        raise SystemExit(f"cp_layout: no layer properties {properties}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(options.out, 1000, 800)
    print(f"wrote {options.out}")


if __name__ == "__main__":
    sys.exit(main())
