#!/usr/bin/env python3
"""Plot the transistor loop's lock transient from the loop bench's loop.txt (doc/plots/lock_tt.png)."""

import sys
from pathlib import Path


sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from plotting import label, plt, save  # noqa: E402
from pllbench import decks, measure  # noqa: E402


def main():
    source = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/pll/spec/loop/tt/loop.txt")
    target = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/plots/lock_tt.png")
    try:
        time, reference, feedback, vctrl, *_ = measure.read_wrdata(source, decks.LOOP_COLUMNS)
    except measure.MeasureError as error:
        print(f"{error}; run the loop bench at tt first", file=sys.stderr)
        return 1
    level = 0.5 * (reference.max() + reference.min())
    reference_edges = measure.crossings(time, reference, level)
    offsets = measure.edge_offsets(reference_edges, measure.crossings(time, feedback, level))
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 5), dpi=100)
    top.plot(time * 1e9, vctrl, linewidth=0.6)
    top.set_ylabel("vctrl (V)")
    top.set_title("Transistor loop, 300 ps step, tt, extracted bank")
    top.grid(alpha=0.3)
    bottom.plot(reference_edges * 1e9, offsets * 1e12, "o-", markersize=2)
    bottom.axhspan(-160, 160, color="grey", alpha=0.15, label="lock window, 2 % of 8 ns")
    label(bottom, "time (ns)", "FB minus REF edge (ps)", "upper right")
    return save(figure, target, source)


if __name__ == "__main__":
    sys.exit(main())
