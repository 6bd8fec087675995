#!/usr/bin/env python3
"""Block benches at the corner crossings"""

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pllbench import kit  # noqa: E402
from pllbench.spice import FAILURE, ROOT  # noqa: E402

# Shortest bench of each block, capbank's for the tank leaves since the vco bench takes four times as long
BENCHES = {
    "bias": "bias",
    "pfd": "pfd",
    "cp": "cp",
    "lpf": "lpf",
    "coil": "capbank",
    "vco_core": "capbank",
    "capbank": "capbank",
    "varactor": "capbank",
    "comp_bias": "comp_bias",
    "cml_div2": "cml_div2",
    "cml2cmos": "cml2cmos",
    "tspc_div16": "tspc_div16",
    "tspc_div2": "tspc_div2",
}

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def log_path(bench, corner):
    return ROOT / "build" / "blocks" / bench / corner / "bench.log"


def run(bench, corner):
    print(f"running {bench} at {corner}", file=sys.stderr, flush=True)
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "run_blocks.py"), corner, bench],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(f"finished {bench} at {corner}: {'failed' if done.returncode else 'clean'}", file=sys.stderr, flush=True)
    return done.returncode


def figures(bench, corner):
    """The figures that one bench printed at one corner, or None if it has no log."""
    path = log_path(bench, corner)
    if not path.is_file():
        return None
    text = path.read_text(errors="replace")
    values = {name: value for name, value in FIGURE.findall(text)}
    values["error_lines"] = str(len(FAILURE.findall(text)))
    return values


def cell(value):
    if value is None:
        return "-"
    try:
        number = float(value)
    except ValueError:
        return value
    if math.isnan(number) or math.isinf(number):
        return value
    return f"{number:.4g}"


def table(bench, blocks, corners, selection):
    results = {corner: figures(bench, corner) for corner in corners}
    names = ["error_lines"]
    for values in results.values():
        for name in values or {}:
            if name not in names and selection.search(name):
                names.append(name)
    lines = [f"### {bench}", "", f"Blocks: {', '.join(blocks)}", "",
             "| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for name in names:
        row = [cell(results[corner].get(name)) if results[corner] is not None else "no log" for corner in corners]
        lines.append(f"| {name} | " + " | ".join(row) + " |")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=sorted(kit.CROSSINGS), choices=sorted(kit.CORNERS),
                        help="corners to run (default: every crossing)")
    parser.add_argument("--benches", nargs="+", default=sorted(set(BENCHES.values())),
                        help="benches to run (default: the shortest bench of every block)")
    parser.add_argument("--reference", nargs="*", default=[], choices=sorted(kit.CORNERS),
                        help="corners already run whose logs are shown beside the crossings, not rerun")
    parser.add_argument("--figures", default=".", help="regular expression that selects the figures shown")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--table-only", action="store_true", help="print the table from the existing logs")
    options = parser.parse_args(arguments)

    # Run every bench at every crossing, a few at once
    codes = {}
    if not options.table_only:
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            jobs = {(bench, corner): pool.submit(run, bench, corner) for corner in options.corners for bench in options.benches}
            codes = {key: job.result() for key, job in jobs.items()}

    # Print one table a bench
    blocks = {bench: [block for block, name in BENCHES.items() if name == bench] for bench in options.benches}
    corners = options.reference + [corner for corner in options.corners if corner not in options.reference]
    print("## Block benches at the crossings\n")
    print("| Corner | Process | Supply (V) | Temperature (C) | Passives |\n|---|---|---|---|---|")
    for corner in corners:
        process, vdd, temperature, passive = kit.CORNERS[corner]
        print(f"| {corner} | {process} | {vdd} | {temperature} | {passive} |")
    print()
    failed = []
    selection = re.compile(options.figures)
    for bench in options.benches:
        print(table(bench, blocks[bench] or [bench], corners, selection))
        for corner in options.corners:
            values = figures(bench, corner)
            if values is None or values["error_lines"] != "0" or codes.get((bench, corner)):
                failed.append(f"{bench} at {corner}")
    print(f"{len(options.benches) * len(options.corners) - len(failed)} runs clean, {len(failed)} failed"
          + (f": {', '.join(failed)}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
