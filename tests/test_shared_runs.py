"""Runs shared between benches: the deck's key, taking a kept run, and what is never shared."""

import os

import pytest

from pllbench import shared_runs, spice

CELLS = """* cells
.subckt inner a b
r1 a b 1k
.ends inner
.subckt outer a b
xinner a b inner
.ends outer
.subckt unused a b
r1 a b 2k
.ends unused
"""


def deck(folder, data="out.txt"):
    return f"""* deck
.include "{folder / 'header.spice'}"
.include "{folder / 'cells.spice'}"
x1 n1 0 outer
v1 n1 0 dc 1
.control
op
wrdata {data} v(n1)
.endc
.end
"""


def bench_folder(path, cells=CELLS, header="* models\n"):
    path.mkdir(parents=True, exist_ok=True)
    (path / "header.spice").write_text(header)
    (path / "cells.spice").write_text(cells)
    return path


def key(folder, **changes):
    return shared_runs.deck_key(deck(folder, **changes), folder / "header.spice", "set num_threads=1\n")


def test_same_deck_in_two_folders_has_one_key(tmp_path):
    assert key(bench_folder(tmp_path / "a")) == key(bench_folder(tmp_path / "b"), data="other.txt")


def test_an_unreached_subcircuit_leaves_the_key(tmp_path):
    changed = CELLS.replace("r1 a b 2k", "r1 a b 3k")
    assert key(bench_folder(tmp_path / "a")) == key(bench_folder(tmp_path / "b", changed))


@pytest.mark.parametrize("cells, header", [(CELLS.replace("r1 a b 1k", "r1 a b 1.1k"), "* models\n"),
                                           (CELLS, "* models\n.param vdd=1.8\n")])
def test_a_reached_subcircuit_or_the_header_moves_the_key(tmp_path, cells, header):
    assert key(bench_folder(tmp_path / "a")) != key(bench_folder(tmp_path / "b", cells, header))


def test_the_startup_file_moves_the_key(tmp_path):
    folder = bench_folder(tmp_path / "a")
    header = folder / "header.spice"
    assert shared_runs.deck_key(deck(folder), header, "a") != shared_runs.deck_key(deck(folder), header, "b")


@pytest.mark.parametrize("card", ["pre_osdi model.osdi", ".model logic d_cosim simulation=\"ivlng\"", "write out.raw"])
def test_decks_with_other_files_are_never_shared(card):
    with pytest.raises(ValueError):
        shared_runs.check_shareable(f"* deck\n.control\n{card}\n.endc\n")


@pytest.fixture
def counted_ngspice(tmp_path, monkeypatch):
    """An ngspice that writes '1 2' to the deck's data file and counts its runs; exit code from $FAKE_EXIT."""
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(f"""#!/bin/sh
if [ "$1" = -v ]; then echo "ngspice-test"; exit 0; fi
echo run >> {tmp_path / 'count'}
file=$(sed -n 's/^wrdata \\([^ ]*\\).*/\\1/p' "$2")
echo "1 2" > "$file"
echo "value = 3"
exit ${{FAKE_EXIT:-0}}
""")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    shared_runs.ngspice_version.cache_clear()
    shared = spice.slot
    monkeypatch.setattr(spice, "slot", lambda urgent=False: shared(1, tmp_path / "slots", urgent=urgent, poll=0.01))
    yield lambda: len((tmp_path / "count").read_text().split()) if (tmp_path / "count").exists() else 0
    shared_runs.ngspice_version.cache_clear()


def setups(tmp_path):
    first, second = bench_folder(tmp_path / "a"), bench_folder(tmp_path / "b")
    return [spice.Setup(folder / "header.spice", folder / "cells.spice", folder / "run") for folder in (first, second)]


def test_a_second_bench_takes_the_kept_run(tmp_path, monkeypatch, counted_ngspice):
    monkeypatch.setenv(shared_runs.ENVIRONMENT, str(tmp_path / "shared"))
    first, second = setups(tmp_path)
    first.run("one", deck(tmp_path / "a"), shared=True)
    log = second.run("two", deck(tmp_path / "b", data="mine.txt"), shared=True)
    assert counted_ngspice() == 1
    assert spice.printed(log, "value") == [3.0]
    assert (second.folder / "mine.txt").read_text() == "1 2\n"
    assert (second.folder / "runs.txt").read_text() == "two taken 0.0\n"
    assert second.cpu_seconds == 0.0


def test_without_a_shared_folder_every_bench_runs(tmp_path, monkeypatch, counted_ngspice):
    monkeypatch.delenv(shared_runs.ENVIRONMENT, raising=False)
    first, second = setups(tmp_path)
    first.run("one", deck(tmp_path / "a"), shared=True)
    second.run("two", deck(tmp_path / "b"), shared=True)
    assert counted_ngspice() == 2


def test_unshared_runs_are_never_taken(tmp_path, monkeypatch, counted_ngspice):
    monkeypatch.setenv(shared_runs.ENVIRONMENT, str(tmp_path / "shared"))
    first, second = setups(tmp_path)
    first.run("one", deck(tmp_path / "a"), shared=True)
    second.run("two", deck(tmp_path / "b"))
    assert counted_ngspice() == 2


def test_a_failed_run_is_not_kept(tmp_path, monkeypatch, counted_ngspice):
    monkeypatch.setenv(shared_runs.ENVIRONMENT, str(tmp_path / "shared"))
    monkeypatch.setenv("FAKE_EXIT", "1")
    first, second = setups(tmp_path)
    for setup, folder in ((first, "a"), (second, "b")):
        with pytest.raises(spice.SimulationError, match="exit code 1"):
            setup.run("one", deck(tmp_path / folder), shared=True)
    assert counted_ngspice() == 2
