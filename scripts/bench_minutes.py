#!/usr/bin/env python3
"""Bench minutes of a sign-off run."""

import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# signoff's time-out for a bench that sets no minutes
DEFAULT_LIMIT = 30.0


def limits(config):
    """Each bench's time-out in minutes, from one configuration."""
    settings = tomllib.loads(Path(config).read_text())
    return {bench["name"]: float(bench.get("minutes", DEFAULT_LIMIT)) for bench in settings.get("bench", [])}


def runs(top):
    """(configuration, fault, bench, point, log) of every command log under a sign-off folder; fault is '' for rows."""
    for log in sorted(top.glob("*/spec/*/*/command.log")):
        yield log.parts[-5], "", log.parts[-3], log.parts[-2], log
    for log in sorted(top.glob("*/faults/*/run/spec/*/*/command.log")):
        yield log.parts[-8], log.parts[-6], log.parts[-3], log.parts[-2], log


def last_value(text, name):
    found = re.findall(rf"(?m)^{name} = ([-+0-9.eE]+)$", text)
    return float(found[-1]) if found else None


def run_count(folder):
    """ngspice runs that a bench made, from every runs.txt in its folder; None where it lists none."""
    lists = sorted(Path(folder).rglob("runs.txt"))
    if not lists:
        return None
    return sum(1 for path in lists for line in path.read_text().splitlines() if line.strip())


def table(top, configs):
    """Rows of (where, wall, cpu, limit, runs) and the totals of the rows' and the faults' CPU minutes."""
    bounds = {Path(config).stem: limits(config) for config in configs}
    rows, totals = [], {"rows": 0.0, "faults": 0.0}
    for config, fault, bench, point, log in runs(top):
        if config not in bounds or bench not in bounds[config]:
            raise ValueError(f"{log}: no bench {bench} in signoff/{config}.toml")
        text = log.read_text(errors="replace")
        wall, cpu = last_value(text, "bench_minutes"), last_value(text, "cpu_minutes")
        where = f"{config} {fault + ' ' if fault else ''}{bench} {point}"
        rows.append((where, wall, cpu, bounds[config][bench], run_count(log.parent)))
        totals["faults" if fault else "rows"] += cpu or 0.0
    return rows, totals


def yardstick_seconds(path):
    """Median CPU seconds of the yardstick's copies (scripts/yardstick.py), which name the machine."""
    found = last_value(Path(path).read_text(errors="replace"), "yardstick_median_cpu_s")
    if found is None or found <= 0:
        raise ValueError(f"{path} holds no yardstick_median_cpu_s")
    return found


def loaded_runs(cpu_minutes, seconds):
    """A sign-off's cost in loaded reference runs: its CPU seconds over the yardstick's median."""
    if seconds <= 0:
        raise ValueError("the yardstick's median must be above zero")
    return cpu_minutes * 60 / seconds


def budget(rows, seconds):
    """The budget table in markdown: every bench and fault, its points, ngspice runs, CPU-minutes, wall minutes a
    point and loaded reference runs, corners and mismatch samples apart."""
    groups = {}
    for where, wall, cpu, _, count in rows:
        *head, point = where.split(" ")
        kind = "mismatch samples" if "_sample_" in point else "corners"
        group = groups.setdefault((" ".join(head), kind), {"points": 0, "runs": 0, "cpu": 0.0, "walls": []})
        group["points"] += 1
        group["runs"] += count or 0
        group["cpu"] += cpu or 0.0
        if wall is not None:
            group["walls"].append(wall)
    lines = ["| Bench | Points | ngspice runs | CPU-minutes | Wall minutes a point | Loaded reference runs |",
             "|---|---|---|---|---|---|"]
    for (name, kind), group in groups.items():
        walls = group["walls"]
        spread = (f"{min(walls):.1f} to {max(walls):.1f}" if len(walls) > 1 else f"{walls[0]:.1f}") if walls else "unfinished"
        lines.append(f"| {name} | {group['points']} {kind if group['points'] > 1 else kind.rstrip('s')} | {group['runs']} | "
                     f"{group['cpu']:.1f} | {spread} | {loaded_runs(group['cpu'], seconds):.0f} |")
    return lines


def main(arguments):
    top = Path(arguments[0] if arguments else "build/signoff")
    yardstick = Path(arguments[1] if len(arguments) > 1 else "build/yardstick/yardstick.out")
    configs = sorted(path for path in (ROOT / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
    try:
        rows, totals = table(top, configs)
        seconds = yardstick_seconds(yardstick)
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"bench minutes: {error}", file=sys.stderr)
        return 1
    if not rows:
        print(f"bench minutes: no bench logs under {top}", file=sys.stderr)
        return 1
    print("== bench minutes: wall, CPU, time-out, ngspice runs")
    over = 0
    for where, wall, cpu, limit, count in rows:
        if wall is None:
            print(f"{where:48s}  failed or unfinished, time-out {limit:g}")
            over += 1
            continue
        flag = "  over half its time-out" if wall > limit / 2 else ""
        over += bool(flag)
        cpu_text = f"{cpu:7.2f}" if cpu is not None else "      -"
        count_text = f"{count:5d}" if count is not None else "    -"
        print(f"{where:48s} {wall:7.2f} {cpu_text} {limit:5g} {count_text}{flag}")
    print(f"CPU minutes of the rows {totals['rows']:.1f}, of the faults {totals['faults']:.1f}")
    print(f"yardstick median {seconds:.2f} CPU seconds (eight copies of the frozen oscillator deck at once)")
    rows_runs, faults_runs = loaded_runs(totals["rows"], seconds), loaded_runs(totals["faults"], seconds)
    print(f"loaded reference runs of the rows {rows_runs:.0f}, of the faults {faults_runs:.0f}, "
          f"together {rows_runs + faults_runs:.0f}")
    print("== budget")
    print("\n".join(budget(rows, seconds)))
    print(f"benches over half their time-out or unfinished = {over}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
