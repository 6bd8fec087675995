"""The netlist kind that the bench logs print."""

import pytest

from pllbench import spice


def test_netlist_kind_names_a_cell_that_is_not_its_schematic(tmp_path):
    lpf = (spice.ROOT / "analog" / "lpf.spice").read_text()
    same = tmp_path / "same.spice"
    same.write_text("* The cells of bench x\n* lpf\n" + lpf)
    assert spice.netlist_kind(same) == "schematic"
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(lpf.replace("w=100 l=100", "w=100 l=99"))
    assert "lpf" in spice.netlist_kind(extracted)
    assert spice.netlist_kind(extracted) != "schematic"


def test_netlist_kind_fails_on_a_netlist_without_cells(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing here\n")
    with pytest.raises(spice.SimulationError):
        spice.netlist_kind(empty)
