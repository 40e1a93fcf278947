import math

import numpy as np
import pytest

from jabfwd import ldo


def one_pole_loop(freq, ugf_guess=1e6, pole=3e6):
    """Integrator with a second pole: T = wu / s / (1 + s / wp)."""
    s = 2j * np.pi * freq
    return (2 * np.pi * ugf_guess) / s / (1 + s / (2 * np.pi * pole))


def exact_margin(ugf_guess=1e6, pole=3e6):
    # |T| = 1 gives f^4 / pole^2 + f^2 - ugf_guess^2 = 0
    a = 1 / pole**2
    f = math.sqrt((-1 + math.sqrt(1 + 4 * a * ugf_guess**2)) / (2 * a))
    return f, 90 - math.degrees(math.atan(f / pole))


# SUPPLY REJECTION

def test_psrr_of_a_flat_tenth_is_20_db():
    freq = np.logspace(5, 9, 81)
    assert ldo.psrr_db(freq, np.full(freq.size, 0.1 + 0j), 25e6) == pytest.approx(20.0, abs=1e-9)
    assert ldo.psrr_db(freq, np.full(freq.size, 0.05j), 25e6) == pytest.approx(26.02, abs=0.01)


def test_psrr_interpolates_in_log_frequency():
    freq = np.array([1e7, 1e8])
    response = np.array([0.01, 0.1])  # rises 20 dB a decade
    assert ldo.psrr_db(freq, response, 25e6) == pytest.approx(40 - 20 * math.log10(2.5), abs=1e-9)


def test_psrr_is_negative_when_the_output_moves_more_than_the_supply():
    freq = np.logspace(6, 8, 21)
    assert ldo.psrr_db(freq, np.full(freq.size, 2.0), 25e6) == pytest.approx(-6.02, abs=0.01)


def test_psrr_rejects_bad_input():
    freq = np.logspace(6, 8, 21)
    with pytest.raises(ValueError):
        ldo.psrr_db(freq, np.full(freq.size, 0.1), 1e9)
    with pytest.raises(ValueError):
        ldo.psrr_db(freq, np.full(freq.size - 1, 0.1), 25e6)
    with pytest.raises(ValueError):
        ldo.psrr_db(freq[::-1], np.full(freq.size, 0.1), 25e6)
    bad = np.full(freq.size, 0.1 + 0j)
    bad[3] = np.nan
    with pytest.raises(ValueError):
        ldo.psrr_db(freq, bad, 25e6)


# LOOP GAIN

def test_margin_of_a_known_two_pole_loop():
    freq = np.logspace(3, 9, 601)
    ugf, margin = ldo.loop_margin(freq, one_pole_loop(freq))
    expected_ugf, expected_margin = exact_margin()
    assert ugf == pytest.approx(expected_ugf, rel=0.005)
    assert margin == pytest.approx(expected_margin, abs=0.3)


def test_margin_falls_as_the_second_pole_comes_in():
    freq = np.logspace(3, 9, 601)
    _, wide = ldo.loop_margin(freq, one_pole_loop(freq, pole=10e6))
    _, narrow = ldo.loop_margin(freq, one_pole_loop(freq, pole=1e6))
    assert wide > 80 and narrow < 55
    assert wide == pytest.approx(exact_margin(pole=10e6)[1], abs=0.3)
    assert narrow == pytest.approx(exact_margin(pole=1e6)[1], abs=0.3)


def test_margin_of_a_loop_that_never_crosses_raises():
    freq = np.logspace(3, 6, 31)
    with pytest.raises(ldo.NoCrossing):
        ldo.loop_margin(freq, one_pole_loop(freq, ugf_guess=1e8))
    with pytest.raises(ValueError):
        ldo.loop_margin(freq, one_pole_loop(freq)[:-1])


# TRANSIENTS

def first_order(tau=100e-9, start=1e-6, stop=3e-6, final=1.0):
    t = np.linspace(0, stop, 30001)
    v = np.where(t < start, 0.0, final * (1 - np.exp(-(t - start) / tau)))
    return t, v


def test_settle_time_of_a_first_order_rise():
    t, v = first_order()
    assert ldo.settle_time(t, v, 1e-6, 1.0, 0.02) == pytest.approx(100e-9 * math.log(50), rel=0.01)
    assert ldo.settle_time(t, v, 1e-6, 1.0, 0.01) == pytest.approx(100e-9 * math.log(100), rel=0.01)


def test_settle_time_fails_when_the_end_is_still_outside():
    t, v = first_order(tau=1e-6)
    with pytest.raises(ValueError):
        ldo.settle_time(t, v, 1e-6, 1.0, 0.02)
    with pytest.raises(ValueError):
        ldo.settle_time(t, v, 5e-6, 1.0, 0.02)
    with pytest.raises(ValueError):
        ldo.settle_time(t, v, 1e-6, 1.0, 0.0)


def test_excursion_in_both_orders():
    t = np.linspace(0, 1e-6, 1001)
    dip_first = 1.0 - 0.2 * np.exp(-((t - 0.3e-6) / 20e-9) ** 2) + 0.05 * np.exp(-((t - 0.6e-6) / 20e-9) ** 2)
    peak_first = 1.0 + 0.05 * np.exp(-((t - 0.3e-6) / 20e-9) ** 2) - 0.2 * np.exp(-((t - 0.6e-6) / 20e-9) ** 2)
    for v in (dip_first, peak_first):
        low, high = ldo.excursion(t, v, 0.1e-6, 0.9e-6, 1.0)
        assert low == pytest.approx(-0.2, abs=1e-3)
        assert high == pytest.approx(0.05, abs=1e-3)


def test_excursion_rejects_an_empty_window():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        ldo.excursion(t, np.ones(11), 0.5e-6, 0.4e-6, 1.0)
    with pytest.raises(ValueError):
        ldo.excursion(t, np.ones(11), 0.51e-6, 0.55e-6, 1.0)


def test_drop_is_positive_and_ignores_a_peak_in_either_order():
    t = np.linspace(0, 1e-6, 1001)
    dip = 0.03 * np.exp(-((t - 0.3e-6) / 20e-9) ** 2)
    bump = 0.08 * np.exp(-((t - 0.6e-6) / 20e-9) ** 2)
    assert ldo.drop(t, 1.0 - dip + bump, 0.1e-6, 0.9e-6, 1.0) == pytest.approx(0.03, abs=1e-4)
    assert ldo.drop(t, 1.0 + bump[::-1] - dip[::-1], 0.1e-6, 0.9e-6, 1.0) == pytest.approx(0.03, abs=1e-4)
    assert ldo.drop(t, 1.0 + bump, 0.1e-6, 0.9e-6, 1.0) == 0.0


def test_drop_rejects_a_bad_window_or_waveform():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        ldo.drop(t, np.ones(11), 0.5e-6, 0.4e-6, 1.0)
    with pytest.raises(ValueError):
        ldo.drop(t, np.ones(10), 0.1e-6, 0.9e-6, 1.0)
    bad = np.ones(11)
    bad[4] = np.nan
    with pytest.raises(ValueError):
        ldo.drop(t, bad, 0.1e-6, 0.9e-6, 1.0)
