import re
from pathlib import Path

import numpy as np

from jabfwd.measure import crossings, read_wrdata

# Stage outputs in chain order, with the edge that clocks the next stage
STAGES = [("d1", "fall"), ("d2", "rise"), ("c2c", "rise"), ("t2", "rise"), ("fb", "rise")]


# EDGE CHECKS

def _edges(edges, name, minimum):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} edges, got {edges.size}")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} contains a value that is not finite")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} must be strictly increasing")
    return edges


# RATIO, DUTY AND DELAY

def ratio(in_edges, out_edges):
    """Input cycles in each output cycle, which must be the same for every cycle."""
    in_edges = _edges(in_edges, "in_edges", 2)
    out_edges = _edges(out_edges, "out_edges", 2)
    out_edges = out_edges[(out_edges > in_edges[0]) & (out_edges < in_edges[-1])]
    if out_edges.size < 2:
        raise ValueError("fewer than two output edges lie within the input edges")

    counts = np.diff(np.searchsorted(in_edges, out_edges))
    if counts[0] == 0 or np.any(counts != counts[0]):
        raise ValueError(f"output cycles hold {sorted(set(counts.tolist()))} input cycles")
    return int(counts[0])


def duty(t, v, level):
    """Mean fraction of each rise-to-rise cycle that v spends above level."""
    rises = _edges(crossings(t, v, level, "rise"), "rising edges", 3)
    falls = crossings(t, v, level, "fall")
    periods = np.diff(rises)
    if np.ptp(periods) > 0.1 * np.median(periods):
        raise ValueError(f"periods range from {periods.min():.4g} to {periods.max():.4g} s")

    fractions = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} falling edges between rises at {start:.4g} and {stop:.4g}")
        fractions.append((inside[0] - start) / (stop - start))
    return float(np.mean(fractions))


def stage_delay(in_edges, out_edges):
    """Median time from the latest input edge to each output edge.

    The spread must stay below half the shortest input period, since a larger
    one means the output does not follow one fixed input edge.
    """
    in_edges = _edges(in_edges, "in_edges", 2)
    out_edges = _edges(out_edges, "out_edges", 1)
    out_edges = out_edges[out_edges > in_edges[0]]
    if out_edges.size == 0:
        raise ValueError("no output edge follows an input edge")

    latest = in_edges[np.searchsorted(in_edges, out_edges) - 1]
    delays = out_edges - latest
    if np.ptp(delays) > 0.5 * np.min(np.diff(in_edges)):
        raise ValueError(f"delays spread from {delays.min():.4g} to {delays.max():.4g} s")
    return float(np.median(delays))


# FIGURES

def measured(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, flags=re.M)
    if not match:
        raise ValueError(f"measure {name} is missing from the ngspice output")
    return float(match.group(1))


def figures(folder, log, vdd, vref, settle=10e-9):
    vregd = 2 * vref
    data = read_wrdata(Path(folder) / "divchain.dat")
    t = data["time"]
    window = t >= settle
    if np.count_nonzero(window) < 2:
        raise ValueError(f"the run ends before {settle} s")
    t = t[window]

    def node(name):
        return data[f"v({name})"][window]

    waves = {
        "in": (node("ckp") - node("ckn"), 0.0),
        "d1": (node("xchain.d1p") - node("xchain.d1n"), 0.0),
        "d2": (node("xchain.d2p") - node("xchain.d2n"), 0.0),
        "c2c": (node("xchain.c2c"), vregd / 2),
        "t2": (node("xchain.t2"), vregd / 2),
        "fb": (node("fb"), vregd / 2),
    }
    rises = {name: crossings(t, wave, level, "rise") for name, (wave, level) in waves.items()}

    out = {"divchain.ratio": ratio(rises["in"], rises["fb"])}
    out["divchain.div1_ratio"] = ratio(rises["in"], rises["d1"])
    out["divchain.div2_ratio"] = ratio(rises["d1"], rises["d2"])
    out["divchain.c2c_duty_pct"] = 100 * duty(t, *waves["c2c"])

    # Each stage is timed from the input edge that clocks it. xdiv1 changes state on
    # the falling edge of ckp - ckn, when its slave latch opens.
    total = 0.0
    previous, edge = "in", "fall"
    for name, next_edge in STAGES:
        wave, level = waves[name]
        source, source_level = waves[previous]
        delay = stage_delay(crossings(t, source, source_level, edge), crossings(t, wave, level, next_edge))
        out[f"divchain.delay_{name}_ps"] = 1e12 * delay
        total += delay
        previous, edge = name, next_edge
    out["divchain.delay_ps"] = 1e12 * total

    supplies = {"div1": vdd, "div2": vdd, "c2c": vregd, "tspc2": vregd, "div4": vregd}
    for stage, supply in supplies.items():
        power = supply * measured(log, f"i_{stage}")
        if stage in ("div1", "div2", "c2c"):
            power += vdd * measured(log, f"ib_{stage}")
        out[f"divchain.power_{stage}_mw"] = 1e3 * power
    return out
