"""Cell netlists for runs outside the sign-off."""

import re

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


KIT_DEVICE = re.compile(r"^sky130_fd_pr__\w+$", re.I)


def instance_lines(text):
    """Each instance line of a netlist with its continuation lines joined and its inline comment dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [line.split("$")[0].strip() for line in joined if line[:1] in "Xx"]


def count(value):
    try:
        return float(value)
    except ValueError:
        return value.lower()


def multi_unit_without_mult(text):
    """Kit instances whose m differs from mult: ngspice's m copies one unit's mismatch draw to every unit, and the
    kit divides a device's mismatch by the root of its area times mult (MOSFETs, res_high_po, MIM capacitors), so
    both must carry the count."""
    wrong = []
    for line in instance_lines(text):
        words = line.split()
        if not any(KIT_DEVICE.match(word) for word in words):
            continue
        values = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
        if count(values.get("m", "1")) != count(values.get("mult", "1")):
            wrong.append(line)
    return wrong


def deck_texts():
    """The SPICE that the benches build, from each of pllbench's deck and fixture builders."""
    from pllbench import decks, fit, isf, noise, pump_charge, quadrature, trim
    includes = '.include "header.spice"\n.include "cells.spice"'
    levels = decks.code_levels(13, 4, 8, 3)
    slots = pump_charge.schedule()
    return {
        "decks.oscillator_fixture": "\n".join(decks.oscillator_fixture(feedback_divider=divider, buffers=buffers)
                                              for divider, buffers in ((True, True), (False, True), (False, False))),
        "decks.oscillator_deck": decks.oscillator_deck(includes, [("f.txt", 27, 0.9, levels, 1.8)], 60),
        "decks.staircase_deck": "\n".join(decks.staircase_deck(includes, 27, [(0.9, levels), (1.0, levels)], 1.8, [56, 16],
                                                               buffers=buffers) for buffers in (False, True)),
        "decks.loop_deck": decks.loop_deck(includes, levels, 0.9, 100, 1.8),
        "decks.held_loop_deck": decks.held_loop_deck(includes, levels, 0.9, 100, 4, 50, 1.8),
        "decks.bias_fixture": decks.bias_fixture(),
        "decks.spur_deck": decks.spur_deck(includes, 0.9, 1e15, 1.8),
        "decks.pump_fixture": decks.pump_fixture("0.9"),
        "decks.pump_deck": decks.pump_deck(includes, 0.9),
        "fit.pump_deck": fit.pump_deck(includes, 1.8),
        "fit.delay_deck": fit.delay_deck(includes, 1.8, 27, 13),
        "isf.edited_fixture": isf.edited_fixture(0.9) + "\n" + isf.edited_fixture(0.9, held=True),
        "isf.kick_deck": isf.kick_deck(includes, levels, 0.9, 27, "kick.txt", 2.5, 1e-9),
        "isf.noise_deck": isf.noise_deck(includes, levels, 0.9, 27, [(0.9, 0.9)], 4e9),
        "noise.pump_noise_deck": noise.pump_noise_deck(includes, 0.9, 27),
        "noise.filter_noise_deck": noise.filter_noise_deck(includes, 0.9, 1e-12, 27),
        "noise.bias_noise_deck": noise.bias_noise_deck(includes, levels, 0.9, {"vcomp": [("xbank.comp0", 1.0)]}, 27),
        "noise.block_noise_deck": noise.block_noise_deck(includes, 27),
        "noise.edge_deck": noise.edge_deck(includes, levels, 0.9, 27),
        "pump_charge.charge_deck": pump_charge.charge_deck(includes, 1.8, slots),
        "pump_charge.train_deck": pump_charge.train_deck(includes, 1.8, slots),
        "quadrature.quadrature_deck": quadrature.quadrature_deck(includes, levels, 27, 60),
        "trim.noise_deck": trim.noise_deck(includes, 1.8),
    }


# builders that return no SPICE of their own devices
NOT_DECKS = {"ripple.case_deck"}


def test_every_deck_builder_is_checked():
    import importlib
    import inspect
    built = set(deck_texts()) | NOT_DECKS
    found = set()
    for path in sorted((spice.ROOT / "pllbench").glob("*.py")):
        module = importlib.import_module(f"pllbench.{path.stem}")
        found |= {f"{path.stem}.{name}" for name, member in inspect.getmembers(module, inspect.isfunction)
                  if member.__module__ == module.__name__ and re.search(r"(_deck|_fixture)$", name)}
    print(f"{len(found)} deck builders in pllbench")
    assert found <= built, f"add {', '.join(sorted(found - built))} to deck_texts"


def test_every_multi_unit_cell_device_passes_mult():
    paths = sorted((spice.ROOT / "analog").glob("*.spice"))
    print(f"checking {len(paths)} cell netlists")
    for path in paths:
        assert multi_unit_without_mult(path.read_text()) == [], path.name


def test_every_multi_unit_block_bench_device_passes_mult():
    paths = sorted((spice.ROOT / "benches" / "blocks").glob("*.sp"))
    print(f"checking {len(paths)} block benches")
    for path in paths:
        assert multi_unit_without_mult(path.read_text()) == [], path.name


def test_every_multi_unit_deck_device_passes_mult():
    texts = deck_texts()
    print(f"checking {len(texts)} built decks")
    for name, text in texts.items():
        assert multi_unit_without_mult(text) == [], name


def test_mult_check_sees_a_missing_or_different_mult():
    assert multi_unit_without_mult("X1 d g s b sky130_fd_pr__nfet_01v8 w=4 l=1 m=40") != []
    assert multi_unit_without_mult("X1 d g s b sky130_fd_pr__nfet_01v8 w=4 l=1 m=40 mult=4") != []
    assert multi_unit_without_mult("X1 d g s b sky130_fd_pr__nfet_01v8 w=4 l=1 m=40 mult=40") == []
    assert multi_unit_without_mult("X1 d g s b sky130_fd_pr__nfet_01v8 w=4 l=1") == []


def test_mult_check_sees_resistors_capacitors_and_continued_lines():
    assert multi_unit_without_mult("xrsink vcomp vss vss sky130_fd_pr__res_high_po w=0.35 l=37.5 m=24 $ 24 units") != []
    assert multi_unit_without_mult("xrsink vcomp vss vss sky130_fd_pr__res_high_po w=0.35 l=37.5 m=24 mult=24") == []
    assert multi_unit_without_mult("xc a b sky130_fd_pr__cap_mim_m3_1 w=20 l=20 M=4") != []
    assert multi_unit_without_mult("X1 d g s b sky130_fd_pr__pfet_01v8\n+ w=4 l=1 m=2") != []
    assert multi_unit_without_mult("X1 d g s b sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 mult=2.0") == []
    assert multi_unit_without_mult("X1 d g s b sky130_fd_pr__pfet_01v8 w=4 l=1 $ m=2") == []
    assert multi_unit_without_mult("R1 a b 1k m=2") == []
