import pytest

from jabfwd import spicetext

NETLIST = """** sch_path: cells/a.sch
**.subckt a in out vss
XM1 out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
**.ends
.subckt b x y
R1 x y 1k
.ends b
.model m1 d
.end
"""


def test_commented_top_is_restored():
    cells = spicetext.subcircuits(NETLIST)
    assert sorted(cells) == ["a", "b"]
    assert cells["a"].startswith(".subckt a in out vss")
    assert cells["a"].rstrip().endswith(".ends")


def test_cards_outside_subcircuits_are_kept():
    rest = spicetext.outside_subcircuits(NETLIST)
    assert ".model m1 d" in rest
    assert "XM1" not in rest
    assert ".end\n" not in rest + "\n" or rest.strip().endswith(".model m1 d")


def test_twice_defined_raises():
    with pytest.raises(ValueError):
        spicetext.subcircuits(NETLIST + ".subckt b p q\n.ends\n")


def test_kit_cells_skip_defined_and_refuse_unknown():
    text = spicetext.kit_cells(["sg13g2_tiehi", "sg13g2_inv_2"], ["sg13g2_inv_2"])
    assert ".subckt sg13g2_tiehi" in text.lower()
    assert ".subckt sg13g2_inv_2" not in text.lower()
    with pytest.raises(KeyError):
        spicetext.kit_cells(["sg13g2_nokit_1"])
