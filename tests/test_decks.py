"""Deck pieces and the netlist kind that the bench logs print."""

import re

import pytest

from pllbench import decks, spice


def test_reference_edges_cross_mid_level_at_the_given_times():
    text = decks.reference_pwl([4.0, 12.0], 8.0, 1.8)
    numbers = [float(value) for value in re.findall(r"([-0-9.]+)n", text)]
    levels = [float(value) for value in re.findall(r"n ([-0-9.]+)", text)]
    rising = [(numbers[index] + numbers[index + 1]) / 2 for index in range(1, len(numbers) - 1, 4)]
    assert rising == pytest.approx([4.0, 12.0])
    assert levels[1:5] == [0.0, 1.8, 1.8, 0.0]
    assert numbers[3] - numbers[2] == pytest.approx(3.95)


def test_reference_edge_at_the_start_is_refused():
    with pytest.raises(ValueError):
        decks.reference_pwl([0.0], 8.0, 1.8)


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
