#!/usr/bin/env python3
"""Oscillator staircase at two reltol settings."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pllbench import decks, kit, oscillator, spice  # noqa: E402

BANDS = (11, 12, 13, 14, 15)
CONTROLS = (oscillator.CONTROL_LOW, oscillator.CONTROL_MID, oscillator.CONTROL_HIGH)
SETTINGS = ("1e-4", "1e-3")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Bands 11 to 15 at 0.35, 0.9 and 1.45 V in the oscillator's staircases "
                                                 "at tt from the schematics, at reltol 1e-4 and 1e-3.")
    parser.add_argument("folder", type=Path)
    options = parser.parse_args(arguments)
    folder = options.folder.resolve()
    netlists = kit.write_netlists(folder, "tt")
    points = [(band, control, 0, oscillator.CAPSEL, 27) for control in CONTROLS for band in BANDS]

    # read the same points at each setting
    found = {}
    for setting in SETTINGS:
        decks.OPTIONS = f".options method=trap reltol={setting} klu"
        setup = spice.Setup(*netlists, folder / f"reltol_{setting}")
        values = oscillator.Oscillator(setup, 1.8, 27).frequencies(points, "staircase")
        found[setting] = (values, setup.cpu_seconds)
        print(f"# reltol {setting}: {setup.cpu_seconds:.1f} CPU seconds", flush=True)

    # compare them
    (base, base_cpu), (loose, loose_cpu) = found[SETTINGS[0]], found[SETTINGS[1]]
    for (band, control, *_), before, after in zip(points, base, loose):
        print(f"band {band:2d} at {control:.2f} V: {before / 1e6:.3f} MHz, {after / 1e6:.3f} MHz, {(after - before) / 1e6:+.3f} MHz")
    print(f"largest_difference_mhz = {max(abs(after - before) for before, after in zip(base, loose)) / 1e6:.4f}")
    print(f"cpu_ratio = {loose_cpu / base_cpu:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
