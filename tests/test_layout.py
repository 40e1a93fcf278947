import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests/faults/pfd_output_short.patch"


def test_the_layout_fault_says_it_is_deliberate():
    assert PATCH.read_text().splitlines()[0].startswith("Deliberate test bug")


def test_the_layout_fault_applies_to_the_script(tmp_path):
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout/pfd.tcl", tmp_path / "layout/pfd.tcl")
    result = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    before = (ROOT / "layout/pfd.tcl").read_text().splitlines()
    after = (tmp_path / "layout/pfd.tcl").read_text().splitlines()
    changed = [(a, b) for a, b in zip(before, after) if a != b]
    assert changed == [("set columns {up 0 upb 1 dnb 2 dn 3}   ;# up and dn apart",
                       "set columns {up 0 upb 1 dnb 1 dn 3}   ;# up and dn apart")]
