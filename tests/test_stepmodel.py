import numpy as np
import pytest

from jabfwd import stepmodel


# HELD FREQUENCY

def sine(frequency, stop=4e-9, step=1e-12):
    t = np.arange(0.0, stop, step)
    return t, np.sin(2 * np.pi * frequency * t + 0.3)


def test_held_frequency_of_a_sine():
    t, v = sine(8.04e9)
    assert stepmodel.held_frequency(t, v, 1e-9, 4e-9) == pytest.approx(8.04e9, rel=1e-5)


def test_held_frequency_takes_only_the_window():
    t, v = sine(8e9)
    late = t >= 2e-9
    v[late] = np.sin(2 * np.pi * 4e9 * t[late])
    assert stepmodel.held_frequency(t, v, 2.1e-9, 4e-9) == pytest.approx(4e9, rel=1e-4)
    assert stepmodel.held_frequency(t, v, 0.0, 1.9e-9) == pytest.approx(8e9, rel=1e-4)


def test_held_frequency_needs_cycles():
    t, v = sine(8e9)
    with pytest.raises(ValueError):
        stepmodel.held_frequency(t, v, 1e-9, 1.5e-9)
    with pytest.raises(ValueError):
        stepmodel.held_frequency(t, np.zeros_like(t) + 0.2, 0.0, 4e-9)


# SHIFT OF THE SWEPT CURVE

CURVE = (np.array([0.3, 0.4, 0.5, 0.6]), np.array([7.9e9, 7.95e9, 8.0e9, 8.05e9]))


def test_curve_shift_is_the_held_excess():
    levels = [0.42, 0.45, 0.48]
    held = np.interp(levels, *CURVE) + 40e6
    assert stepmodel.curve_shift(levels, held, CURVE) == pytest.approx(40e6, rel=1e-9)
    assert stepmodel.curve_shift(levels, held - 80e6, CURVE) == pytest.approx(-40e6, rel=1e-9)


def test_curve_shift_refuses_bad_input():
    with pytest.raises(ValueError):
        stepmodel.curve_shift([0.2], [8e9], CURVE)
    with pytest.raises(ValueError):
        stepmodel.curve_shift([0.4, 0.5], [8e9], CURVE)
    with pytest.raises(ValueError):
        stepmodel.curve_shift([0.4], [np.nan], CURVE)
    with pytest.raises(ValueError):
        stepmodel.curve_shift([], [], CURVE)


# NET CHARGE

PHASES = np.array([-100, -50, -20, -10, -5, -2, 0, 2, 5, 10, 20, 50, 100]) * 1e-12


def charges(kick=-0.7e-15):
    return np.where(PHASES > 0, 300e-6 * PHASES, 600e-6 * PHASES) + kick


def test_charge_slopes_of_a_known_table():
    errors, slopes, kick = stepmodel.charge_slopes(PHASES, charges())
    assert kick == pytest.approx(-0.7e-15)
    assert errors.size == 13 and slopes.size == 12
    assert slopes[errors[:-1] < 0] == pytest.approx(np.full(6, 600e-6))
    assert slopes[errors[:-1] >= 0] == pytest.approx(np.full(6, 300e-6))


def test_charge_slopes_sort_the_phases():
    order = np.random.default_rng(1).permutation(PHASES.size)
    errors, slopes, kick = stepmodel.charge_slopes(PHASES[order], charges()[order])
    assert np.all(np.diff(errors) > 0)
    assert slopes[0] == pytest.approx(600e-6) and slopes[-1] == pytest.approx(300e-6)


def test_charge_slopes_refuse_a_falling_or_incomplete_table():
    falling = charges()
    falling[8] = falling[7] - 1e-16
    with pytest.raises(ValueError):
        stepmodel.charge_slopes(PHASES, falling)
    with pytest.raises(ValueError):
        stepmodel.charge_slopes(PHASES[PHASES != 0], charges()[PHASES != 0])
    with pytest.raises(ValueError):
        stepmodel.charge_slopes(PHASES, charges()[:-1])
    with pytest.raises(ValueError):
        stepmodel.charge_slopes(np.append(PHASES, 0.0), np.append(charges(), 0.0))


# COMPARISON

def test_largest_gap_in_percent_of_the_step():
    transistor = np.array([60.0, 30.0, 0.0, -5.0]) * 1e-12
    model = np.array([60.0, 36.0, 0.0, -5.0]) * 1e-12
    assert stepmodel.largest_gap(transistor, model, 4) == pytest.approx(10.0)


def test_largest_gap_finds_the_worst_cycle_wherever_it_is():
    transistor = np.array([60.0, 30.0, 10.0, 0.0]) * 1e-12
    early = np.array([60.0, 42.0, 13.0, 0.0]) * 1e-12
    late = np.array([60.0, 33.0, 10.0, 12.0]) * 1e-12
    assert stepmodel.largest_gap(transistor, early, 4) == pytest.approx(20.0)
    assert stepmodel.largest_gap(transistor, late, 4) == pytest.approx(20.0)
    assert stepmodel.largest_gap(transistor, late, 3) == pytest.approx(5.0)


def test_largest_gap_keeps_the_sign_of_a_negative_step():
    transistor = np.array([-60.0, -30.0, 0.0]) * 1e-12
    model = np.array([-60.0, -24.0, 0.0]) * 1e-12
    assert stepmodel.largest_gap(transistor, model, 3) == pytest.approx(10.0)


def test_largest_gap_takes_a_start_within_the_model_step():
    transistor = np.array([60.68, 30.0, 0.0]) * 1e-12
    model = np.array([61.33, 36.0, 0.0]) * 1e-12
    with pytest.raises(ValueError):
        stepmodel.largest_gap(transistor, model, 3)
    assert stepmodel.largest_gap(transistor, model, 3, 1e-12) == pytest.approx(100 * 6.0 / 60.68)
    with pytest.raises(ValueError):
        stepmodel.largest_gap(transistor, np.array([62.8, 36.0, 0.0]) * 1e-12, 3, 1e-12)


def test_largest_gap_refuses_bad_input():
    transistor = np.array([60.0, 30.0, 0.0]) * 1e-12
    with pytest.raises(ValueError):
        stepmodel.largest_gap(transistor, np.array([50.0, 30.0, 0.0]) * 1e-12, 3)
    with pytest.raises(ValueError):
        stepmodel.largest_gap(transistor, transistor, 4)
    with pytest.raises(ValueError):
        stepmodel.largest_gap(transistor, np.array([60e-12, np.nan, 0.0]), 3)
    with pytest.raises(ValueError):
        stepmodel.largest_gap(np.zeros(3), np.zeros(3), 3)
