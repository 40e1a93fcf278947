import numpy as np
import pytest

from jabfwd import edges

PERIOD = 4e-9
STEP = 1e-12


def clock(t, rise, fall=100e-12, low=0.0, high=1.0, delay=0.5e-9):
    """Square wave with linear edges, each rise lasting rise from 0 to 100 %."""
    phase = np.mod(t - delay, PERIOD)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - PERIOD / 2) / fall, 0, 1)
    return low + (high - low) * (up - down)


def grid(cycles=6):
    return np.arange(0, cycles * PERIOD, STEP)


# RISE TIME

def test_rise_time_of_a_linear_edge():
    t = grid()
    # 20 to 80 % of a linear 250 ps edge is 150 ps
    assert edges.rise_time(t, clock(t, 250e-12), 1e-9, t[-1]) == pytest.approx(150e-12, rel=1e-3)


def test_rise_time_follows_the_levels():
    t = grid()
    wave = clock(t, 250e-12, low=0.1, high=1.02)
    assert edges.levels(t, wave, 1e-9, t[-1]) == pytest.approx((0.1, 1.02), abs=1e-6)
    assert edges.rise_time(t, wave, 1e-9, t[-1]) == pytest.approx(150e-12, rel=1e-3)


def test_falling_edges_do_not_count():
    t = grid()
    assert edges.rise_time(t, clock(t, 100e-12, fall=400e-12), 1e-9, t[-1]) == pytest.approx(60e-12, rel=1e-3)


def test_a_short_glitch_leaves_the_levels():
    t = grid()
    wave = clock(t, 250e-12)
    wave[(t > 2.1e-9) & (t < 2.13e-9)] = -0.05
    assert edges.rise_time(t, wave, 1e-9, t[-1]) == pytest.approx(150e-12, rel=1e-3)


def test_edges_cut_by_the_window_are_left_out():
    t = grid()
    wave = clock(t, 250e-12)
    # the window starts in the middle of the edge at 4.5 ns
    times = edges.rise_times(t, wave, 4.6e-9, t[-1])
    assert times.size == 4
    assert times == pytest.approx(150e-12, rel=1e-3)


# RATIO

def test_ratio_of_two_edges_in_both_orders():
    t = grid()
    slow, fast = clock(t, 400e-12), clock(t, 200e-12, delay=0.55e-9)
    ratio, own, other = edges.edge_ratio(t, slow, fast, 1e-9, t[-1])
    assert ratio == pytest.approx(2.0, rel=1e-3)
    assert own == pytest.approx(240e-12, rel=1e-3)
    assert other == pytest.approx(120e-12, rel=1e-3)
    ratio, own, other = edges.edge_ratio(t, fast, slow, 1e-9, t[-1])
    assert ratio == pytest.approx(0.5, rel=1e-3)
    assert own == pytest.approx(120e-12, rel=1e-3)


# BAD INPUTS

def test_a_flat_wave_raises():
    t = grid()
    with pytest.raises(ValueError, match="swings"):
        edges.rise_time(t, np.full_like(t, 1.0), 1e-9, t[-1])
    with pytest.raises(ValueError, match="swings"):
        edges.rise_time(t, 0.05 * clock(t, 250e-12), 1e-9, t[-1])


def test_a_wave_without_a_rising_edge_raises():
    t = grid()
    wave = np.where(t < 10e-9, 1.0, 0.0)
    with pytest.raises(ValueError, match="no whole rising edge"):
        edges.rise_time(t, wave, 1e-9, t[-1])


def test_a_ratio_with_a_missing_edge_raises():
    t = grid()
    with pytest.raises(ValueError):
        edges.edge_ratio(t, np.zeros_like(t), clock(t, 200e-12), 1e-9, t[-1])
    with pytest.raises(ValueError):
        edges.edge_ratio(t, clock(t, 200e-12), np.zeros_like(t), 1e-9, t[-1])


def test_garbled_inputs_raise():
    t = grid()
    wave = clock(t, 250e-12)
    with pytest.raises(ValueError):
        edges.rise_time(t[:-1], wave, 1e-9, t[-2])
    broken = wave.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        edges.rise_time(t, broken, 1e-9, t[-1])
    with pytest.raises(ValueError, match="outside"):
        edges.rise_time(t, wave, 1e-9, t[-1] + 1e-9)
