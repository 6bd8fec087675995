#!/usr/bin/env python3
"""Reference run for the machine's speed."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pllbench import decks, kit, measure  # noqa: E402
from pllbench.oscillator import CAPSEL, CONTROL_MID, PLAN_BAND, TAIL_CODE  # noqa: E402
from pllbench.spice import Setup  # noqa: E402

STOP_NS = 56.0
WINDOW_NS = 6.0


def main(arguments=None):
    parser = argparse.ArgumentParser(description="One 56 ns oscillator deck at tt from the schematics, run alone; "
                                                 "its CPU seconds name the machine of a sign-off's minutes.")
    parser.add_argument("folder", type=Path)
    options = parser.parse_args(arguments)
    folder = options.folder.resolve()
    setup = Setup(*kit.write_netlists(folder, "tt"), folder)

    # one fresh start on the plan's band at 0.9 V
    print(f"# reference run: band {PLAN_BAND} at {CONTROL_MID} V, tt, 27 C, {STOP_NS:g} ns", flush=True)
    levels = decks.code_levels(PLAN_BAND, TAIL_CODE, 0, CAPSEL)
    setup.run("reference", decks.oscillator_deck(setup.includes("vco"), [("reference.txt", 27, CONTROL_MID, levels, 1.8)], STOP_NS))
    time, differential = measure.read_wrdata(folder / "reference.txt", 1)
    frequency = measure.frequency(time, differential, 0.0, (STOP_NS - WINDOW_NS) * 1e-9, STOP_NS * 1e-9)
    (folder / "reference.txt").unlink()
    print(f"reference_frequency_ghz = {frequency / 1e9:.6f}")
    print(f"reference_cpu_s = {setup.cpu_seconds:.2f}")
    (folder / "reference.out").write_text(f"reference_cpu_s = {setup.cpu_seconds:.2f}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
