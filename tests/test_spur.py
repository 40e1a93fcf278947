import math

import numpy as np
import pytest

from jabfwd import measure, spur

FREF = 240e6
PERIOD = 1 / FREF


def ripple(amplitude, frequency=FREF, cycles=12, points=400, offset=0.55, drift=0.0):
    """A sine at frequency with harmonics, a DC level and a slow ramp, on an uneven time grid."""
    rng = np.random.default_rng(3)
    steps = rng.uniform(0.5, 1.5, cycles * points)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t *= cycles * PERIOD / t[-1]
    v = (offset + amplitude * np.sin(2 * np.pi * frequency * t + 0.4)
         + 0.7 * amplitude * np.cos(2 * np.pi * 2 * FREF * t)
         + 0.3 * amplitude * np.sin(2 * np.pi * 5 * FREF * t) + drift * t / PERIOD)
    return t, v


# COMPONENT AT ONE FREQUENCY

def test_fundamental_of_known_sine_with_harmonics():
    t, v = ripple(1e-3)
    assert spur.fundamental(t, v, FREF, 2 * PERIOD, 8) == pytest.approx(1e-3, rel=0.01)


def test_fundamental_scales_with_amplitude():
    t, v = ripple(2e-3)
    assert spur.fundamental(t, v, FREF, 2 * PERIOD, 8) == pytest.approx(2e-3, rel=0.01)


def test_fundamental_misses_a_shifted_frequency():
    t, v = ripple(1e-3, frequency=2 * FREF)
    assert spur.fundamental(t, v, FREF, 2 * PERIOD, 8) < 1e-5
    t, v = ripple(1e-3, frequency=1.25 * FREF)
    assert spur.fundamental(t, v, FREF, 2 * PERIOD, 8) < 0.2e-3


def test_detrend_removes_a_ramp_and_keeps_the_sine():
    t, v = ripple(1e-3, drift=0.5e-3)
    assert spur.fundamental(t, v, FREF, 2 * PERIOD, 8, detrend=True) == pytest.approx(1e-3, rel=0.01)
    t, v = ripple(0.0, drift=0.5e-3)
    assert spur.fundamental(t, v, FREF, 2 * PERIOD, 8) > 1e-5
    assert spur.fundamental(t, v, FREF, 2 * PERIOD, 8, detrend=True) < 1e-9


def test_fundamental_refuses_a_window_outside_the_data():
    t, v = ripple(1e-3)
    with pytest.raises(ValueError):
        spur.fundamental(t, v, FREF, 6 * PERIOD, 8)


@pytest.mark.parametrize("cycles", [0, 2.5, -1])
def test_fundamental_needs_whole_cycles(cycles):
    t, v = ripple(1e-3)
    with pytest.raises(ValueError):
        spur.fundamental(t, v, FREF, 0.0, cycles)


def test_fundamental_refuses_a_coarse_waveform():
    t, v = ripple(1e-3, points=10)
    with pytest.raises(ValueError):
        spur.fundamental(t, v, FREF, 2 * PERIOD, 8)


@pytest.mark.parametrize("t, v", [([], []), ([0.0, 1e-9], [0.5]), ([0.0, 1e-9, 2e-9], [0.5, np.nan, 0.5]),
                                  ([0.0, 2e-9, 1e-9], [0.5, 0.5, 0.5])])
def test_fundamental_rejects_garbled_input(t, v):
    with pytest.raises(ValueError):
        spur.fundamental(t, v, FREF, 0.0, 1)


def test_settled_fundamental_passes_a_repeating_ripple_on_a_drift():
    t, v = ripple(1e-3, drift=0.5e-3)
    assert spur.settled_fundamental(t, v, FREF, 12 * PERIOD, 4) == pytest.approx(1e-3, rel=0.01)


def test_settled_fundamental_catches_a_growing_ripple():
    t, v = ripple(1e-3)
    v = v + 1e-3 * (t / t[-1]) * np.sin(2 * np.pi * FREF * t)
    with pytest.raises(measure.NotSettled):
        spur.settled_fundamental(t, v, FREF, 12 * PERIOD, 4)


# LOCK OFFSET

def test_zero_crossing_of_a_line():
    phases = np.array([-10, -5, -2, 0, 2, 5, 10]) * 1e-12
    charges = 200e-6 * (phases - 3e-12)
    assert spur.zero_crossing(phases, charges) == pytest.approx(3e-12, abs=1e-15)


def test_zero_crossing_has_the_sign_of_the_kick():
    phases = np.array([-10, -5, 0, 5, 10]) * 1e-12
    assert spur.zero_crossing(phases, 200e-6 * phases + 0.6e-15) == pytest.approx(-3e-12, abs=1e-15)
    assert spur.zero_crossing(phases, 200e-6 * phases - 0.6e-15) == pytest.approx(3e-12, abs=1e-15)


def test_zero_crossing_takes_phases_in_any_order():
    phases = np.array([10, -10, 0, 5, -5]) * 1e-12
    assert spur.zero_crossing(phases, 200e-6 * (phases + 4e-12)) == pytest.approx(-4e-12, abs=1e-15)


@pytest.mark.parametrize("charges", [[1e-15, 2e-15, 3e-15], [-3e-15, -2e-15, -1e-15], [1e-15, 0.0, -1e-15],
                                     [-1e-15, 1e-15, 0.5e-15]])
def test_zero_crossing_needs_one_rising_crossing(charges):
    with pytest.raises(ValueError):
        spur.zero_crossing([-5e-12, 0.0, 5e-12], charges)


@pytest.mark.parametrize("phases, charges", [([], []), ([0.0], [0.0]), ([0.0, 1e-12], [0.0]),
                                             ([0.0, 0.0, 1e-12], [-1e-15, 0.0, 1e-15]),
                                             ([0.0, 1e-12], [np.nan, 1e-15])])
def test_zero_crossing_rejects_garbled_input(phases, charges):
    with pytest.raises(ValueError):
        spur.zero_crossing(phases, charges)


# WORST CASE

def test_largest_magnitude_in_both_orders():
    assert spur.largest_magnitude([1.0, -3.0, 2.0]) == -3.0
    assert spur.largest_magnitude([2.0, -3.0, 1.0]) == -3.0
    assert spur.largest_magnitude([-1.0, 4.0]) == 4.0
    assert spur.largest_magnitude([4.0, -1.0]) == 4.0


@pytest.mark.parametrize("values", [[], [np.nan, 1.0], [[1.0, 2.0]]])
def test_largest_magnitude_rejects_garbled_input(values):
    with pytest.raises(ValueError):
        spur.largest_magnitude(values)


# SPUR

def test_spur_of_known_ripple():
    # 600 MHz/V and 1 mV give 0.6 MHz of deviation, and half of it over 240 MHz
    assert spur.spur_dbc(600e6, 1e-3, FREF) == pytest.approx(20 * math.log10(0.6e6 / 480e6), abs=1e-9)
    assert spur.spur_dbc(600e6, 1e-3, FREF) == pytest.approx(-58.06, abs=0.01)


def test_spur_rises_6_db_for_twice_the_ripple():
    assert spur.spur_dbc(600e6, 2e-3, FREF) - spur.spur_dbc(600e6, 1e-3, FREF) == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("kvco, amplitude, fref", [(0.0, 1e-3, FREF), (600e6, -1e-3, FREF), (600e6, 1e-3, np.inf),
                                                   (600e6, np.nan, FREF)])
def test_spur_rejects_bad_values(kvco, amplitude, fref):
    with pytest.raises(ValueError):
        spur.spur_dbc(kvco, amplitude, fref)
