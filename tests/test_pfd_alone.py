import importlib.util
from pathlib import Path

import numpy as np
import pytest

from jabfwd import pump

SPEC = importlib.util.spec_from_file_location("pfd_alone", Path(__file__).resolve().parent.parent / "benches" / "pfd_alone.py")
pfd_alone = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pfd_alone)

PERIOD = 4e-9
STEP = 0.5e-12


def pulses(width, cycles=3, delay=1e-9, edge=20e-12):
    """A 1.2 V pulse of the given width after delay + k * PERIOD, with linear edges."""
    t = np.arange(0, delay + cycles * PERIOD, STEP)
    v = np.zeros_like(t)
    for k in range(cycles):
        rise = delay + k * PERIOD
        v = np.maximum(v, np.clip(np.minimum((t - rise) / edge + 0.5, (rise + width - t) / edge + 0.5), 0, 1))
    return t, 1.2 * v


# PULSE WIDTHS

def test_width_difference_is_up_less_dn():
    t, up = pulses(150e-12)
    _, dn = pulses(120e-12)
    starts = [0.9e-9 + k * PERIOD for k in range(3)]
    assert pfd_alone.width_difference(t, up, dn, 0.6, starts) == pytest.approx(30e-12, abs=0.2e-12)
    assert pfd_alone.width_difference(t, dn, up, 0.6, starts) == pytest.approx(-30e-12, abs=0.2e-12)


def test_mean_width_averages_the_cycles():
    t, first = pulses(100e-12, cycles=1)
    later = pulses(200e-12, cycles=2)[1]
    t2 = np.arange(0, 1e-9 + 2 * PERIOD, STEP)
    v = np.where(t2 < 1e-9 + PERIOD / 2, np.interp(t2, t, first, right=0), later)
    starts = [0.9e-9, 0.9e-9 + PERIOD]
    assert pfd_alone.mean_width(t2, v, 0.6, starts) == pytest.approx(150e-12, abs=0.2e-12)


def test_a_pulse_that_never_falls_fails():
    t, up = pulses(150e-12)
    up[t > 1e-9 + 2 * PERIOD] = 1.2
    with pytest.raises(ValueError):
        pfd_alone.mean_width(t, up, 0.6, [0.9e-9 + 2 * PERIOD])


def test_no_cycle_fails():
    t, up = pulses(150e-12)
    with pytest.raises(ValueError):
        pfd_alone.mean_width(t, up, 0.6, [])


# GAIN RATIO ON WIDTHS

def test_a_dead_zone_lowers_the_ratio():
    phases = pfd_alone.PHASES
    linear = [p for p in phases]
    dead = [np.sign(p) * max(abs(p) - 4e-12, 0) for p in phases]
    assert pump.gain_ratio(phases, linear) == pytest.approx(1.0)
    assert pump.gain_ratio(phases, dead) == pytest.approx(0.0)


def test_the_phases_hold_every_point_of_the_ratio():
    with pytest.raises(ValueError):
        pump.gain_ratio(pfd_alone.PHASES[1:], [p for p in pfd_alone.PHASES[1:]])


def test_the_ratio_takes_the_weaker_side_in_either_order():
    phases = pfd_alone.PHASES

    def table(weak):
        # the side given by weak gains 0.7 within 10 ps, the other side 1.0
        return [p * (0.7 if np.sign(p) == weak and abs(p) <= 10e-12 else 1.0) for p in phases]

    assert pump.gain_ratio(phases, table(1)) == pytest.approx(0.7)
    assert pump.gain_ratio(phases, table(-1)) == pytest.approx(0.7)
