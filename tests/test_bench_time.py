import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from jabfwd import bench  # noqa: E402

import loop  # noqa: E402
import model as model_bench  # noqa: E402
import osc  # noqa: E402

BUSY = """busy deck
R1 a 0 1k
V1 a 0 sin(0 1 1meg)
.tran 1n 60u
.control
run
wrdata busy.txt v(a)
.endc
.end
"""


# CPU OF A THREAD'S RUNS

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def test_thread_cpu_counts_its_own_runs_alone(tmp_path):
    before_main = bench.thread_cpu()

    def job():
        before = bench.thread_cpu()
        bench.run(tmp_path, "busy", BUSY)
        return bench.thread_cpu() - before

    children = children_cpu()
    with ThreadPoolExecutor(max_workers=1) as pool:
        spent = pool.submit(job).result()
    assert spent > 0
    assert spent == pytest.approx(children_cpu() - children, abs=1e-3)
    assert bench.thread_cpu() == before_main
    assert bench.cpu_seconds() >= spent


def test_counted_cpu_stays_on_its_thread():
    before_main = bench.thread_cpu()

    def job():
        before = bench.thread_cpu()
        bench.count_cpu(2.5)
        bench.count_cpu(0.25)
        return bench.thread_cpu() - before

    with ThreadPoolExecutor(max_workers=1) as pool:
        assert pool.submit(job).result() == pytest.approx(2.75)
    assert bench.thread_cpu() == before_main


def test_timed_counts_the_model_bench_own_runs(tmp_path):
    log, spent = model_bench.timed(model_bench.run, tmp_path, "busy", BUSY)
    assert "No. of Data Rows : 60008" in log
    assert spent == pytest.approx(model_bench.RUN_CPU[f"{tmp_path.name}/busy"], abs=1e-6)
    assert spent > 0


def test_timed_gives_the_result_and_the_runs_cpu(tmp_path):
    log, spent = model_bench.timed(bench.run, tmp_path, "busy", BUSY)
    assert "No. of Data Rows : 60008" in log
    assert spent > 0


# MODEL BENCH WORKERS

def test_workers_default_and_bounds(monkeypatch):
    cores = len(os.sched_getaffinity(0))
    monkeypatch.delenv("JABFWD_MODEL_JOBS", raising=False)
    assert model_bench.workers() == min(8, cores)
    monkeypatch.setenv("JABFWD_MODEL_JOBS", "1")
    assert model_bench.workers() == 1
    for text in ("0", "two", str(cores + 1), ""):
        monkeypatch.setenv("JABFWD_MODEL_JOBS", text)
        with pytest.raises(bench.BenchError):
            model_bench.workers()


# STAND-INS OF THE SETTLING RUN

def test_stand_ins_take_the_curve_load_delay_and_centre():
    blocks = loop.fitted_stand_ins(([0.2, 0.9], [7.9e9, 8.1e9]), 2e-13, 709e-12, 7.68e9)
    assert "Bf f vss V = pwl(v(vctrl), 0.2000, 7.900000, 0.9000, 8.100000)" in blocks["vco"]
    assert "cload=2.0000e-13" in blocks["vco"]
    assert f"delay={709e-12 - loop.STAND_IN_DELAY:.6e}" in blocks["divchain"]
    assert "fcentre=7.680000e+09" in blocks["divchain"]


def test_stand_ins_refuse_a_chain_faster_than_their_own():
    with pytest.raises(ValueError):
        loop.fitted_stand_ins(chain_delay=loop.STAND_IN_DELAY / 2)


def test_stand_ins_keep_their_defaults_unfitted():
    blocks = loop.fitted_stand_ins()
    assert "delay=0 " in blocks["divchain"] and "fcentre=8e9 " in blocks["divchain"]


# ONE-WAY TUNING SWEEP

def points(text):
    values = np.array(text.split(), dtype=float)
    return values[0::2], values[1::2]


def test_one_way_ramp_rises_once_a_band_and_drops_back():
    times, volts = points(osc.control_ramp(2, ways=1))
    first, second = osc.ramp_window(0, 1), osc.ramp_window(1, 1)
    assert first[1] == first[2] and second[0] - first[0] == pytest.approx(osc.T_HOLD + osc.T_RAMP)
    assert np.interp(first[1], times, volts) == pytest.approx(osc.V_STOP)
    assert np.interp(first[1] + osc.EDGE, times, volts) == pytest.approx(osc.V_START)
    assert np.all(np.diff(times) > 0)


def test_two_way_ramp_is_unchanged():
    times, volts = points(osc.control_ramp(1))
    start, turn, stop = osc.ramp_window(0)
    assert stop - turn == pytest.approx(osc.T_RAMP)
    assert np.interp(turn, times, volts) == pytest.approx(osc.V_STOP)
    assert np.interp(stop, times, volts) == pytest.approx(osc.V_START)


def test_band_bits_change_at_the_one_way_spacing():
    times, levels = points(osc.band_bit(0, 1.2, [8, 9], ways=1))
    change = osc.T_START + osc.T_HOLD + osc.T_RAMP
    assert np.interp(change - 1e-12, times, levels) == 0
    assert np.interp(change + osc.EDGE, times, levels) == pytest.approx(1.2)
