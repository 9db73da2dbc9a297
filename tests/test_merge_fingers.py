import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

from merge_fingers import NetlistError, fold, main  # noqa: E402

NETLIST = """* vco, extracted by Magic
.subckt vco a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=20 w=20 l=2
X1 a b sky130_fd_pr__cap_mim_m3_1 l=3.99 w=2.28
X2 b g a vss sky130_fd_pr__nfet_01v8 ad=4 pd=40 as=8 ps=80 w=20 l=2
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1
+ as=1 ps=1 w=10 l=2
Cw0 a vss 1e-15
.ends vco
"""


def test_reversed_fingers_fold_with_their_areas_on_each_net():
    text, before, after = fold(NETLIST)
    assert (before, after) == (3, 2)
    lines = [line for line in text.splitlines() if line.startswith("XF")]
    assert lines[0] == ("XF0 a g b vss sky130_fd_pr__nfet_01v8 ad=4.5 pd=45 as=3 ps=30 w=20 l=2 m=2")
    assert lines[1].endswith("w=10 l=2 m=1")
    assert "X1 a b sky130_fd_pr__cap_mim_m3_1 l=3.99 w=2.28" in text
    assert "Cw0 a vss 1e-15" in text and text.rstrip().endswith(".ends vco")


def test_a_supply_becomes_the_source():
    text, _, _ = fold(NETLIST.replace(" b vss sky130", " vss vss sky130").replace("X2 b g a", "X2 vss g a"))
    assert "XF0 a g vss vss sky130_fd_pr__nfet_01v8 ad=4.5 pd=45 as=3 ps=30 w=20 l=2 m=2" in text
    flipped, _, _ = fold(NETLIST.replace("X0 a g b", "X0 vss g a").replace("X2 b g a", "X2 a g vss")
                         .replace("X3 a g b", "X3 vss g a"))
    assert "XF0 a g vss vss" in flipped


def test_other_gate_or_length_stays_apart():
    text, _, after = fold(NETLIST.replace("X2 b g a", "X2 b a a").replace("w=10 l=2", "w=20 l=1"))
    assert after == 3


def test_garbled_or_empty_netlist_fails(tmp_path):
    with pytest.raises(NetlistError):
        fold(NETLIST.replace("l=2\nX1", "\nX1"))
    with pytest.raises(NetlistError):
        fold(NETLIST.replace("ad=1 pd=10", "ad=one pd=10"))
    with pytest.raises(NetlistError):
        fold(".subckt vco a\nCw0 a 0 1f\n.ends\n")
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
