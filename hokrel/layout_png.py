# ==============================================================================
# layout_png.py - pictures of the drawn read column
# ==============================================================================
"""Run as `$PYTHON_EXE hokrel/layout_png.py GDS --latch X1 Y1 X2 Y2 [--out doc]`.

Writes hokrel_column.png, the whole top cell, and hokrel_latch.png, the box
given in um around the sense amplifier's latch pair. The kit's layer
properties set the colours.
"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"
COLUMN_PIXELS = 900
LATCH_PIXELS = 800
LARGEST_BYTES = 150_000
HOLLOW = 1


class LayoutPictureError(Exception):
    pass


def open_view(gds):
    if not gds.is_file():
        raise LayoutPictureError(f"no layout at {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), False)

    properties = Path(os.environ.get("PDK_ROOT", "")) / LAYER_PROPERTIES
    if properties.is_file():
        view.load_layer_props(str(properties))
    hollow_labels(view)
    view.max_hier()
    return view


def hollow_labels(view):
    """Draws label layers as outlines.

    Magic writes each port label as a box on the label purpose, which the kit's
    properties fill densely, so a labelled rail would hide every device under it.
    """
    node = view.begin_layers()
    while not node.at_end():
        if node.current().name.split(" - ")[0].endswith(".label"):
            node.current().dither_pattern = HOLLOW
        node.next()


def picture_size(box, pixels):
    """Long side of the picture in pixels, the short side to the box's aspect."""
    if box.width() >= box.height():
        return pixels, max(1, round(pixels * box.height() / box.width()))
    return max(1, round(pixels * box.width() / box.height())), pixels


def save(view, box, pixels, path):
    """Renders the box, smaller each time until the file fits LARGEST_BYTES."""
    view.zoom_box(box)
    while True:
        width, height = picture_size(box, pixels)
        view.save_image_with_options(str(path), width, height, 0, 2, 0, box, False)
        if path.stat().st_size <= LARGEST_BYTES or pixels < 200:
            return width, height
        pixels = int(pixels * 0.8)


def latch_box(corners, top):
    x1, y1, x2, y2 = corners
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    if box.width() == 0 or box.height() == 0:
        raise LayoutPictureError("the latch box has no area")
    if not box.overlaps(top.dbbox()):
        raise LayoutPictureError(f"the latch box lies outside {top.name}")
    return box


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("--latch", type=float, nargs=4, required=True,
                        metavar=("X1", "Y1", "X2", "Y2"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)

    try:
        view = open_view(args.gds)
        top = view.cellview(0).cell
        latch = latch_box(args.latch, top)
    except LayoutPictureError as error:
        print(f"layout_png: {error}", file=sys.stderr)
        return 1

    # whole column, with a small margin
    bounds = top.dbbox()
    column = bounds.enlarged(0.02 * max(bounds.width(), bounds.height()))

    args.out.mkdir(parents=True, exist_ok=True)
    for name, box, pixels in (("hokrel_column", column, COLUMN_PIXELS),
                              ("hokrel_latch", latch, LATCH_PIXELS)):
        path = args.out / f"{name}.png"
        width, height = save(view, box, pixels, path)
        print(f"{path}: {width} x {height} px, {path.stat().st_size // 1024} kB, "
              f"{box.width():.2f} x {box.height():.2f} um of {top.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
