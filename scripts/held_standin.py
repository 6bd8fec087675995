"""comp_bias held at its operating point against the whole block, on one oscillator staircase.

Runs the same fresh start through bands 11 to 15 at 0.35 to 1.45 V with the whole comp_bias and with the held
stand-in (decks.COMP_BIAS_HELD), at -40 and 105 C and slope codes 0 and 15, and prints each point's frequency, their
difference and each kind's CPU time. A diagnostic outside CI; the figures in the design notes come from it at tt,
ss_hot and ff_cold."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllbench import decks, kit, measure  # noqa: E402
from pllbench.oscillator import Oscillator  # noqa: E402
from pllbench.spice import Setup  # noqa: E402

BANDS = (11, 12, 13, 14, 15)
CONTROLS = (0.9, 0.9, 0.35, 1.45, 0.9)
STAYS_NS = (56, 24, 32, 40, 32)
WINDOW_NS = 6.0
CASES = [(temperature, slope) for temperature in (-40, 105) for slope in (0, 15)]


def readings(setup, oscillator, temperature, slope, held):
    steps = [(control, decks.code_levels(band, 4, slope, 3)) for band, control in zip(BANDS, CONTROLS)]
    name = f"{'held' if held else 'whole'}_{temperature}_{slope}".replace("-", "m")
    includes = oscillator.held_includes() if held else setup.includes("vco")
    filter1 = oscillator.held_filter1(temperature, slope, 3) if held else None
    setup.run(name, decks.staircase_deck(includes, temperature, steps, oscillator.vdd, STAYS_NS, f"{name}.txt",
                                         held_filter1=filter1))
    time, differential = measure.read_wrdata(setup.folder / f"{name}.txt", 1)
    ends = np.cumsum(STAYS_NS)
    return [measure.frequency(time, differential, 0.0, (end - WINDOW_NS) * 1e-9, end * 1e-9) for end in ends]


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=sorted(kit.CORNERS))
    parser.add_argument("folder", type=Path)
    options = parser.parse_args(arguments)
    options.folder.mkdir(parents=True, exist_ok=True)
    (options.folder / "header.spice").write_text(kit.header(options.corner))
    (options.folder / "cells.spice").write_text(kit.cells())
    _, vdd, temperature, _ = kit.CORNERS[options.corner]
    setups = {kind: Setup(options.folder / "header.spice", options.folder / "cells.spice", options.folder / kind, options.corner)
              for kind in ("whole", "held")}
    oscillator = Oscillator(setups["held"], vdd, temperature)
    with ThreadPoolExecutor(len(CASES) * 2) as pool:
        runs = {(kind, case): pool.submit(readings, setups[kind], oscillator, *case, kind == "held")
                for kind in setups for case in CASES}
        found = {key: run.result() for key, run in runs.items()}
    print(f"# {options.corner}, comp_bias whole and held")
    print("temperature_c slope band control_v whole_mhz held_mhz difference_mhz")
    for case in CASES:
        for index, (band, control) in enumerate(zip(BANDS, CONTROLS)):
            whole, held = found["whole", case][index] / 1e6, found["held", case][index] / 1e6
            print(f"{case[0]} {case[1]} {band} {control:.2f} {whole:.3f} {held:.3f} {held - whole:+.4f}")
    for kind, setup in setups.items():
        print(f"cpu_seconds_{kind} = {setup.cpu_seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
