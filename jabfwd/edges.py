import numpy as np

from jabfwd.measure import _waveform, crossings

GRID = 1e-12            # resampling step for the levels, so that they are weighted by time and not by time points
SETTLED = (5, 95)       # percentiles of the resampled wave taken as its low and high levels


def levels(t, v, start, stop):
    """Low and high levels of a clock between start and stop, from the time it spends at each."""
    t, v = _waveform(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the wave ({t[0]:.4g} to {t[-1]:.4g} s)")
    grid = np.arange(start, stop, GRID)
    low, high = np.percentile(np.interp(grid, t, v), SETTLED)
    return float(low), float(high)


def rise_times(t, v, start, stop, minimum_swing=0.1, low_fraction=0.2, high_fraction=0.8):
    """Rise time of every rising edge of v between start and stop, between the given fractions of its swing.

    Each crossing of the midpoint is timed from the last low-fraction crossing before it to the first
    high-fraction crossing after it. A swing below minimum_swing (volts) or a window with no whole edge raises.
    """
    t, v = _waveform(t, v)
    low, high = levels(t, v, start, stop)
    swing = high - low
    if not swing >= minimum_swing:
        raise ValueError(f"the wave swings {swing:.3g} V between start and stop, less than {minimum_swing:.3g} V")
    first, middle, last = (crossings(t, v, low + fraction * swing, "rise")
                           for fraction in (low_fraction, 0.5, high_fraction))
    times = []
    for centre in middle[(middle > start) & (middle < stop)]:
        before = first[first <= centre]
        after = last[last >= centre]
        if before.size and after.size and before[-1] > start and after[0] < stop:
            times.append(after[0] - before[-1])
    if not times:
        raise ValueError("no whole rising edge between start and stop")
    return np.array(times)


def rise_time(t, v, start, stop, minimum_swing=0.1):
    """Median 20-80 % rise time of v between start and stop."""
    return float(np.median(rise_times(t, v, start, stop, minimum_swing)))


def edge_ratio(t, wave, reference, start, stop, minimum_swing=0.1):
    """Median 20-80 % rise time of wave over that of reference, with both times."""
    own = rise_time(t, wave, start, stop, minimum_swing)
    other = rise_time(t, reference, start, stop, minimum_swing)
    return own / other, own, other
