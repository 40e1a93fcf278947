import numpy as np
import pytest

from jabfwd import lock

PERIOD = 4e-9


def edges(count, start=1e-9, period=PERIOD):
    return start + period * np.arange(count)


# PHASE ERROR SIGN

def test_fb_lagging_is_positive():
    ref = edges(10)
    times, errors = lock.cycle_errors(ref, ref + 30e-12, 0.0)
    assert times.size == 10
    assert errors == pytest.approx(np.full(10, 30e-12), abs=1e-16)


def test_fb_leading_is_negative():
    ref = edges(10)
    _, errors = lock.cycle_errors(ref, ref - 30e-12, 0.0)
    assert errors == pytest.approx(np.full(10, -30e-12), abs=1e-16)


def test_errors_start_at_the_enable():
    ref = edges(10)
    times, _ = lock.cycle_errors(ref, ref, ref[4] - 1e-12)
    assert times[0] == ref[4]


def test_no_ref_after_start_raises():
    with pytest.raises(ValueError):
        lock.cycle_errors(edges(5), edges(5), 1.0)


# LOCK STATE

def settling(count, final, scale=200e-12, tau=10.0):
    return final + scale * np.exp(-np.arange(count) / tau)


def test_settled_sequence_is_locked():
    state, mean, spread = lock.lock_state(settling(150, 3e-12), 25, 5e-12, 50e-12)
    assert state == 1
    assert mean == pytest.approx(3e-12, abs=1e-13)
    assert spread < 1e-13


def test_still_ringing_is_not_locked():
    assert lock.lock_state(settling(60, 3e-12, tau=40.0), 25, 5e-12, 50e-12)[0] == 0


def test_large_offset_is_not_locked():
    assert lock.lock_state(np.full(60, 80e-12), 25, 5e-12, 50e-12)[0] == 0
    assert lock.lock_state(np.full(60, -80e-12), 25, 5e-12, 50e-12)[0] == 0


def test_one_slip_in_the_window_breaks_lock():
    errors = np.zeros(60)
    errors[-1] = 10e-12
    assert lock.lock_state(errors, 25, 5e-12, 50e-12)[0] == 0
    errors = np.zeros(60)
    errors[-25] = 10e-12
    assert lock.lock_state(errors, 25, 5e-12, 50e-12)[0] == 0


def test_short_or_garbled_errors_raise():
    with pytest.raises(ValueError):
        lock.lock_state(np.zeros(30), 25, 5e-12, 50e-12)
    with pytest.raises(ValueError):
        lock.lock_state(np.array([0.0] * 59 + [np.nan]), 25, 5e-12, 50e-12)


# DIVISION COUNT

def test_count_of_32():
    vco = np.arange(0, 100e-9, 125e-12)
    fb = np.arange(10e-9, 90e-9, 32 * 125e-12) + 10e-12
    mean, counts = lock.cycles_per_ref(vco, fb, 0.0)
    assert mean == 32
    assert np.all(counts == 32)


def test_count_catches_a_wrong_ratio():
    vco = np.arange(0, 100e-9, 125e-12)
    fb = np.arange(10e-9, 90e-9, 16 * 125e-12) + 10e-12
    assert lock.cycles_per_ref(vco, fb, 0.0)[0] == 16


def test_count_holds_when_fb_lands_on_an_oscillator_edge_and_drifts():
    vco = np.arange(0, 100e-9, 125e-12)
    fb = np.arange(10e-9, 90e-9, 32 * 125e-12) - 1e-12 + 3e-12 * np.arange(20)
    mean, counts = lock.cycles_per_ref(vco, fb, 0.0)
    assert np.all(counts == 32)
    assert mean == 32


def test_count_catches_one_long_cycle():
    vco = np.arange(0, 100e-9, 125e-12)
    fb = np.arange(10e-9, 90e-9, 32 * 125e-12) + 10e-12
    fb[5:] += 125e-12
    mean, counts = lock.cycles_per_ref(vco, fb, 0.0)
    assert list(counts[3:6]) == [32, 33, 32]
    assert mean == pytest.approx(32 + 1 / 19)


def test_farthest_count_shows_one_long_then_one_short_cycle():
    vco = np.arange(0, 100e-9, 125e-12)
    fb = np.arange(10e-9, 90e-9, 32 * 125e-12) + 10e-12
    fb[5] += 125e-12
    _, counts = lock.cycles_per_ref(vco, fb, 0.0)
    assert list(counts[3:6]) == [32, 33, 31]
    assert lock.farthest_count(counts, 32) == 33


def test_farthest_count_is_not_an_average():
    assert lock.farthest_count([32, 32, 33, 31, 32], 32) == 33
    assert lock.farthest_count([32, 32, 31, 33, 32], 32) == 31
    assert lock.farthest_count([32, 32, 32], 32) == 32


def test_farthest_count_in_both_orders():
    assert lock.farthest_count([31, 34, 32], 32) == 34
    assert lock.farthest_count([32, 34, 31], 32) == 34
    assert lock.farthest_count([30, 33], 32) == 30
    assert lock.farthest_count([33, 30], 32) == 30
    assert lock.farthest_count([16, 16], 32) == 16


def test_farthest_count_of_nothing_raises():
    with pytest.raises(ValueError):
        lock.farthest_count([], 32)


def test_count_without_enough_oscillator_raises():
    with pytest.raises(ValueError):
        lock.cycles_per_ref(np.arange(20e-9, 30e-9, 125e-12), np.array([10e-9, 14e-9]), 0.0)
    with pytest.raises(ValueError):
        lock.cycles_per_ref(np.arange(0, 30e-9, 125e-12), np.array([10e-9]), 0.0)


# CORRECTION SIGN

def ramp(slope):
    t = np.linspace(0, 60e-9, 601)
    return t, 0.5 + slope * np.clip(t - 30e-9, 0, None)


def test_lagging_fb_needs_rising_vctrl():
    t, v = ramp(1e5)
    assert lock.correction_sign(t, v, 30e-9, 100e-12, PERIOD)[0] == 1
    assert lock.correction_sign(t, v, 30e-9, -100e-12, PERIOD)[0] == 0


def test_leading_fb_needs_falling_vctrl():
    t, v = ramp(-1e5)
    ok, move = lock.correction_sign(t, v, 30e-9, -100e-12, PERIOD)
    assert ok == 1
    assert move == pytest.approx(-1e5 * 3 * PERIOD, rel=1e-6)
    assert lock.correction_sign(t, v, 30e-9, 100e-12, PERIOD)[0] == 0


def test_still_vctrl_is_no_correction():
    t, v = ramp(0.0)
    assert lock.correction_sign(t, v, 30e-9, 100e-12, PERIOD)[0] == 0


def test_correction_outside_the_run_raises():
    t, v = ramp(1e5)
    with pytest.raises(ValueError):
        lock.correction_sign(t, v, 55e-9, 100e-12, PERIOD)
    with pytest.raises(ValueError):
        lock.correction_sign(t, v, 30e-9, 0.0, PERIOD)


# STAGE DELAY

def test_stage_delay_of_a_divider():
    clock = np.arange(0, 20e-9, 62.5e-12)
    divided = clock[1::2][::2] + 30e-12
    assert lock.stage_delay(clock, divided) == pytest.approx(30e-12, abs=1e-15)


def test_stage_delay_is_measured_back_not_forward():
    clock = np.arange(0, 20e-9, 500e-12)
    assert lock.stage_delay(clock, clock[3:] + 120e-12) == pytest.approx(120e-12, abs=1e-15)
    assert lock.stage_delay(clock, clock[3:] + 380e-12) == pytest.approx(380e-12, abs=1e-15)


def test_stage_delay_without_edges_raises():
    with pytest.raises(ValueError):
        lock.stage_delay(np.array([1e-9]), np.array([1.1e-9, 2.1e-9]))
    with pytest.raises(ValueError):
        lock.stage_delay(np.array([5e-9, 6e-9]), np.array([1e-9, 2e-9]))
    with pytest.raises(ValueError):
        lock.stage_delay(np.array([1e-9, np.nan]), np.array([1.1e-9, 2.1e-9]))


def test_chain_delay_adds_each_stage():
    # a square wave at 8 GHz, halved with 30 ps of delay, then halved again with 50 ps
    t = np.arange(0, 8e-9, 0.5e-12)
    tank = np.sign(np.sin(2 * np.pi * 8e9 * t + 0.1))
    first = np.sign(np.sin(2 * np.pi * 4e9 * (t - 30e-12) + 0.05))
    second = np.sign(np.sin(2 * np.pi * 2e9 * (t - 80e-12) + 0.025))
    assert lock.chain_delay(t, [tank, first, second]) == pytest.approx(80e-12, abs=2e-12)
    assert lock.chain_delay(t, [tank, first]) == pytest.approx(30e-12, abs=2e-12)
    with pytest.raises(ValueError):
        lock.chain_delay(t, [tank])


def test_operating_point_is_read_from_the_log():
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import operating
    log = "v(vctrl) = 5.500000e-01\nv(xtop.vregd) = 1.001000e+00\n"
    assert operating.converged(log, 1.0) == 1
    # a regulator far off its target, a missing line or a garbled value is no operating point
    assert operating.converged(log.replace("1.001000e+00", "4.0e-01"), 1.0) == 0
    assert operating.converged("v(vctrl) = 5.5e-01\n", 1.0) == 0
    assert operating.converged(log.replace("1.001000e+00", "nan?x"), 1.0) == 0
