"""Layout rule test cases."""

import math
import sys
from pathlib import Path

import klayout.db as db

DBU = 0.001

# Kit layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


class Case:
    def __init__(self, top="case"):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(top)

    def box(self, layer, x1, y1, x2, y2, cell=None):
        index = self.layout.layer(*layer)
        target = cell if cell is not None else self.cell
        target.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def polygon(self, layer, points):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))

    def tie(self, x1, y1, x2, y2):
        self.box(ACTIV, x1, y1, x2, y2)
        self.box(PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)

    def nplus(self, x1, y1, x2, y2):
        self.box(ACTIV, x1, y1, x2, y2)

    def write(self, path):
        self.layout.write(str(path))


# Backgrounds for the other rule

def with_metal(case):
    case.box(METAL1, -50, -50, -49.8, -48)
    return case


def with_tie(case):
    case.tie(-50, -50, -49, -49)
    return case


# LU.b

def lu_b_face(far_um):
    """N+ strip level with a tie whose far end lies far_um from the tie edge."""
    case = with_metal(Case())
    case.tie(0, 0, 1, 1)
    case.nplus(5, 0, 1 + far_um, 1)
    return case


def lu_b_diagonal(far_um):
    """N+ square off the tie corner whose far corner lies far_um from it."""
    case = with_metal(Case())
    case.tie(0, 0, 1, 1)
    offset = round(far_um / 2 ** 0.5, 3)
    case.nplus(offset, offset, 1 + offset, 1 + offset)
    return case


def lu_b_two(left_um, right_um):
    """Two N+ strips beyond the limit, one each side of a tie."""
    case = with_metal(Case())
    case.tie(0, 0, 1, 1)
    case.nplus(-left_um, 0, -5, 1)
    case.nplus(6, 0, 1 + right_um, 1)
    return case


def lu_b_nwell_far():
    case = with_metal(Case())
    case.tie(0, 0, 1, 1)
    case.box(NWELL, 95, -5, 110, 10)
    case.nplus(100, 0, 105, 5)
    return case


def lu_b_pplus_in_nwell():
    """N+ 5 um from P+ inside NWell and 30 um from the only real tie."""
    case = with_metal(Case())
    case.tie(0, 0, 1, 1)
    case.nplus(21, 0, 31, 1)
    case.box(NWELL, 33, -3, 45, 4)
    case.box(ACTIV, 36, 0, 37, 1)
    case.box(PSD, 35.9, -0.1, 37.1, 1.1)
    return case


def lu_b_nsd_block_far():
    case = with_metal(Case())
    case.tie(0, 0, 1, 1)
    case.box(ACTIV, 50, 0, 55, 1)
    case.box(NSD_BLOCK, 49.8, -0.2, 55.2, 1.2)
    return case


def lu_b_no_tie():
    case = with_metal(Case())
    case.nplus(0, 0, 5, 1)
    return case


# Wide-line spacing

def line_pair(case, layer, width, gap, neighbour_width, length, x=0.0, y=0.0):
    """A line of width and a neighbour above it at gap, both of length, starting at (x, y)."""
    case.box(layer, x, y, x + length, y + width)
    case.box(layer, x, y + width + gap, x + length, y + width + gap + neighbour_width)


def spacing_pair(layer, width, gap, neighbour_width=0.2, length=10.0):
    case = with_tie(Case())
    line_pair(case, layer, width, gap, neighbour_width, length)
    return case


def m1_run(run_um):
    """Short Metal1 neighbour beside a long wide line."""
    case = with_tie(Case())
    case.box(METAL1, 0, 0, 10, 0.31)
    case.box(METAL1, 4, 0.52, 4 + run_um, 0.72)
    return case


def m1_short_wide_line():
    """A wide line only 0.9 um long beside a long narrow neighbour."""
    case = with_tie(Case())
    case.box(METAL1, 4, 0, 4.9, 0.31)
    case.box(METAL1, 0, 0.52, 10, 0.72)
    return case


def m1_slanted(gap):
    """A 0.31 um Metal1 line at 45 degrees and a 0.2 um neighbour at gap, both 10 um long."""
    case = with_tie(Case())
    diagonal = math.sqrt(0.5)
    for offset, width in ((0.0, 0.31), (0.31 + gap, 0.2)):
        x, y = -offset * diagonal, offset * diagonal
        case.polygon(METAL1, [(x, y), (x + 10 * diagonal, y + 10 * diagonal),
                              (x + (10 - width) * diagonal, y + (10 + width) * diagonal),
                              (x - width * diagonal, y + width * diagonal)])
    return case


def m5_plates(plate_width, gap):
    """A Metal5 plate and a 2 um line facing it over 12 um."""
    case = with_tie(Case())
    case.box(METAL5, 0, 0, plate_width, 12)
    case.box(METAL5, plate_width + gap, 0, plate_width + gap + 2, 12)
    return case


def topmetal2_pair(width, gap):
    return spacing_pair(TOPMETAL2, width, gap, neighbour_width=2.0, length=60.0)


def m1_notch():
    """One Metal1 polygon whose wide arms face each other across a 0.21 um notch."""
    case = with_tie(Case())
    case.polygon(METAL1, [(0, 0), (0.83, 0), (0.83, 5), (0.52, 5), (0.52, 0.31),
                          (0.31, 0.31), (0.31, 5), (0, 5)])
    return case


def m1_plate_shielded():
    """A near line hides the far one from a wide Metal1 plate."""
    case = with_tie(Case())
    case.box(METAL1, 0, 0, 12, 12)
    case.box(METAL1, 12.25, 0, 12.41, 12)
    case.box(METAL1, 12.59, 0, 12.79, 12)
    return case


def m1_two_pairs(first_gap, second_gap):
    case = with_tie(Case())
    line_pair(case, METAL1, 0.31, first_gap, 0.2, 10.0, x=0.0)
    line_pair(case, METAL1, 0.31, second_gap, 0.2, 10.0, x=20.0)
    return case


def m1_hierarchy():
    """A violating pair in a sub-cell placed twice, once turned by 90 degrees."""
    case = with_tie(Case())
    pair = case.layout.create_cell("pair")
    case.box(METAL1, 0, 0, 10, 0.31, cell=pair)
    case.box(METAL1, 0, 0.52, 10, 0.72, cell=pair)
    case.cell.insert(db.DCellInstArray(pair.cell_index(), db.DTrans(0, False, 0, 0)))
    case.cell.insert(db.DCellInstArray(pair.cell_index(), db.DTrans(1, False, 30, 0)))
    return case


# Whole layouts

def clean():
    """A small layout that keeps every rule with room to spare."""
    case = Case()

    # Place an nMOS, its tie and a pMOS in a well
    case.tie(0, 0, 2, 2)
    case.nplus(6, 0, 12, 2)
    case.box(GATPOLY, 8.8, -0.5, 9.2, 2.5)
    case.box(CONT, 0.5, 0.5, 0.66, 0.66)
    case.box(NWELL, 15, -2, 30, 6)
    case.box(ACTIV, 18, 0, 24, 2)
    case.box(PSD, 17.9, -0.1, 24.1, 2.1)
    case.nplus(27, 0, 28, 2)

    # Route Metal1 and Metal2
    line_pair(case, METAL1, 0.31, 0.30, 0.2, 10.0, x=0, y=10)
    case.box(METAL1, 0, 14, 10, 15)
    case.box(METAL1, 10, 14.4, 12, 14.6)
    case.polygon(METAL1, [(0, 17), (6, 17), (6, 22), (5, 22), (5, 18), (0, 18)])
    line_pair(case, METAL2, 0.5, 0.30, 0.2, 10.0, x=0, y=25)

    # Place the plates
    case.box(METAL5, 0, 30, 12, 42)
    case.box(METAL5, 12.7, 30, 24.7, 42)
    case.box(TOPMETAL2, 0, 50, 60, 56)
    case.box(TOPMETAL2, 0, 61.5, 60, 63.5)
    return case


def exact_limits():
    """Every figure exactly at its limit, where each rule still passes."""
    case = Case()
    case.tie(0, 0, 1, 1)
    case.nplus(5, 0, 21, 1)
    line_pair(case, METAL1, 0.31, 0.22, 0.2, 10.0, x=0, y=10)
    line_pair(case, METAL1, 0.30, 0.21, 0.2, 10.0, x=0, y=12)
    case.box(METAL1, 0, 14, 10, 14.31)
    case.box(METAL1, 4, 14.52, 5, 14.72)
    line_pair(case, METAL2, 0.40, 0.24, 0.2, 10.0, x=0, y=16)
    line_pair(case, METAL3, 0.39, 0.23, 0.2, 10.0, x=0, y=18)
    case.box(METAL5, 0, 20, 10.1, 32)
    case.box(METAL5, 10.7, 20, 12.7, 32)
    case.box(METAL4, 0, 20, 10.1, 30)
    case.box(METAL4, 10.69, 20, 12.69, 30)
    line_pair(case, TOPMETAL2, 5.1, 5.0, 2.0, 60.0, x=0, y=40)
    line_pair(case, TOPMETAL2, 5.0, 4.9, 2.0, 60.0, x=0, y=60)
    case.box(TOPMETAL2, 0, 80, 60, 85.1)
    case.box(TOPMETAL2, 5, 90, 55, 92)
    return case


def no_rule_layers():
    case = Case()
    case.box(GATPOLY, 0, 0, 1, 5)
    case.box(CONT, 0, 0, 0.16, 0.16)
    return case


def active_only():
    case = Case()
    case.tie(0, 0, 1, 1)
    return case


def metal_only():
    case = Case()
    case.box(METAL1, 0, 0, 1, 1)
    return case


def no_top_cell():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def two_top_cells():
    case = with_metal(with_tie(Case("first")))
    other = case.layout.create_cell("second")
    case.box(METAL1, 0, 0, 1, 1, cell=other)
    return case


CASES = {
    "lu_b_face_19p9": lambda: lu_b_face(19.9),
    "lu_b_face_20p1": lambda: lu_b_face(20.1),
    "lu_b_diagonal_19p9": lambda: lu_b_diagonal(19.9),
    "lu_b_diagonal_20p1": lambda: lu_b_diagonal(20.1),
    "lu_b_worst_left": lambda: lu_b_two(24.0, 22.0),
    "lu_b_worst_right": lambda: lu_b_two(22.0, 24.0),
    "lu_b_nwell_far": lu_b_nwell_far,
    "lu_b_pplus_in_nwell": lu_b_pplus_in_nwell,
    "lu_b_nsd_block_far": lu_b_nsd_block_far,
    "lu_b_no_tie": lu_b_no_tie,
    "m1_wide_0p21": lambda: spacing_pair(METAL1, 0.31, 0.21),
    "m1_wide_0p23": lambda: spacing_pair(METAL1, 0.31, 0.23),
    "m1_narrow_0p21": lambda: spacing_pair(METAL1, 0.29, 0.21),
    "m1_narrow_0p23": lambda: spacing_pair(METAL1, 0.29, 0.23),
    "m2_wide_0p23": lambda: spacing_pair(METAL2, 0.40, 0.23),
    "m2_wide_0p25": lambda: spacing_pair(METAL2, 0.40, 0.25),
    "m1_run_0p9": lambda: m1_run(0.9),
    "m1_run_1p1": lambda: m1_run(1.1),
    "m1_short_wide_line": m1_short_wide_line,
    "m1_slanted_0p21": lambda: m1_slanted(0.21),
    "m1_slanted_0p23": lambda: m1_slanted(0.23),
    "m5_plate_0p59": lambda: m5_plates(10.1, 0.59),
    "m5_plate_0p61": lambda: m5_plates(10.1, 0.61),
    "m5_narrow_plate_0p59": lambda: m5_plates(9.9, 0.59),
    "tm2_4p9": lambda: topmetal2_pair(5.1, 4.9),
    "tm2_5p1": lambda: topmetal2_pair(5.1, 5.1),
    "tm2_narrow_4p9": lambda: topmetal2_pair(4.9, 4.9),
    "m1_notch": m1_notch,
    "m1_plate_shielded": m1_plate_shielded,
    "m1_worst_left": lambda: m1_two_pairs(0.19, 0.21),
    "m1_worst_right": lambda: m1_two_pairs(0.21, 0.19),
    "m1_hierarchy": m1_hierarchy,
    "clean": clean,
    "exact_limits": exact_limits,
    "no_rule_layers": no_rule_layers,
    "active_only": active_only,
    "metal_only": metal_only,
    "no_top_cell": no_top_cell,
    "two_top_cells": two_top_cells,
}


def write_cases(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name, make in CASES.items():
        path = folder / f"{name}.gds"
        make().write(str(path))
        paths[name] = path
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_rule_cases.py OUTPUT_FOLDER")
    for name, path in write_cases(sys.argv[1]).items():
        print(f"wrote {path}")
