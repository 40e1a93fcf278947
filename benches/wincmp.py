#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from jabfwd import bench, measure, wincmp  # noqa: E402
from jabfwd.bench import BenchError, kit, require, run  # noqa: E402

CELLS = ["bias", "lf", "wincmp"]
THRESHOLDS = [("hi0", "hi", 0, 0.88), ("lo0", "lo", 0, 0.22), ("hi1", "hi", 1, 0.65), ("lo1", "lo", 1, 0.39)]
VMID = 0.52
SPAN = 0.04  # ramp reaches this far either side of a threshold
RATE = 2e3  # V/s, slow enough that the comparator delay adds under 0.1 mV
UNUSED_BIAS = ["ib_reg", "ib_regd", "ib_vco", "ib_div1", "ib_div2", "ib_c2c", "ib_cp", "ib_drv"]


# SET-UP

def setup():
    return bench.setup("wincmp", CELLS)


def common(header, netlist, vdd):
    text = Path(netlist).read_text()
    require(text, CELLS, f"netlist {netlist}")
    cells = kit(text, ["sg13g2_inv_2", "sg13g2_buf_2"])
    unused = "\n".join(f"R{name} {name} 0 20k" for name in UNUSED_BIAS)
    return f"""* wincmp bench
.include {header}
.include {netlist}
{cells}
.option method=trap
Vdd vdd 0 {vdd}
Vreg vreg 0 {{2*vref}}
Vbias_ref vref 0 {{vref}}
Xbias vdd 0 vdd vref {' '.join(UNUSED_BIAS[:7])} ib ib_drv bias
{unused}
"""


def lower(data):
    return {name.lower(): values for name, values in data.items()}


# TRIP POINTS

def ramp(vreg):
    """PWL points for vctrl and win_sel, and the window of each slow triangle."""
    points, select, windows = [(0.0, 0.55)], [(0.0, 0.0)], {}
    t = 3e-6
    points.append((t, 0.55))
    for name, output, sel, fraction in THRESHOLDS:
        if sel and select[-1][1] == 0:
            select += [(t, 0.0), (t + 50e-12, 1.0)]
            t += 1e-6
            points.append((t, 0.55))
        target = fraction * vreg
        start = target - SPAN if output == "hi" else target + SPAN
        turn = target + SPAN if output == "hi" else target - SPAN
        t += 2e-6
        points.append((t, start))
        begin = t
        t += 2 * SPAN / RATE
        points.append((t, turn))
        t += 2 * SPAN / RATE
        points.append((t, start))
        windows[name] = (begin, t)
    t += 2e-6
    points.append((t, 0.55))
    return points, select, windows, t


def pwl(points, scale=1.0):
    return " ".join(f"{t:.9g} {v * scale:.6g}" for t, v in points)


def trips(folder, head, vdd, vref):
    vreg = 2 * vref
    points, select, windows, stop = ramp(vreg)
    deck = head + f"""
Ven en_in 0 pwl(0 0 0.2u 0 0.20005u {vdd})
Xen en en_in vdd 0 sg13g2_buf_2
Vsel sel_in 0 pwl({pwl(select, vdd)} {stop:.9g} {select[-1][1] * vdd})
Xsel win_sel sel_in vdd 0 sg13g2_buf_2
Vc vctrl 0 pwl({pwl(points)})
Vsupply vdd vdd_dut 0
Xdut vdd_dut 0 en ib vreg vctrl win_sel hi lo vmid wincmp
Xloadhi hi_n hi vdd 0 sg13g2_inv_2
Xloadlo lo_n lo vdd 0 sg13g2_inv_2
.control
set wr_singlescale
set wr_vecnames
tran 20n {stop:.9g} 0 20n
wrdata trips.txt v(vctrl) v(hi) v(lo) v(vmid) i(Vsupply) i(Vreg)
.endc
.end
"""
    run(folder, "trips", deck)
    data = lower(measure.read_wrdata(folder / "trips.txt"))
    t = data["time"]

    disabled = t < 0.15e-6
    for output in ("hi", "lo"):
        if np.max(data[f"v({output})"][disabled]) > 0.1 * vdd:
            raise BenchError(f"{output} is not held low while en is low")

    results = {}
    for name, output, sel, fraction in THRESHOLDS:
        begin, end = windows[name]
        inside = (t >= begin) & (t <= end)
        other = "lo" if output == "hi" else "hi"
        if np.ptp(data[f"v({other})"][inside]) > 0.5 * vdd:
            raise BenchError(f"{other} switched during the {name} ramp")
        at_rise, at_fall = wincmp.trip_points(t[inside], data["v(vctrl)"][inside], data[f"v({output})"][inside],
                                              0.5 * vdd)
        centre, width = wincmp.threshold(at_rise, at_fall)
        target = fraction * vreg
        results[name] = dict(centre=centre, width=width, error=centre - target,
                             worst=max(abs(at_rise - target), abs(at_fall - target)))

    quiet = (t > 2.5e-6) & (t < 2.9e-6)
    vmid = float(np.mean(data["v(vmid)"][quiet]))
    idd = float(np.mean(data["i(vsupply)"][quiet]))
    ireg = -float(np.mean(data["i(vreg)"][quiet]))
    return results, vmid, idd, ireg


# INPUT CAPACITANCE

def input_capacitance(folder, head, vdd):
    levels = [0.3, 0.52, 0.75]
    steps = []
    for sel in (0, 1):
        for level in levels:
            label = f"cin_{sel}_{int(level * 100)}"
            steps.append(f"alter Vsel dc = {sel * vdd}\nalter Vc dc = {level}\nac lin 1 10meg 10meg\n"
                         f"wrdata {label}.txt i(Vc)")
    deck = head + f"""
Ven en_in 0 {vdd}
Xen en en_in vdd 0 sg13g2_buf_2
Vsel sel_in 0 0
Xsel win_sel sel_in vdd 0 sg13g2_buf_2
Vc vctrl 0 dc 0.52 ac 1
Vsupply vdd vdd_dut 0
Xdut vdd_dut 0 en ib vreg vctrl win_sel hi lo vmid wincmp
Xloadhi hi_n hi vdd 0 sg13g2_inv_2
Xloadlo lo_n lo vdd 0 sg13g2_inv_2
.control
set wr_singlescale
set wr_vecnames
{chr(10).join(steps)}
.endc
.end
"""
    run(folder, "cin", deck)
    values = []
    for sel in (0, 1):
        for level in levels:
            data = lower(measure.read_wrdata(folder / f"cin_{sel}_{int(level * 100)}.txt"))
            values.append(wincmp.capacitance(data["frequency"][0], data["i(vc)"][0]))
    return max(values)


# PRESET

def preset(folder, head, vdd, start):
    deck = head + f"""
Ven en_in 0 {vdd}
Xen en en_in vdd 0 sg13g2_buf_2
Vsel sel_in 0 0
Xsel win_sel sel_in vdd 0 sg13g2_buf_2
Vpre pre_in 0 pwl(0 {vdd} 2u {vdd} 2.00005u 0 5u 0 5.00005u {vdd})
Xpre preset pre_in vdd 0 sg13g2_inv_2
Vsupply vdd vdd_dut 0
Xdut vdd_dut 0 en ib vreg vctrl win_sel hi lo vmid wincmp
Xlf vctrl 0 vmid preset lf
Xloadhi hi_n hi vdd 0 sg13g2_inv_2
Xloadlo lo_n lo vdd 0 sg13g2_inv_2
.ic v(vctrl)={start} v(xlf.vc1)={start}
.control
set wr_singlescale
set wr_vecnames
tran 2n 6.5u 0 2n
wrdata preset_{int(start * 100)}.txt v(vctrl) v(xlf.vc1) v(vmid)
.endc
.end
"""
    run(folder, f"preset_{int(start * 100)}", deck)
    data = lower(measure.read_wrdata(folder / f"preset_{int(start * 100)}.txt"))
    t, node = data["time"], data["v(xlf.vc1)"]
    if abs(node[0] - start) > 0.01:
        raise BenchError(f"preset run did not start at {start} V")
    held = (t >= 2e-6) & (t < 5e-6)
    index = measure.settled(node[held], 1e-3, 200)
    before = np.mean(data["v(vctrl)"][(t > 4.8e-6) & (t < 5e-6)])
    after = np.mean(data["v(vctrl)"][(t > 6.3e-6) & (t < 6.5e-6)])
    return float(t[held][index] - 2e-6), float(after - before)


def main():
    folder, header, netlist, vdd, vref = setup()
    head = common(header, netlist, vdd)
    results, vmid, idd, ireg = trips(folder, head, vdd, vref)
    cin = input_capacitance(folder, head, vdd)
    presets = [preset(folder, head, vdd, start) for start in (0.9, 0.2)]
    settle = max(value[0] for value in presets)
    injection = max((value[1] for value in presets), key=abs)

    for name, r in results.items():
        print(f"{name}_v = {r['centre']:.5f}")
        print(f"{name}_err_mv = {1e3 * r['error']:.2f}")
        print(f"{name}_hyst_mv = {1e3 * r['width']:.2f}")
    print(f"edge_err_max_mv = {1e3 * max(r['worst'] for r in results.values()):.2f}")
    print(f"hyst_max_mv = {1e3 * max(r['width'] for r in results.values()):.2f}")
    print(f"hyst_min_mv = {1e3 * min(r['width'] for r in results.values()):.2f}")
    print(f"cin_ff = {1e15 * cin:.2f}")
    print(f"vmid_v = {vmid:.5f}")
    print(f"vmid_err_mv = {1e3 * (vmid - VMID * 2 * vref):.2f}")
    print(f"preset_us = {1e6 * settle:.3f}")
    print(f"preset_step_mv = {1e3 * injection:.2f}")
    print(f"idd_ua = {1e6 * idd:.2f}")
    print(f"ireg_ua = {1e6 * ireg:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError, OSError) as problem:
        print(f"wincmp bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
