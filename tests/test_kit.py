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


def multi_finger_without_mult(text):
    """Transistor lines whose m differs from mult: ngspice's m copies one finger's mismatch draw to every finger, and
    the kit divides a device's mismatch by the root of its gate area times mult, so both must carry the count."""
    wrong = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx" or not any(word.startswith("sky130_fd_pr__") and "fet" in word for word in words):
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        if values.get("m", "1") != values.get("mult", "1"):
            wrong.append(line.strip())
    return wrong


def test_every_multi_finger_device_passes_mult():
    for name in kit.LEAVES:
        assert multi_finger_without_mult((spice.ROOT / "analog" / f"{name}.spice").read_text()) == [], name


def test_mult_check_sees_a_missing_or_different_mult():
    assert multi_finger_without_mult("X1 d g s b sky130_fd_pr__nfet_01v8 w=4 l=1 m=40") != []
    assert multi_finger_without_mult("X1 d g s b sky130_fd_pr__nfet_01v8 w=4 l=1 m=40 mult=4") != []
    assert multi_finger_without_mult("X1 d g s b sky130_fd_pr__nfet_01v8 w=4 l=1 m=40 mult=40") == []
    assert multi_finger_without_mult("X1 d g s b sky130_fd_pr__nfet_01v8 w=4 l=1") == []
