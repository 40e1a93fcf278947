#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from jabfwd import measure, pump  # noqa: E402
from jabfwd.bench import BenchError, cpu_seconds, kit, require, run, setup  # noqa: E402
from jabfwd.spicetext import subcircuits  # noqa: E402

CELLS = ["bias", "cp", "lf"]
LOW, HIGH, MIDDLE = 0.2, 0.9, 0.55
UNUSED_BIAS = ["ib_reg", "ib_regd", "ib_vco", "ib_div1", "ib_div2", "ib_c2c", "ib_win", "ib_drv"]

# replica and dump buffer steps: 20 mV up and back at three levels of out
STEP = 0.02
LEVELS = (0.2, MIDDLE, 0.88)
HOLD = 40e-9
SEGMENT = 4 * HOLD

# enable run: both pulses of a lock cycle, en low for 20 cycles then high
PERIOD = 4e-9
PULSE = 200e-12  # flat top; with 50 ps edges about 250 ps at mid-swing
EDGE = 50e-12
WARMUP = 20e-9
CYCLES_LOW = 20
AFTER = 200e-9
C1, C2 = 6e-12, 0.6e-12
START_OUT = MIDDLE


def lower(data):
    return {name.lower(): values for name, values in data.items()}


def is_sample(header):
    return "_mismatch" in Path(header).read_text()


# DECKS

def head(header, netlist, vdd, title):
    text = Path(netlist).read_text()
    require(text, CELLS, f"netlist {netlist}")
    cells = kit(text, ["sg13g2_inv_2", "sg13g2_inv_8", "sg13g2_tiehi"])
    unused = "\n".join(f"R{name} {name} 0 20k" for name in UNUSED_BIAS)
    return f"""* {title}
.include {header}
.include {netlist}
{cells}
* rz lies between the Miller capacitor and its resistor; at a few seeds ngspice lost it at the first
* point of a sweep, so every node gets 10 TOhm to ground (0.09 pA at 0.9 V, against ioff in tens of pA)
.option method=trap rshunt=1e13
Vdd vdd 0 {vdd}
Vbias_ref vref 0 {{vref}}
Xbias vdd 0 bias_en vref {' '.join(UNUSED_BIAS[:6])} ib ib_win ib_drv bias
{unused}
Xbias_en bias_en vdd 0 sg13g2_tiehi
Vsupply_cp vdd vdd_cp 0
"""


def static_deck(header, netlist, vdd, width, length):
    return head(header, netlist, vdd, "pump bench") + f"""Ven en_n 0 0
Xen en en_n vdd 0 sg13g2_inv_2

* Vsel high holds up on, low holds dn on
Vsel sel 0 {vdd}
Xupb upb sel vdd 0 sg13g2_inv_2
Xup up upb vdd 0 sg13g2_inv_2
Xdn dn sel vdd 0 sg13g2_inv_2
Xdnb dnb dn vdd 0 sg13g2_inv_2

Xdut vdd_cp 0 en ib up upb dn dnb out cp
Vout out 0 {MIDDLE}

* the filter's resistor on its own
Xfilter_r rf 0 0 rppd w={width:.6g} l={length:.6g} m=1 b=0
Vfilter_r rf 0 {MIDDLE}
.control
set wr_singlescale
set wr_vecnames
dc Vout {LOW - 0.01} {HIGH + 0.01} 0.01
wrdata up.txt i(Vout) v(up) v(dn) i(Vfilter_r)
alter Vsel dc = 0
dc Vout {LOW - 0.01} {HIGH + 0.01} 0.01
wrdata dn.txt i(Vout) v(up) v(dn)
alter Ven dc = {vdd}
dc Vout {LOW - 0.01} {HIGH + 0.01} 0.01
wrdata off.txt i(Vout) v(en) v(xdut.vx)
.endc
.end
"""


def step_points():
    points = [(0.0, LEVELS[0])]
    for k, level in enumerate(LEVELS):
        t0 = k * SEGMENT
        if k:
            points += [(t0, LEVELS[k - 1]), (t0 + 1e-9, level)]
        points += [(t0 + HOLD, level), (t0 + HOLD + EDGE, level + STEP),
                   (t0 + 2 * HOLD, level + STEP), (t0 + 2 * HOLD + EDGE, level)]
    return points


def step_deck(header, netlist, vdd):
    pwl = " ".join(f"{t:.6e} {v:.4f}" for t, v in step_points())
    stop = len(LEVELS) * SEGMENT
    return head(header, netlist, vdd, "pump bench, replica and dump buffer steps") + f"""
* en low: both currents dumped, up and dn idle
Ven en 0 0
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Xdut vdd_cp 0 en ib up upb dn dnb out cp
Vout out 0 pwl({pwl})
* Trap stalled at the falling corner of the 0.55 V step (timestep too small at vout's branch) once the enable
* gates were widened, so this deck alone runs gear. Its steps of 20 ps at most are short against the settling
* times of nanoseconds that it measures.
.option method=gear
.control
set wr_singlescale
set wr_vecnames
tran 5p {stop:.6e} 0 20p
wrdata step.txt v(out) v(xdut.rep) v(xdut.vx)
.endc
.end
"""


def enable_deck(header, netlist, vdd, width, length):
    rise = WARMUP + CYCLES_LOW * PERIOD
    stop = rise + AFTER
    return head(header, netlist, vdd, "pump bench, enable") + f"""
* up and dn overlap in every cycle, as in lock; the first pulse comes 2 ns in
* inv_8 is about the pfd's own output drivers (6 um / 12 um), which the enable gates' load was sized for
Vpulse pulse 0 pulse(0 {vdd} {PERIOD / 2 - EDGE:.6e} {EDGE:.3g} {EDGE:.3g} {PULSE:.3g} {PERIOD:.6e})
Xupb upb pulse vdd 0 sg13g2_inv_8
Xup up upb vdd 0 sg13g2_inv_8
Xdnb dnb pulse vdd 0 sg13g2_inv_8
Xdn dn dnb vdd 0 sg13g2_inv_8
Ven en_n 0 pwl(0 {vdd} {rise:.6e} {vdd} {rise + EDGE:.6e} 0)
Xen en en_n vdd 0 sg13g2_inv_2

Xdut vdd_cp 0 en ib up upb dn dnb pump_out cp
Vsense pump_out out 0
Cvctrl out 0 {C2:.3g}
Xfilter_r out c1 0 rppd w={width:.6g} l={length:.6g} m=1 b=0
Cfilter c1 0 {C1:.3g}
.ic v(out)={START_OUT} v(c1)={START_OUT}
.control
set wr_singlescale
set wr_vecnames
tran 5p {stop:.6e} 0 10p
wrdata enable.txt v(out) v(en) v(up) v(dn) i(Vsupply_cp) i(Vsense)
.endc
.end
"""


# MEASUREMENTS

def sweep(folder, name, vdd, up_on):
    data = lower(measure.read_wrdata(folder / f"{name}.txt"))
    vout, current = data["v-sweep"], data["i(vout)"]
    high, low = (data["v(up)"], data["v(dn)"]) if up_on else (data["v(dn)"], data["v(up)"])
    if high.min() < 0.9 * vdd or low.max() > 0.1 * vdd:
        raise BenchError(f"{name}: the switch controls are not at their levels")
    # current into Vout is what the pump sources
    current = current if up_on else -current
    if current.min() <= 0:
        raise BenchError(f"{name}: the pump current has the wrong sign")
    return vout, current, data


def steps(folder):
    data = lower(measure.read_wrdata(folder / "step.txt"))
    t = data["time"]
    settle = {"rep": [], "vx": []}
    for k in range(len(LEVELS)):
        for start in (k * SEGMENT + HOLD, k * SEGMENT + 2 * HOLD):
            for node, key in (("rep", "v(xdut.rep)"), ("vx", "v(xdut.vx)")):
                settle[node].append(pump.step_response(t, data[key], start, start + HOLD))
    return settle


def enable(folder, vdd):
    data = lower(measure.read_wrdata(folder / "enable.txt"))
    t, out, en = data["time"], data["v(out)"], data["v(en)"]
    rise = WARMUP + CYCLES_LOW * PERIOD
    if en[t < rise].max() > 0.1 * vdd or en[t > rise + 1e-9].min() < 0.9 * vdd:
        raise BenchError("enable: en is not low before its edge and high after it")
    pulses = measure.crossings(t, data["v(up)"], vdd / 2, "rise")
    if np.sum((pulses > WARMUP) & (pulses < rise)) != CYCLES_LOW:
        raise BenchError("enable: up did not pulse once a cycle while en was low")

    # out is read between pulses, since each pulse rings it by some millivolts on C2 alone
    first = PERIOD / 2 - 0.3e-9
    quiet = first + PERIOD * np.arange(int((t[-1] - first) / PERIOD) + 1)
    before, after = quiet[(quiet > WARMUP) & (quiet < rise)], quiet[quiet > rise]
    before = np.append(before, rise - 0.1e-9)
    level = np.interp(before, t, out)
    settled = np.interp(after, t, out)
    low_move = pump.largest_move(before, level, before[0], before[-1])
    edge = settled[0] - level[-1]
    total = settled[-1] - level[-1]

    # charge into out a cycle; the first span after en holds its edge and no pulse
    current = data["i(vsense)"]
    low_charge = measure.charge_per_cycle(t, current, before)
    high_charge = measure.charge_per_cycle(t, current, np.concatenate(([before[-1]], after)))
    kick = pump.cycle_charge(t, current, np.concatenate(([before[-1]], after)), 25, 0.2e-15, 0.05)

    # supply of the pump alone, averaged over whole cycles with en high
    start = rise + 10 * PERIOD
    cycles = int((t[-1] - start) / PERIOD)
    power = vdd * measure.charge(t, data["i(vsupply_cp)"], start, start + cycles * PERIOD) / (cycles * PERIOD)
    return dict(en_low_move_mv=1e3 * low_move, en_edge_mv=1e3 * edge, en_rise_move_mv=1e3 * total,
                en_low_charge_fc=1e15 * low_charge[np.argmax(np.abs(low_charge))],
                en_edge_charge_fc=1e15 * high_charge[0], en_first_pulse_fc=1e15 * high_charge[1],
                en_second_pulse_fc=1e15 * high_charge[2], lock_kick_fc=1e15 * kick,
                cp_power_uw=1e6 * power)


def main():
    folder, header, netlist, vdd, _ = setup("pump", CELLS)
    block = subcircuits(Path(netlist).read_text()).get("lf")
    if block is None:
        raise BenchError("the netlist has no lf")
    width, length = pump.resistor_size(block)

    run(folder, "pump", static_deck(header, netlist, vdd, width, length))
    vout, iup, data = sweep(folder, "up", vdd, True)
    vout_dn, idn, _ = sweep(folder, "dn", vdd, False)
    if vout.size != vout_dn.size or abs(vout - vout_dn).max() > 1e-9:
        raise BenchError("the up and dn sweeps have different points")
    # the current into the source terminal is negative, as the resistor draws it
    resistance = -MIDDLE / float(np.mean(data["i(vfilter_r)"]))
    if not resistance > 0:
        raise BenchError("the filter's resistor has no positive resistance")

    off = lower(measure.read_wrdata(folder / "off.txt"))
    if off["v(en)"].max() > 0.1 * vdd:
        raise BenchError("en did not fall for the off sweep")
    inside = (off["v-sweep"] >= LOW - 1e-9) & (off["v-sweep"] <= HIGH + 1e-9)
    leakage = float(abs(off["i(vout)"][inside]).max())
    dump_offset = float(np.max(np.abs(off["v(xdut.vx)"] - off["v-sweep"])[inside]))

    icp = 0.5 * (pump.value_at(vout, iup, MIDDLE) + pump.value_at(vout, idn, MIDDLE))
    print(f"mismatch_pct = {pump.worst_mismatch(vout, iup, idn, LOW, HIGH):.3f}")
    for name, level in (("low", LOW), ("mid", MIDDLE), ("high", HIGH)):
        print(f"mismatch_{name}_pct = {pump.signed_mismatch(vout, iup, idn, level):.3f}")
    print(f"icp_up_ua = {1e6 * pump.value_at(vout, iup, MIDDLE):.2f}")
    print(f"icp_dn_ua = {1e6 * pump.value_at(vout, idn, MIDDLE):.2f}")
    print(f"ioff_na = {1e9 * leakage:.3f}")
    print(f"r_filter_kohm = {1e-3 * resistance:.3f}")
    print(f"icp_r_v = {icp * resistance:.4f}")
    print(f"dump_offset_mv = {1e3 * dump_offset:.2f}")

    # the transients bear on the nominal design, so mismatch samples skip them
    if is_sample(header):
        return
    run(folder, "step", step_deck(header, netlist, vdd))
    settle = steps(folder)
    mid = [2, 3]  # the two steps at MIDDLE
    for node in ("rep", "vx"):
        times = [s for s, _ in settle[node]]
        overshoots = [o for _, o in settle[node]]
        print(f"{node}_settle_ns = {1e9 * max(times[k] for k in mid):.2f}")
        print(f"{node}_overshoot_pct = {max(overshoots[k] for k in mid):.2f}")
        print(f"{node}_settle_ends_ns = {1e9 * max(times):.2f}")
        print(f"{node}_overshoot_ends_pct = {max(overshoots):.2f}")

    run(folder, "enable", enable_deck(header, netlist, vdd, width, length))
    for name, value in enable(folder, vdd).items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_s = {cpu_seconds():.1f}")
    except (BenchError, ValueError, KeyError, OSError) as problem:
        print(f"pump bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
