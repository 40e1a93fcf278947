#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from jabfwd import measure, pump  # noqa: E402
from jabfwd.spicetext import kit_cells, subcircuits  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CELLS = ["bias", "pfd", "cp"]
CORNERS = {
    "tt": dict(mos="tt", rc="typ", vdd=1.2, temp=27, vref=0.5),
    "slow": dict(mos="ss", rc="wcs", vdd=1.14, temp=125, vref=0.51),
    "fast": dict(mos="ff", rc="bcs", vdd=1.26, temp=-40, vref=0.49),
}
PERIOD = 4e-9
EDGE = 50e-12
START = 1e-9  # first ref edge
CYCLES = 8
SETTLED = 4  # cycles averaged at the end
MAX_STEP = 5e-12
VOUT = 0.55
EDGES = (0.2, 0.9)  # out levels where the kick is also taken
UNUSED_BIAS = ["ib_reg", "ib_regd", "ib_vco", "ib_div1", "ib_div2", "ib_c2c", "ib_win", "ib_drv"]


class BenchError(RuntimeError):
    pass


# SET-UP

def design_setup(corner):
    """Header and netlist for a run outside signoff, from the built schematics."""
    if corner not in CORNERS:
        raise BenchError(f"unknown corner {corner}")
    c = CORNERS[corner]
    folder = ROOT / "build" / "pfdcp" / corner
    folder.mkdir(parents=True, exist_ok=True)
    models = KIT / "libs.tech/ngspice/models"
    header = folder / "header.spice"
    header.write_text(
        f".lib {models}/cornerMOSlv.lib mos_{c['mos']}\n"
        f".lib {models}/cornerRES.lib res_{c['rc']}\n"
        f".lib {models}/cornerCAP.lib cap_{c['rc']}\n"
        f".temp {c['temp']}\n.param vdd={c['vdd']}\n.param vref={c['vref']}\n")
    blocks = []
    for cell in CELLS:
        path = ROOT / "build/netlist" / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"no netlist {path}, run make netlist")
        blocks.append(subcircuits(path.read_text())[cell])
    netlist = folder / "netlist.spice"
    netlist.write_text("\n".join(blocks) + "\n")
    init = (KIT / "libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    return folder, header, netlist, c["vdd"], c["vref"]


def setup():
    if "SIGNOFF_HEADER" in os.environ:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]),
                float(os.environ["SIGNOFF_VREF"]))
    return design_setup(sys.argv[1] if len(sys.argv) > 1 else "tt")


def run(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=900, env=dict(os.environ, PDK="ihp-sg13g2"))
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice timed out") from None
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    bad = [line for line in (result.stdout + result.stderr).splitlines()
           if re.search(r"\berror\b|failed|singular|timestep too small", line, re.I)]
    if result.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice exit {result.returncode}: {'; '.join(bad[:3])}")


def lower(data):
    return {name.lower(): values for name, values in data.items()}


# DECK

def common(header, netlist, vdd, vlogic):
    text = Path(netlist).read_text()
    defined = subcircuits(text)
    for cell in CELLS:
        if cell not in defined:
            raise BenchError(f"netlist {netlist} has no subcircuit {cell}")
    called = set(re.findall(r"(?im)^x\S*\s.*?\b(sg13g2_[a-z0-9_]+)\s*$", text))
    cells = kit_cells(sorted(called | {"sg13g2_inv_2", "sg13g2_tiehi"}), defined)
    unused = "\n".join(f"R{name} {name} 0 20k" for name in UNUSED_BIAS)
    return f"""* pfd and cp bench
.include {header}
.include {netlist}
{cells}
.option method=trap
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vlogic}
Xbias vdd 0 en {' '.join(UNUSED_BIAS[:6])} ib ib_win ib_drv bias
{unused}
Xen en vdd 0 sg13g2_tiehi
Vsupply_pfd vdd vdd_pfd 0
Vsupply_cp vdd vdd_cp 0
Xpfd vdd_pfd 0 ref fb up upb dn dnb pfd
Xcp vdd_cp 0 en ib up upb dn dnb out cp
"""


def clock(delay, high):
    """PWL for an inverter input whose output rises at delay + k * PERIOD."""
    points = [(0.0, high)]
    for k in range(CYCLES + 1):
        edge = delay + k * PERIOD
        points += [(edge - EDGE / 2, high), (edge + EDGE / 2, 0.0),
                   (edge + PERIOD / 2 - EDGE / 2, 0.0), (edge + PERIOD / 2 + EDGE / 2, high)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def label(phase):
    return f"{'m' if phase < 0 else 'p'}{abs(round(phase * 1e12))}"


def phase_run(folder, head, phase, vlogic, vout=VOUT):
    name = f"phase_{label(phase)}" if vout == VOUT else f"phase_{label(phase)}_out{round(vout * 100)}"
    stop = START + CYCLES * PERIOD
    deck = head + f"""
Vref_in ref_in 0 pwl({clock(START, vlogic)})
Vfb_in fb_in 0 pwl({clock(START + phase, vlogic)})
Xref_drv ref ref_in vlogic 0 sg13g2_inv_2
Xfb_drv fb fb_in vlogic 0 sg13g2_inv_2
Vout out 0 {vout}
.control
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6e} 0 {MAX_STEP:.3g}
wrdata {name}.txt v(ref) v(fb) v(up) v(dn) i(Vout) i(Vsupply_pfd) i(Vsupply_cp)
.endc
.end
"""
    run(folder, name, deck)
    return lower(measure.read_wrdata(folder / f"{name}.txt"))


# MEASUREMENT

def net_charge(data, phase, vlogic):
    t = data["time"]
    ref = measure.crossings(t, data["v(ref)"], vlogic / 2, "rise")
    fb = measure.crossings(t, data["v(fb)"], vlogic / 2, "rise")
    if ref.size < CYCLES or fb.size < CYCLES:
        raise BenchError(f"phase {phase * 1e12:g} ps: {ref.size} ref and {fb.size} fb edges, expected {CYCLES}")
    error = measure.phase_error(ref, fb)
    if np.max(np.abs(error - phase)) > 0.5e-12:
        raise BenchError(f"phase {phase * 1e12:g} ps: measured {error.min() * 1e12:.2f} to {error.max() * 1e12:.2f} ps")
    # cycles are cut in the quiet half period, well clear of both pulses
    bounds = ref - PERIOD / 2
    bounds = np.append(bounds, bounds[-1] + PERIOD)
    bounds = bounds[bounds >= t[0]]
    # the dump node recovers slowly after large errors, so the spread allowed grows with the charge
    return pump.cycle_charge(t, data["i(vout)"], bounds[bounds <= t[-1]], SETTLED, 0.25e-15, 0.05), ref


def main():
    folder, header, netlist, vdd, vref = setup()
    vlogic = 2 * vref
    head = common(header, netlist, vdd, vlogic)

    charges, width, power = [], {}, {}
    for phase in pump.PHASES:
        data = phase_run(folder, head, phase, vlogic)
        charge, ref = net_charge(data, phase, vlogic)
        charges.append(charge)
        if phase == 0:
            after = ref[-SETTLED - 1] - PERIOD / 4
            width = {name: pump.pulse_width(data["time"], data[f"v({name})"], vdd / 2, after) for name in ("up", "dn")}
            span = SETTLED * PERIOD
            power = {name: vdd * measure.charge(data["time"], data[f"i(vsupply_{name})"], after, after + span) / span
                     for name in ("pfd", "cp")}

    kicks = {}
    for vout in EDGES:
        data = phase_run(folder, head, 0.0, vlogic, vout)
        kicks[vout] = net_charge(data, 0.0, vlogic)[0]

    ratio = pump.gain_ratio(pump.PHASES, charges)
    gain = pump.large_gain(pump.PHASES, charges)
    for phase, charge in zip(pump.PHASES, charges):
        print(f"q_{label(phase)}_fc = {charge * 1e15:.4f}")
    print(f"dz_gain_ratio = {ratio:.4f}")
    print(f"kick_fc = {charges[pump.PHASES.index(0.0)] * 1e15:.4f}")
    for vout, charge in kicks.items():
        print(f"kick_out{round(vout * 100)}_fc = {charge * 1e15:.4f}")
    print(f"gain_ua = {gain * 1e6:.2f}")
    print(f"gain_lock_ua = {pump.lock_gain(pump.PHASES, charges) * 1e6:.2f}")
    print(f"min_pulse_ps = {width['up'] * 1e12:.1f}")
    print(f"min_pulse_dn_ps = {width['dn'] * 1e12:.1f}")
    print(f"pfd_uw = {power['pfd'] * 1e6:.1f}")
    print(f"cp_uw = {power['cp'] * 1e6:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError, OSError) as problem:
        print(f"pfdcp bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
