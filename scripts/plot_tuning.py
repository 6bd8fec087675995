#!/usr/bin/env python3
"""Plot the tuning curves of every band from the vco bench's tuning.csv (doc/plots/tuning_tt.png)."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    source = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/pll/spec/vco/tt/tuning.csv")
    target = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/plots/tuning_tt.png")
    if not source.is_file():
        print(f"no tuning table at {source}; run the vco bench at tt first", file=sys.stderr)
        return 1
    curves = {}
    with open(source) as table:
        for row in csv.DictReader(table):
            curves.setdefault(int(row["band"]), []).append((float(row["control_v"]), float(row["frequency_hz"]) / 1e9))
    if len(curves) != 32:
        print(f"{source} holds {len(curves)} bands, not 32", file=sys.stderr)
        return 1
    figure, axes = plt.subplots(figsize=(6, 4.5), dpi=100)
    for band, points in sorted(curves.items()):
        points.sort()
        axes.plot(*zip(*points), color=plt.cm.viridis(band / 31), linewidth=1)
    axes.axhspan(3.90, 4.10, color="grey", alpha=0.15, label="3.90 to 4.10 GHz")
    axes.set_xlabel("control voltage (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Oscillator bands 0 (top) to 31, tt, schematic, vco bench")
    axes.legend(loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target} from {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
