import fcntl
import os
import subprocess
import sys
import textwrap
import threading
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
    monkeypatch.setattr(bench, "_tool", [])
    monkeypatch.setattr(bench, "REUSED", [])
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


# REUSE

def test_same_deck_in_another_folder_runs_once(tmp_path, stub):
    first, second = folder_with_cells(tmp_path, "first"), folder_with_cells(tmp_path, "second")
    bench.run(first, "a", deck(first, "0.7"))
    before = bench.thread_cpu()
    log = bench.run(second, "b", deck(second, "0.7"))
    assert stub() == 1
    assert bench.reused_runs() == 1
    assert bench.thread_cpu() == before
    assert "stub run done" in log and (second / "b.log").is_file()
    assert level(second) == pytest.approx(0.7)


def test_another_deck_runs_again(tmp_path, stub):
    first, second = folder_with_cells(tmp_path, "first"), folder_with_cells(tmp_path, "second")
    bench.run(first, "a", deck(first, "0.7"))
    bench.run(second, "a", deck(second, "0.8"))
    assert stub() == 2 and bench.reused_runs() == 0
    assert level(first) == pytest.approx(0.7) and level(second) == pytest.approx(0.8)


def test_changed_included_file_runs_again(tmp_path, stub):
    folder = folder_with_cells(tmp_path, "first")
    bench.run(folder, "a", deck(folder))
    (folder / "cells.spice").write_text(CELLS.format(value="2k").replace("R1 a b 1k", "R1 a b 3k"))
    bench.run(folder, "a", deck(folder))
    assert stub() == 2


def test_subcircuit_called_by_no_instance_changes_no_key(tmp_path, stub):
    first = folder_with_cells(tmp_path, "first")
    second = folder_with_cells(tmp_path, "second", "* the cells of another bench\n" + CELLS.format(value="9k"))
    assert bench.run_key(deck(first), first) == bench.run_key(deck(second), second)
    third = folder_with_cells(tmp_path, "third", CELLS.format(value="9k").replace("R1 a b 1k", "X2 a b unused"))
    assert bench.run_key(deck(third), third) != bench.run_key(deck(second), second)


def test_deck_naming_its_output_by_a_relative_path_is_reused(tmp_path, stub):
    first, second = folder_with_cells(tmp_path, "first"), folder_with_cells(tmp_path, "second")
    bench.run(first, "a", deck(first, absolute=False))
    bench.run(second, "a", deck(second, absolute=False))
    assert stub() == 1 and level(second) == pytest.approx(1.0)


# AT ONCE

def test_two_threads_asking_at_once_run_once(tmp_path, stub):
    folders = [folder_with_cells(tmp_path, name) for name in ("first", "second")]
    problems = []

    def ask(folder):
        try:
            bench.run(folder, "a", deck(folder, extra="* SLOW\n"))
        except bench.BenchError as problem:
            problems.append(problem)

    threads = [threading.Thread(target=ask, args=(folder,)) for folder in folders]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert problems == [] and stub() == 1
    assert all(level(folder) == pytest.approx(1.0) for folder in folders)


def test_two_processes_asking_at_once_run_once(tmp_path, stub):
    folders = [folder_with_cells(tmp_path, name) for name in ("first", "second")]
    script = ("import sys; from pathlib import Path; from jabfwd import bench; "
              "folder = Path(sys.argv[1]); bench.run(folder, 'a', sys.stdin.read()); bench.report_runs()")
    processes = [subprocess.Popen([sys.executable, "-c", script, str(folder)], cwd=ROOT, stdin=subprocess.PIPE,
                                  stdout=subprocess.PIPE, text=True) for folder in folders]
    outputs = [process.communicate(deck(folder, extra="* SLOW\n"))[0] for process, folder in zip(processes, folders)]
    assert [process.returncode for process in processes] == [0, 0]
    assert stub() == 1
    assert sorted(outputs) == ["reused_runs = 0\n", "reused_runs = 1\n"]


# FAILURES

def test_failed_run_is_never_cached_and_fails_both(tmp_path, stub):
    first, second = folder_with_cells(tmp_path, "first"), folder_with_cells(tmp_path, "second")
    for folder in (first, second):
        with pytest.raises(bench.BenchError, match="exit 1"):
            bench.run(folder, "a", deck(folder, extra="* FAILME\n"))
    assert stub() == 2 and bench.reused_runs() == 0
    assert [path.name for path in bench.cache_folder().iterdir() if path.suffix != ".lock" and path.name != "slots"] == []


@pytest.mark.parametrize("damage", ["garble", "remove", "manifest"])
def test_damaged_cache_entry_fails(tmp_path, stub, damage):
    first, second = folder_with_cells(tmp_path, "first"), folder_with_cells(tmp_path, "second")
    bench.run(first, "a", deck(first))
    [entry] = [path for path in bench.cache_folder().iterdir() if path.is_dir() and path.name != "slots"]
    stored = sorted(path for path in entry.iterdir() if path.name != "manifest.json")[-1]
    if damage == "garble":
        stored.write_text("time v(top)\n0 5\n")
    elif damage == "remove":
        stored.unlink()
    else:
        (entry / "manifest.json").write_text("{not json")
    with pytest.raises(bench.BenchError, match="run cache entry"):
        bench.run(second, "a", deck(second))
    assert stub() == 1


def test_missing_ngspice_version_fails(tmp_path, stub, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "nowhere"))
    folder = folder_with_cells(tmp_path, "first")
    with pytest.raises(bench.BenchError, match="ngspice"):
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
    """Lock a file of the slot folder as another process's run would."""
    handles = []

    def hold(name):
        folder = bench.cache_folder() / "slots"
        folder.mkdir(parents=True, exist_ok=True)
        handle = open(folder / name, "a")
        fcntl.flock(handle, fcntl.LOCK_EX)
        handles.append(handle)

    yield hold
    for handle in handles:
        handle.close()


def test_runs_wait_while_the_slots_are_full(tmp_path, stub, monkeypatch):
    monkeypatch.setenv("JABFWD_SLOTS", "2")
    folders = [folder_with_cells(tmp_path, f"run{index}") for index in range(4)]
    assert ask_at_once(folders) == []
    assert stub() == 4
    assert most_at_once(tmp_path) == 2


def test_more_slots_let_more_runs_go(tmp_path, stub, monkeypatch):
    monkeypatch.setenv("JABFWD_SLOTS", "4")
    folders = [folder_with_cells(tmp_path, f"run{index}") for index in range(4)]
    assert ask_at_once(folders) == []
    assert most_at_once(tmp_path) == 4


def test_another_benchs_own_run_counts(tmp_path, stub, monkeypatch, held):
    monkeypatch.setenv("JABFWD_SLOTS", "2")
    held("own-1-1")
    folders = [folder_with_cells(tmp_path, f"run{index}") for index in range(3)]
    assert ask_at_once(folders) == []
    assert stub() == 3
    assert most_at_once(tmp_path) == 1


def test_an_own_run_never_waits(tmp_path, stub, monkeypatch, held):
    monkeypatch.setenv("JABFWD_SLOTS", "1")
    held("slot0")
    first = folder_with_cells(tmp_path, "first")
    bench.run(first, "a", deck(first))
    assert stub() == 1


def test_the_own_run_passes_to_a_waiting_run(tmp_path, stub, monkeypatch, held):
    # another process holds the only shared slot, so the waiting runs can go only as this process's own run
    monkeypatch.setenv("JABFWD_SLOTS", "1")
    held("slot0")
    folders = [folder_with_cells(tmp_path, f"run{index}") for index in range(3)]
    assert ask_at_once(folders) == []
    assert stub() == 3
    assert most_at_once(tmp_path) == 1


def test_a_killed_runs_file_is_not_counted(tmp_path, stub, monkeypatch):
    monkeypatch.setenv("JABFWD_SLOTS", "2")
    folder = bench.cache_folder() / "slots"
    folder.mkdir(parents=True)
    (folder / "own-9-9").write_text("")
    folders = [folder_with_cells(tmp_path, f"run{index}") for index in range(2)]
    assert ask_at_once(folders) == []
    assert most_at_once(tmp_path) == 2
    assert not (folder / "own-9-9").exists()


def test_slot_count_must_be_a_whole_number(monkeypatch):
    monkeypatch.setenv("JABFWD_SLOTS", "zero")
    with pytest.raises(bench.BenchError, match="JABFWD_SLOTS"):
        bench.slots()


def test_a_bench_gives_its_own_run_to_the_run_it_asks_for_first(tmp_path, stub, monkeypatch, held):
    # another bench's run fills the second of two slots, so the run asked for later waits for the own run
    monkeypatch.setenv("JABFWD_SLOTS", "2")
    held("own-1-1")
    first, later = folder_with_cells(tmp_path, "first"), folder_with_cells(tmp_path, "later")
    with ThreadPoolExecutor(max_workers=2) as pool:
        long = pool.submit(bench.run, first, "a", deck(first, "1", extra="* SLOW\n"))
        bench.wait_for_own_run(long)
        assert bench.own_run_going()
        short = pool.submit(bench.run, later, "a", deck(later, "2", extra="* SLOW\n"))
        long.result(timeout=30)
        short.result(timeout=30)
    spans = sorted(tuple(map(float, line.split())) for line in (tmp_path / "calls.txt.spans").read_text().splitlines())
    assert len(spans) == 2 and spans[1][0] >= spans[0][1] - 0.05
    assert level(first) == 1.0 and level(later) == 2.0


def test_slot_count_is_one_and_a_half_cores_by_default(monkeypatch):
    monkeypatch.delenv("JABFWD_SLOTS", raising=False)
    cores = len(os.sched_getaffinity(0))
    assert bench.slots() == cores + cores // 2
