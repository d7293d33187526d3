"""Layout picture in the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 800
MAX_HEIGHT = 1600
MIN_HEIGHT = 100
MARGIN = 0.03


def kit_layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    return path if path.is_file() else None


def pick_top(layout, path, top_name):
    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise RuntimeError(f"{path} has no cell named {top_name}")
        return cell
    tops = layout.top_cells()
    if not tops:
        raise RuntimeError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise RuntimeError(f"{path} has {len(tops)} top cells ({names}); pick one with --top")
    return tops[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout/picture.py", description=__doc__)
    parser.add_argument("gds", help="layout to draw")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--top", help="top cell name, needed when the file has several")
    parser.add_argument("--width", type=int, default=WIDTH, help="picture width in pixels")
    args = parser.parse_args(argv)

    # Read the layout and find what to draw
    if not os.path.isfile(args.gds):
        print(f"error: no such file: {args.gds}", file=sys.stderr, flush=True)
        return 2
    layout = db.Layout()
    try:
        layout.read(args.gds)
        top = pick_top(layout, args.gds, args.top)
    except RuntimeError as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 2
    extent = top.dbbox()
    if extent.empty() or extent.width() <= 0 or extent.height() <= 0:
        print(f"error: top cell {top.name} of {args.gds} has nothing to draw", file=sys.stderr, flush=True)
        return 2
    print(f"drawing {top.name} of {args.gds}, {extent.width():.2f} x {extent.height():.2f} um", flush=True)

    # Set up the view
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    view.cellview(index).cell = view.cellview(index).layout().cell(top.name)
    properties = kit_layer_properties()
    if properties is None:
        print("warning: no sg13g2.lyp under $PDK_ROOT, drawing in KLayout's default colours", flush=True)
    else:
        print(f"layer colours from {properties}", flush=True)
        view.load_layer_props(str(properties), True)
    view.max_hier()

    # Size the picture to the layout's shape
    frame = extent.enlarged(extent.width() * MARGIN, extent.height() * MARGIN)
    height = round(args.width * frame.height() / frame.width())
    height = min(max(height, MIN_HEIGHT), MAX_HEIGHT)
    if height == MAX_HEIGHT or height == MIN_HEIGHT:
        aspect = args.width / height
        centre = frame.center()
        if frame.width() / frame.height() < aspect:
            half = frame.height() * aspect / 2
            frame = db.DBox(centre.x - half, frame.bottom, centre.x + half, frame.top)
        else:
            half = frame.width() / aspect / 2
            frame = db.DBox(frame.left, centre.y - half, frame.right, centre.y + half)
    view.save_image_with_options(args.png, args.width, height, 0, 1, 0, frame, False)

    size = os.path.getsize(args.png)
    print(f"wrote {args.png}, {args.width} x {height} px, {size / 1000:.1f} kB", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
