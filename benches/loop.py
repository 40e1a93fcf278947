#!/usr/bin/env python3
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from jabfwd import filterfit, lock, loopfilter, measure, spicetext  # noqa: E402

FREF = 250e6
DIVIDE = 32
VMID = 0.52
ICP = 200e-6

T_RESET = 2e-9
T_ENABLE = 16e-9
T_PRE = 24e-9
LEAD = 60e-12           # ref leads fb by this much when the pump is enabled
CYCLES = 90             # reference cycles after enable
WINDOW = 20             # last cycles judged for lock
SPREAD = 5e-12          # phase error held within this of its mean
OFFSET = 50e-12         # static phase offset allowed in lock
STEP = 1 / (50 * DIVIDE * FREF)

KIT_CELLS = ["sg13g2_tiehi", "sg13g2_tielo", "sg13g2_inv_2", "sg13g2_buf_2"]
PROJECT = [ROOT / "spice/coil.spice", ROOT / "spice/divchain.spice", ROOT / "spice/jabfwd.spice"]


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"loop: {', '.join(missing)} not set; run through signoff")
    return {name[8:].lower(): os.environ[name] for name in names}


# NETLIST OF THE RUN

def compose(netlist, folder, behavioural):
    """One file with every subcircuit of the loop: the cells, the levels above them and the kit cells the bench uses."""
    text = Path(netlist).read_text()
    cells = spicetext.subcircuits(text)
    cards = [spicetext.outside_subcircuits(text)]
    for path in PROJECT:
        for name, block in spicetext.subcircuits(path.read_text()).items():
            if name in cells:
                raise ValueError(f"{path.name} redefines {name}")
            cells[name] = block
    if behavioural:
        model_text = (ROOT / "model/blocks.spice").read_text()
        stand_ins = spicetext.subcircuits(model_text)
        for name in behavioural:
            if name not in stand_ins:
                raise KeyError(f"model/blocks.spice has no behavioural {name}")
            cells[name] = stand_ins[name]
        cards.append(spicetext.outside_subcircuits(model_text))
    used = set(re.findall(r"(?im)^x\S*\s.*?\s(sg13g2_\w+)\s*$", "\n".join(cells.values())))
    kit = spicetext.kit_cells(sorted(used | set(KIT_CELLS)), cells)
    path = Path(folder) / "loop_cells.spice"
    path.write_text("\n".join(cards + list(cells.values()) + [kit]) + "\n")
    return path


# DECK

def band_ties(band):
    return "\n".join(f"xtie_b{bit} b{bit} vdd 0 {'sg13g2_tiehi' if band >> bit & 1 else 'sg13g2_tielo'}" for bit in range(4))


def cml_kick(vdd):
    nodes = []
    for stage, (plus, minus) in (("xdiv1", ("d1p", "d1n")), ("xdiv2", ("d2p", "d2n"))):
        for high, low in ((plus, minus), (f"{stage}.mp", f"{stage}.mn")):
            nodes += [f"v(xtop.xchain.{high})={vdd - 0.1:.3f}", f"v(xtop.xchain.{low})={vdd - 0.4:.3f}"]
    return ".ic " + " ".join(nodes)


def pwl_clock(edges, period, vhigh, stop):
    """Square wave with 50 ps edges whose rising edges sit at the given times."""
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + period / 2
        if rise - 25e-12 <= points[-1][0] or rise > stop:
            continue
        points += [(rise - 25e-12, 0.0), (rise + 25e-12, vhigh), (fall - 25e-12, vhigh), (fall + 25e-12, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def deck(cells, header, vdd, vref, band, vctrl, ref_edges, stop, release, data):
    # The pump runs from the start, because after cp_en rises its replica loop takes about 100 ns to
    # settle and sinks meanwhile. Preset holds vctrl at vmid until the loop is released.
    enable = "xtie_cp cp_en vdd 0 sg13g2_tiehi\n"
    if release:
        enable += (f"Ven releasesrc 0 PWL(0 0 {T_ENABLE - 25e-12:.6e} 0 {T_ENABLE + 25e-12:.6e} {vdd})\n"
                   "xpreset preset releasesrc vdd 0 sg13g2_inv_2")
    else:
        enable += "xtie_preset preset vdd 0 sg13g2_tiehi"
    return f"""jabfwd transistor loop
.include {header}
.include {cells}

* SUPPLIES
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vdrv vdrv 0 {vdd}

* REFERENCE INPUT
Vrefsrc refsrc 0 PWL({pwl_clock(ref_edges, 1 / FREF, vdd, stop)})
xrefdrv1 refdrvb refsrc vdrv 0 sg13g2_inv_2
xrefdrv2 ref refdrvb vdrv 0 sg13g2_inv_2

* RESET
Vrst rstsrc 0 PWL(0 0 {T_RESET:.6e} 0 {T_RESET + 50e-12:.6e} {vdd})
xrst rst_n rstsrc vdrv 0 sg13g2_buf_2

* LOGIC OUTPUTS HELD
xtie_ldo ldo_en vdd 0 sg13g2_tiehi
xtie_vco vco_en vdd 0 sg13g2_tiehi
xtie_win win_sel vdd 0 sg13g2_tiehi
{band_ties(band)}
{enable}

* IP
xtop vdd 0 vref ref rst_n ldo_en vco_en cp_en preset win_sel b0 b1 b2 b3 clk fb4 hi lo outp outn vctrl jabfwd

* OUTPUT LOAD
Rload outp outn 100
Cloadp outp 0 250f
Cloadn outn 0 250f

* START NEAR LOCK
* The filter is preset to vmid until the pump is enabled. The tank and both CML dividers start off
* balance, because a simulation without noise can hold a symmetric latch at its balance point.
.ic v(xtop.tp)={0.55 * float(vref) * 2:.3f}
{cml_kick(vdd)}

.tran {STEP:.4e} {stop:.6e} 0 {STEP:.4e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {data} v(xtop.refi) v(xtop.fb) v(vctrl) v(xtop.tp) v(xtop.tn) i(vdd)
.endc
.end
"""


def simulate(folder, name, text):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    fatal = re.search(r"(?im)^.*(error|fatal|aborted|timestep too small|singular matrix).*$", output)
    if done.returncode != 0 or fatal:
        sys.exit(f"loop: ngspice failed in {name}: {fatal.group(0) if fatal else done.returncode} (see {log})")


# FILTER AT THE CORNER

def admittance(folder, name, header, cells, body):
    data = Path(folder) / f"{name}.txt"
    simulate(folder, name, f"""jabfwd admittance at vctrl
.include {header}
.include {cells}
Vctrl vctrl 0 dc {VMID} ac 1
{body}
.ac dec 4 1k 1g
.control
set wr_singlescale
set wr_vecnames
run
wrdata {data} i(vctrl)
.endc
.end
""")
    table = measure.read_wrdata(data)
    return table["frequency"].real, -table["i(vctrl)"]


def filter_values(cells, header, vdd, vref, band, folder):
    """R and C1 of the lf cell fitted alone, and C2 as all the rest of the capacitance on vctrl.

    The varactor, comparator and pump loads on vctrl add to C2, so C2 is the loaded node's low-frequency
    capacitance less C1.
    """
    frequency, own = admittance(folder, "filter", header, cells, f"""Vdd vdd 0 {vdd}
Vmid vmid 0 {VMID}
xtie preset vdd 0 sg13g2_tielo
xlf vctrl 0 vmid preset lf""")
    r, c1, _ = filterfit.fit_filter(frequency, own)
    frequency, loaded = admittance(folder, "loaded", header, cells, f"""Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vref_in ref 0 0
Vrst rst_n 0 {vdd}
xtie_ldo ldo_en vdd 0 sg13g2_tiehi
xtie_vco vco_en vdd 0 sg13g2_tiehi
xtie_cp cp_en vdd 0 sg13g2_tiehi
xtie_preset preset vdd 0 sg13g2_tielo
xtie_win win_sel vdd 0 sg13g2_tiehi
{band_ties(band)}
xtop vdd 0 vref ref rst_n ldo_en vco_en cp_en preset win_sel b0 b1 b2 b3 clk fb4 hi lo outp outn vctrl jabfwd
Rload outp outn 100""")
    lowest = int(np.argmin(frequency))
    c2 = loaded[lowest].imag / (2 * np.pi * frequency[lowest]) - c1
    if not c2 > 0:
        raise ValueError(f"the loaded vctrl node holds less than C1 ({c2:.3e} F left for C2)")
    return r, c1, c2


# PRESET

def preset(tuning, target):
    """The band whose control voltage for the target lies nearest vmid, and that voltage."""
    best = None
    for band, vctrl, freq in tuning:
        order = np.argsort(vctrl)
        vctrl, freq = np.asarray(vctrl)[order], np.asarray(freq)[order]
        if not freq[0] <= target <= freq[-1]:
            continue
        volts = float(np.interp(target, freq, vctrl))
        gain = float(np.gradient(freq, vctrl)[np.argmin(abs(vctrl - volts))])
        if best is None or abs(volts - VMID) < abs(best[1] - VMID):
            best = (band, volts, gain)
    if best is None:
        raise ValueError(f"no band reaches {target / 1e9:.3f} GHz")
    return best


def measured_tuning(header, netlist, folder, vdd, vref, target):
    """Curves of the bands around the target, from the osc bench's deck: bands 8 and 9 first, then the band
    they point to and its neighbours."""
    import osc
    curves = {}

    def run(bands, name):
        for entry in osc.sweep(header, netlist, folder, vdd, vref, tuple(bands), name=name):
            curves[entry["band"]] = (entry["vctrl"], entry["freq"])

    run((8, 9), "middle")
    at_mid = float(np.interp(VMID, *curves[8]))
    step = float(np.interp(VMID, *curves[9])) / at_mid - 1
    if not step > 0:
        raise ValueError(f"band 9 is not above band 8 at vmid ({step:+.4f})")
    guess = int(np.clip(8 + round(np.log(target / at_mid) / np.log(1 + step)), 0, 15))
    more = [band for band in (guess - 1, guess, guess + 1) if 0 <= band < 16 and band not in curves]
    if more:
        run(more, "near")
    return [(band, volts, freq) for band, (volts, freq) in sorted(curves.items())]


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", default="", help="cells replaced by their behavioural models, comma-separated")
    parser.add_argument("--preset", nargs=3, type=float, metavar=("BAND", "VCTRL", "KVCO"), help="skip the oscillator sweep")
    options = parser.parse_args()
    env = environment()
    folder = Path(env["dir"])
    behavioural = [name for name in options.behavioural.split(",") if name]
    vdd, vref = float(env["vdd"]), float(env["vref"])
    target = DIVIDE * FREF

    if options.preset:
        band, vctrl, kvco = int(options.preset[0]), options.preset[1], options.preset[2]
    else:
        band, vctrl, kvco = preset(measured_tuning(env["header"], env["netlist"], folder / "osc", vdd, vref, target), target)
    cells = compose(env["netlist"], folder, behavioural)
    r, c1, c2 = filter_values(cells, env["header"], vdd, vref, band, folder)
    fc = loopfilter.crossover(ICP, kvco, r, c1, c2, DIVIDE)
    margin = loopfilter.margin_deg(ICP, kvco, r, c1, c2, DIVIDE, FREF)
    print(f"preset_band = {band}")
    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.1f}")
    print(f"filter_r_kohm = {r / 1e3:.3f}")
    print(f"filter_c1_pf = {c1 * 1e12:.3f}")
    print(f"filter_c2_pf = {c2 * 1e12:.3f}")
    print(f"fc_design_mhz = {fc / 1e6:.2f}")
    print(f"pm_design_deg = {margin:.1f}")

    # Held runs: where the fb edges fall while preset holds vctrl. The second run aligns ref with
    # the first run's fb, so that the pump's pulses in the held part match those of the loop run.
    level = 0.5 * 2 * vref
    ref_edges = np.arange(1e-9, T_PRE, 1 / FREF)
    for name in ("held", "aligned"):
        held = folder / f"{name}.txt"
        simulate(folder, name, deck(cells, env["header"], vdd, vref, band, vctrl, ref_edges, T_PRE, False, held))
        data = measure.read_wrdata(held)
        fb = measure.crossings(data["time"], data["v(xtop.fb)"], level, "rise")
        refi = measure.crossings(data["time"], data["v(xtop.refi)"], level, "rise")
        late = refi[refi > 5e-9]
        delay = float(np.median(late - ref_edges[np.searchsorted(ref_edges, late) - 1]))
        fb = fb[fb > T_ENABLE - 10e-9]
        if fb.size < 3:
            sys.exit(f"loop: {fb.size} fb edges in the {name} run; the divider chain or oscillator did not start")
        slope, intercept = np.polyfit(np.arange(fb.size), fb, 1)
        first = int(np.ceil((T_ENABLE + 1e-9 - intercept) / slope))
        anchor = intercept + first * slope - LEAD - delay
        ref_edges = anchor + (np.arange(-int(anchor * FREF), CYCLES + 2)) / FREF
        ref_edges = ref_edges[ref_edges > 1e-9]
    print(f"ref_path_delay_ps = {delay * 1e12:.1f}")
    stop = T_ENABLE + CYCLES / FREF

    # Closed-loop run
    run = folder / "loop.txt"
    simulate(folder, "loop", deck(cells, env["header"], vdd, vref, band, vctrl, ref_edges, stop, True, run))
    data = measure.read_wrdata(run)
    t = data["time"]
    refs = measure.crossings(t, data["v(xtop.refi)"], level, "rise")
    fbs = measure.crossings(t, data["v(xtop.fb)"], level, "rise")
    vcos = measure.crossings(t, data["v(xtop.tp)"] - data["v(xtop.tn)"], 0.0, "rise")
    edges, errors = lock.cycle_errors(refs[refs < t[-1] - 1 / FREF], fbs, T_ENABLE)
    locked, offset, spread = lock.lock_state(errors, WINDOW, SPREAD, OFFSET)
    settle_start = edges[-WINDOW] - 0.5 / FREF
    settle_end = edges[-1]
    # The count stops at the last judged cycle, since the run can end between an fb edge and the next
    # oscillator edge.
    count, counts = lock.cycles_per_ref(vcos, fbs[fbs <= settle_end + 0.5 / FREF], settle_start)
    sign, move = lock.correction_sign(t, data["v(vctrl)"], T_ENABLE, errors[0], 1 / FREF)
    window = (t >= settle_start) & (t <= settle_end)
    vctrl_end = data["v(vctrl)"][window]
    in_range = bool(vctrl_end.min() >= 0.2 and vctrl_end.max() <= 0.9)
    power = -vdd * measure.charge(t, data["i(vdd)"], settle_start, settle_end) / (settle_end - settle_start)

    np.savetxt(folder / "phase_error.txt", np.column_stack([edges, errors]), header="ref_edge_s phase_error_s")
    print(f"first_error_ps = {errors[0] * 1e12:.2f}")
    print(f"final_error_ps = {offset * 1e12:.2f}")
    print(f"final_spread_ps = {spread * 1e12:.2f}")
    print(f"vctrl_move_mv = {move * 1e3:.3f}")
    print(f"vctrl_final_v = {vctrl_end.mean():.4f}")
    print(f"locked = {int(locked and in_range and np.all(counts == DIVIDE))}")
    print(f"sign_ok = {sign}")
    print(f"vco_cycles_per_ref = {count:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(use.ru_utime + use.ru_stime for use in usage):.1f}")


if __name__ == "__main__":
    main()
