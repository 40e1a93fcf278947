import math
from dataclasses import dataclass

import numpy as np

from jabfwd import measure

F_SCALE = 8e9
V_CENTRE, V_SCALE = 0.55, 0.35     # fbosc's normalised control voltage
V_LOW, V_HIGH = 0.18, 0.92         # fbosc holds its law flat outside
VMID = 0.52
BANDS = 16
LEVEL = 0.5                        # logic outputs are written 0 to 1

CALIBRATION = (0.39, 0.65)
IDENTITY = tuple(range(BANDS))

STATE_LOCKING = 7
STATE_TRACK = 8
STATE_FAIL = 9
STATUS_LOCK, STATUS_LOSS, STATUS_CAL_FAIL, STATUS_DRIFT = 0x01, 0x02, 0x04, 0x08

# clk cycles of a compare's count: vctrl's return to vmid, the search window, and the drain limit
COMPARE_SETTLE, COMPARE_WINDOW, DRAIN_LIMIT = 32, 128, 16


# TUNING LAW

@dataclass(frozen=True)
class Law:
    """fbosc's tank law (F_SCALE / f)^2 = a0 + a1 v + sum c_k bit_k, with no cross terms.

    order[B] is the code whose capacitance band B switches in, so a table out of order is written
    as a permutation of the codes.
    """
    a0: float
    a1: float
    c: tuple
    order: tuple = IDENTITY

    def parameters(self, scale=1.0):
        """fbosc's parameters, with every frequency multiplied by scale."""
        bits = " ".join(f"c{k}={value:.9e}" for k, value in enumerate(self.c))
        return f"fscale={F_SCALE * scale:.6e} a0={self.a0:.9e} a1={self.a1:.9e} {bits}"


def make_law(centre, step, kvco, band=8, vmid=VMID, order=IDENTITY):
    """A law whose band `band` runs at `centre` at vmid, with a fractional band step `step` and slope `kvco` there."""
    if not (centre > 0 and 0 < step < 0.05 and kvco > 0):
        raise ValueError("the law needs a positive frequency, band step and gain")
    if sorted(order) != list(IDENTITY):
        raise ValueError("the band order must be a permutation of 0 to 15")
    inverse = (F_SCALE / centre) ** 2
    per_band = -2 * step * inverse
    a1 = -2 * V_SCALE * kvco * inverse / centre
    a0 = inverse - a1 * (vmid - V_CENTRE) / V_SCALE - per_band * band
    return Law(a0, a1, tuple(per_band * 2 ** k for k in range(4)), tuple(order))


def _band_term(law, band):
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} is outside 0 to 15")
    code = law.order[band]
    return sum(law.c[k] for k in range(4) if code >> k & 1)


def frequency(law, band, vctrl):
    v = (min(max(vctrl, V_LOW), V_HIGH) - V_CENTRE) / V_SCALE
    inverse = law.a0 + law.a1 * v + _band_term(law, band)
    return F_SCALE / math.sqrt(max(inverse, 0.25))


def lock_voltage(law, band, target):
    """vctrl at which `band` runs at `target`; ValueError if the band can't reach it."""
    inverse = (F_SCALE / target) ** 2
    v = (inverse - law.a0 - _band_term(law, band)) / law.a1
    vctrl = V_CENTRE + V_SCALE * v
    if not V_LOW <= vctrl <= V_HIGH:
        raise ValueError(f"band {band} does not reach {target / 1e9:.4f} GHz")
    return vctrl


def ideal_band(law, target, vmid=VMID):
    """The band whose lock voltage for `target` lies nearest vmid."""
    choices = []
    for band in range(BANDS):
        try:
            choices.append((abs(lock_voltage(law, band, target) - vmid), band))
        except ValueError:
            continue
    if not choices:
        raise ValueError(f"no band reaches {target / 1e9:.4f} GHz")
    return min(choices)[1]


# READING A RUN

@dataclass
class Run:
    t: np.ndarray
    lock: np.ndarray
    flag: np.ndarray
    band: np.ndarray
    cp_en: np.ndarray
    preset: np.ndarray
    vctrl: np.ndarray
    ack: np.ndarray
    rdata: np.ndarray


def read_run(table):
    """A Run from a wrdata table (name to array) on a uniform grid."""
    names = ["time", "v(lock)", "v(flag)", "v(en)", "v(preset)", "v(vctrl)", "v(ack)"]
    names += [f"v(b{bit})" for bit in range(4)] + [f"v(rd{bit})" for bit in range(8)]
    table = {key.lower(): value for key, value in table.items()}
    missing = [name for name in names if name not in table]
    if missing:
        raise ValueError(f"the run has no {', '.join(missing)}")
    t = np.asarray(table["time"], dtype=float)
    if t.size < 10 or np.any(np.diff(t) <= 0):
        raise ValueError("the run's time is too short or not increasing")
    high = {name: np.asarray(table[name], dtype=float) > LEVEL for name in names[1:] if name != "v(vctrl)"}
    band = sum(high[f"v(b{bit})"].astype(int) << bit for bit in range(4))
    rdata = sum(high[f"v(rd{bit})"].astype(int) << bit for bit in range(8))
    return Run(t, high["v(lock)"], high["v(flag)"], band, high["v(en)"], np.asarray(table["v(preset)"]) > 0.6,
               np.asarray(table["v(vctrl)"], dtype=float), high["v(ack)"], rdata)


def first_rise(t, high, after=0.0):
    """Time of the first rise of `high` after `after`, or None."""
    rises = np.nonzero(~high[:-1] & high[1:])[0] + 1
    rises = rises[t[rises] > after]
    return float(t[rises[0]]) if rises.size else None


def band_changes(t, band, after=0.0, hold=3):
    """(time, band) of every change after `after` to a code held for at least `hold` samples.

    The four bits reach the bench through separate bridges, so a sample inside their edges can show a
    code that the logic never drove; a code must be held to count.
    """
    changes = []
    current = None
    start = int(np.searchsorted(t, after))
    index = start
    while index < band.size:
        end = index
        while end < band.size and band[end] == band[index]:
            end += 1
        if end - index >= hold or end == band.size:
            if current is not None and band[index] != current:
                changes.append((float(t[index]), int(band[index])))
            current = int(band[index])
        index = end
    return changes


def register_reads(t, ack, rdata, delay=20e-9):
    """(index, value) of the read data `delay` after each toggle of cfg_ack, in order."""
    toggles = np.nonzero(ack[1:] != ack[:-1])[0] + 1
    reads = []
    for index in toggles:
        sample = int(np.searchsorted(t, t[index] + delay))
        if sample >= t.size:
            raise ValueError("a read came too close to the end of the run")
        reads.append((int(index), int(rdata[sample])))
    return reads


# CHECKS

def vctrl_at(run, when, span=100e-9):
    """Mean vctrl over `span` before `when`."""
    mask = (run.t >= when - span) & (run.t <= when)
    if not mask.any():
        raise ValueError(f"no vctrl sample before {when:.4e} s")
    return float(run.vctrl[mask].mean())


def _level_at(run, signal, when):
    return bool(signal[min(int(np.searchsorted(run.t, when)), run.t.size - 1)])


def _held(run, signal, start, stop):
    """True when `signal` is high on every sample from start to stop."""
    mask = (run.t >= start) & (run.t <= stop)
    return bool(mask.any() and signal[mask].all())


def _never(run, signal, start, stop):
    mask = (run.t >= start) & (run.t <= stop)
    return bool(mask.any() and not signal[mask].any())


def first_fall(t, high, after=0.0):
    """Time of the first fall of `high` after `after`, or None."""
    return first_rise(t, ~high, after)


def _stopped_in_compare(run, enabled, stop, clk):
    """Misses unless the oscillator stopped inside the window of a compare's count, which the pump's fall
    after a check step began, and the drain time-out then ended the sequence."""
    if enabled is None or enabled > stop:
        return ["the pump was not enabled before the stop"]
    stepped = [when for when, _ in band_changes(run.t, run.band, enabled) if when < stop]
    falls = np.nonzero(run.cp_en[:-1] & ~run.cp_en[1:])[0] + 1
    falls = run.t[falls][run.t[falls] < stop]
    if not stepped or not falls.size or falls[-1] < stepped[0]:
        return ["the pump did not fall after a check step before the stop"]
    fall = float(falls[-1])
    misses = []
    into = (stop - fall) / clk
    if not COMPARE_SETTLE + 4 <= into <= COMPARE_SETTLE + COMPARE_WINDOW:
        misses.append(f"the stop came {into:.0f} clk after the pump fell, outside the compare's window")
    if run.cp_en[run.t > fall].any():
        misses.append("the pump rose again after the compare began")
    raised = first_rise(run.t, run.flag, fall)
    late = COMPARE_SETTLE + COMPARE_WINDOW + DRAIN_LIMIT + 8
    if raised is None or not COMPARE_SETTLE + COMPARE_WINDOW <= (raised - fall) / clk <= late:
        misses.append("flag did not rise at the drain time-out of the compare's count")
    return misses


FAILING = ("cal_fail",)
LOCKING = ("calibrate", "drift_idle", "drift_busy", "loss", "loss_clear", "busy", "reference_track",
           "reference_search", "stop_track")


def check(kind, run, expect):
    """Failed checks of one case, as sentences. expect holds the case's numbers (see each kind)."""
    if kind not in FAILING + LOCKING:
        raise ValueError(f"unknown case kind {kind}")
    misses = []
    release = expect["release"]
    reads = register_reads(run.t, run.ack, run.rdata)
    if len(reads) != len(expect["reads"]):
        return [f"{len(reads)} register reads, not {len(expect['reads'])}"]
    value = {name: read for name, (_, read) in zip(expect["reads"], reads, strict=True)}
    when = {name: index for name, (index, _) in zip(expect["reads"], reads, strict=True)}
    enabled = first_rise(run.t, run.cp_en, release)

    if kind == "cal_fail":
        if run.lock.any():
            misses.append("lock rose")
        if not run.flag[-1]:
            misses.append("flag is low at the end")
        if run.cp_en[-1] or not run.preset[-1]:
            misses.append("the pump is not off with preset high at the end")
        if not value["status"] & STATUS_CAL_FAIL or value["status"] & STATUS_LOCK:
            misses.append(f"status reads {value['status']:#04x}, not cal_fail without lock")
        if value["state"] != STATE_FAIL:
            misses.append(f"state reads {value['state']}, not fail")
        steps = band_changes(run.t, run.band, enabled) if enabled is not None else []
        if "steps" in expect:
            searched = int(run.band[int(np.searchsorted(run.t, enabled))]) if enabled is not None else -1
            moves = np.diff([searched] + [band for _, band in steps]).tolist()
            if enabled is None or moves != list(expect["steps"]):
                misses.append(f"band steps in the check {steps}, expected moves {list(expect['steps'])}")
        if expect.get("reversal"):
            searched = int(run.band[int(np.searchsorted(run.t, enabled))]) if enabled is not None else -1
            bands = [searched] + [band for _, band in steps]
            directions = {np.sign(b - a) for a, b in zip(bands, bands[1:])}
            if len(set(bands)) < 3 or len(directions) < 2:
                misses.append(f"the check did not reverse and try a third band: {steps}")
        if "count" in expect:
            count = value["count_low"] + 256 * value["count_high"]
            if (count != 0) != expect["count"]:
                misses.append(f"last count {count}, {'a' if expect['count'] else 'no'} count expected before the stop")
        if "flag_by" in expect:
            raised = first_rise(run.t, run.flag, release)
            if raised is None or raised > expect["flag_by"]:
                misses.append(f"flag not raised by {1e6 * expect['flag_by']:.2f} us")
        if "compare_stop" in expect:
            misses += _stopped_in_compare(run, enabled, expect["compare_stop"], expect["clk"])
        return misses

    lock_from = expect.get("lock_from", release)
    lock_at = first_rise(run.t, run.lock, lock_from if "lock_from" in expect else release)
    if lock_at is None:
        return misses + ["no lock"]
    if lock_at - lock_from > expect["lock_limit"]:
        misses.append(f"lock {1e6 * (lock_at - lock_from):.2f} us after {'release' if lock_from == release else 'the restart'}, "
                      f"over {1e6 * expect['lock_limit']:.0f} us")
    event = expect.get("event")
    if event is not None and lock_at > event:
        misses.append(f"lock came at {1e6 * lock_at:.2f} us, after the disturbance at {1e6 * event:.2f} us")
    enabled = first_rise(run.t, run.cp_en, lock_from)
    if enabled is None:
        return misses + ["the pump was never enabled"]
    searched = int(run.band[int(np.searchsorted(run.t, enabled))])
    if searched not in expect["search"]:
        misses.append(f"search ended on band {searched}, not one of {expect['search']}")
    low, high = expect.get("calibration", CALIBRATION)
    at_lock = vctrl_at(run, lock_at)
    if not low <= at_lock <= high:
        misses.append(f"vctrl {at_lock:.3f} V at lock, outside the calibration window {low}-{high} V")
    steps = band_changes(run.t, run.band, lock_at)
    end_band = int(run.band[-1])
    driven = int(run.band[when["band"]])
    if value["band"] != driven:
        misses.append(f"band register reads {value['band']}, outputs drive {driven}")

    if kind in ("calibrate", "reference_search"):
        if steps:
            misses.append(f"band changed after lock: {steps}")
        if abs(end_band - expect["ideal"]) > expect.get("band_tolerance", 1):
            misses.append(f"band {end_band}, ideal {expect['ideal']}")
        if not run.lock[-1] or run.flag[-1]:
            misses.append("not locked with flag low at the end")
        if value["status"] & (STATUS_LOSS | STATUS_CAL_FAIL | STATUS_DRIFT) or value["state"] != STATE_TRACK:
            misses.append(f"status {value['status']:#04x}, state {value['state']}")
        if kind == "reference_search":
            stop, back = expect["outage"]
            if not _held(run, run.flag, stop + expect["react"], back):
                misses.append("flag not high through the outage")
            if int(run.band[int(np.searchsorted(run.t, expect["restart_at"]))]) != 8:
                misses.append(f"the search did not start again from band 8 after the outage")
    elif kind == "drift_idle":
        if [band for _, band in steps] != [expect["band"] + expect["direction"]]:
            misses.append(f"band steps after lock {steps}, expected exactly one from {expect['band']} "
                          f"by {expect['direction']:+d}")
        if not run.lock[-1] or run.flag[-1]:
            misses.append("not locked with flag low at the end")
        if value["status"] & (STATUS_LOSS | STATUS_CAL_FAIL):
            misses.append(f"status {value['status']:#04x} shows a loss or a failure")
    elif kind == "drift_busy":
        if steps:
            misses.append(f"band changed while the link was busy: {steps}")
        if not run.flag[-1] or not value["status"] & STATUS_DRIFT:
            misses.append(f"drift flag not raised (status {value['status']:#04x})")
    elif kind == "loss":
        lost = np.nonzero(~run.lock & (run.t > event))[0]
        if not lost.size or run.t[lost[0]] - event > expect["loss_limit"]:
            misses.append(f"lock not lost within {1e6 * expect['loss_limit']:.1f} us of the jump")
        if not value["status"] & STATUS_LOSS:
            misses.append(f"sticky loss not set (status {value['status']:#04x})")
    elif kind == "loss_clear":
        # lock falls at the edge that raises the loss event, the write that meets it is served an edge later,
        # and cfg_ack toggles on the edge after the write
        fall = first_fall(run.t, run.lock, event)
        if fall is None or fall - event > expect["loss_limit"]:
            misses.append(f"lock not lost within {1e6 * expect['loss_limit']:.1f} us of the jump")
        else:
            served = (run.t[when["clear"]] - fall) / expect["clk"]
            if abs(served - 2) > 0.5:
                misses.append(f"the clear was acknowledged {served:.2f} clk after lock fell, not 2: "
                              "its write did not meet the loss")
        if value["clear"] & (STATUS_LOCK | STATUS_LOSS) != STATUS_LOSS:
            misses.append(f"the clear read back {value['clear']:#04x}: the loss in its cycle did not keep the bit")
        if not value["status_after"] & STATUS_LOSS:
            misses.append(f"status reads {value['status_after']:#04x} after the clear, without the loss")
        if value["clear_late"] & STATUS_LOSS or value["status"] & STATUS_LOSS:
            misses.append(f"a clear away from a loss left the bit set (read back {value['clear_late']:#04x}, "
                          f"then {value['status']:#04x})")
    elif kind == "busy":
        busy_from, busy_to = expect["busy"]
        early = [step for step in steps if step[0] < busy_to]
        late = [band for when_step, band in steps if when_step >= busy_to]
        if early:
            misses.append(f"band changed while the link was busy: {early}")
        lost = np.nonzero(~run.lock & (run.t > event))[0]
        if not lost.size or run.t[lost[0]] >= busy_to:
            misses.append("lock not lost while the link was busy")
        else:
            fall = run.t[lost[0]]
            if not _never(run, run.lock, fall, busy_to) or not _held(run, run.flag, fall + 50e-9, busy_to):
                misses.append("lock low and flag high not held from the loss to the end of the busy time")
            if not _held(run, run.cp_en, lock_at, busy_to):
                misses.append("the pump was turned off while the link was busy")
        if value["state_busy"] != STATE_LOCKING:
            misses.append(f"state reads {value['state_busy']} while busy, not locking")
        if (value["status_busy"] & (STATUS_LOCK | STATUS_CAL_FAIL | STATUS_LOSS | STATUS_DRIFT)
                != STATUS_LOSS | STATUS_DRIFT):
            misses.append(f"status reads {value['status_busy']:#04x} while busy, not loss and drift alone")
        if late != [expect["band"] + expect["direction"]]:
            misses.append(f"band steps after the link went idle {late}, expected exactly one to "
                          f"{expect['band'] + expect['direction']}")
        elif steps[-1][0] - busy_to > expect["step_limit"]:
            misses.append(f"the step came {1e6 * (steps[-1][0] - busy_to):.2f} us after idle")
        if not run.lock[-1] or run.flag[-1] or value["state"] != STATE_TRACK:
            misses.append(f"not locked in track with flag low at the end (state {value['state']})")
    elif kind == "reference_track":
        stop, back = expect["outage"]
        react = expect["react"]
        if _level_at(run, run.lock, stop + react) or not _held(run, run.flag, stop + react, back):
            misses.append(f"lock not low and flag not high within {1e9 * react:.0f} ns of the stop")
        if not _never(run, run.cp_en, stop + react, back):
            misses.append("the pump stayed on through the outage")
        mask = (run.t >= stop + react + 50e-9) & (run.t <= back)
        if mask.any() and np.ptp(run.vctrl[mask]) > expect["held"]:
            misses.append(f"vctrl moved {1e3 * np.ptp(run.vctrl[mask]):.1f} mV while the pump was off")
        again = first_rise(run.t, run.lock, back)
        if again is None or again - back > expect["relock_limit"]:
            misses.append(f"no lock within {1e6 * expect['relock_limit']:.0f} us of the reference's return")
        if steps:
            misses.append(f"band changed after lock: {steps}")
        if not run.lock[-1] or run.flag[-1]:
            misses.append("not locked with flag low at the end")
        if value["status"] & (STATUS_LOSS | STATUS_CAL_FAIL) != STATUS_LOSS or value["state"] != STATE_TRACK:
            misses.append(f"status {value['status']:#04x}, state {value['state']}: not track with the loss kept")
    elif kind == "stop_track":
        stop = expect["stop"]
        if lock_at > stop:
            misses.append("lock came after the oscillator stopped")
        if run.lock[-1] or not run.flag[-1] or run.cp_en[-1] or not run.preset[-1]:
            misses.append("not failed at the end (lock low, flag high, pump off, preset high)")
        if value["status"] & (STATUS_LOSS | STATUS_CAL_FAIL) != STATUS_LOSS | STATUS_CAL_FAIL:
            misses.append(f"status {value['status']:#04x}: loss and cal_fail not both set")
        if value["state"] != STATE_FAIL:
            misses.append(f"state reads {value['state']}, not fail")
        count = value["count_low"] + 256 * value["count_high"]
        if count == 0:
            misses.append("last count 0: the stop ended in a count of 0, not the drain time-out")
    return misses


# LEVEL SHIFTER

def _paired_delays(inputs, outputs, limit):
    """Delay from each input edge to the first output edge after it, which must come within limit."""
    delays = []
    for edge in inputs:
        later = outputs[outputs > edge]
        if not later.size or later[0] - edge > limit:
            raise ValueError(f"no output edge within {limit:.3e} s of the input edge at {edge:.4e} s")
        delays.append(later[0] - edge)
    return np.array(delays)


def _duty(rises, falls):
    """Mean high time over mean period from rising and falling crossings."""
    highs = [falls[falls > rise][0] - rise for rise in rises[:-1] if np.any(falls > rise)]
    if len(highs) < 2:
        raise ValueError("fewer than two whole high phases")
    return float(np.mean(highs) / np.mean(np.diff(rises)))


def shifter_figures(t, vin, vout, in_level, out_level, period, settle=2):
    """Delays of both edges and the duty cycles of a non-inverting stage, skipping `settle` periods."""
    start = settle * period
    edges = {}
    for name, wave, level in (("in", vin, in_level), ("out", vout, out_level)):
        for edge in ("rise", "fall"):
            found = measure.crossings(t, wave, level, edge)
            edges[name, edge] = found[found > start]
    if min(edges["in", "rise"].size, edges["in", "fall"].size) < 2:
        raise ValueError("fewer than two input edges of each kind after the settle")
    rise = _paired_delays(edges["in", "rise"], edges["out", "rise"], period / 2)
    fall = _paired_delays(edges["in", "fall"], edges["out", "fall"], period / 2)
    duty_in = _duty(edges["in", "rise"], edges["in", "fall"])
    duty_out = _duty(edges["out", "rise"], edges["out", "fall"])
    return {
        "delay_rise_ps": 1e12 * float(rise.mean()),
        "delay_fall_ps": 1e12 * float(fall.mean()),
        "duty_in_pct": 100 * duty_in,
        "duty_out_pct": 100 * duty_out,
        "duty_shift_pct": 100 * (duty_out - duty_in),
    }
