#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from jabfwd import measure, pump  # noqa: E402
from jabfwd.bench import BenchError, cpu_seconds, kit, require, run, setup  # noqa: E402

PERIOD = 4e-9
EDGE = 50e-12
START = 1e-9  # first ref edge
CYCLES = 4
SETTLED = 2  # cycles averaged at the end
MAX_STEP = 2e-12
# the phase errors that the gain ratio reads (ps)
PHASES = tuple(p * 1e-12 for p in (-100, -50, -10, -5, -2, 0, 2, 5, 10, 50, 100))

# Gates of the pump's enable stages on each output, from the cp schematic (w in um, l 0.13 um), and the wiring of
# each output: the pump's own input nets in its extraction (4.35 to 4.67 fF) and the top's 4 fF estimate
PUMP_LOAD = """
.subckt pump_load up upb dn dnb vdd vss
Xup_na1 upbi up vdd vdd sg13_lv_pmos w=10u l=0.13u
Xup_na2 upbi vdd vdd vdd sg13_lv_pmos w=10u l=0.13u
Xup_na3 upbi up up_na vss sg13_lv_nmos w=10u l=0.13u
Xup_na4 up_na vdd vss vss sg13_lv_nmos w=10u l=0.13u
Xup_no1 up_no vss vdd vdd sg13_lv_pmos w=20u l=0.13u
Xup_no2 upi upb up_no vdd sg13_lv_pmos w=20u l=0.13u
Xup_no3 upi upb vss vss sg13_lv_nmos w=5u l=0.13u
Xup_no4 upi vss vss vss sg13_lv_nmos w=5u l=0.13u
Xdn_na1 dnbi dn vdd vdd sg13_lv_pmos w=10u l=0.13u
Xdn_na2 dnbi vdd vdd vdd sg13_lv_pmos w=10u l=0.13u
Xdn_na3 dnbi dn dn_na vss sg13_lv_nmos w=10u l=0.13u
Xdn_na4 dn_na vdd vss vss sg13_lv_nmos w=10u l=0.13u
Xdn_no1 dn_no vss vdd vdd sg13_lv_pmos w=20u l=0.13u
Xdn_no2 dni dnb dn_no vdd sg13_lv_pmos w=20u l=0.13u
Xdn_no3 dni dnb vss vss sg13_lv_nmos w=5u l=0.13u
Xdn_no4 dni vss vss vss sg13_lv_nmos w=5u l=0.13u
Cw_up up vss 8.67f
Cw_upb upb vss 8.45f
Cw_dn dn vss 8.67f
Cw_dnb dnb vss 8.35f
.ends
"""


# MEASUREMENT

def clock(delay, high, period=PERIOD, cycles=CYCLES):
    """PWL for an inverter input whose output rises at delay + k * period."""
    points = [(0.0, high)]
    for k in range(cycles + 1):
        edge = delay + k * period
        points += [(edge - EDGE / 2, high), (edge + EDGE / 2, 0.0),
                   (edge + period / 2 - EDGE / 2, 0.0), (edge + period / 2 + EDGE / 2, high)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def label(phase):
    return f"{'m' if phase < 0 else 'p'}{abs(round(phase * 1e12))}"


def mean_width(t, v, level, starts):
    """Mean width of the first high pulse of v after each time in starts."""
    if len(starts) == 0:
        raise ValueError("no cycle to measure")
    return float(np.mean([pump.pulse_width(t, v, level, after) for after in starts]))


def width_difference(t, up, dn, level, starts):
    """Mean up pulse width less mean dn pulse width over the cycles that begin at starts, in seconds."""
    return mean_width(t, up, level, starts) - mean_width(t, dn, level, starts)


# DECK

def deck(header, netlist, vdd, vlogic):
    text = Path(netlist).read_text()
    require(text, ["pfd"], f"netlist {netlist}")
    cells = kit(text, ["sg13g2_inv_2"])
    lines = [f"* pfd alone, one copy for each phase offset\n.include {header}\n.include {netlist}\n{cells}\n{PUMP_LOAD}",
             ".option method=trap", f"Vdd vdd 0 {vdd}", f"Vlogic vlogic 0 {vlogic}",
             f"Vref_in ref_in 0 pwl({clock(START, vlogic)})"]
    probes = []
    for phase in PHASES:
        name = label(phase)
        # every copy has its own drivers, since the level shifter loads its input
        lines += [f"Xref_drv_{name} ref_{name} ref_in vlogic 0 sg13g2_inv_2",
                  f"Vfb_in_{name} fb_in_{name} 0 pwl({clock(START + phase, vlogic)})",
                  f"Xfb_drv_{name} fb_{name} fb_in_{name} vlogic 0 sg13g2_inv_2",
                  f"Xpfd_{name} vdd 0 ref_{name} fb_{name} up_{name} upb_{name} dn_{name} dnb_{name} pfd",
                  f"Xload_{name} up_{name} upb_{name} dn_{name} dnb_{name} vdd 0 pump_load"]
        probes += [f"v(up_{name})", f"v(dn_{name})"]
    stop = START + CYCLES * PERIOD
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop:.6e} 0 {MAX_STEP:.3g}", f"wrdata pulses.txt v(ref_{label(0.0)}) {' '.join(probes)}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    folder, header, netlist, vdd, vref = setup("pfd_alone", ["pfd"])
    vlogic = 2 * vref
    run(folder, "pulses", deck(header, netlist, vdd, vlogic))
    data = {name.lower(): values for name, values in measure.read_wrdata(folder / "pulses.txt").items()}
    t = data["time"]

    ref = measure.crossings(t, data[f"v(ref_{label(0.0)})"], vlogic / 2, "rise")
    if ref.size < CYCLES:
        raise BenchError(f"ref rose {ref.size} times, not {CYCLES}")
    # each cycle is read from a quarter period before its ref edge, which covers fb leading by 100 ps
    starts = ref[-SETTLED - 1:-1] - PERIOD / 4
    differences = [width_difference(t, data[f"v(up_{label(p)})"], data[f"v(dn_{label(p)})"], vdd / 2, starts)
                   for p in PHASES]
    zero = label(0.0)
    for phase, difference in zip(PHASES, differences):
        print(f"dw_{label(phase)}_ps = {difference * 1e12:.3f}")
    print(f"min_pulse_up_ps = {mean_width(t, data[f'v(up_{zero})'], vdd / 2, starts) * 1e12:.1f}")
    print(f"min_pulse_dn_ps = {mean_width(t, data[f'v(dn_{zero})'], vdd / 2, starts) * 1e12:.1f}")
    print(f"gain_large = {pump.large_gain(PHASES, differences):.4f}")
    print(f"dz_gain_ratio = {pump.gain_ratio(PHASES, differences):.4f}")
    print(f"lock_gain_ratio = {pump.lock_gain_ratio(PHASES, differences):.4f}")


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_s = {cpu_seconds():.1f}")
    except (BenchError, ValueError, KeyError, OSError) as problem:
        print(f"pfd_alone bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
