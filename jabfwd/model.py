import math

import numpy as np

from jabfwd import loopfilter, measure

N = 32
WINDOW = (0.22, 0.88)
B_CENTRE, B_SCALE = 7.5, 7.5
V_CENTRE, V_SCALE = 0.55, 0.35


# OSCILLATOR GAIN

def kvco_window(curves, low=WINDOW[0], high=WINDOW[1]):
    """Smallest and largest slope in Hz/V of the given band curves between low and high.

    curves is a list of (vctrl, freq) pairs. The bands need not be consecutive.
    """
    if not curves:
        raise ValueError("no tuning curve")
    slopes = []
    for vctrl, freq in curves:
        vctrl = measure._increasing(vctrl, "vctrl", 2)
        freq = measure._vector(freq, "freq", 2)
        if vctrl.size != freq.size:
            raise ValueError(f"vctrl has {vctrl.size} points but freq has {freq.size}")
        if vctrl[0] > low + 1e-9 or vctrl[-1] < high - 1e-9:
            raise ValueError(f"a curve spans {vctrl[0]:.3f} to {vctrl[-1]:.3f} V, not {low} to {high} V")
        inside = (vctrl >= low - 1e-9) & (vctrl <= high + 1e-9)
        slopes.append(np.diff(freq[inside]) / np.diff(vctrl[inside]))
    slopes = np.concatenate(slopes)
    return float(slopes.min()), float(slopes.max())


# PUMP

def pump_current(levels, iup, idn, low=WINDOW[0], high=WINDOW[1]):
    """Icp as the mean of the up and down currents over the levels inside low to high, in amperes.

    Both currents are given as magnitudes; a negative or zero one is a wiring or sign fault.
    """
    levels = measure._vector(levels, "levels", 2)
    iup = measure._vector(iup, "iup", 2)
    idn = measure._vector(idn, "idn", 2)
    if not levels.size == iup.size == idn.size:
        raise ValueError("levels, iup and idn differ in length")
    if np.any(iup <= 0) or np.any(idn <= 0):
        raise ValueError("a pump current is not positive")
    inside = (levels >= low - 1e-9) & (levels <= high + 1e-9)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two levels between {low} and {high} V")
    return float(0.5 * (iup[inside].mean() + idn[inside].mean()))


# LOADED CONTROL NODE

def capacitance(f, admittance, at):
    """Capacitance Im(Y) / omega at the frequency nearest `at`, in farads."""
    f = measure._vector(f, "f", 1)
    y = np.asarray(admittance, dtype=complex)
    if y.shape != f.shape or not np.all(np.isfinite(y)):
        raise ValueError("the admittance is missing or not finite")
    index = int(np.argmin(np.abs(np.log(f / at))))
    value = float(y[index].imag / (2 * math.pi * f[index]))
    if not value > 0:
        raise ValueError(f"the node holds no capacitance at {f[index]:.3g} Hz ({value:.3e} F)")
    return value


# LOOP

def loop_figures(icp, kvco_low, kvco_high, r, c1, c2, fref, n=N):
    """Crossover at the geometric-mean gain and the margin at each end of the gain range, with the sampling delay."""
    if not 0 < kvco_low <= kvco_high:
        raise ValueError(f"the gain range {kvco_low:.3e} to {kvco_high:.3e} Hz/V is not ordered and positive")
    centre = math.sqrt(kvco_low * kvco_high)
    low = loopfilter.margin_deg(icp, kvco_low, r, c1, c2, n, fref)
    high = loopfilter.margin_deg(icp, kvco_high, r, c1, c2, n, fref)
    return {
        "fc": loopfilter.crossover(icp, centre, r, c1, c2, n),
        "pm_low": low,
        "pm_high": high,
        "pm": min(low, high),
    }


# TUNING FIT

def _basis(band, vctrl):
    b = (np.asarray(band, dtype=float) - B_CENTRE) / B_SCALE
    v = (np.asarray(vctrl, dtype=float) - V_CENTRE) / V_SCALE
    return np.stack([b ** i * v ** j for i in range(3) for j in range(4)], axis=-1)


def fit_tuning(curves, tolerance=2e-3):
    """Coefficients a[i][j] of f = sum a_ij b^i v^j, b = (B - 7.5) / 7.5 and v = (vctrl - 0.55) / 0.35.

    curves maps band to (vctrl, freq). Quadratic in the band and cubic in vctrl; a fit missing any point by
    more than `tolerance` of its frequency fails.
    """
    bands = sorted(curves)
    if len(bands) < 3:
        raise ValueError(f"a fit in the band needs at least three bands, got {len(bands)}")
    rows, values = [], []
    for band in bands:
        vctrl, freq = curves[band]
        vctrl = measure._increasing(vctrl, "vctrl", 4)
        freq = measure._vector(freq, "freq", 4)
        if vctrl.size != freq.size or np.any(freq <= 0):
            raise ValueError(f"band {band}: the curve is garbled")
        rows.append(_basis(np.full(vctrl.size, band), vctrl))
        values.append(freq)
    matrix, values = np.concatenate(rows), np.concatenate(values)
    scale = values.mean()
    coefficients, *_ = np.linalg.lstsq(matrix, values / scale, rcond=None)
    worst = float(np.max(np.abs(matrix @ coefficients - values / scale) / (values / scale)))
    if worst > tolerance:
        raise ValueError(f"the tuning fit misses a point by {worst:.3%}")
    return (coefficients * scale).reshape(3, 4), worst


def tuning(coefficients, band, vctrl):
    """Frequency in Hz from fit_tuning's coefficients."""
    return _basis(band, vctrl) @ np.asarray(coefficients, dtype=float).ravel()


def lock_voltage(coefficients, band, target, low=0.2, high=0.9):
    """Control voltage at which the fitted band reaches the target, by bisection on the rising fit."""
    volts = np.linspace(low, high, 141)
    freq = tuning(coefficients, band, volts)
    if np.any(np.diff(freq) <= 0):
        raise ValueError(f"the fit of band {band} does not rise over {low} to {high} V")
    if not freq[0] <= target <= freq[-1]:
        raise ValueError(f"band {band} spans {freq[0] / 1e9:.4f} to {freq[-1] / 1e9:.4f} GHz, not {target / 1e9:.4f}")
    return float(np.interp(target, freq, volts))


# PHASE STEP AND LOCK

def settle_time(edges, errors, step_time, tolerance, count=10):
    """Time from the step to the first edge after which the error stays within tolerance of its final value."""
    edges = measure._increasing(edges, "edges", 2)
    errors = measure._vector(errors, "errors", 2)
    if edges.size != errors.size:
        raise ValueError("edges and errors differ in length")
    after = edges >= step_time
    if np.count_nonzero(after) < count + 1:
        raise ValueError("too few cycles after the step")
    index = measure.settled(errors[after], tolerance, count)
    return float(edges[after][index] - step_time)


def rise_time(t, v, level, after):
    """First time after `after` at which v rises through level; fails when it never does."""
    t, v = measure._waveform(t, v)
    edges = measure.crossings(t, v, level, "rise")
    edges = edges[edges > after]
    if edges.size == 0:
        raise ValueError(f"the signal never rises through {level} after {after:.3e} s")
    return float(edges[0])
