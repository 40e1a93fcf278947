import math

import numpy as np

from jabfwd import loopfilter, measure, spur


def _positive(value, name):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, got {value}")
    return value


# COMPONENT OF A SAMPLED SEQUENCE

def tone(times, values, frequency, degree=2):
    """Complex amplitude A of the component at frequency, so that values ~ poly(t) + Re(A exp(j 2 pi f t)).

    A polynomial of the given degree is fitted with the tone, because a settling supply or a
    frequency offset leaves a trend under the ripple. The samples must cover at least one period.
    """
    times = measure._increasing(times, "times", degree + 4)
    values = measure._vector(values, "values", degree + 4)
    if times.size != values.size:
        raise ValueError(f"times has {times.size} values but values has {values.size}")
    frequency = _positive(frequency, "frequency")
    # n samples cover n spacings of the waveform
    span = (times[-1] - times[0]) * times.size / (times.size - 1)
    if span * frequency < 0.98:
        raise ValueError(f"the samples span {span * frequency:.2f} periods, fewer than one")

    centre = 0.5 * (times[0] + times[-1])
    scaled = (times - centre) / (times[-1] - times[0])
    angle = 2 * math.pi * frequency * times
    columns = [scaled ** power for power in range(degree + 1)] + [np.cos(angle), np.sin(angle)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return complex(solution[-2], -solution[-1])


def edge_tone(edges, frequency, degree=2):
    """Complex amplitude in seconds of the displacement of a clock's edges at frequency.

    Each edge is compared with an evenly spaced clock, and the fit takes out any offset in its
    period.
    """
    edges = measure._increasing(edges, "edges", degree + 4)
    index = np.arange(edges.size)
    nominal = edges[0] + index * (edges[-1] - edges[0]) / (edges.size - 1)
    return tone(nominal, edges - nominal, frequency, degree)


# EDGE PAIRS

def paired_delays(early, late, ratio=1):
    """Delay of each late edge after its own early edge, when every late edge follows ratio early ones.

    The first late edge is paired with the last early edge before it, and each later one with the
    early edge ratio edges on. A divider that skips shows as a jump and is an error.
    """
    early = measure._increasing(early, "early", 2)
    late = measure._increasing(late, "late", 2)
    if isinstance(ratio, bool) or int(ratio) != ratio or ratio < 1:
        raise ValueError(f"ratio must be a whole number of at least 1, got {ratio}")
    ratio = int(ratio)
    late = late[late > early[0]]
    if late.size < 2:
        raise ValueError("fewer than two late edges after the first early edge")
    first = int(np.searchsorted(early, late[0])) - 1
    index = first + ratio * np.arange(late.size)
    late = late[index < early.size]
    index = index[index < early.size]
    if late.size < 2:
        raise ValueError("too few early edges to pair")
    delays = late - early[index]
    period = (early[-1] - early[0]) / (early.size - 1)
    # A skipped or extra edge moves the delay by a whole period at once, while a drifting delay may
    # cross from one early edge to the next.
    jumps = np.abs(np.diff(delays))
    if np.any(jumps > period / 2):
        raise ValueError(f"the delay jumps by {jumps.max() * 1e12:.1f} ps between neighbouring edges")
    return late, delays


# LOCK OFFSET

def bracketed_zero(grid, start, charges_at):
    """Phase at which the charge a cycle crosses zero, from only as many points of grid as bracket it.

    grid[start] and the point above it are measured first, then one point at a time further down
    while the lowest charge is above zero, or further up while the highest is below it. The zero is
    interpolated between the two neighbours that bracket it, as over the whole grid. charges_at takes
    a list of phases and returns their charges. Returns the phase and the charges measured by phase.
    """
    grid = measure._increasing(grid, "grid", 2)
    if isinstance(start, bool) or int(start) != start or not 0 <= start < grid.size:
        raise ValueError(f"start must index the grid of {grid.size} points, got {start}")
    low = min(int(start), grid.size - 2)
    high = low + 1
    measured = {}

    def add(indices):
        phases = [float(grid[index]) for index in indices]
        charges = list(charges_at(phases))
        if len(charges) != len(phases):
            raise ValueError(f"{len(charges)} charges for {len(phases)} phases")
        measured.update(zip(phases, (float(charge) for charge in charges)))

    add([low, high])
    while True:
        phases = sorted(measured)
        charges = [measured[phase] for phase in phases]
        if np.any(np.diff(charges) <= 0):
            raise ValueError("the charge does not rise with phase")
        if charges[0] > 0 and low > 0:
            low -= 1
            add([low])
        elif charges[-1] < 0 and high < grid.size - 1:
            high += 1
            add([high])
        else:
            return spur.zero_crossing(phases, charges), measured


def sampled_tone(times, values, edges, before, frequency, start, stop, degree=2):
    """Complex amplitude at frequency, from start, of a waveform read once a cycle, `before` each edge.

    Reading at one point of every reference cycle leaves out the ripple at fref and its harmonics, which
    the pump puts on the control voltage each cycle, and keeps the slower component. Only the readings
    from start to stop are fitted, and they must cover a whole period.
    """
    times, values = measure._waveform(times, values)
    edges = measure._increasing(edges, "edges", 2)
    before = float(before)
    if not (math.isfinite(before) and before >= 0):
        raise ValueError(f"before must be finite and not negative, got {before}")
    if not start < stop:
        raise ValueError(f"start {start} is not before stop {stop}")
    reads = edges - before
    reads = reads[(reads >= start) & (reads <= stop)]
    if reads.size and (reads[0] < times[0] or reads[-1] > times[-1]):
        raise ValueError("a reading falls outside the waveform")
    return tone(reads - start, np.interp(reads, times, values), frequency, degree)


# RIPPLE THROUGH THE LOOP

def ripple_jitter(frequency, vco, ref, fb, driver, icp, kvco, r, c1, c2, fref, n=loopfilter.N, vctrl=0.0):
    """Peak-to-peak output edge displacement from the complex amplitudes of each path, and its parts, in seconds.

    vco is the free-running oscillator's edge displacement, which the loop passes through 1 / (1 + G).
    ref and fb are delay changes of the two detector inputs, which reach the output through G / (1 + G)
    with opposite signs. The driver's delay change reaches the output directly. vctrl is the control
    voltage's ripple in volts with the loop open, which the oscillator integrates into phase and the loop
    takes down by 1 / (1 + G). Every amplitude comes from the same ripple, so they add as phasors.
    """
    frequency = _positive(frequency, "frequency")
    amplitudes = [complex(value) for value in (vco, ref, fb, driver, vctrl)]
    if not all(math.isfinite(value.real) and math.isfinite(value.imag) for value in amplitudes):
        raise ValueError("an amplitude is not finite")
    vco, ref, fb, driver, vctrl = amplitudes
    gain = complex(loopfilter.open_loop(frequency, icp, kvco, r, c1, c2, n, fref))
    error = 1 / (1 + gain)
    follow = gain / (1 + gain)
    # a higher control voltage advances the phase, so the edges come earlier
    pushed = -kvco * vctrl / (2j * math.pi * frequency * n * fref)
    parts = {"vco": error * vco, "ref": follow * ref, "fb": -follow * fb, "driver": driver, "vctrl": error * pushed}
    total = sum(parts.values())
    return 2 * abs(total), {name: 2 * abs(value) for name, value in parts.items()}


# IMPULSE SENSITIVITY

def kick_response(edges, kicks, charge, count=6, gap=6):
    """Phase in the cycle of each kick (0 to 1 from a rising crossing) and the phase it moves the oscillator by, per coulomb.

    Lines are fitted to the `count` crossings before each kick and to `count` crossings starting `gap`
    crossings after it, so that the tank's amplitude has settled again. The phase moves forward
    (positive) when the edges come earlier.
    """
    edges = measure._increasing(edges, "edges", 2 * count + gap)
    kicks = measure._increasing(kicks, "kicks", 1)
    charge = float(charge)
    if not (math.isfinite(charge) and charge != 0):
        raise ValueError(f"charge must be finite and not zero, got {charge}")
    phases, shifts = [], []
    for kick in kicks:
        after = int(np.searchsorted(edges, kick))
        if after < count or after + gap + count > edges.size:
            raise ValueError(f"the kick at {kick:.4e} s has too few crossings around it")
        before_index = np.arange(after - count, after)
        after_index = np.arange(after + gap, after + gap + count)
        early = np.polyfit(before_index, edges[before_index], 1)
        late = np.polyfit(after_index, edges[after_index], 1)
        period = early[0]
        if abs(late[0] / period - 1) > 0.01:
            raise ValueError(f"the period changed by {100 * (late[0] / period - 1):.2f} % over a kick")
        # both lines at the index of the first crossing after the kick
        shift = np.polyval(late, after) - np.polyval(early, after)
        phases.append((kick - edges[after - 1]) / period % 1.0)
        shifts.append(-2 * math.pi * shift / period / charge)
    return np.array(phases), np.array(shifts)


def oscillator_noise(f, phases, sensitivity, current_phases, current_psd, nodes=2):
    """One-sided phase noise in rad^2/Hz of a free-running oscillator from its sensitivity and its noise currents.

    sensitivity (rad/C) is known at `phases` of the cycle and current_psd (A^2/Hz, one row for each of
    `current_phases`, one column for each f) at the cycle's bias points. The mean over the cycle of their
    product is taken, and `nodes` equal tank nodes, half a cycle apart, add their shares.
    """
    f = measure._increasing(f, "f", 1)
    if f[0] <= 0:
        raise ValueError("frequencies must be positive")
    phases = measure._vector(phases, "phases", 2)
    sensitivity = measure._vector(sensitivity, "sensitivity", 2)
    current_phases = measure._vector(current_phases, "current_phases", 2)
    current_psd = np.asarray(current_psd, dtype=float)
    if phases.size != sensitivity.size:
        raise ValueError("phases and sensitivity differ in length")
    if current_psd.shape != (current_phases.size, f.size) or not np.all(np.isfinite(current_psd)):
        raise ValueError(f"current_psd must be finite with shape {(current_phases.size, f.size)}")
    if np.any(current_psd < 0):
        raise ValueError("a noise density is negative")
    if np.any((phases < 0) | (phases >= 1)) or np.any((current_phases < 0) | (current_phases >= 1)):
        raise ValueError("phases must lie in [0, 1)")

    # the sensitivity is taken at each bias point's phase, wrapping round the cycle
    order = np.argsort(phases)
    squared = np.interp(current_phases, phases[order], sensitivity[order] ** 2, period=1.0)
    mean = np.mean(squared[:, None] * current_psd, axis=0)
    return nodes * mean / (2 * math.pi * f) ** 2


# LOOP SHAPING

def pump_noise(f, current_psd, duty, icp, kvco, r, c1, c2, fref, n=loopfilter.N):
    """Output phase noise in rad^2/Hz from the pump's noise current while it is on for `duty` of each cycle."""
    f = measure._increasing(f, "f", 1)
    current_psd = measure._vector(current_psd, "current_psd", f.size)
    if current_psd.size != f.size or np.any(current_psd < 0):
        raise ValueError("current_psd must have one value for each f, none negative")
    if not 0 < duty <= 1:
        raise ValueError(f"duty must be in (0, 1], got {duty}")
    follow = np.abs(loopfilter.phase_transfer(f, icp, kvco, r, c1, c2, n, fref))
    return current_psd * duty * (2 * math.pi * n / icp) ** 2 * follow ** 2


def resistor_noise(f, temperature, icp, kvco, r, c1, c2, fref, n=loopfilter.N):
    """Output phase noise in rad^2/Hz from the thermal noise of the filter's R, at temperature in C."""
    f = measure._increasing(f, "f", 1)
    kelvin = float(temperature) + 273.15
    if not kelvin > 0:
        raise ValueError(f"temperature {temperature} C is below absolute zero")
    s = 2j * math.pi * f
    to_vctrl = c1 / (c1 + c2 + s * r * c1 * c2)
    error = loopfilter.error_transfer(f, icp, kvco, r, c1, c2, n, fref)
    return 4 * 1.380649e-23 * kelvin * r * np.abs(to_vctrl) ** 2 * (kvco / f) ** 2 * error ** 2


def shaped_oscillator_noise(f, open_loop_noise, icp, kvco, r, c1, c2, fref, n=loopfilter.N):
    """The free-running oscillator's phase noise as the loop leaves it at the output."""
    f = measure._increasing(f, "f", 1)
    open_loop_noise = measure._vector(open_loop_noise, "open_loop_noise", f.size)
    return open_loop_noise * loopfilter.error_transfer(f, icp, kvco, r, c1, c2, n, fref) ** 2


# INTEGRATION

def jitter_rms(f, phase_noise, carrier, low, high):
    """rms jitter in seconds of a one-sided phase noise (rad^2/Hz) integrated from low to high.

    The spectrum is interpolated linearly in log-log between its points, which must cover low to high.
    """
    f = measure._increasing(f, "f", 2)
    phase_noise = measure._vector(phase_noise, "phase_noise", 2)
    if phase_noise.size != f.size:
        raise ValueError(f"f has {f.size} points but phase_noise has {phase_noise.size}")
    if np.any(phase_noise <= 0) or f[0] <= 0:
        raise ValueError("frequencies and noise must be positive")
    carrier = _positive(carrier, "carrier")
    low, high = _positive(low, "low"), _positive(high, "high")
    if not (f[0] <= low < high <= f[-1] * (1 + 1e-12)):
        raise ValueError(f"the spectrum spans {f[0]:.3g} to {f[-1]:.3g} Hz, not {low:.3g} to {high:.3g} Hz")

    grid = np.geomspace(low, high, 2000)
    values = np.exp(np.interp(np.log(grid), np.log(f), np.log(phase_noise)))
    # exact integral of a power law between neighbouring grid points
    slope = np.log(values[1:] / values[:-1]) / np.log(grid[1:] / grid[:-1])
    flat = np.abs(slope + 1) < 1e-9
    area = np.where(flat, values[:-1] * grid[:-1] * np.log(grid[1:] / grid[:-1]),
                    values[:-1] * grid[:-1] / np.where(flat, 1.0, slope + 1)
                    * ((grid[1:] / grid[:-1]) ** (slope + 1) - 1))
    return math.sqrt(float(np.sum(area))) / (2 * math.pi * carrier)
