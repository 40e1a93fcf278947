import numpy as np

from jabfwd import measure


def cycle_errors(ref_edges, fb_edges, start):
    """Phase error (fb minus ref, positive when fb lags) for each ref edge from start on."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    ref_edges = ref_edges[ref_edges >= start]
    if ref_edges.size == 0:
        raise ValueError(f"no ref edge after {start}")
    return ref_edges, measure.phase_error(ref_edges, fb_edges)


def lock_state(errors, window, spread, offset):
    """1 when the last `window` phase errors stay within +-spread of their mean and the mean within +-offset."""
    errors = np.asarray(errors, dtype=float)
    if window < 2:
        raise ValueError("the lock window needs at least two cycles")
    if errors.size < 2 * window:
        raise ValueError(f"{errors.size} cycles of phase error, need at least {2 * window}")
    if not np.all(np.isfinite(errors)):
        raise ValueError("phase error is not finite")
    tail = errors[-window:]
    mean = float(tail.mean())
    held = bool(np.all(np.abs(tail - mean) <= spread) and abs(mean) <= offset)
    return int(held), mean, float(np.abs(tail - mean).max())


def cycles_per_ref(vco_edges, fb_edges, start):
    """Oscillator edges counted between the first and last fb edge after start, per fb cycle.

    Each fb edge is moved back by the same time, so that the first one falls midway between two oscillator
    edges. An fb edge that lands within a few ps of an oscillator edge would otherwise count 31 or 33 as the
    divider's delay drifts by a few ps a cycle, though the chain still divides by 32.
    """
    vco_edges = np.asarray(vco_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    fb_edges = fb_edges[fb_edges >= start]
    if fb_edges.size < 2:
        raise ValueError(f"{fb_edges.size} fb edges after {start}, need 2")
    if vco_edges.size < 2 or vco_edges[1] > fb_edges[0] or vco_edges[-1] < fb_edges[-1]:
        raise ValueError("the oscillator edges do not span the fb cycles")
    after = int(np.searchsorted(vco_edges, fb_edges[0]))
    before = vco_edges[after - 1]
    period = vco_edges[after] - before
    shift = (fb_edges[0] - before) - 0.5 * period
    counts = np.diff(np.searchsorted(vco_edges, fb_edges - shift))
    return float(counts.mean()), counts


def farthest_count(counts, divide):
    """The count farthest from divide, the earlier one where two are as far, so one long and one short cycle
    can't average back to the ratio."""
    counts = np.asarray(counts)
    if counts.size == 0:
        raise ValueError("no counted cycle")
    return int(counts[int(np.argmax(np.abs(counts - divide)))])


def correction_sign(t, vctrl, t_enable, first_error, ref_period, cycles=3):
    """1 when vctrl moves, over the first cycles after the pump is enabled, in the sense that undoes the error.

    A positive error (fb lagging) must raise vctrl, which speeds the oscillator up.
    """
    t = np.asarray(t, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if t.size != vctrl.size or t.size < 2:
        raise ValueError("t and vctrl must be of one length, at least 2")
    end = t_enable + cycles * ref_period
    if t[0] > t_enable or t[-1] < end:
        raise ValueError("the waveform does not cover the first cycles after enable")
    if first_error == 0:
        raise ValueError("a zero starting error has no sign to correct")
    before = np.interp(t_enable, t, vctrl)
    after = np.interp(end, t, vctrl)
    move = after - before
    return int(np.sign(move) == np.sign(first_error) and move != 0), float(move)


def stage_delay(input_edges, output_edges):
    """Median time from each output edge back to the last input edge before it.

    Give the input's crossings of both directions, so the answer holds for a stage whose delay is below half
    its input period whichever input edge drives it.
    """
    input_edges = np.sort(np.asarray(input_edges, dtype=float))
    output_edges = np.asarray(output_edges, dtype=float)
    if input_edges.size < 2 or output_edges.size < 2:
        raise ValueError("need at least two input and two output edges")
    if not (np.all(np.isfinite(input_edges)) and np.all(np.isfinite(output_edges))):
        raise ValueError("edges must be finite")
    output_edges = output_edges[output_edges > input_edges[0]]
    if output_edges.size < 2:
        raise ValueError("fewer than two output edges follow an input edge")
    last = input_edges[np.searchsorted(input_edges, output_edges) - 1]
    return float(np.median(output_edges - last))


def chain_delay(t, signals):
    """Delay of a divider chain, stage by stage, from a list of its signals in order (each centred on zero).

    Each stage's delay is taken from its output's rising edges back to the last input edge of either
    direction, so a divider's delay below half its input period counts whichever input edge drives it.
    """
    if len(signals) < 2:
        raise ValueError("a chain needs at least an input and an output")
    total = 0.0
    for before, after in zip(signals[:-1], signals[1:]):
        both = np.sort(np.concatenate([measure.crossings(t, before, 0.0, edge) for edge in ("rise", "fall")]))
        total += stage_delay(both, measure.crossings(t, after, 0.0, "rise"))
    return total
