#!/usr/bin/env python3
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from jabfwd import loopgain, measure, osc, spicetext  # noqa: E402
from jabfwd.bench import cpu_seconds, run, setup  # noqa: E402
from osc import P_DIFFUSIONS, WELL, compose, loads  # noqa: E402

BANDS = (0, 15)
T_MEASURE = 40e-9
WINDOW = 1e-9
STEP = 2.5e-12
VCTRL = 0.2                     # the bottom of the range, where the varactor loads the tank most
AC_LOW, AC_HIGH = 4e9, 14e9
AC_POINTS = 1001                # 10 MHz apart, about 0.03 rad of the tank's phase at Q = 10
INJECTIONS = {"voltage": "v", "current": "i"}

# Pins of the vco that sense the tank, by tank net: (instance, node position, 1 the first node). A redesigned
# core must be listed here, because the loop gain cut moves only these pins onto cut nets.
CUT = {
    "tp": [("XCXP2", 1), ("XMN2", 2)],
    "tn": [("XCXP1", 1), ("XMN1", 2)],
}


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


# LOOP GAIN DECK

def cut_core(netlist, folder):
    """The vco with its sensing pins on cut_tp and cut_tn, as vco_cut in a file of its own."""
    cells = spicetext.subcircuits(Path(netlist).read_text())
    if "vco" not in cells:
        raise KeyError(f"{netlist} has no subcircuit vco")
    path = Path(folder) / "vco_cut.spice"
    path.write_text(loopgain.cut(cells["vco"], CUT, "vco_cut"))
    return path


def cut_copy(present):
    return f""".subckt oscillator_cut vdd vref en vctrl b0 b1 b2 b3 tp tn cut_tp cut_tn
xbias vdd 0 en vref ib_reg ib_regd ib_vco ib_div1 ib_div2 ib_c2c ib_cp ib_win ib_drv bias
xldo vdd 0 en ib_reg vref vreg ldo
xvco vreg 0 en ib_vco vctrl b0 b1 b2 b3 tp tn cut_tp cut_tn vco_cut
xcoil tp tn 0 coil
{loads(present)}
.ends oscillator_cut
"""


def probed(band, injection):
    """Label, tank nets and cut nets of one band's copy for one injection."""
    label = f"{band}{INJECTIONS[injection]}"
    return label, [f"tp_{label}", f"tn_{label}"], [f"cut_tp_{label}", f"cut_tn_{label}"]


def gain_deck(cells, core, present, header, vdd, vref, data, band, injection):
    bits = " ".join("vdd" if band >> bit & 1 else "0" for bit in range(4))
    label, tanks, cuts = probed(band, injection)
    copies = [f"x{label} vdd vref en vctrl {bits} {' '.join(tanks + cuts)} oscillator_cut"]
    probes = loopgain.probe(label, tanks, cuts, injection)
    voltages, currents = loopgain.probe_vectors(label, cuts)
    saved = voltages + currents
    return f"""jabfwd oscillator start-up loop gain, band {band}, {injection} injection
.include {header}
.include {cells}
.include {core}

* SUPPLIES
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vctrl vctrl 0 {VCTRL}

* ENABLE
xtie_en en vdd 0 sg13g2_tiehi

* OSCILLATOR
{cut_copy(present)}
{chr(10).join(copies)}

* PROBES
{chr(10).join(probes)}
{osc.tank_nodeset(vref, nets=tanks)}

.save {" ".join(saved)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin {AC_POINTS} {AC_LOW:.4e} {AC_HIGH:.4e}
wrdata {data} {" ".join(saved)}
.endc
.end
"""


def loop_gains(cells, core, present, header, vdd, vref, folder):
    """Frequency and size of each band's loop gain where its phase falls through 0."""
    found = {}
    for band in BANDS:
        table = {}
        for injection in INJECTIONS:
            label = probed(band, injection)[0]
            data = folder / f"loopgain_{label}.txt"
            run(folder, f"loopgain_{label}", gain_deck(cells, core, present, header, vdd, vref, data, band, injection))
            part = measure.read_wrdata(data)
            if "frequency" in table and not np.array_equal(table["frequency"], part["frequency"]):
                raise ValueError(f"band {band}: the two injections' ac runs have different frequency grids")
            table.update(part)
        voltage, current = (probed(band, injection) for injection in INJECTIONS)
        gain = loopgain.from_runs(table, (voltage[0], voltage[2]), (current[0], current[2]))
        try:
            found[band] = loopgain.zero_phase(table["frequency"].real, gain, AC_LOW, AC_HIGH)
        except ValueError as error:
            raise ValueError(f"band {band}: {error}") from None
    return found


# MAIN

def main():
    folder, header, netlist, vdd, vref = setup("start")
    cells, present = compose(netlist, folder, ("bias", "ldo", "vco"))
    core = cut_core(netlist, folder)
    data = folder / "start.txt"
    with ThreadPoolExecutor(max_workers=2) as pool:
        gains = pool.submit(loop_gains, cells, core, present, header, vdd, vref, folder)
        pool.submit(run, folder, "start", deck(cells, present, header, vdd, vref, data)).result()
        gains = gains.result()
    wave = measure.read_wrdata(data)
    amplitudes = {band: osc.amplitude_at(wave["time"], wave[f"vdiff{band}"], T_MEASURE, WINDOW) for band in BANDS}
    for band, value in amplitudes.items():
        print(f"start_amp_b{band}_v = {value:.4f}")
    print(f"start_amp_min_v = {min(amplitudes.values()):.4f}")
    forward = max(osc.well_forward_bias(wave[f"v(x{band}.{WELL})"],
                                        {node: wave[f"v(x{band}.{node})"] for node in P_DIFFUSIONS}) for band in BANDS)
    print(f"nwell_forward_v = {forward:.4f}")
    for band, (where, size) in gains.items():
        print(f"start_loop_gain_b{band} = {size:.4f}")
        print(f"start_loop_gain_hz_b{band} = {where:.6e}")
    print(f"start_loop_gain_min = {min(size for _, size in gains.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_s = {cpu_seconds():.1f}")
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        sys.exit(f"start: {error}")
