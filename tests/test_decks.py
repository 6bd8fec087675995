"""The netlist kind that the bench logs print."""

import numpy as np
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


def test_save_card_keeps_each_vector_that_the_outputs_read_once_in_order():
    from pllbench import decks
    assert decks.save_card("v(vp)-v(vn)") == ".save v(vp) v(vn)"
    assert decks.save_card("v(ref) i(vsupply) v(xpll.xlpf.z)", "v(ref) v(fb)") == ".save v(ref) i(vsupply) v(xpll.xlpf.z) v(fb)"


def test_save_card_fails_on_outputs_that_read_no_vector():
    from pllbench import decks
    with pytest.raises(ValueError):
        decks.save_card("onoise_spectrum")


def test_every_transient_deck_saves_what_it_writes():
    """A deck with a .save card writes only saved vectors; the oscillator and loop decks each carry one."""
    from pllbench import decks
    levels = decks.code_levels(13, 4, 0, 3)
    oscillator = decks.oscillator_deck("* models", [("f.txt", 27, 0.9, levels, 1.8)], 60)
    assert ".save v(vp) v(vn)" in oscillator and "wrdata f.txt v(vp)-v(vn)" in oscillator
    loop = decks.held_loop_deck("* models", levels, 0.9, 100, 4, 50, 1.8)
    saved = next(line for line in loop.splitlines() if line.startswith(".save")).split()[1:]
    written = next(line for line in loop.splitlines() if line.startswith("wrdata")).split()[2:]
    assert set(written) <= set(saved) and "v(fb)" in saved


ROOT = spice.ROOT


class RecordingSetup:
    """A bench setup that keeps each deck's text and writes a 4 GHz tank in place of a run."""

    def __init__(self, folder):
        self.folder = folder
        self.decks = []

    def includes(self, *upper):
        return "\n".join(f'.include "{name}.spice"' for name in ("header", "cells", *upper))

    def run(self, name, text):
        self.decks.append(text)
        time = np.arange(0, 200e-9, 12.5e-12)
        np.savetxt(self.folder / f"{name}.txt", np.column_stack([time, np.sin(2 * np.pi * 4e9 * time)]))


def test_every_oscillator_run_simulates_the_whole_vco(tmp_path):
    from pllbench import oscillator
    setup = RecordingSetup(tmp_path)
    reader = oscillator.Oscillator(setup, 1.8, 27)
    reader.frequencies([(13, 0.9, 0, 3, 27), (14, 0.9, 0, 3, 27), (13, 0.9, 15, 3, -40)], "points")
    assert len(setup.decks) == 2
    for text in setup.decks:
        assert '.include "vco.spice"' in text
        assert "comp_bias" not in text and ".subckt" not in text
