import numpy as np
import pytest

from jabfwd.filterfit import fit_filter

FREQUENCIES = np.logspace(3, 9, 25)


def admittance(f, r, c1, c2):
    omega = 2j * np.pi * np.asarray(f)
    return omega * c2 + omega * c1 / (1 + omega * r * c1)


def test_nominal_filter():
    r, c1, c2 = fit_filter(FREQUENCIES, admittance(FREQUENCIES, 14e3, 7.2e-12, 0.8e-12))
    assert r == pytest.approx(14e3, rel=1e-3)
    assert c1 == pytest.approx(7.2e-12, rel=1e-3)
    assert c2 == pytest.approx(0.8e-12, rel=1e-3)


def test_c1_and_c2_not_swapped():
    r, c1, c2 = fit_filter(FREQUENCIES, admittance(FREQUENCIES, 7e3, 0.8e-12, 7.2e-12))
    assert c1 == pytest.approx(0.8e-12, rel=1e-3)
    assert c2 == pytest.approx(7.2e-12, rel=1e-3)
    assert r == pytest.approx(7e3, rel=1e-3)


def test_order_of_points_does_not_matter():
    shuffled = FREQUENCIES[::-1]
    r, c1, c2 = fit_filter(shuffled, admittance(shuffled, 14e3, 7.2e-12, 0.8e-12))
    assert r == pytest.approx(14e3, rel=1e-3)


def test_plain_capacitor_is_refused():
    with pytest.raises(ValueError):
        fit_filter(FREQUENCIES, 2j * np.pi * FREQUENCIES * 8e-12)


def test_garbled_inputs_raise():
    with pytest.raises(ValueError):
        fit_filter([1e3], [1j])
    with pytest.raises(ValueError):
        fit_filter(FREQUENCIES, admittance(FREQUENCIES[:-1], 14e3, 7.2e-12, 0.8e-12))
    y = admittance(FREQUENCIES, 14e3, 7.2e-12, 0.8e-12)
    y[3] = np.nan
    with pytest.raises(ValueError):
        fit_filter(FREQUENCIES, y)
