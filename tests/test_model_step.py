import numpy as np
import pytest

from jabfwd import model as stepmodel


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


# PUMP SHAPE AND PARAMETERS

LEVELS = [0.05, 0.22, 0.385, 0.55, 0.715, 0.88, 1.1]


def test_pump_shape_is_the_mean_current_over_its_value_at_the_level():
    iup = np.array([100, 190, 200, 200, 200, 180, 60]) * 1e-6
    idn = np.array([60, 170, 200, 220, 200, 200, 100]) * 1e-6
    shape = stepmodel.pump_shape(LEVELS, iup, idn, 0.55)
    assert shape[3] == pytest.approx(1.0)
    assert shape[0] == pytest.approx(80 / 210)
    assert shape[5] == pytest.approx(190 / 210)
    # swapping up and down gives the same mean
    assert np.allclose(stepmodel.pump_shape(LEVELS, idn, iup, 0.55), shape)


def test_pump_shape_refuses_a_level_outside_or_a_dead_pump():
    with pytest.raises(ValueError):
        stepmodel.pump_shape(LEVELS, np.ones(7), np.ones(7), 1.2)
    with pytest.raises(ValueError):
        stepmodel.pump_shape(LEVELS, np.zeros(7), np.zeros(7), 0.55)
    with pytest.raises(ValueError):
        stepmodel.pump_shape(LEVELS, np.ones(6), np.ones(7), 0.55)


def test_net_charge_parameters_carry_the_table_and_the_shape():
    line = stepmodel.net_charge_parameters(PHASES, charges(), LEVELS, np.full(7, 2e-4), np.full(7, 2e-4), 1.2, 0.55)
    values = dict(item.split("=") for item in line.split())
    assert "fref" not in values
    assert float(values["q0"]) == pytest.approx(charges()[PHASES == 0][0])
    assert float(values["e1"]) == pytest.approx(-0.1)
    assert float(values["e13"]) == pytest.approx(0.1)
    assert float(values["h4"]) == pytest.approx(1.0)
    assert len([key for key in values if key.startswith("g")]) == 12
    with pytest.raises(ValueError):
        stepmodel.net_charge_parameters(PHASES[1:], charges()[1:], LEVELS, np.ones(7), np.ones(7), 1.2, 0.55)


# SETTLED CORRECTION

def test_settled_correction_recovers_a_known_line():
    levels = np.array([0.40, 0.42, 0.44, 0.46])
    fitted = 8e9 + 400e6 * (levels - 0.44)
    held = fitted * (1 + 0.002 - 0.01 * (levels - 0.44))
    k0, k1 = stepmodel.settled_correction(levels, held, fitted, 0.44)
    assert k0 == pytest.approx(0.002, abs=1e-9)
    assert k1 == pytest.approx(-0.01, abs=1e-8)
    # held below the law gives a negative k0
    k0, _ = stepmodel.settled_correction(levels, fitted * 0.999, fitted, 0.44)
    assert k0 == pytest.approx(-0.001, abs=1e-9)


def test_settled_correction_refuses_garbled_input():
    with pytest.raises(ValueError):
        stepmodel.settled_correction([0.4, 0.4], [8e9, 8e9], [8e9, 8e9], 0.4)
    with pytest.raises(ValueError):
        stepmodel.settled_correction([0.4, 0.5], [8e9], [8e9, 8e9], 0.4)
    with pytest.raises(ValueError):
        stepmodel.settled_correction([0.4, 0.5], [8e9, -1.0], [8e9, 8e9], 0.4)


# OFFSET FROM THE HELD CURVE

def test_cycle_offsets_of_a_known_oscillator():
    # 8.01 GHz for 4 ns, then 7.99 GHz, with vctrl at 0.45 V on a curve that gives 8 GHz there
    curve = (np.array([0.4, 0.5]), np.array([7.98e9, 8.02e9]))
    first = np.arange(0, 32) / 8.01e9
    second = first[-1] + np.arange(1, 33) / 7.99e9
    edges = np.concatenate([first, second])
    t = np.linspace(0, 9e-9, 1001)
    vctrl = np.full(t.size, 0.45)
    offsets, means = stepmodel.cycle_offsets(edges, [0.0, first[-1], second[-1]], t, vctrl, curve)
    assert offsets == pytest.approx([10e6, -10e6], abs=0.05e6)
    assert means == pytest.approx([0.45, 0.45])


def test_cycle_offsets_refuse_a_short_span_or_a_vctrl_off_the_curve():
    curve = (np.array([0.4, 0.5]), np.array([7.98e9, 8.02e9]))
    edges = np.arange(0, 64) / 8e9
    t = np.linspace(0, 9e-9, 1001)
    with pytest.raises(ValueError):
        stepmodel.cycle_offsets(edges, [0.0, 0.5e-9], t, np.full(t.size, 0.45), curve)
    with pytest.raises(ValueError):
        stepmodel.cycle_offsets(edges, [0.0, 4e-9], t, np.full(t.size, 0.6), curve)


# MODEL OSCILLATOR

def test_model_frequency_and_line_carry_the_settled_correction():
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import model as model_bench
    coefficients = np.zeros(12)
    coefficients[0] = 1.0
    fitted = dict(coefficients=coefficients, correction=(0.001, 0.01), vk=0.5)
    assert model_bench.model_frequency(fitted, 8, 0.6) == pytest.approx(8e9 * 1.002, rel=1e-12)
    assert model_bench.model_frequency(fitted, 8, 0.4) == pytest.approx(8e9 * 1.000, rel=1e-12)
    # held flat outside the fitted range, as fbosc holds it
    assert model_bench.model_frequency(fitted, 8, 1.1) == pytest.approx(8e9 * (1.001 + 0.01 * 0.42), rel=1e-12)
    line = model_bench.oscillator_line(fitted, 27.0)
    assert "k0=1.000000e-03" in line and "k1=1.000000e-02" in line and "vk=0.50000" in line
