import numpy as np

from jabfwd.measure import crossings, edge_pairs


# LEVELS AND SWING

def cycle_extremes(t, v, edges):
    """Minimum and maximum of v in each interval between successive edges."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if t.shape != v.shape:
        raise ValueError(f"t has {t.size} points but v has {v.size}")
    if edges.size < 3:
        raise ValueError(f"{edges.size} edges, need at least 3 for two whole cycles")
    low, high = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (t >= start) & (t < stop)
        if np.count_nonzero(inside) < 4:
            raise ValueError(f"fewer than 4 samples in the cycle from {start} to {stop}")
        low.append(v[inside].min())
        high.append(v[inside].max())
    return np.array(low), np.array(high)


def swing(t, v, edges):
    """Smallest peak-to-peak swing of v over the cycles between edges."""
    low, high = cycle_extremes(t, v, edges)
    return float(np.min(high - low))


# EDGE RATE

def transition_times(t, v, edges, low_fraction=0.2, high_fraction=0.8):
    """Worst rise and fall times between the given fractions of the median levels of v.

    Every rising and falling crossing of the midpoint inside the edge span is timed from
    the nearest low-fraction crossing before it to the nearest high-fraction crossing after.
    """
    low, high = cycle_extremes(t, v, edges)
    bottom, top = float(np.median(low)), float(np.median(high))
    if not top > bottom:
        raise ValueError("the waveform has no swing")
    span = top - bottom
    levels = [bottom + fraction * span for fraction in (low_fraction, 0.5, high_fraction)]

    worst = {}
    for edge in ("rise", "fall"):
        first, middle, last = (crossings(t, v, level, edge) for level in levels)
        if edge == "fall":
            first, last = last, first
        middle = middle[(middle > edges[0]) & (middle < edges[-1])]
        if middle.size == 0:
            raise ValueError(f"no {edge} edge between the first and last reference edges")
        times = []
        for centre in middle:
            before = first[first <= centre]
            after = last[last >= centre]
            if before.size == 0 or after.size == 0:
                raise ValueError(f"{edge} edge at {centre} lacks a threshold crossing")
            times.append(after[0] - before[-1])
        worst[edge] = float(np.max(times))
    return worst["rise"], worst["fall"]


# ADDED JITTER

def added_jitter(clean_edges, disturbed_edges, period):
    """Peak-to-peak of the edge time difference between a clean and a disturbed copy.

    The mean difference is a fixed delay and does not count. Each clean edge must have
    a disturbed edge within a quarter period, otherwise the copies are not comparable.
    """
    if not period > 0:
        raise ValueError(f"period must be positive, got {period}")
    clean, disturbed = edge_pairs(clean_edges, disturbed_edges)
    difference = disturbed - clean
    if np.max(np.abs(difference - np.median(difference))) > 0.25 * period:
        raise ValueError("an edge has no partner within a quarter period")
    if clean.size < 2:
        raise ValueError("need at least two edges")
    return float(np.ptp(difference))
