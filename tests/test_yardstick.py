"""Machine yardstick."""

import importlib.util
import math
import subprocess
from pathlib import Path

import pytest

from pllbench.spice import definitions

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("yardstick", ROOT / "scripts/yardstick.py")
yardstick = importlib.util.module_from_spec(spec)
spec.loader.exec_module(yardstick)


def frozen_text(path):
    return subprocess.run(["git", "-C", str(ROOT), "show", f"{yardstick.FROZEN_COMMIT}:{path}"], check=True,
                          capture_output=True, text=True).stdout


def test_the_committed_deck_is_the_frozen_commits_own():
    print("regenerating the yardstick deck from its frozen commit")
    assert yardstick.DECK.read_text() == yardstick.generate()


def test_the_deck_holds_the_frozen_cells_whatever_the_tree_holds():
    deck = definitions(yardstick.DECK.read_text())
    # the frozen commit's cells, so that a cell added since then is not looked for there
    listed = subprocess.run(["git", "-C", str(ROOT), "ls-tree", "--name-only", yardstick.FROZEN_COMMIT, "analog/"],
                            check=True, capture_output=True, text=True).stdout.split()
    cells = sorted(Path(path).stem for path in listed if path.endswith(".spice") and Path(path).stem != "pll")
    assert len(cells) >= 13
    for cell in cells:
        frozen = definitions(frozen_text(f"analog/{cell}.spice"))[cell]
        assert deck[cell] == frozen, f"{cell} in the yardstick is not the frozen commit's"


def test_the_deck_reads_no_project_file():
    includes = [line for line in yardstick.DECK.read_text().splitlines() if line.lower().startswith(".include")]
    assert includes == ['.include "header.spice"']


def test_median_and_spread_in_either_order():
    assert yardstick.summary([21.1, 26.9, 23.4]) == (23.4, 21.1, 26.9)
    assert yardstick.summary([26.9, 23.4, 21.1]) == (23.4, 21.1, 26.9)
    assert yardstick.summary([20.0, 30.0, 22.0, 24.0]) == (23.0, 20.0, 30.0)


@pytest.mark.parametrize("seconds", [[], [21.0, 0.0], [-1.0, 22.0]])
def test_a_missing_copy_fails(seconds):
    with pytest.raises(ValueError):
        yardstick.summary(seconds)


def test_a_failed_or_short_copy_fails(tmp_path):
    (tmp_path / "yardstick.log").write_text("Error: unknown subckt: xvco\n")
    with pytest.raises(RuntimeError):
        yardstick.check_copy(tmp_path, 0)
    (tmp_path / "yardstick.log").write_text("ngspice done\n")
    with pytest.raises(RuntimeError):
        yardstick.check_copy(tmp_path, 1)
    with pytest.raises(yardstick.measure.MeasureError):
        yardstick.check_copy(tmp_path, 0)


@pytest.mark.parametrize("scale, passes", [(1.0, True), (2.0, False), (0.5, False)])
def test_a_copy_counts_only_at_the_frozen_frequency(tmp_path, scale, passes):
    (tmp_path / "yardstick.log").write_text("ngspice done\n")
    time = [index * 5e-12 for index in range(11201)]
    tank = [math.sin(2 * math.pi * scale * yardstick.EXPECTED_GHZ * 1e9 * value) for value in time]
    (tmp_path / "yardstick.txt").write_text("".join(f"{a:.6e} {b:.6e}\n" for a, b in zip(time, tank)))
    if passes:
        yardstick.check_copy(tmp_path, 0)
    else:
        with pytest.raises(RuntimeError, match="GHz"):
            yardstick.check_copy(tmp_path, 0)
