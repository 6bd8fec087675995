"""ngspice runs: machine-wide slots, logs and failures."""

import os
import threading
import time
from pathlib import Path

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


CASES = Path(__file__).resolve().parent / "cases" / "ngspice"


@pytest.fixture
def setup(tmp_path, monkeypatch):
    """A setup in its own folder, holding private slots so that the tests never wait on the benches' runs."""
    shared = spice.slot
    monkeypatch.setattr(spice, "slot", lambda urgent=False: shared(1, tmp_path / "slots", urgent=urgent, poll=0.01))
    (tmp_path / "header.spice").write_text("* models\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    return spice.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run")


def fake_ngspice(tmp_path, monkeypatch, script):
    """Put a shell script named ngspice first on the path."""
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def test_a_note_never_splits_a_printed_value(setup, tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "printf 'vmax = 1.2'\nprintf 'Note: a note\\n' >&2\nprintf '34\\n'\n")
    log = setup.run("split", "* deck\n.end\n")
    assert spice.printed(log, "vmax") == [1.234]
    assert (setup.folder / "split.log").read_text() == "vmax = 1.234\n"
    assert (setup.folder / "split.err").read_text() == "Note: a note\n"


def test_log_keeps_both_streams_but_printed_reads_the_output(setup, tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "printf 'vmax = 1\\nvmax = 2\\n'\nprintf 'vmax = 9\\nco-simulator note' >&2\n")
    log = setup.run("streams", "* deck\n.end\n")
    assert spice.printed(log, "vmax") == [1.0, 2.0]
    assert log.endswith("co-simulator note") and log.index("vmax = 2") < log.index("vmax = 9")
    assert spice.printed("vmax = 1\nvmax = 2\n", "vmax") == [1.0, 2.0]


@pytest.mark.parametrize("stream, name", [("", "log"), (" >&2", "err")])
def test_an_error_on_either_stream_fails(setup, tmp_path, monkeypatch, stream, name):
    fake_ngspice(tmp_path, monkeypatch, f"printf 'vmax = 1\\n'\nprintf 'Error: no such vector\\n'{stream}\n")
    with pytest.raises(spice.SimulationError, match=rf"Error.*errors\.{name}$"):
        setup.run("errors", "* deck\n.end\n")


def test_a_nonzero_exit_fails(setup, tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "printf 'vmax = 1\\n'\nexit 1\n")
    with pytest.raises(spice.SimulationError, match="exit code 1"):
        setup.run("exit", "* deck\n.end\n")


def test_a_missing_ngspice_fails(setup, monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(OSError):
        setup.run("missing", "* deck\n.end\n")


def test_a_missing_value_fails():
    with pytest.raises(spice.SimulationError):
        spice.printed("vmax = 1\n", "vmin")
    with pytest.raises(spice.SimulationError):
        spice.printed("vmax = one\n", "vmax")


def test_failure_pattern_on_ngspice_messages():
    assert spice.FAILURE.search('doAnalyses: TRAN:  Timestep too small; time = 5.5e-10: trouble with node "b"')
    assert spice.FAILURE.search("run simulation(s) aborted")
    assert spice.FAILURE.search("Error: Transient op failed, timestep too small")
    assert not spice.FAILURE.search("doAnalyses: Too many iterations without convergence")
    assert not spice.FAILURE.search("Note: Source stepping completed")


def test_operating_point_that_recovers_is_not_a_failure(setup):
    # ngspice prints the stale iteration-limit message of the recovered operating point at the pause
    log = setup.run("recovered", (CASES / "recovered.sp").read_text())
    assert "Too many iterations without convergence" in log.errors
    assert spice.printed(log, "settled") == [pytest.approx(0.999999, abs=2e-7)]


def test_transient_that_aborts_fails(setup):
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        setup.run("aborted", (CASES / "aborted.sp").read_text())
