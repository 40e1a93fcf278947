import math

import numpy as np

from jabfwd.measure import crossings


# TRIP POINTS

def trip_points(t, vin, vout, level):
    """Input voltage at the single rising and the single falling crossing of vout through level.

    Returns (at_rise, at_fall). A ramp that makes the output switch more or less than once
    each way has not shown one clean trip and raises.
    """
    t = np.asarray(t, dtype=float)
    vin = np.asarray(vin, dtype=float)
    if vin.shape != t.shape:
        raise ValueError(f"t has {t.size} points but vin has {vin.size}")
    rises = crossings(t, vout, level, "rise")
    falls = crossings(t, vout, level, "fall")
    if rises.size != 1 or falls.size != 1:
        raise ValueError(f"expected one rising and one falling output edge, got {rises.size} and {falls.size}")
    return float(np.interp(rises[0], t, vin)), float(np.interp(falls[0], t, vin))


def threshold(at_rise, at_fall):
    """Centre and width of a hysteresis loop from its two trip points."""
    return 0.5 * (at_rise + at_fall), abs(at_rise - at_fall)


# INPUT CAPACITANCE

def capacitance(f, current, drive=1.0):
    """Capacitance seen by an AC voltage source from the current through it (ngspice sign).

    ngspice gives the current into the source's positive terminal, so a capacitive load
    has a negative imaginary part. A load that is not capacitive raises.
    """
    f = float(f)
    if not (math.isfinite(f) and f > 0):
        raise ValueError(f"frequency must be positive, got {f}")
    value = -complex(current).imag / (2 * math.pi * f * drive)
    if not value > 0:
        raise ValueError(f"load is not capacitive at {f} Hz (current {current})")
    return value
