#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from jabfwd import measure, osc  # noqa: E402
from jabfwd.bench import cpu_seconds, report_runs, run, setup  # noqa: E402
from osc import P_DIFFUSIONS, WELL, compose, loads  # noqa: E402

BANDS = (0, 15)
T_MEASURE = 40e-9
WINDOW = 1e-9
STEP = 2.5e-12
VCTRL = 0.2                     # the bottom of the range, where the varactor loads the tank most


# DECK

def copy(present):
    """Bias, regulator, oscillator, coil and loads as one subcircuit, so that each band runs on its own copy.

    tp and tn stay inside the copy, so that the tank start reaches them by instance path.
    """
    return f""".subckt oscillator_copy vdd vref en vctrl b0 b1 b2 b3
xbias vdd 0 en vref ib_reg ib_regd ib_vco ib_div1 ib_div2 ib_c2c ib_cp ib_win ib_drv bias
xldo vdd 0 en ib_reg vref vreg ldo
xvco vreg 0 en ib_vco vctrl b0 b1 b2 b3 tp tn vco
xcoil tp tn 0 coil
{loads(present)}
.ends oscillator_copy
"""


def instance(band):
    bits = " ".join("vdd" if band >> bit & 1 else "0" for bit in range(4))
    return f"x{band} vdd vref en vctrl {bits} oscillator_copy"


def deck(cells, present, header, vdd, vref, data):
    copies = "\n".join(instance(band) for band in BANDS)
    probes = [f"v(x{band}.{node})" for band in BANDS for node in dict.fromkeys((WELL, *P_DIFFUSIONS))]
    saved = " ".join(probes)
    diffs = "\n".join(f"let vdiff{band} = v(x{band}.tp) - v(x{band}.tn)" for band in BANDS)
    starts = "\n".join(osc.tank_start(vref, f"x{band}.") for band in BANDS)
    names = " ".join(f"vdiff{band}" for band in BANDS)
    return f"""jabfwd oscillator start, bands {' and '.join(map(str, BANDS))}
.include {header}
.include {cells}

* SUPPLIES
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vctrl vctrl 0 {VCTRL}

* ENABLE
xtie_en en vdd 0 sg13g2_tiehi

* OSCILLATORS
{copy(present)}
{copies}

* TANK START
{starts}

.save {saved}
.tran {STEP:.4e} {T_MEASURE:.4e} 0 {STEP:.4e}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
{diffs}
wrdata {data} {names} {" ".join(probes)}
.endc
.end
"""


# MAIN

def main():
    folder, header, netlist, vdd, vref = setup("start")
    cells, present = compose(netlist, folder, ("bias", "ldo", "vco"))
    data = folder / "start.txt"
    run(folder, "start", deck(cells, present, header, vdd, vref, data))
    wave = measure.read_wrdata(data)
    amplitudes = {band: osc.amplitude_at(wave["time"], wave[f"vdiff{band}"], T_MEASURE, WINDOW) for band in BANDS}
    for band, value in amplitudes.items():
        print(f"start_amp_b{band}_v = {value:.4f}")
    print(f"start_amp_min_v = {min(amplitudes.values()):.4f}")
    forward = max(osc.well_forward_bias(wave[f"v(x{band}.{WELL})"],
                                        {node: wave[f"v(x{band}.{node})"] for node in P_DIFFUSIONS}) for band in BANDS)
    print(f"nwell_forward_v = {forward:.4f}")


if __name__ == "__main__":
    try:
        main()
        report_runs()
        print(f"cpu_s = {cpu_seconds():.1f}")
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        sys.exit(f"start: {error}")
