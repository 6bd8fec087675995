#!/usr/bin/env python3
"""Plot the phase-noise estimate at the 2.0 GHz output by source, from the noise bench's phase_noise.csv."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plotting import label, plt, save  # noqa: E402

import numpy as np  # noqa: E402


def read_table(source):
    """Column names and values of a phase_noise.csv; its comment lines are skipped."""
    lines = [line for line in Path(source).read_text().split("\n") if line.strip() and not line.startswith("#")]
    if len(lines) < 3:
        raise ValueError("fewer than two rows")
    names = lines[0].split(",")
    values = np.array([[float(value) for value in line.split(",")] for line in lines[1:]])
    if names[0] != "offset_hz" or names[-1] != "total" or values.shape[1] != len(names):
        raise ValueError("the columns are not offset_hz, the sources and total")
    if not np.all(np.isfinite(values)) or np.any(values[:, 0] <= 0):
        raise ValueError("a value is not a number or an offset is not positive")
    return names, values


def main():
    source = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/pll/spec/noise/tt/phase_noise.csv")
    target = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/plots/phase_noise_tt.png")
    try:
        names, values = read_table(source)
    except (OSError, ValueError) as error:
        print(f"can't read {source}: {error}; run the noise bench at tt first", file=sys.stderr)
        return 1
    figure, axes = plt.subplots(figsize=(8.5, 4.5), dpi=100)
    for index, name in enumerate(names[1:-1], start=1):
        axes.semilogx(values[:, 0], values[:, index], linewidth=1, label=name.replace("_", " "))
    axes.semilogx(values[:, 0], values[:, -1], "k", linewidth=2, label="total")
    axes.axvspan(10e3, 40e6, color="grey", alpha=0.1, label="10 kHz to 40 MHz")
    axes.set_ylim(max(values[:, 1:].min(), values[:, -1].min() - 60), values[:, -1].max() + 10)
    axes.set_title("Phase noise at the 2.0 GHz output by source, tt (estimate)")
    label(axes, "offset (Hz)", "L(f) (dBc/Hz)")
    axes.legend(loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=8)
    return save(figure, target, source)


if __name__ == "__main__":
    sys.exit(main())
