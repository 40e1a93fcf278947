import shutil
from pathlib import Path

import pytest

from jabfwd import datasheet

CASES = Path(__file__).parent / "cases" / "datasheet"


@pytest.fixture
def project(tmp_path):
    shutil.copytree(CASES / "signoff", tmp_path / "signoff")
    shutil.copytree(CASES / "spec", tmp_path / "build" / "demo" / "spec")
    return tmp_path


def test_rows_by_corner(project):
    lines = datasheet.row_lines("demo", project, project / "build")
    assert lines[0] == "| model: loop crossover | at least 4 MHz | 5.21 | 4.27 | 6.02 |  | model | met |"
    assert lines[1].startswith("| net-charge gain near lock over its large-signal gain | at most 1.25 | 1.139 | 1.103 | 1.181 |")
    assert "1.3 at slow temp=-40 vdd=1.14" in lines[1]
    assert "pfdcp, extracted, schematic | missed |" in lines[1]


def test_garbled_value_fails(project):
    path = project / "build" / "demo" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("5.21", "n/a"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.row_lines("demo", project, project / "build")


def test_missing_inputs_fail(project):
    (project / "build" / "demo" / "spec" / "table.md").unlink()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.row_lines("demo", project, project / "build")
    shutil.rmtree(project / "build")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.row_lines("demo", project, project / "build")


def test_row_missing_from_table_fails(project):
    path = project / "build" / "demo" / "spec" / "table.md"
    path.write_text("\n".join(path.read_text().splitlines()[:3]) + "\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.row_lines("demo", project, project / "build")


def test_pending_sections(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# Rows\njabfwd:spec:a  1.2 against 1\n\n# Parts\nflow   not built\n")
    assert datasheet.pending_rows(path) == {"Rows": [("jabfwd:spec:a", "1.2 against 1")], "Parts": [("flow", "not built")]}
    path.write_text("# Rows\njabfwd:spec:a\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.pending_rows(path)


def test_samples_give_the_worst_in_either_order(project):
    lines = datasheet.row_lines("demo", project, project / "build")
    assert lines[2].startswith("| pump: worst mismatch of the samples | at most 5 % | 3.4 (worst of 2 samples) | "
                               "5.2 (worst of 2 samples) |  |")


def test_worst_against_each_bound():
    assert datasheet.worst([1.0, 3.0], None, 5) == 3.0
    assert datasheet.worst([3.0, 1.0], None, 5) == 3.0
    assert datasheet.worst([3.0, 1.0], 2, None) == 1.0
    assert datasheet.worst([32, 31, 33.5], 32, 32) == 33.5
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst([1.0], None, None)
