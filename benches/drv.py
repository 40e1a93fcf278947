#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from jabfwd import drv, measure, wincmp  # noqa: E402
from jabfwd.bench import BenchError, kit, require, run, setup  # noqa: E402

CELLS = ["bias", "drv"]
FREQUENCY = 8e9
AMPLITUDE = 0.3  # a side, the smallest oscillator swing (0.6 V pk differential)
SHAPES = [(7.68e9, 0.3), (7.68e9, 0.5), (8e9, 0.5)]  # further runs for swing and edges only
SOURCE_OHMS = 100
RIPPLE = 0.01  # 20 mV pk-pk
RIPPLE_HZ = 25e6
SETTLE = 6e-9
STEP = 1 / FREQUENCY / 200
UNUSED_BIAS = ["ib_reg", "ib_regd", "ib_vco", "ib_div1", "ib_div2", "ib_c2c", "ib_cp", "ib_win"]


# DECK

def copy(index, supply, vref, probe=False, frequency=FREQUENCY, amplitude=AMPLITUDE):
    """One driver with its own bias cell, source and load.

    With probe set, the source is a differential AC drive at vref with a current probe on inp.
    """
    unused = " ".join(f"{name}{index}" for name in UNUSED_BIAS)
    loads = "\n".join(f"R{name}{index} {name}{index} 0 20k" for name in UNUSED_BIAS)
    if probe:
        source = f"""Vinp{index} srcp{index} 0 dc {vref} ac 1
Vinn{index} inn{index} 0 dc {vref} ac 1 180
Vprobe{index} srcp{index} inp{index} 0"""
    else:
        source = f"""Vinp{index} srcp{index} 0 sin({vref} {amplitude} {frequency} 0 0 0)
Vinn{index} srcn{index} 0 sin({vref} {amplitude} {frequency} 0 0 180)
Rsrcp{index} srcp{index} inp{index} {SOURCE_OHMS}
Rsrcn{index} srcn{index} inn{index} {SOURCE_OHMS}"""
    return f"""
Vdd{index} vdd{index} 0 {supply}
Vsense{index} vdd{index} vdut{index} 0
Xbias{index} vdd{index} 0 vdd{index} vref {unused} ib{index} bias
{loads}
Xen{index} en{index} vdd{index} vdd{index} 0 sg13g2_buf_2
{source}
Xdut{index} vdut{index} 0 en{index} ib{index} inp{index} inn{index} outp{index} outn{index} drv
Rload{index} outp{index} outn{index} 100
Cloadp{index} outp{index} 0 250f
Cloadn{index} outn{index} 0 250f
"""


def deck(header, netlist, copies, analysis):
    text = Path(netlist).read_text()
    require(text, CELLS, f"netlist {netlist}")
    cells = kit(text, ["sg13g2_buf_2"])
    return f"""* drv bench
.include {header}
.include {netlist}
{cells}
.option method=trap
Vbias_ref vref 0 {{vref}}
{"".join(copies)}
.control
set wr_singlescale
set wr_vecnames
{analysis}
.endc
.end
"""


def input_capacitance(folder, header, netlist, vdd, vref):
    """Capacitance a side that the driver adds to the oscillator, for a differential drive at FREQUENCY."""
    analysis = f"ac lin 1 {FREQUENCY} {FREQUENCY}\nwrdata cin.txt i(Vprobe0)"
    run(folder, "cin", deck(header, netlist, [copy(0, vdd, vref, probe=True)], analysis))
    data = {name.lower(): values for name, values in measure.read_wrdata(folder / "cin.txt").items()}
    return wincmp.capacitance(data["frequency"][0], -data["i(vprobe0)"][0])


def output_shape(t, outp, outn, frequency):
    """Swing a side, worst single-ended edge and differential edge over whole cycles."""
    differential = outp - outn
    edges = measure.crossings(t, differential, 0.0, "rise")
    if edges.size < 0.9 * (t[-1] - t[0]) * frequency:
        raise BenchError(f"only {edges.size} output cycles in the window")
    if abs(1 / np.mean(np.diff(edges)) - frequency) > 1e-3 * frequency:
        raise BenchError("the output does not follow the input frequency")
    swing = min(drv.swing(t, side, edges) for side in (outp, outn))
    single = max(max(drv.transition_times(t, side, edges)) for side in (outp, outn))
    return swing, single, max(drv.transition_times(t, differential, edges)), edges


def shape_run(folder, header, netlist, vdd, vref, frequency, amplitude):
    name = f"shape_{frequency / 1e9:.2f}_{amplitude:.2f}".replace(".", "p")
    step = 1 / frequency / 200
    stop = SETTLE + 32 / frequency
    analysis = f"tran {step:.4e} {stop:.4e} 0 {step:.4e}\nwrdata {name}.txt v(outp0) v(outn0)"
    source = copy(0, vdd, vref, frequency=frequency, amplitude=amplitude)
    run(folder, name, deck(header, netlist, [source], analysis))
    data = {key.lower(): values for key, values in measure.read_wrdata(folder / f"{name}.txt").items()}
    window = data["time"] >= SETTLE
    return output_shape(data["time"][window], data["v(outp0)"][window], data["v(outn0)"][window], frequency)[:3]


def main():
    folder, header, netlist, vdd, vref = setup("drv", CELLS)
    stop = SETTLE + 1 / RIPPLE_HZ
    copies = [copy(0, vdd, vref), copy(1, f"sin({vdd} {RIPPLE} {RIPPLE_HZ})", vref)]
    analysis = (f"tran {STEP:.4e} {stop:.4e} 0 {STEP:.4e}\n"
                "wrdata drv.txt v(outp0) v(outn0) v(outp1) v(outn1) i(Vsense0)")
    run(folder, "drv", deck(header, netlist, copies, analysis))
    data = {name.lower(): values for name, values in measure.read_wrdata(folder / "drv.txt").items()}
    t = data["time"]
    period = 1 / FREQUENCY

    window = t >= SETTLE
    tw = t[window]
    clean = data["v(outp0)"][window] - data["v(outn0)"][window]
    rippled = data["v(outp1)"][window] - data["v(outn1)"][window]
    swing, single, differential, edges = output_shape(tw, data["v(outp0)"][window], data["v(outn0)"][window],
                                                      FREQUENCY)
    shapes = {(FREQUENCY, AMPLITUDE): (swing, single, differential)}
    for frequency, amplitude in SHAPES:
        shapes[(frequency, amplitude)] = shape_run(folder, header, netlist, vdd, vref, frequency, amplitude)
    power = vdd * float(np.mean(data["i(vsense0)"][window]))
    jitter_rise = drv.added_jitter(edges, measure.crossings(tw, rippled, 0.0, "rise"), period)
    jitter_fall = drv.added_jitter(measure.crossings(tw, clean, 0.0, "fall"),
                                   measure.crossings(tw, rippled, 0.0, "fall"), period)
    common = 0.5 * (data["v(outp0)"][window] + data["v(outn0)"][window])

    for (frequency, amplitude), (swing, single, differential) in shapes.items():
        label = f"{frequency / 1e9:.2f}ghz_{2 * amplitude:.1f}v".replace(".", "p")
        print(f"swing_{label}_mv = {1e3 * swing:.1f}")
        print(f"edge_{label}_ps = {1e12 * single:.2f}")
        print(f"edge_diff_{label}_ps = {1e12 * differential:.2f}")
    print(f"swing_mv = {1e3 * min(shape[0] for shape in shapes.values()):.1f}")
    print(f"edge_ps = {1e12 * max(shape[1] for shape in shapes.values()):.2f}")
    print(f"edge_diff_ps = {1e12 * max(shape[2] for shape in shapes.values()):.2f}")
    print(f"power_mw = {1e3 * power:.2f}")
    print(f"dj_ps = {1e12 * max(jitter_rise, jitter_fall):.3f}")
    print(f"common_mode_v = {float(np.mean(common)):.3f}")
    print(f"cin_ff = {1e15 * input_capacitance(folder, header, netlist, vdd, vref):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError, OSError) as problem:
        print(f"drv bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
