"""Cell netlists for runs outside the sign-off."""

import pytest

from pllbench import kit, spice


def test_extracted_cell_replaces_its_schematic(tmp_path):
    lpf = (spice.ROOT / "analog" / "lpf.spice").read_text()
    extracted = tmp_path / "lpf_extracted.spice"
    extracted.write_text(lpf.replace("w=100 l=100", "w=100 l=99"))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(kit.cells([extracted]))
    text = netlist.read_text()
    assert text.lower().count(".subckt lpf ") == 1
    assert text.index("l=99") < text.index(".subckt pfd")
    assert spice.netlist_kind(netlist) == "extracted or other netlist of lpf"
    assert set(spice.subcircuit_names(netlist)) == set(kit.LEAVES)


def test_plain_cells_are_the_schematics(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(kit.cells())
    assert spice.netlist_kind(netlist) == "schematic"


def test_extracted_file_must_hold_one_leaf(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    stranger = tmp_path / "stranger.spice"
    stranger.write_text(".subckt stranger a b\nr1 a b 1k\n.ends stranger\n")
    for path in (empty, stranger, tmp_path / "missing.spice"):
        with pytest.raises(SystemExit):
            kit.cells([path])
