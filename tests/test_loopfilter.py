import math

import numpy as np
import pytest

from jabfwd import loopfilter

NOMINAL = dict(icp=200e-6, kvco=400e6, r=14e3, c1=7.2e-12, c2=0.8e-12)
FREF = 250e6


def closed_form_crossover(icp, kvco, r, c1, c2, n=32):
    """Positive root x = omega^2 of tp^2 x^3 + x^2 - A^2 tz^2 x - A^2 = 0, from |G| = 1."""
    total = c1 + c2
    zero = r * c1
    pole = r * c1 * c2 / total
    a = icp * kvco / (n * total)
    roots = np.roots([pole ** 2, 1.0, -(a * zero) ** 2, -a ** 2])
    x = [root.real for root in roots if abs(root.imag) < 1e-9 * abs(root) and root.real > 0]
    assert len(x) == 1
    return math.sqrt(x[0]) / (2 * math.pi)


def closed_form_margin(fc, r, c1, c2, fref=None):
    omega = 2 * math.pi * fc
    margin = math.atan(omega * r * c1) - math.atan(omega * r * c1 * c2 / (c1 + c2))
    if fref is not None:
        margin -= omega / (2 * fref)
    return math.degrees(margin)


# NOMINAL LOOP

def test_nominal_crossover_and_margin():
    fc = loopfilter.crossover(**NOMINAL)
    expected = closed_form_crossover(**NOMINAL)
    assert fc == pytest.approx(expected, rel=1e-6)
    assert fc == pytest.approx(5e6, rel=0.02)

    margin = loopfilter.margin_deg(**NOMINAL)
    assert margin == pytest.approx(closed_form_margin(expected, 14e3, 7.2e-12, 0.8e-12), abs=1e-6)
    assert margin == pytest.approx(55.0, abs=0.5)

    delayed = loopfilter.margin_deg(**NOMINAL, fref=FREF)
    assert delayed == pytest.approx(closed_form_margin(expected, 14e3, 7.2e-12, 0.8e-12, FREF), abs=1e-6)
    assert margin - delayed == pytest.approx(3.6, abs=0.1)


def test_margin_agrees_with_complex_gain():
    fc = loopfilter.crossover(**NOMINAL)
    gain = loopfilter.open_loop(fc, **NOMINAL, fref=FREF)
    assert abs(gain) == pytest.approx(1.0, rel=1e-9)
    assert 180 + math.degrees(np.angle(gain)) == pytest.approx(loopfilter.margin_deg(**NOMINAL, fref=FREF))


def test_design_returns_nominal_filter():
    r, c1, c2 = loopfilter.design(5e6, 55.0, 200e-6, 400e6, 32)
    assert c1 + c2 == pytest.approx(8.0e-12, rel=0.01)
    assert c1 == pytest.approx(7.2e-12, rel=0.01)
    assert c2 == pytest.approx(0.8e-12, rel=0.01)
    assert r == pytest.approx(14e3, rel=0.01)

    loop = dict(icp=200e-6, kvco=400e6, r=r, c1=c1, c2=c2)
    assert loopfilter.crossover(**loop) == pytest.approx(5e6, rel=1e-9)
    assert loopfilter.margin_deg(**loop) == pytest.approx(55.0, abs=1e-9)


def test_design_scales_with_gain():
    r, c1, c2 = loopfilter.design(5e6, 55.0, 200e-6, 400e6)
    r_double, c1_double, c2_double = loopfilter.design(5e6, 55.0, 400e-6, 400e6)
    assert c1_double == pytest.approx(2 * c1)
    assert c2_double == pytest.approx(2 * c2)
    assert r_double == pytest.approx(r / 2)


# SPREAD CASE

def test_review_spread_case():
    # Icp +30 %, Kvco 600 MHz/V, R and C 10 % high, fref 240 MHz
    loop = dict(icp=260e-6, kvco=600e6, r=15.4e3, c1=7.92e-12, c2=0.88e-12)
    assert loopfilter.crossover(**loop) == pytest.approx(9.0e6, rel=0.01)
    assert loopfilter.margin_deg(**loop, fref=240e6) == pytest.approx(40.5, abs=0.2)
    assert loopfilter.error_transfer(25e6, **loop, fref=240e6) == pytest.approx(1.25, abs=0.01)


# FILTER AND TRANSFERS

def test_impedance_limits():
    total = 8.0e-12
    low = loopfilter.impedance(1.0, 14e3, 7.2e-12, 0.8e-12)
    assert low == pytest.approx(1 / (2j * math.pi * 1.0 * total), rel=1e-6)
    high = loopfilter.impedance(1e13, 14e3, 7.2e-12, 0.8e-12)
    assert high == pytest.approx(1 / (2j * math.pi * 1e13 * 0.8e-12), rel=1e-3)


def test_phase_starts_at_minus_180():
    assert loopfilter.phase_deg(1.0, 14e3, 7.2e-12, 0.8e-12) == pytest.approx(-180.0, abs=1e-3)
    assert loopfilter.phase_deg(1e13, 14e3, 7.2e-12, 0.8e-12) == pytest.approx(-180.0, abs=1e-2)


def test_transfers_at_crossover():
    # |1 + G| = 2 sin(PM / 2) where |G| = 1
    fc = loopfilter.crossover(**NOMINAL)
    margin = math.radians(loopfilter.margin_deg(**NOMINAL, fref=FREF))
    expected = 1 / (2 * math.sin(margin / 2))
    assert loopfilter.error_transfer(fc, **NOMINAL, fref=FREF) == pytest.approx(expected, rel=1e-9)
    assert abs(loopfilter.phase_transfer(fc, **NOMINAL, fref=FREF)) == pytest.approx(expected, rel=1e-9)


def test_transfers_far_from_crossover():
    assert loopfilter.error_transfer(10e3, **NOMINAL) < 1e-3
    assert loopfilter.error_transfer(2e9, **NOMINAL) == pytest.approx(1.0, abs=1e-3)
    assert abs(loopfilter.phase_transfer(10e3, **NOMINAL) - 1) < 1e-3
    assert abs(loopfilter.phase_transfer(2e9, **NOMINAL)) < 1e-3


# BAD INPUT

@pytest.mark.parametrize("name, value", [
    ("icp", 0.0), ("kvco", -400e6), ("r", float("nan")), ("c1", 0.0), ("c2", float("inf")),
])
def test_crossover_rejects_bad_values(name, value):
    loop = dict(NOMINAL, **{name: value})
    with pytest.raises(ValueError):
        loopfilter.crossover(**loop)


@pytest.mark.parametrize("arguments", [
    (5e6, 0.0, 200e-6, 400e6), (5e6, 90.0, 200e-6, 400e6),
    (0.0, 55.0, 200e-6, 400e6), (5e6, 55.0, -200e-6, 400e6),
])
def test_design_rejects_bad_values(arguments):
    with pytest.raises(ValueError):
        loopfilter.design(*arguments)


# PHASE STEP

def test_first_correction_of_an_integrator():
    # With R and C2 negligible the filter is one capacitor, and a pulse of 50 ps moves fb by a known amount
    loop = dict(icp=200e-6, kvco=400e6, r=1.0, c1=8e-12, c2=1e-16)
    errors = loopfilter.step_response(50e-12, 2, **loop, fref=FREF)
    volts = 200e-6 * 50e-12 / 8e-12
    moved = 400e6 / (32 * FREF) * volts * (1 / FREF - 25e-12)
    assert errors[0] == 50e-12
    assert errors[1] == pytest.approx(50e-12 - moved, rel=1e-4)


def test_nominal_step_settles_with_overshoot():
    errors = loopfilter.step_response(60e-12, 120, **NOMINAL, fref=FREF)
    assert errors[0] == pytest.approx(60e-12)
    assert errors[1] < errors[0]
    assert -0.3 * 60e-12 < errors.min() < -0.15 * 60e-12
    assert np.all(np.abs(errors[100:]) < 1e-12)


def test_step_response_is_odd():
    lead = loopfilter.step_response(60e-12, 40, **NOMINAL, fref=FREF)
    lag = loopfilter.step_response(-60e-12, 40, **NOMINAL, fref=FREF)
    assert lag == pytest.approx(-lead, abs=1e-18)


def test_delay_of_one_period_holds_the_first_error():
    errors = loopfilter.step_response(60e-12, 3, **NOMINAL, fref=FREF, delay=1 / FREF)
    assert errors[1] == pytest.approx(60e-12, abs=1e-18)
    assert errors[2] < errors[1]


def test_delay_deepens_the_overshoot():
    prompt = loopfilter.step_response(60e-12, 60, **NOMINAL, fref=FREF)
    late = loopfilter.step_response(60e-12, 60, **NOMINAL, fref=FREF, delay=10e-9)
    assert late.min() < 1.6 * prompt.min()


def test_step_response_rejects_bad_input():
    with pytest.raises(ValueError):
        loopfilter.step_response(60e-12, 10, **dict(NOMINAL, c2=-1e-12), fref=FREF)
    with pytest.raises(ValueError):
        loopfilter.step_response(60e-12, 0, **NOMINAL, fref=FREF)
    with pytest.raises(ValueError):
        loopfilter.step_response(3e-9, 10, **NOMINAL, fref=FREF)
    with pytest.raises(ValueError):
        loopfilter.step_response(60e-12, 10, **NOMINAL, fref=FREF, delay=-1e-9)


# DESIGN ON A KVCO RANGE

def test_centred_design_sits_on_the_geometric_mean():
    r, c1, c2, kvco = loopfilter.centred(300e6, 600e6, 5e6, 55.0, 200e-6)
    assert kvco == pytest.approx(424.26e6, rel=1e-4)
    assert (r, c1, c2) == pytest.approx(loopfilter.design(5e6, 55.0, 200e-6, kvco), rel=1e-12)
    low = loopfilter.margin_deg(200e-6, 300e6, r, c1, c2, fref=FREF)
    high = loopfilter.margin_deg(200e-6, 600e6, r, c1, c2, fref=FREF)
    assert low == pytest.approx(51.2, abs=0.2)
    assert high == pytest.approx(49.0, abs=0.2)


def test_centred_design_takes_the_load_off_c2():
    _, _, bare, _ = loopfilter.centred(300e6, 600e6, 5e6, 55.0, 200e-6)
    _, _, drawn, _ = loopfilter.centred(300e6, 600e6, 5e6, 55.0, 200e-6, load=0.3e-12)
    assert bare - drawn == pytest.approx(0.3e-12, rel=1e-9)


def test_centred_design_rejects_bad_ranges():
    with pytest.raises(ValueError):
        loopfilter.centred(600e6, 300e6, 5e6, 55.0, 200e-6)
    with pytest.raises(ValueError):
        loopfilter.centred(300e6, 600e6, 5e6, 55.0, 200e-6, load=2e-12)


def test_drift_is_pulled_in_to_zero():
    # A slow start is a frequency step, which a type-2 loop takes to zero phase error
    errors = loopfilter.step_response(1e-15, 200, **NOMINAL, fref=FREF, drift=2e-12)
    assert errors[1] == pytest.approx(1e-15 + 2e-12, rel=1e-3)
    assert errors.max() > 5e-12
    assert abs(errors[-1]) < 0.1e-12


# CHAIN DELAY AND GAIN SPREAD

CHAIN = 0.7e-9


def test_chain_delay_takes_its_phase_at_the_crossover():
    fc = loopfilter.crossover(**NOMINAL)
    sampled = loopfilter.margin_deg(**NOMINAL, fref=FREF)
    chained = loopfilter.margin_deg(**NOMINAL, fref=FREF, delay=CHAIN)
    assert sampled - chained == pytest.approx(360 * fc * CHAIN, rel=1e-9)
    doubled = loopfilter.margin_deg(**NOMINAL, fref=FREF, delay=2 * CHAIN)
    assert sampled - doubled == pytest.approx(2 * (sampled - chained), rel=1e-9)
    gain = loopfilter.open_loop(fc, **NOMINAL, fref=FREF, delay=CHAIN)
    assert abs(gain) == pytest.approx(1.0, rel=1e-9)
    assert 180 + math.degrees(np.angle(gain)) == pytest.approx(chained)


def test_negative_delay_raises():
    with pytest.raises(ValueError):
        loopfilter.margin_deg(**NOMINAL, fref=FREF, delay=-1e-9)
    with pytest.raises(ValueError):
        loopfilter.open_loop(1e6, **NOMINAL, delay=float("nan"))


def test_centred_design_on_products_hits_its_margin_at_the_centre():
    products = [200e-6 * 300e6, 300e-6 * 600e6, 250e-6 * 450e6]
    r, c1, c2, centre = loopfilter.centred_on_products(products, 5e6, 60.0)
    assert centre == pytest.approx(math.sqrt(200e-6 * 300e6 * 300e-6 * 600e6))
    assert c1 / c2 == pytest.approx((math.tan(math.radians(60)) + 2) ** 2 - 1, rel=1e-9)
    assert loopfilter.crossover(centre, 1.0, r, c1, c2) == pytest.approx(5e6, rel=1e-9)
    assert loopfilter.margin_deg(centre, 1.0, r, c1, c2) == pytest.approx(60.0, abs=1e-9)
    _, _, drawn, _ = loopfilter.centred_on_products(products, 5e6, 60.0, load=0.3e-12)
    assert c2 - drawn == pytest.approx(0.3e-12)


def test_centred_design_refuses_a_load_above_c2_and_bad_products():
    with pytest.raises(ValueError):
        loopfilter.centred_on_products([1e5, 2e5], 5e6, 60.0, load=1e-9)
    with pytest.raises(ValueError):
        loopfilter.centred_on_products([1e5, -2e5], 5e6, 60.0)
    with pytest.raises(ValueError):
        loopfilter.centred_on_products([], 5e6, 60.0)


def test_worst_margin_is_at_an_end_of_the_spread_in_either_order():
    products = [0.6e5, 1.8e5]
    r, c1, c2, centre = loopfilter.centred_on_products(products, 5e6, 60.0)
    ends = [loopfilter.margin_deg(p, 1.0, r, c1, c2) for p in products]
    for order in (products, products[::-1], [1.0e5] + products):
        worst, low, high = loopfilter.worst_margin(order, r, c1, c2)
        assert worst == pytest.approx(min(ends), abs=1e-9)
        assert low == pytest.approx(loopfilter.crossover(products[0], 1.0, r, c1, c2))
        assert high == pytest.approx(loopfilter.crossover(products[1], 1.0, r, c1, c2))
    assert worst < 60.0
    assert low < 5e6 < high


def test_worst_margin_counts_delays_and_component_spread():
    products = [0.8e5, 1.2e5]
    r, c1, c2, _ = loopfilter.centred_on_products(products, 5e6, 60.0)
    bare, _, _ = loopfilter.worst_margin(products, r, c1, c2)
    delayed, _, high = loopfilter.worst_margin(products, r, c1, c2, fref=FREF, delay=CHAIN)
    assert bare - delayed >= 360 * loopfilter.crossover(products[0], 1.0, r, c1, c2) * (0.5 / FREF + CHAIN) - 1e-9
    spread, low_spread, high_spread = loopfilter.worst_margin(products, r, c1, c2, fref=FREF, delay=CHAIN,
                                                             r_spread=0.1, c_spread=0.1)
    assert spread < delayed
    assert high_spread > high
    with pytest.raises(ValueError):
        loopfilter.worst_margin(products, r, c1, c2, r_spread=1.5)
    with pytest.raises(ValueError):
        loopfilter.worst_margin([], r, c1, c2)
