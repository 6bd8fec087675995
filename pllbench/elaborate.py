"""Elaborate the whole PLL netlist once at typical, so that a broken block fails the build."""

import sys
from pathlib import Path

from . import decks, kit
from .spice import Setup, SimulationError


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/elaborate")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(kit.header("tt"))
    (folder / "cells.spice").write_text(kit.cells())
    setup = Setup(folder / "header.spice", folder / "cells.spice", folder)
    levels = decks.code_levels(16, 4, 0, 3)
    text = decks.loop_deck(setup.includes("vco", "pll"), levels, 0.9, 0.08, 1.8)
    text = text.replace("wrdata loop.txt", "wrdata elaborate.txt")
    try:
        setup.run("elaborate", text)
    except SimulationError as error:
        print(f"elaboration failed: {error}", file=sys.stderr)
        return 1
    print(f"elaborated {len(kit.LEAVES)} leaf cells and the upper levels vco and pll")
    return 0


if __name__ == "__main__":
    sys.exit(main())
