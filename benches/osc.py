#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from jabfwd import measure, osc, spicetext  # noqa: E402

BANDS = 16
V_START, V_STOP = 0.18, 0.92    # ramp runs a little past 0.2-0.9 so the fit has points at both ends
T_SETTLE = 8e-9
T_RAMP = 20e-9
STEP = 2.5e-12                  # 50 steps a cycle at 8 GHz
GRID = np.round(np.arange(0.20, 0.9001, 0.02), 3)
LOAD_CAP = "15f"                # stand-in for the divider and driver inputs until those cells land

KIT_CELLS = ["sg13g2_tiehi", "sg13g2_tielo"]
PROJECT = [ROOT / "spice/coil.spice"]


# NETLIST OF THE RUN

def compose(netlist, folder):
    """One file with the cells, the coil and the kit tie cells, and the names of the cells it holds."""
    text = Path(netlist).read_text()
    cells = spicetext.subcircuits(text)
    for needed in ("bias", "vco"):
        if needed not in cells:
            raise KeyError(f"{netlist} has no subcircuit {needed}")
    blocks = [spicetext.outside_subcircuits(text)]
    for path in PROJECT:
        for name, block in spicetext.subcircuits(path.read_text()).items():
            if name in cells:
                raise ValueError(f"{path.name} redefines {name}")
            cells[name] = block
    path = Path(folder) / "osc_cells.spice"
    path.write_text("\n".join(blocks + list(cells.values()) + [spicetext.kit_cells(KIT_CELLS, cells)]) + "\n")
    return path, set(cells)


# DECK

def deck(cells, present, header, vdd, vref, band, data):
    ties = "\n".join(f"xtie_b{bit} b{bit} vdd 0 {'sg13g2_tiehi' if band >> bit & 1 else 'sg13g2_tielo'}"
                     for bit in range(4))
    if "ldo" in present:
        regulator = "xldo vdd 0 en ib_reg vref vreg ldo"
    else:
        regulator = f"Vreg vreg 0 {2 * vref}"
    loads = []
    if "cmldiv2" in present:
        loads += ["xdiv1 vdd 0 ib_div1 tp tn q1p q1n cmldiv2", "xdiv2 vdd 0 ib_div2 q1p q1n q2p q2n cmldiv2"]
    else:
        loads += [f"Cdivp tp 0 {LOAD_CAP}", f"Cdivn tn 0 {LOAD_CAP}"]
    if "drv" in present:
        loads += ["xdrv vdd 0 en ib_drv tp tn outp outn drv", "Rdrv outp outn 100", "Cdrvp outp 0 250f",
                  "Cdrvn outn 0 250f"]
    else:
        loads += [f"Cdrvp tp 0 {LOAD_CAP}", f"Cdrvn tn 0 {LOAD_CAP}"]
    stop = T_SETTLE + T_RAMP
    loads = "\n".join(loads)
    return f"""jabfwd oscillator band {band}
.include {header}
.include {cells}

* SUPPLIES
Vdd vdd 0 {vdd}
Vref vref 0 {vref}

* LOGIC INPUTS HELD
xtie_en en vdd 0 sg13g2_tiehi
{ties}

* BIAS AND REGULATOR
xbias vdd 0 en ib_reg ib_regd ib_vco ib_div1 ib_div2 ib_c2c ib_cp ib_win ib_drv bias
{regulator}

* OSCILLATOR
Vsense vreg vreg_vco 0
xvco vreg_vco 0 en ib_vco vctrl b0 b1 b2 b3 tp tn vco
xcoil tp tn 0 coil
Vctrl vctrl 0 PWL(0 {V_START} {T_SETTLE:.4e} {V_START} {stop:.4e} {V_STOP})

* LOADS
{loads}

* The tank is started off balance so that every band starts at the same time.
.ic v(tp)={0.6 * vref * 2:.3f} v(tn)={0.3 * vref * 2:.3f}

.save v(tp) v(tn) v(vctrl) v(vreg_vco) i(vsense)
.tran {STEP:.4e} {stop:.4e} 0 {STEP:.4e}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let vdiff = v(tp) - v(tn)
let ivco = i(vsense)
let pvco = v(vreg_vco) * ivco
wrdata {data} vdiff v(vctrl) pvco
.endc
.end
"""


def simulate(folder, name, text):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              timeout=300)
    output = log.read_text(errors="replace")
    fatal = re.search(r"(?im)^.*(error|fatal|aborted|timestep too small|singular matrix).*$", output)
    if done.returncode != 0 or fatal:
        raise RuntimeError(f"ngspice failed in {name}: {fatal.group(0) if fatal else done.returncode} (see {log})")


# SWEEP

def sweep(header, netlist, folder, vdd=1.2, vref=0.5):
    """Run every band and return its curve on GRID with the run's swing and vco power."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells, present = compose(netlist, folder)
    runs = []
    for band in range(BANDS):
        data = folder / f"band{band:02d}.txt"
        if data.exists():
            data.unlink()
        simulate(folder, f"band{band:02d}", deck(cells, present, header, vdd, vref, band, data))
        wave = measure.read_wrdata(data)
        t, vdiff, vctrl, pvco = wave["time"], wave["vdiff"], wave["v(vctrl)"], wave["pvco"]
        volts, freq = osc.cycle_frequencies(t, vdiff, vctrl, T_SETTLE - 1e-9)
        curve = osc.tuning_curve(volts, freq, GRID)
        ramp = t >= T_SETTLE
        runs.append({"band": band, "vctrl": GRID.copy(), "freq": curve,
                     "swing": float(np.ptp(vdiff[ramp])),
                     "power": float(np.mean(pvco[ramp]))})
    return runs


def tuning_table(header, netlist, folder):
    """(band, vctrl, frequency) for every band, vctrl in V and frequency in Hz.

    header and netlist are the signoff corner's files, folder is where the decks are run.
    """
    vdd = float(os.environ.get("SIGNOFF_VDD", 1.2))
    vref = float(os.environ.get("SIGNOFF_VREF", 0.5))
    return [(run["band"], run["vctrl"], run["freq"]) for run in sweep(header, netlist, folder, vdd, vref)]


# MAIN

def main():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VREF"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"osc: {', '.join(missing)} not set; run through signoff")
    vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
    runs = sweep(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"], vdd, vref)
    table = [(run["band"], run["vctrl"], run["freq"]) for run in runs]

    low, high = osc.frequency_range(table)
    kvco_low, kvco_high = osc.kvco_range(table)
    steps = osc.band_steps(table)
    figures = {
        "f_min_ghz": low / 1e9,
        "f_max_ghz": high / 1e9,
        "overlap_min_pct": osc.overlap_min_pct(table),
        "kvco_min_mhz_v": kvco_low / 1e6,
        "kvco_max_mhz_v": kvco_high / 1e6,
        "band_step_pct": 100 * float(steps.max()),
        "power_mw": 1e3 * max(run["power"] for run in runs),
        "swing_v": min(run["swing"] for run in runs),
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            sys.exit(f"osc: {name} is not a number")
        print(f"{name} = {value:.4f}")

    with open(Path(os.environ["SIGNOFF_DIR"]) / "tuning.csv", "w") as out:
        out.write("band,vctrl_v,freq_hz\n")
        for band, vctrl, freq in table:
            for volts, hertz in zip(vctrl, freq):
                out.write(f"{band},{volts:.3f},{hertz:.6e}\n")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, RuntimeError, subprocess.TimeoutExpired) as error:
        sys.exit(f"osc: {error}")
