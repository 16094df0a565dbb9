#!/usr/bin/env python3
"""Picture of a drawn cell

Renders a GDS with the kit's layer colours into a small PNG for the documents.
Run with the Python that has the klayout module ($PYTHON_EXE).
"""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=900)
    arguments = parser.parse_args()

    # check the inputs
    for path in (arguments.gds, LAYER_PROPERTIES):
        if not path.is_file():
            sys.exit(f"picture: {path} is missing")

    # load the layout flat with the kit's colours
    print(f"picture: reading {arguments.gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()

    # keep the cell's aspect ratio
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(arguments.width * box.height() / box.width()))
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.png), arguments.width, height)
    print(f"picture: wrote {arguments.png} ({arguments.width} x {height}, {box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    main()
