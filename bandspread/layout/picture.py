"""PNG of a built layout, drawn by KLayout with the kit's layer colours (python -m bandspread.layout.picture)."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

from bandspread.checks.layout import CheckError, read

LAYER_PROPERTIES = {"sky130": "sky130A/libs.tech/klayout/tech/sky130A.lyp",
                    "sg13g2": "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"}
# pixels across the picture; the height follows the layout's aspect
WIDTH = 1600


class PictureError(RuntimeError):
    pass


def draw(kit, gds, png, width=WIDTH):
    gds, png = Path(gds), Path(png)
    if kit not in LAYER_PROPERTIES:
        raise PictureError(f"no layer colours for kit {kit!r}; known kits: {', '.join(LAYER_PROPERTIES)}")
    try:
        read(gds)
    except CheckError as error:
        raise PictureError(str(error)) from None
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PictureError("PDK_ROOT is not set, so the kit's layer colours cannot be found")
    properties = Path(root) / LAYER_PROPERTIES[kit]
    if not properties.is_file():
        raise PictureError(f"no layer properties {properties}")

    view = lay.LayoutView()
    index = view.load_layout(str(gds), str(properties), True)
    view.max_hier()
    box = view.cellview(index).layout().top_cell().dbbox()
    box = box.enlarged(box.width() * 0.01, box.width() * 0.01)
    height = max(1, round(width * box.height() / box.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)
    return png


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bandspread.layout.picture")
    parser.add_argument("--kit", required=True)
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    try:
        print(draw(args.kit, args.gds, args.png))
    except PictureError as error:
        print(f"bandspread.layout.picture: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
