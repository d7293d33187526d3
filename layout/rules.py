"""Latch-up and wide-line spacing check."""

import argparse
import math
import os
import sys
from dataclasses import dataclass

import klayout.db as db

# Kit layers
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b
TIE_DISTANCE_UM = 20.0
# A 256-gon inscribed in the tie distance circle falls short of the circle by 1.5 nm at 20 um,
# so a diagonal distance up to 1.5 nm inside the limit can still be flagged.
CIRCLE_VERTICES = 256


@dataclass(frozen=True)
class SpaceRule:
    name: str
    layer: str
    width_um: float
    run_um: float
    space_um: float


# Wide-line spacing
SPACE_RULES = [SpaceRule("M1.e", "Metal1", 0.30, 1.0, 0.22),
               SpaceRule("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for level in range(2, 6):
    SPACE_RULES.append(SpaceRule(f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24))
    SPACE_RULES.append(SpaceRule(f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.60))
SPACE_RULES.append(SpaceRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

# Look beyond each limit by this factor to report the tightest passing space.
SEARCH_FACTOR = 2.0
LISTED = 10

# Edge index stretch in database units
BUCKET = 10000


class InputError(RuntimeError):
    pass


# Input

def load_top(path, top_name):
    if not os.path.isfile(path):
        raise InputError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise InputError(f"{path} has no cell named {top_name}")
        return layout, cell
    if not tops:
        raise InputError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise InputError(f"{path} has {len(tops)} top cells ({names}), pick one with --top")
    return layout, tops[0]


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(value_um, dbu):
    return int(round(value_um / dbu))


def centre(box, dbu):
    return box.center().x * dbu, box.center().y * dbu


# LU.b

def disc(radius):
    step = 2.0 * math.pi / CIRCLE_VERTICES
    points = [db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
              for k in range(CIRCLE_VERTICES)]
    return db.Polygon(points)


def uncovered(nplus, ties, radius):
    """Parts of nplus farther than radius from every tie."""
    if radius <= 0:
        return nplus.dup()
    window = nplus.bbox().enlarged(radius, radius)
    near = ties & db.Region(window)
    if near.is_empty():
        return nplus.dup()
    reach = near.minkowski_sum(disc(radius))
    reach.merge()
    return nplus - reach


def farthest_point(nplus, ties, low, high):
    """Bisect the largest distance from nplus to the ties, in database units.

    On entry nplus is uncovered at low and fully covered at high. Returns the smallest
    radius that covers everything, and what was left uncovered one unit before it.
    """
    remaining = uncovered(nplus, ties, low)
    for _ in range(64):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        left = uncovered(remaining, ties, middle)
        if left.is_empty():
            high = middle
        else:
            low, remaining = middle, left
    return high, remaining


def check_lu_b(layout, cell, active):
    dbu = layout.dbu
    nwell = flat_region(layout, cell, NWELL)
    psd = flat_region(layout, cell, PSD)
    nsd_block = flat_region(layout, cell, NSD_BLOCK)

    # Derive N+ areas and substrate ties
    nplus = (active - psd - nsd_block) - nwell
    ties = (active & psd) - nwell
    nplus.merge()
    ties.merge()
    print(f"LU.b sees {nplus.count()} N+ area(s) and {ties.count()} substrate tie(s) outside NWell", flush=True)

    result = {"areas": nplus.count(), "ties": ties.count(), "violations": [], "worst": None}
    if nplus.is_empty():
        print("LU.b has no N+ area outside NWell to measure", flush=True)
        return result

    # Find the parts beyond the tie distance
    limit = to_dbu(TIE_DISTANCE_UM, dbu)
    beyond = uncovered(nplus, ties, limit)
    result["violations"] = sorted((centre(piece.bbox(), dbu), piece.area() * dbu * dbu)
                                  for piece in beyond.each())
    if ties.is_empty():
        print("LU.b finds no substrate tie in the layout, so every N+ area fails", flush=True)
        return result

    # Bisect the farthest N+ point
    if beyond.is_empty():
        low, high = 0, limit
    else:
        extent = nplus.bbox() + ties.bbox()
        diagonal = math.hypot(extent.width(), extent.height())
        low, high = limit, int(math.ceil(diagonal / math.cos(math.pi / CIRCLE_VERTICES))) + 2
    print(f"LU.b bisects the farthest N+ point between {low * dbu:.3f} and {high * dbu:.3f} um", flush=True)
    distance, remaining = farthest_point(nplus, ties, low, high)
    location = min(centre(piece.bbox(), dbu) for piece in remaining.each())
    result["worst"] = (distance * dbu, location)
    return result


# Wide-line spacing

def projected_length(edge, onto):
    """Length of edge projected onto the segment onto, clipped to that segment."""
    dx, dy = onto.dx(), onto.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    ends = [((point.x - onto.p1.x) * dx + (point.y - onto.p1.y) * dy) / length
            for point in (edge.p1, edge.p2)]
    start = max(min(ends), 0.0)
    stop = min(max(ends), length)
    return max(stop - start, 0.0)


def spans(low, high):
    return range(low // BUCKET, high // BUCKET + 1)


def edge_keys(edge):
    box = edge.bbox()
    if edge.dy() == 0:
        return [("row", box.bottom, i) for i in spans(box.left, box.right)]
    if edge.dx() == 0:
        return [("column", box.left, j) for j in spans(box.bottom, box.top)]
    return [("grid", i, j) for i in spans(box.left, box.right) for j in spans(box.bottom, box.top)]


def index_edges(edges):
    """File edges by row or column and stretch, and slanted ones by grid square."""
    buckets = {}
    for edge in edges.each():
        for key in edge_keys(edge):
            buckets.setdefault(key, []).append(edge)
    return buckets


def nearby_keys(side):
    box = side.bbox()
    keys = [("grid", i, j) for i in spans(box.left, box.right) for j in spans(box.bottom, box.top)]
    if side.dy() == 0:
        keys += [("row", box.bottom + k, i) for k in (-1, 0, 1) for i in spans(box.left, box.right)]
    elif side.dx() == 0:
        keys += [("column", box.left + k, j) for k in (-1, 0, 1) for j in spans(box.bottom, box.top)]
    return keys


def shared_pieces(side, buckets):
    """Parts of side that lie on an indexed edge, within one database unit."""
    dx, dy = side.dx(), side.dy()
    squared = dx * dx + dy * dy
    if squared == 0:
        return []
    length = math.sqrt(squared)
    pieces = []
    seen = set()
    for key in nearby_keys(side):
        for edge in buckets.get(key, []):
            if id(edge) in seen:
                continue
            seen.add(id(edge))
            offsets = [abs((point.x - side.p1.x) * dy - (point.y - side.p1.y) * dx) / length
                       for point in (edge.p1, edge.p2)]
            if max(offsets) > 1.0:
                continue
            ends = [((point.x - side.p1.x) * dx + (point.y - side.p1.y) * dy) / squared
                    for point in (edge.p1, edge.p2)]
            start, stop = max(min(ends), 0.0), min(max(ends), 1.0)
            if (stop - start) * length < 1.0:
                continue
            pieces.append(db.Edge(round(side.p1.x + start * dx), round(side.p1.y + start * dy),
                                  round(side.p1.x + stop * dx), round(side.p1.y + stop * dy)))
    return pieces


def wide_space_pairs(metal, rule, dbu):
    """Spaces beside the wide parts of one layer up to SEARCH_FACTOR times the limit, in database units."""
    half = to_dbu(rule.width_um / 2.0, dbu)
    run = to_dbu(rule.run_um, dbu)
    window = to_dbu(rule.space_um * SEARCH_FACTOR, dbu)

    # Keep the parts wider than the rule width
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return []
    buckets = index_edges(wide.edges())

    # Measure every space and notch of the layer with shielding
    candidates = metal.space_check(window, False, db.Metrics.Projection, None, None, None, True)
    candidates = candidates.interacting(wide)

    # Keep pairs with a wide edge facing the other side over more than the run
    found = []
    for pair in candidates.each():
        best = None
        for side, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for piece in shared_pieces(side, buckets):
                if projected_length(piece, other) <= run:
                    continue
                distance = db.EdgePair(piece, other).distance()
                if best is None or distance < best:
                    best = distance
        if best is not None:
            found.append((best, pair.bbox().center().x, pair.bbox().center().y))
    return sorted(found)


def check_wide_space(layout, metals):
    dbu = layout.dbu
    results = []
    for rule in SPACE_RULES:
        metal = metals[rule.layer]
        if metal.is_empty():
            continue
        pairs = wide_space_pairs(metal, rule, dbu)
        limit = to_dbu(rule.space_um, dbu)
        violations = [pair for pair in pairs if pair[0] < limit]
        results.append((rule, [scaled(pair, dbu) for pair in pairs], [scaled(pair, dbu) for pair in violations]))
        text = (f"{rule.name} on {rule.layer} wider than {rule.width_um:g} um with a run above {rule.run_um:g} um "
                f"needs {rule.space_um:g} um, {len(violations)} violation(s)")
        if pairs:
            space, x, y = scaled(pairs[0], dbu)
            text += f", tightest {space:.3f} um at ({x:.3f}, {y:.3f})"
        print(text, flush=True)
    return results


def scaled(values, dbu):
    return tuple(value * dbu for value in values)


# Report

def report_lu_b(result):
    violations = result["violations"]
    print(f"lu_b_nplus_areas = {result['areas']}")
    print(f"lu_b_ties = {result['ties']}")
    print(f"lu_b_violations = {len(violations)}")
    for (x, y), area in violations[:LISTED]:
        print(f"  N+ beyond {TIE_DISTANCE_UM:g} um of a tie, {area:.3f} um2 around ({x:.3f}, {y:.3f})")
    if len(violations) > LISTED:
        print(f"  and {len(violations) - LISTED} more")
    if result["worst"] is not None:
        distance, (x, y) = result["worst"]
        print(f"lu_b_worst_um = {distance:.3f}")
        print(f"lu_b_worst_x_um = {x:.3f}")
        print(f"lu_b_worst_y_um = {y:.3f}")
    return len(violations)


def report_wide_space(results):
    total = 0
    tightest = None
    for rule, pairs, violations in results:
        key = rule.name.lower().replace(".", "_")
        print(f"wide_space_{key}_violations = {len(violations)}")
        for space, x, y in violations[:LISTED]:
            print(f"  {rule.name} space {space:.3f} um at ({x:.3f}, {y:.3f})")
        if len(violations) > LISTED:
            print(f"  and {len(violations) - LISTED} more")
        total += len(violations)
        if pairs:
            margin = pairs[0][0] - rule.space_um
            if tightest is None or margin < tightest[0]:
                tightest = (margin, rule, pairs[0])
    print(f"wide_space_violations = {total}")
    if tightest is None:
        print("no wide line lies within twice its limit of another shape")
    else:
        _, rule, (space, x, y) = tightest
        print(f"tightest wide-line space {space:.3f} um on {rule.layer} ({rule.name}, limit {rule.space_um:g} um)")
        print(f"wide_space_tightest_um = {space:.3f}")
        print(f"wide_space_tightest_limit_um = {rule.space_um:.3f}")
        print(f"wide_space_tightest_x_um = {x:.3f}")
        print(f"wide_space_tightest_y_um = {y:.3f}")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout/rules.py", description=__doc__)
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("--top", help="top cell name, needed when the file has several")
    args = parser.parse_args(argv)

    try:
        print(f"reading {args.gds}", flush=True)
        layout, cell = load_top(args.gds, args.top)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 2

    # Flatten the layers the rules need
    print(f"flattening top cell {cell.name}, database unit {layout.dbu:g} um", flush=True)
    active = flat_region(layout, cell, ACTIV)
    metals = {name: flat_region(layout, cell, layer) for name, layer in METALS.items()}
    present = [name for name, region in metals.items() if not region.is_empty()]
    missing = []
    if active.is_empty():
        missing.append("no Activ shapes, so LU.b cannot be checked")
    if not present:
        missing.append("no Metal1 to Metal5 or TopMetal2 shapes, so wide-line spacing cannot be checked")
    for message in missing:
        print(f"error: {message}", file=sys.stderr, flush=True)
    if missing:
        return 2
    print(f"metal on {', '.join(present)}", flush=True)

    lu_b = check_lu_b(layout, cell, active)
    wide_space = check_wide_space(layout, metals)

    failures = report_lu_b(lu_b) + report_wide_space(wide_space)
    print("rules FAIL" if failures else "rules PASS", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
