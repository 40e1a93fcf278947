import math

import numpy as np

from jabfwd import loopfilter, measure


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

    The first late edge is paired with the last early edge before it. A pair count that changes
    along the run (a divider that skips or a pairing that slips by an edge) is an error.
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
    between = np.searchsorted(early, late[1:]) - np.searchsorted(early, late[:-1])
    if np.any(between != ratio):
        raise ValueError(f"early edges between late ones run {between.min()} to {between.max()}, not {ratio}")
    delays = late - early[index]
    period = (early[-1] - early[0]) / (early.size - 1)
    if np.ptp(delays) > period / 2:
        raise ValueError(f"the delay moves by {np.ptp(delays) * 1e12:.1f} ps, half a period or more")
    return late, delays


# RIPPLE THROUGH THE LOOP

def ripple_jitter(frequency, vco, ref, fb, driver, icp, kvco, r, c1, c2, fref, n=loopfilter.N):
    """Peak-to-peak output edge displacement from the complex amplitudes of each path, and its parts, in seconds.

    vco is the free-running oscillator's edge displacement, which the loop passes through 1 / (1 + G).
    ref and fb are delay changes of the two detector inputs, which reach the output through G / (1 + G)
    with opposite signs. The driver's delay change reaches the output directly. Every amplitude comes
    from the same ripple, so they add as phasors.
    """
    frequency = _positive(frequency, "frequency")
    amplitudes = [complex(value) for value in (vco, ref, fb, driver)]
    if not all(math.isfinite(value.real) and math.isfinite(value.imag) for value in amplitudes):
        raise ValueError("an amplitude is not finite")
    vco, ref, fb, driver = amplitudes
    gain = complex(loopfilter.open_loop(frequency, icp, kvco, r, c1, c2, n, fref))
    error = 1 / (1 + gain)
    follow = gain / (1 + gain)
    parts = {"vco": error * vco, "ref": follow * ref, "fb": -follow * fb, "driver": driver}
    total = sum(parts.values())
    return 2 * abs(total), {name: 2 * abs(value) for name, value in parts.items()}
