#!/usr/bin/env python3
"""Print each row's figures of two sign-off runs side by side, with the trim codes, and mark shifts over 10 %.

Usage: compare_runs.py OLD_SPEC_FOLDER NEW_SPEC_FOLDER, each a run's build/signoff/pll/spec (values.csv and the
benches' command logs)."""

import csv
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ff_cold")
SHIFT = 0.10


def rows_of(folder):
    values = {}
    with open(folder / "values.csv") as table:
        for entry in csv.DictReader(table):
            if entry["value"] not in ("", None) and entry["where"] in CORNERS:
                values.setdefault(entry["row"], {})[entry["where"]] = float(entry["value"])
    return values


def trim_codes(folder):
    found = {}
    for corner in CORNERS:
        log = folder / "vco" / corner / "command.log"
        match = re.findall(r"(?m)^trim_code = ([-+0-9.eE]+)$", log.read_text()) if log.is_file() else []
        if match:
            found[corner] = float(match[-1])
    return found


def shifted(old, new):
    return old != 0 and abs(new - old) > SHIFT * abs(old)


def main():
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    old_folder, new_folder = map(Path, sys.argv[1:])
    for folder in (old_folder, new_folder):
        if not (folder / "values.csv").is_file():
            print(f"no values.csv in {folder}", file=sys.stderr)
            return 1
    old, new = rows_of(old_folder), rows_of(new_folder)
    old["trim_code"], new["trim_code"] = trim_codes(old_folder), trim_codes(new_folder)
    print("| Row | " + " | ".join(f"{corner} before | {corner} now" for corner in CORNERS) + " |")
    print("|---|" + "---|---|" * len(CORNERS))
    for name in [*new] + [name for name in old if name not in new]:
        cells = []
        for corner in CORNERS:
            before, after = old.get(name, {}).get(corner), new.get(name, {}).get(corner)
            mark = " *" if before is not None and after is not None and shifted(before, after) else ""
            cells += ["" if before is None else f"{before:.4g}", "" if after is None else f"{after:.4g}{mark}"]
        print(f"| {name} | " + " | ".join(cells) + " |")
    print(f"\n`*`: moved by more than {SHIFT:.0%}.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
