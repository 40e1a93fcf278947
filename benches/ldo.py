#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from jabfwd import bench, ldo, measure  # noqa: E402
from jabfwd.bench import BenchError, cpu_seconds, kit, run  # noqa: E402
from jabfwd.spicetext import subcircuits  # noqa: E402

CELLS = ["bias", "ldo"]
UNUSED_BIAS = ["ib_regd", "ib_vco", "ib_div1", "ib_div2", "ib_c2c", "ib_cp", "ib_win", "ib_drv"]
LOADS = [0.0, 0.1e-3, 1e-3, 3e-3, 6e-3, 10e-3]
MIRROR = 100  # load sink copies its reference 100 times
RIPPLE_HZ = 25e6
PASS = "n.xdut.xmp.nsg13_lv_pmos"  # the pass device's model instance inside the cell


# SET-UP

def setup():
    folder, header, netlist, vdd, vref = bench.setup("ldo", CELLS)
    return folder, header, netlist.read_text(), vdd, vref


def open_loop(block):
    """A copy of the ldo cell, named ldo_open, whose amplifier input is fed through a probe.

    The feedback node reaches the input through a large inductor, and the probe injects
    through a large capacitor, so the operating point is the closed loop's.
    """
    text = re.sub(r"(?im)^\.subckt\s+ldo\b", ".subckt ldo_open", block)
    text, count = re.subn(r"(?im)^(xm1\s+\S+\s+)fb(\s)", r"\1fb_probe\2", text)
    if count != 1:
        raise BenchError("the ldo cell has no input device XM1 with its gate on fb")
    probe = "Lprobe fb fb_probe 1e6\nCprobe fb_probe probe_in 1\nVprobe probe_in vss 0 ac 1\n"
    return re.sub(r"(?im)^\.ends\b.*$", probe + ".ends", text, count=1)


def lower(data):
    return {name.lower(): values for name, values in data.items()}


def deck_head(header, blocks, vdd, extra=""):
    cells = kit(blocks, ["sg13g2_buf_2"])
    unused = "\n".join(f"R{name} {name} 0 20k" for name in UNUSED_BIAS)
    return f"""* ldo bench
.include {header}
{blocks}
{extra}
{cells}
.option method=trap
Xbias vdd 0 vdd vref ib {' '.join(UNUSED_BIAS)} bias
{unused}
Vref vref 0 {{vref}}
"""


def load_sink(reference, node="vreg", name="load"):
    """An NMOS mirror drawing MIRROR times its reference from node, like the oscillator's current source."""
    return f"""I{name} vdd {name}_ref {reference}
X{name}_diode {name}_ref {name}_ref 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
X{name}_out {node} {name}_ref 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m={MIRROR}
"""


# OPERATING POINT AND REJECTION

def rejection(folder, head, vdd, load):
    deck = head + f"""
Vdd vdd 0 {vdd} ac 1
Ven en 0 {vdd}
Vsupply vdd vdd_dut 0
Xdut vdd_dut 0 en ib vref vreg ldo
{load_sink(load / MIRROR)}
Cload vreg 0 2p
.control
set wr_singlescale
set wr_vecnames
op
wrdata op.txt v(vreg) i(vsupply)
ac dec 40 1e5 1e9
wrdata psrr.txt v(vreg)
.endc
.end
"""
    run(folder, "psrr", deck)
    point = lower(measure.read_wrdata(folder / "op.txt"))
    response = lower(measure.read_wrdata(folder / "psrr.txt"))
    vreg = float(point["v(vreg)"][0])
    psrr = ldo.psrr_db(response["frequency"].real, response["v(vreg)"], RIPPLE_HZ)
    return vreg, psrr


def headroom(folder, head, vref):
    """Supply swept down at 10 mA: regulation and the pass device's gain where 100 mV is left."""
    target = 2 * vref
    deck = head + f"""
Vdd vdd 0 1.2
Ven en vdd 0
Xdut vdd 0 en ib vref vreg ldo
{load_sink(10e-3 / MIRROR)}
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(vreg) @{PASS}[gm] @{PASS}[gds] @{PASS}[vdss]
dc vdd 1.3 {target + 0.03:.3f} -0.005
let headroom = v(vdd) - v(vreg)
wrdata headroom.txt v(vreg) headroom @{PASS}[gm] @{PASS}[gds] @{PASS}[vdss]
.endc
.end
"""
    run(folder, "headroom", deck)
    # The sweep runs downwards so that every point starts from a regulating one
    data = {name: values[::-1] for name, values in lower(measure.read_wrdata(folder / "headroom.txt")).items()}
    supply = data["v-sweep"]
    left = data["headroom"]
    reg = data["v(vreg)"]
    if not left[0] < 0.1 < left[-1]:
        raise BenchError(f"the sweep does not reach 100 mV of headroom ({left[0]:.3f} to {left[-1]:.3f} V)")
    top = reg[-1]
    gm = data[f"@{PASS}[gm]".lower()]
    gds = data[f"@{PASS}[gds]".lower()]
    vdss = data[f"@{PASS}[vdss]".lower()]
    at = {key: float(np.interp(0.1, left, values)) for key, values in
          (("vreg", reg), ("gm", gm), ("gds", gds), ("vdss", vdss), ("vdd", supply))}

    # Dropout: the headroom where vreg first falls 1 % below its value at the top of the sweep
    low = np.nonzero(reg < top - 0.01 * target)[0]
    dropout = float(left[low[-1] + 1]) if low.size else float(left[0])
    return dict(vreg_drop_mv=1e3 * (top - at["vreg"]), gm_gds=at["gm"] / at["gds"], vdss_mv=1e3 * at["vdss"],
                dropout_mv=1e3 * dropout)


# LOOP GAIN

def margins(folder, head, vdd):
    results = {}
    for load in LOADS:
        tag = f"{load * 1e3:g}ma".replace(".", "p")
        deck = head + f"""
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xdut vdd 0 en ib vref vreg ldo_open
{load_sink(load / MIRROR)}
Cload vreg 0 2p
.control
set wr_singlescale
set wr_vecnames
op
ac dec 40 1e3 1e9
let loop = -v(xdut.fb)/v(xdut.fb_probe)
wrdata loop_{tag}.txt loop
.endc
.end
"""
        run(folder, f"loop_{tag}", deck)
        data = lower(measure.read_wrdata(folder / f"loop_{tag}.txt"))
        results[load] = ldo.loop_margin(data["frequency"].real, data["loop"])
    return results


# START-UP, LOAD STEP AND POWER

def transient(folder, head, vdd, vref, load):
    """en rises at 0.2 us, the load falls to half at 3 us and returns at 5 us.

    The return to the full load stands for the oscillator's enable step, and its dip is a row.
    """
    deck = head + f"""
Vdd vdd 0 {vdd}
Ven en_in 0 pwl(0 0 0.2u 0 0.20005u {vdd})
Xen en en_in vdd 0 sg13g2_buf_2
Vstep step_in 0 pwl(0 {vdd} 3u {vdd} 3.00005u 0 5u 0 5.00005u {vdd})
Xstep step step_in vdd 0 sg13g2_buf_2
Vsupply vdd vdd_dut 0
Xdut vdd_dut 0 en ib vref vreg ldo
{load_sink(load / 2 / MIRROR, name="base")}
{load_sink(load / 2 / MIRROR, node="switched", name="stepped")}
Xswitch vreg step switched 0 sg13_lv_nmos w=20u l=0.13u ng=4 m=1
Cload vreg 0 2p
.control
set wr_singlescale
set wr_vecnames
tran 1n 7u 0 1n
wrdata tran.txt v(vreg) i(vsupply)
.endc
.end
"""
    run(folder, "tran", deck)
    data = lower(measure.read_wrdata(folder / "tran.txt"))
    t, v = data["time"], data["v(vreg)"]
    final = float(np.mean(v[(t > 2.7e-6) & (t < 2.95e-6)]))
    target = 2 * vref
    if abs(final - target) > 0.05 * target:
        raise BenchError(f"vreg settles at {final:.4f} V, not near {target:.3f} V")
    settle = ldo.settle_time(t[t < 2.95e-6], v[t < 2.95e-6], 0.2e-6, final, 0.02 * target)
    off = (t > 0.05e-6) & (t < 0.18e-6)
    off_current = float(np.mean(data["i(vsupply)"][off]))
    if np.max(np.abs(v[off])) > 0.05:
        raise BenchError("vreg is not held off while en is low")
    half = float(np.mean(v[(t > 4.7e-6) & (t < 4.95e-6)]))
    _, peak = ldo.excursion(t, v, 3e-6, 4.95e-6, final)
    dip = ldo.drop(t, v, 5e-6, 7e-6, half)
    recover = ldo.settle_time(t, v, 5e-6, float(np.mean(v[t > 6.8e-6])), 0.01 * target)
    return dict(settle_ns=1e9 * settle, release_peak_mv=1e3 * peak, step_dip_mv=1e3 * dip,
                step_recover_ns=1e9 * recover, off_current_ua=1e6 * off_current)


def quiescent(folder, head, vdd):
    deck = head + f"""
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vsupply vdd vdd_dut 0
Xdut vdd_dut 0 en ib vref vreg ldo
.control
set wr_singlescale
set wr_vecnames
op
wrdata quiescent.txt i(vsupply) v(vreg)
.endc
.end
"""
    run(folder, "quiescent", deck)
    data = lower(measure.read_wrdata(folder / "quiescent.txt"))
    # The ib current comes from the bias cell's own supply and is counted here as well
    return vdd * (float(data["i(vsupply)"][0]) + 20e-6)


# MAIN

def main():
    parser = argparse.ArgumentParser(description="ldo design bench")
    parser.add_argument("--load", type=float, default=6e-3, help="nominal load in A")
    args = parser.parse_args()

    folder, header, blocks, vdd, vref = setup()
    head = deck_head(header, blocks, vdd)
    open_head = deck_head(header, blocks, vdd, extra=open_loop(subcircuits(blocks)["ldo"]))

    vreg, psrr_nominal = rejection(folder, head, vdd, args.load)
    _, psrr = rejection(folder, head, vdd, 10e-3)
    room = headroom(folder, head, vref)
    loop = margins(folder, open_head, vdd)
    steps = transient(folder, head, vdd, vref, args.load)
    power = quiescent(folder, head, vdd)

    print(f"vdd = {vdd:.4g}")
    print(f"load_ma = {args.load * 1e3:.4g}")
    print(f"vreg = {vreg:.4f}")
    print(f"vreg_error_pct = {100 * (vreg / (2 * vref) - 1):.3f}")
    print(f"headroom_mv = {1e3 * (vdd - vreg):.1f}")
    print(f"psrr_25mhz_db = {psrr:.2f}")
    print(f"psrr_25mhz_db_nominal = {psrr_nominal:.2f}")
    print(f"pass_vreg_drop_mv_100mv = {room['vreg_drop_mv']:.2f}")
    print(f"pass_gm_gds_100mv = {room['gm_gds']:.2f}")
    print(f"pass_vdss_mv_100mv = {room['vdss_mv']:.1f}")
    print(f"dropout_mv_10ma = {room['dropout_mv']:.1f}")
    for load, (ugf, margin) in loop.items():
        tag = f"{load * 1e3:g}".replace(".", "p")
        print(f"ugf_mhz_{tag}ma = {ugf / 1e6:.3f}")
        print(f"pm_deg_{tag}ma = {margin:.1f}")
    print(f"pm_min_deg = {min(margin for _, margin in loop.values()):.1f}")
    print(f"settle_ns = {steps['settle_ns']:.0f}")
    print(f"step_dip_mv = {steps['step_dip_mv']:.1f}")
    print(f"release_peak_mv = {steps['release_peak_mv']:.1f}")
    print(f"step_recover_ns = {steps['step_recover_ns']:.0f}")
    print(f"off_current_ua = {steps['off_current_ua']:.2f}")
    print(f"quiescent_mw = {power * 1e3:.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError, FileNotFoundError) as error:
        print(f"ldo bench failed: {error}", file=sys.stderr)
        sys.exit(1)
