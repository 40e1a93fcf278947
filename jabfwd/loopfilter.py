import math

import numpy as np
from scipy.optimize import brentq

N = 32


# FILTER AND OPEN LOOP

def impedance(f, r, c1, c2):
    """Transimpedance of R in series with C1, with C2 across both, in ohms."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    total = c1 + c2
    return (1 + s * r * c1) / (s * total * (1 + s * r * c1 * c2 / total))


def _delay(delay):
    if not (math.isfinite(delay) and delay >= 0):
        raise ValueError(f"delay must be zero or positive, got {delay}")
    return delay


def open_loop(f, icp, kvco, r, c1, c2, n=N, fref=None, delay=0.0):
    """Open-loop gain G(f), with Kvco in Hz/V.

    With fref given, the half-period sampling delay exp(-s / (2 fref)) is included. delay is any
    further loop delay in seconds, such as the divider chain's.
    """
    s = 2j * np.pi * np.asarray(f, dtype=float)
    gain = icp / (2 * np.pi) * impedance(f, r, c1, c2) * 2 * np.pi * kvco / s / n
    if fref is not None:
        gain = gain * np.exp(-s / (2 * fref))
    return gain * np.exp(-s * _delay(delay))


def phase_deg(f, r, c1, c2, fref=None, delay=0.0):
    """Unwrapped phase of G(f) in degrees, from -180 at low frequency."""
    omega = 2 * np.pi * np.asarray(f, dtype=float)
    series = c1 * c2 / (c1 + c2)
    phase = -np.pi + np.arctan(omega * r * c1) - np.arctan(omega * r * series)
    if fref is not None:
        phase = phase - omega / (2 * fref)
    phase = phase - omega * _delay(delay)
    return np.degrees(phase)


# CROSSOVER AND MARGIN

def crossover(icp, kvco, r, c1, c2, n=N):
    """Frequency in Hz where |G| = 1. The sampling delay does not change |G|."""
    for value, name in ((icp, "icp"), (kvco, "kvco"), (r, "r"), (c1, "c1"), (c2, "c2"), (n, "n")):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive and finite, got {value}")

    def log_gain(log_f):
        return math.log(abs(open_loop(math.exp(log_f), icp, kvco, r, c1, c2, n)))

    low, high = math.log(1.0), math.log(1e12)
    if log_gain(low) <= 0 or log_gain(high) >= 0:
        raise ValueError("no crossover between 1 Hz and 1 THz")
    return math.exp(brentq(log_gain, low, high, xtol=1e-12, rtol=1e-12))


def margin_deg(icp, kvco, r, c1, c2, n=N, fref=None, delay=0.0):
    """Phase margin in degrees at the crossover, with the sampling delay when fref is given."""
    fc = crossover(icp, kvco, r, c1, c2, n)
    return float(180.0 + phase_deg(fc, r, c1, c2, fref, delay))


def worst_margin(products, r, c1, c2, n=N, fref=None, delay=0.0, r_spread=0.0, c_spread=0.0):
    """Least phase margin, with the lowest and highest crossover, over a spread of loop gain.

    products are pump gain times Kvco (A Hz/V), and only the lowest and highest are taken. R and
    both capacitors are each moved by their relative spread either way, every combination tried.
    Returns the least margin in degrees and the crossover range in Hz.
    """
    products = np.asarray(products, dtype=float)
    if products.ndim != 1 or products.size == 0 or not np.all(np.isfinite(products)) or products.min() <= 0:
        raise ValueError("products must be positive and finite")
    for value, name in ((r_spread, "r_spread"), (c_spread, "c_spread")):
        if not (math.isfinite(value) and 0 <= value < 1):
            raise ValueError(f"{name} must lie in [0, 1), got {value}")
    margins, crossovers = [], []
    for product in (products.min(), products.max()):
        for r_factor in {1 - r_spread, 1 + r_spread}:
            for c_factor in {1 - c_spread, 1 + c_spread}:
                loop = (product, 1.0, r * r_factor, c1 * c_factor, c2 * c_factor, n)
                margins.append(margin_deg(*loop, fref, delay))
                crossovers.append(crossover(*loop))
    return min(margins), min(crossovers), max(crossovers)


# CLOSED LOOP

def error_transfer(f, icp, kvco, r, c1, c2, n=N, fref=None):
    """Magnitude of 1 / (1 + G), the transfer of oscillator phase noise to the output."""
    return np.abs(1 / (1 + open_loop(f, icp, kvco, r, c1, c2, n, fref)))


def phase_transfer(f, icp, kvco, r, c1, c2, n=N, fref=None):
    """Closed-loop phase transfer G / (1 + G), from reference phase to output phase over N."""
    gain = open_loop(f, icp, kvco, r, c1, c2, n, fref)
    return gain / (1 + gain)


# DESIGN

def design(fc, pm_deg, icp, kvco, n=N):
    """R, C1 and C2 that put the crossover at fc with the phase peak of pm_deg there.

    The sampling delay is not counted.
    """
    if not 0 < pm_deg < 90:
        raise ValueError(f"pm_deg must be between 0 and 90, got {pm_deg}")
    for value, name in ((fc, "fc"), (icp, "icp"), (kvco, "kvco"), (n, "n")):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive and finite, got {value}")

    # The zero and pole sit at fc / root and fc * root, where root = sqrt(1 + C1/C2)
    margin = math.radians(pm_deg)
    root = math.tan(margin) + 1 / math.cos(margin)
    ratio = root ** 2 - 1

    omega = 2 * math.pi * fc
    total = icp * kvco * root / (n * omega ** 2)
    c2 = total / (1 + ratio)
    c1 = total - c2
    r = root / (omega * c1)
    return r, c1, c2


def centred(kvco_low, kvco_high, fc, pm_deg, icp, n=N, load=0.0):
    """design() at the geometric mean of a Kvco range, with C2 less the load already on vctrl.

    Returns R, C1, the C2 to draw, and the geometric-mean Kvco.
    """
    if not (0 < kvco_low <= kvco_high and math.isfinite(kvco_high)):
        raise ValueError(f"need 0 < kvco_low <= kvco_high, got {kvco_low} and {kvco_high}")
    if not (math.isfinite(load) and load >= 0):
        raise ValueError(f"load must be zero or positive, got {load}")
    kvco = math.sqrt(kvco_low * kvco_high)
    r, c1, c2 = design(fc, pm_deg, icp, kvco, n)
    if c2 <= load:
        raise ValueError(f"the load on vctrl ({load:.3e} F) already exceeds C2 ({c2:.3e} F)")
    return r, c1, c2 - load, kvco


def centred_on_products(products, fc, pm_deg, n=N, load=0.0):
    """design() at the geometric mean of the lowest and highest pump gain times Kvco (A Hz/V).

    Returns R, C1, the C2 to draw (less the load already on vctrl) and the centre product.
    """
    products = np.asarray(products, dtype=float)
    if products.ndim != 1 or products.size == 0 or not np.all(np.isfinite(products)) or products.min() <= 0:
        raise ValueError("products must be positive and finite")
    if not (math.isfinite(load) and load >= 0):
        raise ValueError(f"load must be zero or positive, got {load}")
    centre = math.sqrt(products.min() * products.max())
    r, c1, c2 = design(fc, pm_deg, centre, 1.0, n)
    if c2 <= load:
        raise ValueError(f"the load on vctrl ({load:.3e} F) already exceeds C2 ({c2:.3e} F)")
    return r, c1, c2 - load, centre


# PHASE STEP IN REFERENCE CYCLES

def step_response(error, cycles, icp, kvco, r, c1, c2, n=N, fref=250e6, delay=0.0, drift=0.0):
    """Phase error at each reference edge after a phase step, positive when fb lags.

    Each cycle's error becomes a pump pulse of icp for |error| seconds, which starts at the ref edge plus
    delay and drives the filter exactly (C2 at vctrl, R and C1 from vctrl to ground). The oscillator
    integrates vctrl, and the fb edge moves by kvco / (n * fref) seconds for every volt-second. The
    sampling of the detector is in the sequence itself, so no half-period delay is added to it. drift is
    how far fb falls behind each cycle at the starting vctrl, for a start off frequency.
    """
    for value, name in ((icp, "icp"), (kvco, "kvco"), (r, "r"), (c1, "c1"), (c2, "c2"), (n, "n"), (fref, "fref")):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive and finite, got {value}")
    if not (math.isfinite(delay) and delay >= 0):
        raise ValueError(f"delay must be zero or positive, got {delay}")
    if not (math.isfinite(error) and math.isfinite(drift)):
        raise ValueError("the step and the drift must be finite")
    cycles = int(cycles)
    if cycles < 1:
        raise ValueError("need at least one cycle")
    period = 1 / fref
    if abs(error) >= period / 2:
        raise ValueError(f"a step of {error:.3e} s is not inside half a reference period")

    # State: the charge-weighted mean of vctrl and the C1 node, their difference, and the integral of
    # vctrl. Over a span of constant pump current each has a closed form.
    total = c1 + c2
    rate = (c1 + c2) / (r * c1 * c2)

    def advance(state, span, current):
        if span <= 0:
            return state
        mean, difference, area = state
        final = current / (c2 * rate)
        decay = math.exp(-rate * span)
        area = (area + mean * span + current * span ** 2 / (2 * total)
                + c1 / total * (final * span + (difference - final) * (1 - decay) / rate))
        return np.array([mean + current * span / total, final + (difference - final) * decay, area])

    state = np.zeros(3)
    gain = kvco / (n * fref)
    errors = np.empty(cycles)
    pulses = []
    for k in range(cycles):
        start = k * period
        errors[k] = error + k * drift - gain * state[2]
        pulses.append((start + delay, start + delay + abs(errors[k]), icp * np.sign(errors[k])))

        # Pulses that overlap this cycle, in time order
        stop = start + period
        marks = {start, stop}
        for begin, end, _ in pulses:
            marks.update(t for t in (begin, end) if start < t < stop)
        marks = sorted(marks)
        for left, right in zip(marks[:-1], marks[1:]):
            middle = 0.5 * (left + right)
            current = sum(amps for begin, end, amps in pulses if begin <= middle < end)
            state = advance(state, right - left, current)
        pulses = [pulse for pulse in pulses if pulse[1] > stop]
    return errors
