"""The analog top level's pins against the logic's ports."""

import re

import pytest

from pllbench import spice

ROOT = spice.ROOT

# logic port: the pll pins that it connects to, bit 0 first
FROM_ANALOG = {"ref_clk": ["ref"], "tap": ["tap"], "up": ["up"], "dn": ["dn"]}
TO_ANALOG = {"band": ["b0", "b1", "b2", "b3", "b4"], "tail": ["t0", "t1", "t2"], "slope": ["s0", "s1", "s2", "s3"],
             "capsel": ["cc0", "cc1"], "en": ["en"], "hold": ["hold"]}

PORT = re.compile(r"^[ \t]*(input|output)[ \t]+logic[ \t]*(?:\[(\d+):(\d+)\])?[ \t]*(\w+)[ \t]*,?[ \t]*$", re.M)


def logic_ports(text):
    """Direction and width of each port in the header of module pll_logic."""
    header = re.search(r"module\s+pll_logic\s*\((.*?)\);", text, re.S)
    if not header:
        raise ValueError("no module pll_logic header")
    ports = {name: (direction, int(high) - int(low) + 1 if high else 1)
             for direction, high, low, name in PORT.findall(header[1])}
    if not ports:
        raise ValueError("module pll_logic declares no ports")
    return ports


def pll_pins(text):
    """The pins of subcircuit pll, in order."""
    found = spice.definitions(text).get("pll")
    if not found:
        raise ValueError("no subcircuit pll")
    return found[-1][0].split()[2:]


@pytest.fixture(scope="module")
def ports():
    return logic_ports((ROOT / "rtl" / "pll_logic.sv").read_text())


@pytest.fixture(scope="module")
def pins():
    return pll_pins((ROOT / "analog" / "pll.spice").read_text())


@pytest.mark.parametrize("port, direction", [(port, "input") for port in sorted(FROM_ANALOG)] +
                         [(port, "output") for port in sorted(TO_ANALOG)])
def test_every_logic_port_to_or_from_the_analog_side_has_its_pins(port, direction, ports, pins):
    wanted = (FROM_ANALOG if direction == "input" else TO_ANALOG)[port]
    print(f"logic {direction} {port} against pll pins {wanted}")
    assert ports[port] == (direction, len(wanted))
    missing = [pin for pin in wanted if pin not in pins]
    assert not missing, f"pll has no pin {', '.join(missing)} for the logic's {port}"


def test_port_reader_gives_direction_and_width():
    text = "module pll_logic (\n    input  logic       tap,\n    output logic [4:0] band,\n    input logic [1:0] capsel\n);"
    assert logic_ports(text) == {"tap": ("input", 1), "band": ("output", 5), "capsel": ("input", 2)}


def test_port_reader_fails_on_a_file_without_the_module():
    with pytest.raises(ValueError):
        logic_ports("module other (input logic a);\nendmodule\n")
    with pytest.raises(ValueError):
        logic_ports("module pll_logic ();\nendmodule\n")


def test_pin_reader_reads_the_last_definition_and_fails_without_one():
    text = ".subckt pll a b\n.ends pll\n.subckt pll ref up dn vdd vss\n.ends pll\n"
    assert pll_pins(text) == ["ref", "up", "dn", "vdd", "vss"]
    with pytest.raises(ValueError):
        pll_pins(".subckt vco a b\n.ends vco\n")


def loads_on(deck, node):
    return [line for line in deck.splitlines() if line.lower().startswith("c") and line.split()[1:3] == [node, "0"]]


def test_loop_deck_connects_every_pin_and_loads_up_and_dn_as_the_logic_does(pins):
    from pllbench import decks
    deck = decks.held_loop_deck("* models", decks.code_levels(13, 4, 0, 3), 0.9, 100, 4, 50, 1.8)
    nodes = next(line for line in deck.splitlines() if line.startswith("xpll ")).split()[1:-1]
    print(f"xpll connects {len(nodes)} nodes to {len(pins)} pins")
    assert len(nodes) == len(pins)
    connected = dict(zip(pins, nodes))
    for pin in ("up", "dn"):
        assert loads_on(deck, connected[pin]) == [f"clogic{pin} {connected[pin]} 0 {decks.LOGIC_SAMPLE_FF}f"]


def test_detector_decks_carry_the_lock_buffer_and_its_load():
    from pllbench import decks, fit
    for deck in (decks.spur_deck("* models", 0.9, 1e9, 1.8), fit.delay_deck("* models", 1.8, 27, 13)):
        assert "xlock up upb dn dnb lock_up lock_dn vdd 0 lockbuf" in deck.splitlines()
        for node in ("lock_up", "lock_dn"):
            assert len(loads_on(deck, node)) == 1
