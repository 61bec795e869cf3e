#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_layout.py : PNG of a GDS with the kit's layer colours
# ------------------------------------------------------------------------------
"""Write a generated PNG of a layout, for the documents.

The picture is generated from the GDS by this script and is never edited by hand.
"""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=700)
    arguments = parser.parse_args()

    gds = Path(arguments.gds)
    if not gds.is_file():
        sys.exit(f"error: no layout at {gds}")
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(properties))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    box = view.active_cellview().cell.dbbox()
    height = max(1, round(arguments.width * box.height() / box.width()))
    view.resize(arguments.width, height)
    view.zoom_fit()
    Path(arguments.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(arguments.png, arguments.width, height)
    print(f"wrote {arguments.png}")


if __name__ == "__main__":
    main()
