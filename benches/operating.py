#!/usr/bin/env python3
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402

BANDS = range(16)
VCTRL = 0.55            # times 2 x vref, the middle of the tracking window


def operating_point(folder, header, cells, vdd, vref, band):
    """1 when the whole top's operating point converges in the band, with vctrl held.

    KLU's pivots lose the point in some bands and SPARSE's in others (band 1 at fast with KLU, band 4 at slow
    with SPARSE in CI's run of 8a8c0a6), so SPARSE takes a band that KLU could not solve. KLU goes first, because
    SPARSE spent about 350 s of CPU failing on band 4 at slow, while KLU fails within seconds.
    """
    for solver, options in (("_klu", ".options klu"), ("", "")):
        name = f"band{band:02d}{solver}"
        try:
            loop.simulate(folder, name, f"""jabfwd top operating point, band {band}
.include {header}
.include {cells}
Vctrl vctrl 0 {VCTRL * 2 * vref:.4f}
{loop.held_top(vdd, vref, band)}
{options}
.control
set num_threads=1
op
print v(vctrl) v(xtop.fb) v(xtop.vregd) v(xtop.xchain.d1p) v(xtop.xchain.d1n)
.endc
.end
""")
        except loop.RunError as problem:
            print(f"operating: {problem}", file=sys.stderr)
            continue
        return converged((Path(folder) / f"{name}.log").read_text(errors="replace"), 2 * vref)
    return 0


def converged(log, vlogic):
    """1 when the log prints the operating point with vregd within 10 % of its target, else 0."""
    found = re.findall(r"(?im)^v\(xtop\.vregd\)\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        return 0
    try:
        value = float(found[0])
    except ValueError:
        return 0
    return int(abs(value - vlogic) <= 0.1 * vlogic)


def main():
    env = loop.environment()
    folder = Path(env["dir"])
    vdd, vref = float(env["vdd"]), float(env["vref"])
    cells = loop.compose(env["netlist"], folder, [], "transistor_cells")
    found = 0
    for band in BANDS:
        converged = operating_point(folder, env["header"], cells, vdd, vref, band)
        print(f"op_band_{band} = {converged}", flush=True)
        found += converged
    print(f"op_bands = {found}")
    print(f"cpu_s = {loop.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (loop.RunError, ValueError, KeyError, OSError) as problem:
        sys.exit(f"operating: {problem}")
