import math

import numpy as np
import pytest

from jabfwd import loopfilter, noise, spur

RIPPLE = 25e6
PERIOD = 125e-12
LOOP = dict(icp=200e-6, kvco=450e6, r=13e3, c1=7.7e-12, c2=0.93e-12, fref=240e6)


def clock(amplitude, phase=0.3, count=320, drift=0.0):
    """Edges of an 8 GHz clock whose times move by amplitude cos(2 pi 25 MHz t + phase), and a slow drift."""
    k = np.arange(count)
    t = 10e-9 + k * PERIOD
    return t + amplitude * np.cos(2 * np.pi * RIPPLE * t + phase) + drift * k ** 2


# COMPONENT OF A SAMPLED SEQUENCE

def test_tone_of_a_known_sine_with_its_phase():
    t = np.linspace(0, 40e-9, 11)[:-1]
    values = 3.0 + 2.0 * np.cos(2 * np.pi * RIPPLE * t - 1.0)
    amplitude = noise.tone(t, values, RIPPLE, 1)
    assert abs(amplitude) == pytest.approx(2.0, rel=1e-6)
    assert np.angle(amplitude) == pytest.approx(-1.0, abs=1e-6)


def test_tone_takes_out_a_ramp():
    t = np.linspace(0, 80e-9, 200)
    values = 1e9 * t + 0.5 * np.sin(2 * np.pi * RIPPLE * t)
    assert abs(noise.tone(t, values, RIPPLE)) == pytest.approx(0.5, rel=1e-3)


def test_tone_misses_another_frequency():
    # the trend terms let a little of the second harmonic through
    t = np.linspace(0, 80e-9, 200)
    assert abs(noise.tone(t, np.sin(2 * np.pi * 2 * RIPPLE * t), RIPPLE)) < 0.1
    assert abs(noise.tone(t, np.sin(2 * np.pi * 2 * RIPPLE * t), RIPPLE, 0)) < 0.02


def test_tone_needs_a_whole_period():
    t = np.linspace(0, 20e-9, 50)
    with pytest.raises(ValueError):
        noise.tone(t, np.sin(2 * np.pi * RIPPLE * t), RIPPLE)


@pytest.mark.parametrize("times, values", [([], []), (np.linspace(0, 1e-7, 20), np.ones(19)),
                                           (np.linspace(0, 1e-7, 20)[::-1], np.ones(20)),
                                           (np.linspace(0, 1e-7, 20), np.r_[np.ones(19), np.nan])])
def test_tone_rejects_garbled_input(times, values):
    with pytest.raises(ValueError):
        noise.tone(times, values, RIPPLE)


def test_edge_tone_of_a_modulated_clock():
    amplitude = noise.edge_tone(clock(0.5e-12), RIPPLE)
    assert abs(amplitude) == pytest.approx(0.5e-12, rel=0.01)
    assert np.angle(amplitude) == pytest.approx(0.3, abs=0.02)


def test_edge_tone_ignores_a_period_offset_and_drift():
    amplitude = noise.edge_tone(clock(0.5e-12, drift=1e-18) * 1.001, RIPPLE)
    assert abs(amplitude) == pytest.approx(0.5e-12, rel=0.02)


# EDGE PAIRS

def test_paired_delays_of_a_divider():
    tank = clock(0.0, count=400)
    fb = tank[5::32] + 300e-12 + 2e-12 * np.sin(2 * np.pi * RIPPLE * tank[5::32])
    times, delays = noise.paired_delays(tank, fb, 32)
    assert times.size == fb.size
    # the first fb edge is paired with the last tank edge before it, two tank periods after tank[5]
    assert delays[0] == pytest.approx(fb[0] - tank[7], abs=1e-16)
    assert abs(noise.tone(times, delays, RIPPLE, 1)) == pytest.approx(2e-12, rel=0.02)


def test_paired_delays_sign_follows_the_late_edge():
    early = clock(0.0, count=50)
    _, delays = noise.paired_delays(early, early[3:40] + 30e-12)
    assert np.all(delays == pytest.approx(30e-12, abs=1e-16))
    _, delays = noise.paired_delays(early, early[3:40] + 60e-12)
    assert np.all(delays == pytest.approx(60e-12, abs=1e-16))


def test_paired_delays_catch_a_skipped_edge():
    tank = clock(0.0, count=400)
    fb = np.sort(np.r_[tank[5:200:32], tank[200 + 5 + 33::32]]) + 50e-12
    with pytest.raises(ValueError):
        noise.paired_delays(tank, fb, 32)


@pytest.mark.parametrize("ratio", [0, 1.5, True])
def test_paired_delays_need_a_whole_ratio(ratio):
    tank = clock(0.0, count=100)
    with pytest.raises(ValueError):
        noise.paired_delays(tank, tank[::2] + 10e-12, ratio)


def test_paired_delays_reject_garbled_edges():
    with pytest.raises(ValueError):
        noise.paired_delays([1e-9], [2e-9, 3e-9])
    with pytest.raises(ValueError):
        noise.paired_delays([1e-9, 2e-9, np.nan], [2e-9, 3e-9])


# RIPPLE THROUGH THE LOOP

def test_ripple_jitter_of_the_oscillator_alone():
    error = abs(1 / (1 + loopfilter.open_loop(RIPPLE, LOOP["icp"], LOOP["kvco"], LOOP["r"], LOOP["c1"], LOOP["c2"],
                                              fref=LOOP["fref"])))
    total, parts = noise.ripple_jitter(RIPPLE, 0.5e-12, 0, 0, 0, **LOOP)
    assert total == pytest.approx(2 * 0.5e-12 * error, rel=1e-9)
    assert 1.0 < error < 1.4
    assert parts["ref"] == parts["fb"] == parts["driver"] == 0


def test_ripple_jitter_driver_passes_straight():
    total, parts = noise.ripple_jitter(RIPPLE, 0, 0, 0, 1e-12, **LOOP)
    assert total == pytest.approx(2e-12) and parts["driver"] == pytest.approx(2e-12)


def test_ripple_jitter_ref_and_fb_cancel_when_equal():
    total, parts = noise.ripple_jitter(RIPPLE, 0, 1e-12j, 1e-12j, 0, **LOOP)
    assert total == pytest.approx(0, abs=1e-20)
    assert parts["ref"] == pytest.approx(parts["fb"]) and parts["ref"] > 0


def test_ripple_jitter_adds_paths_as_phasors():
    total, _ = noise.ripple_jitter(RIPPLE, 0, 0, 0, 1e-12, **LOOP)
    both, _ = noise.ripple_jitter(RIPPLE, 0, 0, 0, 1e-12 + 1e-12j, **LOOP)
    assert both == pytest.approx(math.sqrt(2) * total)


def test_ripple_jitter_rejects_bad_values():
    with pytest.raises(ValueError):
        noise.ripple_jitter(RIPPLE, complex(np.nan, 0), 0, 0, 0, **LOOP)
    with pytest.raises(ValueError):
        noise.ripple_jitter(0.0, 1e-12, 0, 0, 0, **LOOP)


# IMPULSE SENSITIVITY

def kicked_clock(kicks, shifts, count=400):
    """Edges of an 8 GHz clock that each kick moves by the given shift from the next edge on."""
    edges = 1e-9 + np.arange(count) * PERIOD
    for kick, shift in zip(kicks, shifts):
        edges[edges > kick] += shift
    return edges


def test_kick_response_of_known_shifts():
    kicks = 1e-9 + np.array([20.25, 40.5, 60.75]) * PERIOD
    edges = kicked_clock(kicks, [-0.1e-12, 0.2e-12, 0.0])
    phases, sensitivity = noise.kick_response(edges, kicks, 10e-15)
    # earlier kicks have moved the edges that the later phases are taken from
    assert phases == pytest.approx([0.25, 0.5 + 0.1 / 125, 0.75 - 0.1 / 125], abs=1e-9)
    # 0.1 ps earlier is 2 pi 0.1 / 125 rad forward, for 10 fC
    assert sensitivity[0] == pytest.approx(2 * math.pi * 0.1 / 125 / 10e-15, rel=1e-6)
    assert sensitivity[1] == pytest.approx(-2 * 2 * math.pi * 0.1 / 125 / 10e-15, rel=1e-6)
    assert sensitivity[2] == pytest.approx(0.0, abs=1e3)


def test_kick_response_needs_crossings_on_both_sides():
    edges = kicked_clock([], [])
    with pytest.raises(ValueError):
        noise.kick_response(edges, [edges[-3] + 1e-12], 10e-15)
    with pytest.raises(ValueError):
        noise.kick_response(edges, [edges[2] + 1e-12], 10e-15)
    with pytest.raises(ValueError):
        noise.kick_response(edges, [edges[100] + 1e-12], 0.0)


def test_oscillator_noise_of_a_flat_sensitivity():
    f = np.array([1e6, 1e7])
    psd = np.full((4, 2), 1e-22)
    result = noise.oscillator_noise(f, [0.0, 0.5], [1e12, 1e12], [0.0, 0.25, 0.5, 0.75], psd)
    assert result == pytest.approx(2 * 1e24 * 1e-22 / (2 * math.pi * f) ** 2)


def test_oscillator_noise_weights_the_noise_by_the_sensitivity_where_it_falls():
    f = np.array([1e6])
    # noise only where the sensitivity is large, then only where it is small
    sensitive = noise.oscillator_noise(f, [0.0, 0.5], [2e12, 0.0], [0.0, 0.5], [[1e-22], [0.0]])
    quiet = noise.oscillator_noise(f, [0.0, 0.5], [2e12, 0.0], [0.0, 0.5], [[0.0], [1e-22]])
    assert sensitive[0] == pytest.approx(2 * 0.5 * 4e24 * 1e-22 / (2 * math.pi * 1e6) ** 2)
    assert quiet[0] == pytest.approx(0.0)


def test_oscillator_noise_rejects_garbled_input():
    f = np.array([1e6, 1e7])
    with pytest.raises(ValueError):
        noise.oscillator_noise(f, [0.0, 0.5], [1e12, 1e12], [0.0, 0.5], np.ones((2, 3)))
    with pytest.raises(ValueError):
        noise.oscillator_noise(f, [0.0, 1.5], [1e12, 1e12], [0.0, 0.5], np.ones((2, 2)))
    with pytest.raises(ValueError):
        noise.oscillator_noise(f, [0.0, 0.5], [1e12, np.nan], [0.0, 0.5], np.ones((2, 2)))
    with pytest.raises(ValueError):
        noise.oscillator_noise(f, [0.0, 0.5], [1e12, 1e12], [0.0, 0.5], -np.ones((2, 2)))


# LOOP SHAPING

def test_pump_noise_in_band_is_the_detector_gain_times_n():
    f = np.array([1e3])
    result = noise.pump_noise(f, [1e-22], 0.05, LOOP["icp"], LOOP["kvco"], LOOP["r"], LOOP["c1"], LOOP["c2"],
                              LOOP["fref"])
    assert result[0] == pytest.approx(1e-22 * 0.05 * (2 * math.pi * 32 / 200e-6) ** 2, rel=1e-3)


def test_loop_suppresses_the_oscillator_in_band_and_passes_it_out_of_band():
    f = np.array([1e4, 1e9])
    shaped = noise.shaped_oscillator_noise(f, [1.0, 1.0], **LOOP)
    assert shaped[0] < 1e-4 and shaped[1] == pytest.approx(1.0, rel=0.01)


def test_resistor_noise_doubles_with_r_out_of_band_and_rises_with_temperature():
    f = np.array([1e9])
    loop = dict(LOOP)
    base = noise.resistor_noise(f, 27.0, **loop)
    loop["r"] *= 2
    # far above the pole C1 R is large, so vctrl sees R's noise divided as 1 / (s R C2)
    assert noise.resistor_noise(f, 27.0, **loop)[0] == pytest.approx(base[0] / 2, rel=0.02)
    assert noise.resistor_noise(f, 127.0, **LOOP)[0] == pytest.approx(base[0] * 400.15 / 300.15, rel=1e-9)
    with pytest.raises(ValueError):
        noise.resistor_noise(f, -300.0, **LOOP)


# INTEGRATION

def test_jitter_of_a_flat_spectrum():
    f = np.geomspace(1e4, 1e9, 11)
    expected = math.sqrt(1e-12 * (1e8 - 1e5)) / (2 * math.pi * 8e9)
    assert noise.jitter_rms(f, np.full(f.size, 1e-12), 8e9, 1e5, 1e8) == pytest.approx(expected, rel=1e-6)


def test_jitter_of_a_falling_spectrum():
    f = np.geomspace(1e5, 1e8, 4)
    expected = math.sqrt(1e-2 * (1 / 1e5 - 1 / 1e8)) / (2 * math.pi * 8e9)
    assert noise.jitter_rms(f, 1e-2 / f ** 2, 8e9, 1e5, 1e8) == pytest.approx(expected, rel=1e-6)
    assert noise.jitter_rms(f, 1e-2 / f, 8e9, 1e5, 1e8) == pytest.approx(
        math.sqrt(1e-2 * math.log(1e3)) / (2 * math.pi * 8e9), rel=1e-6)


def test_jitter_needs_the_whole_band():
    f = np.geomspace(1e6, 1e8, 5)
    with pytest.raises(ValueError):
        noise.jitter_rms(f, np.full(5, 1e-12), 8e9, 1e5, 1e8)


@pytest.mark.parametrize("f, values", [([1e5, 1e8], [1e-12]), ([1e5, 1e8], [1e-12, 0.0]),
                                       ([1e8, 1e5], [1e-12, 1e-12]), ([1e5, 1e8], [1e-12, np.nan])])
def test_jitter_rejects_garbled_input(f, values):
    with pytest.raises(ValueError):
        noise.jitter_rms(f, values, 8e9, 1e5, 1e8)


def test_paired_delays_follow_a_delay_drifting_past_an_edge():
    tank = clock(0.0, count=800)
    fb = tank[5::32][:20]
    drift = 100e-12 + 5e-12 * np.arange(fb.size)
    times, delays = noise.paired_delays(tank, fb + drift, 32)
    assert delays - delays[0] == pytest.approx(drift - drift[0], abs=1e-16)


def test_shaping_rejects_garbled_input():
    f = np.array([1e6, 1e7])
    with pytest.raises(ValueError):
        noise.pump_noise(f, [1e-22], 0.05, 200e-6, 450e6, 13e3, 7.7e-12, 0.93e-12, 240e6)
    with pytest.raises(ValueError):
        noise.pump_noise(f, [1e-22, 1e-22], 0.0, 200e-6, 450e6, 13e3, 7.7e-12, 0.93e-12, 240e6)
    with pytest.raises(ValueError):
        noise.pump_noise(f, [1e-22, -1e-22], 0.05, 200e-6, 450e6, 13e3, 7.7e-12, 0.93e-12, 240e6)
    with pytest.raises(ValueError):
        noise.shaped_oscillator_noise(f, [1.0, np.nan], **LOOP)
    with pytest.raises(ValueError):
        noise.shaped_oscillator_noise(f[::-1], [1.0, 1.0], **LOOP)


def test_edge_tone_rejects_edges_out_of_order():
    edges = clock(0.5e-12)
    edges[10], edges[11] = edges[11], edges[10]
    with pytest.raises(ValueError):
        noise.edge_tone(edges, RIPPLE)


# LOCK OFFSET

GRID = tuple(p * 1e-12 for p in (-5, 0, 5, 10, 20))


class Charges:
    """A net charge curve that records the phases asked for."""

    def __init__(self, curve):
        self.curve = curve
        self.asked = []

    def __call__(self, phases):
        self.asked.append(list(phases))
        return [self.curve(phase) for phase in phases]


def line(zero, slope=240e-6):
    return lambda phase: slope * (phase - zero)


def test_bracketed_zero_of_a_line_near_lock_takes_two_runs():
    charges = Charges(line(3e-12))
    phase, measured = noise.bracketed_zero(GRID, 1, charges)
    assert phase == pytest.approx(3e-12, abs=1e-16)
    assert charges.asked == [[0.0, 5e-12]]
    assert sorted(measured) == [0.0, 5e-12]


@pytest.mark.parametrize("zero, asked", [(-2e-12, [[0.0, 5e-12], [-5e-12]]),
                                         (7e-12, [[0.0, 5e-12], [10e-12]]),
                                         (14e-12, [[0.0, 5e-12], [10e-12], [20e-12]])])
def test_bracketed_zero_walks_toward_the_sign_change(zero, asked):
    charges = Charges(line(zero))
    phase, _ = noise.bracketed_zero(GRID, 1, charges)
    assert phase == pytest.approx(zero, abs=1e-16)
    assert charges.asked == asked


@pytest.mark.parametrize("start, zero, asked", [(2, 7e-12, [[5e-12, 10e-12]]),
                                                (2, 2e-12, [[5e-12, 10e-12], [0.0]]),
                                                (2, 12e-12, [[5e-12, 10e-12], [20e-12]]),
                                                (4, 12e-12, [[10e-12, 20e-12]]),
                                                (0, -2e-12, [[-5e-12, 0.0]])])
def test_bracketed_zero_from_another_start(start, zero, asked):
    charges = Charges(line(zero))
    phase, _ = noise.bracketed_zero(GRID, start, charges)
    assert phase == pytest.approx(zero, abs=1e-16)
    assert charges.asked == asked


@pytest.mark.parametrize("zero", [-4e-12, -1e-12, 0.0, 2.5e-12, 6e-12, 9.9e-12, 12e-12, 19e-12])
def test_bracketed_zero_equals_the_whole_grid_on_a_curved_charge(zero):
    # a kick that grows with the error, so that the grid's pieces have different slopes
    curve = lambda phase: 240e-6 * (phase - zero) + 2.5e6 * (phase ** 2 - zero ** 2)
    whole = spur.zero_crossing(GRID, [curve(phase) for phase in GRID])
    for start in range(len(GRID)):
        phase, measured = noise.bracketed_zero(GRID, start, Charges(curve))
        assert phase == pytest.approx(whole, abs=1e-18)
        assert len(measured) <= 5


def test_bracketed_zero_with_a_falling_charge_fails():
    with pytest.raises(ValueError, match="does not rise"):
        noise.bracketed_zero(GRID, 1, Charges(line(3e-12, -240e-6)))


@pytest.mark.parametrize("zero", [-8e-12, 25e-12])
def test_bracketed_zero_beyond_the_grid_fails_after_every_point(zero):
    charges = Charges(line(zero))
    with pytest.raises(ValueError, match="never crosses zero"):
        noise.bracketed_zero(GRID, 1, charges)
    assert sum(len(asked) for asked in charges.asked) == (3 if zero < 0 else 4)


def test_bracketed_zero_of_a_charge_that_turns_back_fails():
    # rises through zero between 0 and 5 ps as seen from there, but a point met on the way falls
    values = {-5e-12: 1e-15, 0.0: 0.5e-15, 5e-12: 2e-15}
    with pytest.raises(ValueError, match="does not rise"):
        noise.bracketed_zero(GRID, 1, lambda phases: [values[phase] for phase in phases])


@pytest.mark.parametrize("answer", [lambda phases: [1e-15], lambda phases: [float("nan")] * len(phases),
                                    lambda phases: []])
def test_bracketed_zero_rejects_a_garbled_answer(answer):
    with pytest.raises(ValueError):
        noise.bracketed_zero(GRID, 1, answer)


@pytest.mark.parametrize("grid, start", [(GRID, 5), (GRID, -1), (GRID, 1.5), ((0.0, 5e-12, 5e-12), 0), ((0.0,), 0)])
def test_bracketed_zero_rejects_a_bad_grid_or_start(grid, start):
    with pytest.raises(ValueError):
        noise.bracketed_zero(grid, start, Charges(line(3e-12)))


# CONTROL VOLTAGE READ ONCE A CYCLE

FREF = 240e6


def kicked_control(amplitude, phase, drift=0.0):
    """A control voltage with a 25 MHz component from 40 ns on, a sawtooth at fref and a drift."""
    t = np.linspace(0, 160e-9, 64001)
    saw = 3e-3 * ((t * FREF) % 1.0)
    ripple = np.where(t >= 40e-9, amplitude * np.cos(2 * np.pi * RIPPLE * (t - 40e-9) + phase), 0.0)
    edges = 1e-9 + np.arange(37) / FREF
    return t, 0.5 + saw + ripple + drift * t, edges


def test_sampled_tone_of_a_known_component_under_the_fref_ripple():
    t, v, edges = kicked_control(1.2e-3, 0.7, drift=2e4)
    amplitude = noise.sampled_tone(t, v, edges, 0.5 / FREF, RIPPLE, 40e-9, 120e-9)
    assert abs(amplitude) == pytest.approx(1.2e-3, rel=0.01)
    assert np.angle(amplitude) == pytest.approx(0.7, abs=0.01)


def test_sampled_tone_sign_follows_the_component():
    t, v, edges = kicked_control(1.2e-3, 0.7)
    _, w, _ = kicked_control(-1.2e-3, 0.7)
    up = noise.sampled_tone(t, v, edges, 0.5 / FREF, RIPPLE, 40e-9, 120e-9)
    down = noise.sampled_tone(t, w, edges, 0.5 / FREF, RIPPLE, 40e-9, 120e-9)
    assert down == pytest.approx(-up, rel=1e-6)


def test_sampled_tone_needs_a_whole_period_inside_the_waveform():
    t, v, edges = kicked_control(1e-3, 0.0)
    with pytest.raises(ValueError):
        noise.sampled_tone(t, v, edges, 0.5 / FREF, RIPPLE, 40e-9, 60e-9)
    with pytest.raises(ValueError):
        noise.sampled_tone(t[:20000], v[:20000], edges, 0.5 / FREF, RIPPLE, 40e-9, 120e-9)
    with pytest.raises(ValueError):
        noise.sampled_tone(t, v, edges, 0.5 / FREF, RIPPLE, 120e-9, 40e-9)


@pytest.mark.parametrize("edges", [[], [2e-9, 1e-9, 3e-9], [1e-9, np.nan, 3e-9]])
def test_sampled_tone_rejects_garbled_edges(edges):
    t, v, _ = kicked_control(1e-3, 0.0)
    with pytest.raises(ValueError):
        noise.sampled_tone(t, v, edges, 0.5 / FREF, RIPPLE, 40e-9, 120e-9)


def test_ripple_jitter_of_the_control_voltage_with_the_loop_open():
    # 1 mV at 25 MHz on 450 MHz/V moves the frequency by 0.45 MHz, a phase of 0.45 / 25 / (2 pi) cycles at
    # 7.68 GHz, and the loop takes it down by its error transfer
    loop = dict(LOOP)
    error = 1 / (1 + loopfilter.open_loop(RIPPLE, loop["icp"], loop["kvco"], loop["r"], loop["c1"], loop["c2"],
                                          fref=loop["fref"]))
    total, parts = noise.ripple_jitter(RIPPLE, 0, 0, 0, 0, vctrl=1e-3, **loop)
    assert total == pytest.approx(2 * 0.45e6 / (2 * math.pi * RIPPLE) / (32 * 240e6) * abs(error), rel=1e-9)
    assert parts["vctrl"] == pytest.approx(total)


def test_ripple_jitter_a_rising_control_voltage_brings_the_edges_earlier():
    # with the loop almost open, vctrl's cosine gives an edge displacement of minus its sine
    loop = dict(LOOP, icp=1e-12)
    _, quiet = noise.ripple_jitter(RIPPLE, 0, 0, 0, 0, **loop)
    total, _ = noise.ripple_jitter(RIPPLE, 1e-12j, 0, 0, 0, vctrl=1e-3, **loop)
    shift = 450e6 * 1e-3 / (2 * math.pi * RIPPLE * 32 * 240e6)
    against, _ = noise.ripple_jitter(RIPPLE, -1e-12j, 0, 0, 0, vctrl=1e-3, **loop)
    # -k v / (j w fout) = +j k v / (w fout): in phase with +1e-12j, against -1e-12j
    assert total == pytest.approx(2 * (shift + 1e-12), rel=1e-6)
    assert against == pytest.approx(2 * abs(shift - 1e-12), rel=1e-6)
    assert quiet["vctrl"] == 0


def test_ripple_jitter_rejects_a_control_voltage_that_is_not_finite():
    with pytest.raises(ValueError):
        noise.ripple_jitter(RIPPLE, 0, 0, 0, 0, vctrl=complex(0, np.inf), **LOOP)
