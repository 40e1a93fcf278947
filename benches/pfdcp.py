#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from jabfwd import measure, pump, spur  # noqa: E402
from jabfwd.bench import BenchError, cpu_seconds, kit, require, run, setup  # noqa: E402
from jabfwd.edges import rise_time  # noqa: E402

CELLS = ["bias", "pfd", "cp", "lf"]
PERIOD = 4e-9
EDGE = 50e-12
START = 1e-9  # first ref edge
CYCLES = 8
SETTLED = 4  # cycles averaged at the end
MAX_STEP = 5e-12
VOUT = 0.55
EDGES = (0.2, 0.9)  # out levels where the kick is also taken

# SPUR RUNS OF THE MODEL BENCH
SPUR_PERIOD = 1 / 240e6  # lowest reference, where the spur is largest
SPUR_WINDOW = 8  # cycles in each DFT, the last two windows must agree
UNUSED_BIAS = ["ib_reg", "ib_regd", "ib_vco", "ib_div1", "ib_div2", "ib_c2c", "ib_win", "ib_drv"]


def lower(data):
    return {name.lower(): values for name, values in data.items()}


# DECK

def common(header, netlist, vdd, vlogic):
    text = Path(netlist).read_text()
    require(text, CELLS, f"netlist {netlist}")
    cells = kit(text, ["sg13g2_inv_2", "sg13g2_tiehi", "sg13g2_tielo"])
    unused = "\n".join(f"R{name} {name} 0 20k" for name in UNUSED_BIAS)
    return f"""* pfd and cp bench
.include {header}
.include {netlist}
{cells}
.option method=trap
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vlogic}
Vbias_ref vref 0 {{vref}}
Xbias vdd 0 en vref {' '.join(UNUSED_BIAS[:6])} ib ib_win ib_drv bias
{unused}
Xen en vdd 0 sg13g2_tiehi
Vsupply_pfd vdd vdd_pfd 0
Vsupply_cp vdd vdd_cp 0
Xpfd vdd_pfd 0 ref fb up upb dn dnb pfd
Xcp vdd_cp 0 en ib up upb dn dnb out cp
"""


def clock(delay, high, period=PERIOD, cycles=CYCLES):
    """PWL rising at delay + k * period, for the two inverters of an input path."""
    points = [(0.0, 0.0)]
    for k in range(cycles + 1):
        edge = delay + k * period
        points += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, high),
                   (edge + period / 2 - EDGE / 2, high), (edge + period / 2 + EDGE / 2, 0.0)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def inputs(phase, vlogic, period=PERIOD, cycles=CYCLES):
    """ref and fb as the top delivers them: refi through refbuf's two inverters and fb through the chain's
    buffer, each carrying its clock divider's input and its wire estimates. Both paths are equal, so fb
    reaches the detector phase after ref."""
    return f"""
* REFERENCE BUFFER AND FEEDBACK BUFFER
Vref_in ref_in 0 pwl({clock(START, vlogic, period, cycles)})
Xref1 refb ref_in vlogic 0 sg13g2_inv_2
Xref2 ref refb vlogic 0 sg13g2_inv_2
Vfb_in fb_in 0 pwl({clock(START + phase, vlogic, period, cycles)})
Xfb1 fbb fb_in vlogic 0 sg13g2_inv_2
Xfb2 fb fbb vlogic 0 sg13g2_inv_2

* CLOCK DIVIDERS' INPUTS
* One kit inverter stands for the clock inverters of a div4's two flip-flops, so the bench does not
* run the dividers themselves.
Xclk_load clk_n ref vlogic 0 sg13g2_inv_2
Xfb4_load fb4_n fb vlogic 0 sg13g2_inv_2

* WIRE ESTIMATES
Cw_refb refb 0 3f
Cw_refi ref 0 8f
Cw_fbb fbb 0 3f
Cw_fb fb 0 8f
"""


def label(phase):
    return f"{'m' if phase < 0 else 'p'}{abs(round(phase * 1e12))}"


def phase_run(folder, head, phase, vlogic, vout=VOUT):
    name = f"phase_{label(phase)}" if vout == VOUT else f"phase_{label(phase)}_out{round(vout * 100)}"
    stop = START + CYCLES * PERIOD
    deck = head + inputs(phase, vlogic) + f"""
Vout out 0 {vout}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6e} 0 {MAX_STEP:.3g}
wrdata {name}.txt v(ref) v(fb) v(up) v(dn) i(Vout) i(Vsupply_pfd) i(Vsupply_cp)
.endc
.end
"""
    run(folder, name, deck)
    return lower(measure.read_wrdata(folder / f"{name}.txt"))


def held_edges(data, phase, vlogic, cycles, label):
    """ref rising edges of a run, after checking that fb followed them at the wanted phase every cycle."""
    t = data["time"]
    ref = measure.crossings(t, data["v(ref)"], vlogic / 2, "rise")
    fb = measure.crossings(t, data["v(fb)"], vlogic / 2, "rise")
    if ref.size < cycles or fb.size < cycles:
        raise BenchError(f"{label}: {ref.size} ref and {fb.size} fb edges, expected {cycles}")
    error = measure.phase_error(ref, fb)
    if np.max(np.abs(error - phase)) > 0.5e-12:
        raise BenchError(f"{label}: measured {error.min() * 1e12:.2f} to {error.max() * 1e12:.2f} ps, "
                         f"wanted {phase * 1e12:.2f} ps")
    return ref


# MEASUREMENT

def net_charge(data, phase, vlogic):
    t = data["time"]
    ref = held_edges(data, phase, vlogic, CYCLES, f"phase {phase * 1e12:g} ps")
    # cycles are cut in the quiet half period, well clear of both pulses
    bounds = ref - PERIOD / 2
    bounds = np.append(bounds, bounds[-1] + PERIOD)
    bounds = bounds[bounds >= t[0]]
    # the dump node recovers slowly after large errors, so the spread allowed grows with the charge
    return pump.cycle_charge(t, data["i(vout)"], bounds[bounds <= t[-1]], SETTLED, 0.25e-15, 0.05), ref


def main():
    folder, header, netlist, vdd, vref = setup("pfdcp", CELLS)
    vlogic = 2 * vref
    head = common(header, netlist, vdd, vlogic)

    charges, width, power, rise = [], {}, {}, {}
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
            rise = {name: rise_time(data["time"], data[f"v({name})"], START, data["time"][-1], vref)
                    for name in ("ref", "fb")}

    kicks = {}
    for vout in EDGES:
        data = phase_run(folder, head, 0.0, vlogic, vout)
        kicks[vout] = net_charge(data, 0.0, vlogic)[0]

    offset = spur.zero_crossing(pump.PHASES, charges)

    ratio = pump.gain_ratio(pump.PHASES, charges)
    gain = pump.large_gain(pump.PHASES, charges)
    for phase, charge in zip(pump.PHASES, charges):
        print(f"q_{label(phase)}_fc = {charge * 1e15:.4f}")
    print(f"dz_gain_ratio = {ratio:.4f}")
    print(f"lock_gain_ratio = {pump.lock_gain_ratio(pump.PHASES, charges):.4f}")
    print(f"kick_fc = {charges[pump.PHASES.index(0.0)] * 1e15:.4f}")
    for vout, charge in kicks.items():
        print(f"kick_out{round(vout * 100)}_fc = {charge * 1e15:.4f}")
    worst = spur.largest_magnitude(list(kicks.values()) + [charges[pump.PHASES.index(0.0)]])
    print(f"kick_worst_fc = {worst * 1e15:.4f}")
    print(f"gain_ua = {gain * 1e6:.2f}")
    print(f"gain_lock_ua = {pump.lock_gain(pump.PHASES, charges) * 1e6:.2f}")
    print(f"min_pulse_ps = {width['up'] * 1e12:.1f}")
    print(f"min_pulse_dn_ps = {width['dn'] * 1e12:.1f}")
    print(f"ref_edge_ps = {rise['ref'] * 1e12:.1f}")
    print(f"fb_edge_ps = {rise['fb'] * 1e12:.1f}")
    print(f"pfd_uw = {power['pfd'] * 1e6:.1f}")
    print(f"cp_uw = {power['cp'] * 1e6:.1f}")
    print(f"lock_offset_ps = {offset * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_s = {cpu_seconds():.1f}")
    except (BenchError, ValueError, KeyError, OSError) as problem:
        print(f"pfdcp bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
