#!/usr/bin/env python3
"""Plot the model's 1 ms temperature ramps, the filter capacitor's voltage against temperature, from ramps.csv."""

import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plotting import label, plt, save  # noqa: E402



def main():
    source = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/pll/spec/model/tt/ramps.csv")
    target = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/plots/ramps_tt.png")
    if not source.is_file():
        print(f"no ramp table at {source}; run the model bench at tt first", file=sys.stderr)
        return 1
    curves = {}
    with open(source) as table:
        for row in csv.DictReader(table):
            curves.setdefault(row["ramp"], []).append((float(row["temperature_c"]), float(row["filter_capacitor_v"])))
    if not curves or any(len(points) < 2 for points in curves.values()):
        print(f"{source} holds no whole ramp", file=sys.stderr)
        return 1
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name, points in sorted(curves.items()):
        axes.plot(*zip(*points), "-" if name.startswith("ramp") else ":", linewidth=1.2, label=name)
    axes.axhspan(0.35, 1.45, color="grey", alpha=0.08, label="0.35 to 1.45 V")
    axes.set_title("1 ms ramps after a search at each end, tt, model, extracted bank")
    label(axes, "temperature (°C)", "filter capacitor voltage, every 10 µs (V)", "best")
    return save(figure, target, source)


if __name__ == "__main__":
    sys.exit(main())
