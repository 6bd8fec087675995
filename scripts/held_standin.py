"""comp_bias held at its operating point against the whole block, on one oscillator staircase.

Runs the same fresh start through bands 11 to 15 at 0.35 to 1.45 V with the whole comp_bias and with the held
stand-in (decks.COMP_BIAS_HELD), at -40 and 105 C and slope codes 0 and 15, and prints each point's frequency, their
difference and each kind's CPU time. A diagnostic outside CI; the figures in the design notes come from it at tt,
ss_hot and ff_cold."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from buffer_standin import BANDS, CONTROLS, STAYS_NS, read_points, staircase_steps, study_setups  # noqa: E402
from pllbench import decks, kit  # noqa: E402
from pllbench.oscillator import Oscillator  # noqa: E402

CASES = [(temperature, slope) for temperature in (-40, 105) for slope in (0, 15)]


def readings(setup, oscillator, temperature, slope, held):
    name = f"{'held' if held else 'whole'}_{temperature}_{slope}".replace("-", "m")
    includes = oscillator.held_includes() if held else setup.includes("vco")
    filter1 = oscillator.held_filter1(temperature, slope, 3) if held else None
    return read_points(setup, name, decks.staircase_deck(includes, temperature, staircase_steps(slope), oscillator.vdd,
                                                         STAYS_NS, f"{name}.txt", held_filter1=filter1))


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=sorted(kit.CORNERS))
    parser.add_argument("folder", type=Path)
    options = parser.parse_args(arguments)
    vdd, temperature, setups = study_setups(options.corner, options.folder, ("whole", "held"))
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
