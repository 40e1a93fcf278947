import numpy as np

from jabfwd import measure


class NoCrossing(ValueError):
    """Raised when a loop gain never falls through 0 dB inside the sweep."""


# INPUT CHECKS

def _spectrum(freq, values):
    freq = measure._vector(freq, "freq", 2)
    values = np.asarray(values, dtype=complex)
    if values.ndim != 1 or values.size != freq.size:
        raise ValueError(f"freq has {freq.size} points but the response has shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("the response contains a value that is not finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("freq must be positive and strictly increasing")
    return freq, values


# SUPPLY REJECTION

def psrr_db(freq, response, at):
    """Rejection in dB at `at` Hz for the output's response to a unit ac supply.

    The magnitude is interpolated in log frequency, so a positive result means
    the output moves less than the supply.
    """
    freq, response = _spectrum(freq, response)
    at = float(at)
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at} Hz is outside the sweep {freq[0]} to {freq[-1]} Hz")
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise ValueError("the response is exactly zero at some frequency")
    gain_db = np.interp(np.log10(at), np.log10(freq), 20 * np.log10(magnitude))
    return float(-gain_db)


# LOOP GAIN

def loop_margin(freq, gain):
    """Unity-gain frequency and phase margin in degrees of a loop gain.

    The loop gain is the returned signal over the injected one, so a stable
    loop starts with positive gain in dB and a phase near zero. The last
    falling crossing of 0 dB is taken.
    """
    freq, gain = _spectrum(freq, gain)
    magnitude_db = 20 * np.log10(np.maximum(np.abs(gain), 1e-300))
    phase = np.degrees(np.unwrap(np.angle(gain)))

    falling = np.nonzero((magnitude_db[:-1] > 0) & (magnitude_db[1:] <= 0))[0]
    if falling.size == 0:
        raise NoCrossing(f"the loop gain runs from {magnitude_db[0]:.1f} to {magnitude_db[-1]:.1f} dB "
                         "without falling through 0 dB")
    k = int(falling[-1])
    fraction = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
    log_ugf = np.log10(freq[k]) + fraction * (np.log10(freq[k + 1]) - np.log10(freq[k]))
    phase_at = phase[k] + fraction * (phase[k + 1] - phase[k])

    # Unwrapping from a positive start can leave the phase a whole turn off
    margin = (180.0 + phase_at) % 360.0
    return float(10 ** log_ugf), float(margin)


# TRANSIENTS

def settle_time(t, v, start, final, tolerance):
    """Time after `start` from which v stays within `tolerance` of `final` to the end of the data."""
    t, v = measure._waveform(t, v)
    start, final, tolerance = float(start), float(final), float(tolerance)
    if not tolerance > 0:
        raise ValueError(f"tolerance must be positive, got {tolerance}")
    if not t[0] <= start < t[-1]:
        raise ValueError(f"start {start} is outside the data [{t[0]}, {t[-1]}]")

    after = t >= start
    times, values = t[after], v[after]
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == values.size - 1:
        raise ValueError(f"v is still {values[-1] - final:+.4g} from {final} at the end of the data")
    return float(times[last + 1] - start)


def excursion(t, v, start, stop, level):
    """Lowest and highest deviation of v from `level` between start and stop."""
    t, v = measure._waveform(t, v)
    start, stop = float(start), float(stop)
    if not start < stop:
        raise ValueError(f"empty window [{start}, {stop}]")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two points in [{start}, {stop}]")
    deviation = v[inside] - float(level)
    return float(deviation.min()), float(deviation.max())


def drop(t, v, start, stop, level):
    """Largest fall of v below `level` between start and stop, as a positive number (zero if it never falls)."""
    low, _ = excursion(t, v, start, stop, level)
    return max(0.0, -low)
