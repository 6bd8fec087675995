"""Merging of parallel transistors in an extracted netlist."""

import pytest

from pllbench import reduce

NETLIST = """* capbank, extracted by Magic
.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=4 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=5 pd=12 as=1 ps=4 w=4 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.15
X3 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=0.15 m=2
X4 a b sky130_fd_pr__cap_mim_m3_1 l=4.25 w=4.25
Cw0 a vss 1.5e-15
.ends cell
"""


def test_parallel_pair_drawn_both_ways_is_one_instance():
    text, before, after = reduce.reduce(NETLIST)
    merged = [line for line in text.splitlines() if line.startswith("X0 ")][0]
    # X1 is turned round: its source junction (1, 4) joins X0's drain side (1, 4), its drain (5, 12) the source side (3, 8)
    assert merged.endswith("m=2 mult=2") and "ad=1 " in merged and "as=4 " in merged and "pd=4 " in merged and "ps=10 " in merged
    assert before == 5 and after == 3
    assert not any(line.startswith("X1 ") for line in text.splitlines())


def test_other_size_or_nets_stay_apart_and_m_adds_up():
    text, _, _ = reduce.reduce(NETLIST)
    lines = text.splitlines()
    assert any(line.startswith("X2 ") and "w=2" in line and line.endswith("m=1 mult=1") for line in lines)
    assert any(line.startswith("X3 ") and line.endswith("m=2 mult=2") for line in lines)
    assert "X4 a b sky130_fd_pr__cap_mim_m3_1 l=4.25 w=4.25" in lines and "Cw0 a vss 1.5e-15" in lines


def test_garbled_transistor_fails():
    with pytest.raises(ValueError):
        reduce.reduce(".subckt cell a g\nX0 a g sky130_fd_pr__nfet_01v8 w=4 l=0.15\n.ends cell\n")
    with pytest.raises(ValueError):
        reduce.reduce(".subckt cell a g b\nX0 a g b b sky130_fd_pr__nfet_01v8 ad=1 w=4\n.ends cell\n")


def test_missing_netlist_fails(tmp_path):
    assert reduce.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    (tmp_path / "empty.spice").write_text("* nothing\n")
    assert reduce.main([str(tmp_path / "empty.spice"), str(tmp_path / "out.spice")]) == 1


def test_a_written_mult_is_replaced_by_the_count():
    text, _, _ = reduce.reduce(".subckt cell a g b\nX0 a g b b sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=3 mult=3\n"
                               "X1 b g a b sky130_fd_pr__nfet_01v8 w=4 l=0.15\n.ends cell\n")
    merged = [line for line in text.splitlines() if line.startswith("X0 ")][0]
    assert merged.endswith("m=4 mult=4") and merged.count("mult=") == 1
