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

def loop_figures(gain, kvco_low, kvco_high, r, c1, c2, fref, n=N, delay=0.0):
    """Crossover at the geometric-mean gain and the margin at each end of the gain range.

    gain is the detector and pump's charge per unit phase near lock, in amperes. The half-period sampling
    delay is counted, and delay (the divider chain's) adds its own phase lag at the crossover.
    """
    if not 0 < kvco_low <= kvco_high:
        raise ValueError(f"the gain range {kvco_low:.3e} to {kvco_high:.3e} Hz/V is not ordered and positive")
    if not (math.isfinite(delay) and delay >= 0):
        raise ValueError(f"the chain's delay must be zero or positive, got {delay}")
    centre = math.sqrt(kvco_low * kvco_high)

    def margin(kvco):
        fc = loopfilter.crossover(gain, kvco, r, c1, c2, n)
        return float(180.0 + loopfilter.phase_deg(fc, r, c1, c2, fref) - 360.0 * fc * delay)

    low, high = margin(kvco_low), margin(kvco_high)
    return {
        "fc": loopfilter.crossover(gain, centre, r, c1, c2, n),
        "pm_low": low,
        "pm_high": high,
        "pm": min(low, high),
    }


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


def pump_shape(levels, iup, idn, at):
    """The pump's mean current at each level over its value at `at`, the level of the net-charge runs."""
    levels = measure._increasing(levels, "levels", 2)
    iup = measure._vector(iup, "iup", 2)
    idn = measure._vector(idn, "idn", 2)
    if not levels.size == iup.size == idn.size:
        raise ValueError("levels, iup and idn differ in length")
    if not levels[0] <= at <= levels[-1]:
        raise ValueError(f"{at} V lies outside the levels {levels[0]} to {levels[-1]} V")
    mean = 0.5 * (iup + idn)
    reference = float(np.interp(at, levels, mean))
    if not reference > 0:
        raise ValueError(f"the pump gives no current at {at} V")
    return mean / reference


def net_charge_parameters(phases, charges, levels, iup, idn, vtop, at):
    """netchargepump's parameter line, less fref, from the net charge table and the pump's current table."""
    errors, slopes, kick = charge_slopes(phases, charges)
    if errors.size != 13:
        raise ValueError(f"netchargepump takes 13 phases, got {errors.size}")
    if len(levels) != 7:
        raise ValueError(f"netchargepump takes 7 pump levels, got {len(levels)}")
    shape = pump_shape(levels, iup, idn, at)
    parts = [f"q0={kick:.5e}", f"vtop={vtop:g}"]
    parts += [f"e{k + 1}={error * 1e9:.6f}" for k, error in enumerate(errors)]
    parts += [f"g{k + 1}={slope:.5e}" for k, slope in enumerate(slopes)]
    parts += [f"l{k + 1}={level:.4f}" for k, level in enumerate(levels)]
    parts += [f"h{k + 1}={value:.5f}" for k, value in enumerate(shape)]
    return " ".join(parts)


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


# SETTLED OSCILLATOR

def held_frequency(t, vdiff, start, stop, minimum=8):
    """Mean frequency between the first and last rising zero crossings of vdiff inside [start, stop]."""
    edges = measure.crossings(t, vdiff, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < minimum:
        raise ValueError(f"{edges.size} oscillator cycles from {start:.3e} to {stop:.3e} s, need {minimum}")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def settled_correction(levels, held, fitted, centre):
    """k0 and k1 of held / fitted = 1 + k0 + k1 (v - centre), a straight line through the held levels."""
    levels = measure._vector(levels, "levels", 2)
    held = measure._vector(held, "held", 2)
    fitted = measure._vector(fitted, "fitted", 2)
    if not levels.size == held.size == fitted.size:
        raise ValueError("levels, held and fitted frequencies differ in length")
    if np.any(held <= 0) or np.any(fitted <= 0):
        raise ValueError("a frequency is not positive")
    if np.ptp(levels) <= 0:
        raise ValueError("the held levels must differ")
    k1, k0 = np.polyfit(levels - centre, held / fitted - 1, 1)
    return float(k0), float(k1)


def cycle_offsets(vco_edges, spans, t, vctrl, curve):
    """The oscillator's frequency over each span less the curve's at the span's mean vctrl, in Hz.

    spans holds the edges that bound each span (reference edges of the run). A span with fewer than eight
    oscillator edges is refused.
    """
    vco_edges = measure._increasing(vco_edges, "vco_edges", 2)
    spans = measure._increasing(spans, "spans", 2)
    t, vctrl = measure._waveform(t, vctrl)
    volts, freq = (np.asarray(values, dtype=float) for values in curve)
    offsets, means = [], []
    for begin, end in zip(spans[:-1], spans[1:]):
        inside = vco_edges[(vco_edges >= begin) & (vco_edges <= end)]
        if inside.size < 8:
            raise ValueError(f"{inside.size} oscillator edges from {begin:.3e} to {end:.3e} s, need 8")
        keep = (t >= inside[0]) & (t <= inside[-1])
        mean = float(np.trapezoid(vctrl[keep], t[keep]) / (t[keep][-1] - t[keep][0]))
        if not volts.min() <= mean <= volts.max():
            raise ValueError(f"vctrl {mean:.3f} V lies outside the curve")
        offsets.append((inside.size - 1) / (inside[-1] - inside[0]) - float(np.interp(mean, volts, freq)))
        means.append(mean)
    return np.asarray(offsets), np.asarray(means)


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


def raw_extremes(t, v, start):
    """Lowest and highest v from start on, on the run's own time points."""
    t, v = measure._waveform(t, v)
    after = t >= start
    if np.count_nonzero(after) < 2:
        raise ValueError(f"the run ends before {start:.3e} s")
    return {"vmin": float(v[after].min()), "vmax": float(v[after].max())}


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
