#!/usr/bin/env python3
"""Print each command bench's minutes at each corner and sample, from the logs that signoff keeps."""

import re
import sys
from pathlib import Path


def main():
    top = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    logs = sorted(top.glob("*/spec/*/*/command.log"))
    if not logs:
        print(f"no bench logs under {top}", file=sys.stderr)
        return 1
    total_wall = total_cpu = 0.0
    print("== bench minutes (wall and CPU)")
    for log in logs:
        text = log.read_text(errors="replace")
        wall = re.findall(r"(?m)^bench_minutes = ([0-9.eE+-]+)$", text)
        cpu = re.findall(r"(?m)^cpu_minutes = ([0-9.eE+-]+)$", text)
        where = f"{log.parts[-5]} {log.parts[-3]} {log.parts[-2]}"
        if wall:
            total_wall += float(wall[-1])
            total_cpu += float(cpu[-1]) if cpu else 0.0
            print(f"{where:40s} {float(wall[-1]):7.2f} {float(cpu[-1]) if cpu else float('nan'):7.2f}")
        else:
            print(f"{where:40s}  failed or unfinished")
    print(f"{'total':40s} {total_wall:7.2f} {total_cpu:7.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
