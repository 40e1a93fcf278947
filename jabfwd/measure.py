import math
from pathlib import Path

import numpy as np


class NotSettled(ValueError):
    """Raised when a sequence has not settled before its last values."""


# INPUT CHECKS

def _vector(values, name, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains a value that is not finite")
    return array


def _waveform(t, v):
    t = _vector(t, "t", 2)
    v = _vector(v, "v", 2)
    if t.size != v.size:
        raise ValueError(f"t has {t.size} points but v has {v.size}")
    if np.any(np.diff(t) < 0):
        raise ValueError("t must not decrease")
    return t, v


def _increasing(edges, name, minimum=1):
    edges = _vector(edges, name, minimum)
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} must be strictly increasing")
    return edges


# NGSPICE WRDATA

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Read a table written by ngspice `wrdata` with wr_singlescale and wr_vecnames.

    Keys are the column names as written, the scale first. A complex vector is
    written as two columns under the same name, which are joined into one
    complex array.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no wrdata file {path}")

    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")
    names = lines[0].split()
    if any(_is_number(name) for name in names):
        raise ValueError(f"{path}: the first line is not a header of names (set wr_vecnames)")
    rows = lines[1:]
    if not rows:
        raise ValueError(f"{path} has a header but no data")

    table = np.empty((len(rows), len(names)))
    for number, line in enumerate(rows, start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            table[number - 2] = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: the table contains nan or inf")

    # Pair repeated names into complex columns
    data = {}
    column = 0
    while column < len(names):
        name = names[column]
        if name in data:
            raise ValueError(f"{path}: column {name!r} appears more than once")
        if column + 1 < len(names) and names[column + 1] == name:
            data[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            data[name] = table[:, column]
            column += 1
    return data


# EDGES AND FREQUENCY

def crossings(t, v, level, edge="rise"):
    """Times where v crosses level in the given direction, linearly interpolated."""
    t, v = _waveform(t, v)
    level = float(level)
    if not math.isfinite(level):
        raise ValueError("level must be finite")

    before, after = v[:-1], v[1:]
    if edge == "rise":
        index = np.nonzero((before < level) & (after >= level))[0]
    elif edge == "fall":
        index = np.nonzero((before > level) & (after <= level))[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, level=None, start=0.0):
    """Mean frequency in Hz from the rising crossings after start.

    The default level is midway between the minimum and maximum of v after start.
    """
    t, v = _waveform(t, v)
    window = t >= start
    if np.count_nonzero(window) < 2:
        raise ValueError(f"no data after start = {start}")
    if level is None:
        level = 0.5 * (v[window].min() + v[window].max())

    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= start]
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising crossings of {level} after {start}, need 3")
    return (edges.size - 1) / (edges[-1] - edges[0])


# PHASE ERROR

def edge_pairs(ref_edges, fb_edges):
    """For each ref edge, the fb edge nearest to it."""
    ref_edges = _increasing(ref_edges, "ref_edges")
    fb_edges = _increasing(fb_edges, "fb_edges")

    if fb_edges.size == 1:
        return ref_edges, np.full(ref_edges.size, fb_edges[0])

    after = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1)
    before = after - 1
    nearer_before = np.abs(ref_edges - fb_edges[before]) <= np.abs(fb_edges[after] - ref_edges)
    return ref_edges, fb_edges[np.where(nearer_before, before, after)]


def phase_error(ref_edges, fb_edges):
    """Nearest fb edge minus each ref edge in seconds, positive when fb lags."""
    ref, fb = edge_pairs(ref_edges, fb_edges)
    return fb - ref


# CHARGE

def charge(t, i, t0, t1):
    """Integral of i over [t0, t1] in coulombs, by trapezoids with interpolated ends."""
    t, i = _waveform(t, i)
    t0, t1 = float(t0), float(t1)
    if not t0 < t1:
        raise ValueError(f"empty window [{t0}, {t1}]")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window [{t0}, {t1}] is outside the data [{t[0]}, {t[-1]}]")

    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    currents = np.concatenate(([np.interp(t0, t, i)], i[inside], [np.interp(t1, t, i)]))
    return float(np.sum(0.5 * (currents[1:] + currents[:-1]) * np.diff(times)))


def charge_per_cycle(t, i, edges):
    """Charge between each pair of successive edges."""
    edges = _increasing(edges, "edges", 2)
    return np.array([charge(t, i, start, stop) for start, stop in zip(edges[:-1], edges[1:])])


# MATCHING

def mismatch_pct(iup, idn):
    """Worst 100 * |iup - idn| / mean(|iup|, |idn|) over paired values.

    Both currents must be given in the same direction, since opposite signs
    add in the difference.
    """
    iup = _vector(np.atleast_1d(iup), "iup")
    idn = _vector(np.atleast_1d(idn), "idn")
    if iup.size != idn.size:
        raise ValueError(f"iup has {iup.size} values but idn has {idn.size}")
    mean = 0.5 * (np.abs(iup) + np.abs(idn))
    if np.any(mean == 0):
        raise ValueError("both currents are zero at some point")
    return float(np.max(100.0 * np.abs(iup - idn) / mean))


# SETTLING

def settled(values, tolerance, count):
    """First index from which every value stays within tolerance of the final value.

    The final value is the mean of the last `count` values. NotSettled is raised
    when the settled stretch is shorter than `count` values, because then the
    sequence has not been seen to hold.
    """
    values = _vector(values, "values")
    count = int(count)
    if count < 1:
        raise ValueError(f"count must be at least 1, got {count}")
    if values.size < count:
        raise ValueError(f"{values.size} values, fewer than count = {count}")
    if not tolerance > 0:
        raise ValueError(f"tolerance must be positive, got {tolerance}")

    final = values[-count:].mean()
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    index = 0 if outside.size == 0 else int(outside[-1]) + 1
    if values.size - index < count:
        raise NotSettled(f"within {tolerance} of {final} only for the last {values.size - index} values")
    return index
