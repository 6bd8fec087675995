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


def held_text(comp_bias=None):
    from pllbench import decks
    return decks.held_vco((ROOT / "analog" / "vco.spice").read_text(),
                          comp_bias if comp_bias is not None else (ROOT / "analog" / "comp_bias.spice").read_text())


def test_held_vco_instantiates_the_stand_in_with_the_block_sizes():
    text = held_text()
    assert "comp_bias_held\n.ends vco" in text and ".subckt comp_bias_held" in text
    assert " comp_bias\n" not in text


@pytest.mark.parametrize("old, new", [("w=10 l=0.5 m=24", "w=10 l=0.5 m=20"), ("w=4 l=2 m=72", "w=4 l=2 m=70")])
def test_held_vco_fails_on_a_resized_follower_or_sink(old, new):
    comp_bias = (ROOT / "analog" / "comp_bias.spice").read_text()
    assert old in comp_bias
    with pytest.raises(ValueError, match="stand-in"):
        held_text(comp_bias.replace(old, new))


def test_held_vco_fails_without_comp_bias():
    with pytest.raises(ValueError, match="no single comp_bias"):
        held_text("* no cells\n")


def test_held_staircase_sets_filter1_and_a_whole_one_does_not():
    from pllbench import decks
    steps = [(0.9, decks.code_levels(13, 4, 0, 3))]
    held = decks.staircase_deck("* includes", 27, steps, 1.8, [56], held_filter1=1.3953712345)
    whole = decks.staircase_deck("* includes", 27, steps, 1.8, [56])
    assert ".param comp_filter1_v=1.39537123\n" in held
    assert "comp_filter1_v" not in whole


def test_held_operating_point_prints_filter1():
    from pllbench import decks
    deck = decks.held_operating_point_deck("* includes", -40, decks.code_levels(13, 4, 15, 3), 0.9, 1.8)
    assert "option temp=-40\nop\nlet comp_filter1_v = v(xvco.xcompbias.filter1)\nprint comp_filter1_v" in deck
