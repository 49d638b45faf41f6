#!/usr/bin/env python3
# ============================================================================
# layout_rules.py  LU.b and wide-line spacing on a GDS
# ============================================================================

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

try:
    import klayout.db as db
except ImportError:
    print("layout_rules: no klayout module in this Python (use $PYTHON_EXE)", file=sys.stderr)
    sys.exit(2)

# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

TIE_REACH_UM   = 20.0
DISK_SIDES     = 128
BISECTION_UM   = 0.005
NO_TIE_UM      = 9999.0
GRID_UM        = 20.0

# rule, layer, wider than (um), run longer than (um), space at least (um)
SPACING_RULES = [
    ("M1.e",   "Metal1",    0.30,  1.0,  0.22),
    ("M1.f",   "Metal1",   10.0,  10.0,  0.60),
    ("M2.e",   "Metal2",    0.39,  1.0,  0.24),
    ("M2.f",   "Metal2",   10.0,  10.0,  0.60),
    ("M3.e",   "Metal3",    0.39,  1.0,  0.24),
    ("M3.f",   "Metal3",   10.0,  10.0,  0.60),
    ("M4.e",   "Metal4",    0.39,  1.0,  0.24),
    ("M4.f",   "Metal4",   10.0,  10.0,  0.60),
    ("M5.e",   "Metal5",    0.39,  1.0,  0.24),
    ("M5.f",   "Metal5",   10.0,  10.0,  0.60),
    ("TM2.bR", "TopMetal2", 5.0,  50.0,  5.00),
]

FRONT_LAYERS = ["Activ", "pSD", "nSD.block", "NWell", "PWell.block", "Cont"]


class RuleError(Exception):
    pass


# ----------------------------------------------------------------------------
# Layer table
# ----------------------------------------------------------------------------

# The layer numbers come from the layer properties of the kit's KLayout
# technology (IHP SiGe 130nm technology). The kit's EDI stream layer mapping
# table for SG13 lists only the metals and vias, so it cannot serve LU.b.
def kit_layer_table():
    if "PDK_ROOT" not in os.environ:
        raise RuleError("PDK_ROOT is not set")
    return os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def read_layer_table(path):
    if not os.path.isfile(path):
        raise RuleError(f"no layer table {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise RuleError(f"cannot read the layer table {path}: {error}")

    table = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].strip().split("/")[:2]
        try:
            table[name.strip()] = (int(layer), int(datatype))
        except ValueError:
            continue
    return table


def needed_layers(table):
    wanted = {}
    for name in FRONT_LAYERS + sorted({rule[1] for rule in SPACING_RULES}):
        key = name if "." in name else name + ".drawing"
        if key not in table:
            raise RuleError(f"the layer table has no {key}")
        wanted[name] = table[key]
    return wanted


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def read_layout(path, top_name):
    if not os.path.isfile(path):
        raise RuleError(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")

    top = layout.cell(top_name)
    if top is None:
        found = ", ".join(cell.name for cell in layout.top_cells()) or "none"
        raise RuleError(f"no cell {top_name} in {path} (top cells: {found})")
    return layout, top


def flat_regions(layout, top, layers):
    regions = {}
    for name, (layer, datatype) in layers.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        region.merge()
        regions[name] = region
    return regions


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

# Distance to a tie is Euclidean. The ties are grown by a 128-sided polygon
# inscribed in a circle of radius d, which understates d by at most 0.03 %
# between its corners, so the figure can only come out pessimistic.
def disk(radius):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISK_SIDES)),
                                round(radius * math.sin(2 * math.pi * k / DISK_SIDES)))
                       for k in range(DISK_SIDES)])


def reach(ties, radius):
    if radius <= 0:
        return ties.dup()
    return ties.minkowski_sum(disk(radius)).merged()


def farthest(area, ties, low, high, step):
    # Bisect the smallest reach that covers the area. The sliver left at the
    # last uncovered reach marks where the farthest point lies.
    outside = area - reach(ties, low)
    while high - low > step:
        middle = (low + high) // 2
        rest = area - reach(ties, middle)
        if rest.is_empty():
            high = middle
        else:
            low, outside = middle, rest
    return high, outside


def corners(box):
    return [db.Point(box.left, box.bottom), db.Point(box.right, box.bottom),
            db.Point(box.left, box.top), db.Point(box.right, box.top)]


# The farthest corner of an area from one vertex of a tie bounds the worst
# distance from above, and only ties within that bound of the area can be
# nearest. Each area is bisected against those ties alone, because booleans
# against the reach of every tie in the core are slow. The bound is raised
# by 0.1 % to clear the understatement of the polygon disk.
def latchup(regions, dbu):
    nplus = (regions["Activ"] - regions["pSD"] - regions["nSD.block"] - regions["NWell"]).merged()
    pplus = regions["Activ"] & regions["pSD"]
    ties = (pplus - regions["NWell"] - regions["PWell.block"]).merged().overlapping(regions["Cont"])

    limit = round(TIE_REACH_UM / dbu)
    step = max(1, round(BISECTION_UM / dbu))
    violations = []

    if nplus.is_empty():
        return 0.0, violations, nplus.count(), ties.count()

    if ties.is_empty():
        for island in nplus.each():
            center = island.bbox().center()
            violations.append((center.x * dbu, center.y * dbu, None))
        return NO_TIE_UM, violations, nplus.count(), 0

    bad = nplus.interacting(nplus - reach(ties, limit))
    if bad.is_empty():
        worst, _ = farthest(nplus, ties, 0, limit, step)
        return worst * dbu, violations, nplus.count(), ties.count()

    anchors = [next(polygon.each_point_hull()) for polygon in ties.each()]
    worst = 0
    for island in bad.each():
        area = db.Region(island)
        box = island.bbox()
        bound = min(max(corner.distance(anchor) for corner in corners(box)) for anchor in anchors)
        high = math.ceil(bound * 1.001) + step
        near = ties.interacting(db.Region(box.enlarged(high, high)))
        distance, outside = farthest(area, near, limit, high, step)
        center = outside.bbox().center()
        violations.append((center.x * dbu, center.y * dbu, distance * dbu))
        worst = max(worst, distance)
    return worst * dbu, violations, nplus.count(), ties.count()


# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------

def parallel_run(edge, other):
    dx, dy = edge.dx(), edge.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return 0
    ends = sorted(((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length
                  for point in (other.p1, other.p2))
    return max(0.0, min(length, ends[1]) - max(0.0, ends[0]))


# Wide-line boundaries by the line they lie on, so that a Manhattan edge
# is clipped to them without a boolean over the whole layer
def boundary_index(wide):
    lines = {}
    slanted = db.Edges()
    for edge in wide.edges().each():
        if edge.dy() == 0:
            lines.setdefault((0, edge.y1), []).append(sorted((edge.x1, edge.x2)))
        elif edge.dx() == 0:
            lines.setdefault((1, edge.x1), []).append(sorted((edge.y1, edge.y2)))
        else:
            slanted.insert(edge)
    return lines, slanted


def wide_parts(edge, lines, slanted):
    if edge.dy() == 0:
        low, high = sorted((edge.x1, edge.x2))
        return [db.Edge(max(low, start), edge.y1, min(high, end), edge.y1)
                for start, end in lines.get((0, edge.y1), []) if min(high, end) > max(low, start)]
    if edge.dx() == 0:
        low, high = sorted((edge.y1, edge.y2))
        return [db.Edge(edge.x1, max(low, start), edge.x1, min(high, end))
                for start, end in lines.get((1, edge.x1), []) if min(high, end) > max(low, start)]
    return list((db.Edges([edge]) & slanted).each())


def wide_run(pair, lines, slanted):
    longest = 0
    for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
        for part in wide_parts(edge, lines, slanted):
            longest = max(longest, parallel_run(part, other))
    return longest


def group_by_marker(found, markers, cell):
    buckets = {}
    for item in found:
        center = item[0].bbox().center()
        buckets.setdefault((center.x // cell, center.y // cell), []).append(item)
    for marker in markers.each():
        box = marker.bbox()
        inside = []
        for column in range(box.left // cell, box.right // cell + 1):
            for row in range(box.bottom // cell, box.top // cell + 1):
                inside += [item for item in buckets.get((column, row), []) if box.contains(item[0].bbox().center())]
        yield box, inside


# A line is wide where it survives an opening by half the width (shrink,
# then grow back), so a line of exactly the threshold width is not wide.
# The space or notch is checked on the whole layer with the projection
# metric, and a pair counts where the part of one edge that bounds a wide
# line runs beside the other edge for more than the threshold. Checking the
# layer against its own wide part instead loses every space between two wide
# lines, because the coincident edges shield each other.
def spacing(regions, dbu):
    violations = []
    for rule, layer, width, run, space in SPACING_RULES:
        metal = regions[layer]
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue

        run_dbu = round(run / dbu)
        pairs = metal.space_check(round(space / dbu), False, db.Metrics.Projection, None, run_dbu + 1, None)
        lines, slanted = boundary_index(wide)
        found = []
        for pair in pairs.each():
            length = wide_run(pair, lines, slanted)
            if length > run_dbu:
                found.append((pair, pair.distance(), length))
        if not found:
            continue

        markers = db.Region([item[0].polygon(0) for item in found]).merged()
        for box, inside in group_by_marker(found, markers, round(GRID_UM / dbu)):
            center = box.center()
            violations.append((rule, layer, center.x * dbu, center.y * dbu,
                               min(item[1] for item in inside) * dbu,
                               max(item[2] for item in inside) * dbu,
                               width, space))
    return violations


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def check(arguments):
    table = read_layer_table(arguments.layers or kit_layer_table())
    layers = needed_layers(table)
    layout, top = read_layout(arguments.gds, arguments.top)
    regions = flat_regions(layout, top, layers)
    dbu = layout.dbu

    for name in ("Activ", "Metal1"):
        if regions[name].is_empty():
            layer, datatype = layers[name]
            raise RuleError(f"no shapes on {name} ({layer}/{datatype}) in {arguments.top}")

    worst, lub, islands, ties = latchup(regions, dbu)
    wide = spacing(regions, dbu)

    print(f"layout_rules.lub_nplus_areas {islands}")
    print(f"layout_rules.lub_ties {ties}")
    print(f"layout_rules.lub_worst_um {worst:.2f}")
    print(f"layout_rules.lub_violations {len(lub)}")
    print(f"layout_rules.wide_space_violations {len(wide)}")

    lub.sort(key=lambda item: -math.inf if item[2] is None else -item[2])
    for x, y, distance in lub:
        measured = "no substrate tie in the cell" if distance is None else f"{distance:.2f} um from the nearest substrate tie"
        print(f"violation LU.b Activ at {x:.3f},{y:.3f}: N+ {measured}, at most {TIE_REACH_UM:.2f} um")
    for rule, layer, x, y, distance, length, width, space in wide:
        print(f"violation {rule} {layer} at {x:.3f},{y:.3f}: space {distance:.3f} um over a run of "
              f"{length:.3f} um beside a line wider than {width:.2f} um, at least {space:.3f} um")

    return 1 if lub or wide else 0


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--layers", help="KLayout layer properties file in place of the kit's")
    arguments = parser.parse_args()
    try:
        return check(arguments)
    except RuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
