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
    total = 0.0
    print("== bench minutes (wall, one core each)")
    for log in logs:
        found = re.findall(r"(?m)^bench_minutes = ([0-9.eE+-]+)$", log.read_text(errors="replace"))
        where = f"{log.parts[-5]} {log.parts[-3]} {log.parts[-2]}"
        if found:
            total += float(found[-1])
            print(f"{where:40s} {float(found[-1]):7.2f}")
        else:
            print(f"{where:40s}  failed or unfinished")
    print(f"{'total':40s} {total:7.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
