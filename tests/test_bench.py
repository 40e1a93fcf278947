import pytest

from jabfwd import bench, measure

DIVIDER = """* divider
V1 top 0 1
R1 top mid 3k
R2 mid 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
{write}
.endc
.end
"""


# RUN

def test_deck_runs_and_writes_its_data(tmp_path):
    bench.run(tmp_path, "divider", DIVIDER.format(write="wrdata mid.txt v(mid)"))
    data = measure.read_wrdata(tmp_path / "mid.txt")
    assert data["v(mid)"][0] == pytest.approx(0.25, rel=1e-6)
    assert (tmp_path / "divider.log").is_file()


def test_deck_with_an_error_raises(tmp_path):
    deck = DIVIDER.format(write="wrdata mid.txt v(mid)").replace("R2 mid 0 1k", "X2 mid 0 nosuch")
    with pytest.raises(bench.BenchError):
        bench.run(tmp_path, "broken", deck)
    assert "nosuch" in (tmp_path / "broken.log").read_text().lower()


def test_stale_output_is_not_taken_for_a_new_one(tmp_path):
    (tmp_path / "mid.txt").write_text("time v(mid)\n0 0.25\n")
    deck = DIVIDER.format(write="if 0\nwrdata mid.txt v(mid)\nend")
    with pytest.raises(bench.BenchError, match="mid.txt"):
        bench.run(tmp_path, "silent", deck)
    assert not (tmp_path / "mid.txt").exists()


def test_gmin_warning_alone_does_not_void_a_run():
    log = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
           "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
           "Note: Starting source stepping\nNote: Source stepping completed\n")
    assert bench.failures(log) == []


def test_singular_matrix_before_gmin_stepping_does_not_void_a_run():
    log = ("Warning: singular matrix:  check node xvco.vg0\n\nNote: Starting dynamic gmin stepping\n"
           "Note: Dynamic gmin stepping completed\n")
    assert bench.failures(log) == []


def test_singular_matrix_naming_two_nodes_before_gmin_stepping_does_not_void_a_run():
    log = ("Warning: singular matrix:  check nodes xvco.vg3 and xvco.vg4\n\nNote: Starting dynamic gmin stepping\n"
           "Note: Dynamic gmin stepping completed\n")
    assert bench.failures(log) == []


def test_singular_matrix_in_the_transient_voids_a_run():
    log = "Warning: singular matrix:  check node xvco.vg0\nError: singular matrix, simulation aborted\n"
    assert bench.failures(log) == ["Error: singular matrix, simulation aborted"]


def test_recovered_warning_glued_to_a_model_warning_does_not_void_a_run():
    log = "OSDI(debug) n.x1: WARNING: V(i1,c) voltage is greater than specified by vmaxWarning: Dynamic gmin stepping failed\n"
    assert bench.failures(log) == []


def test_error_on_the_line_of_a_recovered_warning_voids_a_run():
    log = "Error: no convergence Warning: Dynamic gmin stepping failed\n"
    assert bench.failures(log) == [log.strip()]


def test_failed_source_stepping_voids_a_run():
    log = ("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
           "Error: iteration limit reached\n")
    assert bench.failures(log) == ["Warning: source stepping failed", "Error: iteration limit reached"]


# SET-UP FROM SIGNOFF

SIGNOFF = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VREF"]


def signoff_files(tmp_path, monkeypatch, netlist_text):
    (tmp_path / "header.spice").write_text(".temp 125\n")
    (tmp_path / "cells.spice").write_text(netlist_text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")
    monkeypatch.setenv("SIGNOFF_VREF", "0.51")


def test_setup_takes_the_corner_from_signoff(tmp_path, monkeypatch):
    signoff_files(tmp_path, monkeypatch, ".subckt bias a b\nR1 a b 1k\n.ends\n")
    folder, header, netlist, vdd, vref = bench.setup("ldo", ["bias"])
    assert (folder, header, netlist) == (tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    assert (vdd, vref) == (1.14, 0.51)


def test_setup_outside_signoff_raises(monkeypatch):
    for name in SIGNOFF:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError, match="signoff sim"):
        bench.setup("ldo", ["bias"])


def test_setup_with_a_cell_missing_raises(tmp_path, monkeypatch):
    signoff_files(tmp_path, monkeypatch, ".subckt bias a b\nR1 a b 1k\n.ends\n")
    with pytest.raises(bench.BenchError, match="ldo"):
        bench.setup("ldo", ["bias", "ldo"])


def test_missing_signoff_netlist_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VREF", "0.5")
    with pytest.raises(bench.BenchError):
        bench.setup("pump", ["bias", "cp"])


def test_required_cells_and_kit_cells():
    text = "**.subckt top a y vdd vss\nXinv y a vdd vss sg13g2_inv_2\n**.ends\n"
    with pytest.raises(bench.BenchError, match="cp"):
        bench.require(text, ["top", "cp"])
    cells = bench.kit(text, ["sg13g2_tiehi"])
    assert cells.lower().count(".subckt sg13g2_inv_2 ") == 1
    assert cells.lower().count(".subckt sg13g2_tiehi ") == 1


# PASSIVE CORNER

HEADER = """* fast
.lib /kit/models/cornerMOSlv.lib mos_ff
.lib /kit/models/cornerRES.lib res_bcs
.lib /kit/models/cornerCAP.lib cap_bcs
.lib /kit/models/cornerHBT.lib hbt_bcs
.temp -40
"""


def test_passives_move_to_the_other_side_alone():
    text = bench.passive_corner(HEADER, "wcs")
    assert ".lib /kit/models/cornerRES.lib res_wcs\n" in text
    assert ".lib /kit/models/cornerCAP.lib cap_wcs\n" in text
    assert "mos_ff" in text and "hbt_bcs" in text and "res_bcs" not in text


def test_passives_back_to_their_own_side():
    text = bench.passive_corner(HEADER.replace("bcs", "wcs"), "bcs")
    assert "res_bcs" in text and "cap_bcs" in text and "hbt_wcs" in text


def test_passives_of_a_header_without_their_lines_fail():
    with pytest.raises(bench.BenchError, match="cornerCAP"):
        bench.passive_corner(HEADER.replace(".lib /kit/models/cornerCAP.lib cap_bcs\n", ""), "wcs")


def test_unknown_passive_corner_fails():
    with pytest.raises(bench.BenchError):
        bench.passive_corner(HEADER, "slow")


def test_compile_va_fails_on_a_missing_source(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.compile_va(tmp_path / "absent.va", tmp_path)


# SNAPSHOTS

RC = """* rc
V1 in 0 PWL(0 0 {edge}n 0 {edge_end}n 1)
R1 in out 1k
C1 out 0 1p
.tran 1p 6n 0 5p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata out.txt v(out)
.endc
.end
"""


def rc(edge):
    return RC.format(edge=edge, edge_end=edge + 0.001)


def value_at(path, time):
    data = measure.read_wrdata(path)
    return float(measure.np.interp(time, data["time"], data["v(out)"]))


def test_continuation_matches_the_whole_run(tmp_path):
    snapshot = bench.start_run(tmp_path, "start", rc(2), 1e-9)
    bench.continue_run(tmp_path, "rest", rc(2), snapshot, 4e-9)
    data = measure.read_wrdata(tmp_path / "out.txt")
    assert data["time"][0] == pytest.approx(1e-9, abs=20e-12)
    assert data["time"][-1] == pytest.approx(4e-9, abs=10e-12)
    assert value_at(tmp_path / "out.txt", 4e-9) == pytest.approx(1 - measure.np.exp(-2), abs=2e-3)


def test_continuation_takes_its_own_sources_after_the_snapshot(tmp_path):
    snapshot = bench.start_run(tmp_path, "start", rc(2), 1e-9)
    bench.continue_run(tmp_path, "later", rc(3), snapshot, 4e-9)
    assert value_at(tmp_path / "out.txt", 4e-9) == pytest.approx(1 - measure.np.exp(-1), abs=2e-3)
    assert value_at(tmp_path / "out.txt", 2.9e-9) == pytest.approx(0.0, abs=1e-6)


def test_continuation_past_the_snapshots_stop_fails(tmp_path):
    snapshot = bench.start_run(tmp_path, "start", rc(2), 1e-9)
    with pytest.raises(bench.BenchError, match="outside the snapshot"):
        bench.continue_run(tmp_path, "long", rc(2), snapshot, 7e-9)


def test_snapshot_outside_the_transient_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="outside the transient"):
        bench.start_run(tmp_path, "start", rc(2), 8e-9)


def test_missing_snapshot_fails(tmp_path):
    snapshot = bench.Snapshot(tmp_path / "none.snap", 1e-9, 6e-9)
    with pytest.raises(bench.BenchError, match="no snapshot"):
        bench.continue_run(tmp_path, "rest", rc(2), snapshot, 4e-9)


def test_continuation_of_another_circuit_fails(tmp_path):
    snapshot = bench.start_run(tmp_path, "start", rc(2), 1e-9)
    other = rc(2).replace("C1 out 0 1p", "C1 out mid 1p\nR2 mid 0 1k")
    with pytest.raises(bench.BenchError):
        bench.continue_run(tmp_path, "other", other, snapshot, 4e-9)


def test_continuation_needs_a_run_to_go_on_after(tmp_path):
    snapshot = bench.start_run(tmp_path, "start", rc(2), 1e-9)
    with pytest.raises(bench.BenchError, match="no run command"):
        bench.continue_run(tmp_path, "rest", rc(2).replace("\nrun\n", "\n"), snapshot, 4e-9)


def test_continuation_to_the_snapshots_rounded_stop_runs(tmp_path):
    snapshot = bench.start_run(tmp_path, "start", rc(2), 1e-9)
    bench.continue_run(tmp_path, "rest", rc(2), snapshot, 6e-9 + 1e-22)
    assert measure.read_wrdata(tmp_path / "out.txt")["time"][-1] == pytest.approx(6e-9, abs=1e-12)
