#!/usr/bin/env python3
"""Draw the capbank's layout from its GDS with the kit's layer colours (KLayout in batch, run through $PYTHON_EXE)."""

import os
import sys
from pathlib import Path

import klayout.lay as lay


def main():
    source = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/capbank.gds")
    target = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/plots/layout_capbank.png")
    colours = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    for path, what in ((source, "no GDS; run make layout first"), (colours, "no layer properties in the kit")):
        if not path.is_file():
            print(f"{path}: {what}", file=sys.stderr)
            return 1

    # load the cell with the kit's layer colours, every level shown
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(source), True)
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()

    # save a small picture
    view.save_image(str(target), 1000, 720)
    print(f"wrote {target} from {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
