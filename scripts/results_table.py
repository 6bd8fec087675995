#!/usr/bin/env python3
"""Print the README's results table from the last sign-off run's spec/values.csv."""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ff_cold")


def rows():
    """Every row of the configuration, locked and the project's own, in order."""
    found = []
    for name in ("signoff/pll.limits.toml", "signoff/pll.toml"):
        found += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return found


def limit(row):
    if row.get("stretch"):
        return "stretch"
    parts = [f"≥ {row['min']:g}" if "min" in row else "", f"≤ {row['max']:g}" if "max" in row else ""]
    return " and ".join(part for part in parts if part) + (f" {row['unit']}" if row.get("unit") else "")


def status(row, found):
    if not found:
        return "not built, pending"
    if row.get("stretch"):
        return "printed only"
    met = all(row.get("min", -float("inf")) <= value <= row.get("max", float("inf")) for value in found.values())
    return "met" if met else "missed, pending"


def main():
    source = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/signoff/pll/spec/values.csv")
    if not source.is_file():
        print(f"no {source}; run the sign-off first", file=sys.stderr)
        return 1
    values = {}
    with open(source) as table:
        for entry in csv.DictReader(table):
            if entry["value"] not in ("", None):
                values.setdefault(entry["row"], {})[entry["where"]] = float(entry["value"])
    print("| Row | Limit | tt | ss_hot | ff_cold | Samples | Status |")
    print("|---|---|---|---|---|---|---|")
    for row in rows():
        found = values.get(row["name"], {})
        cells = [f"{found[corner]:.4g}" if corner in found else "" for corner in CORNERS]
        samples = [value for where, value in found.items() if "sample" in where]
        spread = f"{min(samples):.4g} to {max(samples):.4g}" if samples else ""
        print(f"| {row['name']} | {limit(row)} | " + " | ".join(cells) + f" | {spread} | {status(row, found)} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
