"""Model header and cell netlist for runs outside signoff (block benches, timing slices)."""

import argparse
import os
import re
import sys
from pathlib import Path

from .spice import ROOT, subcircuit_names

LEAVES = ["pfd", "lockbuf", "cp", "lpf", "vco_core", "capbank", "varactor", "comp_bias", "coil",
          "cml_div2", "cml2cmos", "tspc_div16", "tspc_div2", "bias"]

# name: process, vdd, temperature, passive corner
CORNERS = {
    "tt": ("tt", 1.8, 27, "typical"),
    "ss_hot": ("ss", 1.71, 105, "high"),
    "ff_cold": ("ff", 1.89, -40, "low"),
}

# Crossings, run outside CI before the corners count as closed
# The passive crossings sit where they hurt most: low caps at -40 C push band 31 towards its limit, high caps at
# 105 C pull band 0 towards its limit, and 1.71 V leaves the least headroom in both.
CROSSINGS = {
    "ss_cold_lowv": ("ss", 1.71, -40, "typical"),
    "ff_hot_lowv": ("ff", 1.71, 105, "typical"),
    "ss_passive_low": ("ss", 1.71, -40, "low"),
    "ff_passive_high": ("ff", 1.71, 105, "high"),
    # the loop's step agreement was worst here: slow devices hot, with the most supply and high passives
    "ss_hot_highv": ("ss", 1.89, 105, "high"),
}
CORNERS.update(CROSSINGS)


def _section(path, name):
    """The cards of one section of the kit's combined library, with the sections that it calls written out."""
    text = path.read_text()
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise SystemExit(f"no section {name} in {path}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(corner, mismatch=False, seed=1):
    process, vdd, temperature, passive = CORNERS[corner]
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    lines = list(_section(library, process + ("_mm" if mismatch else "")))
    if passive != "typical":
        lines = [line.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
                 .replace("res_typical__cap_typical", f"res_{passive}__cap_{passive}") for line in lines]
    lines += [f".option seed={seed}", f".temp {temperature}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def cells(extracted=()):
    """The leaf cells, each extracted netlist given in place of its cell's schematic.

    The extracted cells come first, since ngspice keeps a subcircuit's first definition, as in the sign-off."""
    texts, replaced = [], set()
    for path in extracted:
        if not Path(path).is_file():
            raise SystemExit(f"no extracted netlist {path}")
        names = subcircuit_names(path)
        if len(names) != 1 or names[0] not in LEAVES:
            raise SystemExit(f"{path} must define exactly one of the leaf cells, not {', '.join(names) or 'none'}")
        texts.append(Path(path).read_text())
        replaced.add(names[0])
    texts += [(ROOT / "analog" / f"{name}.spice").read_text() for name in LEAVES if name not in replaced]
    return "".join(text + "\n" for text in texts)


def write_netlists(folder, corner, extracted=()):
    """The corner's model header and the cell netlist in folder, as header.spice and cells.spice; returns both paths."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner))
    (folder / "cells.spice").write_text(cells(extracted))
    return folder / "header.spice", folder / "cells.spice"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("folder", type=Path)
    parser.add_argument("--extracted", type=Path, action="append", default=[],
                        help="an extracted cell netlist to use in place of that cell's schematic (repeatable)")
    options = parser.parse_args(arguments)
    header_path, cells_path = write_netlists(options.folder, options.corner, options.extracted)
    process, vdd, temperature, _ = CORNERS[options.corner]
    print(f"export SIGNOFF_HEADER={header_path} SIGNOFF_NETLIST={cells_path} "
          f"SIGNOFF_DIR={options.folder.resolve()} SIGNOFF_CORNER={options.corner} SIGNOFF_VDD={vdd} SIGNOFF_TEMP={temperature}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
