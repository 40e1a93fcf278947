import fcntl
import os
import subprocess
import sys
import textwrap
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from jabfwd import bench, measure

ROOT = Path(__file__).resolve().parents[1]

STUB = textwrap.dedent("""\
    #!/usr/bin/env python3
    import os, re, sys, time
    if sys.argv[1:] == ["--version"]:
        print("ngspice stub")
        sys.exit(0)
    deck = open(sys.argv[2]).read()
    with open(os.environ["STUB_CALLS"], "a") as calls:
        calls.write(os.getcwd() + "\\n")
    if "SLOW" in deck:
        # the runs that a test expects together meet here before they go, so that their spans overlap
        # whatever the time between their starts: run k waits until STUB_GATHER * ceil(k / STUB_GATHER)
        # runs have begun, or 20 s have passed (a test's run count is a multiple of STUB_GATHER)
        gather = int(os.environ["STUB_GATHER"])
        begun = lambda: len(open(os.environ["STUB_CALLS"]).read().splitlines())
        need = gather * -(-begun() // gather)
        deadline = time.time() + 20.0
        while begun() < need and time.time() < deadline:
            time.sleep(0.01)
        began = time.time()
        time.sleep(1.0)
        with open(os.environ["STUB_CALLS"] + ".spans", "a") as spans:
            spans.write(f"{began} {time.time()}\\n")
    if "FAILME" in deck:
        print("Error: the stub was told to fail")
        sys.exit(1)
    level = re.search(r"(?m)^V1 top 0 (\\S+)", deck).group(1)
    for target in re.findall(r"(?im)^\\s*wrdata\\s+(\\S+)", deck):
        with open(target, "w") as out:
            out.write(f"time v(top)\\n0 {level}\\n")
    print("stub run done")
    """)

DECK = """* stub deck
.include {cells}
V1 top 0 {level}
X1 top 0 used
.control
wrdata {data} v(top)
.endc
.end
"""

CELLS = """* cells
.subckt used a b
R1 a b 1k
.ends used
.subckt unused a b
R1 a b {value}
.ends unused
"""


@pytest.fixture
def stub(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(STUB)
    program.chmod(0o755)
    calls = tmp_path / "calls.txt"
    calls.write_text("")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("STUB_CALLS", str(calls))
    return lambda: len(calls.read_text().splitlines())


def folder_with_cells(tmp_path, name, cells=CELLS.format(value="2k")):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "cells.spice").write_text(cells)
    return folder


def deck(folder, level="1", absolute=True, extra=""):
    data = folder / "out.txt" if absolute else "out.txt"
    return DECK.format(cells=folder / "cells.spice", level=level, data=data) + extra


def level(folder):
    return measure.read_wrdata(folder / "out.txt")["v(top)"][0]


# RUNS

def test_same_deck_in_another_folder_runs_again(tmp_path, stub):
    # benches share no results, so an identical deck of another bench is simulated anew
    first, second = folder_with_cells(tmp_path, "first"), folder_with_cells(tmp_path, "second")
    bench.run(first, "a", deck(first, "0.7"))
    log = bench.run(second, "b", deck(second, "0.7"))
    assert stub() == 2
    assert "stub run done" in log and (second / "b.log").is_file()
    assert level(first) == pytest.approx(0.7) and level(second) == pytest.approx(0.7)


def test_each_deck_writes_its_own_levels(tmp_path, stub):
    first, second = folder_with_cells(tmp_path, "first"), folder_with_cells(tmp_path, "second")
    bench.run(first, "a", deck(first, "0.7"))
    bench.run(second, "a", deck(second, "0.8"))
    assert level(first) == pytest.approx(0.7) and level(second) == pytest.approx(0.8)


def test_an_old_output_is_removed_before_the_run(tmp_path, stub):
    folder = folder_with_cells(tmp_path, "first")
    (folder / "out.txt").write_text("time v(top)\n0 5\n")
    with pytest.raises(bench.BenchError, match="exit 1"):
        bench.run(folder, "a", deck(folder, extra="* FAILME\n"))
    assert not (folder / "out.txt").exists()


# FAILURES

def test_failed_run_fails(tmp_path, stub):
    folder = folder_with_cells(tmp_path, "first")
    with pytest.raises(bench.BenchError, match="exit 1"):
        bench.run(folder, "a", deck(folder, extra="* FAILME\n"))
    assert stub() == 1


def test_missing_ngspice_fails(tmp_path, stub, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "nowhere"))
    folder = folder_with_cells(tmp_path, "first")
    with pytest.raises((bench.BenchError, OSError)):
        bench.run(folder, "a", deck(folder))


# SLOTS

def most_at_once(tmp_path):
    spans = [tuple(map(float, line.split())) for line in (tmp_path / "calls.txt.spans").read_text().splitlines()]
    return max(sum(begin <= moment < end for begin, end in spans) for moment, _ in spans)


def ask_at_once(folders, timeout=30):
    problems = []

    def ask(folder, value):
        try:
            bench.run(folder, "a", deck(folder, value, extra="* SLOW\n"))
        except bench.BenchError as problem:
            problems.append(problem)

    threads = [threading.Thread(target=ask, args=(folder, str(index))) for index, folder in enumerate(folders)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(timeout)
    assert not any(thread.is_alive() for thread in threads), "a run still waits for a slot"
    return problems


@pytest.fixture
def held(tmp_path):
    """Lock a file of the slot folder, written with text, as another process's run would."""
    handles = []

    def hold(name, text=""):
        folder = bench.slot_folder()
        folder.mkdir(parents=True, exist_ok=True)
        handle = open(folder / name, "w")
        handle.write(text)
        handle.flush()
        fcntl.flock(handle, fcntl.LOCK_EX)
        handles.append(handle)
        return handle

    yield hold
    for handle in handles:
        handle.close()


@pytest.mark.parametrize("slots, other, most", [(2, False, 2), (4, False, 4), (2, True, 1)])
def test_runs_go_while_the_slots_allow(tmp_path, stub, monkeypatch, held, slots, other, most):
    # four runs of this process ask at once; with `other`, another bench's run holds one slot throughout
    monkeypatch.setenv("JABFWD_SLOTS", str(slots))
    monkeypatch.setenv("STUB_GATHER", str(most))
    if other:
        held("run-1-1")
    folders = [folder_with_cells(tmp_path, f"run{index}") for index in range(4)]
    assert ask_at_once(folders) == []
    assert stub() == 4
    assert most_at_once(tmp_path) == most


def test_a_killed_runs_file_is_not_counted(tmp_path, stub, monkeypatch):
    monkeypatch.setenv("JABFWD_SLOTS", "2")
    monkeypatch.setenv("STUB_GATHER", "2")
    folder = bench.slot_folder()
    folder.mkdir(parents=True)
    (folder / "run-9-9").write_text("")
    (folder / "wait-9-9").write_text("3 0")
    folders = [folder_with_cells(tmp_path, f"run{index}") for index in range(2)]
    assert ask_at_once(folders) == []
    assert most_at_once(tmp_path) == 2
    assert not (folder / "run-9-9").exists() and not (folder / "wait-9-9").exists()


def test_a_higher_class_and_a_longer_wait_go_first(held):
    now = 10000.0
    held("wait-low-old", f"1 {now - 900}")     # 1 + 900 / 300 = 4, held at 2
    held("wait-high", f"3 {now - 30}")         # 3
    held("wait-low", f"1 {now - 30}")          # 1.1
    held("wait-mid", f"2 {now - 60}")          # 2
    held("wait-low-aged", f"1 {now - 240}")    # 1.8
    order = bench._waiting(bench.slot_folder(), now)
    assert order == ["wait-high", "wait-low-old", "wait-mid", "wait-low-aged", "wait-low"]


def test_the_same_waits_in_the_other_order_give_the_same_queue(held):
    now = 10000.0
    held("wait-mid", f"2 {now - 60}")
    held("wait-low", f"1 {now - 30}")
    held("wait-high", f"3 {now - 30}")
    assert bench._waiting(bench.slot_folder(), now) == ["wait-high", "wait-mid", "wait-low"]


def test_a_wait_file_that_goes_while_the_queue_is_read_is_skipped(held, monkeypatch):
    # its run leaves the queue between the lock test and the read, which is no garbled file
    held("wait-1-1", "3 0")
    held("wait-2-2", "1 0")
    tested = bench._held

    def then_gone(path):
        answer = tested(path)
        if path.name == "wait-1-1":
            path.unlink()
        return answer

    monkeypatch.setattr(bench, "_held", then_gone)
    assert bench._waiting(bench.slot_folder(), 10.0) == ["wait-2-2"]


def test_a_garbled_wait_file_fails(held):
    held("wait-1-1", "high")
    with pytest.raises(bench.BenchError, match="wait-1-1"):
        bench._waiting(bench.slot_folder(), 0.0)


def test_a_waiting_run_of_a_higher_class_goes_before_this_one(tmp_path, stub, monkeypatch, held):
    # one slot; another process's class-3 run waits, and this process's runs are class 1
    monkeypatch.setenv("JABFWD_SLOTS", "1")
    other = held("wait-2-2", f"3 {time.time():.3f}")
    mine = folder_with_cells(tmp_path, "mine")
    thread = threading.Thread(target=bench.run, args=(mine, "a", deck(mine)))
    thread.start()
    time.sleep(1.0)
    assert stub() == 0
    other.close()   # the other run leaves the queue
    thread.join(30)
    assert not thread.is_alive()
    assert stub() == 1


def test_the_long_chains_go_before_any_aged_run(held):
    now = 10000.0
    held("wait-old", f"1 {now - 5000}")        # held at 2
    held("wait-osc", f"3 {now - 4000}")
    held("wait-loop", f"4 {now - 1}")
    assert bench._waiting(bench.slot_folder(), now) == ["wait-loop", "wait-osc", "wait-old"]


def test_aging_stops_below_the_long_chains_in_either_order(held):
    now = 10000.0
    held("wait-model", f"3 {now - 1}")
    held("wait-old", f"1 {now - 5000}")
    assert bench._waiting(bench.slot_folder(), now) == ["wait-model", "wait-old"]


def test_priority_class_must_be_one_to_four():
    bench.set_priority(4)
    bench.set_priority(1)
    for level in (0, 5, "3"):
        with pytest.raises(bench.BenchError, match="class"):
            bench.set_priority(level)


def test_slot_count_must_be_a_whole_number(monkeypatch):
    monkeypatch.setenv("JABFWD_SLOTS", "zero")
    with pytest.raises(bench.BenchError, match="JABFWD_SLOTS"):
        bench.slots()


