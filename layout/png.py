"""Picture of a GDS layout for the documents."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=800)
    arguments = parser.parse_args(argv)
    if not arguments.gds.is_file():
        print(f"png: {arguments.gds} does not exist", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(arguments.gds))
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.set_config("background-color", "#ffffff")
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = round(arguments.width * box.height() / box.width())
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(arguments.png), arguments.width, height, 0, 0, 0, box, False)
    return 0


if __name__ == "__main__":
    sys.exit(main())
