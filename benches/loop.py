#!/usr/bin/env python3
import argparse
import os
import re
import resource
import shlex
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from jabfwd import filterfit, lock, loopfilter, measure, osc, spicetext  # noqa: E402
from jabfwd import model as fitmodel  # noqa: E402
from jabfwd.bench import BenchError, compile_va, continuable, continue_run, run, set_priority, start_run, thread_cpu  # noqa: E402
from jabfwd.edges import edge_ratio, rise_time  # noqa: E402

FREF = 250e6
LOW_END = {"slow": 240e6}   # corners run at the low end of the reference range, the others at FREF
DIVIDE = 32
VMID = 0.52
GAIN = 200e-6           # detector and pump gain of --preset design runs, which fit no model
TRACK = (0.22, 0.88)    # tracking window, for the spread of Kvco

# Dividers released 80 ns after the tank's start, as before the start-up servo. The whole deck has not been run
# with the release at osc.T_SETTLE: the failure first taken for an unsettled deck came from snapshots run at
# 27 C (loop notes), so 80 ns is kept until a run shows the deck settled there.
T_RESET = 80e-9
T_PROBE = 6e-9          # probe run: ref edges this long after the reset, for the ref path delay
LEAD = 60e-12           # ref leads fb by this much at the first edge
SETTLE_CYCLES = 48
STEP_CYCLES = 10        # for the sign, the count, the power and the model
EARLY = 10              # first cycles of the step run, for the sign and the count
COMPARED_CYCLES = 30    # of the settling or whole run, against the model
WINDOW = 20             # last cycles judged for lock
SPREAD = 5e-12          # phase error held within this of its mean
OFFSET = 50e-12         # static phase offset allowed in lock
STEP = 1 / (50 * DIVIDE * 250e6)
SPLIT = ["vco", "divchain"]
CHAIN = ["tp", "xchain.d1", "xchain.d2", "xchain.c2c", "xchain.t2", "fb"]
SOLVER = "sparse"       # klu for comparison runs
T_GROW = osc.T_SETTLE   # held run: the first level
T_HOLD = 4e-9           # each later level, after which the frequency is within 5 % of its step
T_COUNT = 1.5e-9        # end of each hold over which the frequency is taken
HELD_BELOW = 6          # grid points held below the swept lock voltage
HELD_ABOVE = 2          # and above it
DYNAMIC_STEP = 20e-3    # dynamic run: vctrl steps up and down by this about the lock voltage
DYNAMIC_HOLD = 60e-9    # and holds each level this long
DYNAMIC_SPAN = 2e-9     # frequency taken over spans of 16 oscillator cycles
MODEL_STEP = 1e-12      # the model's adc bridges place an edge up to one step late
STAND_IN_DELAY = 70e-12   # output inverters of the behavioural chain at tt, into fb's wire
SETTLE_STEP = 10e-12    # time step bound of the settling run, whose fastest node is fb
SNAPSHOT_BEFORE = 0.5e-9   # the tank's start is kept this long before the dividers are released
PUT_BACK_AFTER = 50e-12    # the charge that the start took goes back this long after the snapshot
PUT_BACK_WIDTH = 0.2e-9    # over this, in a pulse with 20 ps edges, ending 0.25 ns before the release
PUT_BACK_EDGE = 20e-12
PUT_BACK_PROBES = 2        # probes with the charge put back, the second taking the first's residue
PUT_BACK_TOLERANCE = 0.2e-3   # V of vctrl or the C1 node from the lock voltage at the first fb edge

KIT_CELLS = ["sg13g2_tiehi", "sg13g2_tielo", "sg13g2_inv_2", "sg13g2_buf_2"]
PROJECT = [ROOT / "spice/coil.spice", ROOT / "spice/divchain.spice", ROOT / "spice/jabfwd.spice"]


class RunError(Exception):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_CORNER",
             "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"loop: {', '.join(missing)} not set; run through signoff")
    return {name[8:].lower(): os.environ[name] for name in names}


# NETLIST OF THE RUN

def fitted_stand_ins(curve=None, load=None, chain_delay=None, target=None):
    """The behavioural vco and divchain with the corner's measured curve, load and delay."""
    blocks = spicetext.subcircuits((ROOT / "model/blocks.spice").read_text())
    if curve is not None:
        volts, freq = curve
        points = ", ".join(f"{v:.4f}, {f / 1e9:.6f}" for v, f in zip(volts, freq))
        text, count = re.subn(r"(?m)^Bf f vss V = .*$", f"Bf f vss V = pwl(v(vctrl), {points})", blocks["vco"])
        if count != 1:
            raise ValueError("the behavioural vco has no line Bf to replace")
        blocks["vco"] = re.sub(r"cload=\S+", f"cload={max(load, 1e-16):.4e}", text)
    settings = {}
    if chain_delay is not None:
        settings["delay"] = chain_delay - STAND_IN_DELAY
        if settings["delay"] < 1e-12:
            raise ValueError(f"the transistor chain's delay ({chain_delay * 1e12:.1f} ps) is below the stand-in's own")
    if target is not None:
        settings["fcentre"] = target
    for name, value in settings.items():
        text, count = re.subn(rf"(?m)^(\.model jb_phase fbphase\(.*\b{name}=)\S+?(?=[ )])", rf"\g<1>{value:.6e}",
                              blocks["divchain"])
        if count != 1:
            raise ValueError(f"the behavioural divchain has no {name} to set")
        blocks["divchain"] = text
    return blocks


def phase_model(folder):
    """The stand-in chain's Verilog-A, compiled into the run folder, where model/blocks.spice loads it."""
    return compile_va(ROOT / "model/fbphase.va", folder)


def compose(netlist, folder, behavioural, name="loop_cells", stand_ins=None):
    """One file with every subcircuit of the loop: the cells, the levels above them and the kit cells the bench uses."""
    text = Path(netlist).read_text()
    cells = spicetext.subcircuits(text)
    cards = [spicetext.outside_subcircuits(text)]
    for path in PROJECT:
        for block_name, block in spicetext.subcircuits(path.read_text()).items():
            if block_name in cells:
                raise ValueError(f"{path.name} redefines {block_name}")
            cells[block_name] = block
    if behavioural:
        model_text = (ROOT / "model/blocks.spice").read_text()
        blocks = stand_ins or spicetext.subcircuits(model_text)
        for cell in behavioural:
            if cell not in blocks:
                raise KeyError(f"model/blocks.spice has no behavioural {cell}")
            cells[cell] = blocks[cell]
        cards.append(spicetext.outside_subcircuits(model_text))
        phase_model(folder)
    used = set(re.findall(r"(?im)^x\S*\s.*?\s(sg13g2_\w+)\s*$", "\n".join(cells.values())))
    kit = spicetext.kit_cells(sorted(used | set(KIT_CELLS)), cells)
    path = Path(folder) / f"{name}.spice"
    path.write_text("\n".join(cards + list(cells.values()) + [kit]) + "\n")
    return path


# DECK

def band_ties(band):
    return "\n".join(f"xtie_b{bit} b{bit} vdd 0 {'sg13g2_tiehi' if band >> bit & 1 else 'sg13g2_tielo'}" for bit in range(4))


def start_kick(vdd, vref, behavioural):
    """Tank and CML dividers off balance, because a run without noise can hold a symmetric latch at its
    balance point. The tank starts as every oscillator deck starts it."""
    lines, nodes = [], []
    if "vco" not in behavioural:
        lines.append(osc.settled_start(float(vref), "xtop."))
    if "divchain" not in behavioural:
        for stage, (plus, minus) in (("xdiv1", ("d1p", "d1n")), ("xdiv2", ("d2p", "d2n"))):
            for high, low in ((plus, minus), (f"{stage}.mp", f"{stage}.mn")):
                nodes += [f"v(xtop.xchain.{high})={vdd - 0.1:.3f}", f"v(xtop.xchain.{low})={vdd - 0.4:.3f}"]
        lines.append(".ic " + " ".join(nodes))
    return "\n".join(lines)


def pwl_clock(edges, period, vhigh, stop):
    """Square wave with 50 ps edges whose rising edges sit at the given times."""
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + period / 2
        if rise - 25e-12 <= points[-1][0] or rise > stop:
            continue
        points += [(rise - 25e-12, 0.0), (rise + 25e-12, vhigh), (fall - 25e-12, vhigh), (fall + 25e-12, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def put_back(at, c1_charge, vctrl_charge):
    """Two current pulses from at that put charge back on the filter: c1_charge on the C1 node, vctrl_charge on
    vctrl. With no charge they are zero throughout, so a start and the runs that go on from it hold the same
    elements."""
    lines = []
    for name, node, charge in (("Iback1", "xtop.xlf.vc1", c1_charge), ("Iback2", "vctrl", vctrl_charge)):
        level = charge / (PUT_BACK_WIDTH - PUT_BACK_EDGE)
        points = [(0.0, 0.0), (at, 0.0), (at + PUT_BACK_EDGE, level), (at + PUT_BACK_WIDTH - PUT_BACK_EDGE, level),
                  (at + PUT_BACK_WIDTH, 0.0)]
        lines.append(f"{name} 0 {node} PWL({' '.join(f'{t:.6e} {i:.6e}' for t, i in points)})")
    return "\n".join(lines)


def deck(cells, header, vdd, vref, band, vlock, ref_edges, stop, data, behavioural, chain=False, lift=0.0, back=None):
    # The deck starts from its operating point with the C1 node at the lock voltage, the pump enabled and
    # preset low, so the phase error at the first ref edge is the only disturbance. On the stand-in oscillator
    # vctrl starts higher by lift, the drop that the varactor's charge causes as the tank's swing grows; on the
    # transistor oscillator back = (time, C1 charge, vctrl charge) puts that charge back after the tank's start.
    probes = ["v(xtop.refi)", "v(xtop.fb)", "v(vctrl)", "v(xtop.xlf.vc1)", "v(xtop.tp)", "v(xtop.tn)", "i(vdd)"]
    if chain:
        probes += [f"v(xtop.{node}{side})" for node in CHAIN[1:3] for side in "pn"]
        probes += [f"v(xtop.{node})" for node in CHAIN[3:5]]
    source = f"PWL({pwl_clock(ref_edges, 1 / FREF, vdd, stop)})" if len(ref_edges) else "0"
    return f"""jabfwd transistor loop
.include {header}
.include {cells}

* SUPPLIES
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vdrv vdrv 0 {vdd}

* REFERENCE INPUT
Vrefsrc refsrc 0 {source}
xrefdrv1 refdrvb refsrc vdrv 0 sg13g2_inv_2
xrefdrv2 ref refdrvb vdrv 0 sg13g2_inv_2

* RESET
Vrst rstsrc 0 PWL(0 0 {T_RESET:.6e} 0 {T_RESET + 50e-12:.6e} {vdd})
xrst rst_n rstsrc vdrv 0 sg13g2_buf_2

* LOGIC OUTPUTS HELD
xtie_ldo ldo_en vdd 0 sg13g2_tiehi
xtie_vco vco_en vdd 0 sg13g2_tiehi
xtie_win win_sel vdd 0 sg13g2_tiehi
xtie_cp cp_en vdd 0 sg13g2_tiehi
xtie_preset preset vdd 0 sg13g2_tielo
{band_ties(band)}

* IP
xtop vdd 0 vref ref rst_n ldo_en vco_en cp_en preset win_sel b0 b1 b2 b3 clk fb4 hi lo outp outn vctrl jabfwd

* OUTPUT LOAD
Rload outp outn 100
Cloadp outp 0 250f
Cloadn outn 0 250f

* START AT THE LOCK VOLTAGE
.ic v(vctrl)={vlock + lift:.4f} v(xtop.xlf.vc1)={vlock:.4f}
{start_kick(vdd, vref, behavioural)}
{put_back(*back) if back else ''}

.save {' '.join(probes)}
{'.options klu' if SOLVER == 'klu' else ''}
.tran {STEP:.4e} {stop:.6e} 0 {SETTLE_STEP if 'vco' in behavioural else STEP:.4e}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata {data} {' '.join(probes)}
.endc
.end
"""


def simulate(folder, name, text, snapshot=None, stop=None):
    """Run one deck, or go on from a snapshot to stop, and return the CPU seconds of its ngspice process."""
    before = thread_cpu()
    try:
        if snapshot is None:
            run(folder, name, text)
        else:
            continue_run(folder, name, text, snapshot, stop)
    except BenchError as problem:
        raise RunError(f"ngspice failed in {name}: {problem}") from None
    return thread_cpu() - before


def snapshot_run(folder, name, text, at):
    """The deck's start up to at, kept for the runs that go on from it, and the CPU seconds it took."""
    before = thread_cpu()
    try:
        snapshot = start_run(folder, name, text, at)
    except BenchError as problem:
        raise RunError(f"ngspice failed in {name}: {problem}") from None
    return snapshot, thread_cpu() - before


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(use.ru_utime + use.ru_stime for use in usage)


# FILTER AT THE CORNER

def admittance(folder, name, header, cells, vlock, body):
    data = Path(folder) / f"{name}.txt"
    simulate(folder, name, f"""jabfwd admittance at vctrl
.include {header}
.include {cells}
Vctrl vctrl 0 dc {vlock:.4f} ac 1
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


def held_top(vdd, vref, band, latches=True):
    """The whole top with ref low and the dividers held in reset, and the CML latches set to one state by
    nodesets, so that its operating point has one answer."""
    nodes = []
    for stage, (plus, minus) in (("xdiv1", ("d1p", "d1n")), ("xdiv2", ("d2p", "d2n"))):
        for high, low in ((plus, minus), (f"{stage}.mp", f"{stage}.mn")):
            nodes += [f"v(xtop.xchain.{high})={vdd - 0.1:.3f}", f"v(xtop.xchain.{low})={vdd - 0.4:.3f}"]
    return f"""Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vref_in ref 0 0
Vrst rst_n 0 0
xtie_ldo ldo_en vdd 0 sg13g2_tiehi
xtie_vco vco_en vdd 0 sg13g2_tiehi
xtie_cp cp_en vdd 0 sg13g2_tiehi
xtie_preset preset vdd 0 sg13g2_tielo
xtie_win win_sel vdd 0 sg13g2_tiehi
{band_ties(band)}
xtop vdd 0 vref ref rst_n ldo_en vco_en cp_en preset win_sel b0 b1 b2 b3 clk fb4 hi lo outp outn vctrl jabfwd
Rload outp outn 100
{'.nodeset ' + ' '.join(nodes) if latches else ''}"""


def node_capacitance(folder, name, header, cells, vdd, vref, band, vlock, latches=True):
    """Capacitance on vctrl at the lowest frequency, with every block of the top in place."""
    frequency, loaded = admittance(folder, name, header, cells, vlock, held_top(vdd, vref, band, latches))
    lowest = int(np.argmin(frequency))
    return float(loaded[lowest].imag / (2 * np.pi * frequency[lowest]))


def filter_values(cells, header, vdd, vref, band, vlock, folder):
    """R and C1 of the lf cell fitted alone, and C2 as all the rest of the capacitance on vctrl.

    The varactor, comparator and pump loads on vctrl add to C2, so C2 is the loaded node's low-frequency
    capacitance less C1.
    """
    frequency, own = admittance(folder, "filter", header, cells, vlock, f"""Vdd vdd 0 {vdd}
Vmid vmid 0 {VMID}
xtie preset vdd 0 sg13g2_tielo
xlf vctrl 0 vmid preset lf""")
    r, c1, c2_own = filterfit.fit_filter(frequency, own)
    c2 = node_capacitance(folder, "loaded", header, cells, vdd, vref, band, vlock) - c1
    if not c2 > 0:
        raise ValueError(f"the loaded vctrl node holds less than C1 ({c2:.3e} F left for C2)")
    return r, c1, c2, c2_own


# PRESET

def oscillator_run(header, netlist, folder, vdd, vref, band, points, stop, name, saves=()):
    """The osc bench's circuit and loads on one band with vctrl on a PWL of (time, volts) points; its wave
    (vdiff and the saved vectors) and CPU seconds."""
    import osc as oscillator_bench
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells, present = oscillator_bench.compose(netlist, folder)
    control = " ".join(f"{t:.4e} {v:.4f}" for t, v in points)
    bits = "\n".join(f"Vb{bit} b{bit}src 0 {vdd * (band >> bit & 1):g}\nxbuf_b{bit} b{bit} b{bit}src vdd 0 sg13g2_buf_2"
                     for bit in range(4))
    data = folder / f"{name}.txt"
    cpu = simulate(folder, name, f"""jabfwd oscillator band {band} with vctrl driven
.include {header}
.include {cells}

* SUPPLIES
Vdd vdd 0 {vdd}
Vref vref 0 {vref}

* LOGIC INPUTS
xtie_en en vdd 0 sg13g2_tiehi
{bits}

* BIAS, REGULATOR AND OSCILLATOR
xbias vdd 0 en vref ib_reg ib_regd ib_vco ib_div1 ib_div2 ib_c2c ib_cp ib_win ib_drv bias
xldo vdd 0 en ib_reg vref vreg ldo
xvco vreg 0 en ib_vco vctrl b0 b1 b2 b3 tp tn vco
xcoil tp tn 0 coil
Vctrl vctrl 0 PWL({control})

* LOADS
{oscillator_bench.loads(present)}

{osc.settled_start(float(vref))}
.save v(tp) v(tn) {" ".join(saves)}
{'.options klu' if SOLVER == 'klu' else ''}
.tran {STEP:.4e} {stop:.4e} 0 {STEP:.4e}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let vdiff = v(tp) - v(tn)
wrdata {data} vdiff {" ".join(saves)}
.endc
.end
""")
    return measure.read_wrdata(data), cpu


def held_run(header, netlist, folder, vdd, vref, band, levels, name):
    """Frequency of the band with vctrl held at each level in turn, on the osc bench's circuit and loads.

    The osc bench sweeps vctrl at about 74 mV/ns and takes the mean of a rising and a falling ramp, which cancels
    the varactor gates' lag to first order only. The loop holds its vctrl near one level, so its start is taken
    from held points.
    """
    times = T_GROW + np.arange(len(levels)) * T_HOLD
    points = [(0.0, levels[0])]
    for time, level in zip(times[1:], levels[1:]):
        points += [(time, points[-1][1]), (time + 50e-12, level)]
    wave, cpu = oscillator_run(header, netlist, folder, vdd, vref, band, points, times[-1] + T_HOLD, name)
    ends = times + T_HOLD
    frequencies = [fitmodel.held_frequency(wave["time"], wave["vdiff"], end - T_COUNT, end) for end in ends]
    return np.asarray(frequencies), cpu


def dynamic_run(header, netlist, folder, vdd, vref, band, vlock, name="dynamic"):
    """The oscillator's answer to steps of vctrl about the lock voltage (design runs): the frequency in
    spans of DYNAMIC_SPAN after each step, against its settled value, and the current vctrl feeds the vco."""
    low, high = vlock - DYNAMIC_STEP / 2, vlock + DYNAMIC_STEP / 2
    up, down = T_GROW + DYNAMIC_HOLD, T_GROW + 2 * DYNAMIC_HOLD
    points = [(0.0, low), (up, low), (up + 50e-12, high), (down, high), (down + 50e-12, low)]
    saves = ["i(Vctrl)"] + [f"v(xvco.vg{k})" for k in range(5)] + ["v(xvco.vf)"]
    wave, cpu = oscillator_run(header, netlist, folder, vdd, vref, band, points, down + DYNAMIC_HOLD, name, saves)
    t = wave["time"]
    edges = measure.crossings(t, wave["vdiff"], 0.0, "rise")
    for label, start in (("up", up), ("down", down)):
        ends = start + DYNAMIC_SPAN * np.arange(1, int(DYNAMIC_HOLD / DYNAMIC_SPAN) + 1)
        freq = np.array([fitmodel.held_frequency(t, wave["vdiff"], end - DYNAMIC_SPAN, end) for end in ends])
        before = fitmodel.held_frequency(t, wave["vdiff"], start - 4 * DYNAMIC_SPAN, start)
        settled = freq[-4:].mean()
        share = (freq - before) / (settled - before)
        np.savetxt(Path(folder) / f"{name}_{label}.txt", np.column_stack([ends - start, freq, share]),
                   header="span_end_after_step_s frequency_hz share_of_settled_step")
        print(f"dynamic_{label}_step_mhz = {(settled - before) / 1e6:.3f}")
        for end, value in zip(ends - start, share):
            print(f"dynamic_{label}_{end * 1e9:.0f}ns = {value:.4f}")
        window = (t > start - 4 * DYNAMIC_SPAN) & (t < start)
        print(f"dynamic_{label}_ivctrl_ua = {-np.mean(wave['i(Vctrl)'][window]) * 1e6:.4f}")
        for k in range(5):
            node = f"v(xvco.vg{k})"
            print(f"dynamic_{label}_vg{k}_mv = {(np.interp(start + 4e-9, t, wave[node]) - np.interp(start, t, wave[node])) * 1e3:.3f}"
                  f" {(np.interp(start + DYNAMIC_HOLD - 1e-9, t, wave[node]) - np.interp(start, t, wave[node])) * 1e3:.3f}")
    print(f"dynamic_edges = {edges.size}")
    print(f"dynamic_cpu_s = {cpu:.1f}")


SHAPE_GRID = np.round(np.arange(0.18, 0.9201, 0.005), 4)   # the law's curve of a band the fit did not sweep


def band_shape(fitted, band):
    """The lock band's curve that the held levels move: its sweep where the fit swept it, otherwise the fitted
    tuning law on a 5 mV grid. Between the held levels only the held frequencies count, so the shape sets the
    curve only beyond them, in the tracking window's figures kvco_low and kvco_high."""
    if band in fitted["curves"]:
        return fitted["curves"][band]
    return SHAPE_GRID, fitmodel.tuning(fitted["coefficients"], band, SHAPE_GRID)


def held_curve(curve, levels, held, target):
    """The band's swept curve moved onto its held frequencies.

    Between held levels the curve takes the held frequencies and beyond them the swept shape, moved by the
    end level's shift. The held lock voltage must lie inside the held span.
    """
    volts, freq = (np.asarray(values, dtype=float) for values in curve)
    levels, held = np.asarray(levels, dtype=float), np.asarray(held, dtype=float)
    shifted = freq + np.interp(volts, levels, held - np.interp(levels, volts, freq))
    vlock = osc_control(volts, shifted, target)
    if not levels[0] <= vlock <= levels[-1]:
        raise ValueError(f"the held lock voltage {vlock:.3f} V lies outside the held levels "
                         f"{levels[0]:.2f} to {levels[-1]:.2f} V")
    return (volts, shifted), vlock


def osc_control(volts, freq, target):
    if not freq[0] <= target <= freq[-1] or np.any(np.diff(freq) <= 0):
        raise ValueError(f"the curve does not rise through {target / 1e9:.3f} GHz")
    return float(np.interp(target, freq, volts))


def gain_range(curve):
    """Least and largest Kvco of a band's curve over the tracking window."""
    volts, freq = (np.asarray(values, dtype=float) for values in curve)
    gain = np.gradient(freq, volts)
    inside = (volts >= TRACK[0] - 1e-9) & (volts <= TRACK[1] + 1e-9)
    if np.count_nonzero(inside) < 3:
        raise ValueError("the band's curve has too few points in the tracking window")
    return float(gain[inside].min()), float(gain[inside].max())


# RUNS

def probe(name, cells, header, vdd, vref, band, vlock, folder, behavioural, lift, stop, ref_edges=(), chain=False,
          snapshot=None, longest=None, back=None):
    """Run of the loop's deck with ref held low up to its own edges, or its part after a snapshot; its waveform,
    edges and CPU seconds."""
    data = Path(folder) / f"{name}.txt"
    text = deck(cells, header, vdd, vref, band, vlock, np.asarray(ref_edges), longest or stop, data, behavioural,
                chain, lift, back)
    cpu = simulate(folder, name, text, snapshot, stop)
    wave = measure.read_wrdata(data)
    level = 0.5 * 2 * vref
    fb = measure.crossings(wave["time"], wave["v(xtop.fb)"], level, "rise")
    fb = fb[fb > T_RESET]
    if fb.size == 0:
        raise RunError(f"no fb edge in {name}; the oscillator or dividers did not start")
    return wave, fb, measure.crossings(wave["time"], wave["v(xtop.refi)"], level, "rise"), cpu


def filter_offsets(wave, before, vlock, span=0.5e-9):
    """vctrl and the C1 node less the lock voltage, each its mean over span up to before. The span holds whole
    periods of the ripple at twice the oscillator frequency that vctrl carries (eight at 8 GHz)."""
    t = wave["time"]
    if np.count_nonzero((t >= before - span) & (t <= before)) < 8:
        raise RunError(f"the run holds too few points in the {span * 1e9:.1f} ns before {before * 1e9:.3f} ns")
    return tuple(measure.charge(t, wave[node], before - span, before) / span - vlock
                 for node in ("v(vctrl)", "v(xtop.xlf.vc1)"))


def put_back_secant(charges, offsets, moved):
    """Each node's charge corrected along the straight line through its offset with no charge put back and its
    offset with charges: (C1 charge, vctrl charge) from offsets and moved, both as (C1 node, vctrl) in V."""
    corrected = []
    for charge, offset, after in zip(charges, offsets, moved):
        if charge == 0.0 or abs(after - offset) < 1e-6:
            corrected.append(charge)
        else:
            corrected.append(-offset * charge / (after - offset))
    return tuple(corrected)


def start_point(name, cells, header, vdd, vref, band, vlock, c1, c2, folder, behavioural, chain=False, cycles=0):
    """First fb edge after the reset, the delay from the ref source to refi, and the lift of vctrl.

    The probe runs hold ref low until after the first fb edge, so each matches the loop run up to the ref
    edge that is placed from it. The first probe gives the charge that the tank's start takes from the
    filter, the second the fb edge with that charge made good. On the stand-in oscillator the second starts
    vctrl lifted by the charge over C2. On the transistor oscillator the tank's start is run once and kept
    from just before the reset's release; the first probe goes on from there, and the second and a loop run
    of up to cycles go on from there with the charge put back on C1 and C2, so that both stand at the lock
    voltage at the first fb edge.
    """
    probe_edges = T_RESET + T_PROBE + np.arange(2) / FREF
    probe_stop = probe_edges[-1] + 0.75 / FREF
    transistor = "vco" not in behavioural
    first, snapshot, longest, back = 0.0, None, None, None
    if transistor:
        # The start's run lasts as long as the longest run that may go on from it: the first fb edge comes
        # before the probe's first ref edge, and a loop run ends within cycles + 1 of it
        longest = max(probe_stop, T_RESET + T_PROBE + (cycles + 2) / FREF)
        at = T_RESET - SNAPSHOT_BEFORE
        back = (at + PUT_BACK_AFTER, 0.0, 0.0)
        start_deck = deck(cells, header, vdd, vref, band, vlock, np.asarray([]), longest,
                          Path(folder) / f"{name}_start.txt", behavioural, chain, 0.0, back)
        if continuable(start_deck, folder):
            snapshot, first = snapshot_run(folder, f"{name}_start", start_deck, at)
        else:
            # away from 27 C every run is whole, since a run that goes on from a snapshot runs at 27 C
            longest = None
    wave, fb, refi, cpu = probe(f"{name}_probe", cells, header, vdd, vref, band, vlock, folder, behavioural, 0.0,
                                probe_stop, probe_edges, chain, snapshot, longest, back)
    if fb[0] > probe_edges[0] - 0.2e-9:
        raise RunError(f"the first fb edge of {name}_probe comes after its ref edges")
    if refi.size < 2:
        raise RunError(f"refi did not follow the ref edges of {name}_probe")
    delay = float(np.median(refi[:2] - probe_edges[:2]))
    before = fb[0] - 0.1e-9
    vctrl_off, c1_off = filter_offsets(wave, before, vlock)
    lift = float(-(c2 * vctrl_off + c1 * c1_off) / c2)
    point = dict(first_fb=float(fb[0]), ref_delay=delay, lift=0.0, cpu=first + cpu,
                 probe=dict(wave=wave, start=float(fb[0]) + 0.1e-9))
    if transistor:
        # The charge goes back as C1 and C2 would hold it. The tank's varactors take part of vctrl's share at
        # another rate than the small-signal C2 gives, so a second probe corrects each node's charge by the
        # move the first one made (a secant per node) when a node still stands off by more than the tolerance.
        charges = (-c1 * c1_off, -c2 * vctrl_off)
        offsets, spent = (c1_off, vctrl_off), first + cpu
        for attempt in range(PUT_BACK_PROBES):
            back = (back[0], float(charges[0]), float(charges[1]))
            lifted, fb, _, more = probe(f"{name}_lifted" + (str(attempt + 1) if attempt else ""), cells, header, vdd,
                                        vref, band, vlock, folder, behavioural, 0.0, fb[0] + 0.3e-9 + 0.2 / FREF,
                                        chain=chain, snapshot=snapshot, longest=longest, back=back)
            spent += more
            moved = filter_offsets(lifted, fb[0] - 0.1e-9, vlock)[::-1]
            if max(abs(value) for value in moved) <= PUT_BACK_TOLERANCE:
                break
            charges = put_back_secant(charges, offsets, moved)
        print(f"{name}_put_back_vctrl_mv = {moved[1] * 1e3:.3f}")
        print(f"{name}_put_back_c1_mv = {moved[0] * 1e3:.3f}")
        point.update(first_fb=float(fb[0]), lift=lift, cpu=spent, snapshot=snapshot, longest=longest, back=back)
    elif abs(lift) >= 1e-3:
        _, fb, _, more = probe(f"{name}_lifted", cells, header, vdd, vref, band, vlock, folder, behavioural, lift,
                               fb[0] + 0.3e-9 + 0.2 / FREF)
        point.update(first_fb=float(fb[0]), lift=lift, cpu=cpu + more)
    return point


def closed_loop(name, cells, header, vdd, vref, band, vlock, c1, c2, folder, behavioural, lead, cycles, chain=False,
                point=None):
    """One run from the lock voltage with ref placed lead ahead of the first fb edge; its waveform, edges,
    errors and CPU seconds, probes included."""
    if point is None:
        point = start_point(name, cells, header, vdd, vref, band, vlock, c1, c2, folder, behavioural, cycles=cycles)
    first_fb, ref_delay, lift = point["first_fb"], point["ref_delay"], point["lift"]
    first_ref = first_fb - lead - ref_delay
    ref_edges = first_ref + np.arange(cycles + 2) / FREF
    stop = first_ref + (cycles + 0.6) / FREF
    data = Path(folder) / f"{name}.txt"
    snapshot = point.get("snapshot")
    if snapshot and first_ref - 25e-12 <= snapshot.time:
        raise RunError(f"the first ref edge of {name} comes before its snapshot at {snapshot.time * 1e9:.2f} ns")
    cpu = simulate(folder, name, deck(cells, header, vdd, vref, band, vlock, ref_edges,
                                      point["longest"] if snapshot else stop, data, behavioural, chain,
                                      0.0 if point.get("back") else lift, point.get("back")),
                   snapshot, stop)
    wave = measure.read_wrdata(data)
    level = 0.5 * 2 * vref
    t = wave["time"]
    refs = measure.crossings(t, wave["v(xtop.refi)"], level, "rise")
    fbs = measure.crossings(t, wave["v(xtop.fb)"], level, "rise")
    start = min(first_fb, first_ref + ref_delay) - 0.25 / FREF
    edges, errors = lock.cycle_errors(refs[refs < t[-1] - 0.5 / FREF], fbs, start)
    return dict(wave=wave, refs=refs, fbs=fbs, edges=edges, errors=errors, start=start, ref_delay=ref_delay,
                lift=lift, cpu=cpu + point["cpu"])


# MODEL OF THE STEP

def model_step(name, fitted, start, cycles, folder):
    """The model bench's loop at the corner from the transistor run's vctrl, C1 node and first error; its
    errors per cycle and CPU seconds.

    A probe of the model with ref held low gives its first fb edge, so the model starts from the same error.
    """
    import model as model_bench
    period = 1 / FREF
    env, band = fitted["env"], fitted["band"]
    parameters = dict(fitted["parameters"], osc=model_bench.oscillator_line(fitted, float(env["temp"])))
    probe_stop = 0.9 * DIVIDE / float(model_bench.model_frequency(fitted, band, start["vctrl"]))
    data = Path(folder) / f"{name}_probe.txt"
    model_bench.run(folder, f"{name}_probe", model_bench.step_deck(env, fitted["compiled"], parameters, band, start,
                                                                    [], period, probe_stop, data))
    wave = measure.read_wrdata(data)
    first_fb = measure.crossings(wave["time"], wave["v(fb)"], 0.6, "rise")
    if first_fb.size == 0:
        raise RunError(f"the model's probe {name}_probe gave no fb edge")
    edges = first_fb[0] - start["error"] + np.arange(cycles + 2) * period
    stop = edges[0] + (cycles + 0.6) * period
    data = Path(folder) / f"{name}.txt"
    model_bench.run(folder, name, model_bench.step_deck(env, fitted["compiled"], parameters, band, start, edges,
                                                        period, stop, data))
    wave = measure.read_wrdata(data)
    t = wave["time"]
    refs = measure.crossings(t, wave["v(ref)"], 0.6, "rise")
    fbs = measure.crossings(t, wave["v(fb)"], 0.6, "rise")
    _, errors = lock.cycle_errors(refs[refs < t[-1] - 0.5 * period], fbs, 0.0)
    return errors, sum(model_bench.RUN_CPU[f"{Path(folder).name}/{run}"] for run in (f"{name}_probe", name))


def linear_gap(errors, static, loop, delay=0.0):
    """Largest gap between the run's errors and the linear loop's from the same first error, as a share of
    the step, taken about the run's static error."""
    step = errors[0] - static
    linear = static + loopfilter.step_response(step, errors.size, **loop, n=DIVIDE, fref=FREF, delay=delay)
    return 100 * float(np.max(np.abs(errors - linear)) / abs(step)), linear


def fitted_delay(errors, static, loop):
    """The extra pump delay that brings the linear loop nearest the run, in 0.25 ns steps up to 20 ns."""
    delays = np.arange(0, 20.01e-9, 0.25e-9)
    gaps = [linear_gap(errors, static, loop, delay)[0] for delay in delays]
    return float(delays[int(np.argmin(gaps))]), float(min(gaps))


def chain_delay(run):
    """Delay of the transistor divider chain, stage by stage, from the oscillator edge to fb."""
    wave, t = run["wave"], run["wave"]["time"]
    late = t > run["start"]
    signals = [wave["v(xtop.tp)"][late] - wave["v(xtop.tn)"][late]]
    signals += [wave[f"v(xtop.{node}p)"][late] - wave[f"v(xtop.{node}n)"][late] for node in CHAIN[1:3]]
    for node in CHAIN[3:]:
        values = wave[f"v(xtop.{node})"][late]
        signals.append(values - 0.5 * (values.min() + values.max()))
    return lock.chain_delay(t[late], signals)


# MAIN

def main():
    global SOLVER, FREF
    set_priority(4)   # the fit, the probes and the step run are the longest chain of runs
    parser = argparse.ArgumentParser()
    parser.add_argument("--whole", action="store_true", help="settle on the whole transistor deck in place of the split")
    parser.add_argument("--lead", type=float, default=LEAD * 1e12, help="ps by which ref leads fb at the start")
    parser.add_argument("--behavioural", default="", help="more cells on their stand-ins in the settling run")
    parser.add_argument("--runs", choices=["both", "settle", "step", "dynamic"], default="both", help="runs of the split (design runs)")
    parser.add_argument("--step-cycles", type=int, default=STEP_CYCLES, help="reference cycles of the step run")
    parser.add_argument("--cycles", type=int, default=SETTLE_CYCLES, help="reference cycles of the settling run")
    parser.add_argument("--solver", choices=["klu", "sparse"], default=SOLVER, help="ngspice's linear solver")
    parser.add_argument("--chain-delay", type=float, help="ps of the transistor chain for the settling run alone")
    parser.add_argument("--preset", nargs=3, type=float, metavar=("BAND", "VCTRL", "KVCO"),
                        help="skip the oscillator sweep and take a straight tuning line (design runs)")
    parser.add_argument("--fref", type=float, help="reference frequency in MHz, in place of the corner's")
    options = parser.parse_args(sys.argv[1:] + shlex.split(os.environ.get("JABFWD_LOOP", "")))
    FREF = options.fref * 1e6 if options.fref else LOW_END.get(os.environ.get("SIGNOFF_CORNER", ""), FREF)
    SOLVER = options.solver
    env = environment()
    folder = Path(env["dir"])
    vdd, vref = float(env["vdd"]), float(env["vref"])
    header, netlist = env["header"], env["netlist"]
    lead = options.lead * 1e-12
    target = DIVIDE * FREF
    if options.lead == 0:
        sys.exit("loop: a zero lead gives no step to settle")
    if options.whole and options.runs != "both":
        sys.exit("loop: the whole deck has one run, so --runs does not apply")

    # The model fitted at the corner, whose oscillator sweep and held levels give the band's curve
    import model as model_bench
    fitted = None
    if options.preset:
        band, vlock, kvco = int(options.preset[0]), options.preset[1], options.preset[2] * 1e6
        grid = np.round(np.arange(0.20, 0.9001, 0.02), 3)
        curve = (grid, target + kvco * (grid - vlock))
    else:
        model_env = {"header": header, "netlist": netlist, "vdd": env["vdd"], "vref": env["vref"], "temp": env["temp"]}
        # Both ramps, because a rising ramp alone reads 18 MHz low at tt and picks band 8 where band 7 lies nearer vmid
        with ThreadPoolExecutor(max_workers=model_bench.workers()) as pool:
            fitted = model_bench.fit(pool, model_env, folder / "model", target, "model_")
        band = fitted["band"]
        levels, held = fitted["held"]
        shape = band_shape(fitted, band)
        curve, vlock = held_curve(shape, levels, held, target)
        kvco = float(np.interp(vlock, curve[0], np.gradient(curve[1], curve[0])))
        print(f"shape_swept = {int(band in fitted['curves'])}")
        print(f"shape_lock_vctrl_v = {osc_control(*shape, target):.4f}")
        print(f"held_shift_mhz = {(np.interp(vlock, *curve) - np.interp(vlock, *shape)) / 1e6:.2f}")
        print(f"model_vlock_v = {fitted['vlock']:.4f}")
        fitted.update(env=model_env, compiled=model_bench.osdi(folder / "model"))
    kvco_low, kvco_high = gain_range(curve)
    if options.runs == "dynamic":
        dynamic_run(header, netlist, folder / "osc", vdd, vref, band, vlock)
        return

    # Filter at the corner
    transistors = compose(netlist, folder, [], "transistor_cells")
    r, c1, c2, c2_own = filter_values(transistors, header, vdd, vref, band, vlock, folder)
    # The detector and pump's gain near lock, as the model's net-charge table gives it
    gain = fitted["gain_lock"] if fitted else GAIN
    delay = fitted["chain"] if fitted else 0.0
    loop = dict(icp=gain, kvco=kvco, r=r, c1=c1, c2=c2)
    ends = fitmodel.loop_figures(gain, kvco_low, kvco_high, r, c1, c2, FREF, DIVIDE, delay)
    at_lock = fitmodel.loop_figures(gain, kvco, kvco, r, c1, c2, FREF, DIVIDE, delay)
    figures = {
        "preset_band": band, "lock_vctrl_v": vlock, "kvco_mhz_v": kvco / 1e6,
        "kvco_low_mhz_v": kvco_low / 1e6, "kvco_high_mhz_v": kvco_high / 1e6,
        "filter_r_kohm": r / 1e3, "filter_c1_pf": c1 * 1e12, "filter_c2_pf": c2 * 1e12, "filter_c2_own_pf": c2_own * 1e12,
        "gain_lock_ua": gain * 1e6, "fref_mhz": FREF / 1e6,
        "fc_mhz": ends["fc"] / 1e6,
        "fc_lock_mhz": at_lock["fc"] / 1e6,
        "pm_lock_deg": at_lock["pm"],
        "pm_low_deg": ends["pm_low"],
        "pm_high_deg": ends["pm_high"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    tuning_cpu = cpu_seconds()
    print(f"tuning_cpu_s = {tuning_cpu:.1f}")
    if fitted:
        # the fit's runs went side by side, and only its longest chain is on the critical path
        tuning_cpu += fitted["cpu"] - fitted["runs_cpu"]
    extra = [name for name in options.behavioural.split(",") if name]
    model = dict(fitted=fitted, folder=folder, curve=curve)

    # Step run on transistors: its probes first, which give the chain's delay for the settling run's stand-in
    step_point = None
    delay = options.chain_delay * 1e-12 if options.chain_delay else None
    if not options.whole and options.runs != "settle":
        step_point = start_point("step", transistors, header, vdd, vref, band, vlock, c1, c2, folder, [], chain=True,
                                 cycles=options.step_cycles)
        delay = chain_delay(step_point["probe"])
        print(f"probe_chain_delay_ps = {delay * 1e12:.1f}")

    def step_job():
        run = closed_loop("step", transistors, header, vdd, vref, band, vlock, c1, c2, folder, [], lead,
                          options.step_cycles, chain=True, point=step_point)
        return run, compare(run, options.step_cycles, **model)

    # Settling run: the stand-ins fitted at the corner, or the whole transistor deck
    behavioural = [] if options.whole else SPLIT + extra
    settle_cells = transistors
    if behavioural and options.runs != "step":
        behavioural_cells = compose(netlist, folder, behavioural, "bare_cells")
        bare = node_capacitance(folder, "loaded_bare", header, behavioural_cells, vdd, vref, band, vlock,
                                "divchain" not in behavioural)
        vco_load = c1 + c2 - bare
        print(f"vco_load_pf = {vco_load * 1e12:.4f}")
        settle_cells = compose(netlist, folder, behavioural, "settle_cells", fitted_stand_ins(curve, vco_load, delay, target))
        print(f"settle_behavioural = {'+'.join(behavioural)}")

    def settle_job():
        run = closed_loop("settle", settle_cells, header, vdd, vref, band, vlock, c1, c2, folder, behavioural, lead,
                          options.cycles)
        return run, (compare(run, COMPARED_CYCLES, **model) if options.whole else None)

    # The step and settling runs go side by side, one ngspice process each
    if fitted is None and (step_point is not None or options.whole):
        raise RunError("the comparison with the model needs the oscillator's sweep, not --preset")
    jobs = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        if step_point is not None:
            jobs["step"] = pool.submit(step_job)
        if options.runs != "step":
            jobs["settle"] = pool.submit(settle_job)
        results = {name: job.result() for name, job in jobs.items()}

    if "step" in results:
        step_run, comparison = results["step"]
        print(f"chain_delay_ps = {chain_delay(step_run) * 1e12:.1f}")
        print(f"step_lift_mv = {step_run['lift'] * 1e3:.2f}")
        print(f"step_cpu_s = {step_run['cpu']:.1f}")
        report_comparison(comparison)
        report_offset(step_run, curve, folder)
        report_edges(step_run, vref)
    if options.runs == "step":
        report_step(step_run, vdd, loop)
        finish(tuning_cpu, [step_run["cpu"] + comparison["cpu"]])
        return

    settle, comparison = results["settle"]
    errors = settle["errors"]
    locked, static, spread = lock.lock_state(errors, WINDOW, SPREAD, OFFSET)
    wave = settle["wave"]
    t = wave["time"]
    window = t >= settle["edges"][-WINDOW] - 0.5 / FREF
    vctrl_end = wave["v(vctrl)"][window]
    in_range = bool(vctrl_end.min() >= 0.2 and vctrl_end.max() <= 0.9)
    gap, linear = linear_gap(errors, static, loop)
    shift, shifted_gap = fitted_delay(errors, static, loop)
    np.savetxt(folder / "phase_error.txt", np.column_stack([settle["edges"], errors, linear]),
               header="ref_edge_s phase_error_s linear_s")

    print(f"settle_lift_mv = {settle['lift'] * 1e3:.2f}")
    print(f"first_error_ps = {errors[0] * 1e12:.2f}")
    print(f"static_error_ps = {static * 1e12:.2f}")
    print(f"final_spread_ps = {spread * 1e12:.2f}")
    print(f"vctrl_final_v = {vctrl_end.mean():.4f}")
    print(f"linear_gap_pct = {gap:.1f}")
    print(f"fitted_delay_ns = {shift * 1e9:.2f}")
    print(f"fitted_delay_gap_pct = {shifted_gap:.1f}")
    print(f"settle_cpu_s = {settle['cpu']:.1f}")
    if options.whole:
        report_edges(settle, vref)
    else:
        print(f"standin_fb_edge_ps = {edge_time(settle, 'fb', vref) * 1e12:.1f}")
    # The step run's probes come before the two jobs, and its CPU holds them
    probe = step_point["cpu"] if step_point else 0.0
    chains = [probe + settle["cpu"] + (comparison["cpu"] if comparison else 0.0)]
    serial = tuning_cpu
    if comparison:
        report_comparison(comparison)
        report_offset(settle, curve, folder)
    elif "step" in results:
        # The same model against the settling run, whose oscillator and dividers are the model's own kind
        again = compare(settle, COMPARED_CYCLES, **model, name="settle")
        print(f"settle_model_error_pct = {again['gap']:.1f}")
        chains.append(step_run["cpu"] + results["step"][1]["cpu"])
        serial += again["cpu"]

    # Sign, count and power: from the step run, or from the whole deck's settling run
    if options.runs == "settle" and not options.whole:
        print(f"locked = {int(locked and in_range)}")
        finish(serial, chains)
        return
    if options.whole:
        count_ok = report_step(settle, vdd, loop, static, power_from=-WINDOW)
        print(f"locked = {int(locked and in_range and count_ok)}")
    else:
        report_step(step_run, vdd, loop, static)
        print(f"locked = {int(locked and in_range)}")
    finish(serial, chains)


def finish(serial, chains):
    """Each ngspice run's CPU seconds that the model's fit and comparison made, and the bench's own with its
    critical path: the serial part, then the longest of the chains run side by side."""
    import model as model_bench
    model_bench.print_run_cpu()
    print(f"critical_cpu_s = {serial + max(chains, default=0.0):.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


def compare(run, cycles, fitted, folder, curve, name="step"):
    """The model's response to the run's step, started from the run's vctrl and C1 node, and its largest gap
    to the run."""
    errors = run["errors"][:cycles]
    if errors.size < cycles:
        raise RunError(f"the transistor run has {errors.size} cycles, the comparison needs {cycles}")
    wave, first = run["wave"], run["edges"][0]
    start = {"error": float(errors[0]), "vctrl": float(np.interp(first, wave["time"], wave["v(vctrl)"])),
             "vc1": float(np.interp(first, wave["time"], wave["v(xtop.xlf.vc1)"]))}
    model_folder = Path(folder) / "model"
    model_errors, cpu = model_step(f"model_{name}", fitted, start, cycles, model_folder)
    model_errors = model_errors[:cycles]
    np.savetxt(Path(folder) / f"{name}_model.txt", np.column_stack([run["edges"][:cycles], errors, model_errors]),
               header="ref_edge_s run_s model_s (fb minus ref)")
    return dict(gap=fitmodel.largest_gap(errors, model_errors, cycles, MODEL_STEP), cycles=cycles, cpu=cpu,
                start=start)


def report_comparison(comparison):
    print(f"model_start_vctrl_v = {comparison['start']['vctrl']:.4f}")
    print(f"model_start_vc1_v = {comparison['start']['vc1']:.4f}")
    print(f"step_error_pct = {comparison['gap']:.1f}")
    print(f"model_cpu_s = {comparison['cpu']:.1f}")


def report_offset(run, curve, folder):
    """The transistor oscillator's frequency over each reference cycle of the run against the held curve at
    the cycle's mean vctrl."""
    wave, t = run["wave"], run["wave"]["time"]
    vcos = measure.crossings(t, wave["v(xtop.tp)"] - wave["v(xtop.tn)"], 0.0, "rise")
    offsets, means = fitmodel.cycle_offsets(vcos, run["edges"], t, wave["v(vctrl)"], curve)
    np.savetxt(Path(folder) / "held_offset.txt", np.column_stack([run["edges"][:-1], means, offsets]),
               header="ref_edge_s mean_vctrl_v offset_hz (run less held curve)")
    for index in range(min(offsets.size, 10)):
        print(f"held_offset_{index}_mhz = {offsets[index] / 1e6:.2f}")
    print(f"held_offset_mean_mhz = {offsets.mean() / 1e6:.2f}")
    print(f"held_offset_mhz = {np.abs(offsets).max() / 1e6:.2f}")


def edge_time(run, node, vref):
    """Median 20-80 % rise time of a top-level node over the run's cycles, which must swing at least vref."""
    t = run["wave"]["time"]
    return rise_time(t, run["wave"][f"v(xtop.{node})"], run["start"], t[-1], vref)


def report_edges(run, vref):
    """fb's rising edge at the detector against refi's, from a run with the transistor chain."""
    wave = run["wave"]
    ratio, fb, refi = edge_ratio(wave["time"], wave["v(xtop.fb)"], wave["v(xtop.refi)"], run["start"],
                                 wave["time"][-1], vref)
    print(f"fb_edge_ps = {fb * 1e12:.1f}")
    print(f"refi_edge_ps = {refi * 1e12:.1f}")
    print(f"fb_edge_ratio = {ratio:.4f}")


def report_step(run, vdd, loop, static=0.0, power_from=0):
    """Sign of the first correction, the count farthest from the ratio over the first cycles, and the power
    from power_from on."""
    wave, t = run["wave"], run["wave"]["time"]
    vcos = measure.crossings(t, wave["v(xtop.tp)"] - wave["v(xtop.tn)"], 0.0, "rise")
    # The first fb edge after the reset comes about 12 ps early at tt, so the count starts at the second.
    fbs = run["fbs"][run["fbs"] > run["start"] + 0.5 / FREF]
    _, counts = lock.cycles_per_ref(vcos, fbs[:EARLY + 1], run["start"])
    count = lock.farthest_count(counts, DIVIDE)
    # The sign is taken over the first cycle, because vctrl still drifts by a few mV a cycle after the
    # tank's start, which would swamp the 2 mV that a 60 ps error leaves once C2 has shared its charge.
    sign, move = lock.correction_sign(t, wave["v(vctrl)"], run["start"], run["errors"][0], 1 / FREF, cycles=1)
    power_start, power_end = run["edges"][power_from], run["edges"][-1]
    power = -vdd * measure.charge(t, wave["i(vdd)"], power_start, power_end) / (power_end - power_start)
    gap, _ = linear_gap(run["errors"], static, loop)
    print(f"step_first_error_ps = {run['errors'][0] * 1e12:.2f}")
    print(f"step_linear_gap_pct = {gap:.1f}")
    print(f"vctrl_move_mv = {move * 1e3:.3f}")
    print(f"sign_ok = {sign}")
    print(f"vco_cycles_per_ref = {count}")
    print(f"power_mw = {power * 1e3:.3f}")
    return bool(np.all(counts == DIVIDE))


if __name__ == "__main__":
    try:
        main()
    except (RunError, BenchError, ValueError, KeyError, OSError) as problem:
        sys.exit(f"loop: {problem}")
