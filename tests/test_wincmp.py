import numpy as np
import pytest

from jabfwd import wincmp


def hysteresis_ramp(low, high, upper, lower, points=2001):
    """Triangle from low to high and back with an ideal comparator that trips at upper and releases at lower."""
    vin = np.concatenate((np.linspace(low, high, points), np.linspace(high, low, points)[1:]))
    t = np.arange(vin.size) * 1e-8
    out = np.zeros_like(vin)
    state = 0.0
    for index, value in enumerate(vin):
        if value >= upper:
            state = 1.2
        elif value <= lower:
            state = 0.0
        out[index] = state
    return t, vin, out


# TRIP POINTS

def test_trip_points_of_a_known_loop():
    t, vin, out = hysteresis_ramp(0.85, 0.91, 0.884, 0.878)
    at_rise, at_fall = wincmp.trip_points(t, vin, out, 0.6)
    assert at_rise == pytest.approx(0.884, abs=1e-4)
    assert at_fall == pytest.approx(0.878, abs=1e-4)
    centre, width = wincmp.threshold(at_rise, at_fall)
    assert centre == pytest.approx(0.881, abs=1e-4)
    assert width == pytest.approx(0.006, abs=2e-4)


def test_inverted_output_swaps_the_trip_points():
    t, vin, out = hysteresis_ramp(0.19, 0.25, 0.224, 0.218)
    at_rise, at_fall = wincmp.trip_points(t, vin, 1.2 - out, 0.6)
    assert at_rise == pytest.approx(0.218, abs=1e-4)
    assert at_fall == pytest.approx(0.224, abs=1e-4)


def test_threshold_is_symmetric_in_its_arguments():
    assert wincmp.threshold(0.39, 0.38) == pytest.approx((0.385, 0.01))
    assert wincmp.threshold(0.38, 0.39) == pytest.approx((0.385, 0.01))


def test_a_ramp_with_no_trip_raises():
    t, vin, out = hysteresis_ramp(0.85, 0.87, 0.884, 0.878)
    with pytest.raises(ValueError):
        wincmp.trip_points(t, vin, out, 0.6)


def test_chatter_raises():
    t, vin, out = hysteresis_ramp(0.85, 0.91, 0.884, 0.878)
    out[100:110] = 1.2
    with pytest.raises(ValueError):
        wincmp.trip_points(t, vin, out, 0.6)


def test_mismatched_lengths_raise():
    t, vin, out = hysteresis_ramp(0.85, 0.91, 0.884, 0.878)
    with pytest.raises(ValueError):
        wincmp.trip_points(t[:-1], vin, out, 0.6)


# INPUT CAPACITANCE

def test_capacitance_of_a_known_load():
    f, c = 1e7, 20e-15
    current = -1j * 2 * np.pi * f * c
    assert wincmp.capacitance(f, current) == pytest.approx(c, rel=1e-9)
    assert wincmp.capacitance(f, 0.5 * current, drive=0.5) == pytest.approx(c, rel=1e-9)


def test_inductive_or_garbled_load_raises():
    with pytest.raises(ValueError):
        wincmp.capacitance(1e7, 1e-6j)
    with pytest.raises(ValueError):
        wincmp.capacitance(0, -1e-6j)
    with pytest.raises(ValueError):
        wincmp.capacitance(1e7, complex("nan"))
