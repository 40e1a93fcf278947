#!/usr/bin/env python3
import math
import os
import re
import resource
import shutil
from concurrent.futures import ThreadPoolExecutor
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from jabfwd import filterfit, lock, measure, model, noise, osc, spicetext, spur  # noqa: E402
from jabfwd import pump as pump_module  # noqa: E402
from jabfwd.bench import RUN_CPU, BenchError, compile_va, continuable, continue_run, kit, require, run, set_priority, start_run, timed  # noqa: E402
from jabfwd.bench import workers as bench_workers  # noqa: E402

CELLS = ["bias", "ldo", "vco", "cmldiv2", "cp", "lf", "wincmp", "drv"]
DIVIDE = 32
FREF_LOOP = 250e6       # phase step, as the transistor loop runs
FREF_START = 240e6      # cold start and margin, the lowest reference
VMID = 0.52
SWEPT_BANDS = (0, 6, 7, 8, 9, 10, 15)   # each bit weight separable
PUMP_LEVELS = (0.05, 0.22, 0.385, 0.55, 0.715, 0.88, 1.1)
LOAD_LEVELS = (0.22, 0.52, 0.88)
LOAD_AT = 1e6           # frequency at which the vctrl load is read

STEP = 20e-12           # time step bound of the cold start, about 200 a reference cycle
FINE_STEP = 1e-12       # phase step run: adc_bridge places an edge up to one step late
PHASE_STEP = 50e-12     # ref advanced by this much
BEFORE_STEP = 120       # reference cycles from the lock voltage to the step
AFTER_STEP = 150
SETTLE_TOLERANCE = 1e-12

LOCK_STOP = 30e-6       # cold start run length
RESET_RELEASE = 200e-9
RAMP_START = 22e-6      # the loop must be locked by then
RAMP = ((27.0, 0.0), (125.0, 5e-6), (-40.0, 13e-6), (27.0, 17e-6), (27.0, 18e-6))   # C at time from RAMP_START
DRIFT_TEMPERATURES = (-40.0, 27.0, 125.0)
WINDOWS = {"tracking": (0.22, 0.88), "calibration": (0.39, 0.65)}   # at vref 0.5 V, scaled with 2 x vref

UNUSED_BIAS = ["ib_regd", "ib_div1", "ib_div2", "ib_c2c", "ib_drv"]

# SPUR AND RIPPLE
SPUR_FREF = 240e6
SPUR_PHASES = tuple(p * 1e-12 for p in (-20, -10, -5, 0, 5, 10, 20))
# The search for the lock offset starts at this point of the grid and the next. The pulse width is read at zero
# phase on the lock level. On the extracted pfd and cp the lock level's offset lay at 9.8, -6.8 and 10.0 ps at tt,
# slow and fast, and the window ends' from 8.0 to 18.9 ps.
SPUR_FIRST = {"lock": -5e-12, "low": 5e-12, "high": 5e-12}
# The filter settles from its initial condition within 8 cycles, then come the two DFT windows of 8. Over the
# pfdcp bench's 40 cycles vctrl drifts on (the offset nulls the charge with out held), and the component
# grows with it, by 0.08 dB at slow at the window's top.
SPUR_CYCLES = 24
RIPPLE_HZ = 25e6
RIPPLE_PEAK = 10e-3     # 20 mV pk-pk on vdd
# The ripple and kick runs share one tank start of 80 ns, as before the start-up servo. Their deck at fast holds
# vreg and the swing still from 20 ns with the servo (model notes), but the runs have not been made from 25 ns.
RIPPLE_START = 80e-9
RIPPLE_SETTLE = 40e-9   # vregd settles to the CMOS dividers' load before the ripple starts
RIPPLE_STEP = 2.5e-12   # 50 steps a cycle at 8 GHz
PAIR_AFTER = 2e-9       # edge pairs start this long before the ripple
RIPPLE_TAIL = 1e-9      # run past the last edge read, so that its crossing is found
DIVIDER_STEP = 5e-12    # 100 steps a cycle of the CMOS dividers' 2 GHz input
PUMP_RIPPLE_SETTLE = 8  # reference cycles for the filter to settle from its initial condition, as in the spur run
PUMP_RIPPLE_PERIODS = 2
KICKS = 20
KICK_CHARGE = 10e-15
KICK_WIDTH = 5e-12
KICK_SPACING = 16.05    # oscillator cycles, so that each kick lands 1/20 of a cycle later than the last
KICK_START = RIPPLE_START
TANK_SNAPSHOT_BEFORE = 3e-9   # the ripple run reads 17 tank edges before the ripple starts
BIAS_POINTS = 8         # of the oscillator's cycle, for .noise
NOISE_BAND = (100e3, 100e6)
PARTS = ("step", "drift", "noise")   # JABFWD_MODEL selects some, as make noise and make drift do
HELD_LEVELS = (-0.06, -0.04, -0.02, 0.0, 0.02, 0.04)   # about the lock voltage, for the settled curve
CHAIN = ["xchain.d1", "xchain.d2", "xchain.c2c", "xchain.t2", "fb"]
T_CHAIN = 12e-9         # dividers released once the tank has grown
SPUR_ENDS = WINDOWS["tracking"]   # the spur is also taken at the tracking window's ends

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run through signoff")
    return {name[8:].lower(): os.environ[name] for name in names}


def cells_file(netlist, folder, name, extra=(), project=("coil",)):
    text = Path(netlist).read_text()
    require(text, CELLS, f"netlist {netlist}")
    cells = spicetext.subcircuits(text)
    levels = [block for level in project
              for block in spicetext.subcircuits((ROOT / f"spice/{level}.spice").read_text()).values()]
    path = Path(folder) / f"{name}_cells.spice"
    path.write_text("\n".join([spicetext.outside_subcircuits(text)] + list(cells.values()) + levels
                              + [kit(text, ["sg13g2_tiehi", "sg13g2_tielo", *extra])]) + "\n")
    return path


def bias_line(used):
    """The bias cell with every output not in `used` loaded by a resistor."""
    ports = ["ib_reg", "ib_regd", "ib_vco", "ib_div1", "ib_div2", "ib_c2c", "ib_cp", "ib_win", "ib_drv"]
    unused = [port for port in ports if port not in used]
    loads = "\n".join(f"R{port} {port} 0 20k" for port in unused)
    return f"xbias vdd 0 on vref {' '.join(ports)} bias\n{loads}"


# OSCILLATOR GAIN

def oscillator(env, folder, bands=SWEPT_BANDS, name="bands"):
    import osc as oscillator_bench
    runs = oscillator_bench.sweep(env["header"], env["netlist"], folder / "osc" / name, float(env["vdd"]),
                                  float(env["vref"]), bands, name=name)
    curves = {entry["band"]: (entry["vctrl"], entry["freq"]) for entry in runs}
    return curves


# PUMP

def pump(env, folder, cells):
    vdd = float(env["vdd"])
    levels = " ".join(f"{level}" for level in PUMP_LEVELS)
    deck = f"""jabfwd model: pump current table
.include {env['header']}
.include {cells}
Vdd vdd 0 {vdd}
Vref vref 0 {env['vref']}
xtie_on on vdd 0 sg13g2_tiehi
{bias_line(['ib_cp'])}
Vsel sel 0 {vdd}
xupb upb sel vdd 0 sg13g2_inv_2
xup up upb vdd 0 sg13g2_inv_2
xdn dn sel vdd 0 sg13g2_inv_2
xdnb dnb dn vdd 0 sg13g2_inv_2
xcp vdd 0 on ib_cp up upb dn dnb out cp
Vout out 0 0.55
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach level {levels}
  alter Vout dc = $level
  op
  print v(out) i(Vout) v(up) v(dn)
end
alter Vsel dc = 0
foreach level {levels}
  alter Vout dc = $level
  op
  print v(out) i(Vout) v(up) v(dn)
end
.endc
.end
"""
    log = run(folder, "pump", deck)
    values = {key: [float(x) for x in re.findall(rf"(?im)^{re.escape(key)}\s*=\s*(\S+)\s*$", log)]
              for key in ("v(out)", "i(vout)", "v(up)", "v(dn)")}
    count = 2 * len(PUMP_LEVELS)
    if any(len(found) != count for found in values.values()):
        raise BenchError(f"pump: expected {count} operating points, read {[len(v) for v in values.values()]}")
    half = len(PUMP_LEVELS)
    for index in range(count):
        up_on = index < half
        on, off = (values["v(up)"][index], values["v(dn)"][index])[:: 1 if up_on else -1]
        if on < 0.9 * vdd or off > 0.1 * vdd:
            raise BenchError("pump: the switch controls are not at their levels")
    # current into Vout's positive node is what the pump sources
    iup = np.array(values["i(vout)"][:half])
    idn = -np.array(values["i(vout)"][half:])
    return np.array(values["v(out)"][:half]), iup, idn


def net_charge(env, folder, phase):
    """Net charge per cycle of the transistor detector and pump at one phase error, on the pfdcp bench's own
    phase run at the corner with out held at its level."""
    import pfdcp
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vlogic = 2 * float(env["vref"])
    head = pfdcp.common(env["header"], env["netlist"], float(env["vdd"]), vlogic)
    data = pfdcp.phase_run(folder, head, phase, vlogic)
    return pfdcp.net_charge(data, phase, vlogic)[0]


# FILTER AND LOAD

def admittance(folder, name, env, cells, body, levels):
    sweeps = []
    for index, level in enumerate(levels):
        sweeps.append(f"alter Vctrl dc = {level}\nac dec 8 1k 1g\nwrdata {name}{index}.txt i(Vctrl)")
    run(folder, name, f"""jabfwd model: admittance at vctrl
.include {env['header']}
.include {cells}
Vctrl vctrl 0 dc {VMID} ac 1
{body}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(sweeps)}
.endc
.end
""")
    results = []
    for index in range(len(levels)):
        table = {key.lower(): values for key, values in measure.read_wrdata(Path(folder) / f"{name}{index}.txt").items()}
        results.append((table["frequency"].real, -table["i(vctrl)"]))
    return results


def c1_area(netlist):
    """Area of the lf cell's C1 in square metres, read from its netlist."""
    block = spicetext.subcircuits(Path(netlist).read_text())["lf"]
    line = re.search(r"(?im)^XC1\s.*$", block)
    if not line:
        raise BenchError("lf has no device XC1")
    sizes = {key.lower(): spice_number(value) for key, value in re.findall(r"(\w+)=(\S+)", line.group(0))}
    return sizes["w"] * sizes["l"] * sizes.get("m", 1.0)


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)\w*", text)
    if not match:
        raise BenchError(f"unreadable value {text}")
    return float(match.group(1)) * scale.get(match.group(2).lower(), 1.0)


def filter_values(env, folder, cells):
    vdd = float(env["vdd"])
    [(frequency, own)] = admittance(folder, "filter", env, cells, f"""Vdd vdd 0 {vdd}
Vmid vmid 0 {VMID}
xtie preset vdd 0 sg13g2_tielo
xlf vctrl 0 vmid preset lf""", [VMID])
    r, c1, c2 = filterfit.fit_filter(frequency, own)
    loads = admittance(folder, "load", env, cells, f"""Vdd vdd 0 {vdd}
Vref vref 0 {env['vref']}
xtie_on on vdd 0 sg13g2_tiehi
{bias_line(['ib_reg', 'ib_vco', 'ib_win', 'ib_cp'])}
xldo vdd 0 on ib_reg vref vreg ldo
* pump enabled with both switches off
xtie_up upoff vdd 0 sg13g2_tielo
xtie_upb upboff vdd 0 sg13g2_tiehi
xcp vdd 0 on ib_cp upoff upboff upoff upboff vctrl cp
xvco vreg 0 on ib_vco vctrl b0 b1 b2 b3 tp tn vco
xcoil tp tn 0 coil
xtie_b3 b3 vdd 0 sg13g2_tiehi
xtie_b2 b2 vdd 0 sg13g2_tielo
xtie_b1 b1 vdd 0 sg13g2_tielo
xtie_b0 b0 vdd 0 sg13g2_tielo
xtie_win win_sel vdd 0 sg13g2_tiehi
xwin vdd 0 on ib_win vreg vctrl win_sel hi lo vmid wincmp
{osc.tank_nodeset(float(env['vref']))}""", LOAD_LEVELS)
    load = [model.capacitance(f, y, LOAD_AT) for f, y in loads]
    return r, c1, c2, load


# SETTLED OSCILLATOR AND DIVIDER DELAY

def settled_oscillator(env, folder, coefficients, band, vlock):
    """Frequencies of the band held at levels about the lock voltage once its slow nodes have settled, and the
    correction of the fitted law that meets them."""
    import loop as loop_bench
    levels = np.clip(np.round(vlock + np.array(HELD_LEVELS), 4), 0.2, 0.9)
    held, _ = loop_bench.held_run(env["header"], env["netlist"], Path(folder) / "held", float(env["vdd"]),
                                  float(env["vref"]), band, list(levels), "held")
    fitted = model.tuning(coefficients, band, levels)
    return levels, held, model.settled_correction(levels, held, fitted, vlock)


def divider_delay(env, folder, band, vctrl):
    """Delay of the transistor divider chain from the tank to fb, with the oscillator held at vctrl."""
    import osc as oscillator_bench
    folder = Path(folder) / "chain"
    folder.mkdir(parents=True, exist_ok=True)
    vdd, vref = float(env["vdd"]), float(env["vref"])
    cells = cells_file(env["netlist"], folder, "chain", ["sg13g2_inv_2", "sg13g2_buf_2"], ("coil", "divchain"))
    stop = T_CHAIN + 3 / FREF_LOOP
    bands = "\n".join(f"xtie_b{bit} b{bit} vdd 0 sg13g2_{'tiehi' if band >> bit & 1 else 'tielo'}" for bit in range(4))
    probes = ["v(tp)", "v(tn)"] + [f"v({node}{side})" for node in CHAIN[:2] for side in "pn"]
    probes += [f"v({node})" for node in CHAIN[2:]]
    data = folder / "chain.txt"
    run(folder, "chain", f"""jabfwd model: divider chain delay
.include {env['header']}
.include {cells}
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
xtie_en en vdd 0 sg13g2_tiehi
xbias vdd 0 en vref ib_reg ib_regd ib_vco ib_div1 ib_div2 ib_c2c ib_cp ib_win ib_drv bias
Rib_cp ib_cp 0 20k
Rib_win ib_win 0 20k
xldo vdd 0 en ib_reg vref vreg ldo
xregd vdd 0 en ib_regd vref vregd ldo
xvco vreg 0 en ib_vco vctrl b0 b1 b2 b3 tp tn vco
xcoil tp tn 0 coil
Vctrl vctrl 0 {vctrl:.4f}
{bands}
Vrst rstsrc 0 PWL(0 0 {T_CHAIN:.4e} 0 {T_CHAIN + 50e-12:.4e} {vdd})
xrst rst_n rstsrc vdd 0 sg13g2_buf_2
xchain vdd vregd 0 ib_div1 ib_div2 ib_c2c rst_n tp tn fb divchain
xdrv vdd 0 en ib_drv tp tn outp outn drv
Rdrv outp outn 100
Cdrvp outp 0 250f
Cdrvn outn 0 250f
{chr(10).join(oscillator_bench.tank_wires())}
* the detector's and fb4 divider's inputs as one kit inverter, and the top level's wire estimate
xfb_load fbb fb vregd 0 sg13g2_inv_2
Cw_fb fb 0 8f
{osc.tank_start(vref)}
.save {' '.join(probes)}
.tran {RIPPLE_STEP:.3e} {stop:.4e} 0 {RIPPLE_STEP:.3e}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata {data.name} {' '.join(probes)}
.endc
.end
""")
    wave = {key.lower(): value for key, value in measure.read_wrdata(data).items()}
    late = wave["time"] > T_CHAIN + 1e-9
    t = wave["time"][late]
    signals = [wave["v(tp)"][late] - wave["v(tn)"][late]]
    signals += [wave[f"v({node}p)"][late] - wave[f"v({node}n)"][late] for node in CHAIN[:2]]
    for node in CHAIN[2:]:
        values = wave[f"v({node})"][late]
        signals.append(values - 0.5 * (values.min() + values.max()))
    return lock.chain_delay(t, signals)


# MODEL DECK

def osdi(folder):
    return compile_va(ROOT / "model/fbosc.va", folder)


def oscillator_model(coefficients, reference, temperature_coefficients=(0.0, 0.0)):
    names = [f"a{j}" for j in range(model.DEGREE + 1)] + [f"c{k}" for k in range(4)] + ["d1", "d2"]
    values = " ".join(f"{name}={value:.9e}" for name, value in zip(names, coefficients, strict=True))
    return (f".model fbosc fbosc fscale={model.F_SCALE:.4e} {values} tref={reference} "
            f"tc1={temperature_coefficients[0]:.6e} tc2={temperature_coefficients[1]:.6e} n={DIVIDE}")


def oscillator_line(fitted, reference, temperature_coefficients=(0.0, 0.0)):
    """The fitted law with its settled correction about the lock voltage."""
    k0, k1 = fitted["correction"]
    return (oscillator_model(fitted["coefficients"], reference, temperature_coefficients)
            + f" k0={k0:.6e} k1={k1:.6e} vk={fitted['vk']:.5f}")


def model_frequency(fitted, band, vctrl):
    """The model oscillator's frequency in Hz at the corner temperature."""
    k0, k1 = fitted["correction"]
    volts = np.clip(vctrl, 0.18, 0.92)
    return model.tuning(fitted["coefficients"], band, volts) * (1 + k0 + k1 * (volts - fitted["vk"]))


def filter_parameters(area, c1, load):
    """The vctrl load as a square cap_cmim at the density of the fitted C1."""
    return f"loadside={np.sqrt(load * area / c1):.4e}"


def ref_pwl(edges, period, high, stop):
    points = [(0.0, 0.0)]
    for rise in edges:
        if rise - 10e-12 <= points[-1][0] or rise > stop:
            continue
        points += [(rise - 10e-12, 0.0), (rise + 10e-12, high), (rise + period / 2 - 10e-12, high),
                   (rise + period / 2 + 10e-12, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def band_sources(band):
    return "\n".join(f"Vb{bit} b{bit} 0 {band >> bit & 1}" for bit in range(4))


def step_deck(env, compiled, parameters, band, start, edges, period, stop, data):
    """The model loop from vctrl and the C1 node at start, with ref rising at edges; fb first rises 3/4 of a
    divided period after the start."""
    return f"""jabfwd model: phase step
.include {env['header']}
.include {parameters['cells']}
.include {ROOT / 'model/jabfwd_model.spice'}
{parameters['osc']}
Vtemp temp 0 {env['temp']}
Vref ref 0 PWL({ref_pwl(edges, period, 1.2, stop)})
Ven en 0 1
Vpreset preset 0 0
Vmid vmidsource 0 {VMID * 2 * float(env['vref']):.4f}
Rmid vmidsource vmid 100
{band_sources(band)}
Nosc vctrl b0 b1 b2 b3 temp fb x y fbosc
xpfd ref fb up dn pfdmodel
xcp up dn vctrl en netchargepump {parameters['pump']} fref={1 / period:.6g}
xlf vctrl 0 vmid preset filtermodel {parameters['filter']}
.ic v(x)=1 v(y)=0 v(vctrl)={start['vctrl']:.5f} v(xlf.xlf.vc1)={start['vc1']:.5f}
.tran {FINE_STEP:.3e} {stop:.6e} 0 {FINE_STEP:.3e}
.control
pre_osdi {compiled}
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata {Path(data).name} v(ref) v(fb) v(vctrl)
.endc
.end
"""


def phase_step(env, folder, compiled, parameters, band, vlock):
    period = 1 / FREF_LOOP
    step_time = (BEFORE_STEP + 0.75) * period
    stop = (BEFORE_STEP + AFTER_STEP + 0.5) * period
    # x = 1, y = 0 puts the first fb rising edge at 3/4 of a period
    edges = (np.arange(BEFORE_STEP + AFTER_STEP + 1) + 0.75) * period
    edges[edges > step_time - period / 2] -= PHASE_STEP
    data = folder / "step.txt"
    run(folder, "step", step_deck(env, compiled, parameters, band, {"vctrl": vlock, "vc1": vlock}, edges, period,
                                  stop, data))
    wave = measure.read_wrdata(data)
    t = wave["time"]
    refs = measure.crossings(t, wave["v(ref)"], 0.6, "rise")
    fbs = measure.crossings(t, wave["v(fb)"], 0.6, "rise")
    edges, errors = lock.cycle_errors(refs[refs < t[-1] - period], fbs, 0.0)
    np.savetxt(folder / "phase_step.txt", np.column_stack([edges - step_time, errors]),
               header=f"time_from_step_s phase_error_s (fb minus ref), ref advanced {PHASE_STEP * 1e12:.0f} ps")
    before = errors[(edges > step_time - 20 * period) & (edges < step_time - period / 2)]
    if before.size < 10 or np.ptp(before) > SETTLE_TOLERANCE:
        raise BenchError(f"the model was not settled before the step (spread {np.ptp(before) * 1e12:.2f} ps)")
    after = edges > step_time - period / 2
    first = float(errors[after][0] - before.mean())
    if not first > 0.5 * PHASE_STEP:
        raise BenchError(f"the step did not show as fb lagging ({first * 1e12:.1f} ps)")
    settle = model.settle_time(edges, errors, step_time - period / 2, SETTLE_TOLERANCE)
    return settle, first, float(before.mean()), float(np.abs(errors[after] - before.mean()).max())


# COLD START

def cosim_library(folder):
    """Build the logic's d_cosim library with vlnggen in the run folder."""
    build = Path(folder) / "cosim"
    if build.exists():
        shutil.rmtree(build)
    build.mkdir(parents=True)
    (build / "jabfwd_ctrl_cosim.v").symlink_to(ROOT / "rtl/jabfwd_ctrl_cosim.sv")
    done = subprocess.run(["ngspice", "vlnggen", "+systemverilogext+v", "jabfwd_ctrl_cosim.v",
                           str(ROOT / "rtl/jabfwd_ctrl.sv")], cwd=build, capture_output=True, text=True,
                          env=dict(os.environ, MAKEFLAGS="-j1"))
    (build / "vlnggen.log").write_text(done.stdout + done.stderr)
    library = build / "jabfwd_ctrl_cosim.so"
    if done.returncode != 0 or not library.is_file():
        raise BenchError(f"vlnggen did not build the logic (see {build / 'vlnggen.log'})")
    return library


def temperature_pwl(start, ramp):
    if not ramp:
        return f"{start}"
    points = [(0.0, start)] + [(RAMP_START + offset, temp) for temp, offset in RAMP]
    return "PWL(" + " ".join(f"{t:.6e} {temp:g}" for t, temp in points) + ")"


def cold_start(env, folder, compiled, parameters, library, temperature, ramp=False):
    vref = float(env["vref"])
    scale = 2 * vref
    track, calibrate = ([low * scale, high * scale] for low, high in WINDOWS.values())
    period = 1 / FREF_START
    stop = RAMP_START + RAMP[-1][1] if ramp else LOCK_STOP
    name = "drift" if ramp else "start"
    edges = np.arange(1, int(stop / period) + 1) * period
    data = folder / f"{name}.txt"
    inputs = " ".join(["cfg0"] * 8 + ["cfg0"] * 4 + ["cfg0", "cfg0", "lod", "hid", "idled", "fb4d", "rstd", "clkd"])
    outputs = " ".join(["flag", "lockd", "bd3", "bd2", "bd1", "bd0", "winseld", "presetd", "cpend", "vcoend",
                        "ldoend"] + [f"rd{k}" for k in range(9)])
    # The cold start stops at lock. The ramp runs to its end, and is read on a 1 ns grid except for vctrl,
    # whose extremes are taken on the raw time points.
    ending = "stop when v(lock) > 0.5\nrun"
    if ramp:
        ending = (f"run\nwrdata {name}_vctrl.txt v(vctrl)\n"
                  "linearize v(lock) v(xlf.xlf.vc1) v(b0) v(b1) v(b2) v(b3)")
    run(folder, name, f"""jabfwd model: cold start with the logic{', then the temperature ramp' if ramp else ''}
.include {env['header']}
.include {parameters['cells']}
.include {ROOT / 'model/jabfwd_model.spice'}
{parameters['osc']}
.model logic d_cosim(simulation="{library}")
.model tolow adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
.model level dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=50e-12 t_fall=50e-12)
.model supplylevel dac_bridge(out_low=0 out_high={env['vdd']} out_undef=0 t_rise=50e-12 t_fall=50e-12)
.model zero d_pulldown(load=1e-15)
.model one d_pullup(load=1e-15)

* REFERENCE, RESET AND LOGIC
Vtemp temp 0 {temperature_pwl(temperature, ramp)}
Vref ref 0 PWL({ref_pwl(edges, period, 1.2, stop)})
Vrst rst 0 PWL(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 50e-12:.4e} 1.2)
xclk ref clk rst divclk
xfb4 fb fb4 rst divfb
acfg cfg0 zero
aidle idled one
ain [clk fb4 rst] [clkd fb4d rstd] tolow
alogic [{inputs}] [{outputs}] logic
aout [bd0 bd1 bd2 bd3 cpend winseld lockd] [b0 b1 b2 b3 en winsel lock] level
apreset [presetd] [presetdrive] supplylevel
* the switch gate is driven through a resistance, as from a kit inverter
Rpreset presetdrive preset 2k

* WINDOW COMPARATORS AS THRESHOLDS
* The plan's thresholds at 2 x vref, without hysteresis. win_sel high selects the calibration window.
Bhi hia 0 V = 0.6 * (1 + tanh((v(vctrl) - {track[1]:.4f} - v(winsel) * {calibrate[1] - track[1]:.4f}) / 2m))
Blo loa 0 V = 0.6 * (1 - tanh((v(vctrl) - {track[0]:.4f} - v(winsel) * {calibrate[0] - track[0]:.4f}) / 2m))
awin [hia loa] [hid lod] tolow

* LOOP
Nosc vctrl b0 b1 b2 b3 temp fb x y fbosc
xpfd ref fb up dn pfdmodel
xcp up dn vctrl en netchargepump {parameters['pump']} fref={FREF_START:.6g}
xlf vctrl 0 vmid preset filtermodel {parameters['filter']}
* vmid as a source of 100 Ohm; an ideal source stalls the time step when the switch closes
Vmid vmidsource 0 {VMID * scale:.4f}
Rmid vmidsource vmid 100

.subckt divclk in out rst_n
xd in out rst_n div4model
.ends divclk
.subckt divfb in out rst_n
xd in out rst_n div4model
.ends divfb
.ic v(x)=1 v(y)=0 v(vctrl)={VMID * scale:.4f} v(xlf.xlf.vc1)={VMID * scale:.4f}
.tran {1e-9 if ramp else STEP:.3e} {stop:.6e} 0 {STEP:.3e}
.control
pre_osdi {compiled}
set num_threads=1
set wr_singlescale
set wr_vecnames
{ending}
wrdata {data.name} v(lock) v(xlf.xlf.vc1) v(b0) v(b1) v(b2) v(b3)
.endc
.end
""")
    wave = measure.read_wrdata(data)

    # A calibration that ends in cal_fail leaves lock low, so the start has no lock time and the bench's other
    # figures still stand. The ramp needs a lock.
    if not ramp and not np.any(wave["v(lock)"][wave["time"] >= RESET_RELEASE] > 0.5):
        return None, sum(int(wave[f"v(b{bit})"][-1] > 0.5) << bit for bit in range(4)), None
    when = model.rise_time(wave["time"], wave["v(lock)"], 0.5, RESET_RELEASE)
    if when > RAMP_START - 1e-6 and ramp:
        raise BenchError(f"lock came at {when * 1e6:.2f} us, too late for the ramp at {RAMP_START * 1e6:.0f} us")
    index = int(np.searchsorted(wave["time"], when))
    band = sum(int(wave[f"v(b{bit})"][min(index, wave["time"].size - 1)] > 0.5) << bit for bit in range(4))
    drift = None
    if ramp:
        drift = model.drift_figures(wave["time"], wave["v(xlf.xlf.vc1)"], [wave[f"v(b{bit})"] for bit in range(4)],
                                    wave["v(lock)"], RAMP_START)
        raw = measure.read_wrdata(folder / f"{name}_vctrl.txt")
        drift.update(model.raw_extremes(raw["time"], raw["v(vctrl)"], RAMP_START))
    return when - RESET_RELEASE, band, drift


# TEMPERATURE

def nearest_vmid(coefficients, target):
    """The fitted band whose lock voltage for the target lies nearest vmid."""
    choices = []
    for band in range(16):
        try:
            choices.append((abs(model.lock_voltage(coefficients, band, target) - VMID), band))
        except ValueError:
            continue
    if not choices:
        raise BenchError(f"no fitted band reaches {target / 1e9:.3f} GHz")
    return min(choices)[1]


def temperature_law(env, folder, coefficients, corner_temperature, band):
    """tc1 and tc2 about the corner temperature, from the band swept at the other two of -40, 27 and 125 C.

    The ratios are taken at the control voltage at which the band reaches the lowest reference's target
    at 27 C.
    """
    import osc as oscillator_bench
    curves = {}
    for temperature in DRIFT_TEMPERATURES:
        if abs(temperature - corner_temperature) < 0.5:
            continue
        [entry] = oscillator_bench.sweep(env["header"], env["netlist"], folder / "osc", float(env["vdd"]), float(env["vref"]),
                            (band,), temperature, f"band{band}_{temperature:+.0f}c")
        curves[temperature] = (entry["vctrl"], entry["freq"])
    target = DIVIDE * FREF_START
    if 27.0 in curves:
        volts = osc.control_for(*curves[27.0], target)
    else:
        volts = model.lock_voltage(coefficients, band, target)
    at_corner = float(model.tuning(coefficients, band, volts))
    ratios = {temperature: float(np.interp(volts, *curve)) / at_corner for temperature, curve in curves.items()}
    return model.temperature_coefficients(corner_temperature, ratios), volts


# REFERENCE SPUR

def detector_deck(head, name, phase, vlogic, period, cycles, load, outputs):
    """The pfdcp bench's detector and pump at a fixed phase, with `load` on out and a stop after the last cycle."""
    import pfdcp
    stop = pfdcp.START + cycles * period
    return head + pfdcp.inputs(phase, vlogic, period, cycles) + f"""
{load}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6e} 0 {pfdcp.MAX_STEP:.3g}
wrdata {name}.txt {outputs}
.endc
.end
"""


def lock_offset(folder, head, vlogic, vlock, vdd, first=0.0):
    """Phase at which the pump's net charge a cycle is zero with out held at the lock voltage, and the
    detector's pulse width at zero phase, or None where the search did not run it."""
    import pfdcp
    widths = []

    def charge_at(phase):
        name = f"phase_{pfdcp.label(phase)}"
        run(folder, name, detector_deck(head, name, phase, vlogic, pfdcp.PERIOD, pfdcp.CYCLES,
                                        f"Vout out 0 {vlock:.4f}", "v(ref) v(fb) v(up) v(dn) i(Vout)"))
        data = pfdcp.lower(measure.read_wrdata(folder / f"{name}.txt"))
        charge, ref = pfdcp.net_charge(data, phase, vlogic)
        if phase == 0:
            after = ref[-pfdcp.SETTLED - 1] - pfdcp.PERIOD / 4
            widths.append(np.mean([pump_module.pulse_width(data["time"], data[f"v({node})"], vdd / 2, after)
                                   for node in ("up", "dn")]))
        return charge

    # The first point and the next, then one point at a time until the charge changes sign. The
    # interpolation between the two neighbours that bracket the zero is the whole grid's.
    offset, _ = noise.bracketed_zero(SPUR_PHASES, SPUR_PHASES.index(first),
                                     lambda phases: [charge_at(phase) for phase in phases])
    return offset, float(widths[0]) if widths else None


def reference_spur(env, folder, vlock, load, name="spur", first=0.0, rippled=False):
    """vctrl's component at fref with the pump on the lf cell and the loop's load, at the lock's offset, and
    where rippled, its component at the ripple frequency with the ripple on vdd (None otherwise)."""
    import pfdcp
    if abs(1 / pfdcp.SPUR_PERIOD - SPUR_FREF) > 1.0:
        raise BenchError("the pfdcp bench's spur period is not the lowest reference")
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    vlogic = 2 * float(env["vref"])
    head = pfdcp.common(env["header"], env["netlist"], float(env["vdd"]), vlogic)
    offset, width = lock_offset(folder, head, vlogic, vlock, float(env["vdd"]), first)
    filter_load = f"""Vmid vmid 0 {VMID * vlogic:.4f}
Xpreset preset vdd 0 sg13g2_tielo
Xlf out 0 vmid preset lf
Cload_vctrl out 0 {load:.4e}
.ic v(out)={vlock:.4f} v(xlf.vc1)={vlock:.4f}"""
    run(folder, "spur", detector_deck(head, "spur", offset, vlogic, pfdcp.SPUR_PERIOD, SPUR_CYCLES,
                                      filter_load, "v(ref) v(fb) v(out)"))
    amplitude, peak = spur_ripple(pfdcp.lower(measure.read_wrdata(folder / "spur.txt")), offset, vlogic)
    return offset, amplitude, peak, width, pump_ripple(folder, head, offset, vlogic, filter_load) if rippled else None


def pump_ripple(folder, head, offset, vlogic, filter_load):
    """Complex amplitude in volts, from the start of the ripple, of vctrl's component at the ripple frequency
    with the bias, pfd and cp on the rippled vdd and vctrl free on the lf cell and the loop's load.

    The reference and feedback buffers stay on their own clean supply, since the ref and fb paths carry
    their own share. The loop is open, so the model takes the result through its error transfer.
    """
    import pfdcp
    period = pfdcp.SPUR_PERIOD
    start = pfdcp.START + PUMP_RIPPLE_SETTLE * period
    cycles = PUMP_RIPPLE_SETTLE + math.ceil(PUMP_RIPPLE_PERIODS / RIPPLE_HZ / period) + 1
    vdd = re.search(r"(?m)^Vdd vdd 0 (\S+)$", head)
    if not vdd:
        raise BenchError("the detector deck has no Vdd line to ripple")
    rippled = head.replace(vdd.group(0), ripple_source(float(vdd.group(1)), start))
    run(folder, "ripple", detector_deck(rippled, "ripple", offset, vlogic, period, cycles, filter_load,
                                        "v(ref) v(fb) v(out)"))
    data = pfdcp.lower(measure.read_wrdata(folder / "ripple.txt"))
    ref = pfdcp.held_edges(data, offset, vlogic, cycles, "pump ripple run")
    return noise.sampled_tone(data["time"], data["v(out)"], ref, period / 2, RIPPLE_HZ, start,
                              start + PUMP_RIPPLE_PERIODS / RIPPLE_HZ)


def spur_ripple(data, offset, vlogic, cycles=SPUR_CYCLES):
    """vctrl's component at fref over the last two DFT windows of the spur run, checked against each other,
    and its peak-to-peak over the last cycle."""
    import pfdcp
    t = data["time"]
    ref = pfdcp.held_edges(data, offset, vlogic, cycles, "spur run")
    if ref.size > cycles:
        raise BenchError(f"spur run: {ref.size} ref edges, more than the {cycles} cycles run")
    # windows end in the quiet half period before the last ref edge
    stop = ref[-1] - pfdcp.SPUR_PERIOD / 2
    amplitude = spur.settled_fundamental(t, data["v(out)"], 1 / pfdcp.SPUR_PERIOD, stop, pfdcp.SPUR_WINDOW, 0.05,
                                         2e-6)
    last = (t >= stop - pfdcp.SPUR_PERIOD) & (t <= stop)
    return amplitude, float(np.ptp(data["v(out)"][last]))


def spur_levels(env, vlock):
    """The spur's levels: the lock voltage and the tracking window's ends, where the pump's kick is largest."""
    scale = 2 * float(env["vref"])
    return {"lock": vlock, "low": SPUR_ENDS[0] * scale, "high": SPUR_ENDS[1] * scale}


# SUPPLY RIPPLE

def ripple_source(vdd, start):
    return f"Vdd vdd 0 SIN({vdd} {RIPPLE_PEAK} {RIPPLE_HZ:g} {start:.3e})"


def ripple_control(data, vectors, stop, step=RIPPLE_STEP):
    """Transient to stop and the named vectors, each given as an expression, written to data."""
    lets = "\n".join(f"let {name} = {expression}" for name, expression in vectors.items())
    return f""".tran {step:.3e} {stop:.4e} 0 {step:.3e}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
{lets}
wrdata {data} {' '.join(vectors)}
.endc
.end
"""


def supply_tone(t, v, start, stop):
    """Peak-to-peak of a regulated supply's component at the ripple frequency, in volts."""
    keep = (t >= start) & (t <= stop) & (np.diff(t, prepend=-1.0) > 0)
    return 2 * abs(noise.tone(t[keep] - start, v[keep], RIPPLE_HZ))


def ripple_stop():
    return RIPPLE_START + 1 / RIPPLE_HZ + 1 / FREF_LOOP + RIPPLE_TAIL


def tank_stop():
    """The end of the shared tank start's transient, which bounds the ripple and kick runs that go on from it."""
    return max(ripple_stop(), kick_stop())


def tank_start(env, folder, band, vctrl):
    """The oscillator held at vctrl in band, kept before the supply ripple and the charge kicks begin, for both
    runs to go on from. Each of them holds the other's source at rest, so the three decks hold the same
    elements."""
    folder = Path(folder) / "tank"
    folder.mkdir(parents=True, exist_ok=True)
    cells = cells_file(env["netlist"], folder, "tank", ["sg13g2_inv_2"])
    deck = f"""jabfwd model: tank start for the ripple and kick runs
.include {env['header']}
.include {cells}
{oscillator_lines(env, band, vctrl)}
Ikick 0 tp 0
{osc.settled_start(float(env['vref']))}
.save v(tp) v(tn)
{ripple_control("start.txt", {"tank": "v(tp) - v(tn)"}, tank_stop())}"""
    if not continuable(deck, folder):
        return None   # away from 27 C each run is whole, since a run that goes on from a snapshot runs at 27 C
    return start_run(folder, "start", deck, RIPPLE_START - TANK_SNAPSHOT_BEFORE)


def go_on(folder, name, deck, snapshot, stop):
    """A run that goes on from the shared tank start, or the whole run where there is none."""
    if snapshot is None:
        return run(folder, name, deck)
    return continue_run(folder, name, deck, snapshot, stop)


def oscillator_ripple(env, folder, cells, band, vctrl, snapshot):
    """Ripple on vdd through the ldo into the oscillator, the two CML dividers on its tank and the driver."""
    stop = ripple_stop()
    vectors = {"tank": "v(tp) - v(tn)", "output": "v(outp) - v(outn)", "cml": "v(q2p) - v(q2n)", "cmlp": "v(q2p)",
               "supply": "v(vreg)"}
    go_on(folder, "ripple_osc", f"""jabfwd model: 25 MHz ripple on vdd through the ldo, oscillator, CML dividers and driver
.include {env['header']}
.include {cells}
{oscillator_lines(env, band, vctrl).replace(f"Vdd vdd 0 {env['vdd']}", ripple_source(env['vdd'], RIPPLE_START))}
Ikick 0 tp 0
{osc.settled_start(float(env['vref']))}
.save v(tp) v(tn) v(outp) v(outn) v(q2p) v(q2n) v(vreg)
{ripple_control("ripple_osc.txt", vectors, tank_stop() if snapshot else stop)}""", snapshot, stop)
    wave = {key.lower(): value for key, value in measure.read_wrdata(folder / "ripple_osc.txt").items()}
    t = wave["time"]
    start, stop = RIPPLE_START, RIPPLE_START + 1 / RIPPLE_HZ + 1 / FREF_LOOP
    tank = measure.crossings(t, wave["tank"], 0.0, "rise")
    inside = (tank >= start) & (tank <= stop)
    amplitudes = {"vco": noise.edge_tone(tank[inside] - start, RIPPLE_HZ)}
    for name, column, ratio in (("driver", "output", 1), ("cml", "cml", 4)):
        late = measure.crossings(t, wave[column], 0.0, "rise")
        # the dividers make short pulses while they start, so edges well before the ripple are left out
        times, delays = noise.paired_delays(tank, late[late > start - PAIR_AFTER], ratio)
        keep = (times >= start) & (times <= stop)
        amplitudes[name] = noise.tone(times[keep] - start, delays[keep], RIPPLE_HZ, 2 if ratio == 1 else 1)

    # the CML output's level and swing before the ripple, for the CMOS stages' own run
    before = (t > start - 2e-9) & (t < start)
    level = dict(mean=float(np.mean(wave["cmlp"][before])), amplitude=float(np.ptp(wave["cmlp"][before]) / 2),
                 frequency=1 / float(np.mean(np.diff(tank[tank < start][-17:]))) / 4)
    return amplitudes, level, supply_tone(t, wave["supply"], start, stop)


def divider_ripple(env, folder, cells, level):
    """Ripple on vdd through the vregd ldo into the CMOS dividers and the reference and feedback buffers.

    The CMOS stages take a clean 2 GHz signal at the CML divider's level through its 450 Ohm load. vregd
    falls by about 27 mV over the first 50 ns after the dividers start to switch, so the ripple starts
    only after RIPPLE_SETTLE, and the fit takes out what is left of that settling.
    """
    vdd, vref = float(env["vdd"]), float(env["vref"])
    period = 1 / FREF_LOOP
    stop = RIPPLE_SETTLE + 1 / RIPPLE_HZ + period + RIPPLE_TAIL
    sine = f"{level['mean']:.4f} {level['amplitude']:.4f} {level['frequency']:.6e}"
    vectors = {"clock": "v(d2p_src) - v(d2n_src)", "fbout": "v(fb)", "refin": "v(ref)", "refout": "v(refi)",
               "supply": "v(vregd)"}
    run(folder, "ripple_fb", f"""jabfwd model: 25 MHz ripple on vdd through the vregd ldo, the CMOS dividers and the reference buffer
.include {env['header']}
.include {cells}
{ripple_source(vdd, RIPPLE_SETTLE)}
Vref vref 0 {vref}
Vclean clean 0 {2 * vref}

* BIAS AND REGULATOR
xtie_on on vdd 0 sg13g2_tiehi
xbias vdd 0 on vref ib_reg ib_regd ib_vco ib_div1 ib_div2 ib_c2c ib_cp ib_win ib_drv bias
{chr(10).join(f"R{name} {name} 0 20k" for name in ("ib_reg", "ib_vco", "ib_div1", "ib_div2", "ib_cp", "ib_win", "ib_drv"))}
xregd vdd 0 on ib_regd vref vregd ldo

* CML DIVIDER OUTPUT AS A CLEAN SOURCE
Vd2p d2p_src 0 SIN({sine} 0 0 0)
Vd2n d2n_src 0 SIN({sine} 0 0 180)
Rd2p d2p_src d2p 450
Rd2n d2n_src d2n 450

* CMOS DIVIDERS
xtie_rst rst_n vregd 0 sg13g2_tiehi
xc2c vregd 0 ib_c2c d2p d2n c2c cml2cmos
xtspc vregd 0 c2c t2 tspc2
xdiv4 vregd 0 rst_n t2 fbq div4
xfbbuf1 fbb fbq vregd 0 sg13g2_inv_2
xfbbuf2 fb fbb vregd 0 sg13g2_inv_2

* REFERENCE FROM A CLEAN OUTSIDE CLOCK
Vref_in ref_in 0 PULSE({2 * vref} 0 {period / 4:.4e} 50p 50p {period / 2 - 50e-12:.4e} {period:.4e})
xref_src ref ref_in clean 0 sg13g2_inv_2
xref1 refb ref vregd 0 sg13g2_inv_2
xref2 refi refb vregd 0 sg13g2_inv_2

* DETECTOR AND LOGIC CLOCKS AS LOADS
xpfd vdd 0 refi fb up upb dn dnb pfd
xclk vregd 0 rst_n refi clk div4
xfb4 vregd 0 rst_n fb fb4 div4

* WIRE ESTIMATES
Cw_d2p d2p 0 8f
Cw_d2n d2n 0 8f
Cw_c2c c2c 0 4f
Cw_t2 t2 0 4f
Cw_fbq fbq 0 3f
Cw_fbb fbb 0 3f
Cw_refb refb 0 3f
Cw_refi refi 0 8f
Cw_fb fb 0 8f
Cw_clk clk 0 15f
Cw_fb4 fb4 0 15f
.save v(d2p_src) v(d2n_src) v(fb) v(ref) v(refi) v(vregd)
{ripple_control("ripple_fb.txt", vectors, stop, DIVIDER_STEP)}""")
    wave = {key.lower(): value for key, value in measure.read_wrdata(folder / "ripple_fb.txt").items()}
    t = wave["time"]
    start, stop = RIPPLE_SETTLE, RIPPLE_SETTLE + 1 / RIPPLE_HZ + period
    vlogic = 2 * vref
    clock = measure.crossings(t, wave["clock"], 0.0, "rise")
    amplitudes = {}
    reference = measure.crossings(t, wave["refin"], vlogic / 2, "rise")
    for name, early, late, ratio in (("cmos", clock, wave["fbout"], 8), ("ref", reference, wave["refout"], 1)):
        edges = measure.crossings(t, late, vlogic / 2, "rise")
        times, delays = noise.paired_delays(early, edges[edges > start - PAIR_AFTER], ratio)
        keep = (times >= start) & (times <= stop)
        amplitudes[name] = noise.tone(times[keep] - start, delays[keep], RIPPLE_HZ, 2)
    return amplitudes, supply_tone(t, wave["supply"], start, stop)


def supply_ripple(env, folder, band, vctrl, snapshot):
    """Complex amplitudes in seconds, from the start of the ripple, of the oscillator's edges and of the driver,
    ref and fb delays, and the ripple left on vreg and vregd.

    fb's delay is the CML dividers' (taken against the tank edge that they divide, so the oscillator's own
    phase drops out) and the CMOS dividers' from their own run.
    """
    folder = Path(folder) / "ripple"
    folder.mkdir(parents=True, exist_ok=True)
    require(Path(env["netlist"]).read_text(), ["bias", "ldo", "vco", "cmldiv2", "cml2cmos", "tspc2", "div4", "pfd",
                                               "drv"], "netlist")
    cells = cells_file(env["netlist"], folder, "ripple", ["sg13g2_inv_2"])
    oscillator_part, level, vreg = oscillator_ripple(env, folder, cells, band, vctrl, snapshot)
    divider_part, vregd = divider_ripple(env, folder, cells, level)
    amplitudes = {"vco": oscillator_part["vco"], "driver": oscillator_part["driver"], "ref": divider_part["ref"],
                  "fb": oscillator_part["cml"] + divider_part["cmos"], "cml": oscillator_part["cml"],
                  "cmos": divider_part["cmos"]}
    return amplitudes, {"vreg": vreg, "vregd": vregd}


# RANDOM JITTER

def oscillator_lines(env, band, vctrl):
    """Bias, regulator, oscillator with its coil and loads, held at vctrl in the given band."""
    import osc as oscillator_bench
    bands = "\n".join(f"xtie_b{bit} b{bit} vdd 0 sg13g2_{'tiehi' if band >> bit & 1 else 'tielo'}" for bit in range(4))
    return f"""Vdd vdd 0 {env['vdd']}
Vref vref 0 {env['vref']}
xtie_en en vdd 0 sg13g2_tiehi
xbias vdd 0 en vref ib_reg ib_regd ib_vco ib_div1 ib_div2 ib_c2c ib_cp ib_win ib_drv bias
Rib_regd ib_regd 0 20k
Rib_c2c ib_c2c 0 20k
Rib_cp ib_cp 0 20k
Rib_win ib_win 0 20k
xldo vdd 0 en ib_reg vref vreg ldo
xvco vreg 0 en ib_vco vctrl b0 b1 b2 b3 tp tn vco
xcoil tp tn 0 coil
Vctrl vctrl 0 {vctrl:.4f}
{bands}
{oscillator_bench.loads({"cmldiv2", "drv"})}"""


def kick_times():
    period = 1 / (DIVIDE * FREF_LOOP)
    return KICK_START + np.arange(KICKS) * KICK_SPACING * period


def kick_stop():
    return kick_times()[-1] + (KICK_SPACING + 2) / (DIVIDE * FREF_LOOP)


def kick_run(env, folder, cells, band, vctrl, snapshot):
    """Charge kicks into tp, one every KICK_SPACING cycles, each at a later point of the cycle."""
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = [(0.0, 0.0)]
    for kick in kick_times():
        points += [(kick, 0.0), (kick + KICK_WIDTH / 2, peak), (kick + KICK_WIDTH, 0.0)]
    stop = kick_stop()
    data = folder / "kicks.txt"
    go_on(folder, "kicks", f"""jabfwd model: charge kicks into the tank
.include {env['header']}
.include {cells}
{oscillator_lines(env, band, vctrl)}
Ikick 0 tp PWL({' '.join(f'{t:.6e} {v:.6g}' for t, v in points)})
{osc.settled_start(float(env['vref']))}
.save v(tp) v(tn)
.tran {RIPPLE_STEP:.3e} {tank_stop() if snapshot else stop:.4e} 0 {RIPPLE_STEP:.3e}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata {data.name} v(tp) v(tn)
.endc
.end
""", snapshot, stop)
    wave = {key.lower(): value for key, value in measure.read_wrdata(data).items()}
    t = wave["time"]
    tank = measure.crossings(t, wave["v(tp)"] - wave["v(tn)"], 0.0, "rise")
    phases, sensitivity = noise.kick_response(tank, kick_times() + KICK_WIDTH / 2, KICK_CHARGE, count=6, gap=8)

    # the cycle before the first kick gives the bias points
    first = tank[tank < kick_times()[0]][-2:]
    if first.size < 2:
        raise BenchError("the tank has no whole cycle before the first kick")
    points = first[0] + (first[1] - first[0]) * np.arange(BIAS_POINTS) / BIAS_POINTS
    bias = [(float(np.interp(at, t, wave["v(tp)"])), float(np.interp(at, t, wave["v(tn)"]))) for at in points]
    return phases, sensitivity, np.arange(BIAS_POINTS) / BIAS_POINTS, bias


def noise_deck(env, cells, title, body, output, source, data):
    low, high = NOISE_BAND
    return f"""jabfwd model: {title}
.include {env['header']}
.include {cells}
* KLU gives wrong .noise results, so the sparse solver is used here.
.option sparse
{body}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v({output}) {source} dec 10 {low:g} {high:g}
setplot noise1
wrdata {data} onoise_spectrum
.endc
.end
"""


def current_noise(folder, name, deck):
    """Noise current in A^2/Hz through a noiseless 1 Ohm probe, read from its voltage."""
    run(folder, name, deck)
    table = {key.lower(): value for key, value in measure.read_wrdata(folder / f"{name}.txt").items()}
    return table["frequency"].real, np.abs(table["onoise_spectrum"]) ** 2


def tank_noise(env, folder, cells, band, vctrl, bias):
    """Noise current into tp at each bias point of the cycle, with both tank nodes held there."""
    frequencies, rows = None, []
    for index, (vtp, vtn) in enumerate(bias):
        body = f"""{oscillator_lines(env, band, vctrl)}
Vtp tp_hold 0 dc {vtp:.5f} ac 1
Rtp tp_hold tp 1 noisy=0
Vtn tn_hold 0 dc {vtn:.5f}
Rtn tn_hold tn 1 noisy=0"""
        name = f"tank{index}"
        frequencies, psd = current_noise(folder, name, noise_deck(env, cells, f"tank held at bias point {index}",
                                                                  body, "tp", "Vtp", f"{name}.txt"))
        rows.append(psd)
    return frequencies, np.array(rows)


def pump_noise_density(env, folder, cells, vctrl):
    """Output noise current of the pump with both switches on and out held at vctrl."""
    body = f"""Vdd vdd 0 {env['vdd']}
Vref vref 0 {env['vref']}
xtie_on on vdd 0 sg13g2_tiehi
{bias_line(['ib_cp'])}
xtie_up up vdd 0 sg13g2_tiehi
xtie_upb upb vdd 0 sg13g2_tielo
xtie_dn dn vdd 0 sg13g2_tiehi
xtie_dnb dnb vdd 0 sg13g2_tielo
xcp vdd 0 on ib_cp up upb dn dnb out cp
Vout hold 0 dc {vctrl:.4f} ac 1
Rout hold out 1 noisy=0"""
    return current_noise(folder, "pump_noise", noise_deck(env, cells, "pump noise with both switches on", body,
                                                           "out", "Vout", "pump_noise.txt"))


def noise_sources(env, folder, band, vctrl, snapshot):
    """The oscillator's sensitivity and noise currents and the pump's noise current, from their runs."""
    folder = Path(folder) / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    cells = cells_file(env["netlist"], folder, "noise", ["sg13g2_inv_2", "sg13g2_buf_2"])
    phases, sensitivity, bias_phases, bias = kick_run(env, folder, cells, band, vctrl, snapshot)
    frequencies, tank = tank_noise(env, folder, cells, band, vctrl, bias)
    pump_frequencies, pump_psd = pump_noise_density(env, folder, cells, vctrl)
    if not np.allclose(pump_frequencies, frequencies):
        raise BenchError("the pump's and the tank's noise runs have different frequencies")
    return dict(frequencies=frequencies, phases=phases, sensitivity=sensitivity, bias_phases=bias_phases,
                tank=tank, pump=pump_psd)


def random_jitter(folder, measured, temperature, width, loop, kvco_range):
    """Output phase noise by source and its rms jitter over NOISE_BAND, at the worse end of the gain range."""
    frequencies = measured["frequencies"]
    free = noise.oscillator_noise(frequencies, measured["phases"], measured["sensitivity"], measured["bias_phases"],
                                  measured["tank"])
    duty = width * SPUR_FREF
    carrier = DIVIDE * SPUR_FREF
    results = []
    for kvco in kvco_range:
        sources = {
            "vco": noise.shaped_oscillator_noise(frequencies, free, kvco=kvco, fref=SPUR_FREF, **loop),
            "pump": noise.pump_noise(frequencies, measured["pump"], duty, kvco=kvco, fref=SPUR_FREF, **loop),
            "r": noise.resistor_noise(frequencies, temperature, kvco=kvco, fref=SPUR_FREF, **loop),
        }
        total = sum(sources.values())
        jitter = {name: noise.jitter_rms(frequencies, value, carrier, *NOISE_BAND) for name, value in sources.items()}
        results.append((noise.jitter_rms(frequencies, total, carrier, *NOISE_BAND), kvco, jitter, sources, total))
    rms, kvco, jitter, sources, total = max(results, key=lambda result: result[0])
    np.savetxt(Path(folder) / "phase_noise.txt",
               np.column_stack([frequencies, free] + list(sources.values()) + [total]),
               header="frequency_hz vco_free " + " ".join(sources) + " total"
               + f" (one-sided phase noise in rad^2/Hz at the output, Kvco {kvco / 1e6:.1f} MHz/V)")
    return rms, jitter, kvco, duty


# MAIN

def selected_parts():
    """Parts named in JABFWD_MODEL (make noise and make drift), or every part."""
    named = set(os.environ.get("JABFWD_MODEL", "").split())
    unknown = named - set(PARTS)
    if unknown:
        raise BenchError(f"JABFWD_MODEL names no part {', '.join(sorted(unknown))}; parts are {', '.join(PARTS)}")
    return named or set(PARTS)


def model_runs(pool, env, folder, parts, fitted, compiled, library):
    """The step and drift parts as chains of runs on the pool. Returns a function that waits for them, prints
    their figures and gives the CPU seconds of the longest chain."""
    coefficients, band, vlock, drift_band = (fitted[key] for key in ("coefficients", "band", "vlock", "drift_band"))
    corner_temperature = float(env["temp"])
    parameters = dict(fitted["parameters"], osc=oscillator_line(fitted, corner_temperature))
    at_27 = abs(corner_temperature - 27.0) < 0.5

    # Temperature, on the band nearest vmid at the lowest reference, at its 27 C lock voltage, then the ramp from
    # a lock at 27 C with that law. An oscillator that does not run at one of the temperatures leaves the ramp
    # out, and its rows unmeasured.
    def drift_chain():
        try:
            tc, tc_at = temperature_law(env, folder, coefficients, corner_temperature, drift_band)
        except ValueError as problem:
            print(f"model: no temperature ramp, band {drift_band}: {problem}", file=sys.stderr)
            return None, None, None
        ramped = dict(parameters, osc=oscillator_line(fitted, corner_temperature, tc))
        return tc, tc_at, cold_start(env, folder, compiled, ramped, library, 27.0, ramp=True)

    jobs = {}
    if "drift" in parts:
        jobs["drift"] = pool.submit(timed, drift_chain)
    if "step" in parts:
        jobs["step"] = pool.submit(timed, phase_step, env, folder, compiled, parameters, band, vlock)
        if not (at_27 and "drift" in parts):
            jobs["start"] = pool.submit(timed, cold_start, env, folder, compiled, parameters, library,
                                        corner_temperature)

    def finish():
        results = {name: job.result() for name, job in jobs.items()}
        tc, drift, lock_time, lock_band = None, None, None, None
        if "drift" in results:
            tc, tc_at, ramp = results["drift"][0]
            if tc:
                print_figures({"temp_tc1_ppm_c": tc[0] * 1e6, "temp_tc2_ppm_c2": tc[1] * 1e6,
                               "temp_fit_vctrl_v": tc_at})
                lock_time, lock_band, drift = ramp
        if "step" in results:
            settle, first, offset, peak = results["step"][0]
            print_figures({
                "step_band": band,
                "step_vlock_v": vlock,
                "step_offset_ps": offset * 1e12,
                "step_first_ps": first * 1e12,
                "step_peak_ps": peak * 1e12,
                "step_settle_ns": settle * 1e9,
            })
            if "start" in results:
                lock_time, lock_band, _ = results["start"][0]
            elif lock_time is None:
                results["start"] = timed(cold_start, env, folder, compiled, parameters, library, corner_temperature)
                lock_time, lock_band, _ = results["start"][0]
            if lock_time is None:
                print("model: the cold start never locked, so lock_us is not measured", file=sys.stderr)
                print_figures({"lock_found": 0, "lock_band_end": lock_band})
            else:
                print_figures({"lock_found": 1, "lock_us": lock_time * 1e6, "lock_band": lock_band})
        if drift:
            print_figures({
                "drift_vmin_v": drift["vmin"],
                "drift_vmax_v": drift["vmax"],
                "drift_band_steps": drift["band_steps"],
                "drift_lock_losses": drift["lock_losses"],
            })
        return max((cpu for _, cpu in results.values()), default=0.0)

    return finish


def workers():
    """Runs the model bench, and the loop bench's fit, ask for at once; the run slots decide how many go."""
    return bench_workers("JABFWD_MODEL_JOBS", default=8)


def noise_figures(pool, env, folder, spur_band, spur_vlock, band, vlock, load, loop, kvco_range):
    """Reference spur, deterministic and random jitter, with their parts, and the CPU seconds of the longest
    of their chains of runs."""
    # Each spur level, the ripple and the noise sources are chains of their own
    spur_at = spur_levels(env, spur_vlock)
    spur_jobs = {label: pool.submit(timed, reference_spur, env, folder, level, load, f"spur_{label}",
                                    SPUR_FIRST[label], label == "lock")
                 for label, level in spur_at.items()}
    tank, start_cpu = timed(tank_start, env, folder, band, vlock)
    ripple_job = pool.submit(timed, supply_ripple, env, folder, band, vlock, tank)
    noise_job = pool.submit(timed, noise_sources, env, folder, band, vlock, tank)
    spurs = {label: (spur_at[label], *job.result()[0]) for label, job in spur_jobs.items()}
    (amplitudes, levels), ripple_cpu = ripple_job.result()
    measured, noise_cpu = noise_job.result()
    chains = [job.result()[1] for job in spur_jobs.values()] + [start_cpu + ripple_cpu, start_cpu + noise_cpu]

    kvco_high = kvco_range[1]
    figures = {"spur_band": spur_band, "spur_kvco_mhz_v": kvco_high / 1e6}
    for label, (level, offset, amplitude, peak, _, _) in spurs.items():
        figures.update({
            f"spur_{label}_vctrl_v": level,
            f"spur_{label}_offset_ps": offset * 1e12,
            f"spur_{label}_vctrl_fref_mv": amplitude * 1e3,
            f"spur_{label}_vctrl_ripple_mv": peak * 1e3,
            f"spur_{label}_dbc": spur.spur_dbc(kvco_high, amplitude, SPUR_FREF),
        })
    figures["spur_dbc"] = max(figures[f"spur_{label}_dbc"] for label in spurs)
    print_figures(figures)
    width = spurs["lock"][4]
    if width is None:
        raise BenchError("the lock level's offset search made no run at zero phase")

    # The worse of the two ends of the gain range, since the loop's transfer at 25 MHz depends on it. dj_ps
    # takes the regulator, oscillator, driver and the ref and fb paths; dj_all_ps, which the specification's
    # row reads, adds the ripple that the pump, detector and bias put on vctrl.
    vctrl = spurs["lock"][5]
    paths = (amplitudes["vco"], amplitudes["ref"], amplitudes["fb"], amplitudes["driver"])
    results = [noise.ripple_jitter(RIPPLE_HZ, *paths, kvco=kvco, fref=SPUR_FREF, **loop) for kvco in kvco_range]
    total, parts = max(results, key=lambda result: result[0])
    counted = [noise.ripple_jitter(RIPPLE_HZ, *paths, kvco=kvco, fref=SPUR_FREF, vctrl=vctrl, **loop)
               for kvco in kvco_range]
    total_all, parts_all = max(counted, key=lambda result: result[0])
    print_figures({
        "dj_vreg_ripple_mv": levels["vreg"] * 1e3,
        "dj_vregd_ripple_mv": levels["vregd"] * 1e3,
        "dj_vco_open_ps": 2 * abs(amplitudes["vco"]) * 1e12,
        "dj_supply_ps": parts["vco"] * 1e12,
        "dj_driver_ps": parts["driver"] * 1e12,
        "dj_ref_ps": parts["ref"] * 1e12,
        "dj_fb_ps": parts["fb"] * 1e12,
        "dj_fb_cml_open_ps": 2 * abs(amplitudes["cml"]) * 1e12,
        "dj_fb_cmos_open_ps": 2 * abs(amplitudes["cmos"]) * 1e12,
        "dj_ps": total * 1e12,
        "dj_vctrl_mv": abs(vctrl) * 1e3,
        "dj_vctrl_ps": parts_all["vctrl"] * 1e12,
        "dj_all_ps": total_all * 1e12,
    })

    rms, jitter, kvco, duty = random_jitter(folder, measured, float(env["temp"]), width, loop, kvco_range)
    print_figures({
        "rj_isf_max_rad_fc": float(np.max(np.abs(measured["sensitivity"]))) * 1e-15,
        "rj_pump_duty_pct": 100 * duty,
        "rj_kvco_mhz_v": kvco / 1e6,
        "rj_vco_ps": jitter["vco"] * 1e12,
        "rj_pump_ps": jitter["pump"] * 1e12,
        "rj_r_ps": jitter["r"] * 1e12,
        "rj_ps": rms * 1e12,
    })
    return max(chains)


def fit(pool, env, folder, target=DIVIDE * FREF_LOOP, prefix=""):
    """The blocks measured at the corner and the model fitted to them, with the figures that describe it.

    The band nearest vmid for target is the one held about its lock voltage. Every measurement runs on the
    pool, the seven bands in three sweeps, and cpu is the CPU seconds of the fit's longest chain. prefix goes
    before each printed figure's name.
    """
    import pfdcp
    vdd = float(env["vdd"])
    Path(folder).mkdir(parents=True, exist_ok=True)
    cells = cells_file(env["netlist"], folder, "model", ["sg13g2_inv_2"])

    # Sweeps, each point of the net charge table, pump and filter side by side
    sweeps = [pool.submit(timed, oscillator, env, folder, bands, f"bands{index}")
              for index, bands in enumerate((SWEPT_BANDS[:3], SWEPT_BANDS[3:5], SWEPT_BANDS[5:]))]
    charge_jobs = [pool.submit(timed, net_charge, env, folder / "charge", phase) for phase in pump_module.PHASES]
    pump_job = pool.submit(timed, pump, env, folder, cells)
    filter_job = pool.submit(timed, filter_values, env, folder, cells)
    curves = {}
    for job in sweeps:
        curves.update(job.result()[0])
    phases, charges, at = np.asarray(pump_module.PHASES), np.asarray([job.result()[0] for job in charge_jobs]), pfdcp.VOUT
    (levels, iup, idn), _ = pump_job.result()
    (r, c1, c2_cell, load), _ = filter_job.result()
    first = [job.result()[1] for job in [*sweeps, *charge_jobs, pump_job, filter_job]]
    kvco_low, kvco_high = model.kvco_window(list(curves.values()))
    icp = model.pump_current(levels, iup, idn)
    gain_lock = pump_module.lock_gain(phases, charges)
    c2 = c2_cell + max(load)

    # Tuning law, then the step band held about its lock voltage and the divider chain's delay there
    coefficients, miss = model.fit_tuning(curves)
    band = nearest_vmid(coefficients, target)
    vlock = model.lock_voltage(coefficients, band, target)
    held_job = pool.submit(timed, settled_oscillator, env, folder, coefficients, band, vlock)
    chain_job = pool.submit(timed, divider_delay, env, folder, band, vlock)
    (held_levels, held, correction), _ = held_job.result()
    chain, _ = chain_job.result()
    second = [job.result()[1] for job in (held_job, chain_job)]
    fitted = dict(coefficients=coefficients, correction=correction, band=band, vk=vlock)
    for _ in range(4):
        gain = (model_frequency(fitted, band, vlock + 1e-3) - model_frequency(fitted, band, vlock - 1e-3)) / 2e-3
        vlock = float(vlock + (target - model_frequency(fitted, band, vlock)) / gain)

    loop = model.loop_figures(gain_lock, kvco_low, kvco_high, r, c1, c2, FREF_START, DIVIDE, chain)
    print_figures({
        "fc_mhz": loop["fc"] / 1e6,
        "pm_deg": loop["pm"],
        "pm_low_kvco_deg": loop["pm_low"],
        "pm_high_kvco_deg": loop["pm_high"],
        "gain_lock_ua": gain_lock * 1e6,
        "gain_large_ua": pump_module.large_gain(phases, charges) * 1e6,
        "kick_fc": float(charges[list(phases).index(0.0)]) * 1e15,
        "chain_delay_ps": chain * 1e12,
        "kvco_min_mhz_v": kvco_low / 1e6,
        "kvco_max_mhz_v": kvco_high / 1e6,
        "icp_ua": icp * 1e6,
        "r_kohm": r / 1e3,
        "c1_pf": c1 * 1e12,
        "c2_pf": c2 * 1e12,
        "c2_cell_pf": c2_cell * 1e12,
        "vctrl_load_min_ff": min(load) * 1e15,
        "vctrl_load_max_ff": max(load) * 1e15,
        "tuning_fit_miss_pct": 100 * miss,
        "settled_band": band,
        "settled_k0_pct": 100 * correction[0],
        "settled_k1_pct_v": 100 * correction[1],
    }, prefix)
    for level, frequency in zip(held_levels, held):
        print_figures({f"held_{round(level * 1000)}mv_ghz": frequency / 1e9}, prefix)

    parameters = {"cells": cells,
                  "pump": model.net_charge_parameters(phases, charges, levels, iup, idn, vdd, at),
                  "filter": filter_parameters(c1_area(env["netlist"]), c1, max(load))}
    return dict(fitted, curves=curves, kvco=(kvco_low, kvco_high), levels=levels, iup=iup, idn=idn, icp=icp,
                phases=phases, charges=charges, gain_lock=gain_lock, r=r, c1=c1, c2=c2, load=load, chain=chain,
                vlock=vlock, drift_band=nearest_vmid(coefficients, DIVIDE * FREF_START), parameters=parameters,
                held=(held_levels, held), cpu=max(first) + max(second), runs_cpu=sum(first) + sum(second))


def builds(parts, folder):
    """The model oscillator's OSDI and the logic's library, for the step and drift parts."""
    if not parts & {"step", "drift"}:
        return None, None
    return osdi(folder), cosim_library(folder)


def main():
    set_priority(3)   # the model's parts go side by side, after the loop's chain
    env = environment()
    folder = Path(env["dir"])
    parts = selected_parts()

    # The fit's runs and the models' builds, then the model's runs and the spur, ripple and noise runs, every
    # chain side by side
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        built = pool.submit(builds, parts, folder)
        fitted = fit(pool, env, folder)
        compiled, library = built.result()
        chains, finish = [], None
        if parts & {"step", "drift"}:
            finish = model_runs(pool, env, folder, parts, fitted, compiled, library)
        if "noise" in parts:
            spur_vlock = model.lock_voltage(fitted["coefficients"], fitted["drift_band"], DIVIDE * FREF_START)
            chains.append(noise_figures(pool, env, folder, fitted["drift_band"], spur_vlock, fitted["band"],
                                        fitted["vlock"], min(fitted["load"]),
                                        dict(icp=fitted["gain_lock"], r=fitted["r"], c1=fitted["c1"],
                                             c2=fitted["c2"]), fitted["kvco"]))
        if finish:
            chains.append(finish())

    print_run_cpu()
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"critical_cpu_s = {fitted['cpu'] + max(chains, default=0.0):.1f}")
    print(f"cpu_s = {sum(use.ru_utime + use.ru_stime for use in usage):.1f}")


def print_run_cpu():
    """CPU seconds of each ngspice run, named by its folder and deck."""
    for name, seconds in sorted(RUN_CPU.items()):
        label = re.sub(r"\W", "_", name).strip("_")
        print(f"run_cpu_{label}_s = {seconds:.1f}")


def print_figures(figures, prefix=""):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is not a number")
        name = prefix + name
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError, OSError, measure.NotSettled) as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
