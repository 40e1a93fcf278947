import math

import numpy as np

from jabfwd import loopfilter, measure

N = 32
WINDOW = (0.22, 0.88)
F_SCALE = 8e9
V_CENTRE, V_SCALE = 0.55, 0.35
DEGREE = 5              # of the tank law in vctrl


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

    Both currents are given as magnitudes; a negative or zero one inside the window is a wiring or sign fault.
    """
    levels = measure._vector(levels, "levels", 2)
    iup = measure._vector(iup, "iup", 2)
    idn = measure._vector(idn, "idn", 2)
    if not levels.size == iup.size == idn.size:
        raise ValueError("levels, iup and idn differ in length")
    inside = (levels >= low - 1e-9) & (levels <= high + 1e-9)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two levels between {low} and {high} V")
    if np.any(iup[inside] <= 0) or np.any(idn[inside] <= 0):
        raise ValueError("a pump current inside the window is not positive")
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
    """Columns of (F_SCALE / f)^2: powers of v, the four band bits, and the band times v and v^2."""
    band = np.asarray(band, dtype=float)
    v = (np.asarray(vctrl, dtype=float) - V_CENTRE) / V_SCALE
    band, v = np.broadcast_arrays(band, v)
    bits = [np.floor(band / 2 ** k) % 2 for k in range(4)]
    share = band / 15
    return np.stack([v ** j for j in range(DEGREE + 1)] + bits + [share * v, share * v * v], axis=-1)


def fit_tuning(curves, tolerance=3e-3):
    """Coefficients of the tank law (F_SCALE / f)^2 = sum a_j v^j + sum c_k bit_k + B / 15 (d_1 v + d_2 v^2).

    v = (vctrl - 0.55) / 0.35. The capacitor bits add to the tank's capacitance, so they add to 1/f^2; the
    cross terms let the varactor's share change with the band, but not its turn to move along vctrl, so a
    varactor whose turn shifts with the band leaves a miss of a few tenths of a percent. curves maps band to
    (vctrl, freq). A fit that misses any point by more than `tolerance` (about half a band step), or bands that
    do not separate the four bit weights, fail. Returns the coefficients in the order of the basis and the
    worst miss.
    """
    bands = sorted(curves)
    rows, values = [], []
    for band in bands:
        if not 0 <= int(band) <= 15:
            raise ValueError(f"band {band} is outside 0 to 15")
        vctrl, freq = curves[band]
        vctrl = measure._increasing(vctrl, "vctrl", 4)
        freq = measure._vector(freq, "freq", 4)
        if vctrl.size != freq.size or np.any(freq <= 0):
            raise ValueError(f"band {band}: the curve is garbled")
        rows.append(_basis(np.full(vctrl.size, band), vctrl))
        values.append((F_SCALE / freq) ** 2)
    matrix, values = np.concatenate(rows), np.concatenate(values)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ValueError(f"bands {bands} do not separate every coefficient of the fit")
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    worst = float(np.max(np.abs(np.sqrt(values / (matrix @ coefficients)) - 1)))
    if worst > tolerance:
        raise ValueError(f"the tuning fit misses a point by {worst:.3%}")
    return coefficients, worst


def tuning(coefficients, band, vctrl):
    """Frequency in Hz from fit_tuning's coefficients."""
    inverse = _basis(band, vctrl) @ np.asarray(coefficients, dtype=float)
    if np.any(inverse <= 0):
        raise ValueError("the fit gives no frequency here")
    return F_SCALE / np.sqrt(inverse)


def lock_voltage(coefficients, band, target, low=0.2, high=0.9):
    """Control voltage at which the fitted band reaches the target.

    The band must cross the target exactly once between low and high, and rising.
    """
    volts = np.linspace(low, high, 701)
    above = tuning(coefficients, band, volts) > target
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if changes.size != 1 or above[0]:
        raise ValueError(f"band {band} does not rise through {target / 1e9:.4f} GHz once between {low} and {high} V")
    index = int(changes[0])
    freq = tuning(coefficients, band, volts[index:index + 2])
    return float(np.interp(target, freq, volts[index:index + 2]))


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


# TEMPERATURE

def temperature_coefficients(reference, ratios):
    """tc1 and tc2 of f(T) / f(reference) = 1 + tc1 (T - reference) + tc2 (T - reference)^2.

    ratios maps two temperatures other than the reference to the frequency ratio measured there.
    """
    points = [(float(temp) - reference, float(ratio)) for temp, ratio in ratios.items()]
    if len(points) != 2 or any(abs(dt) < 1 for dt, _ in points):
        raise ValueError(f"need two temperatures away from {reference} C, got {sorted(ratios)}")
    if not all(math.isfinite(ratio) and ratio > 0 for _, ratio in points):
        raise ValueError("a frequency ratio is not positive and finite")
    matrix = np.array([[dt, dt * dt] for dt, _ in points])
    values = np.array([ratio - 1 for _, ratio in points])
    tc1, tc2 = np.linalg.solve(matrix, values)
    return float(tc1), float(tc2)


# DRIFT RAMP

def band_codes(t, bits, hold=1e-9):
    """Times and values of the band code, from the four bit waveforms (0 to 1), least significant first.

    A code held for less than `hold` is a passing state of the bits and is dropped.
    """
    if len(bits) != 4:
        raise ValueError(f"need four band bits, got {len(bits)}")
    t = measure._vector(t, "t", 2)
    code = np.zeros(t.size, dtype=int)
    for weight, bit in enumerate(bits):
        bit = measure._vector(bit, "bit", 2)
        if bit.size != t.size:
            raise ValueError("a band bit and t differ in length")
        code += (bit > 0.5).astype(int) << weight
    starts = np.concatenate(([0], np.nonzero(np.diff(code))[0] + 1))
    ends = np.concatenate((starts[1:], [t.size - 1]))
    times, values = [], []
    for start, end in zip(starts, ends):
        if t[end] - t[start] < hold and end != t.size - 1:
            continue
        if not values or values[-1] != code[start]:
            times.append(float(t[start]))
            values.append(int(code[start]))
    return np.array(times), np.array(values)


def drift_figures(t, vctrl, bits, lock, start):
    """Lowest and highest vctrl, band steps and lock losses from `start` to the end of the run.

    Lock must be high at the start, because a ramp that begins out of lock tells nothing.
    """
    t, vctrl = measure._waveform(t, vctrl)
    lock = measure._vector(lock, "lock", 2)
    if lock.size != t.size:
        raise ValueError("lock and t differ in length")
    after = t >= start
    if np.count_nonzero(after) < 2:
        raise ValueError(f"the run ends before the ramp starts at {start:.3e} s")
    if lock[after][0] < 0.5:
        raise ValueError("the loop is not locked when the ramp starts")
    times, codes = band_codes(t[after], [np.asarray(bit)[after] for bit in bits])
    losses = measure.crossings(t[after], lock[after], 0.5, "fall").size
    return {
        "vmin": float(vctrl[after].min()),
        "vmax": float(vctrl[after].max()),
        "band_steps": int(codes.size - 1),
        "lock_losses": int(losses),
    }
