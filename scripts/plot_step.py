#!/usr/bin/env python3
"""Plot the loop's answer to the 300 ps reference step, transistors against model, from the loop bench's step.csv."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plotting import label, plt, save  # noqa: E402

import numpy as np  # noqa: E402


def main():
    source = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/pll/spec/loop/tt/step.csv")
    target = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/plots/step_tt.png")
    try:
        table = np.loadtxt(source, delimiter=",", ndmin=2)
    except (OSError, ValueError) as error:
        print(f"can't read {source}: {error}; run the loop bench at tt first", file=sys.stderr)
        return 1
    if table.shape[1] != 3 or table.shape[0] < 4:
        print(f"{source} is not a step table of three columns", file=sys.stderr)
        return 1
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(table[:, 0] * 1e9, table[:, 1] * 1e3, "o-", markersize=2, label="transistors")
    axes.plot(table[:, 0] * 1e9, table[:, 2] * 1e3, "s-", markersize=2, label="model")
    axes.set_title("300 ps step, tt, transistors and model, extracted bank")
    label(axes, "time from the stepped reference edge (ns)", "vctrl, averaged over each reference cycle (mV)", "lower right")
    return save(figure, target, source)


if __name__ == "__main__":
    sys.exit(main())
