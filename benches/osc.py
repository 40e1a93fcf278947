#!/usr/bin/env python3
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from jabfwd import measure, osc, spicetext  # noqa: E402
from jabfwd.bench import cpu_seconds, kit, run, set_priority, timed, workers  # noqa: E402

BANDS = 16
V_START, V_STOP = 0.18, 0.92    # ramp runs a little past 0.2-0.9 so the fit has points at both ends
T_START = osc.T_SETTLE          # start-up of the first band
T_HOLD = 4e-9                   # band change and varactor bias settling before each ramp
T_RAMP = 10e-9                  # each way: vctrl rises to V_STOP and falls back to V_START
EDGE = 50e-12
STEP = 2.5e-12                  # 50 steps a cycle at 8 GHz
GRID = np.round(np.arange(0.20, 0.9001, 0.02), 3)
VMID = 0.52
DRIFT_BAND = 8
HELD_BANDS = (0, 15)
HELD_LEVELS = (0.39, 0.52, 0.65)
HELD_TEMPERATURES = (-40.0, 27.0, 125.0)
HELD_SHIFT = {-40.0: -0.04, 27.0: 0.0, 125.0: 0.10}     # V, so that most 27 C frequencies fall between held points
T_HELD_START = osc.T_SETTLE     # first level
T_BAND = 20e-9                  # first level of a new band, with the bank's switch nodes settling
T_LEVEL = 16e-9
T_TAIL = 2e-9                   # read and settling check at the end of each level
SETTLED_HZ = 1e6
RIPPLE_HZ = 25e6                # the supply ripple of the deterministic jitter budget
RIPPLE_V = 10e-3
T_RIPPLE = osc.T_SETTLE         # ripple starts once the core has settled, and runs one period
LOAD_CAP = "15f"                # stand-in for the divider and driver inputs until those cells land
WELL = "xvco.nw"                # the PMOS pair's n-well
P_DIFFUSIONS = ("xvco.vtop", "tp", "tn")

KIT_CELLS = ["sg13g2_tiehi", "sg13g2_buf_2"]
PROJECT = [ROOT / "spice/coil.spice"]


# NETLIST OF THE RUN

def compose(netlist, folder, needed=("bias", "vco")):
    """One file with the cells, the coil and the kit tie cells, and the names of the cells it holds."""
    text = Path(netlist).read_text()
    cells = spicetext.subcircuits(text)
    for cell in needed:
        if cell not in cells:
            raise KeyError(f"{netlist} has no subcircuit {cell}")
    blocks = [spicetext.outside_subcircuits(text)]
    for path in PROJECT:
        for name, block in spicetext.subcircuits(path.read_text()).items():
            if name in cells:
                raise ValueError(f"{path.name} redefines {name}")
            cells[name] = block
    path = Path(folder) / "osc_cells.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    # Runs side by side in one folder share this file, so it is replaced whole and never rewritten in place
    partial = path.with_name(f"osc_cells.{os.getpid()}.{threading.get_ident()}")
    partial.write_text("\n".join(blocks + list(cells.values()) + [kit(text, KIT_CELLS)]) + "\n")
    os.replace(partial, path)
    return path, set(cells)


# DECK

def tank_wires():
    """The top level's wire estimates on tp and tn (spice/jabfwd.spice), which load the tank in the IP."""
    text = (ROOT / "spice/jabfwd.spice").read_text()
    lines = []
    for node in ("tp", "tn"):
        found = re.findall(rf"(?m)^Cw_{node}\s+{node}\s+vss\s+(\S+)\s*$", text)
        if len(found) != 1:
            raise ValueError(f"spice/jabfwd.spice has {len(found)} wire estimates Cw_{node} on {node}, not one")
        lines.append(f"Cw_{node} {node} 0 {found[0]}")
    return lines


def loads(present):
    """The first divider and the driver on the tank, or capacitors where those cells are missing, and the top
    level's wires."""
    lines = tank_wires()
    if "cmldiv2" in present:
        lines += ["xdiv1 vdd 0 ib_div1 tp tn q1p q1n cmldiv2", "xdiv2 vdd 0 ib_div2 q1p q1n q2p q2n cmldiv2"]
    else:
        lines += [f"Cdivp tp 0 {LOAD_CAP}", f"Cdivn tn 0 {LOAD_CAP}"]
    if "drv" in present:
        lines += ["xdrv vdd 0 en ib_drv tp tn outp outn drv", "Rdrv outp outn 100", "Cdrvp outp 0 250f",
                  "Cdrvn outn 0 250f"]
    else:
        lines += [f"Cdrvp tp 0 {LOAD_CAP}", f"Cdrvn tn 0 {LOAD_CAP}"]
    return "\n".join(lines)


def ramp_window(index, ways=2):
    """Start, turn and end of the control-voltage ramp of the index-th band of a run."""
    start = T_START + index * (T_HOLD + ways * T_RAMP) + T_HOLD
    return start, start + T_RAMP, start + ways * T_RAMP


def pwl(points):
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def band_bit(bit, vdd, bands, ways=2):
    """Bit of the band code, changed at the start of each hold with 50 ps edges."""
    level = bands[0] >> bit & 1
    points = [(0.0, level * vdd)]
    for index, band in enumerate(bands[1:], 1):
        new = band >> bit & 1
        if new != level:
            change = T_START + index * (T_HOLD + ways * T_RAMP)
            points += [(change, level * vdd), (change + EDGE, new * vdd)]
            level = new
    points.append((1.0, level * vdd))
    return pwl(points)


def control_ramp(count, ways=2):
    """vctrl held at V_START through each hold, then ramped to V_STOP and back, band after band.

    The varactor gates follow vctrl a few ns late, so a rising ramp reads each frequency at a vctrl that is
    too high and a falling ramp at one too low; the mean of the two cancels that lag to first order. A rising
    ramp alone (ways 1) serves to pick a band.
    """
    points = [(0.0, V_START)]
    for index in range(count):
        start, turn, stop = ramp_window(index, ways)
        points += [(start, V_START), (turn, V_STOP), (stop + (ways == 1) * EDGE, V_START)]
    return pwl(points)


def held_schedule(temperature, bands=HELD_BANDS, levels=HELD_LEVELS):
    """(band, vctrl, start, stop) of every held level of one run, the bands in turn.

    Every other band takes the levels downwards, so that vctrl does not jump where the band changes.
    """
    shift = HELD_SHIFT[temperature]
    schedule, time = [], 0.0
    for index, band in enumerate(bands):
        order = levels if index % 2 == 0 else levels[::-1]
        for number, level in enumerate(order):
            hold = T_HELD_START if not schedule else T_BAND if number == 0 else T_LEVEL
            schedule.append((band, round(level + shift, 4), time, time + hold))
            time += hold
    return schedule


def held_bit(bit, vdd, schedule):
    level = schedule[0][0] >> bit & 1
    points = [(0.0, level * vdd)]
    for band, _, start, _ in schedule[1:]:
        new = band >> bit & 1
        if new != level:
            points += [(start, level * vdd), (start + EDGE, new * vdd)]
            level = new
    points.append((1.0, level * vdd))
    return pwl(points)


def held_control(schedule):
    points = [(0.0, schedule[0][1])]
    for (_, before, _, _), (_, after, start, _) in zip(schedule[:-1], schedule[1:]):
        points += [(start, before), (start + EDGE, after)]
    points.append((schedule[-1][3], schedule[-1][1]))
    return pwl(points)


def deck(cells, present, header, vdd, vref, data, bands, temperature=None, ripple=False, ways=2, held=None):
    if held is None:
        codes = [band_bit(bit, vdd, bands, ways) for bit in range(4)]
    else:
        codes = [held_bit(bit, vdd, held) for bit in range(4)]
    bits = "\n".join(f"Vb{bit} b{bit}src 0 PWL({code})\nxbuf_b{bit} b{bit} b{bit}src vdd 0 sg13g2_buf_2"
                     for bit, code in enumerate(codes))
    if ripple:
        regulator = f"Vreg vreg 0 SIN({2 * vref:g} {RIPPLE_V:g} {RIPPLE_HZ:g} {T_RIPPLE:.3e})"
    elif "ldo" in present:
        regulator = "xldo vdd 0 en ib_reg vref vreg ldo"
    else:
        regulator = f"Vreg vreg 0 {2 * vref}"
    if ripple:
        control, stop = f"{VMID:g}", T_RIPPLE + 1 / RIPPLE_HZ
    elif held is not None:
        control, stop = f"PWL({held_control(held)})", held[-1][3]
    else:
        control, stop = f"PWL({control_ramp(len(bands), ways)})", ramp_window(len(bands) - 1, ways)[2]
    temperature = "" if temperature is None else f".temp {temperature}\n"
    title = "held levels" if held is not None else f"bands {bands[0]} to {bands[-1]}"
    return f"""jabfwd oscillator {title}
.include {header}
.include {cells}
{temperature}
* SUPPLIES
Vdd vdd 0 {vdd}
Vref vref 0 {vref}

* LOGIC INPUTS
xtie_en en vdd 0 sg13g2_tiehi
{bits}

* BIAS AND REGULATOR
xbias vdd 0 en vref ib_reg ib_regd ib_vco ib_div1 ib_div2 ib_c2c ib_cp ib_win ib_drv bias
{regulator}

* OSCILLATOR
Vsense vreg vreg_vco 0
xvco vreg_vco 0 en ib_vco vctrl b0 b1 b2 b3 tp tn vco
xcoil tp tn 0 coil
Vctrl vctrl 0 {control}

* LOADS
{loads(present)}

* TANK START
{osc.settled_start(vref)}

.save v(tp) v(tn) v(vctrl) v(vreg_vco) i(vsense) {" ".join(sorted({f"v({node})" for node in (WELL, *P_DIFFUSIONS)} - {"v(tp)", "v(tn)"}))}
.tran {STEP:.4e} {stop:.4e} 0 {STEP:.4e}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let vdiff = v(tp) - v(tn)
let ivco = i(vsense)
let pvco = v(vreg_vco) * ivco
wrdata {data} vdiff v(vctrl) pvco {" ".join(dict.fromkeys(f"v({node})" for node in (WELL, *P_DIFFUSIONS)))}
.endc
.end
"""


# SWEEP

def sweep(header, netlist, folder, vdd, vref, bands=tuple(range(BANDS)), temperature=None, name="bands", ways=2):
    """Run the bands in turn and return each one's curve on GRID with its swing and vco power.

    ways=1 ramps vctrl up only, which reads each frequency a few MHz low and leaves lag_mhz unknown (None).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells, present = compose(netlist, folder)
    data = folder / f"{name}.txt"
    run(folder, name, deck(cells, present, header, vdd, vref, data, list(bands), temperature, ways=ways))
    wave = measure.read_wrdata(data)
    t, vdiff, vctrl, pvco = wave["time"], wave["vdiff"], wave["v(vctrl)"], wave["pvco"]
    runs = []
    for index, band in enumerate(bands):
        start, turn, stop = ramp_window(index, ways)
        curves = []
        for begin, end in ((start, turn), (turn, stop))[:ways]:
            window = (t >= begin) & (t <= end)
            volts, freq = osc.cycle_frequencies(t[window], vdiff[window], vctrl[window], begin)
            curves.append(osc.tuning_curve(volts, freq, GRID))
        window = (t >= start) & (t <= stop)
        forward = osc.well_forward_bias(wave[f"v({WELL})"][window],
                                        {node: wave[f"v({node})"][window] for node in P_DIFFUSIONS})
        runs.append({"forward": forward, "band": band, "vctrl": GRID.copy(), "freq": np.mean(curves, axis=0),
                     "lag_mhz": float(np.max(np.abs(curves[0] - curves[1]))) / 2e6 if ways == 2 else None,
                     "swing": float(np.ptp(vdiff[window])), "power": float(np.mean(pvco[window]))})
    return runs


def held_levels(header, netlist, folder, vdd, vref, temperature):
    """Settled (vctrl, frequency) points of each held band at one temperature, and the levels rejected."""
    folder = Path(folder)
    cells, present = compose(netlist, folder)
    schedule = held_schedule(temperature)
    name = f"held{temperature:+.0f}"
    data = folder / f"{name}.txt"
    run(folder, name, deck(cells, present, header, vdd, vref, data, [schedule[0][0]], temperature, held=schedule))
    wave = measure.read_wrdata(data)
    points, rejected = {}, []
    for band, level, _, stop in schedule:
        freq, moved = osc.held_level(wave["time"], wave["vdiff"], stop, T_TAIL)
        if abs(moved) > SETTLED_HZ:
            rejected.append((band, level, moved))
            continue
        points.setdefault(band, []).append((level, freq))
    return points, rejected


def supply_pushing(header, netlist, folder, vdd, vref):
    """Pushing in Hz/V of DRIFT_BAND at VMID, from a sine on vreg at the ripple frequency.

    vreg comes from a source at the regulator's level for this run, so the figure is the oscillator's
    own and leaves out the regulator's rejection.
    """
    folder = Path(folder)
    cells, present = compose(netlist, folder)
    data = folder / "pushing.txt"
    run(folder, "pushing", deck(cells, present, header, vdd, vref, data, [DRIFT_BAND], ripple=True))
    wave = measure.read_wrdata(data)
    return osc.pushing(wave["time"], wave["vdiff"], RIPPLE_HZ, RIPPLE_V, T_RIPPLE, T_RIPPLE + 1 / RIPPLE_HZ)


def tuning_table(header, netlist, folder):
    """(band, vctrl, frequency) for every band, vctrl in V and frequency in Hz.

    header and netlist are the signoff corner's files, folder is where the decks are run. Supply and
    reference come from SIGNOFF_VDD and SIGNOFF_VREF.
    """
    vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
    return [(run["band"], run["vctrl"], run["freq"]) for run in sweep(header, netlist, folder, vdd, vref)]


# MAIN

def report(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            sys.exit(f"osc: {name} is not a number")
        print(f"{name} = {value:.4f}")


def ends(header, netlist, folder, vdd, vref):
    """Range, Kvco and well bias from bands 0 and 15 alone, a short run for the crossings."""
    runs = sweep(header, netlist, folder, vdd, vref, (0, BANDS - 1), name="ends")
    table = [(run["band"], run["vctrl"], run["freq"]) for run in runs]
    low, high = osc.frequency_range(table, consecutive=False)
    kvco_low, kvco_high = osc.kvco_range(table, consecutive=False)
    bottom, top = osc.window_ends(table, bottom_band=0, top_band=BANDS - 1)
    report({
        "f_min_ghz": low / 1e9,
        "f_max_ghz": high / 1e9,
        "kvco_min_mhz_v": kvco_low / 1e6,
        "kvco_max_mhz_v": kvco_high / 1e6,
        "range_top_in_window_ghz": top / 1e9,
        "range_bottom_in_window_ghz": bottom / 1e9,
        "swing_v": min(run["swing"] for run in runs),
        "ramp_lag_mhz": max(run["lag_mhz"] for run in runs),
        "nwell_forward_v": max(run["forward"] for run in runs),
    })


def main():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"osc: {', '.join(missing)} not set; run through signoff")
    vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
    header, netlist, folder = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"]
    if sys.argv[1:] not in ([], ["--ends"], ["--pushing"]):
        sys.exit(f"osc: unknown arguments {' '.join(sys.argv[1:])}; --ends runs bands 0 and 15 alone, "
                 "--pushing the supply ripple run alone")
    if sys.argv[1:] == ["--ends"]:
        ends(header, netlist, folder, vdd, vref)
        return
    if sys.argv[1:] == ["--pushing"]:
        report({"pushing_mhz_v": supply_pushing(header, netlist, folder, vdd, vref) / 1e6})
        return
    # The sixteen bands stay in one run, because the n-well settles over the whole run and a band's reading
    # depends on its place in it. The held drift runs go beside it.
    set_priority(3)   # the sixteen-band run is the longest chain after the loop bench's
    with ThreadPoolExecutor(max_workers=min(workers("JABFWD_OSC_JOBS"), 1 + len(HELD_TEMPERATURES))) as pool:
        bands_job = pool.submit(timed, sweep, header, netlist, folder, vdd, vref)
        held_jobs = {temperature: pool.submit(timed, held_levels, header, netlist, folder, vdd, vref, temperature)
                     for temperature in HELD_TEMPERATURES}
        jobs = [bands_job, *held_jobs.values()]
        runs = bands_job.result()[0]
        held = {temperature: job.result()[0] for temperature, job in held_jobs.items()}
    table = [(run["band"], run["vctrl"], run["freq"]) for run in runs]
    drift, drift_band, drift_level, drift_temperature = osc.held_drift({key: value[0] for key, value in held.items()})
    bottom, top = osc.window_ends(table, bottom_band=0, top_band=BANDS - 1)

    low, high = osc.frequency_range(table)
    kvco_low, kvco_high = osc.kvco_range(table)
    step_low, step_high = osc.band_step_range(table)
    figures = {
        "f_min_ghz": low / 1e9,
        "f_max_ghz": high / 1e9,
        "overlap_min_pct": osc.overlap_min_pct(table),
        "kvco_min_mhz_v": kvco_low / 1e6,
        "kvco_max_mhz_v": kvco_high / 1e6,
        "band_step_min_pct": 100 * step_low,
        "band_step_pct": 100 * step_high,
        "power_mw": 1e3 * max(run["power"] for run in runs),
        "swing_v": min(run["swing"] for run in runs),
        "vco_drift_mv_c": 1e3 * drift,
        "vco_drift_band": drift_band,
        "vco_drift_vctrl_v": drift_level,
        "vco_drift_temp_c": drift_temperature,
        "vco_drift_rejected": sum(len(rejected) for _, rejected in held.values()),
        "range_top_in_window_ghz": top / 1e9,
        "range_bottom_in_window_ghz": bottom / 1e9,
        "ramp_lag_mhz": max(run["lag_mhz"] for run in runs),
        "nwell_forward_v": max(run["forward"] for run in runs),
    }
    report(figures)
    print(f"critical_cpu_s = {max(job.result()[1] for job in jobs):.1f}")
    print(f"held_cpu_s = {sum(job.result()[1] for job in held_jobs.values()):.1f}")

    with open(Path(os.environ["SIGNOFF_DIR"]) / "tuning.csv", "w") as out:
        out.write("band,vctrl_v,freq_hz\n")
        for band, vctrl, freq in table:
            for volts, hertz in zip(vctrl, freq):
                out.write(f"{band},{volts:.3f},{hertz:.6e}\n")


if __name__ == "__main__":
    # A run that finds no oscillation still prints its CPU seconds, for the CPU table
    problem = None
    try:
        main()
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        problem = f"osc: {error}"
    print(f"cpu_s = {cpu_seconds():.1f}", flush=True)
    if problem:
        sys.exit(problem)
