import numpy as np
import pytest

from jabfwd import drv

PERIOD = 125e-12


def trapezoid(t, low, high, rise, fall, period=PERIOD):
    """Square wave with linear edges, rising from t = 0 modulo the period, falling at half period."""
    phase = np.mod(t, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - period / 2) / fall, 0, 1)
    return low + (high - low) * (up - down)


def grid(cycles=8, step=0.1e-12):
    return np.arange(0, cycles * PERIOD, step)


def reference_edges(cycles=8):
    return np.arange(1, cycles) * PERIOD - PERIOD / 4


# SWING

def test_swing_of_a_known_wave():
    t = grid()
    v = trapezoid(t, 0.8, 1.05, 20e-12, 20e-12)
    assert drv.swing(t, v, reference_edges()) == pytest.approx(0.25, abs=1e-6)


def test_swing_takes_the_smallest_cycle():
    t = grid()
    v = trapezoid(t, 0.8, 1.05, 20e-12, 20e-12)
    v[(t > 3 * PERIOD) & (t < 4 * PERIOD)] *= 0.99
    assert drv.swing(t, v, reference_edges()) == pytest.approx(0.99 * 1.05 - 0.99 * 0.8, abs=2e-3)


def test_swing_needs_whole_cycles():
    t = grid()
    v = trapezoid(t, 0.8, 1.05, 20e-12, 20e-12)
    with pytest.raises(ValueError):
        drv.swing(t, v, reference_edges()[:2])
    with pytest.raises(ValueError):
        drv.swing(t[:-1], v, reference_edges())


# EDGES

def test_transition_times_of_known_edges():
    t = grid()
    v = trapezoid(t, 0.8, 1.05, 20e-12, 30e-12)
    rise, fall = drv.transition_times(t, v, reference_edges())
    assert rise == pytest.approx(0.6 * 20e-12, rel=0.02)
    assert fall == pytest.approx(0.6 * 30e-12, rel=0.02)


def test_transition_times_swap_with_the_edges():
    t = grid()
    v = trapezoid(t, 0.8, 1.05, 30e-12, 20e-12)
    rise, fall = drv.transition_times(t, v, reference_edges())
    assert rise == pytest.approx(0.6 * 30e-12, rel=0.02)
    assert fall == pytest.approx(0.6 * 20e-12, rel=0.02)


def test_a_flat_output_raises():
    t = grid()
    with pytest.raises(ValueError):
        drv.transition_times(t, np.full_like(t, 1.0), reference_edges())


# JITTER

def test_added_jitter_of_a_known_modulation():
    clean = np.arange(200) * PERIOD
    disturbed = clean + 3e-12 + 0.2e-12 * np.sin(2 * np.pi * clean / 40e-9)
    assert drv.added_jitter(clean, disturbed, PERIOD) == pytest.approx(0.4e-12, rel=0.01)
    assert drv.added_jitter(disturbed, clean, PERIOD) == pytest.approx(0.4e-12, rel=0.01)


def test_added_jitter_rejects_unpaired_edges():
    clean = np.arange(20) * PERIOD
    disturbed = clean.copy()
    disturbed[10:] += PERIOD / 2
    with pytest.raises(ValueError):
        drv.added_jitter(clean, disturbed, PERIOD)
    with pytest.raises(ValueError):
        drv.added_jitter(clean, clean, 0)
