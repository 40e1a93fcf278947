import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from jabfwd import osc  # noqa: E402

GRID = np.round(np.arange(0.20, 0.9001, 0.02), 3)


def linear_table(bands=16, base=7.5e9, step=50e6, slope=300e6, slopes=None):
    """Bands as straight lines, each one step above the last."""
    table = []
    for band in range(bands):
        gain = slope if slopes is None else slopes[band]
        table.append((band, GRID.copy(), base + band * step + gain * (GRID - 0.2)))
    return table


# CYCLES TO CURVE

def test_cycle_frequencies_follow_a_chirp():
    t = np.arange(0, 20e-9, 1e-12)
    vctrl = 0.2 + 0.7 * t / t[-1]
    freq = 7.6e9 + 400e6 * (vctrl - 0.2)
    phase = 2 * np.pi * np.cumsum(freq) * 1e-12
    volts, measured = osc.cycle_frequencies(t, 0.4 * np.sin(phase), vctrl, 1e-9)
    expected = 7.6e9 + 400e6 * (volts - 0.2)
    assert np.max(np.abs(measured - expected)) < 1e6
    assert volts[0] < volts[-1]


def test_cycle_frequencies_of_a_dead_oscillator_raise():
    t = np.linspace(0, 10e-9, 1000)
    with pytest.raises(ValueError):
        osc.cycle_frequencies(t, np.full(t.size, 1e-3), np.full(t.size, 0.5), 1e-9)


def test_tuning_curve_recovers_a_line():
    volts = np.linspace(0.18, 0.92, 300)
    curve = osc.tuning_curve(volts, 8e9 + 500e6 * volts, GRID)
    assert np.allclose(curve, 8e9 + 500e6 * GRID, rtol=0, atol=1e3)


def test_tuning_curve_outside_the_sweep_raises():
    volts = np.linspace(0.3, 0.92, 300)
    with pytest.raises(ValueError):
        osc.tuning_curve(volts, 8e9 + 0 * volts, GRID)


# FIGURES OF THE TABLE

def test_frequency_range_takes_the_end_bands():
    low, high = osc.frequency_range(linear_table())
    assert low == pytest.approx(7.5e9)
    assert high == pytest.approx(7.5e9 + 15 * 50e6 + 300e6 * 0.7)


def test_overlap_of_equal_bands():
    # each band spans 210 MHz and steps 50 MHz, so the overlap is 160 MHz
    assert osc.overlap_min_pct(linear_table()) == pytest.approx(320.0)


@pytest.mark.parametrize("wide", [0, 14])
def test_overlap_takes_the_worst_pair_wherever_it_is(wide):
    table = linear_table()
    for band in range(wide + 1, 16):
        table[band] = (band, GRID.copy(), table[band][2] + 150e6)
    # the widened pair steps 200 MHz and overlaps 10 MHz
    assert osc.overlap_min_pct(table) == pytest.approx(5.0)


def test_a_gap_between_bands_is_negative():
    table = linear_table(step=250e6)
    assert osc.overlap_min_pct(table) == pytest.approx(-16.0)


def test_kvco_range_in_both_orders():
    slopes = [300e6] * 8 + [600e6] * 8
    assert osc.kvco_range(linear_table(slopes=slopes)) == pytest.approx((300e6, 600e6))
    assert osc.kvco_range(linear_table(slopes=slopes[::-1])) == pytest.approx((300e6, 600e6))


def test_kvco_range_sees_a_slope_near_the_end():
    table = linear_table(bands=2)
    freq = table[0][2].copy()
    freq[GRID >= 0.86] += 5e6 * (GRID[GRID >= 0.86] - 0.86) / 0.02
    table[0] = (0, GRID.copy(), freq)
    low, high = osc.kvco_range(table)
    assert high == pytest.approx(300e6 + 250e6)
    assert low == pytest.approx(300e6)


def test_band_steps():
    steps = osc.band_steps(linear_table(bands=3), at=0.2)
    assert steps == pytest.approx([50e6 / 7.5e9, 50e6 / 7.55e9])


# GARBLED TABLES

def test_missing_band_raises():
    table = linear_table()
    del table[5]
    with pytest.raises(ValueError):
        osc.overlap_min_pct(table)


def test_descending_vctrl_raises():
    table = linear_table(bands=2)
    table[1] = (1, GRID[::-1], table[1][2][::-1])
    with pytest.raises(ValueError):
        osc.frequency_range(table)


def test_not_a_number_raises():
    table = linear_table(bands=2)
    freq = table[1][2].copy()
    freq[3] = np.nan
    table[1] = (1, GRID.copy(), freq)
    with pytest.raises(ValueError):
        osc.kvco_range(table)


def test_sweep_short_of_0p2_volt_raises():
    table = [(band, GRID[5:], freq[5:]) for band, _, freq in linear_table(bands=2)]
    with pytest.raises(ValueError):
        osc.frequency_range(table)


def test_bands_out_of_order_raise():
    table = linear_table(bands=3)
    table[2] = (2, GRID.copy(), table[2][2] - 200e6)
    with pytest.raises(ValueError):
        osc.overlap_min_pct(table)


# BENCH NETLIST

def test_bench_refuses_a_netlist_without_the_oscillator(tmp_path):
    import osc as bench
    with pytest.raises(KeyError):
        bench.compose(ROOT / "tests/cases/osc_no_vco.spice", tmp_path)


# CONTROL VOLTAGE FOR A FREQUENCY

def test_control_for_a_frequency():
    vctrl = GRID.copy()
    assert osc.control_for(vctrl, 7.5e9 + 400e6 * vctrl, 7.5e9 + 400e6 * 0.61) == pytest.approx(0.61)


def test_control_for_ignores_a_flat_top():
    vctrl = GRID.copy()
    freq = 7.5e9 + 400e6 * np.minimum(vctrl, 0.8)
    assert osc.control_for(vctrl, freq, 7.5e9 + 400e6 * 0.3) == pytest.approx(0.3)


def test_control_for_out_of_reach_raises():
    vctrl = GRID.copy()
    with pytest.raises(ValueError):
        osc.control_for(vctrl, 7.5e9 + 400e6 * vctrl, 8.5e9)


def test_control_for_rides_over_scatter_at_the_top():
    vctrl = GRID.copy()
    freq = 7.5e9 + 400e6 * np.minimum(vctrl, 0.8)
    freq[-3:] += [1e5, -2e5, 3e4]
    assert osc.control_for(vctrl, freq, 7.5e9 + 400e6 * 0.5) == pytest.approx(0.5)


# BAND STEPS

def test_band_step_range_in_both_orders():
    steps = [50e6] * 8 + [100e6] * 7
    for order in (steps, steps[::-1]):
        base = 7.5e9 + np.concatenate(([0.0], np.cumsum(order)))
        table = [(band, GRID.copy(), base[band] + 300e6 * (GRID - 0.2)) for band in range(16)]
        low, high = osc.band_step_range(table, at=0.2)
        relative = np.array(order) / base[:-1]
        assert low == pytest.approx(relative.min())
        assert high == pytest.approx(relative.max())
        assert high > 1.9 * low


def test_a_band_below_the_one_under_it_gives_a_negative_least_step():
    table = linear_table(bands=4)
    table[2] = (2, GRID.copy(), table[2][2] - 80e6)
    low, high = osc.band_step_range(table, at=0.2)
    assert low == pytest.approx(-30e6 / 7.55e9)
    assert high == pytest.approx(130e6 / 7.52e9)


# SUPPLY PUSHING

def frequency_modulated(gain, ripple_hz=25e6, ripple_v=10e-3, start=8e-9, stop=48e-9, step=1e-12, drift=0.0):
    t = np.arange(0, stop + 1e-9, step)
    supply = np.where(t >= start, ripple_v * np.sin(2 * np.pi * ripple_hz * (t - start)), 0.0)
    freq = 8e9 + gain * supply + drift * t
    return t, 0.4 * np.sin(2 * np.pi * np.cumsum(freq) * step)


@pytest.mark.parametrize("gain", [-150e6, 60e6])
def test_pushing_known_answer_with_its_sign(gain):
    t, vdiff = frequency_modulated(gain)
    assert osc.pushing(t, vdiff, 25e6, 10e-3, 8e-9, 48e-9) == pytest.approx(gain, rel=0.03)


def test_pushing_rides_over_a_slow_drift():
    # 20 MHz of drift over the window, as the core settles
    t, vdiff = frequency_modulated(-80e6, drift=0.5e15)
    assert osc.pushing(t, vdiff, 25e6, 10e-3, 8e-9, 48e-9) == pytest.approx(-80e6, rel=0.05)


def test_pushing_of_a_clean_oscillator_is_near_zero():
    t, vdiff = frequency_modulated(0.0)
    assert abs(osc.pushing(t, vdiff, 25e6, 10e-3, 8e-9, 48e-9)) < 2e6


def test_pushing_needs_whole_ripple_periods():
    t, vdiff = frequency_modulated(100e6)
    with pytest.raises(ValueError):
        osc.pushing(t, vdiff, 25e6, 10e-3, 8e-9, 38e-9)


def test_pushing_of_a_dead_oscillator_raises():
    t = np.arange(0, 50e-9, 1e-12)
    with pytest.raises(ValueError):
        osc.pushing(t, np.full(t.size, 1e-3), 25e6, 10e-3, 8e-9, 48e-9)


def test_pushing_of_a_garbled_wave_raises():
    t, vdiff = frequency_modulated(100e6)
    vdiff[1000] = np.nan
    with pytest.raises(ValueError):
        osc.pushing(t, vdiff, 25e6, 10e-3, 8e-9, 48e-9)


# START-UP

def test_amplitude_at_a_known_time():
    t = np.arange(0, 40e-9, 1e-12)
    envelope = 0.5 * t / t[-1]
    vdiff = envelope * np.sin(2 * np.pi * 8e9 * t)
    assert osc.amplitude_at(t, vdiff, 20e-9, 0.5e-9) == pytest.approx(0.25, rel=0.02)
    assert osc.amplitude_at(t, vdiff, 40e-9 - 1e-12, 0.5e-9) == pytest.approx(0.5, rel=0.02)


def test_amplitude_outside_the_run_raises():
    t = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(ValueError):
        osc.amplitude_at(t, np.sin(2 * np.pi * 8e9 * t), 20e-9)


def test_amplitude_of_a_garbled_wave_raises():
    t = np.arange(0, 10e-9, 1e-12)
    vdiff = np.sin(2 * np.pi * 8e9 * t)
    vdiff[-5] = np.inf
    with pytest.raises(ValueError):
        osc.amplitude_at(t, vdiff, 9e-9)


# TANK START

def test_tank_start_splits_the_tank_about_its_operating_point():
    assert osc.tank_start(0.5) == ".ic v(tp)=0.5100 v(tn)=0.5000"


def test_tank_start_follows_vref_and_names_the_instance():
    low = osc.tank_start(0.49, "xtop.")
    high = osc.tank_start(0.51, "xtop.")
    assert low == ".ic v(xtop.tp)=0.4999 v(xtop.tn)=0.4899"
    assert high == ".ic v(xtop.tp)=0.5201 v(xtop.tn)=0.5101"


def test_tank_start_forces_little_current_through_the_coil():
    values = [float(part.split("=")[1]) for part in osc.tank_start(0.5, "x0.").split()[1:]]
    split = values[0] - values[1]
    assert 5e-3 <= split <= 30e-3
    assert split / 2.31 < 0.015


@pytest.mark.parametrize("vref", [0.0, -0.5, 1.0, float("nan"), "0.5", None, True])
def test_tank_start_refuses_a_bad_vref(vref):
    with pytest.raises(ValueError):
        osc.tank_start(vref)


@pytest.mark.parametrize("prefix", ["xtop", "xtop. ", ".", "x top.", None])
def test_tank_start_refuses_a_bad_prefix(prefix):
    with pytest.raises(ValueError):
        osc.tank_start(0.5, prefix)


def test_tank_nodeset_balances_the_tank_at_its_operating_point():
    assert osc.tank_nodeset(0.5) == ".nodeset v(tp)=0.5050 v(tn)=0.5050"
    assert osc.tank_nodeset(0.49, "xtop.") == ".nodeset v(xtop.tp)=0.4949 v(xtop.tn)=0.4949"
    assert osc.tank_nodeset(0.25 * 2) != osc.tank_nodeset(0.6)


@pytest.mark.parametrize("vref", [0.0, 1.0, float("nan"), "0.5", None, True])
def test_tank_nodeset_refuses_a_bad_vref(vref):
    with pytest.raises(ValueError):
        osc.tank_nodeset(vref)


def test_tank_nodeset_names_other_tank_nets():
    assert osc.tank_nodeset(0.5, nets=("tp_15v", "tn_15v")) == ".nodeset v(tp_15v)=0.5050 v(tn_15v)=0.5050"


@pytest.mark.parametrize("nets", ["tp", ("tp",), ("tp", "tn", "x"), ("tp", "t n"), ("tp", None)])
def test_tank_nodeset_refuses_bad_nets(nets):
    with pytest.raises(ValueError):
        osc.tank_nodeset(0.5, nets=nets)


@pytest.mark.parametrize("prefix", ["xtop", ".", "x top.", None])
def test_tank_nodeset_refuses_a_bad_prefix(prefix):
    with pytest.raises(ValueError):
        osc.tank_nodeset(0.5, prefix)


# N-WELL

def test_well_forward_bias_takes_the_worst_diffusion_in_either_order():
    well = np.full(5, 0.9)
    source = np.full(5, 0.9)
    drain = np.array([0.3, 0.6, 0.95, 0.6, 0.3])
    assert osc.well_forward_bias(well, {"vtop": source, "tp": drain}) == pytest.approx(0.05)
    assert osc.well_forward_bias(well, {"tp": drain, "vtop": source}) == pytest.approx(0.05)


def test_well_forward_bias_of_a_well_at_half_its_source():
    source = np.full(4, 0.88)
    assert osc.well_forward_bias(source / 2, {"vtop": source}) == pytest.approx(0.44)


def test_well_forward_bias_is_negative_while_reverse_biased():
    assert osc.well_forward_bias(np.full(3, 1.0), {"tp": np.full(3, 0.7)}) == pytest.approx(-0.3)


@pytest.mark.parametrize("diffusions", [{}, {"tp": np.ones(3)}, {"tp": np.array([1.0, np.nan, 1.0, 1.0])}])
def test_well_forward_bias_refuses_garbled_input(diffusions):
    with pytest.raises(ValueError):
        osc.well_forward_bias(np.ones(4), diffusions)


# END BANDS ALONE

def test_frequency_range_of_the_end_bands_alone():
    table = linear_table()
    ends = [table[0], table[15]]
    assert osc.frequency_range(ends, consecutive=False) == pytest.approx(osc.frequency_range(table))
    assert osc.frequency_range([table[15], table[0]], consecutive=False) == pytest.approx(osc.frequency_range(table))
    with pytest.raises(ValueError):
        osc.frequency_range(ends)


def test_kvco_range_of_the_end_bands_alone():
    slopes = [300e6] * 15 + [550e6]
    table = linear_table(slopes=slopes)
    low, high = osc.kvco_range([table[0], table[15]], consecutive=False)
    assert low == pytest.approx(300e6)
    assert high == pytest.approx(550e6)


def test_a_band_given_twice_is_refused():
    table = linear_table()
    with pytest.raises(ValueError):
        osc.frequency_range([table[0], table[0]], consecutive=False)


# RANGE ENDS IN THE CALIBRATION WINDOW

def test_window_ends_of_straight_bands():
    bottom, top = osc.window_ends(linear_table())
    assert bottom == pytest.approx(7.5e9 + 300e6 * 0.2)
    assert top == pytest.approx(7.5e9 + 15 * 50e6 + 300e6 * 0.44)


def test_window_ends_take_the_bottom_bands_peak_below_0p4_volt():
    table = linear_table()
    freq = table[0][2].copy()
    freq[GRID == 0.3] += 40e6
    table[0] = (0, GRID.copy(), freq)
    bottom, _ = osc.window_ends(table)
    assert bottom == pytest.approx(7.5e9 + 300e6 * 0.1 + 40e6)


def test_window_ends_of_the_end_bands_alone_in_either_order():
    table = linear_table()
    assert osc.window_ends([table[15], table[0]]) == pytest.approx(osc.window_ends(table))


def test_window_ends_without_an_end_band_raise():
    with pytest.raises(ValueError):
        osc.window_ends(linear_table(bands=15))


# HELD LEVELS

def held_wave(freq, stop=10e-9, step=1e-12, chirp=0.0):
    """A tone at freq that moves by chirp hertz over the last 2 ns before stop."""
    t = np.arange(0, stop + 0.5e-9, step)
    hertz = freq + chirp * np.clip((t - (stop - 2e-9)) / 2e-9, 0, None)
    return t, 0.4 * np.sin(2 * np.pi * np.cumsum(hertz) * step)


def test_held_level_of_a_steady_tone():
    freq, moved = osc.held_level(*held_wave(7.9e9), 10e-9)
    assert freq == pytest.approx(7.9e9, abs=0.2e6)
    assert abs(moved) < 0.2e6


@pytest.mark.parametrize("chirp", [3e6, -3e6])
def test_held_level_sees_a_level_still_moving_with_its_sign(chirp):
    freq, moved = osc.held_level(*held_wave(7.9e9, chirp=chirp), 10e-9)
    assert moved == pytest.approx(chirp, rel=0.15)
    assert freq == pytest.approx(7.9e9 + chirp / 2, abs=0.3e6)


def test_held_level_of_a_dead_oscillator_raises():
    t = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(ValueError):
        osc.held_level(t, np.full(t.size, 1e-3), 9e-9)


def test_held_level_outside_the_run_raises():
    with pytest.raises(ValueError):
        osc.held_level(*held_wave(7.9e9, stop=5e-9), 9e-9)


def test_control_between_held_points():
    points = [(0.39, 7.6e9), (0.52, 7.66e9), (0.65, 7.7e9)]
    assert osc.control_between(points, 7.63e9) == pytest.approx(0.455)
    assert osc.control_between(points[::-1], 7.68e9) == pytest.approx(0.585)
    # past the ends on the end chords
    assert osc.control_between(points, 7.71e9) == pytest.approx(0.6825)
    assert osc.control_between(points, 7.58e9) == pytest.approx(0.39 - 0.13 / 3)


def test_control_between_refuses_bad_points():
    with pytest.raises(ValueError):
        osc.control_between([(0.39, 7.6e9)], 7.6e9)
    with pytest.raises(ValueError):
        osc.control_between([(0.39, 7.6e9), (0.52, 7.59e9)], 7.595e9)
    with pytest.raises(ValueError):
        osc.control_between([(0.39, 7.6e9), (0.52, 7.66e9)], 7.9e9)
    with pytest.raises(ValueError):
        osc.control_between([(0.39, 7.6e9), (0.52, float("nan"))], 7.6e9)


def tempco_points(band_tempco, levels=(0.39, 0.52, 0.65), slope=500e6, shift=1.8e-3):
    """Held points of straight bands whose frequency moves by band_tempco per C, each temperature's levels
    moved by shift volts per C as the bench does."""
    held = {}
    for temperature in (-40.0, 27.0, 125.0):
        held[temperature] = {}
        for band, tempco in band_tempco.items():
            base = 7.6e9 + 60e6 * band
            points = []
            for level in levels:
                volts = level + shift * (temperature - 27.0)
                points.append((volts, (base + slope * (volts - 0.39)) * (1 + tempco * (temperature - 27.0))))
            held[temperature][band] = points
    return held


def test_held_drift_known_answer():
    # -100 ppm/C at about 7.7 GHz and 500 MHz/V is about 1.54 mV/C
    drift, band, _, _ = osc.held_drift(tempco_points({0: -100e-6}))
    assert drift == pytest.approx(100e-6 * 7.6e9 / 500e6, rel=0.05)
    assert band == 0


@pytest.mark.parametrize("order", [(0, 15), (15, 0)])
def test_held_drift_takes_the_worst_band_in_either_order(order):
    tempcos = {0: -100e-6, 15: -130e-6}
    held = tempco_points({band: tempcos[band] for band in order})
    drift, band, _, temperature = osc.held_drift(held)
    assert band == 15
    assert temperature == 125.0
    assert drift == pytest.approx(130e-6 * (7.6e9 + 900e6) / 500e6, rel=0.08)


def test_held_drift_takes_the_hot_or_cold_end_whichever_is_worse():
    held = tempco_points({0: -100e-6})
    for band_points in (held[-40.0],):
        band_points[0] = [(volts, freq * (1 + 60e-6 * 67)) for volts, freq in band_points[0]]
    drift, _, _, temperature = osc.held_drift(held)
    assert temperature == -40.0


def test_held_drift_without_the_reference_or_a_band_raises():
    held = tempco_points({0: -100e-6, 15: -100e-6})
    with pytest.raises(ValueError):
        osc.held_drift({t: v for t, v in held.items() if t != 27.0})
    with pytest.raises(ValueError):
        osc.held_drift({27.0: held[27.0]})
    del held[125.0][15]
    with pytest.raises(ValueError):
        osc.held_drift(held)


# HELD SCHEDULE OF THE BENCH

def test_held_schedule_snakes_through_the_levels():
    import osc as bench
    schedule = bench.held_schedule(27.0, bands=(0, 15), levels=(0.39, 0.52, 0.65))
    assert [(band, level) for band, level, _, _ in schedule] == [
        (0, 0.39), (0, 0.52), (0, 0.65), (15, 0.65), (15, 0.52), (15, 0.39)]
    assert all(stop > start for _, _, start, stop in schedule)
    assert all(after[2] == before[3] for before, after in zip(schedule[:-1], schedule[1:]))


def test_held_schedule_moves_the_levels_with_temperature():
    import osc as bench
    hot = bench.held_schedule(125.0, bands=(0,), levels=(0.39, 0.52))
    assert [level for _, level, _, _ in hot] == pytest.approx([0.39 + bench.HELD_SHIFT[125.0],
                                                               0.52 + bench.HELD_SHIFT[125.0]])
    with pytest.raises(KeyError):
        bench.held_schedule(85.0)


def test_held_bits_change_with_the_band():
    import osc as bench
    schedule = bench.held_schedule(27.0, bands=(0, 15), levels=(0.39, 0.52))
    change = schedule[2][2]
    for bit in range(4):
        values = [float(word) for word in bench.held_bit(bit, 1.2, schedule).split()]
        times, levels = values[::2], values[1::2]
        assert levels[0] == 0.0 and levels[-1] == 1.2
        assert times[1] == pytest.approx(change)


# START-UP SERVO

def servo_elements(text):
    return {line.split()[0]: line for line in text.splitlines() if line and not line.startswith("*")}


def test_gate_servo_drives_each_gate_toward_vbp_through_its_own_filter():
    elements = servo_elements(osc.gate_servo("xtop."))
    assert set(elements) == {f"{kind}servo{side}" for kind in "ERCB" for side in (1, 2)}
    for side in (1, 2):
        # the copy reads vbp minus this side's gate, and its current flows from ground into that gate
        assert elements[f"Eservo{side}"].split()[1:6] == [f"servo_e{side}", "0", "xtop.xvco.vbp",
                                                          f"xtop.xvco.gxp{side}", "1"]
        assert elements[f"Bservo{side}"].split()[1:3] == ["0", f"xtop.xvco.gxp{side}"]
        assert f"v(servo_f{side})" in elements[f"Bservo{side}"]
        assert elements[f"Rservo{side}"].split()[1:3] == [f"servo_e{side}", f"servo_f{side}"]


def servo_factor(line, time):
    """The time factor of a servo current, evaluated as ngspice does."""
    expression = line.split("*", 2)[2].strip()
    return eval(expression, {"max": max, "min": min, "time": time})


def test_gate_servo_is_full_until_its_ramp_and_zero_after_it():
    line = servo_elements(osc.gate_servo())["Bservo1"]
    assert servo_factor(line, 0.0) == 1.0
    assert servo_factor(line, osc.SERVO_OFF - osc.SERVO_RAMP) == pytest.approx(1.0)
    assert servo_factor(line, osc.SERVO_OFF - osc.SERVO_RAMP / 2) == pytest.approx(0.5)
    assert servo_factor(line, osc.SERVO_OFF) == 0.0
    assert servo_factor(line, osc.T_SETTLE) == 0.0
    assert osc.SERVO_OFF < osc.T_SETTLE


def test_settled_start_is_the_tank_start_and_the_servo():
    text = osc.settled_start(0.49, "x1.")
    assert text.splitlines()[0] == osc.tank_start(0.49, "x1.")
    assert text.endswith(osc.gate_servo("x1."))


@pytest.mark.parametrize("prefix", ["xtop", "x top.", None])
def test_gate_servo_refuses_a_bad_prefix(prefix):
    with pytest.raises(ValueError):
        osc.gate_servo(prefix)
