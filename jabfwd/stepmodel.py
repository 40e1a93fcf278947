import numpy as np

from jabfwd import measure


# OSCILLATOR HELD AT FIXED VCTRL

def held_frequency(t, vdiff, start, stop, minimum=8):
    """Mean frequency between the first and last rising zero crossings of vdiff inside [start, stop]."""
    edges = measure.crossings(t, vdiff, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < minimum:
        raise ValueError(f"{edges.size} oscillator cycles from {start:.3e} to {stop:.3e} s, need {minimum}")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def curve_shift(levels, frequencies, curve):
    """Mean of the held frequencies less the curve's at the same control voltages, in Hz."""
    levels = np.asarray(levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    volts, freq = (np.asarray(values, dtype=float) for values in curve)
    if levels.size == 0 or levels.size != frequencies.size:
        raise ValueError(f"{levels.size} levels and {frequencies.size} frequencies")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(frequencies))):
        raise ValueError("a held level or frequency is not finite")
    if levels.min() < volts.min() or levels.max() > volts.max():
        raise ValueError(f"held levels {levels.min():.3f} to {levels.max():.3f} V leave the curve")
    return float(np.mean(frequencies - np.interp(levels, volts, freq)))


# NET CHARGE OF THE DETECTOR AND PUMP

def charge_slopes(phases, charges):
    """Phase errors in rising order, the slope of Q(e) between each pair, and Q(0).

    The slopes must all be positive: a net charge that falls as the error grows has no place in a pump model.
    """
    phases = np.asarray(phases, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if phases.size < 3 or phases.size != charges.size:
        raise ValueError(f"{phases.size} phases and {charges.size} charges, need at least 3 of each")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(charges))):
        raise ValueError("a phase or charge is not finite")
    order = np.argsort(phases)
    phases, charges = phases[order], charges[order]
    if np.any(np.diff(phases) <= 0):
        raise ValueError("a phase appears twice")
    if not phases[0] < 0 < phases[-1] or not np.any(phases == 0):
        raise ValueError("the phases must span zero and hold it")
    slopes = np.diff(charges) / np.diff(phases)
    if np.any(slopes <= 0):
        raise ValueError(f"the net charge falls with the error between {phases[np.argmin(slopes)] * 1e12:g} ps "
                         "and the next phase")
    return phases, slopes, float(charges[phases == 0][0])


# COMPARISON

def largest_gap(transistor, model, cycles, resolution=0.0):
    """Largest gap between two phase-step responses over the first cycles, in percent of the first error.

    Both start from the same first error, so a start that differs by more than 1 % of it, or by more than
    resolution (the model's time step, which places its first edge) where that is larger, is refused.
    """
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if cycles < 2:
        raise ValueError("need at least two cycles")
    if transistor.size < cycles or model.size < cycles:
        raise ValueError(f"{transistor.size} transistor and {model.size} model cycles, need {cycles}")
    transistor, model = transistor[:cycles], model[:cycles]
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise ValueError("a phase error is not finite")
    step = transistor[0]
    if step == 0:
        raise ValueError("a zero first error is no step")
    if abs(model[0] - step) > max(0.01 * abs(step), resolution):
        raise ValueError(f"the model starts at {model[0]:.4g}, the transistors at {step:.4g}")
    return float(100 * np.max(np.abs(transistor - model)) / abs(step))
