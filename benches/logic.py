#!/usr/bin/env python3
import math
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from jabfwd import logic, measure  # noqa: E402
from jabfwd.bench import BenchError, run, workers  # noqa: E402
from model import cosim_library, osdi  # noqa: E402

# STATED LOOP
# The logic is judged once, so the loop around it is the model with stated values rather than one corner's
# fit: the model's detector, dividers and 200 uA pump, this tuning law, and the plan's filter as plain R and C
# with a behavioural preset switch. The kit's lf cell in its place doubled the bench's CPU time.
CENTRE = 7.84e9          # band 8 at vmid
BAND_STEP = 0.007
KVCO = 300e6             # the least gain the oscillator may have, where a band step is widest
TRACKING = (0.22, 0.88)
CALIBRATION = (0.39, 0.65)
INWARD = 0.010           # every threshold moved into its window
HYSTERESIS = 0.010
SEARCH_SLACK = 1e-3      # beyond one count, for the integration error and the last edge
FILTER = {"r": 14e3, "c1": 7.2e-12, "c2": 0.8e-12}
PRESET_ON = 2e-3         # S, the switch's conductance
# The pump's start and kick from its bench's enable run (cp notes, every corner and crossing): the en edge
# puts at most 0.008 fC on out, the first pulses carry the steady charge, and the largest steady charge is
# -2.58 fC a cycle (fast).
START_CHARGE = 0.008e-15
KICK_CHARGE = -2.58e-15
REGULATOR_TAU = 150e-9   # vreg after ldo_en
TANK_START = 20e-9       # the tank's swing after vco_en, once vreg is up

RELEASE = 200e-9
LOCK_LIMIT = 25e-6
# A calibration case ends 3 us after the latest lock seen (18.3 us), so a lock after about 20.5 us, though
# inside the limit, shows as none.
CALIBRATED_END = 21.5e-6
STEP = 60e-12            # trap slows fbosc by (w h)^2 / 12, 0.07 % at this bound
GRID = 5e-9
READS = (("band", 1), ("status", 2), ("state", 7))
COUNT_READS = (("count_low", 3), ("count_high", 4))
READ_SPACING = 300e-9

DRIFT = -0.0135          # oscillator change over the ramp, vctrl from 0.55 to 0.90 V
DRIFT_START, DRIFT_END = 18e-6, 21e-6
JUMP = -0.05
JUMP_AT = 18.5e-6
# Loss is declared on the second out-of-window lock window, and a tracker step between them holds the rules off
# for two windows: the window of the jump, two judged, two held off, and one for the drain and the settle.
LOSS_WINDOWS = 6
LOCK_WINDOW_CLK = 2 + 32 + 8      # settle, window, longest drain
SLOW = 0.92              # the cal_fail case's oscillator against the stated law
BUSY = (16e-6, 46e-6)    # link busy for 30 us around the drift ramp
OUTAGE = 1e-6
REACT = 0.5e-6           # 16 fb4 cycles, the synchroniser and the bridges, with margin
REVERSE_KVCO = 200e-6 * 1e12   # 200 MHz/V: a band step of 0.27 V, wider than the window
COMPARE_BELOW = 0.3      # band steps from band 8 at vmid up to the target, as the search sees it
COMPARE_STOP = 17.5e-6   # mid-window of the compare's count of band 7 (the pump fell at 15.98 us)
CLEAR = 0x02             # status write that clears the sticky loss bit
# The loss case's deck declares the loss at the clk edge of 21.700 us. The clear's request toggles 1.5 clk
# before it, so its synchroniser presents the write in the cycle of the loss event.
CLEAR_AT = 21.675e-6
CLEAR_END = 24e-6        # the band read at 23.1 us comes before the tracker's step at 23.66 us
SWAPPED = tuple(range(7)) + (8, 7) + tuple(range(9, 16))


def cases(law):
    """Every case as (name, kind, fref, start phase, settings)."""
    listed = []

    # DR2: one band step above band 8 at vmid, in 5 MHz steps
    base = logic.frequency(law, 8, logic.VMID)
    for offset in range(0, 55, 5):
        listed.append((f"dr2_{offset:02d}mhz", "calibrate", (base + offset * 1e6) / 32, 0.0, {}))

    # DR3: 0.1 % either side of the search boundaries at bands 6 and 10, one side at each start phase
    for band in (6, 10):
        edge = logic.frequency(law, band, logic.VMID)
        for sign, phase in ((-1, 0.0), (1, math.pi)):
            listed.append((f"dr3_b{band}{'+' if sign > 0 else '-'}_p{int(phase > 0)}", "calibrate",
                           edge * (1 + sign * 1e-3) / 32, phase, {}))

    # Calibration can't succeed: the oscillator runs 8 % slow, so no band reaches 8.0 GHz
    listed.append(("cal_fail_slow", "cal_fail", 250e6, 0.0, {"scale": SLOW, "end": 16e-6}))

    # Drift after lock, link idle and busy, then a jump beyond the pump's reach. The target puts band 8's
    # lock voltage at 0.55 V, so lock comes without a check step and well before the ramp.
    settled = logic.frequency(law, 8, 0.55)
    drift = {"ramp": (DRIFT_START, DRIFT_END, DRIFT), "end": 25.5e-6}
    listed.append(("drift_idle", "drift_idle", settled / 32, 0.0, dict(drift, idle=True)))
    listed.append(("drift_busy", "drift_busy", settled / 32, 0.0, dict(drift, idle=False)))
    listed.append(("loss_jump", "loss", settled / 32, 0.0,
                   {"ramp": (JUMP_AT, JUMP_AT + 10e-9, JUMP), "end": 23.5e-6, "idle": True}))

    # A loss in track while the link is busy for 30 us: the pump stays on, and one step follows once it is idle
    busy_reads = [("state_busy", 7, BUSY[1] - 3e-6), ("status_busy", 2, BUSY[1] - 2.7e-6)]
    listed.append(("busy_30us", "busy", settled / 32, 0.0,
                   dict(drift, idle=BUSY, end=BUSY[1] + 5e-6, extra_reads=busy_reads)))

    # The reference stops for 1 us in track, and in the second search window
    listed.append(("reference_track", "reference_track", settled / 32, 0.0,
                   {"outage": 19e-6, "end": 25e-6}))
    below = logic.frequency(law, 6, logic.VMID) + 10e6
    listed.append(("reference_search", "reference_search", below / 32, 0.0,
                   {"outage": 5.5e-6, "end": 24.5e-6}))

    # Time-outs: a tank that never starts (no fb edge, so a count of 0), an oscillator that stops inside a
    # search window, in track and in a compare's count after a reversal (the drain), a target that runs off four
    # check steps, and the first lock's window limit
    listed.append(("dead_oscillator", "cal_fail", 250e6, 0.0, {"dead": True, "end": 6.5e-6, "flag_by": 5.5e-6}))
    listed.append(("stop_in_search", "cal_fail", below / 32, 0.0,
                   {"stop": 5.5e-6, "end": 9e-6, "count": True, "extra_reads": "count"}))
    listed.append(("stop_in_track", "stop_track", settled / 32, 0.0,
                   {"stop": 19.3e-6, "end": 22e-6, "extra_reads": "count"}))
    slow_law = logic.make_law(CENTRE, BAND_STEP, REVERSE_KVCO)
    compare, rise = compare_target(slow_law)
    listed.append(("stop_in_compare", "cal_fail", compare / 32, 0.0,
                   {"law": slow_law, "shift": ("en", rise),
                    "stop": COMPARE_STOP, "end": 21e-6, "count": True, "extra_reads": "count",
                    "compare_stop": COMPARE_STOP}))
    listed.append(("check_steps", "cal_fail", settled / 32, 0.0,
                   {"shift": ("en", -0.045), "end": 23.5e-6, "steps": [1, 1, 1, 1]}))
    listed.append(("lock_limit", "cal_fail", settled / 32, 0.0,
                   {"shift": ("winsel", DRIFT), "idle": False, "end": 36e-6}))

    # Reversals: at 200 MHz/V a target between two bands' windows has no band inside, and with bands 7 and 8
    # out of order the check must find band 7 beyond the reversal
    between = straddle(slow_law)
    listed.append(("reverse_no_band", "cal_fail", between / 32, 0.0,
                   {"law": slow_law, "reversal": True, "end": 19.5e-6}))
    swapped = logic.make_law(CENTRE, BAND_STEP, KVCO, order=SWAPPED)
    listed.append(("bands_swapped", "calibrate", logic.frequency(swapped, 7, logic.VMID) / 32, 0.0,
                   {"law": swapped, "exact": True, "end": 23.5e-6}))

    # A loss in track in the cycle of a host's clear of the sticky loss bit, and a clear later on, which must
    # clear it
    clearing = [("clear", 2, CLEAR_AT, CLEAR), ("status_after", 2, CLEAR_AT + READ_SPACING),
                ("clear_late", 2, CLEAR_END - 4 * READ_SPACING, CLEAR)]
    listed.append(("loss_clear", "loss_clear", settled / 32, 0.0,
                   {"ramp": (JUMP_AT, JUMP_AT + 10e-9, JUMP), "end": CLEAR_END, "idle": True,
                    "extra_reads": clearing}))
    return listed


def selected(plan):
    """The cases named in LOGIC_BENCH_CASES (comma-separated) for a run while designing, or every case."""
    names = [name.strip() for name in os.environ.get("LOGIC_BENCH_CASES", "").split(",") if name.strip()]
    if not names:
        return plan
    unknown = sorted(set(names) - {case[0] for case in plan})
    if unknown:
        raise BenchError(f"LOGIC_BENCH_CASES names no case {', '.join(unknown)}")
    return [case for case in plan if case[0] in names]


def compare_target(law):
    """A reference target and a rise of the oscillator once cp_en is up, for which the search ends on band 8
    and the check then finds band 8 below the calibration window and band 7 above it.

    Before the rise the search sees band 8 at vmid COMPARE_BELOW band steps below the target, so its count
    stays at most 2W and band 9's exceeds it. A search ending on band 8 never counts band 7, so the reversal
    counts band 7 with the pump off.
    """
    beyond = straddle(law, 7)
    slow = (2 * math.pi * beyond / 32 * STEP) ** 2 / 12
    target = logic.frequency(law, 8, logic.VMID) * (1 - slow) / (1 - COMPARE_BELOW * BAND_STEP)
    return target, target / beyond - 1


def straddle(law, band=8):
    """A target for which `band` lies as far above the calibration window's upper threshold as the band above
    it lies below its lower one.

    The trapezoidal rule runs fbosc slow by (w h)^2 / 12 at the step bound, which at 200 MHz/V puts the loop
    about 27 mV above the law's lock voltage, so the target is taken on the slowed oscillator.
    """
    low, high = thresholds(CALIBRATION)
    best = None
    for step in range(601):
        upper = high + 1e-4 * step
        target = logic.frequency(law, band, upper)
        slow = (2 * math.pi * target / 32 * STEP) ** 2 / 12
        balance = abs((upper - high) - (low - logic.lock_voltage(law, band + 1, target)))
        if best is None or balance < best[0]:
            best = (balance, target * (1 - slow))
    return best[1]


# DECK

def thresholds(window):
    low, high = window
    return low + INWARD, high - INWARD


def source_pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def read_plan(settings, end):
    """(name, register, time, write data or None) of every register access of a run: its own accesses, then
    the closing reads."""
    extra = settings.get("extra_reads", [])
    closing = list(READS) + (list(COUNT_READS) if extra == "count" else [])
    plan = [] if extra == "count" else [tuple(access) + (None,) * (4 - len(access)) for access in extra]
    plan += [(name, register, end - (len(closing) - index) * READ_SPACING, None)
             for index, (name, register) in enumerate(closing)]
    return plan


# the cfg bus in the cosimulation top's order
BUS = [f"wdata{bit}" for bit in range(7, -1, -1)] + [f"addr{bit}" for bit in range(3, -1, -1)] + ["we"]


def read_sources(plan):
    """cfg_req toggles and the bus of every access of a run, as source lines, and the bus nets driven. The
    address is always driven, cfg_we and a bit of cfg_wdata only where some access sets them."""
    request = [(0.0, 0.0)]
    levels = {net: [(0.0, 0.0)] for net in BUS}
    level = 0.0
    for _, register, when, data in plan:
        bits = {f"addr{bit}": register >> bit & 1 for bit in range(4)}
        bits["we"] = int(data is not None)
        bits.update({f"wdata{bit}": (data or 0) >> bit & 1 for bit in range(8)})
        for net, bit in bits.items():
            levels[net] += [(when - 100e-9, levels[net][-1][1]), (when - 100e-9 + 50e-12, 1.2 * bit)]
        level = 1.2 - level
        request += [(when, 1.2 - level), (when + 50e-12, level)]
    driven = sorted(net for net in BUS if net.startswith("addr") or any(value for _, value in levels[net]))
    lines = [f"Vreq req 0 {source_pwl(request)}"]
    lines += [f"V{net} {net} 0 {source_pwl(levels[net])}" for net in driven]
    return "\n".join(lines), driven


def case_end(settings):
    return settings.get("end", CALIBRATED_END)


def outage(fref, settings):
    """Stop and return of the reference, each a quarter period into a low half, or None."""
    if "outage" not in settings:
        return None
    period = 1 / fref
    stop = (math.floor(settings["outage"] / period) + 0.25) * period
    return stop, stop + round(OUTAGE / period) * period


def band_nodes(law):
    """The band bits fbosc sees: the logic's, or the two codes of a swapped pair traded."""
    if law.order == logic.IDENTITY:
        return "b0 b1 b2 b3", ""
    swapped = [band for band in range(logic.BANDS) if law.order[band] != band]
    if len(swapped) != 2 or law.order[swapped[0]] != swapped[1]:
        raise BenchError("the deck trades one pair of band codes only")
    first, second = swapped
    terms = []
    for name, code in (("isfirst", first), ("issecond", second)):
        factors = [f"v(b{bit})" if code >> bit & 1 else f"(1 - v(b{bit}))" for bit in range(4)]
        terms.append(f"B{name} {name} 0 V = {' * '.join(factors)}")
    for bit in range(4):
        change = (second >> bit & 1) - (first >> bit & 1)
        terms.append(f"Bsb{bit} sb{bit} 0 V = v(b{bit}) + {change} * (v(isfirst) - v(issecond))")
    return "sb0 sb1 sb2 sb3", "\n".join(terms)


def deck(name, kind, fref, phase, settings, law, library, compiled):
    period = 1 / fref
    end = case_end(settings)
    scale = settings.get("scale", 1.0)
    law = settings.get("law", law)
    track_low, track_high = thresholds(TRACKING)
    cal_low, cal_high = thresholds(CALIBRATION)

    # A change of the oscillator is written as a temperature that fbosc turns into tc1 x (T - 27): a ramp at
    # stated times, or a step once a logic output has moved (latched, and only after the first microsecond)
    ramp = settings.get("ramp")
    shift = settings.get("shift")
    latch = ""
    if ramp:
        start, stop, change = ramp
        temperature = f"Vtemp temp 0 {source_pwl([(0.0, 27.0), (start, 27.0), (stop, 28.0)])}"
        tc1 = change
    elif shift:
        trigger, tc1 = shift
        level = {"en": "v(en)", "winsel": "(1 - v(winsel))"}[trigger]
        temperature = "Btemp temp 0 V = 27 + v(latch)"
        latch = (f"Blatch 0 latch I = 1e-5 * u({level} - 0.5) * u(1 - v(latch)) * u(time - 1e-6)\n"
                 f"Clatch latch 0 1p\nRlatch latch 0 1e12")
    else:
        temperature, tc1 = "Vtemp temp 0 27", 0.0
    idle = settings.get("idle", True)
    if idle is True:
        idle_source = "1.2"
    elif idle is False:
        idle_source = "0"
    elif isinstance(idle, tuple):
        busy_from, busy_to = idle
        idle_source = source_pwl([(0.0, 1.2), (busy_from, 1.2), (busy_from + 50e-12, 0.0), (busy_to, 0.0),
                                  (busy_to + 50e-12, 1.2)])
    else:
        idle_source = source_pwl([(0.0, 1.2), (ramp[0] - 1e-6, 1.2), (ramp[0] - 1e-6 + 50e-12, 0.0)])

    # Reference, with its outage
    pulse = f"PULSE(0 1.2 {period / 2:.6e} 20p 20p {period / 2 - 20e-12:.6e} {period:.6e})"
    stopped = outage(fref, settings)
    if stopped:
        gate = source_pwl([(0.0, 1.0), (stopped[0], 1.0), (stopped[0] + 1e-12, 0.0), (stopped[1], 0.0),
                           (stopped[1] + 1e-12, 1.0)])
        reference = f"Vrefraw refraw 0 {pulse}\nVrefgate refgate 0 {gate}\nBref ref 0 V = v(refraw) * v(refgate)"
    else:
        reference = f"Vref ref 0 {pulse}"

    # The oscillator runs while it is enabled, vreg is up and it has not been stopped
    if settings.get("dead"):
        alive = "0"
    elif "stop" in settings:
        alive = source_pwl([(0.0, 1.0), (settings["stop"], 1.0), (settings["stop"] + 1e-9, 0.0)])
    else:
        alive = "1"
    bands, band_map = band_nodes(law)
    kick = -KICK_CHARGE * fref

    requests, driven = read_sources(read_plan(settings, end))
    inputs = " ".join([f"{net}d" if net in driven else "low" for net in BUS]
                      + ["reqd", "lod", "hid", "idled", "fb4d", "rstd", "clkd"])
    outputs = " ".join(["flagd", "lockd", "bd3", "bd2", "bd1", "bd0", "winseld", "presetd", "cpend", "vcoend",
                        "ldoend"] + [f"rdd{bit}" for bit in range(7, -1, -1)] + ["ackd"])
    saved = "v(lock) v(flag) v(en) v(preset) v(vctrl) v(ack) " + " ".join(
        [f"v(b{bit})" for bit in range(4)] + [f"v(rd{bit})" for bit in range(8)])
    return f"""jabfwd logic bench: {name}
.include {ROOT / 'model/jabfwd_model.spice'}
.model fbosc fbosc {law.parameters(scale)} tref=27 tc1={tc1:.6e} n=32
.model logic d_cosim(simulation="{library}")
.model tolow adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
.model level dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=50e-12 t_fall=50e-12)
.model supplylevel dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=50e-12 t_fall=50e-12)
.model lowtie d_pulldown(load=1e-15)

* REFERENCE, RESET AND HOST
{reference}
Vrst rst 0 PWL(0 0 {RELEASE:.4e} 0 {RELEASE + 50e-12:.4e} 1.2)
{temperature}
{latch}
Vidle idle 0 {idle_source}
{requests}

* LOGIC
xclk ref clk rst div4model
xfb4 fb fb4 rst div4model
alow low lowtie
ain [clk fb4 rst idle req {' '.join(driven)}] [clkd fb4d rstd idled reqd {' '.join(net + 'd' for net in driven)}] tolow
alogic [{inputs}] [{outputs}] logic
aout [bd0 bd1 bd2 bd3 cpend winseld lockd flagd ackd vcoend ldoend] [b0 b1 b2 b3 en winsel lock flag ack vcoen ldoen] level
ardata [{' '.join(f'rdd{bit}' for bit in range(8))}] [{' '.join(f'rd{bit}' for bit in range(8))}] level
apreset [presetd] [presetdrive] supplylevel
* the switch gate is driven through a resistance, as from a kit inverter
Rpreset presetdrive preset 2k

* WINDOW COMPARATORS
* Thresholds {1e3 * INWARD:.0f} mV inside each window, and {1e3 * HYSTERESIS:.0f} mV of hysteresis through
* the delayed output (10 ps), so that an output once high holds until vctrl is back by the hysteresis.
Bhi hia 0 V = 0.6 * (1 + tanh((v(vctrl) - {track_high:.4f} - v(winsel) * {cal_high - track_high:.4f} + {HYSTERESIS} * v(hidelay) / 1.2) / 1m))
Rhi hia hidelay 1k
Chi hidelay 0 10f
Blo loa 0 V = 0.6 * (1 - tanh((v(vctrl) - {track_low:.4f} - v(winsel) * {cal_low - track_low:.4f} - {HYSTERESIS} * v(lodelay) / 1.2) / 1m))
Rlo loa lodelay 1k
Clo lodelay 0 10f
awin [hia loa] [hid lod] tolow

* REGULATOR AND OSCILLATOR ENABLES
* vreg follows ldo_en ({1e9 * REGULATOR_TAU:.0f} ns), and the tank's swing builds over {1e9 * TANK_START:.0f} ns once vco_en is
* high with vreg up; fb carries edges only while it swings.
Rreg ldoen vreg {REGULATOR_TAU / 100e-12:.4g}
Creg vreg 0 100p
Valive alive 0 {alive}
Bswing swingaim 0 V = v(vcoen) * v(alive) * 0.5 * (1 + tanh((v(vreg) - 0.9) / 0.02))
Rswing swingaim swing {TANK_START / 10e-12:.4g}
Cswing swing 0 10p
Bfb fb 0 V = v(fbraw) * 0.5 * (1 + tanh((v(swing) - 0.5) / 0.05))

* LOOP
{band_map}
Nosc vctrl {bands} temp fbraw x y fbosc
xpfd ref fb up dn pfdmodel
xcp up dn vctrl en pumpmodel
* the pump's start charge at the en edge and its steady kick
Cstart en vctrl {START_CHARGE:.3e}
Bkick vctrl 0 I = {kick:.4e} * v(en)
R1 vctrl vc1 {FILTER['r']:.4g}
C1 vc1 0 {FILTER['c1']:.4g}
C2 vctrl 0 {FILTER['c2']:.4g}
Bpreset vctrl vmid I = (v(vctrl) - v(vmid)) * {PRESET_ON:g} * 0.5 * (1 + tanh((v(preset) - 0.6) / 50m))
* vmid as a source of 100 Ohm; an ideal source stalls the time step when the switch closes
Vmid vmidsource 0 {logic.VMID}
Rmid vmidsource vmid 100

.ic v(x)={math.cos(phase):.6f} v(y)={math.sin(phase):.6f} v(vctrl)={logic.VMID} v(vc1)={logic.VMID}
.save {saved}
.tran {GRID:.3e} {end:.6e} 0 {STEP:.3e}
.control
pre_osdi {compiled}
set num_threads=1
set wr_singlescale
set wr_vecnames
run
linearize {saved}
wrdata {name}.txt {saved}
.endc
.end
"""


def expectations(kind, fref, law, settings):
    law = settings.get("law", law)
    end = case_end(settings)
    expect = {"release": RELEASE, "lock_limit": LOCK_LIMIT, "calibration": CALIBRATION,
              "reads": [name for name, *_ in read_plan(settings, end)]}
    target = 32 * fref
    if kind != "cal_fail":
        expect["ideal"] = logic.ideal_band(law, target)
        # One count is 1/(2W) of the search window, so the search must end on a band whose frequency at vmid
        # lies from one count above the target down to a band step and one count below it.
        count = 1 / (2 * 128)
        expect["search"] = [band for band in range(logic.BANDS)
                            if -(BAND_STEP + count + SEARCH_SLACK)
                            <= logic.frequency(law, band, logic.VMID) / target - 1 <= count + SEARCH_SLACK]
    if settings.get("exact"):
        expect["band_tolerance"] = 0
    if "ramp" in settings:
        expect["event"] = settings["ramp"][0]
    if kind in ("drift_idle", "busy"):
        expect["band"] = expect["ideal"]
        expect["direction"] = 1 if settings["ramp"][2] < 0 else -1
    if kind == "busy":
        expect["busy"] = settings["idle"]
        expect["step_limit"] = 4 * LOCK_WINDOW_CLK * 4 / fref
    if kind in ("loss", "loss_clear"):
        expect["loss_limit"] = LOSS_WINDOWS * LOCK_WINDOW_CLK * 4 / fref
    if kind == "loss_clear" or "compare_stop" in settings:
        expect["clk"] = 4 / fref
    stopped = outage(fref, settings)
    if stopped:
        expect["outage"] = stopped
        expect["react"] = REACT
    if kind == "reference_track":
        expect["event"] = stopped[0]
        expect["held"] = 0.010
        expect["relock_limit"] = 5e-6
    if kind == "reference_search":
        # The search starts again from band 8 after vctrl's return to vmid (32 clk), and is judged from there
        expect["lock_from"] = stopped[1]
        expect["restart_at"] = stopped[1] + 0.9e-6
    if kind == "stop_track":
        expect["stop"] = settings["stop"]
    for key in ("steps", "reversal", "count", "flag_by", "compare_stop"):
        if key in settings:
            expect[key] = settings[key]
    return expect


# MAIN

def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR not set; run through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])

    law = logic.make_law(CENTRE, BAND_STEP, KVCO)
    library = cosim_library(folder)
    compiled = osdi(folder)
    print(f"stated loop: band 8 at {CENTRE / 1e9:.3f} GHz at vmid, band step {100 * BAND_STEP:.2f} %, "
          f"{KVCO / 1e6:.0f} MHz/V, thresholds {1e3 * INWARD:.0f} mV inward, {1e3 * HYSTERESIS:.0f} mV hysteresis",
          flush=True)

    # Cases run side by side, longest first, and are read in order
    plan = selected(list(cases(law)))
    started = time.monotonic()
    longest = sorted(plan, key=lambda case: -case_end(case[4]))
    side_by_side = workers("LOGIC_BENCH_JOBS", default=8)   # cases asked for at once; the run slots decide how many go
    with ThreadPoolExecutor(max_workers=side_by_side) as pool:
        list(pool.map(lambda case: run(folder, case[0], deck(*case, law, library, compiled)), longest))
    wall = time.monotonic() - started

    failures = 0
    count = 0
    cal_fail_caught = 0
    latest = 0.0
    for name, kind, fref, phase, settings in plan:
        try:
            result = logic.read_run(measure.read_wrdata(folder / f"{name}.txt"))
            expect = expectations(kind, fref, law, settings)
            misses = logic.check(kind, result, expect)
        except (ValueError, KeyError) as problem:
            raise BenchError(f"{name}: unreadable run: {problem}")
        count += 1
        lock_at = logic.first_rise(result.t, result.lock, RELEASE)
        if lock_at is not None:
            latest = max(latest, lock_at - RELEASE)
        summary = (f"case {name} ({kind}, fref {fref / 1e6:.3f} MHz): band {int(result.band[-1])}"
                   f"{', ideal ' + str(expect['ideal']) if 'ideal' in expect else ''}, "
                   f"lock {'at %.2f us' % (1e6 * (lock_at - RELEASE)) if lock_at else 'none'}")
        if misses:
            failures += len(misses)
            print(f"{summary}: MISS {'; '.join(misses)}", flush=True)
        else:
            print(f"{summary}: pass", flush=True)
            if name == "cal_fail_slow":
                cal_fail_caught = 1

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"lock_us_max = {1e6 * latest:.3f}")
    print(f"cases = {count}")
    print(f"cal_fail_caught = {cal_fail_caught}")
    print(f"failures = {failures}")
    print(f"cpu_s = {sum(use.ru_utime + use.ru_stime for use in usage):.1f}")
    print(f"wall_s = {wall:.1f}")
    print(f"side_by_side = {side_by_side}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as problem:
        print(f"logic bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
