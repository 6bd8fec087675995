"""The clock buffers' input stand-in against the buffers themselves, on one oscillator staircase.

Runs the same fresh start through bands 11 to 15 at 0.35 to 1.45 V twice, once with both cml2cmos buffers and once
with decks.BUFFER_INPUT_FF on cml_div2's outputs, and prints each point's frequency and their difference. A
diagnostic outside CI; the figures in decks.py's note and the design notes come from it at tt, ss_hot and ff_cold
with --step-ps 2.5 and 5."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllbench import decks, kit, measure  # noqa: E402
from pllbench.spice import Setup  # noqa: E402

BANDS = (11, 12, 13, 14, 15)
CONTROLS = (0.9, 0.9, 0.35, 1.45, 0.9)
STAYS_NS = (56, 24, 32, 40, 32)
WINDOW_NS = 6.0


def staircase_steps(slope=0):
    return [(control, decks.code_levels(band, 4, slope, 3)) for band, control in zip(BANDS, CONTROLS)]


def read_points(setup, name, deck):
    """Run one staircase deck that writes NAME.txt, and read each point over the last WINDOW_NS of its stay."""
    setup.run(name, deck)
    time, differential = measure.read_wrdata(setup.folder / f"{name}.txt", 1)
    ends = np.cumsum(STAYS_NS)
    return [measure.frequency(time, differential, 0.0, (end - WINDOW_NS) * 1e-9, end * 1e-9) for end in ends]


def study_setups(corner, folder, kinds):
    """The corner's supply and temperature, and one setup a kind in its own folder, on the schematic cells."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(kit.header(corner))
    (folder / "cells.spice").write_text(kit.cells())
    _, vdd, temperature, _ = kit.CORNERS[corner]
    return vdd, temperature, {kind: Setup(folder / "header.spice", folder / "cells.spice", folder / kind, corner) for kind in kinds}


def readings(setup, temperature, vdd, buffers, step_ps):
    deck = decks.staircase_deck(setup.includes("vco"), temperature, staircase_steps(), vdd, STAYS_NS, "staircase.txt",
                                buffers=buffers, step_ps=step_ps)
    return read_points(setup, "staircase", deck)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=sorted(kit.CORNERS))
    parser.add_argument("folder", type=Path)
    parser.add_argument("--step-ps", type=float, default=5.0)
    options = parser.parse_args(arguments)
    vdd, temperature, setups = study_setups(options.corner, options.folder, ("buffers", "standin"))
    with ThreadPoolExecutor(2) as pool:
        runs = {kind: pool.submit(readings, setup, temperature, vdd, kind == "buffers", options.step_ps)
                for kind, setup in setups.items()}
        found = {kind: run.result() for kind, run in runs.items()}
    print(f"# {options.corner}, {options.step_ps:g} ps step, stand-in {decks.BUFFER_INPUT_FF} fF a pin")
    print("band control_v buffers_mhz standin_mhz difference_mhz")
    for index, (band, control) in enumerate(zip(BANDS, CONTROLS)):
        real, stand = found["buffers"][index] / 1e6, found["standin"][index] / 1e6
        print(f"{band} {control:.2f} {real:.3f} {stand:.3f} {stand - real:+.3f}")
    for kind, setup in setups.items():
        print(f"cpu_seconds_{kind} = {setup.cpu_seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
