#!/usr/bin/env python3
"""Print each row's figures of two sign-off runs side by side, with the trim codes, and mark every shift over a
tenth of the row's margin.

Usage: compare_runs.py OLD NEW, each a run's build/signoff/pll/spec folder (values.csv and the benches' command
logs), or for OLD a README.md whose results table printed a run (scripts/results_table.py), for example
`git show 8c630ca:README.md > /tmp/old.md`. Mismatch samples are compared by their spread."""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ff_cold")
SAMPLES = "samples"
SHARE = 0.10
TABLE_HEADER = "| Row | Limit | tt | ss_hot | ff_cold | Samples | Status |"


class CompareError(ValueError):
    """A run's figures that cannot be read."""


def limits(names=("signoff/pll.limits.toml", "signoff/pll.toml")):
    """Each row's (min, max), None where a side has no bound."""
    found = {}
    for name in names:
        for row in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            found[row["name"]] = (row.get("min"), row.get("max"))
    return found


def rows_of_values(path):
    """Each row's figure by corner, and its samples' worst ends as (least, largest) under SAMPLES."""
    values = {}
    with open(path) as table:
        reader = csv.DictReader(table)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise CompareError(f"{path} is not a values table (row, where, value)")
        for entry in reader:
            if entry["value"] in ("", None):
                continue
            value = float(entry["value"])
            if entry["where"] in CORNERS:
                values.setdefault(entry["row"], {})[entry["where"]] = value
            elif "sample" in entry["where"]:
                low, high = values.setdefault(entry["row"], {}).get(SAMPLES, (value, value))
                values[entry["row"]][SAMPLES] = (min(low, value), max(high, value))
    return values


def rows_of_table(text):
    """The same, from a results table in markdown as the README prints it."""
    lines = text.splitlines()
    if TABLE_HEADER not in lines:
        raise CompareError("no results table in the text")
    values = {}
    for line in lines[lines.index(TABLE_HEADER) + 2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 7:
            raise CompareError(f"a results row of {len(cells)} cells: {line}")
        name, _, *corners, spread, _ = cells
        found = {}
        for corner, cell in zip(CORNERS, corners):
            if cell:
                found[corner] = float(cell)
        if spread:
            match = re.fullmatch(r"([-+0-9.eE]+) to ([-+0-9.eE]+)", spread)
            if not match:
                raise CompareError(f"a sample spread that reads no range: {spread}")
            found[SAMPLES] = (float(match[1]), float(match[2]))
        values[name] = found
    return values


def read_run(path):
    path = Path(path)
    if path.is_file() and path.suffix == ".md":
        return rows_of_table(path.read_text())
    if not (path / "values.csv").is_file():
        raise CompareError(f"no values.csv in {path}")
    return rows_of_values(path / "values.csv")


def trim_codes(folder):
    found = {}
    for corner in CORNERS:
        log = Path(folder) / "vco" / corner / "command.log"
        match = re.findall(r"(?m)^trim_code = ([-+0-9.eE]+)$", log.read_text()) if log.is_file() else []
        if match:
            found[corner] = float(match[-1])
    return found


def margin(bounds, value):
    """How far a figure lies inside its row's limit, or None for a row with no bound."""
    low, high = bounds
    sides = ([value - low] if low is not None else []) + ([high - value] if high is not None else [])
    return min(sides) if sides else None


def moved(bounds, before, after):
    """True where a figure moved by more than a tenth of the margin that it had; a row with no bound never is."""
    inside = margin(bounds, before)
    return inside is not None and abs(after - before) > SHARE * abs(inside)


def cell_pair(bounds, before, after):
    if isinstance(before, tuple) or isinstance(after, tuple):
        text = [f"{value[0]:.4g} to {value[1]:.4g}" if value else "" for value in (before, after)]
        flag = before and after and any(moved(bounds, old, new) for old, new in zip(before, after))
    else:
        text = ["" if value is None else f"{value:.4g}" for value in (before, after)]
        flag = before is not None and after is not None and moved(bounds, before, after)
    return [text[0], text[1] + (" *" if flag else "")], bool(flag)


def table(old, new, bounds):
    """The comparison's lines and the names of the rows that moved."""
    places = (*CORNERS, SAMPLES)
    lines = ["| Row | " + " | ".join(f"{place} before | {place} now" for place in places) + " |",
             "|---|" + "---|---|" * len(places)]
    flagged = []
    for name in [*new] + [name for name in old if name not in new]:
        cells = []
        for place in places:
            pair, flag = cell_pair(bounds.get(name, (None, None)), old.get(name, {}).get(place), new.get(name, {}).get(place))
            cells += pair
            if flag and name not in flagged:
                flagged.append(name)
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    lines.append(f"\n`*`: moved by more than {SHARE:.0%} of the margin that the row had.")
    return lines, flagged


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        old, new = read_run(arguments[0]), read_run(arguments[1])
    except (OSError, CompareError, ValueError) as error:
        print(f"compare runs: {error}", file=sys.stderr)
        return 1
    for run, path in ((old, arguments[0]), (new, arguments[1])):
        codes = trim_codes(path) if Path(path).is_dir() else {}
        if codes:
            run["trim_code"] = codes
    lines, flagged = table(old, new, limits())
    print("\n".join(lines))
    print(f"rows moved by more than a tenth of their margin: {', '.join(flagged) or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
