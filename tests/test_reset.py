from pathlib import Path

import pytest

from jabfwd import reset

CASES = Path(__file__).parent / "cases" / "reset"


def read(name):
    return (CASES / name).read_text()


# TESTBENCH LOG

def test_clean_runs_have_no_unknown_bits():
    for scenario in reset.CHECKS:
        vectors = reset.parse(read(f"{scenario}.log"), scenario)
        assert list(vectors) == [f"{scenario}_{name}" for name in reset.CHECKS[scenario]]
        assert reset.unknown_bits(vectors) == 0
        assert reset.handshake_misses(vectors, scenario) == []


def test_one_unknown_output_counts_one():
    assert reset.unknown_bits(reset.parse(read("one_x.log"), "driven")) == 1


def test_unknown_and_floating_bits_add_up():
    vectors = {"a": "x" + "0" * 19, "b": "zz" + "1" * 18}
    assert reset.unknown_bits(vectors) == 3


@pytest.mark.parametrize("name", ["garbled.log", "missing.log", "unfinished.log"])
def test_bad_log_fails(name):
    with pytest.raises(ValueError):
        reset.parse(read(name), "driven")


def test_empty_log_fails():
    with pytest.raises(ValueError):
        reset.parse("", "x_inputs")


def test_log_of_the_other_scenario_fails():
    with pytest.raises(ValueError):
        reset.parse(read("driven.log"), "x_inputs")


def test_short_vector_fails():
    text = read("driven.log").replace("check driven_run 00000000011100000010", "check driven_run 0000000001110000001")
    with pytest.raises(ValueError):
        reset.parse(text, "driven")


def test_line_after_done_fails():
    with pytest.raises(ValueError):
        reset.parse(read("driven.log") + "\nsome.sv:95: $finish called at 0 (1ps)\n", "driven")


# YOSYS LOG

def test_cell_count_and_no_latch():
    log = read("yosys_stat.log")
    assert reset.synth_cells(log) == 1979
    assert reset.latches(log) == 0


def test_latch_is_counted():
    assert reset.latches(read("yosys_latch.log")) == 3


def test_log_without_statistics_fails():
    with pytest.raises(ValueError):
        reset.synth_cells("ERROR: Module `jabfwd_ctrl' not found!\n")


# REQUEST HELD THROUGH RESET

def run_vector(ack, rdata, ldo_en):
    return f"{ack}{rdata:08b}{ldo_en}" + "0" * 10


def test_held_request_left_unserved_passes():
    vectors = {"request_held_run": run_vector(1, 0x00, 1)}
    assert reset.handshake_misses(vectors, "request_held") == []


def test_held_request_served_fails():
    vectors = {"request_held_run": run_vector(1, 0x84, 0)}
    assert len(reset.handshake_misses(vectors, "request_held")) == 1


def test_late_toggle_served_passes_and_early_one_absorbed():
    assert reset.handshake_misses({"request_edge3_run": run_vector(0, 0x84, 0)}, "request_edge3") == []
    assert reset.handshake_misses({"request_edge1_run": run_vector(0, 0x00, 1)}, "request_edge1") == []


def test_served_and_unserved_swapped_fail():
    assert reset.handshake_misses({"request_edge1_run": run_vector(0, 0x84, 0)}, "request_edge1")
    assert reset.handshake_misses({"request_edge4_run": run_vector(0, 0x00, 1)}, "request_edge4")


def test_acknowledge_left_pending_fails():
    assert reset.handshake_misses({"request_edge4_run": run_vector(1, 0x84, 0)}, "request_edge4")


def test_unknown_handshake_bits_fail():
    vectors = {"request_held_run": "x" + "0" * 8 + "1" + "0" * 10}
    assert reset.handshake_misses(vectors, "request_held")


def test_other_scenarios_have_no_handshake_check():
    assert reset.handshake_misses({"driven_run": "0" * 20}, "driven") == []


# LOSS IN THE CYCLE OF A CLEAR

def test_sticky_bit_kept_passes_and_cleared_fails():
    kept = {"sticky_clear_run": "1" + "00000010" + "1" + "0" * 10}
    cleared = {"sticky_clear_run": "1" + "00000000" + "1" + "0" * 10}
    assert reset.handshake_misses(kept, "sticky_clear") == []
    assert len(reset.handshake_misses(cleared, "sticky_clear")) == 1


def test_sticky_run_with_the_write_unanswered_fails():
    assert reset.handshake_misses({"sticky_clear_run": "0" + "00000010" + "1" + "0" * 10}, "sticky_clear")
    assert reset.handshake_misses({"sticky_clear_run": "1" + "000000x0" + "1" + "0" * 10}, "sticky_clear")
