import os
import shutil
from pathlib import Path

import pytest

from jabfwd import cputable

CASE = Path(__file__).resolve().parent / "cases/cputable"


@pytest.fixture
def run(tmp_path):
    """The case's signoff folder, with each command.log written wall seconds after its start."""
    root = tmp_path / "jabfwd"
    shutil.copytree(CASE, root)
    walls = {"spec/loop/tt": 1900, "spec/loop/slow": 2000, "spec/pump/tt_sample_1": 50, "spec/pump/tt_sample_2": 70,
             "spec/osc/tt": 310, "faults/lf_half_resistor/run/spec/model/tt": 1000}
    for folder, wall in walls.items():
        os.utime(root / folder / "command.log.cmd", (1e9, 1e9))
        os.utime(root / folder / "command.log", (1e9 + wall, 1e9 + wall))
    return root


def test_known_table(run):
    rows = cputable.collect(run)
    loop = rows[("spec", "loop", "tt")]
    assert (loop["runs"], loop["cpu"], loop["critical"], loop["wall"]) == (1, 2100, 1700, 1900)
    assert loop["parts"] == {"tuning": 600, "step": 800, "settle": 400, "model": 300}
    pump = rows[("spec", "pump", "tt")]
    assert (pump["runs"], pump["cpu"], pump["critical"], pump["wall"]) == (2, 100, 60, 70)
    assert rows[("spec", "osc", "tt")]["critical"] == 300
    text, total, path = cputable.table(run)
    assert total == 2100 + 2200 + 100 + 300 + 1500
    assert path == 1700 + 900
    assert "critical path: 2600 s of CPU (loop at tt, then fault lf_half_resistor (model at tt))" in text
    assert "| spec | loop | slow | 1 | 2200 | 1650 | 2000 |" in text
    assert "| spec | loop | tt | 1 | 2100 | 1700 | 1900 |" in text
    assert "spec 2400 s, faults 1200 s" in text


def test_critical_path_in_both_orders(run):
    tt, slow = (run / f"spec/loop/{corner}/command.log" for corner in ("tt", "slow"))
    first, second = tt.read_text(), slow.read_text()
    tt.write_text(second)
    slow.write_text(first)
    _, total, path = cputable.table(run)
    assert path == 1700 + 900
    assert "(loop at slow" in cputable.table(run)[0]
    assert total == 2100 + 2200 + 100 + 300 + 1500


def test_without_faults_the_spec_check_alone(run):
    shutil.rmtree(run / "faults")
    text, total, path = cputable.table(run)
    assert (total, path) == (4700, 1700)


def test_missing_report_fails(run):
    (run / "report.json").unlink()
    with pytest.raises(cputable.TableError):
        cputable.table(run)
    assert cputable.main([str(run)]) == 1


def test_garbled_report_fails(run):
    (run / "report.json").write_text('{"verdict": "OPEN", "checks": {"spec": {"seconds": "soon"')
    with pytest.raises(cputable.TableError):
        cputable.table(run)
    (run / "report.json").write_text('{"verdict": "OPEN"}')
    with pytest.raises(cputable.TableError):
        cputable.table(run)


def test_a_bench_without_cpu_fails(run):
    log = run / "spec/osc/tt/command.log"
    log.write_text("f_min_ghz = 7.55\n")
    with pytest.raises(cputable.TableError, match="no cpu_s"):
        cputable.table(run)


def test_garbled_cpu_fails(run):
    log = run / "spec/pump/tt_sample_2/command.log"
    log.write_text("cpu_s = 6O.0\n")
    with pytest.raises(cputable.TableError, match="not a number"):
        cputable.table(run)
    log.write_text("cpu_s = nan\n")
    with pytest.raises(cputable.TableError):
        cputable.table(run)


def test_no_bench_run_fails(run):
    shutil.rmtree(run / "spec")
    (run / "spec").mkdir()
    with pytest.raises(cputable.TableError):
        cputable.table(run)


def test_main_prints_the_table(run, capsys):
    assert cputable.main([str(run)]) == 0
    assert "total CPU: 6200 s" in capsys.readouterr().out
