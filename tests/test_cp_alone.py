import importlib.util
from pathlib import Path

import numpy as np
import pytest

from jabfwd import pump

SPEC = importlib.util.spec_from_file_location("cp_alone", Path(__file__).resolve().parent.parent / "benches" / "cp_alone.py")
cp_alone = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cp_alone)

VDD = 1.2
VOUT = np.round(np.arange(0.19, 0.9101, 0.01), 3)


def table(current, up_on):
    """A sweep as ngspice writes it: the current into Vout and the levels of up and dn."""
    on, off = np.full_like(VOUT, VDD), np.zeros_like(VOUT)
    return {"v-sweep": VOUT, "i(Vout)": current if up_on else -current,
            "v(up)": on if up_on else off, "v(dn)": off if up_on else on}


# CURRENTS OUT OF THE SWEEPS

def test_up_current_is_what_goes_into_vout():
    vout, current = cp_alone.pump_current(table(np.full_like(VOUT, 200e-6), True), True, VDD)
    assert np.allclose(vout, VOUT)
    assert np.allclose(current, 200e-6)


def test_dn_current_is_negated():
    _, current = cp_alone.pump_current(table(np.full_like(VOUT, 190e-6), False), False, VDD)
    assert np.allclose(current, 190e-6)


def test_a_current_of_the_wrong_sign_fails():
    data = table(np.full_like(VOUT, 200e-6), True)
    data["i(Vout)"] = -data["i(Vout)"]
    with pytest.raises(cp_alone.BenchError):
        cp_alone.pump_current(data, True, VDD)


def test_swapped_controls_fail():
    data = table(np.full_like(VOUT, 200e-6), True)
    data["v(up)"], data["v(dn)"] = data["v(dn)"], data["v(up)"]
    with pytest.raises(cp_alone.BenchError):
        cp_alone.pump_current(data, True, VDD)


def test_a_missing_column_fails():
    data = table(np.full_like(VOUT, 200e-6), True)
    del data["v(dn)"]
    with pytest.raises(cp_alone.BenchError):
        cp_alone.pump_current(data, True, VDD)


# WORST MISMATCH OVER THE RANGE

def test_mismatch_is_the_worst_point_in_either_order():
    up = np.full_like(VOUT, 200e-6)
    down = np.where(VOUT > 0.85, 190e-6, 200e-6)  # 5.13 % at the top of the range only
    expected = 100 * 10e-6 / 195e-6
    _, iup = cp_alone.pump_current(table(up, True), True, VDD)
    _, idn = cp_alone.pump_current(table(down, False), False, VDD)
    assert pump.worst_mismatch(VOUT, iup, idn, cp_alone.LOW, cp_alone.HIGH) == pytest.approx(expected, rel=1e-3)
    assert pump.worst_mismatch(VOUT, idn, iup, cp_alone.LOW, cp_alone.HIGH) == pytest.approx(expected, rel=1e-3)


def test_mismatch_outside_the_range_is_left_out():
    up = np.full_like(VOUT, 200e-6)
    down = np.where(VOUT < 0.195, 100e-6, 202e-6)  # only the point at 0.19 V is far off
    assert pump.worst_mismatch(VOUT, up, down, cp_alone.LOW, cp_alone.HIGH) == pytest.approx(100 * 2 / 201, rel=1e-3)


def test_a_sweep_short_of_the_range_fails():
    inside = VOUT < 0.8
    with pytest.raises(ValueError):
        pump.worst_mismatch(VOUT[inside], np.full(inside.sum(), 2e-4), np.full(inside.sum(), 2e-4),
                            cp_alone.LOW, cp_alone.HIGH)


# DECK

def test_deck_sweeps_the_range_with_both_sides(tmp_path):
    netlist = tmp_path / "cp.spice"
    netlist.write_text(".subckt cp vdd vss en ib up upb dn dnb out\n.ends\n")
    text = cp_alone.deck("header.spice", netlist, VDD)
    assert text.count("dc Vout 0.19 0.91 0.01") == 2
    assert "wrdata up.txt" in text and "wrdata dn.txt" in text
    assert "alter Vup dc = 0.0" in text and "alter Vdn dc = 1.2" in text
    assert "Ven en 0 1.2" in text


def test_deck_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt pfd vdd vss\n.ends\n")
    with pytest.raises(cp_alone.BenchError):
        cp_alone.deck("header.spice", netlist, VDD)
