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


def open_loop(f, icp, kvco, r, c1, c2, n=N, fref=None):
    """Open-loop gain G(f), with Kvco in Hz/V.

    With fref given, the half-period sampling delay exp(-s / (2 fref)) is included.
    """
    s = 2j * np.pi * np.asarray(f, dtype=float)
    gain = icp / (2 * np.pi) * impedance(f, r, c1, c2) * 2 * np.pi * kvco / s / n
    if fref is not None:
        gain = gain * np.exp(-s / (2 * fref))
    return gain


def phase_deg(f, r, c1, c2, fref=None):
    """Unwrapped phase of G(f) in degrees, from -180 at low frequency."""
    omega = 2 * np.pi * np.asarray(f, dtype=float)
    series = c1 * c2 / (c1 + c2)
    phase = -np.pi + np.arctan(omega * r * c1) - np.arctan(omega * r * series)
    if fref is not None:
        phase = phase - omega / (2 * fref)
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


def margin_deg(icp, kvco, r, c1, c2, n=N, fref=None):
    """Phase margin in degrees at the crossover, with the sampling delay when fref is given."""
    fc = crossover(icp, kvco, r, c1, c2, n)
    return float(180.0 + phase_deg(fc, r, c1, c2, fref))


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
