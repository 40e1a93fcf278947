import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from jabfwd import loopgain, measure

CASES = Path(__file__).parent / "cases" / "loopgain"

GM = 12e-3                      # each side's transconductance
R = 150.0                       # each side's tank loss to ground
L = 0.5e-9
C = 0.7e-12
CG = 0.1e-12                    # gate load on each cut net
FREQ = np.linspace(4e9, 14e9, 1001)


def pair(freq, cgd=0.0, drive=(1, -1)):
    """The four probe vectors of a cross-coupled VCCS pair with a parallel RLC tank on each side.

    Nodes are tp, tn, cut_tp and cut_tn, and each side's transconductor pulls gm times the opposite cut net out
    of its own tank node. The probes are those of loopgain.probe, solved by nodal analysis at each frequency.
    """
    runs = {}
    for injection in ("voltage", "current"):
        voltage, current = (1, 0) if injection == "voltage" else (0, 1)
        cut_v, cut_i = [], []
        for f in freq:
            s = 2j * np.pi * f
            tank = 1 / R + 1 / (s * L) + s * C
            matrix = np.zeros((6, 6), complex)
            rhs = np.zeros(6, complex)
            for node in (0, 1):
                matrix[node, node] += tank + s * cgd
                matrix[node + 2, node + 2] += s * (CG + cgd)
            matrix[0, 3] += GM - s * cgd
            matrix[1, 2] += GM - s * cgd
            matrix[3, 0] -= s * cgd
            matrix[2, 1] -= s * cgd
            for side, sign in zip((0, 1), drive):
                branch = 4 + side
                matrix[side + 2, branch] += 1      # source current leaves the cut net
                matrix[side, branch] -= 1          # and enters the tank net
                matrix[branch, side + 2] = 1
                matrix[branch, side] = -1
                rhs[branch] = voltage * sign
                rhs[side + 2] += current * sign
            solution = np.linalg.solve(matrix, rhs)
            cut_v.append(solution[2:4])
            cut_i.append(solution[4:6])
        cut_v, cut_i = np.array(cut_v), np.array(cut_i)
        runs[injection] = (loopgain.differential(cut_v[:, 0], cut_v[:, 1]),
                           loopgain.differential(cut_i[:, 0], cut_i[:, 1]))
    return runs


def tian_from_admittances(freq, cgd):
    """The half circuit's -(Y12 + Y21) / (Y11 + Y22), port 1 the tank and port 2 the cut net."""
    s = 2j * np.pi * freq
    y11 = 1 / R + 1 / (s * L) + s * (C + cgd)
    y22 = s * (CG + cgd)
    y12 = -GM + s * cgd
    y21 = s * cgd
    return -(y12 + y21) / (y11 + y22)


# TIAN'S FORMULA

def test_loop_gain_of_the_pair_is_gm_r_at_its_resonance():
    runs = pair(FREQ)
    gain = loopgain.loop_gain(*runs["voltage"], *runs["current"])
    where, size = loopgain.zero_phase(FREQ, gain, 4e9, 14e9)
    assert where == pytest.approx(1 / (2 * np.pi * np.sqrt(L * (C + CG))), rel=1e-4)
    assert size == pytest.approx(GM * R, rel=1e-4)


def test_loop_gain_matches_the_admittance_form_with_gate_drain_coupling():
    cgd = 30e-15
    runs = pair(FREQ, cgd)
    gain = loopgain.loop_gain(*runs["voltage"], *runs["current"])
    np.testing.assert_allclose(gain, tian_from_admittances(FREQ, cgd), rtol=1e-9)


def test_swapped_runs_do_not_give_the_loop_gain():
    runs = pair(FREQ)
    gain = loopgain.loop_gain(*runs["current"], *runs["voltage"])
    assert not np.allclose(gain, tian_from_admittances(FREQ, 0.0), rtol=0.05)


def test_in_phase_drive_raises():
    runs = pair(FREQ[:5], drive=(1, 1))
    with pytest.raises(ValueError):
        loopgain.loop_gain(*runs["voltage"], *runs["current"])


def test_probe_vectors_of_unequal_length_raise():
    runs = pair(FREQ[:5])
    voltage_v, voltage_i = runs["voltage"]
    with pytest.raises(ValueError):
        loopgain.loop_gain(voltage_v[:4], voltage_i[:4], *runs["current"])


def test_a_nan_in_a_probe_vector_raises():
    runs = pair(FREQ[:5])
    voltage_v, voltage_i = runs["voltage"]
    voltage_v = voltage_v.copy()
    voltage_v[2] = np.nan
    with pytest.raises(ValueError):
        loopgain.loop_gain(voltage_v, voltage_i, *runs["current"])


# ZERO-PHASE SEARCH

def resonance(freq, size, centre, quality=8.0):
    return size / (1 + 1j * quality * (freq / centre - centre / freq))


def test_zero_phase_finds_a_known_crossing():
    where, size = loopgain.zero_phase(FREQ, resonance(FREQ, 1.7, 7.913e9), 4e9, 14e9)
    assert where == pytest.approx(7.913e9, abs=1e6)
    assert size == pytest.approx(1.7, rel=1e-3)


def test_zero_phase_reads_only_inside_the_band():
    wide = np.linspace(2e9, 16e9, 1401)
    gain = resonance(wide, 1.2, 8.2e9) + resonance(wide, 0.4, 2.5e9, 30)
    where, size = loopgain.zero_phase(wide, gain, 4e9, 14e9)
    assert where == pytest.approx(8.2e9, rel=5e-3)


def test_zero_phase_without_a_crossing_raises():
    with pytest.raises(ValueError, match="does not cross"):
        loopgain.zero_phase(FREQ, resonance(FREQ, 1.7, 3e9), 4e9, 14e9)


def test_zero_phase_with_two_crossings_raises():
    gain = 1.5 * np.exp(-1j * 0.4 * np.sin(2 * np.pi * (FREQ - 4e9) / 5e9))
    with pytest.raises(ValueError, match="times"):
        loopgain.zero_phase(FREQ, gain, 4.5e9, 14e9)


def test_zero_phase_with_a_rising_crossing_raises():
    with pytest.raises(ValueError, match="rises"):
        loopgain.zero_phase(FREQ, np.conj(resonance(FREQ, 1.7, 8e9)), 4e9, 14e9)


def test_zero_phase_outside_the_data_raises():
    with pytest.raises(ValueError):
        loopgain.zero_phase(FREQ, resonance(FREQ, 1.7, 8e9), 3e9, 14e9)


# NETLIST CUT

CUT = {"tp": [("XMP2", 2), ("XMN2", 2)], "tn": [("XMP1", 2), ("XMN1", 2)]}


def test_cut_moves_the_listed_pins_and_nothing_else():
    text = (CASES / "core.spice").read_text()
    lines = loopgain.cut(text, CUT, "core_cut").splitlines()
    assert lines[0] == ".subckt core_cut vreg vss en ib tp tn cut_tp cut_tn"
    assert lines[2] == "XMP1 tp cut_tn vtop nw sg13_lv_pmos w=200u l=0.13u ng=100 m=1"
    assert lines[3] == "XMP2 tn cut_tp vtop nw sg13_lv_pmos w=200u l=0.13u ng=100 m=1"
    assert lines[4] == "XMN1 tp cut_tn vss vss sg13_lv_nmos w=100u l=0.3u ng=50 m=1"
    assert lines[5] == "XMN2 tn cut_tp vss vss sg13_lv_nmos w=100u l=0.3u ng=50 m=1"
    original = text.splitlines()
    assert lines[1] == original[1]
    assert lines[6:] == original[7:]


def test_cut_takes_the_tank_plates_of_coupling_capacitors():
    text = (CASES / "coupled.spice").read_text()
    pins = {"tp": [("XCXP2", 1), ("XMN2", 2)], "tn": [("XCXP1", 1), ("XMN1", 2)]}
    lines = loopgain.cut(text, pins, "core_cut").splitlines()
    assert "XCXP1 cut_tn gp1 cap_cmim w=20u l=20u m=1" in lines
    assert "XCXP2 cut_tp gp2 cap_cmim w=20u l=20u m=1" in lines
    assert "XMP1 tp gp1 vtop nw sg13_lv_pmos w=200u l=0.13u ng=100 m=1" in lines


@pytest.mark.parametrize("pins, message", [
    ({"tp": [("XMP9", 2)], "tn": [("XMP1", 2)]}, "no instance XMP9"),
    ({"tp": [("XMP2", 1)], "tn": [("XMP1", 2)]}, "not on tp"),
    ({"tp": [("XMP2", 2)], "tn": [("XMP1", 3)]}, "not on tn"),
    ({"tp": [("XMP2", 5)], "tn": [("XMP1", 2)]}, "nodes 1 to 4"),
    ({"tp": [("XMP2", 2)], "vtop": [("XMP1", 3)]}, "not a port"),
    ({"tp": [("XMP2", 2), ("XMP2", 2)], "tn": [("XMP1", 2)]}, "twice"),
    ({"tp": [], "tn": [("XMP1", 2)]}, "no sensing pin"),
])
def test_cut_with_a_wrong_pin_raises(pins, message):
    with pytest.raises(ValueError, match=message):
        loopgain.cut((CASES / "core.spice").read_text(), pins, "core_cut")


def test_cut_of_text_without_a_subcircuit_raises():
    with pytest.raises(ValueError):
        loopgain.cut("XMP1 tp tn vtop nw sg13_lv_pmos w=1u l=0.13u\n", CUT, "core_cut")


# PROBES IN NGSPICE

PAIR = """.subckt pair tp tn cut_tp cut_tn
Rp tp 0 {R}
Lp tp 0 {L}
Cp tp 0 {C}
Rn tn 0 {R}
Ln tn 0 {L}
Cn tn 0 {C}
G1 tp 0 cut_tn 0 {GM}
G2 tn 0 cut_tp 0 {GM}
Cgp cut_tp 0 {CG}
Cgn cut_tn 0 {CG}
.ends pair
"""


def test_probes_give_gm_r_in_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    copies, probes, saved = [], [], []
    labels = {"voltage": "v", "current": "i"}
    for injection, label in labels.items():
        tanks, cuts = [f"tp_{label}", f"tn_{label}"], [f"cut_tp_{label}", f"cut_tn_{label}"]
        copies.append(f"x{label} {' '.join(tanks + cuts)} pair")
        probes += loopgain.probe(label, tanks, cuts, injection)
        voltages, currents = loopgain.probe_vectors(label, cuts)
        saved += voltages + currents
    deck = "\n".join(["probe check", PAIR.format(R=R, L=L, C=C, GM=GM, CG=CG), *copies, *probes,
                      ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      "ac lin 1001 4g 14g", f"wrdata gain.txt {' '.join(saved)}", ".endc", ".end"])
    (tmp_path / "probe.sp").write_text(deck + "\n")
    subprocess.run(["ngspice", "-b", "probe.sp"], cwd=tmp_path, capture_output=True, check=True, timeout=60)
    data = measure.read_wrdata(tmp_path / "gain.txt")
    gain = loopgain.from_runs(data, ("v", ["cut_tp_v", "cut_tn_v"]), ("i", ["cut_tp_i", "cut_tn_i"]))
    where, size = loopgain.zero_phase(data["frequency"].real, gain, 4e9, 14e9)
    assert size == pytest.approx(GM * R, rel=2e-3)
    assert where == pytest.approx(1 / (2 * np.pi * np.sqrt(L * (C + CG))), rel=1e-3)
