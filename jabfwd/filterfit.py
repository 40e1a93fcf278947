import numpy as np


def fit_filter(f, admittance):
    """R, C1 and C2 of the loop filter from its admittance at the control node.

    Y = jwC2 + jwC1 / (1 + jwRC1). The lowest frequency gives C1 + C2 and the highest gives
    1/R and C2, so the points must span the filter's zero by a decade or more on each side.
    """
    f = np.asarray(f, dtype=float)
    y = np.asarray(admittance, dtype=complex)
    if f.ndim != 1 or f.size < 2 or f.size != y.size:
        raise ValueError("need at least two frequencies, each with an admittance")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(y)) and np.all(f > 0)):
        raise ValueError("frequencies and admittances must be finite, frequencies positive")
    order = np.argsort(f)
    f, y = f[order], y[order]
    omega = 2 * np.pi * f

    total = y[0].imag / omega[0]
    high = y[-1]
    conductance = high.real
    if total <= 0 or conductance <= 0:
        raise ValueError("the admittance is not that of a series R-C1 with C2 across")
    r = 1 / conductance
    c2 = high.imag / omega[-1]
    c1 = total - c2
    if c2 <= 0 or c1 <= 0:
        raise ValueError("the admittance gives no positive C1 and C2")

    # Fixed-point refinement with the full expression at both ends
    for _ in range(20):
        series = 1j * omega[-1] * c1 / (1 + 1j * omega[-1] * r * c1)
        r = 1 / (1 / r + (high - 1j * omega[-1] * c2 - series).real)
        low_series = 1j * omega[0] * c1 / (1 + 1j * omega[0] * r * c1)
        c2 = (high.imag - series.imag) / omega[-1]
        c1 = c1 + (y[0].imag - omega[0] * c2 - low_series.imag) / omega[0]

    model = 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r * c1)
    worst = float(np.max(np.abs(model - y) / np.abs(y)))
    if worst > 0.05:
        raise ValueError(f"the fit misses the admittance by {worst:.1%}")
    return r, c1, c2
