from pathlib import Path

import pytest

from jabfwd import flow

CASES = Path(__file__).parent / "cases" / "flow"


def read(name):
    return (CASES / name).read_text()


# TIMING REPORT

def test_worst_slack_of_each_corner():
    figures = flow.worst_slacks(read("corners.rpt"))
    assert figures == pytest.approx({
        "setup_slack_slow_ns": 6.5116,
        "hold_slack_slow_ns": 0.2359,
        "setup_slack_fast_ns": 7.4238,
        "hold_slack_fast_ns": 0.0910,
    })


def test_negative_slack_is_the_worst_wherever_it_stands():
    # slow setup has its worst group last, fast hold first
    figures = flow.worst_slacks(read("corners_negative.rpt"))
    assert figures["setup_slack_slow_ns"] == pytest.approx(-1.25)
    assert figures["hold_slack_fast_ns"] == pytest.approx(-0.0421)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.2359)
    assert figures["setup_slack_fast_ns"] == pytest.approx(7.4238)


def test_groups_are_read_by_name():
    text = read("corners.rpt")
    body = flow.sections(text)["finish slow setup"]
    assert flow.group_slacks(body, "slow setup") == pytest.approx(
        {"asynchronous": 6.5116, "path delay": 14.5024, "clk": 10.1851, "fb4": 13.6705})


@pytest.mark.parametrize("name", ["corners_missing.rpt", "corners_garbled.rpt"])
def test_bad_timing_report_fails(name):
    with pytest.raises(ValueError):
        flow.worst_slacks(read(name))


def test_empty_table_fails():
    text = read("corners.rpt").replace("fb4                                    15.0796\n", "").replace(
        "asynchronous                            7.4238\n", "").replace(
        "path delay                             15.4194\n", "").replace(
        "clk                                    11.9513\n", "")
    with pytest.raises(ValueError):
        flow.worst_slacks(text)


def test_empty_report_fails():
    with pytest.raises(ValueError):
        flow.worst_slacks("")


# ROUTE LOG

def test_clean_route():
    log = read("route.log")
    assert flow.drc_violations(log) == 0
    assert flow.antenna_violations(log) == 0


def test_last_iteration_and_last_antenna_check_count():
    log = read("route_left.log")
    assert flow.drc_violations(log) == 3
    assert flow.antenna_violations(log) == 7


@pytest.mark.parametrize("name", ["route_unfinished.log", "route_garbled.log"])
def test_bad_route_log_fails_drc(name):
    with pytest.raises(ValueError):
        flow.drc_violations(read(name))


@pytest.mark.parametrize("name", ["route_no_antenna.log", "route_garbled_antenna.log"])
def test_bad_route_log_fails_antenna(name):
    with pytest.raises(ValueError):
        flow.antenna_violations(read(name))
