import importlib.util
import re
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent.parent / "benches"
SPEC = importlib.util.spec_from_file_location("pfdcp", BENCHES / "pfdcp.py")
pfdcp = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pfdcp)


def rising_edges(pwl):
    """Mid-level rising crossings of a PWL's points."""
    values = np.array([float(value) for value in pwl.split()])
    t, v = values[0::2], values[1::2]
    middle = 0.5 * v.max()
    index = np.nonzero((v[:-1] < middle) & (v[1:] >= middle))[0]
    return t[index] + (middle - v[index]) / (v[index + 1] - v[index]) * (t[index + 1] - t[index])


def test_clock_rises_at_its_edges():
    edges = rising_edges(pfdcp.clock(1e-9, 1.0, 4e-9, 3))
    assert np.allclose(edges, 1e-9 + 4e-9 * np.arange(4), atol=1e-15)


def test_fb_leads_the_phase_after_ref():
    text = pfdcp.inputs(-20e-12, 1.0)
    ref, fb = (rising_edges(re.search(rf"(?m)^V{name}_in \S+ 0 pwl\((.*)\)$", text).group(1)) for name in ("ref", "fb"))
    assert np.allclose(fb - ref, -20e-12, atol=1e-15)


def test_both_inputs_have_the_same_path():
    lines = [line.split() for line in pfdcp.inputs(0.0, 1.0).splitlines() if line.strip()]

    def devices(names):
        found = sorted(line[-1] for line in lines if line[0] in names)
        assert len(found) == len(names)
        return found

    ref = devices({"Xref1", "Xref2", "Xclk_load", "Cw_refb", "Cw_refi"})
    assert ref == devices({"Xfb1", "Xfb2", "Xfb4_load", "Cw_fbb", "Cw_fb"})
    assert ref.count("sg13g2_inv_2") == 3
