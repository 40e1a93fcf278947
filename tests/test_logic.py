import numpy as np
import pytest

from jabfwd import logic

LAW = logic.make_law(7.84e9, 0.007, 300e6)
GRID = 5e-9
RELEASE = 200e-9


# TUNING LAW

def test_law_meets_its_centre_step_and_gain():
    assert logic.frequency(LAW, 8, 0.52) == pytest.approx(7.84e9, rel=1e-9)
    step = logic.frequency(LAW, 9, 0.52) / logic.frequency(LAW, 8, 0.52) - 1
    assert step == pytest.approx(0.007, rel=0.02)
    slope = (logic.frequency(LAW, 8, 0.53) - logic.frequency(LAW, 8, 0.51)) / 0.02
    assert slope == pytest.approx(300e6, rel=0.01)


def test_frequency_rises_with_band_and_vctrl():
    assert logic.frequency(LAW, 15, 0.52) > logic.frequency(LAW, 0, 0.52)
    assert logic.frequency(LAW, 8, 0.7) > logic.frequency(LAW, 8, 0.3)


def test_lock_voltage_inverts_frequency():
    target = logic.frequency(LAW, 5, 0.61)
    assert logic.lock_voltage(LAW, 5, target) == pytest.approx(0.61, abs=1e-9)


def test_band_that_cannot_reach_fails():
    with pytest.raises(ValueError):
        logic.lock_voltage(LAW, 0, 8.5e9)
    with pytest.raises(ValueError):
        logic.ideal_band(LAW, 9.5e9)


def test_swapped_order_trades_two_bands():
    swapped = logic.make_law(7.84e9, 0.007, 300e6, order=tuple(range(7)) + (8, 7) + tuple(range(9, 16)))
    assert logic.frequency(swapped, 7, 0.6) == pytest.approx(logic.frequency(LAW, 8, 0.6), rel=1e-12)
    assert logic.frequency(swapped, 8, 0.6) == pytest.approx(logic.frequency(LAW, 7, 0.6), rel=1e-12)
    assert logic.frequency(swapped, 9, 0.6) == pytest.approx(logic.frequency(LAW, 9, 0.6), rel=1e-12)
    assert logic.ideal_band(swapped, logic.frequency(LAW, 8, 0.52)) == 7


def test_order_that_is_no_permutation_fails():
    with pytest.raises(ValueError):
        logic.make_law(7.84e9, 0.007, 300e6, order=(0,) * 16)


def test_ideal_band_is_nearest_vmid():
    # 20 MHz above band 8 at vmid: band 8 sits 67 mV up, band 9 about 120 mV down
    assert logic.ideal_band(LAW, logic.frequency(LAW, 8, 0.52) + 20e6) == 8
    assert logic.ideal_band(LAW, logic.frequency(LAW, 9, 0.52) - 20e6) == 9


# READING A RUN

def table(events, end=10e-6, **analog):
    """A wrdata table on a 5 ns grid. events maps a signal to [(time, level)] steps from 0."""
    t = np.arange(0.0, end, GRID)
    columns = {"time": t}
    names = ["lock", "flag", "en", "preset", "ack"] + [f"b{bit}" for bit in range(4)] + [f"rd{bit}" for bit in range(8)]
    for name in names:
        level = np.zeros_like(t)
        for when, value in sorted(events.get(name, [])):
            level[t >= when] = value
        columns[f"v({name})"] = level
    columns["v(vctrl)"] = np.full_like(t, analog.get("vctrl", 0.52))
    return columns


def band_events(changes):
    """Band codes [(time, band)] as bit events."""
    return {f"b{bit}": [(when, band >> bit & 1) for when, band in changes] for bit in range(4)}


def reads_events(values, start=9e-6, spacing=300e-9):
    """Acknowledge toggles with their read data, one after another."""
    events = {"ack": []}
    for index, value in enumerate(values):
        when = start + index * spacing
        events["ack"].append((when, (index + 1) % 2))
        for bit in range(8):
            events.setdefault(f"rd{bit}", []).append((when, value >> bit & 1))
    return events


def merge(*parts):
    merged = {}
    for part in parts:
        for key, value in part.items():
            merged.setdefault(key, []).extend(value)
    return merged


def calibrated(lock_at=6e-6, final=8, extra=(), reads=None):
    events = merge(band_events([(0, 8), (1e-6, 12), (2e-6, 10), (3e-6, 9), (4.5e-6, final), *extra]),
                   {"en": [(4e-6, 1)], "lock": [(lock_at, 1)], "preset": [(0, 1.2), (4.2e-6, 0)]},
                   reads_events(reads if reads is not None else [final, 0x01, 8]))
    return logic.read_run(table(events))


def expect(**changes):
    values = {"release": RELEASE, "lock_limit": 25e-6, "reads": ["band", "status", "state"], "ideal": 8,
              "search": [8, 9]}
    values.update(changes)
    return values


def test_first_rise_after_a_time():
    t = np.arange(10) * 1.0
    high = np.array([0, 1, 1, 0, 0, 1, 1, 1, 0, 0], dtype=bool)
    assert logic.first_rise(t, high) == 1.0
    assert logic.first_rise(t, high, after=2.0) == 5.0
    assert logic.first_rise(t, high, after=6.0) is None


def test_band_changes_ignore_a_glitch_between_codes():
    t = np.arange(12) * GRID
    band = np.array([8, 8, 8, 8, 12, 9, 9, 9, 9, 9, 9, 9])
    assert logic.band_changes(t, band) == [(5 * GRID, 9)]


def test_band_changes_keep_order_and_direction():
    t = np.arange(12) * GRID
    down_up = np.array([8] * 4 + [7] * 4 + [8] * 4)
    assert [band for _, band in logic.band_changes(t, down_up)] == [7, 8]
    assert [band for _, band in logic.band_changes(t, down_up[::-1])] == [7, 8]


def test_register_reads_follow_each_toggle():
    run = logic.read_run(table(reads_events([0x09, 0x21, 0x07])))
    reads = logic.register_reads(run.t, run.ack, run.rdata)
    assert [value for _, value in reads] == [0x09, 0x21, 0x07]
    assert [run.t[index] for index, _ in reads] == pytest.approx([9e-6, 9.3e-6, 9.6e-6])


def test_read_at_the_very_end_fails():
    run = logic.read_run(table(reads_events([3], start=10e-6 - 2 * GRID)))
    with pytest.raises(ValueError):
        logic.register_reads(run.t, run.ack, run.rdata)


def test_missing_column_fails():
    columns = table({})
    del columns["v(b2)"]
    with pytest.raises(ValueError):
        logic.read_run(columns)


def test_time_going_back_fails():
    columns = table({})
    columns["time"] = columns["time"][::-1]
    with pytest.raises(ValueError):
        logic.read_run(columns)


# CHECKS

def test_clean_calibration_passes():
    assert logic.check("calibrate", calibrated(), expect()) == []


def test_late_lock_fails():
    misses = logic.check("calibrate", calibrated(), expect(lock_limit=5e-6))
    assert any("over 5 us" in miss for miss in misses)


def test_missing_lock_fails():
    run = calibrated()
    run.lock[:] = False
    assert logic.check("calibrate", run, expect()) == ["no lock"]


def test_band_two_from_ideal_fails():
    assert logic.check("calibrate", calibrated(final=8, reads=[8, 0x01, 8]), expect(ideal=10))
    assert logic.check("calibrate", calibrated(final=8, reads=[8, 0x01, 8]), expect(ideal=6))
    assert logic.check("calibrate", calibrated(final=8, reads=[8, 0x01, 8]), expect(ideal=9)) == []


def test_search_outside_its_bounds_fails():
    misses = logic.check("calibrate", calibrated(), expect(search=[7, 8]))
    assert any("search ended on band 9" in miss for miss in misses)


def test_band_read_back_must_match():
    misses = logic.check("calibrate", calibrated(reads=[9, 0x01, 8]), expect())
    assert any("band register" in miss for miss in misses)


def test_band_read_back_is_compared_at_the_read():
    # the band moves on after the read, which is no mismatch
    run = calibrated(extra=[(9.5e-6, 9)], reads=[8, 0x01, 8])
    misses = logic.check("calibrate", run, expect())
    assert not any("band register" in miss for miss in misses)
    assert any("changed after lock" in miss for miss in misses)


def test_step_after_lock_fails_calibration():
    run = calibrated(extra=[(8e-6, 9)], reads=[9, 0x01, 8])
    assert any("changed after lock" in miss for miss in logic.check("calibrate", run, expect()))


def drifted(changes, flag_end=False, status=0x01, idle=True):
    events = merge(band_events([(0, 8), (4e-6, 8), *changes]),
                   {"en": [(4e-6, 1)], "lock": [(6e-6, 1)], "flag": [(8.5e-6, 1 if flag_end else 0)]},
                   reads_events([changes[-1][1] if changes else 8, status, 8]))
    return logic.read_run(table(events))


def drift_expect(**changes):
    return expect(event=7e-6, band=8, direction=1, search=[8], **changes)


def test_drift_idle_takes_exactly_one_step_up():
    assert logic.check("drift_idle", drifted([(8e-6, 9)]), drift_expect()) == []


def test_drift_idle_fails_on_two_steps_or_a_wrong_sign():
    assert logic.check("drift_idle", drifted([(8e-6, 9), (8.6e-6, 10)]), drift_expect())
    assert logic.check("drift_idle", drifted([(8e-6, 7)]), drift_expect())
    assert logic.check("drift_idle", drifted([]), drift_expect())


def test_drift_busy_needs_the_flag_and_no_step():
    assert logic.check("drift_busy", drifted([], flag_end=True, status=0x0a), drift_expect()) == []
    assert logic.check("drift_busy", drifted([], flag_end=False, status=0x02), drift_expect())
    assert logic.check("drift_busy", drifted([(8e-6, 9)], flag_end=True, status=0x0a), drift_expect())


def test_loss_needs_the_lock_to_fall_and_the_sticky_bit():
    def lost(fall, status):
        events = merge(band_events([(0, 8)]), {"en": [(4e-6, 1)], "lock": [(6e-6, 1), (fall, 0)]},
                       reads_events([8, status, 7]))
        return logic.read_run(table(events))
    assert logic.check("loss", lost(7.5e-6, 0x02), drift_expect(loss_limit=1e-6)) == []
    assert logic.check("loss", lost(8.5e-6, 0x02), drift_expect(loss_limit=1e-6))
    assert logic.check("loss", lost(7.5e-6, 0x00), drift_expect(loss_limit=1e-6))


def failed_run(lock_rises=False, status=0x04, state=9):
    events = merge(band_events([(0, 8), (4e-6, 15)]),
                   {"en": [(4e-6, 1), (7e-6, 0)], "flag": [(7e-6, 1)], "preset": [(0, 1.2)],
                    "lock": [(5e-6, 1), (5.5e-6, 0)] if lock_rises else []},
                   reads_events([15, status, state]))
    return logic.read_run(table(events))


def test_cal_fail_case_passes_when_flagged_without_lock():
    assert logic.check("cal_fail", failed_run(), expect()) == []


def test_cal_fail_case_fails_on_a_lock_or_a_wrong_state():
    assert logic.check("cal_fail", failed_run(lock_rises=True), expect())
    assert logic.check("cal_fail", failed_run(status=0x00), expect())
    assert logic.check("cal_fail", failed_run(state=8), expect())


def test_wrong_number_of_reads_fails():
    misses = logic.check("calibrate", calibrated(reads=[8, 1]), expect())
    assert misses == ["2 register reads, not 3"]


def test_unknown_kind_fails():
    with pytest.raises(ValueError):
        logic.check("sideways", calibrated(), expect())


def test_vctrl_at_lock_outside_the_calibration_window_fails():
    assert logic.check("calibrate", calibrated(), expect(calibration=(0.39, 0.65))) == []
    events = merge(band_events([(0, 8), (1e-6, 12), (2e-6, 10), (3e-6, 9), (4.5e-6, 8)]),
                   {"en": [(4e-6, 1)], "lock": [(6e-6, 1)], "preset": [(0, 1.2), (4.2e-6, 0)]},
                   reads_events([8, 0x01, 8]))
    for level in (0.70, 0.35):
        run = logic.read_run(table(events, vctrl=level))
        misses = logic.check("calibrate", run, expect())
        assert any("outside the calibration window" in miss for miss in misses)


def test_vctrl_at_is_the_mean_before_the_time():
    t = np.arange(0, 1e-6, GRID)
    columns = table({}, end=1e-6)
    columns["v(vctrl)"] = np.where(t < 0.5e-6, 0.4, 0.6)
    run = logic.read_run(columns)
    assert logic.vctrl_at(run, 0.45e-6) == pytest.approx(0.4)
    assert logic.vctrl_at(run, 0.7e-6) == pytest.approx(0.6)
    with pytest.raises(ValueError):
        logic.vctrl_at(run, -1e-6)


# M7: a loss while the link is busy, one step once idle

def busy_run(step_at=13.5e-6, pump_off=None, state_busy=7, status_busy=0x0a, relock=True):
    en = [(4e-6, 1)] + ([(pump_off, 0)] if pump_off else [])
    lock = [(6e-6, 1), (8e-6, 0)] + ([(15e-6, 1)] if relock else [])
    flag = [(7.5e-6, 1)] + ([(15e-6, 0)] if relock else [])
    events = merge(band_events([(0, 8), (4e-6, 8), (step_at, 9)]), {"en": en, "lock": lock, "flag": flag},
                   reads_events([state_busy, status_busy], start=11e-6),
                   reads_events([9, 0x03, 8], start=17e-6))
    events["ack"] = [(11e-6, 1), (11.3e-6, 0), (17e-6, 1), (17.3e-6, 0), (17.6e-6, 1)]
    return logic.read_run(table(events, end=20e-6))


def busy_expect(**changes):
    values = drift_expect(reads=["state_busy", "status_busy", "band", "status", "state"], busy=(7e-6, 13e-6),
                          step_limit=1e-6)
    values.update(changes)
    return values


def test_busy_case_passes_with_one_step_after_idle():
    assert logic.check("busy", busy_run(), busy_expect()) == []


def test_busy_case_fails_on_a_step_while_busy_or_a_late_one():
    assert any("while the link was busy" in miss for miss in logic.check("busy", busy_run(step_at=12e-6), busy_expect()))
    assert any("after idle" in miss for miss in logic.check("busy", busy_run(step_at=14.5e-6), busy_expect()))


def test_busy_case_fails_when_the_pump_stops_or_the_state_is_wrong():
    assert any("pump" in miss for miss in logic.check("busy", busy_run(pump_off=10e-6), busy_expect()))
    assert any("not locking" in miss for miss in logic.check("busy", busy_run(state_busy=9), busy_expect()))
    assert any("while busy" in miss for miss in logic.check("busy", busy_run(status_busy=0x0e), busy_expect()))
    assert logic.check("busy", busy_run(relock=False), busy_expect())


# M8 and P4: reference outage in track

def outage_run(pump_on=False, move=0.0, relock_at=12e-6, status=0x03):
    t_end = 16e-6
    en = [(4e-6, 1)] + ([] if pump_on else [(8.3e-6, 0), (9.1e-6, 1)])
    events = merge(band_events([(0, 8), (4e-6, 8)]),
                   {"en": en, "lock": [(6e-6, 1), (8.3e-6, 0), (relock_at, 1)], "flag": [(8.3e-6, 1), (relock_at, 0)]},
                   reads_events([8, status, 8], start=14e-6))
    columns = table(events, end=t_end)
    t = columns["time"]
    columns["v(vctrl)"] = np.where((t > 8.4e-6) & (t < 9.05e-6), 0.03 + move * (t - 8.4e-6) / 0.6e-6, 0.55)
    return logic.read_run(columns)


def outage_expect(**changes):
    values = expect(outage=(8e-6, 9e-6), react=0.5e-6, event=8e-6, held=0.010, relock_limit=5e-6)
    values.update(changes)
    return values


def test_outage_in_track_passes_when_held_and_relocked():
    assert logic.check("reference_track", outage_run(), outage_expect()) == []


def test_outage_fails_on_pump_left_on_vctrl_moving_or_no_relock():
    assert any("pump" in miss for miss in logic.check("reference_track", outage_run(pump_on=True), outage_expect()))
    assert any("moved" in miss for miss in logic.check("reference_track", outage_run(move=0.05), outage_expect()))
    assert any("no lock within" in miss for miss in logic.check("reference_track", outage_run(relock_at=15e-6),
                                                                 outage_expect()))
    assert logic.check("reference_track", outage_run(status=0x01), outage_expect())


# TIME-OUTS

def stepped_failure(moves, status=0x04):
    changes, band, when = [(0, 8), (4e-6, 8)], 8, 4.5e-6
    for move in moves:
        band += move
        changes.append((when, band))
        when += 0.5e-6
    events = merge(band_events(changes),
                   {"en": [(4e-6, 1), (when, 0)], "flag": [(when, 1)], "preset": [(0, 1.2)]},
                   reads_events([band, status, 9]))
    return logic.read_run(table(events))


def test_check_steps_case_counts_its_steps():
    assert logic.check("cal_fail", stepped_failure([1, 1, 1, 1]), expect(steps=[1, 1, 1, 1])) == []
    assert logic.check("cal_fail", stepped_failure([1, 1, 1]), expect(steps=[1, 1, 1, 1]))
    assert logic.check("cal_fail", stepped_failure([-1, -1, -1, -1]), expect(steps=[1, 1, 1, 1]))


def test_reversal_needs_both_directions_and_a_third_band():
    assert logic.check("cal_fail", stepped_failure([1, -2]), expect(reversal=True)) == []
    assert logic.check("cal_fail", stepped_failure([-1, 3]), expect(reversal=True)) == []
    assert logic.check("cal_fail", stepped_failure([1, 1]), expect(reversal=True))
    assert logic.check("cal_fail", stepped_failure([1, -1]), expect(reversal=True))


def test_drain_time_out_is_told_from_a_count_of_zero():
    def stopped(count_low):
        events = merge(band_events([(0, 8), (4e-6, 12)]), {"flag": [(6e-6, 1)], "preset": [(0, 1.2)]},
                       reads_events([12, 0x04, 9, count_low, 1], start=8e-6))
        return logic.read_run(table(events))
    names = ["band", "status", "state", "count_low", "count_high"]
    assert logic.check("cal_fail", stopped(3), expect(reads=names, count=True)) == []
    assert logic.check("cal_fail", stopped(3), expect(reads=names, count=False))


def compare_stopped(stop=9.6e-6, flag_at=10.9e-6, pump_again=None, step=True, count=257):
    # the pump falls at 8 us for a compare, one clk being 16 ns
    en = [(4e-6, 1), (8e-6, 0)] + ([(pump_again, 1)] if pump_again else [])
    changes = [(0, 8), (4e-6, 8)] + ([(6e-6, 7)] if step else [])
    events = merge(band_events(changes), {"en": en, "flag": [(flag_at, 1)], "preset": [(0, 1.2)]},
                   reads_events([7, 0x04, 9, count & 0xff, count >> 8], start=11.5e-6))
    return logic.read_run(table(events, end=14e-6))


def compare_expect(stop=9.6e-6):
    return expect(reads=["band", "status", "state", "count_low", "count_high"], count=True, compare_stop=stop,
                  clk=16e-9)


def test_stop_in_compare_passes_at_the_drain_time_out():
    assert logic.check("cal_fail", compare_stopped(), compare_expect()) == []


def test_stop_in_compare_fails_outside_the_window_or_off_its_time_out():
    # in the settle, after the window, flag a compare later, the pump back on, no check step, a count of 0
    assert any("outside the compare's window" in miss
               for miss in logic.check("cal_fail", compare_stopped(stop=8.3e-6), compare_expect(8.3e-6)))
    assert any("outside the compare's window" in miss
               for miss in logic.check("cal_fail", compare_stopped(stop=10.7e-6), compare_expect(10.7e-6)))
    assert any("drain time-out" in miss for miss in logic.check("cal_fail", compare_stopped(flag_at=13e-6),
                                                                 compare_expect()))
    assert any("drain time-out" in miss for miss in logic.check("cal_fail", compare_stopped(flag_at=10.4e-6),
                                                                 compare_expect()))
    assert any("rose again" in miss for miss in logic.check("cal_fail", compare_stopped(pump_again=10.5e-6),
                                                             compare_expect()))
    assert logic.check("cal_fail", compare_stopped(step=False), compare_expect()) == [
        "the pump did not fall after a check step before the stop"]
    assert any("last count" in miss for miss in logic.check("cal_fail", compare_stopped(count=0), compare_expect()))


def cleared(served=2, clear=0x12, after=0x12, late=0x10, status=0x10):
    # lock falls at 8 us; one clk is 16 ns
    toggles = [8e-6 + served * 16e-9, 8.3e-6, 9.5e-6, 9.8e-6, 10.1e-6, 10.4e-6]
    values = [clear, after, late, 10, status, 7]
    events = merge(band_events([(0, 8), (4e-6, 8), (7.5e-6, 9), (8e-6, 10)]),
                   {"en": [(4e-6, 1)], "lock": [(6e-6, 1), (8e-6, 0)], "flag": [(8e-6, 1)]})
    events["ack"] = [(when, (index + 1) % 2) for index, when in enumerate(toggles)]
    for when, value in zip(toggles, values):
        for bit in range(8):
            events.setdefault(f"rd{bit}", []).append((when, value >> bit & 1))
    return logic.read_run(table(events, end=11e-6))


def cleared_expect():
    return drift_expect(reads=["clear", "status_after", "clear_late", "band", "status", "state"],
                        loss_limit=2e-6, clk=16e-9)


def test_loss_in_the_cycle_of_a_clear_keeps_the_bit():
    assert logic.check("loss_clear", cleared(), cleared_expect()) == []


def test_loss_clear_fails_when_cleared_misaligned_or_never_cleared():
    assert any("did not keep the bit" in miss for miss in logic.check("loss_clear", cleared(clear=0x10),
                                                                       cleared_expect()))
    assert any("after the clear" in miss for miss in logic.check("loss_clear", cleared(after=0x10),
                                                                  cleared_expect()))
    assert any("not 2" in miss for miss in logic.check("loss_clear", cleared(served=3), cleared_expect()))
    assert any("not 2" in miss for miss in logic.check("loss_clear", cleared(served=1), cleared_expect()))
    assert any("away from a loss" in miss for miss in logic.check("loss_clear", cleared(late=0x12),
                                                                   cleared_expect()))
    assert any("away from a loss" in miss for miss in logic.check("loss_clear", cleared(status=0x12),
                                                                   cleared_expect()))
    assert logic.check("loss_clear", cleared(), dict(cleared_expect(), reads=["clear", "status_after"])) == [
        "6 register reads, not 2"]


def test_stop_in_track_needs_loss_and_cal_fail():
    def stopped(status, count_low=64):
        events = merge(band_events([(0, 8), (4e-6, 8)]),
                       {"en": [(4e-6, 1), (8e-6, 0)], "lock": [(6e-6, 1), (8e-6, 0)], "flag": [(8e-6, 1)],
                        "preset": [(0, 1.2), (4.2e-6, 0), (8e-6, 1.2)]},
                       reads_events([8, status, 9, count_low, 0], start=8.5e-6))
        return logic.read_run(table(events))
    names = ["band", "status", "state", "count_low", "count_high"]
    assert logic.check("stop_track", stopped(0x06), expect(reads=names, stop=7.5e-6)) == []
    assert logic.check("stop_track", stopped(0x04), expect(reads=names, stop=7.5e-6))
    assert logic.check("stop_track", stopped(0x06, count_low=0), expect(reads=names, stop=7.5e-6))


# LEVEL SHIFTER

def square(t, period, delay, high, duty=0.5, edge=20e-12):
    phase = np.mod(t - delay, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - duty * period) / edge, 0, 1)
    return high * (rising - falling)


PERIOD = 16e-9
TIME = np.arange(0, 8 * PERIOD, 2e-12)


def test_shifter_delays_and_duty_of_a_known_stage():
    vin = square(TIME, PERIOD, 1e-9, 1.0)
    # output 100 ps later on the rise and 300 ps later on the fall
    vout = square(TIME, PERIOD, 1.1e-9, 1.2, duty=0.5 + 200e-12 / PERIOD)
    figures = logic.shifter_figures(TIME, vin, vout, 0.5, 0.6, PERIOD)
    assert figures["delay_rise_ps"] == pytest.approx(100, abs=2)
    assert figures["delay_fall_ps"] == pytest.approx(300, abs=2)
    assert figures["duty_shift_pct"] == pytest.approx(100 * 200e-12 / PERIOD, abs=0.02)


def test_shifter_swapped_edges_swap_the_delays():
    vin = square(TIME, PERIOD, 1e-9, 1.0)
    vout = square(TIME, PERIOD, 1.3e-9, 1.2, duty=0.5 - 200e-12 / PERIOD)
    figures = logic.shifter_figures(TIME, vin, vout, 0.5, 0.6, PERIOD)
    assert figures["delay_rise_ps"] == pytest.approx(300, abs=2)
    assert figures["delay_fall_ps"] == pytest.approx(100, abs=2)
    assert figures["duty_shift_pct"] < 0


def test_shifter_with_a_dead_output_fails():
    vin = square(TIME, PERIOD, 1e-9, 1.0)
    with pytest.raises(ValueError):
        logic.shifter_figures(TIME, vin, np.zeros_like(TIME), 0.5, 0.6, PERIOD)


def test_shifter_output_that_never_reaches_its_level_fails():
    vin = square(TIME, PERIOD, 1e-9, 1.0)
    vout = square(TIME, PERIOD, 1.1e-9, 1.0)
    with pytest.raises(ValueError):
        logic.shifter_figures(TIME, vin, vout, 0.5, 1.1, PERIOD)


# BENCH DECK

def bench_module():
    import importlib.util
    import sys
    from pathlib import Path
    root = Path(__file__).resolve().parents[1]
    sys.path.insert(0, str(root / "benches"))
    spec = importlib.util.spec_from_file_location("logic_bench", root / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_outage_starts_in_a_low_half_and_lasts_whole_periods():
    bench = bench_module()
    fref = 245.28e6
    stop, back = bench.outage(fref, {"outage": 19e-6})
    assert (stop * fref) % 1 == pytest.approx(0.25, abs=1e-6)
    assert (back - stop) * fref == pytest.approx(round(bench.OUTAGE * fref), abs=1e-6)
    assert 19e-6 - 1 / fref < stop < 19e-6 + 1 / fref
    assert bench.outage(fref, {}) is None


def test_read_plan_puts_the_case_reads_first_and_the_count_last():
    bench = bench_module()
    plan = bench.read_plan({"extra_reads": [("state_busy", 7, 5e-6), ("clear", 2, 6e-6, 0x02)]}, 10e-6)
    assert [name for name, *_ in plan] == ["state_busy", "clear", "band", "status", "state"]
    assert [when for _, _, when, _ in plan] == pytest.approx([5e-6, 6e-6, 9.1e-6, 9.4e-6, 9.7e-6])
    assert [data for *_, data in plan] == [None, 0x02, None, None, None]
    counted = bench.read_plan({"extra_reads": "count"}, 10e-6)
    assert [register for _, register, _, _ in counted] == [1, 2, 7, 3, 4]


def pwl_level(line, when):
    values = [float(word) for word in line.split("PWL(", 1)[1].rstrip(")").split()]
    times, levels = values[0::2], values[1::2]
    return float(np.interp(when, times, levels))


def test_read_sources_drive_a_write_and_only_the_bits_it_sets():
    bench = bench_module()
    text, driven = bench.read_sources([("clear", 2, 5e-6, 0x02), ("state", 7, 6e-6, None)])
    assert driven == ["addr0", "addr1", "addr2", "addr3", "wdata1", "we"]
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert pwl_level(lines["Vwe"], 4.99e-6) == 1.2 and pwl_level(lines["Vwe"], 5.99e-6) == 0.0
    assert pwl_level(lines["Vwdata1"], 4.99e-6) == 1.2 and pwl_level(lines["Vwdata1"], 5.99e-6) == 0.0
    assert [pwl_level(lines[f"Vaddr{bit}"], 4.99e-6) for bit in range(4)] == [0.0, 1.2, 0.0, 0.0]
    assert [pwl_level(lines[f"Vaddr{bit}"], 5.99e-6) for bit in range(4)] == [1.2, 1.2, 1.2, 0.0]
    assert pwl_level(lines["Vreq"], 4.99e-6) == 0.0 and pwl_level(lines["Vreq"], 5.01e-6) == 1.2
    assert pwl_level(lines["Vreq"], 6.01e-6) == 0.0
    reads_only, driven = bench.read_sources([("band", 1, 5e-6, None)])
    assert driven == ["addr0", "addr1", "addr2", "addr3"] and "Vwe" not in reads_only


def test_deck_wires_the_write_bits_into_the_cosimulation_order():
    bench = bench_module()
    law = logic.make_law(7.84e9, 0.007, 300e6)
    settings = {"end": 10e-6, "extra_reads": [("clear", 2, 5e-6, 0x02)]}
    text = bench.deck("probe", "loss_clear", 245e6, 0.0, settings, law, "lib.so", "fbosc.osdi")
    inputs = next(line for line in text.splitlines() if line.startswith("alogic")).split("]")[0].split("[")[1].split()
    assert inputs[:8] == ["low"] * 6 + ["wdata1d", "low"]
    assert inputs[8:13] == ["addr3d", "addr2d", "addr1d", "addr0d", "wed"]
    assert inputs[-1] == "clkd"


def test_selected_cases_follow_the_variable(monkeypatch):
    bench = bench_module()
    plan = [("one", "calibrate"), ("two", "loss")]
    monkeypatch.delenv("LOGIC_BENCH_CASES", raising=False)
    assert bench.selected(plan) == plan
    monkeypatch.setenv("LOGIC_BENCH_CASES", "two, ")
    assert bench.selected(plan) == [("two", "loss")]
    monkeypatch.setenv("LOGIC_BENCH_CASES", "two,three")
    with pytest.raises(bench.BenchError):
        bench.selected(plan)


def test_compare_target_searches_band_8_and_straddles_bands_7_and_8():
    bench = bench_module()
    law = logic.make_law(7.84e9, 0.007, bench.REVERSE_KVCO)
    target, rise = bench.compare_target(law)
    slow = (2 * np.pi * target / 32 * bench.STEP) ** 2 / 12
    count = 1 / 256
    assert logic.frequency(law, 8, logic.VMID) * (1 - slow) / target - 1 < 0
    assert logic.frequency(law, 9, logic.VMID) * (1 - slow) / target - 1 > count
    seen = target / (1 + rise) * (1 + slow)
    assert logic.lock_voltage(law, 8, seen) < 0.40 - 0.01
    assert logic.lock_voltage(law, 7, seen) > 0.64 + 0.01


def test_swapped_band_nodes_trade_the_two_codes():
    import re
    bench = bench_module()
    assert bench.band_nodes(LAW)[0] == "b0 b1 b2 b3"
    nodes, text = bench.band_nodes(logic.make_law(7.84e9, 0.007, 300e6, order=bench.SWAPPED))
    assert nodes == "sb0 sb1 sb2 sb3"
    expressions = {line.split()[1]: line.split("V = ", 1)[1] for line in text.splitlines()}

    def evaluate(code):
        values = {f"b{bit}": float(code >> bit & 1) for bit in range(4)}
        for name in ("isfirst", "issecond"):
            values[name] = eval(re.sub(r"v\((\w+)\)", r"values['\1']", expressions[name]), {}, {"values": values})
        return sum(round(eval(re.sub(r"v\((\w+)\)", r"values['\1']", expressions[f"sb{bit}"]), {},
                              {"values": values})) << bit for bit in range(4))

    assert [evaluate(code) for code in (6, 7, 8, 9)] == [6, 8, 7, 9]


def test_straddle_centres_the_two_bands_on_the_window():
    bench = bench_module()
    law = logic.make_law(7.84e9, 0.007, bench.REVERSE_KVCO)
    target = bench.straddle(law)
    slow = (2 * np.pi * target / 32 * bench.STEP) ** 2 / 12
    upper = logic.lock_voltage(law, 8, target * (1 + slow)) - 0.64
    lower = 0.40 - logic.lock_voltage(law, 9, target * (1 + slow))
    assert upper > 0.01 and lower > 0.01
    assert upper == pytest.approx(lower, abs=1e-3)
