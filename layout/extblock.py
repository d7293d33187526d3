"""Add the EXTBlock that Magic leaves off rppd resistors."""

import sys

import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ACROSS_UM = 0.2
ALONG_UM = 0.61


def add_extblock(path, none=False):
    layout = db.Layout()
    layout.read(path)
    polyres = layout.find_layer(*POLYRES)
    if none:
        if polyres is not None and any(not cell.shapes(polyres).is_empty() for cell in layout.each_cell()):
            raise SystemExit(f"extblock: {path} should have no resistor, but has PolyRes")
        print(f"extblock: {path} has no resistor, as expected")
        return
    if polyres is None:
        raise SystemExit(f"extblock: {path} has no PolyRes layer, so its resistor is missing")
    extblock = layout.layer(*EXTBLOCK)
    across = round(ACROSS_UM / layout.dbu)
    along = round(ALONG_UM / layout.dbu)

    # Grow each resistor body as the kit's PCell draws its block
    count = 0
    for cell in layout.each_cell():
        for shape in cell.shapes(polyres).each():
            body = shape.bbox()
            if body.height() >= body.width():
                block = body.enlarged(across, along)
            else:
                block = body.enlarged(along, across)
            cell.shapes(extblock).insert(block)
            count += 1
            print(f"extblock: {cell.name} body {body.to_dtype(layout.dbu)} gets {block.to_dtype(layout.dbu)}")
    if count == 0:
        raise SystemExit(f"extblock: {path} has no resistor body on PolyRes")
    layout.write(path)
    print(f"extblock: added {count} EXTBlock shapes to {path}")


if __name__ == "__main__":
    args = sys.argv[1:]
    none = "--none" in args
    paths = [arg for arg in args if arg != "--none"]
    if not paths:
        raise SystemExit("usage: extblock.py [--none] GDS [GDS ...]")
    for path in paths:
        add_extblock(path, none)
