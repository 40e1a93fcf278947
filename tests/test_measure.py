from pathlib import Path

import numpy as np
import pytest

from jabfwd import measure

CASES = Path(__file__).parent / "cases" / "wrdata"


def uneven_time(stop, shortest, longest, seed=1):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(shortest, longest, int(2 * stop / shortest))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def square(t, period, high, rise_at=0.25, fall_at=0.75, edge=10e-12):
    """Trapezoid square wave with 50 % crossings at rise_at and fall_at of each period."""
    phase = np.mod(t, period)
    up = np.clip((phase - rise_at * period) / edge + 0.5, 0, 1)
    down = np.clip((phase - fall_at * period) / edge + 0.5, 0, 1)
    return high * (up - down)


# READ_WRDATA

def test_read_wrdata_transient():
    data = measure.read_wrdata(CASES / "tran.txt")
    assert list(data) == ["time", "v(a)", "i(vup)"]
    np.testing.assert_allclose(data["time"], [0, 1e-10, 2.5e-10, 4e-10])
    np.testing.assert_allclose(data["v(a)"], [0, 0.6, 1.2, 0.6])
    np.testing.assert_allclose(data["i(vup)"], [1e-4, 1e-4, -2e-4, 0])


def test_read_wrdata_joins_complex_columns():
    data = measure.read_wrdata(CASES / "ac.txt")
    assert list(data) == ["frequency", "v(out)"]
    np.testing.assert_allclose(data["v(out)"], [0.9 - 0.3j, 0.5 - 0.5j])


@pytest.mark.parametrize("name", [
    "empty.txt", "header_only.txt", "short_row.txt", "not_number.txt", "nan.txt",
    "no_header.txt", "two_scales.txt",
])
def test_read_wrdata_rejects_bad_files(name):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / name)


def test_read_wrdata_missing_file():
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(CASES / "absent.txt")


# CROSSINGS

def test_crossings_interpolates():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    np.testing.assert_allclose(measure.crossings(t, v, 0.25, "rise"), [0.25, 2.25])
    np.testing.assert_allclose(measure.crossings(t, v, 0.25, "fall"), [1.75])


def test_crossings_keep_rise_and_fall_apart():
    period = 1e-9
    t = uneven_time(5e-9, 1e-12, 4e-12)
    v = square(t, period, 1.2, rise_at=0.2, fall_at=0.7)
    rises = measure.crossings(t, v, 0.6, "rise")
    falls = measure.crossings(t, v, 0.6, "fall")
    np.testing.assert_allclose(rises, (np.arange(5) + 0.2) * period, atol=1e-13)
    np.testing.assert_allclose(falls, (np.arange(5) + 0.7) * period, atol=1e-13)


def test_crossings_reject_bad_input():
    t = np.linspace(0, 1, 5)
    with pytest.raises(ValueError):
        measure.crossings(t, np.zeros(4), 0.5)
    with pytest.raises(ValueError):
        measure.crossings(t, np.zeros(5), 0.5, edge="up")
    with pytest.raises(ValueError):
        measure.crossings(t[::-1], np.zeros(5), 0.5)
    with pytest.raises(ValueError):
        measure.crossings(t, [0, 1, np.nan, 1, 0], 0.5)


# FREQUENCY

def test_frequency_of_unevenly_sampled_sine():
    t = uneven_time(20e-9, 5e-12, 35e-12)
    v = 0.6 + 0.4 * np.sin(2 * np.pi * 1.000e9 * t + 0.3)
    assert measure.frequency(t, v) == pytest.approx(1.000e9, rel=1e-4)


def test_frequency_after_start():
    t = uneven_time(20e-9, 5e-12, 15e-12)
    slow = 0.5 * (1 + np.sin(2 * np.pi * 0.5e9 * t))
    fast = 0.5 * (1 + np.sin(2 * np.pi * 2.0e9 * t))
    v = np.where(t < 10e-9, slow, fast)
    assert measure.frequency(t, v, start=10e-9) == pytest.approx(2.0e9, rel=1e-4)
    assert measure.frequency(t[t < 10e-9], v[t < 10e-9], level=0.5) == pytest.approx(0.5e9, rel=1e-4)


def test_frequency_needs_three_rising_edges():
    t = np.linspace(0, 2.5e-9, 500)
    v = np.sin(2 * np.pi * 1e9 * t)
    with pytest.raises(ValueError):
        measure.frequency(t, v, level=0.0)
    with pytest.raises(ValueError):
        measure.frequency(t, v, start=3e-9)


# PHASE ERROR

def test_phase_error_sign():
    ref = np.arange(10) * 4e-9
    np.testing.assert_allclose(measure.phase_error(ref, ref + 20e-12), 20e-12)
    np.testing.assert_allclose(measure.phase_error(ref, ref - 30e-12), -30e-12)


def test_phase_error_takes_nearest_edge():
    ref = np.array([0.0, 4e-9, 8e-9])
    fb = np.array([-3.9e-9, 0.1e-9, 3.5e-9, 7.0e-9, 12.0e-9])
    np.testing.assert_allclose(measure.phase_error(ref, fb), [0.1e-9, -0.5e-9, -1.0e-9])


def test_phase_error_rejects_bad_edges():
    with pytest.raises(ValueError):
        measure.phase_error([], [1.0])
    with pytest.raises(ValueError):
        measure.phase_error([1.0], [])
    with pytest.raises(ValueError):
        measure.phase_error([2.0, 1.0], [1.0])


# CHARGE

def test_charge_of_a_pulse():
    t = np.array([0, 1e-9, 1.01e-9, 2e-9, 2.01e-9, 5e-9])
    i = np.array([0, 0, 100e-6, 100e-6, 0, 0])
    expected = 100e-6 * (0.99e-9 + 0.01e-9)
    assert measure.charge(t, i, 0, 5e-9) == pytest.approx(expected, rel=1e-9)
    assert measure.charge(t, i, 1.5e-9, 1.75e-9) == pytest.approx(100e-6 * 0.25e-9, rel=1e-9)


def test_charge_interpolates_window_ends():
    t = np.array([0.0, 1.0, 2.0])
    i = np.array([0.0, 2.0, 2.0])
    assert measure.charge(t, i, 0.5, 1.5) == pytest.approx(0.5 * 1.5 + 0.5 * 2.0)


def test_charge_rejects_bad_window():
    t = np.linspace(0, 1e-9, 11)
    i = np.ones(11)
    with pytest.raises(ValueError):
        measure.charge(t, i, -1e-12, 0.5e-9)
    with pytest.raises(ValueError):
        measure.charge(t, i, 0.5e-9, 1.1e-9)
    with pytest.raises(ValueError):
        measure.charge(t, i, 0.5e-9, 0.5e-9)
    with pytest.raises(ValueError):
        measure.charge(t, i[:-1], 0, 1e-9)


def test_charge_per_cycle_keeps_sign():
    period = 4e-9
    t = np.linspace(0, 3 * period, 3001)
    cycle = np.floor(t / period)
    pulse = (np.mod(t, period) > 1e-9) & (np.mod(t, period) < 2e-9)
    i = np.where(pulse, np.where(cycle == 1, -50e-6, 100e-6), 0.0)
    charges = measure.charge_per_cycle(t, i, [0, period, 2 * period, 3 * period])
    np.testing.assert_allclose(charges, [100e-15, -50e-15, 100e-15], rtol=0.01)
    with pytest.raises(ValueError):
        measure.charge_per_cycle(t, i, [0.0])
    with pytest.raises(ValueError):
        measure.charge_per_cycle(t, i, [period, 0.0])


# MISMATCH

@pytest.mark.parametrize("iup, idn", [
    ([110e-6, 100e-6, 100e-6], [100e-6, 100e-6, 101e-6]),
    ([100e-6, 100e-6, 110e-6], [101e-6, 100e-6, 100e-6]),
    ([100e-6, 100e-6, 100e-6], [110e-6, 100e-6, 101e-6]),
    ([101e-6, 100e-6, 100e-6], [100e-6, 100e-6, 110e-6]),
])
def test_mismatch_picks_worst_in_any_position(iup, idn):
    assert measure.mismatch_pct(iup, idn) == pytest.approx(100 * 10 / 105)


def test_mismatch_of_opposite_signs_is_large():
    # Both currents must be given in the same direction
    assert measure.mismatch_pct(100e-6, 90e-6) == pytest.approx(100 * 10 / 95)
    assert measure.mismatch_pct(100e-6, -90e-6) == pytest.approx(100 * 190 / 95)


def test_mismatch_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.mismatch_pct([1e-4, 1e-4], [1e-4])
    with pytest.raises(ValueError):
        measure.mismatch_pct([], [])
    with pytest.raises(ValueError):
        measure.mismatch_pct([0.0], [0.0])


# SETTLING

def test_settled_index():
    values = 100e-12 * np.exp(-np.arange(40) / 4.0)
    # 100 ps * exp(-n / 4) drops below 1 ps at n = 19
    assert measure.settled(values, 1e-12, 5) == 19
    assert measure.settled(-values, 1e-12, 5) == 19


def test_settled_around_an_offset():
    values = np.array([5.0, -3.0, 2.2, 1.9, 2.05, 1.98, 2.01, 2.0])
    assert measure.settled(values, 0.1, 3) == 3


def test_not_settled_raises():
    values = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    with pytest.raises(measure.NotSettled):
        measure.settled(values, 0.5, 3)
    with pytest.raises(ValueError):
        measure.settled(values, 0.5, 10)
    with pytest.raises(ValueError):
        measure.settled([], 0.5, 1)
