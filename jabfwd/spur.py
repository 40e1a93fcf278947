import math

import numpy as np

from jabfwd import measure


# INPUT CHECKS

def _positive(value, name):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, got {value}")
    return value


def _cycles(cycles):
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a whole number of at least 1, got {cycles}")
    return int(cycles)


# COMPONENT AT ONE FREQUENCY

def fundamental(t, v, frequency, start, cycles, per_cycle=20, detrend=False):
    """Amplitude of v's component at frequency over `cycles` whole periods from start.

    The product with the complex exponential is integrated by trapezoids on the
    waveform's own time points, so an uneven transient step needs no resampling.
    A window with fewer than per_cycle points a period on average is refused.
    With detrend, the straight line between the window's end values is taken off
    first. That removes a steady drift and leaves a periodic waveform untouched,
    unlike a least-squares line, which a sine over whole periods would bend.
    """
    t, v = measure._waveform(t, v)
    frequency = _positive(frequency, "frequency")
    cycles = _cycles(cycles)
    start = float(start)
    stop = start + cycles / frequency
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window [{start}, {stop}] is outside the data [{t[0]}, {t[-1]}]")

    inside = (t > start) & (t < stop)
    if np.count_nonzero(inside) < per_cycle * cycles:
        raise ValueError(f"{np.count_nonzero(inside)} points for {cycles} cycles, too coarse")
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    if detrend:
        values = values - np.interp(times, [start, stop], [values[0], values[-1]])
    product = values * np.exp(-2j * np.pi * frequency * times)
    integral = np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(times))
    return float(2 * abs(integral) / (stop - start))


def settled_fundamental(t, v, frequency, stop, cycles, relative=0.02, absolute=0.0):
    """Drift-free fundamental over the last `cycles` periods before stop, checked against the periods before them.

    NotSettled is raised when the two windows differ by more than absolute plus
    relative times the later one, since the ripple has then not yet repeated.
    """
    frequency = _positive(frequency, "frequency")
    cycles = _cycles(cycles)
    span = cycles / frequency
    late = fundamental(t, v, frequency, stop - span, cycles, detrend=True)
    early = fundamental(t, v, frequency, stop - 2 * span, cycles, detrend=True)
    if abs(late - early) > absolute + relative * late:
        raise measure.NotSettled(f"component at {frequency:g} Hz is {early:.4g} and then {late:.4g}")
    return late


# LOCK OFFSET

def zero_crossing(phases, charges):
    """Phase at which the net charge a cycle crosses zero, by linear interpolation.

    The charge must rise with phase through exactly one crossing, because a curve
    that falls or crosses twice has no single static phase error to lock at.
    """
    phases, charges = measure._vector(phases, "phases", 2), measure._vector(charges, "charges", 2)
    if phases.size != charges.size:
        raise ValueError(f"phases has {phases.size} values but charges has {charges.size}")
    order = np.argsort(phases)
    phases, charges = phases[order], charges[order]
    if np.any(np.diff(phases) <= 0):
        raise ValueError("a phase appears twice")
    if np.any(np.diff(charges) <= 0):
        raise ValueError("the charge does not rise with phase")
    if not charges[0] <= 0 <= charges[-1]:
        raise ValueError(f"the charge stays between {charges[0]:.3g} and {charges[-1]:.3g} C and never crosses zero")
    return float(np.interp(0.0, charges, phases))


# WORST CASE

def largest_magnitude(values):
    """The value farthest from zero, with its sign."""
    values = measure._vector(np.atleast_1d(values), "values")
    return float(values[np.argmax(np.abs(values))])


# SPUR

def spur_dbc(kvco, amplitude, fref):
    """Reference spur in dBc for a ripple of the given amplitude at fref, narrow-band FM."""
    kvco = _positive(kvco, "kvco")
    amplitude = _positive(amplitude, "amplitude")
    fref = _positive(fref, "fref")
    return 20 * math.log10(kvco * amplitude / (2 * fref))
