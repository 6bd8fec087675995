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


def margin(row, found):
    """How far the worst figure lies inside the limit (negative outside), in the row's unit; None for no bound."""
    if not found or row.get("stretch") or not ("min" in row or "max" in row):
        return None
    sides = []
    if "min" in row:
        sides.append(min(found.values()) - row["min"])
    if "max" in row:
        sides.append(row["max"] - max(found.values()))
    return min(sides)


def drawn_cells(name="signoff/pll.toml"):
    """The cells that a configuration simulates from a layout or an extraction of their own."""
    config = tomllib.loads((ROOT / name).read_text())
    return sorted(cell["name"] for cell in config.get("cell", []) if cell.get("layout") or cell.get("extracted"))


def kind(row, netlists, drawn=()):
    """What made a row's figures: the model fitted to transistor runs, the transistors, the noise budget, the flow or the logic.

    Signoff marks a row schematic while any of its cells is one, so the drawn cells are named beside it."""
    bench = row["figure"].split(".")[0]
    made = "extracted" if netlists == {"extracted"} else "schematic" if netlists else ""
    if made == "schematic" and drawn:
        made = f"schematic with {', '.join(drawn)} extracted"
    if bench == "logic":
        return "event-driven"
    if bench == "flow":
        return "routed logic, slow and fast corners"
    if bench == "model" and made:
        return f"model fitted to {made}"
    if bench == "noise" and made:
        return f"estimate: noise budget on {made} and the model's loop"
    return made


def read_values(source):
    values, netlists = {}, {}
    with open(source) as table:
        for entry in csv.DictReader(table):
            if entry["value"] not in ("", None):
                values.setdefault(entry["row"], {})[entry["where"]] = float(entry["value"])
                netlists.setdefault(entry["row"], set()).add(entry.get("netlist") or "")
    return values, netlists


def main():
    arguments = [word for word in sys.argv[1:] if not word.startswith("--")]
    datasheet = "--datasheet" in sys.argv[1:]
    source = Path(arguments[0] if arguments else ROOT / "build/signoff/pll/spec/values.csv")
    if not source.is_file():
        print(f"no {source}; run the sign-off first", file=sys.stderr)
        return 1
    values, netlists = read_values(source)
    drawn = drawn_cells()
    extra = " Margin | Kind |" if datasheet else ""
    print("| Row | Limit | tt | ss_hot | ff_cold | Samples | Status |" + extra)
    print("|---|---|---|---|---|---|---|" + ("---|---|" if datasheet else ""))
    for row in rows():
        found = values.get(row["name"], {})
        cells = [f"{found[corner]:.4g}" if corner in found else "" for corner in CORNERS]
        samples = [value for where, value in found.items() if "sample" in where]
        spread = f"{min(samples):.4g} to {max(samples):.4g}" if samples else ""
        line = f"| {row['name']} | {limit(row)} | " + " | ".join(cells) + f" | {spread} | {status(row, found)} |"
        if datasheet:
            inside = margin(row, found)
            line += f" {'' if inside is None else f'{inside:.3g}'} | {kind(row, netlists.get(row['name'], set()), drawn)} |"
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
