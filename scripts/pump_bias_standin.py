"""The pump's bias termination in the oscillator decks against the pump itself, on one oscillator staircase.

Runs the buffer study's staircase (bands 11 to 15 at 0.35 to 1.45 V) three times: with ibias_cp ended in the
oscillator fixture's diode, in a copy of the pump's own input diode, and in the whole pump with its output held at
vdd / 2 and both switches off. Prints each point's frequency and the differences from the whole pump. A diagnostic
outside CI; the figures in the design notes come from it."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllbench import decks  # noqa: E402
from buffer_standin import BANDS, CONTROLS, STAYS_NS, read_points, staircase_steps, study_setups  # noqa: E402

FIXTURE_LINE = f"xcpload ibias_cp ibias_cp 0 0 {decks.BIAS_DIODE}"
ENDINGS = {
    "diode": FIXTURE_LINE,
    "input": "xcpinput ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=15 l=6 m=3 mult=3 ad=4.35 as=4.35 pd=30.58 ps=30.58",
    "pump": "\n".join(["vcpup cpup 0 dc 0", "vcpupb cpupb 0 dc {vdd}", "vcpdn cpdn 0 dc 0", "vcpdnb cpdnb 0 dc {vdd}",
                       "vcphold cphold 0 dc 0", "vcpout cpout 0 dc {vdd/2}",
                       "xcp cpup cpupb cpdn cpdnb cphold cpout vref09 ibias_cp vdd 0 cp"]),
}


def readings(setup, temperature, vdd, ending):
    deck = decks.staircase_deck(setup.includes("vco"), temperature, staircase_steps(), vdd, STAYS_NS, "staircase.txt")
    if deck.count(FIXTURE_LINE) != 1:
        raise SystemExit("the oscillator fixture no longer ends ibias_cp in its diode line")
    return read_points(setup, "staircase", deck.replace(FIXTURE_LINE, ENDINGS[ending]))


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("folder", type=Path)
    options = parser.parse_args(arguments)
    vdd, temperature, setups = study_setups(options.corner, options.folder, tuple(ENDINGS))
    with ThreadPoolExecutor(len(ENDINGS)) as pool:
        runs = {kind: pool.submit(readings, setup, temperature, vdd, kind) for kind, setup in setups.items()}
        found = {kind: run.result() for kind, run in runs.items()}
    print(f"# {options.corner}: ibias_cp ended in the fixture's diode, the pump's input diode, or the whole pump")
    print("band control_v pump_mhz diode_minus_pump_mhz input_minus_pump_mhz")
    for index, (band, control) in enumerate(zip(BANDS, CONTROLS)):
        pump = found["pump"][index] / 1e6
        print(f"{band} {control:.2f} {pump:.3f} {found['diode'][index] / 1e6 - pump:+.4f} {found['input'][index] / 1e6 - pump:+.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
