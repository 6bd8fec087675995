#!/usr/bin/env python3
"""Run the block benches of benches/blocks at one corner, each in its own folder."""

import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pllbench import kit  # noqa: E402
from pllbench.spice import FAILURE, INIT, ROOT  # noqa: E402


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    names = sys.argv[2:] or sorted(path.stem for path in (ROOT / "benches" / "blocks").glob("*.sp"))
    failed = []
    for name in names:
        folder = ROOT / "build" / "blocks" / name / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(kit.header(corner))
        # Append the upper levels, which the oscillator bench instantiates
        upper = "".join((ROOT / "analog" / f"{level}.spice").read_text() + "\n" for level in ("vco", "pll"))
        (folder / "cells.spice").write_text(kit.cells() + upper)
        (folder / ".spiceinit").write_text(INIT)
        shutil.copy(ROOT / "benches" / "blocks" / f"{name}.sp", folder / "bench.sp")
        print(f"running block bench {name} at {corner}", flush=True)
        done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, env={"SPICE_USERINIT_DIR": str(folder), "PATH": "/usr/local/bin:/usr/bin:/bin"},
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
        (folder / "bench.log").write_text(done.stdout)
        if done.returncode or FAILURE.search(done.stdout):
            failed.append(name)
            print(f"  {name} failed; see {folder / 'bench.log'}")
            continue
        for line in done.stdout.split("\n"):
            if "=" in line and line.split("=")[0].strip().isidentifier() and len(line) < 100:
                print("  " + line.strip())
    print(f"{len(names) - len(failed)} block benches ran, {len(failed)} failed" + (f": {', '.join(failed)}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
