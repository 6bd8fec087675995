"""Machine-wide slots for ngspice runs."""

import threading
import time

import pytest

from pllbench import spice


def holders_at_once(count, runs, folder, urgent=()):
    """The largest number of blocks inside slot() at one time, over `runs` threads."""
    inside, most, lock = [0], [0], threading.Lock()

    def hold(index):
        with spice.slot(count, folder, urgent=index in urgent, poll=0.01):
            with lock:
                inside[0] += 1
                most[0] = max(most[0], inside[0])
            time.sleep(0.05)
            with lock:
                inside[0] -= 1

    threads = [threading.Thread(target=hold, args=(index,)) for index in range(runs)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return most[0]


def test_never_more_than_count(tmp_path):
    assert holders_at_once(2, 6, tmp_path / "slots") == 2
    assert holders_at_once(3, 6, tmp_path / "slots") == 3


def test_urgent_runs_share_the_same_slots(tmp_path):
    assert holders_at_once(2, 6, tmp_path / "slots", urgent={0, 3}) == 2


def test_slot_is_freed_after_an_error(tmp_path):
    with pytest.raises(RuntimeError):
        with spice.slot(1, tmp_path, poll=0.01):
            raise RuntimeError("run failed")
    with spice.slot(1, tmp_path, poll=0.01):
        pass


def test_zero_slots_fail(tmp_path):
    with pytest.raises(ValueError):
        with spice.slot(0, tmp_path):
            pass


def test_subcircuit_names_and_schematic_leaves(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt capbank outp outn\nC1 outp outn 1f\n.ends capbank\n")
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    assert spice.subcircuit_names(netlist) == ["capbank"]
    setup = spice.Setup(header, netlist, tmp_path / "run")
    setup.schematic_leaves = ["coil"]
    lines = setup.includes("vco").splitlines()
    assert lines[1].endswith('cells.spice"') and lines[2].endswith('analog/coil.spice"') and lines[3].endswith('analog/vco.spice"')


def test_subcircuit_names_of_an_empty_netlist_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    assert spice.subcircuit_names(netlist) == []
    with pytest.raises(spice.SimulationError):
        spice.netlist_kind(netlist)
