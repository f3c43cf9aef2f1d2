"""PNG picture of a GDS cell in the kit's KLayout layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

import rules

PROGRAM = "layout/picture.py"
LONG_SIDE = 800
SHORT_SIDE_MIN = 200
MAX_BYTES = 150_000

# Dense fill patterns compress poorly, so a busy cell is drawn smaller, and
# with outlines only as a last resort.
SCALES = (1.0, 0.9, 0.8, 0.7, 0.6)
LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


class PictureError(Exception):
    pass


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PictureError("PDK_ROOT is not set, so the kit's layer properties can't be found")
    path = Path(root) / LAYER_PROPERTIES
    if not path.is_file():
        raise PictureError(f"no layer properties file {path}")
    return path


def read(path):
    try:
        _, top = rules.load(path)
    except rules.LayoutError as error:
        raise PictureError(str(error)) from None
    return top.dbbox()


def size(box, scale):
    # the short side follows the cell but never gets too thin to read
    long_side = round(LONG_SIDE * scale)
    short_side = min(long_side, max(SHORT_SIDE_MIN, round(long_side * min(box.width(), box.height())
                                                          / max(box.width(), box.height()))))
    if box.width() >= box.height():
        return long_side, short_side
    return short_side, long_side


def render(gds, properties, png, width, height, outlines):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("no-stipple", "true" if outlines else "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    try:
        view.save_image_with_options(str(png), width, height, 0, 0, 0, db.DBox(), False)
    except RuntimeError as error:
        raise PictureError(f"{png}: {error}") from None
    if not Path(png).is_file() or Path(png).stat().st_size == 0:
        raise PictureError(f"{png}: KLayout wrote no picture")
    return Path(png).stat().st_size


def draw(gds, png):
    box = read(gds)
    properties = layer_properties()

    for scale in SCALES:
        if render(gds, properties, png, *size(box, scale), outlines=False) <= MAX_BYTES:
            return
    if render(gds, properties, png, *size(box, 1.0), outlines=True) > MAX_BYTES:
        Path(png).unlink()
        raise PictureError(f"{png}: even the outline picture is over {MAX_BYTES // 1000} kB")


def main():
    parser = argparse.ArgumentParser(
        prog=PROGRAM,
        description=f"Write a PNG of a GDS cell ({LONG_SIDE} px on the long side, all hierarchy "
                    "levels, kit layer colours). Run it with the Python that has klayout.lay.")
    parser.add_argument("gds", help="GDS file with a single top cell")
    parser.add_argument("png", help="picture to write")
    args = parser.parse_args()

    try:
        draw(args.gds, args.png)
    except PictureError as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()
