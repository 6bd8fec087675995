#!/usr/bin/env python3
"""Plot the tuning curves of every band from the vco bench's tuning.csv (doc/plots/tuning_tt.png)."""

import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plotting import label, plt, save  # noqa: E402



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
    if len(curves) != 32 or any(not any(abs(control - 0.9) < 1e-6 for control, _ in points) for points in curves.values()):
        print(f"{source} does not hold every band at 0.9 V", file=sys.stderr)
        return 1
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 4), dpi=100)
    centres = [dict(curves[band])[0.9] for band in range(32)]
    left.plot(range(32), centres, "o-", markersize=3)
    left.axhspan(3.90, 4.10, color="grey", alpha=0.15, label="3.90 to 4.10 GHz")
    label(left, "band code", "frequency at 0.9 V (GHz)", "upper right")
    for band, points in sorted(curves.items()):
        if len(points) > 1:
            points.sort()
            right.plot(*zip(*points), "o-", color=plt.cm.viridis(band / 31), linewidth=1, markersize=3, label=f"band {band}")
    right.axhspan(3.90, 4.10, color="grey", alpha=0.15)
    label(right, "control voltage (V)", "frequency (GHz)", "lower right")
    figure.suptitle("Oscillator bands and varactor reach, tt, capbank extracted, vco bench")
    return save(figure, target, source)


if __name__ == "__main__":
    sys.exit(main())
