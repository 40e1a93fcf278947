from pathlib import Path

import numpy as np
import pytest

from jabfwd import measure, pump

ICP = 200e-6


def linear_charge(phases, current=ICP, kick=0.0):
    return [current * p + kick for p in phases]


def dead_zone_charge(phases, width, current=ICP, side=0):
    """Pump charge with no gain within width of zero; side > 0 or < 0 limits it to one sign."""
    charges = []
    for p in phases:
        inside = abs(p) < width and (side == 0 or np.sign(p) == side)
        charges.append(0.0 if inside else current * p)
    return charges


# STATIC CURRENTS

def test_worst_mismatch_of_known_currents():
    vout = np.linspace(0.1, 1.0, 91)
    iup = np.full(vout.size, 200e-6)
    idn = 200e-6 * (1 + 0.02 * (vout - 0.55) / 0.35)
    assert pump.worst_mismatch(vout, iup, idn) == pytest.approx(2.0, rel=0.02)


def test_worst_mismatch_ignores_points_outside_the_range():
    vout = np.linspace(0.1, 1.0, 91)
    iup = np.full(vout.size, 200e-6)
    idn = iup.copy()
    idn[vout < 0.15] = 100e-6
    idn[vout > 0.95] = 300e-6
    assert pump.worst_mismatch(vout, iup, idn) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("where", [0.2, 0.9])
def test_worst_mismatch_finds_either_end(where):
    vout = np.round(np.linspace(0.2, 0.9, 71), 6)
    iup = np.full(vout.size, 200e-6)
    idn = iup.copy()
    idn[vout == where] = 190e-6
    assert pump.worst_mismatch(vout, iup, idn) == pytest.approx(100 * 10 / 195, rel=1e-6)


def test_worst_mismatch_takes_magnitudes():
    vout = np.linspace(0.2, 0.9, 71)
    assert pump.worst_mismatch(vout, np.full(71, 200e-6), np.full(71, -204e-6)) == pytest.approx(1.98, rel=0.01)


def test_worst_mismatch_needs_the_whole_range():
    vout = np.linspace(0.3, 0.9, 61)
    with pytest.raises(ValueError):
        pump.worst_mismatch(vout, np.full(61, 200e-6), np.full(61, 200e-6))


def test_worst_mismatch_rejects_garbled_input():
    vout = np.linspace(0.2, 0.9, 71)
    with pytest.raises(ValueError):
        pump.worst_mismatch(vout, np.full(70, 200e-6), np.full(71, 200e-6))
    bad = np.full(71, 200e-6)
    bad[5] = np.nan
    with pytest.raises(ValueError):
        pump.worst_mismatch(vout, bad, np.full(71, 200e-6))


@pytest.mark.parametrize("sign", [1, -1])
def test_signed_mismatch_keeps_its_sign(sign):
    vout = np.linspace(0.2, 0.9, 71)
    iup = np.full(71, 200e-6 * (1 + sign * 0.02))
    idn = np.full(71, -200e-6)
    expected = sign * 100 * 4 / (200 + sign * 2)
    assert pump.signed_mismatch(vout, iup, idn, 0.55) == pytest.approx(expected, rel=1e-6)
    assert pump.signed_mismatch(vout, idn, iup, 0.55) == pytest.approx(-expected, rel=1e-6)


def test_signed_mismatch_reads_its_own_level():
    vout = np.linspace(0.2, 0.9, 71)
    iup = np.full(71, 200e-6)
    idn = 200e-6 * (1 + 0.1 * (vout - 0.55))
    assert pump.signed_mismatch(vout, iup, idn, 0.55) == pytest.approx(0.0, abs=1e-9)
    assert pump.signed_mismatch(vout, iup, idn, 0.9) == pytest.approx(-100 * 7e-6 / 203.5e-6, rel=1e-6)
    with pytest.raises(ValueError):
        pump.signed_mismatch(vout, iup, idn, 1.0)
    with pytest.raises(ValueError):
        pump.signed_mismatch(vout, np.zeros(71), np.zeros(71), 0.55)


def test_value_at_interpolates_and_refuses_to_extrapolate():
    x = np.array([0.5, 0.6])
    assert pump.value_at(x, [100.0, 200.0], 0.55) == pytest.approx(150.0)
    with pytest.raises(ValueError):
        pump.value_at(x, [100.0, 200.0], 0.7)
    with pytest.raises(ValueError):
        pump.value_at(x[::-1], [100.0, 200.0], 0.55)


# CHARGE PER CYCLE

def pulse_current(cycles=6, period=4e-9, width=300e-12, level=200e-6, step=1e-12):
    t = np.arange(0, cycles * period + step / 2, step)
    i = np.where((t % period) < width, level, 0.0)
    edges = np.arange(0, cycles * period + period / 2, period) - period / 2
    return t, i, edges[(edges >= 0) & (edges <= t[-1])]


def test_cycle_charge_of_a_known_pulse_train():
    t, i, edges = pulse_current()
    assert pump.cycle_charge(t, i, edges, 3, 0.5e-15) == pytest.approx(60e-15, rel=0.01)


def test_cycle_charge_flips_with_the_current():
    t, i, edges = pulse_current()
    assert pump.cycle_charge(t, -i, edges, 3, 0.5e-15) == pytest.approx(-60e-15, rel=0.01)


def test_cycle_charge_raises_when_cycles_differ():
    t, i, edges = pulse_current()
    i = i * (1 + t / t[-1])
    with pytest.raises(measure.NotSettled):
        pump.cycle_charge(t, i, edges, 3, 1e-15)


def test_cycle_charge_allows_a_relative_spread():
    t, i, edges = pulse_current()
    i = i * (1 + 0.01 * np.floor(t / 4e-9))
    with pytest.raises(measure.NotSettled):
        pump.cycle_charge(t, i, edges, 3, 0.5e-15)
    assert pump.cycle_charge(t, i, edges, 3, 0.5e-15, 0.05) == pytest.approx(60e-15 * 1.04, rel=0.01)


def test_cycle_charge_needs_enough_cycles():
    t, i, edges = pulse_current(cycles=2)
    with pytest.raises(ValueError):
        pump.cycle_charge(t, i, edges, 3, 1e-15)


# GAIN AROUND ZERO

def test_linear_pump_has_unit_ratio_and_its_current_as_gain():
    charges = linear_charge(pump.PHASES, kick=3e-15)
    assert pump.gain_ratio(pump.PHASES, charges) == pytest.approx(1.0)
    assert pump.large_gain(pump.PHASES, charges) == pytest.approx(ICP)


def test_dead_zone_lowers_the_ratio():
    charges = dead_zone_charge(pump.PHASES, 6e-12)
    assert pump.gain_ratio(pump.PHASES, charges) == pytest.approx(0.0, abs=1e-9)
    # a 1 ps offset of both pulses halves the secant at 2 ps
    charges = [ICP * max(abs(p) - 1e-12, 0) * np.sign(p) for p in pump.PHASES]
    assert pump.gain_ratio(pump.PHASES, charges) == pytest.approx(0.5)


@pytest.mark.parametrize("side", [1, -1])
def test_dead_zone_on_either_side_is_found(side):
    charges = dead_zone_charge(pump.PHASES, 3e-12, side=side)
    assert pump.gain_ratio(pump.PHASES, charges) == pytest.approx(0.0, abs=1e-9)


def test_ratio_takes_the_least_gain():
    charges = dict(zip(pump.PHASES, linear_charge(pump.PHASES)))
    charges[5e-12] = 0.7 * ICP * 5e-12
    values = [charges[p] for p in pump.PHASES]
    assert pump.gain_ratio(pump.PHASES, values) == pytest.approx(0.7)
    charges[5e-12] = ICP * 5e-12
    charges[-5e-12] = -0.6 * ICP * 5e-12
    values = [charges[p] for p in pump.PHASES]
    assert pump.gain_ratio(pump.PHASES, values) == pytest.approx(0.6)


def test_lock_gain_ratio_of_a_linear_pump_is_one():
    charges = linear_charge(pump.PHASES, kick=-2e-15)
    assert pump.lock_gain_ratio(pump.PHASES, charges) == pytest.approx(1.0)


def test_lock_gain_ratio_takes_the_largest_gain():
    charges = dict(zip(pump.PHASES, linear_charge(pump.PHASES)))
    charges[2e-12] = 2.3 * ICP * 2e-12
    charges[-5e-12] = -1.4 * ICP * 5e-12
    values = [charges[p] for p in pump.PHASES]
    assert pump.lock_gain_ratio(pump.PHASES, values) == pytest.approx(2.3)
    charges[2e-12] = ICP * 2e-12
    values = [charges[p] for p in pump.PHASES]
    assert pump.lock_gain_ratio(pump.PHASES, values) == pytest.approx(1.4)


def test_lock_gain_ratio_is_steep_near_lock_and_flat_far_out():
    # twice the slope within 10 ps and the pump's own outside it, as switching transients give
    charges = [2 * ICP * p if abs(p) <= 10e-12 else ICP * (p + np.sign(p) * 10e-12) for p in pump.PHASES]
    assert pump.lock_gain_ratio(pump.PHASES, charges) == pytest.approx(2.0)
    assert pump.gain_ratio(pump.PHASES, charges) == pytest.approx(2.0)


def test_lock_gain_ratio_rejects_a_reversed_or_short_table():
    with pytest.raises(ValueError):
        pump.lock_gain_ratio(pump.PHASES, linear_charge(pump.PHASES, current=-ICP))
    phases = [p for p in pump.PHASES if p != 10e-12]
    with pytest.raises(ValueError):
        pump.lock_gain_ratio(phases, linear_charge(phases))
    charges = linear_charge(pump.PHASES)
    charges[3] = float("nan")
    with pytest.raises(ValueError):
        pump.lock_gain_ratio(pump.PHASES, charges)


def test_large_gain_averages_both_signs():
    charges = [(ICP if p > 0 else 0.5 * ICP) * p for p in pump.PHASES]
    assert pump.large_gain(pump.PHASES, charges) == pytest.approx(0.75 * ICP)


def test_lock_gain_is_the_slope_through_zero():
    charges = [(ICP if p > 0 else 0.5 * ICP) * p + 1e-15 for p in pump.PHASES]
    assert pump.lock_gain(pump.PHASES, charges) == pytest.approx(0.75 * ICP)
    charges = [ICP * p if abs(p) <= 10e-12 else 0.8 * ICP * p for p in pump.PHASES]
    assert pump.lock_gain(pump.PHASES, charges) == pytest.approx(ICP)


def test_reversed_pump_raises():
    charges = linear_charge(pump.PHASES, current=-ICP)
    with pytest.raises(ValueError):
        pump.gain_ratio(pump.PHASES, charges)


def test_missing_phase_raises():
    phases = [p for p in pump.PHASES if p != -5e-12]
    with pytest.raises(ValueError):
        pump.gain_ratio(phases, linear_charge(phases))


def test_repeated_phase_raises():
    phases = list(pump.PHASES) + [0.0]
    with pytest.raises(ValueError):
        pump.gain_ratio(phases, linear_charge(phases))


# PULSES

def test_pulse_width_of_a_known_pulse():
    t = np.linspace(0, 10e-9, 10001)
    v = np.where((t > 2e-9) & (t < 2.25e-9), 1.2, 0.0)
    v = v + np.where((t > 6e-9) & (t < 6.4e-9), 1.2, 0.0)
    assert pump.pulse_width(t, v, 0.6, 0) == pytest.approx(250e-12, abs=2e-12)
    assert pump.pulse_width(t, v, 0.6, 3e-9) == pytest.approx(400e-12, abs=2e-12)


def test_pulse_width_reads_a_high_pulse_not_a_low_one():
    t = np.linspace(0, 10e-9, 10001)
    v = np.where((t > 2e-9) & (t < 2.25e-9), 0.0, 1.2)
    v[t > 8e-9] = 0.0
    assert pump.pulse_width(t, v, 0.6, 1e-9) == pytest.approx(5.75e-9, abs=2e-12)


def test_pulse_width_raises_without_a_pulse():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        pump.pulse_width(t, np.zeros(101), 0.6, 0)
    v = np.where(t > 5e-9, 1.2, 0.0)
    with pytest.raises(ValueError):
        pump.pulse_width(t, v, 0.6, 0)


# STEP RESPONSE

CASES = Path(__file__).parent / "cases"


def second_order(t, start, step, zeta, f0, before=0.5):
    """Unit-gain second-order step response, under-damped for zeta < 1."""
    w = 2 * np.pi * f0
    x = np.clip(t - start, 0, None)
    wd = w * np.sqrt(1 - zeta**2)
    shape = 1 - np.exp(-zeta * w * x) * (np.cos(wd * x) + zeta / np.sqrt(1 - zeta**2) * np.sin(wd * x))
    return before + step * shape


def test_step_response_of_a_first_order_node():
    t = np.linspace(0, 60e-9, 60001)
    v = 0.55 + 0.02 * (1 - np.exp(-np.clip(t - 10e-9, 0, None) / 2e-9))
    settle, overshoot = pump.step_response(t, v, 10e-9, 60e-9)
    assert settle == pytest.approx(2e-9 * np.log(50), rel=0.01)
    assert overshoot == pytest.approx(0.0, abs=1e-6)


def test_step_response_overshoot_of_a_known_damping():
    t = np.linspace(0, 300e-9, 300001)
    zeta = 0.5
    v = second_order(t, 10e-9, 0.02, zeta, 100e6)
    expected = 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta**2))
    _, overshoot = pump.step_response(t, v, 10e-9, 300e-9)
    assert overshoot == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_step_response_takes_either_direction(sign):
    t = np.linspace(0, 300e-9, 300001)
    v = second_order(t, 10e-9, sign * 0.02, 0.5, 100e6)
    rising = pump.step_response(t, second_order(t, 10e-9, 0.02, 0.5, 100e6), 10e-9, 300e-9)
    assert pump.step_response(t, v, 10e-9, 300e-9) == pytest.approx(rising, rel=1e-6)


def test_step_response_slower_node_takes_longer():
    t = np.linspace(0, 100e-9, 100001)
    fast = 0.02 * (1 - np.exp(-np.clip(t - 10e-9, 0, None) / 1e-9))
    slow = 0.02 * (1 - np.exp(-np.clip(t - 10e-9, 0, None) / 2e-9))
    assert pump.step_response(t, slow, 10e-9, 100e-9)[0] == pytest.approx(
        2 * pump.step_response(t, fast, 10e-9, 100e-9)[0], rel=0.01)


def test_step_response_raises_when_not_settled():
    t = np.linspace(0, 60e-9, 6001)
    v = 0.02 * (1 - np.exp(-np.clip(t - 10e-9, 0, None) / 20e-9))
    with pytest.raises(measure.NotSettled):
        pump.step_response(t, v, 10e-9, 60e-9)


def test_step_response_rejects_bad_input():
    t = np.linspace(0, 60e-9, 601)
    with pytest.raises(ValueError):
        pump.step_response(t, np.full(t.size, 0.5), 10e-9, 60e-9)
    with pytest.raises(ValueError):
        pump.step_response(t, np.ones(600), 10e-9, 60e-9)
    with pytest.raises(ValueError):
        pump.step_response(t, np.linspace(0, 1, 601), 10e-9, 70e-9)
    bad = np.linspace(0, 1, 601)
    bad[100] = np.nan
    with pytest.raises(ValueError):
        pump.step_response(t, bad, 10e-9, 60e-9)


# MOVES OF OUT

@pytest.mark.parametrize("sign", [1, -1])
def test_largest_move_keeps_its_sign(sign):
    t = np.linspace(0, 10, 101)
    v = 0.5 + sign * 0.001 * np.sin(np.pi * t / 10)
    assert pump.largest_move(t, v, 0, 10) == pytest.approx(sign * 0.001, rel=1e-3)


def test_largest_move_picks_the_larger_of_unequal_swings():
    t = np.linspace(0, 4, 401)
    v = np.where(t < 2, 0.003 * np.sin(np.pi * t / 2), -0.005 * np.sin(np.pi * (t - 2) / 2))
    assert pump.largest_move(t, v, 0, 4) == pytest.approx(-0.005, rel=1e-3)
    assert pump.largest_move(t, -v, 0, 4) == pytest.approx(0.005, rel=1e-3)


def test_largest_move_measures_from_the_start_of_its_window():
    t = np.linspace(0, 10, 1001)
    v = 0.1 * t
    assert pump.largest_move(t, v, 5, 7) == pytest.approx(0.2, rel=1e-6)
    with pytest.raises(ValueError):
        pump.largest_move(t, v, 5, 11)


# FILTER RESISTOR

def test_resistor_size_of_the_filter():
    w, l = pump.resistor_size((CASES / "pump_lf.spice").read_text())
    assert (w, l) == (pytest.approx(1e-6), pytest.approx(71.3e-6))


def test_resistor_size_needs_exactly_one():
    with pytest.raises(ValueError):
        pump.resistor_size((CASES / "pump_lf_two.spice").read_text())
    with pytest.raises(ValueError):
        pump.resistor_size("XM1 a b c d sg13_lv_nmos w=1u l=1u\n")


def test_resistor_size_rejects_a_garbled_size():
    text = (CASES / "pump_lf.spice").read_text()
    with pytest.raises(ValueError):
        pump.resistor_size(text.replace("l=71.3e-6", "l=long"))
    with pytest.raises(ValueError):
        pump.resistor_size(text.replace(" l=71.3e-6", ""))


@pytest.mark.parametrize("text, value", [("1u", 1e-6), ("71.3e-6", 71.3e-6), ("2meg", 2e6), ("0.5U", 0.5e-6),
                                         ("3k", 3e3)])
def test_spice_number(text, value):
    assert pump.spice_number(text) == pytest.approx(value)
