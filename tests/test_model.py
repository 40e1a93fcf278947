import math

import numpy as np
import pytest

from jabfwd import loopfilter, measure, model

GRID = np.round(np.arange(0.18, 0.9201, 0.02), 3)


# OSCILLATOR GAIN

def test_kvco_window_of_a_curved_band():
    # slope 300e6 + 600e6 * (v - 0.22), taken between grid points: 306 MHz/V at 0.23 V, 690 MHz/V at 0.87 V
    freq = 7.8e9 + 300e6 * (GRID - 0.22) + 300e6 * (GRID - 0.22) ** 2
    low, high = model.kvco_window([(GRID, freq)])
    assert low == pytest.approx(306e6, rel=1e-6)
    assert high == pytest.approx(690e6, rel=1e-6)


def test_kvco_window_takes_the_extremes_over_bands_in_either_order():
    slow = (GRID, 7.8e9 + 250e6 * GRID)
    fast = (GRID, 8.2e9 + 650e6 * GRID)
    for curves in ([slow, fast], [fast, slow]):
        assert model.kvco_window(curves) == pytest.approx((250e6, 650e6), rel=1e-6)


def test_kvco_window_ignores_slopes_outside_the_window():
    freq = np.where(GRID < 0.22, 7.8e9 + 5e9 * (GRID - 0.22), 7.8e9 + 400e6 * (GRID - 0.22))
    assert model.kvco_window([(GRID, freq)]) == pytest.approx((400e6, 400e6), rel=1e-6)


def test_kvco_window_rejects_short_or_garbled_curves():
    with pytest.raises(ValueError):
        model.kvco_window([])
    with pytest.raises(ValueError):
        model.kvco_window([(GRID[GRID > 0.3], 8e9 + 400e6 * GRID[GRID > 0.3])])
    with pytest.raises(ValueError):
        model.kvco_window([(GRID, np.full(GRID.size - 1, 8e9))])
    freq = 8e9 + 400e6 * GRID
    freq[5] = np.nan
    with pytest.raises(ValueError):
        model.kvco_window([(GRID, freq)])


# PUMP

def test_pump_current_is_the_mean_of_up_and_down_inside_the_window():
    levels = [0.1, 0.22, 0.55, 0.88, 0.95]
    iup = [50e-6, 210e-6, 210e-6, 210e-6, 50e-6]
    idn = [50e-6, 190e-6, 190e-6, 190e-6, 50e-6]
    assert model.pump_current(levels, iup, idn) == pytest.approx(200e-6, rel=1e-9)


def test_pump_current_rejects_a_wrong_sign_or_missing_levels():
    with pytest.raises(ValueError):
        model.pump_current([0.22, 0.88], [200e-6, 200e-6], [-200e-6, 200e-6])
    with pytest.raises(ValueError):
        model.pump_current([0.1, 0.95], [200e-6, 200e-6], [200e-6, 200e-6])
    with pytest.raises(ValueError):
        model.pump_current([0.22, 0.55, 0.88], [200e-6, 200e-6], [200e-6, 200e-6, 200e-6])


# LOADED CONTROL NODE

def test_capacitance_read_near_the_requested_frequency():
    f = np.logspace(5, 9, 33)
    y = 1j * 2 * np.pi * f * 160e-15 + 1e-9
    assert model.capacitance(f, y, 1e6) == pytest.approx(160e-15, rel=1e-9)


def test_capacitance_rejects_an_inductive_or_missing_node():
    f = np.logspace(5, 9, 33)
    with pytest.raises(ValueError):
        model.capacitance(f, 1 / (1j * 2 * np.pi * f * 1e-9), 1e6)
    with pytest.raises(ValueError):
        model.capacitance(f, np.full(f.size, np.nan), 1e6)


# LOOP

NOMINAL = dict(icp=200e-6, r=14e3, c1=7.2e-12, c2=0.8e-12)


def test_loop_figures_at_nominal_values():
    # The plan's filter at 400 MHz/V: 5 MHz and 55 degrees before the 250 MHz half-period delay (3.6 degrees)
    figures = model.loop_figures(NOMINAL["icp"], 400e6, 400e6, NOMINAL["r"], NOMINAL["c1"], NOMINAL["c2"], 250e6)
    assert figures["fc"] == pytest.approx(5.0e6, rel=0.05)
    assert figures["pm"] == pytest.approx(55.0 - 3.6, abs=1.5)
    assert figures["pm_low"] == figures["pm_high"] == figures["pm"]


def test_loop_figures_crossover_at_the_geometric_mean():
    figures = model.loop_figures(NOMINAL["icp"], 300e6, 600e6, NOMINAL["r"], NOMINAL["c1"], NOMINAL["c2"], 240e6)
    centre = loopfilter.crossover(NOMINAL["icp"], math.sqrt(300e6 * 600e6), NOMINAL["r"], NOMINAL["c1"], NOMINAL["c2"])
    assert figures["fc"] == pytest.approx(centre, rel=1e-9)


def test_loop_figures_take_the_worse_end_whichever_it_is():
    # a low R puts the worse margin at the low gain; a large C2 puts it at the high gain
    low_worse = model.loop_figures(200e-6, 300e6, 600e6, 6e3, 7.2e-12, 0.2e-12, 240e6)
    assert low_worse["pm_low"] < low_worse["pm_high"]
    assert low_worse["pm"] == low_worse["pm_low"]
    high_worse = model.loop_figures(200e-6, 300e6, 600e6, 14e3, 7.2e-12, 1.6e-12, 240e6)
    assert high_worse["pm_high"] < high_worse["pm_low"]
    assert high_worse["pm"] == high_worse["pm_high"]


def test_loop_figures_count_the_sampling_delay():
    with_delay = model.loop_figures(200e-6, 400e6, 400e6, 14e3, 7.2e-12, 0.8e-12, 240e6)
    fc = with_delay["fc"]
    assert loopfilter.margin_deg(200e-6, 400e6, 14e3, 7.2e-12, 0.8e-12) - with_delay["pm"] == \
        pytest.approx(math.degrees(math.pi * fc / 240e6), rel=1e-6)


def test_loop_figures_count_the_chain_delay():
    bare = model.loop_figures(600e-6, 400e6, 400e6, 14e3, 7.2e-12, 0.8e-12, 240e6)
    delayed = model.loop_figures(600e-6, 400e6, 400e6, 14e3, 7.2e-12, 0.8e-12, 240e6, delay=0.7e-9)
    assert delayed["fc"] == bare["fc"]
    assert bare["pm"] - delayed["pm"] == pytest.approx(360 * bare["fc"] * 0.7e-9, rel=1e-9)
    with pytest.raises(ValueError):
        model.loop_figures(600e-6, 400e6, 400e6, 14e3, 7.2e-12, 0.8e-12, 240e6, delay=-1e-9)


def test_loop_figures_follow_the_gain():
    # three times the charge per unit phase moves the crossover up
    low = model.loop_figures(200e-6, 400e6, 400e6, 14e3, 7.2e-12, 0.8e-12, 240e6)
    high = model.loop_figures(600e-6, 400e6, 400e6, 14e3, 7.2e-12, 0.8e-12, 240e6)
    assert high["fc"] > 2 * low["fc"]


def test_raw_extremes_after_the_start():
    t = np.linspace(0, 10e-6, 1001)
    v = 0.5 + 0.1 * np.sin(2 * np.pi * t / 4e-6)
    v[10] = 2.0
    extremes = model.raw_extremes(t, v, 1e-6)
    assert extremes["vmax"] == pytest.approx(0.6, abs=1e-3)
    assert extremes["vmin"] == pytest.approx(0.4, abs=1e-3)
    with pytest.raises(ValueError):
        model.raw_extremes(t, v, 11e-6)


def test_loop_figures_reject_a_reversed_or_negative_range():
    with pytest.raises(ValueError):
        model.loop_figures(200e-6, 600e6, 300e6, 14e3, 7.2e-12, 0.8e-12, 240e6)
    with pytest.raises(ValueError):
        model.loop_figures(200e-6, -300e6, 600e6, 14e3, 7.2e-12, 0.8e-12, 240e6)


# TUNING FIT

# tank law: (8 GHz / f)^2 falls with vctrl, each bit takes capacitance off, and Kvco grows with the band
TRUTH = [1.0, -0.06, 0.01, 0.004, 0, 0, -0.0105, -0.021, -0.042, -0.084, -0.003, 0.001]


def synthetic(bands, truth=TRUTH):
    return {band: (GRID, model.tuning(truth, band, GRID)) for band in bands}


def test_fit_tuning_recovers_the_law_and_bands_it_did_not_see():
    coefficients, miss = model.fit_tuning(synthetic((0, 6, 7, 8, 9, 10, 15)))
    assert miss < 1e-9
    assert np.allclose(coefficients, TRUTH, atol=1e-9)
    for band in (3, 12):
        fitted = model.tuning(coefficients, band, GRID)
        assert np.allclose(fitted, model.tuning(TRUTH, band, GRID), rtol=1e-9)


def test_tuning_gain_and_sign():
    # d f / d vctrl = f^3 (0.06 + 8 / 15 x 0.003) / (0.35 x 2 x 8e9^2) at 0.55 V, and each band code above is faster
    f8 = float(model.tuning(TRUTH, 8, 0.55))
    slope = (model.tuning(TRUTH, 8, 0.551) - model.tuning(TRUTH, 8, 0.549)) / 0.002
    expected = f8 ** 3 * (0.06 + 8 / 15 * 0.003) / (0.35 * 2 * 8e9 ** 2)
    assert slope == pytest.approx(expected, rel=0.01)
    assert model.tuning(TRUTH, 9, 0.55) > f8 > model.tuning(TRUTH, 7, 0.55)


def test_fit_tuning_fails_on_a_curve_it_cannot_follow():
    curves = synthetic((0, 6, 7, 8, 9, 10, 15))
    jumpy = curves[8][1].copy()
    jumpy[::2] *= 1.01
    curves[8] = (GRID, jumpy)
    with pytest.raises(ValueError):
        model.fit_tuning(curves)


def test_fit_tuning_fails_when_the_bands_do_not_separate_the_bits():
    # bands 7 and 15 with 0 and 8 leave bits 1 and 2 together
    with pytest.raises(ValueError):
        model.fit_tuning(synthetic((0, 7, 8, 9, 15)))
    with pytest.raises(ValueError):
        model.fit_tuning(synthetic((7, 8)))


def test_fit_tuning_fails_on_garbled_input():
    broken = synthetic((0, 6, 7, 8, 9, 10, 15))
    broken[8] = (GRID, broken[8][1][:-1])
    with pytest.raises(ValueError):
        model.fit_tuning(broken)
    broken = synthetic((0, 6, 7, 8, 9, 10, 15))
    broken[16] = broken.pop(15)
    with pytest.raises(ValueError):
        model.fit_tuning(broken)


def test_lock_voltage_finds_the_target_and_refuses_one_out_of_range():
    target = float(model.tuning(TRUTH, 8, 0.43))
    assert model.lock_voltage(TRUTH, 8, target) == pytest.approx(0.43, abs=1e-3)
    with pytest.raises(ValueError):
        model.lock_voltage(TRUTH, 8, 9e9)
    # a band that falls through the target is refused
    falling = list(TRUTH)
    falling[1] = 0.06
    with pytest.raises(ValueError):
        model.lock_voltage(falling, 8, float(model.tuning(falling, 8, 0.43)))


# PHASE STEP AND LOCK

def ringing(step_time=1e-7, period=4e-9, cycles=200, tau=60e-9, offset=-3e-12):
    edges = np.arange(cycles) * period
    errors = np.full(cycles, offset)
    after = edges >= step_time
    dt = edges[after] - step_time
    errors[after] += 50e-12 * np.exp(-dt / tau) * np.cos(2 * np.pi * 10e6 * dt)
    return edges, errors


def test_settle_time_of_a_decaying_step():
    edges, errors = ringing()
    # 50 ps e^(-t / 60 ns) falls below 1 ps after 60 ns x ln 50 = 235 ns
    settle = model.settle_time(edges, errors, 1e-7, 1e-12)
    assert 200e-9 < settle <= 240e-9


def test_settle_time_fails_when_the_error_never_settles():
    edges, errors = ringing(tau=1e-3)
    with pytest.raises(measure.NotSettled):
        model.settle_time(edges, errors, 1e-7, 1e-12)
    with pytest.raises(ValueError):
        model.settle_time(edges[:5], errors[:5], 1e-7, 1e-12)
    with pytest.raises(ValueError):
        model.settle_time(edges, errors[:-1], 1e-7, 1e-12)


def test_rise_time_finds_the_first_rise_after_the_release():
    t = np.linspace(0, 30e-6, 3001)
    flag = np.where((t > 1e-6) & (t < 2e-6) | (t > 17e-6), 1.0, 0.0)
    assert model.rise_time(t, flag, 0.5, 5e-6) == pytest.approx(17e-6, abs=2e-8)
    assert model.rise_time(t, flag, 0.5, 0.0) == pytest.approx(1e-6, abs=2e-8)


def test_rise_time_fails_when_the_flag_never_rises():
    t = np.linspace(0, 30e-6, 3001)
    with pytest.raises(ValueError):
        model.rise_time(t, np.zeros_like(t), 0.5, 0.0)
    with pytest.raises(ValueError):
        model.rise_time(t, np.zeros(10), 0.5, 0.0)


# TEMPERATURE

def test_temperature_coefficients_recover_a_known_law():
    def ratio(temp):
        return 1 - 60e-6 * (temp - 27) + 1e-7 * (temp - 27) ** 2

    tc1, tc2 = model.temperature_coefficients(27, {-40: ratio(-40), 125: ratio(125)})
    assert tc1 == pytest.approx(-60e-6, rel=1e-6)
    assert tc2 == pytest.approx(1e-7, rel=1e-6)
    tc1, tc2 = model.temperature_coefficients(125, {-40: ratio(-40) / ratio(125), 27: ratio(27) / ratio(125)})
    assert tc1 < 0


def test_temperature_coefficients_fail_on_missing_or_bad_ratios():
    with pytest.raises(ValueError):
        model.temperature_coefficients(27, {125: 0.99})
    with pytest.raises(ValueError):
        model.temperature_coefficients(27, {27: 1.0, 125: 0.99})
    with pytest.raises(ValueError):
        model.temperature_coefficients(27, {-40: -1.0, 125: 0.99})


# DRIFT RAMP

def ramp_run():
    t = np.linspace(0, 60e-6, 60001)
    vctrl = 0.5 + 0.2 * np.sin(2 * np.pi * t / 60e-6)
    lock = np.ones_like(t)
    code = np.full(t.size, 7)
    code[t > 40e-6] = 8                       # 7 to 8 passes through 15 or 0 for a moment
    code[(t > 40e-6) & (t < 40.0004e-6)] = 15
    bits = [(code >> k & 1).astype(float) for k in range(4)]
    return t, vctrl, bits, lock


def test_drift_figures_of_a_known_ramp():
    t, vctrl, bits, lock = ramp_run()
    figures = model.drift_figures(t, vctrl, bits, lock, 10e-6)
    assert figures["vmin"] == pytest.approx(0.3, abs=1e-4)
    assert figures["vmax"] == pytest.approx(0.7, abs=1e-4)
    assert figures["band_steps"] == 1
    assert figures["lock_losses"] == 0


def test_drift_figures_count_losses_and_steps_in_either_direction():
    t, vctrl, bits, lock = ramp_run()
    lock[(t > 20e-6) & (t < 21e-6)] = 0
    lock[(t > 50e-6) & (t < 51e-6)] = 0
    code = np.full(t.size, 8)
    code[t > 30e-6] = 7
    code[t > 45e-6] = 8
    bits = [(code >> k & 1).astype(float) for k in range(4)]
    figures = model.drift_figures(t, vctrl, bits, lock, 10e-6)
    assert figures["lock_losses"] == 2
    assert figures["band_steps"] == 2


def test_drift_figures_fail_without_lock_or_ramp():
    t, vctrl, bits, lock = ramp_run()
    lock[t < 15e-6] = 0
    with pytest.raises(ValueError):
        model.drift_figures(t, vctrl, bits, lock, 10e-6)
    t, vctrl, bits, lock = ramp_run()
    with pytest.raises(ValueError):
        model.drift_figures(t, vctrl, bits, lock, 70e-6)
    with pytest.raises(ValueError):
        model.drift_figures(t, vctrl, bits[:3], lock, 10e-6)


# SPUR RUN

def bench_module():
    import importlib.util
    import sys
    from pathlib import Path
    root = Path(__file__).resolve().parents[1]
    sys.path.insert(0, str(root / "benches"))
    spec = importlib.util.spec_from_file_location("model_bench", root / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


SPUR_PERIOD = 1 / 240e6


def spur_data(cycles, amplitude, offset=2e-12, growth=0.0, drift=1e-4, edges=None):
    """ref and fb rising every period from 1 ns, fb offset later, and out with a ripple at fref on a drift."""
    step = 20e-12
    edges = cycles if edges is None else edges
    t = np.arange(0.0, 1e-9 + edges * SPUR_PERIOD, step)

    def clock(delay):
        points = [(0.0, 0.0)]
        for k in range(edges):
            rise = delay + k * SPUR_PERIOD
            points += [(rise - 25e-12, 0.0), (rise + 25e-12, 1.0), (rise + SPUR_PERIOD / 2 - 25e-12, 1.0),
                       (rise + SPUR_PERIOD / 2 + 25e-12, 0.0)]
        return np.interp(t, *zip(*points))

    scale = 1 + growth * t / t[-1]
    out = 0.5 + drift * t / SPUR_PERIOD + amplitude * scale * np.sin(2 * np.pi * t / SPUR_PERIOD + 0.4)
    return {"time": t, "v(ref)": clock(1e-9), "v(fb)": clock(1e-9 + offset), "v(out)": out}


@pytest.mark.parametrize("amplitude", [0.9e-3, 1.8e-3])
def test_spur_ripple_of_a_known_sine(amplitude):
    bench = bench_module()
    found, _ = bench.spur_ripple(spur_data(24, amplitude), 2e-12, 1.0, 24)
    assert found == pytest.approx(amplitude, rel=0.01)
    _, peak = bench.spur_ripple(spur_data(24, amplitude, drift=0.0), 2e-12, 1.0, 24)
    assert peak == pytest.approx(2 * amplitude, rel=0.01)


def test_spur_ripple_of_a_growing_ripple_fails():
    bench = bench_module()
    from jabfwd import measure as measure_module
    with pytest.raises(measure_module.NotSettled):
        bench.spur_ripple(spur_data(24, 1e-3, growth=1.0), 2e-12, 1.0, 24)


@pytest.mark.parametrize("cycles, edges", [(24, 20), (24, 26)])
def test_spur_ripple_needs_exactly_the_cycles_run(cycles, edges):
    bench = bench_module()
    with pytest.raises(bench.BenchError):
        bench.spur_ripple(spur_data(cycles, 1e-3, edges=edges), 2e-12, 1.0, cycles)


def test_spur_ripple_at_another_offset_fails():
    bench = bench_module()
    with pytest.raises(bench.BenchError):
        bench.spur_ripple(spur_data(24, 1e-3, offset=5e-12), 2e-12, 1.0, 24)


def test_spur_ripple_without_out_fails():
    bench = bench_module()
    data = spur_data(24, 1e-3)
    del data["v(out)"]
    with pytest.raises(KeyError):
        bench.spur_ripple(data, 2e-12, 1.0, 24)
