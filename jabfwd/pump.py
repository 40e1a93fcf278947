import re

import numpy as np

from jabfwd import measure

PHASES = tuple(p * 1e-12 for p in (-100, -50, -20, -10, -5, -2, 0, 2, 5, 10, 20, 50, 100))
SMALL = tuple(p * 1e-12 for p in (-10, -5, -2, 2, 5, 10))
LARGE = (50e-12, 100e-12)


# INPUT CHECKS

def _pair(x, y, xname, yname, minimum=2):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.ndim != 1:
        raise ValueError(f"{xname} and {yname} must be one-dimensional")
    if x.size != y.size:
        raise ValueError(f"{xname} has {x.size} points but {yname} has {y.size}")
    if x.size < minimum:
        raise ValueError(f"need at least {minimum} points, got {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{xname} or {yname} contains a value that is not finite")
    return x, y


def _table(phases, charges):
    phases, charges = _pair(phases, charges, "phases", "charges")
    table = {}
    for phase, value in zip(phases, charges):
        key = round(phase * 1e12, 3)
        if key in table:
            raise ValueError(f"phase {key} ps appears twice")
        table[key] = value
    needed = [round(p * 1e12, 3) for p in SMALL + LARGE + tuple(-p for p in LARGE) + (0.0,)]
    missing = [p for p in needed if p not in table]
    if missing:
        raise ValueError(f"no charge at phase {', '.join(f'{p:g} ps' for p in missing)}")
    return table


# STATIC CURRENTS

def value_at(x, y, point):
    """y at x = point, linearly interpolated; x must rise and span the point."""
    x, y = _pair(x, y, "x", "y")
    if np.any(np.diff(x) <= 0):
        raise ValueError("x must be strictly increasing")
    if not x[0] <= point <= x[-1]:
        raise ValueError(f"{point} is outside [{x[0]}, {x[-1]}]")
    return float(np.interp(point, x, y))


def worst_mismatch(vout, iup, idn, low=0.2, high=0.9):
    """Worst up/down mismatch in percent for vout in [low, high], both currents taken as magnitudes."""
    vout, iup = _pair(vout, iup, "vout", "iup")
    vout, idn = _pair(vout, idn, "vout", "idn")
    step = np.max(np.abs(np.diff(vout)))
    if vout.min() > low + 1e-9 or vout.max() < high - 1e-9:
        raise ValueError(f"vout spans [{vout.min()}, {vout.max()}], not [{low}, {high}]")
    if step > 0.05 * (high - low):
        raise ValueError(f"vout steps of {step} V are too coarse for the range")
    inside = (vout >= low - 1e-9) & (vout <= high + 1e-9)
    return measure.mismatch_pct(np.abs(iup[inside]), np.abs(idn[inside]))


def signed_mismatch(vout, iup, idn, point):
    """100 * (|Iup| - |Idn|) / mean at vout = point, positive when the source is the stronger."""
    up = abs(value_at(vout, iup, point))
    down = abs(value_at(vout, idn, point))
    if up + down == 0:
        raise ValueError(f"both currents are zero at {point}")
    return 100.0 * (up - down) / (0.5 * (up + down))


# CHARGE PER CYCLE

def cycle_charge(t, i, edges, cycles, tolerance, relative=0.0):
    """Mean charge of the last `cycles` cycles between edges.

    The cycles must agree within tolerance (coulombs) plus `relative` times the
    largest of them, so a run that has not settled raises rather than give a number.
    """
    if cycles < 1:
        raise ValueError(f"cycles must be at least 1, got {cycles}")
    charges = measure.charge_per_cycle(t, i, edges)
    if charges.size < cycles:
        raise ValueError(f"{charges.size} whole cycles, need {cycles}")
    last = charges[-cycles:]
    if np.ptp(last) > tolerance + relative * np.max(np.abs(last)):
        raise measure.NotSettled(f"charge per cycle spreads by {np.ptp(last):.3g} C over the last {cycles}")
    return float(last.mean())


def large_gain(phases, charges):
    """Charge per unit phase from 50 to 100 ps, the mean of both signs, in amperes."""
    table = _table(phases, charges)
    rising = (table[100.0] - table[50.0]) / 50e-12
    falling = (table[-50.0] - table[-100.0]) / 50e-12
    if rising <= 0 or falling <= 0:
        raise ValueError(f"gain from 50 to 100 ps is not positive ({rising:.3g} and {falling:.3g} A)")
    return 0.5 * (rising + falling)


def lock_gain(phases, charges):
    """Charge per unit phase from -10 to +10 ps, the slope that the loop sees in lock, in amperes."""
    table = _table(phases, charges)
    return float((table[10.0] - table[-10.0]) / 20e-12)


def gain_ratio(phases, charges):
    """Least gain within +-10 ps, taken from the charge at zero, over the gain from 50 to 100 ps."""
    table = _table(phases, charges)
    large = large_gain(phases, charges)
    small = [(table[round(p * 1e12, 3)] - table[0.0]) / p for p in SMALL]
    return float(min(small) / large)


def lock_gain_ratio(phases, charges):
    """Largest gain within +-10 ps, taken from the charge at zero, over the gain from 50 to 100 ps."""
    table = _table(phases, charges)
    large = large_gain(phases, charges)
    small = [(table[round(p * 1e12, 3)] - table[0.0]) / p for p in SMALL]
    return float(max(small) / large)


# PULSES

def pulse_width(t, v, level, after):
    """Width of the first whole high pulse of v that starts after `after`."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    rises = rises[rises > after]
    if rises.size == 0:
        raise ValueError(f"no rising crossing of {level} after {after}")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise ValueError(f"the pulse starting at {rises[0]} never falls")
    return float(falls[0] - rises[0])


# STEP RESPONSE

def step_response(t, v, start, stop, band=0.02, tail=0.2, minimum=1e-4):
    """Settling time to within band of the step and overshoot in percent, for a step at start.

    The level before the step is v at start and the final level is the mean over the
    last `tail` of the window. A window whose tail is not inside the band raises NotSettled.
    """
    t, v = _pair(t, v, "t", "v")
    if np.any(np.diff(t) < 0):
        raise ValueError("t must not decrease")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window [{start}, {stop}] is outside the data [{t[0]}, {t[-1]}]")
    if not 0 < tail < 1 or not band > 0:
        raise ValueError(f"tail {tail} and band {band} must lie in (0, 1) and above 0")

    settle_from = stop - tail * (stop - start)
    before = float(np.interp(start, t, v))
    final = measure.charge(t, v, settle_from, stop) / (stop - settle_from)
    step = final - before
    if abs(step) < minimum:
        raise ValueError(f"step of {step:.3g} is below {minimum:.3g}")

    inside = (t > start) & (t <= stop)
    times, values = t[inside], v[inside]
    error = np.abs(values - final)
    limit = band * abs(step)
    if np.any(error[times >= settle_from] > limit):
        raise measure.NotSettled(f"not within {100 * band:g} % of the step by {stop}")
    outside = np.nonzero(error > limit)[0]
    settle = 0.0 if outside.size == 0 else float(times[outside[-1] + 1] - start)
    overshoot = max(0.0, float(np.max(np.sign(step) * (values - final)))) / abs(step)
    return settle, 100.0 * overshoot


def largest_move(t, v, start, stop):
    """Largest deviation of v from its value at start, over [start, stop], with its sign."""
    t, v = _pair(t, v, "t", "v")
    if np.any(np.diff(t) < 0):
        raise ValueError("t must not decrease")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window [{start}, {stop}] is outside the data [{t[0]}, {t[-1]}]")
    reference = float(np.interp(start, t, v))
    inside = (t >= start) & (t <= stop)
    deviation = np.concatenate((v[inside], [np.interp(stop, t, v)])) - reference
    return float(deviation[np.argmax(np.abs(deviation))])


# FILTER RESISTOR

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
RPPD = re.compile(r"(?im)^x\S*(?:\s+\S+){3}\s+rppd\s+(.*)$")


def spice_number(text):
    """A SPICE number with its scale suffix (1.5u, 71.3e-6, 2meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def resistor_size(block):
    """Width and length in metres of the one rppd resistor in a subcircuit's text."""
    found = RPPD.findall(block)
    if len(found) != 1:
        raise ValueError(f"expected one rppd resistor, found {len(found)}")
    values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", found[0]))
    if "w" not in values or "l" not in values:
        raise ValueError(f"rppd without w or l: {found[0].strip()}")
    w, l = spice_number(values["w"]), spice_number(values["l"])
    if w <= 0 or l <= 0:
        raise ValueError(f"rppd size {w} x {l} is not positive")
    return w, l

