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


# THE MODEL'S RIPPLE AND KICK RUNS FROM ONE TANK START

class Captured(Exception):
    pass


def elements(deck):
    """Each element's name and nodes, with sources' values left out."""
    found = {}
    for line in bench.netlist_of(deck).splitlines()[1:]:
        words = line.split()
        if not words or words[0][0] in ".*+" or not words[0][0].isalpha():
            continue
        if words[0][0].lower() in "vi":
            found[words[0].lower()] = tuple(words[1:3])
        else:
            found[words[0].lower()] = tuple(words[1:])
    return found


def header_at(folder, temperature):
    """A corner header that sets only the temperature, as signoff's header does after the models."""
    path = Path(folder) / "header.spice"
    path.write_text(f"* corner\n.temp {temperature}\n.param vdd=1.2\n")
    return path


def cells_at(folder, name="cells"):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    path.write_text("* cells\n")
    return path


def test_ripple_and_kick_decks_hold_the_starts_elements(tmp_path, monkeypatch):
    decks = {}

    def start(folder, name, deck, at):
        decks["start"] = (deck, at)
        return bench.Snapshot(tmp_path / "start.snap", at, max(model_bench.kick_stop(), model_bench.ripple_stop()))

    def going_on(folder, name, deck, snapshot, stop):
        decks[name] = (deck, stop)
        raise Captured

    monkeypatch.setattr(model_bench, "start_run", start)
    monkeypatch.setattr(model_bench, "continue_run", going_on)
    monkeypatch.setattr(model_bench, "cells_file", lambda netlist, folder, name, *rest: cells_at(Path(folder), name))
    env = {"header": str(header_at(tmp_path, 27)), "vdd": "1.2", "vref": "0.5", "netlist": "cells.spice"}
    snapshot = model_bench.tank_start(env, tmp_path, 12, 0.46)
    for run in (model_bench.oscillator_ripple, model_bench.kick_run):
        with pytest.raises(Captured):
            run(env, tmp_path, tmp_path / "cells.spice", 12, 0.46, snapshot)
    start_deck, at = decks["start"]
    assert at < model_bench.RIPPLE_START - 17 / (model_bench.DIVIDE * model_bench.FREF_LOOP)
    for name in ("ripple_osc", "kicks"):
        deck, stop = decks[name]
        assert elements(deck) == elements(start_deck)
        assert [line for line in deck.splitlines() if line.startswith(".tran")] == \
            [line for line in start_deck.splitlines() if line.startswith(".tran")]
        assert at < stop <= snapshot.stop
    assert "SIN(" in decks["ripple_osc"][0] and "SIN(" not in decks["kicks"][0]
    assert "Ikick 0 tp PWL(" in decks["kicks"][0]


# THE LOOP'S STEP FROM THE TANK'S START, WITH THE CHARGE PUT BACK

def pwl_charge(line, until=1.0):
    """Charge of a current source's PWL line up to until, by the trapezoid rule."""
    values = [float(value) for value in line[line.index("PWL(") + 4:line.rindex(")")].split()]
    t, i = np.asarray(values[0::2]), np.asarray(values[1::2])
    keep = t <= until
    return float(np.trapezoid(i[keep], t[keep]))


def test_put_back_delivers_each_charge_to_its_node_after_its_time():
    at = loop.T_RESET - loop.SNAPSHOT_BEFORE + loop.PUT_BACK_AFTER
    lines = loop.put_back(at, -3.1e-15, 2.4e-14).splitlines()
    c1 = next(line for line in lines if line.startswith("Iback1 0 xtop.xlf.vc1 PWL("))
    vctrl = next(line for line in lines if line.startswith("Iback2 0 vctrl PWL("))
    # unequal charges in both orders, so that a swap of the nodes or a sign fails
    assert pwl_charge(c1) == pytest.approx(-3.1e-15, rel=1e-9)
    assert pwl_charge(vctrl) == pytest.approx(2.4e-14, rel=1e-9)
    swapped = loop.put_back(at, 2.4e-14, -3.1e-15).splitlines()
    assert pwl_charge(swapped[0]) == pytest.approx(2.4e-14, rel=1e-9)
    assert pwl_charge(swapped[1]) == pytest.approx(-3.1e-15, rel=1e-9)
    # nothing flows before the time, and all of it before the dividers are released
    assert pwl_charge(vctrl, until=at) == 0.0
    assert pwl_charge(vctrl, until=loop.T_RESET) == pytest.approx(2.4e-14, rel=1e-9)


def test_put_back_of_no_charge_is_zero_throughout():
    lines = loop.put_back(79.55e-9, 0.0, 0.0).splitlines()
    assert len(lines) == 2
    for line in lines:
        values = [float(value) for value in line[line.index("PWL(") + 4:line.rindex(")")].split()]
        assert not any(values[1::2])


def test_loop_step_goes_on_from_the_tanks_start_with_the_charge_put_back(tmp_path, monkeypatch):
    decks = {}

    def going_on(folder, name, deck, snapshot, stop):
        decks[name] = (deck, stop)
        raise Captured

    monkeypatch.setattr(loop, "continue_run", going_on)
    cells = tmp_path / "cells.spice"
    longest = 1.34e-7
    at = loop.T_RESET - loop.SNAPSHOT_BEFORE
    back = at + loop.PUT_BACK_AFTER
    start_deck = loop.deck(cells, "header.spice", 1.2, 0.5, 12, 0.46, np.asarray([]), longest, tmp_path / "s.txt", [],
                           True, 0.0, (back, 0.0, 0.0))
    point = dict(first_fb=loop.T_RESET + 2.4e-9, ref_delay=0.14e-9, lift=-0.0145, cpu=0.0, longest=longest,
                 snapshot=bench.Snapshot(tmp_path / "start.snap", at, longest), back=(back, -3.1e-15, 2.4e-14))
    with pytest.raises(Captured):
        loop.closed_loop("step", cells, "header.spice", 1.2, 0.5, 12, 0.46, 7.7e-12, 0.67e-12, tmp_path, [],
                         60e-12, 10, chain=True, point=point)
    deck, stop = decks["step"]
    assert elements(deck) == elements(start_deck)
    assert [line for line in deck.splitlines() if line.startswith(".tran")] == \
        [line for line in start_deck.splitlines() if line.startswith(".tran")]
    assert at < stop <= longest
    # both start at the lock voltage; the step's deck puts the charge back, the start's puts none
    assert ".ic v(vctrl)=0.4600 v(xtop.xlf.vc1)=0.4600" in deck and ".ic v(vctrl)=0.4600" in start_deck
    step_source = next(line for line in deck.splitlines() if line.startswith("Iback2 "))
    start_source = next(line for line in start_deck.splitlines() if line.startswith("Iback2 "))
    assert pwl_charge(step_source) == pytest.approx(2.4e-14, rel=1e-9) and pwl_charge(start_source) == 0.0


def test_the_transistor_start_point_runs_one_start_and_goes_on_from_it(tmp_path, monkeypatch):
    """The probe and the lifted probes all go on from the one start. The fake filter holds C1 as given but only
    half of C2 against a fast charge, so the first lifted probe overshoots on vctrl and the second, by the
    secant, lands on the lock voltage."""
    calls = []
    at = loop.T_RESET - loop.SNAPSHOT_BEFORE
    c1, c2 = 20e-12, 2e-12

    def starting(folder, name, deck, when):
        calls.append(("start", name))
        return bench.Snapshot(tmp_path / f"{name}.snap", when, 1.34e-7)

    def going_on(folder, name, deck, snapshot, stop):
        calls.append(("on", name))
        sources = [line for line in deck.splitlines() if line.startswith("Iback")]
        q1, q2 = (pwl_charge(line) for line in sources)
        t = np.linspace(at, stop, 4000)
        fb = (np.sin(2 * np.pi * 250e6 * (t - loop.T_RESET - 2.0e-9) + np.pi / 2) > 0).astype(float) * 1.0
        fb[t < loop.T_RESET + 1e-9] = 0.0
        refi = np.zeros_like(t)
        if name.endswith("_probe"):
            for edge in loop.T_RESET + loop.T_PROBE + np.arange(2) / loop.FREF:
                refi[(t > edge + 0.14e-9) & (t < edge + 2e-9)] = 1.0
        ripple = 6e-3 * np.sin(2 * np.pi * 16e9 * t)   # at twice the tank's frequency, which the mean leaves out
        vctrl = 0.46 - 0.010 + q2 / (0.5 * c2) + ripple
        vc1 = np.full_like(t, 0.46 - 0.002 + q1 / c1)
        data = np.column_stack([t, refi, fb, vctrl, vc1])
        np.savetxt(Path(folder) / f"{name}.txt", data, header="time v(xtop.refi) v(xtop.fb) v(vctrl) v(xtop.xlf.vc1)",
                   comments="")
        return None

    monkeypatch.setattr(loop, "start_run", starting)
    monkeypatch.setattr(loop, "continue_run", going_on)
    monkeypatch.setattr(loop, "thread_cpu", lambda: 0.0)
    point = loop.start_point("step", cells_at(tmp_path), str(header_at(tmp_path, 27)), 1.2, 0.5, 12, 0.46, c1, c2,
                             tmp_path, [], chain=True, cycles=10)
    assert calls == [("start", "step_start"), ("on", "step_probe"), ("on", "step_lifted"), ("on", "step_lifted2")]
    back = point["back"]
    assert back[0] == pytest.approx(at + loop.PUT_BACK_AFTER)
    assert back[1] == pytest.approx(c1 * 0.002, rel=1e-3) and back[2] == pytest.approx(0.5 * c2 * 0.010, rel=1e-3)
    assert point["lift"] == pytest.approx((c1 * 0.002 + c2 * 0.010) / c2, rel=1e-3)
    assert point["snapshot"].time == at and point["longest"] >= loop.T_RESET + loop.T_PROBE + 12 / loop.FREF


def test_put_back_secant_lands_each_node_on_its_line():
    # C1 node: 2 mV off, 1 fC moved it by -1 mV, so 2 fC; vctrl: 10 mV off, 3 fC moved it by -20 mV, so 1.5 fC
    assert loop.put_back_secant((1e-15, 3e-15), (2e-3, 10e-3), (1e-3, -10e-3)) == pytest.approx((2e-15, 1.5e-15))
    assert loop.put_back_secant((3e-15, 1e-15), (10e-3, 2e-3), (-10e-3, 1e-3)) == pytest.approx((1.5e-15, 2e-15))


def test_put_back_secant_keeps_a_charge_that_moved_nothing():
    assert loop.put_back_secant((0.0, 3e-15), (2e-3, 10e-3), (2e-3, 10e-3)) == (0.0, 3e-15)


def test_filter_offsets_are_means_over_whole_ripple_periods():
    t = np.linspace(0.0, 10e-9, 20001)
    wave = {"time": t, "v(vctrl)": 0.47 + 0.006 * np.sin(2 * np.pi * 16e9 * t),
            "v(xtop.xlf.vc1)": np.where(t < 9.2e-9, 0.40, 0.455)}
    vctrl, c1 = loop.filter_offsets(wave, 9.6e-9, 0.46)
    assert vctrl == pytest.approx(0.010, abs=2e-5)
    assert c1 == pytest.approx(-0.005 - 0.2 * 0.055, abs=2e-4)   # 0.1 ns of the 0.5 ns at 0.40 V


def test_filter_offsets_need_the_span_in_the_run():
    t = np.linspace(9.5e-9, 10e-9, 5)
    wave = {"time": t, "v(vctrl)": np.full(5, 0.46), "v(xtop.xlf.vc1)": np.full(5, 0.46)}
    with pytest.raises(loop.RunError, match="too few points"):
        loop.filter_offsets(wave, 9.6e-9, 0.46)


def test_the_first_ref_edge_before_the_snapshot_fails(tmp_path):
    point = dict(first_fb=79.7e-9, ref_delay=0.14e-9, lift=-0.0145, cpu=0.0, longest=1.3e-7,
                 snapshot=bench.Snapshot(tmp_path / "start.snap", 79.5e-9, 1.3e-7))
    with pytest.raises(loop.RunError, match="before its snapshot"):
        loop.closed_loop("step", tmp_path / "cells.spice", "header.spice", 1.2, 0.5, 12, 0.46, 7.7e-12, 0.67e-12,
                         tmp_path, [], 60e-12, 10, chain=True, point=point)


# THE LOCK BAND'S SHAPE

def test_band_shape_is_the_sweep_where_the_fit_swept_the_band_and_the_law_elsewhere():
    from jabfwd import model as fitmodel
    volts = np.linspace(0.2, 0.9, 8)
    grid = np.linspace(0.2, 0.9, 30)
    # a law fitted to two pairs of bands with unequal shapes, so that bands 5 and 6 differ
    curves = {band: (grid, 7.6e9 + 60e6 * band + 350e6 * (grid - 0.55) - 40e6 * band * (grid - 0.55) ** 2)
              for band in (0, 1, 2, 4, 8, 15)}
    coefficients, _ = fitmodel.fit_tuning(curves, tolerance=0.05)
    swept = (volts, np.full(volts.size, 8.0e9))
    fitted = {"curves": {12: swept}, "coefficients": coefficients}
    assert loop.band_shape(fitted, 12) is swept
    shape_volts, shape_freq = loop.band_shape(fitted, 5)
    assert shape_volts[0] == pytest.approx(0.18) and shape_volts[-1] == pytest.approx(0.92)
    assert np.allclose(np.diff(shape_volts), 0.005)
    assert np.allclose(shape_freq, fitmodel.tuning(coefficients, 5, shape_volts))
    assert not np.allclose(shape_freq, fitmodel.tuning(coefficients, 6, shape_volts))


# SNAPSHOTS AWAY FROM 27 C

def test_deck_temperature_takes_the_last_card_with_includes_read_in_place(tmp_path):
    header = header_at(tmp_path, 125)
    assert bench.deck_temperature(f"t\n.include {header}\n.end\n", tmp_path) == 125.0
    assert bench.deck_temperature(f"t\n.include {header}\n.temp -40\n.end\n", tmp_path) == -40.0
    assert bench.deck_temperature(f"t\n.temp -40\n.include {header}\n.end\n", tmp_path) == 125.0
    assert bench.deck_temperature("t\nR1 a 0 1k\n.end\n", tmp_path) == 27.0
    # a card inside .control is not the circuit's
    assert bench.deck_temperature(f"t\n.include {header}\n.control\n.temp 27\n.endc\n.end\n", tmp_path) == 125.0


def test_deck_temperature_of_a_missing_include_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="not there"):
        bench.deck_temperature("t\n.include nothere.spice\n.end\n", tmp_path)


@pytest.mark.parametrize("temperature", [125, -40])
def test_snapshots_are_refused_away_from_27_c(tmp_path, temperature):
    header = header_at(tmp_path, temperature)
    deck = f"t\n.include {header}\nR1 a 0 1k\n.tran 1p 1n\n.control\nrun\n.endc\n.end\n"
    assert not bench.continuable(deck, tmp_path)
    with pytest.raises(bench.BenchError, match="runs at 27 C"):
        bench.start_run(tmp_path, "s", deck, 0.5e-9)
    (tmp_path / "s.snap").write_text("")
    with pytest.raises(bench.BenchError, match="runs at 27 C"):
        bench.continue_run(tmp_path, "c", deck, bench.Snapshot(tmp_path / "s.snap", 0.5e-9, 1e-9), 0.8e-9)
    assert bench.continuable(deck.replace(f".include {header}", ".temp 27"), tmp_path)


def test_the_transistor_start_point_runs_whole_runs_away_from_27_c(tmp_path, monkeypatch):
    whole = []

    def no_start(*args, **kwargs):
        raise AssertionError("a snapshot was made at 125 C")

    def whole_run(folder, name, text):
        whole.append((name, next(line for line in text.splitlines() if line.startswith(".tran"))))
        raise Captured

    monkeypatch.setattr(loop, "start_run", no_start)
    monkeypatch.setattr(loop, "continue_run", no_start)
    monkeypatch.setattr(loop, "run", whole_run)
    with pytest.raises(Captured):
        loop.start_point("step", cells_at(tmp_path), str(header_at(tmp_path, 125)), 1.14, 0.51, 3, 0.46, 20e-12,
                         2e-12, tmp_path, [], chain=True, cycles=10)
    assert [name for name, _ in whole] == ["step_probe"]


def test_the_model_tank_start_is_no_snapshot_away_from_27_c(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "start_run", lambda *args: pytest.fail("a snapshot was made at -40 C"))
    monkeypatch.setattr(model_bench, "cells_file", lambda netlist, folder, name, *rest: cells_at(Path(folder), name))
    env = {"header": str(header_at(tmp_path, -40)), "vdd": "1.26", "vref": "0.49", "netlist": "cells.spice"}
    assert model_bench.tank_start(env, tmp_path, 15, 0.44) is None


def test_whole_ripple_and_kick_runs_stop_at_their_own_ends(tmp_path, monkeypatch):
    decks = {}

    def whole(folder, name, deck):
        decks[name] = deck
        raise Captured

    monkeypatch.setattr(model_bench, "run", whole)
    monkeypatch.setattr(model_bench, "continue_run", lambda *args: pytest.fail("a whole run went on from a snapshot"))
    env = {"header": str(header_at(tmp_path, -40)), "vdd": "1.26", "vref": "0.49", "netlist": "cells.spice"}
    cells_at(tmp_path, "cells")
    for run in (model_bench.oscillator_ripple, model_bench.kick_run):
        with pytest.raises(Captured):
            run(env, tmp_path, tmp_path / "cells.spice", 15, 0.44, None)
    stops = {name: float(next(line for line in deck.splitlines() if line.startswith(".tran")).split()[2])
             for name, deck in decks.items()}
    assert model_bench.kick_stop() < model_bench.ripple_stop() - 4e-9
    assert stops["ripple_osc"] == pytest.approx(model_bench.ripple_stop(), rel=1e-3)
    assert stops["kicks"] == pytest.approx(model_bench.kick_stop(), rel=1e-3)
