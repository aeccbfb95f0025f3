import argparse
import bisect
import math
import sys
from collections import defaultdict
from pathlib import Path
from typing import NamedTuple

from ginra.measure import MeasureError

try:
    import gdstk
except ImportError:
    gdstk = None

# Every length below is in nm, the unit the layout is read in.
NM = 1000  # a micrometre

# KIT LAYERS (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)


class WideRule(NamedTuple):
    width: int  # the line is wide when wider than this
    run: int  # the rule applies to a parallel run longer than this
    space: int


# WIDE-LINE SPACING
# M1.e, M1.f, Mn.e, Mn.f and TM2.bR of the kit's BEOL decks. TM2.bR is a recommended rule in the
# kit, which runs it only on request, and it is binding here.
METAL_RULES = {
    "metal1": ((8, 0), (WideRule(300, 1000, 220), WideRule(10000, 10000, 600))),
    "metal2": ((10, 0), (WideRule(390, 1000, 240), WideRule(10000, 10000, 600))),
    "metal3": ((30, 0), (WideRule(390, 1000, 240), WideRule(10000, 10000, 600))),
    "metal4": ((50, 0), (WideRule(390, 1000, 240), WideRule(10000, 10000, 600))),
    "metal5": ((67, 0), (WideRule(390, 1000, 240), WideRule(10000, 10000, 600))),
    "topmetal2": ((134, 0), (WideRule(5000, 50000, 5000),)),
}

# LATCH-UP
LU_B = 20 * NM
ARC_SAG = 1  # largest depth of a chord below its arc when a tie is grown


class Space(NamedTuple):
    place: tuple  # x0, x1, y0, y1 of the clear gap
    distance: int
    run: int
    required: int


def um(length):
    return length / NM


def where(x0, y0, x1, y1):
    return f"({um(x0):.3f}, {um(y0):.3f}) to ({um(x1):.3f}, {um(y1):.3f}) um"


# LAYOUT

def read_layout(path, cell_name=None):
    """Flattened polygons of one cell by (layer, datatype), in whole nm."""
    if gdstk is None:
        raise MeasureError("gdstk is not installed")
    if not Path(path).is_file():
        raise MeasureError(f"{path} does not exist")
    try:
        library = gdstk.read_gds(str(path), unit=1e-9)
    except (OSError, RuntimeError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    if cell_name is None:
        tops = library.top_level()
        if len(tops) != 1:
            raise MeasureError(f"{path} has {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    else:
        cells = [c for c in library.cells if c.name == cell_name]
        if not cells:
            raise MeasureError(f"{path} has no cell '{cell_name}'")
        cell = cells[0]

    layers = defaultdict(list)
    for polygon in cell.get_polygons():
        points = [(round(x), round(y)) for x, y in polygon.points]
        layers[(polygon.layer, polygon.datatype)].append(points)
    return layers


# INTERVALS

def merge(intervals):
    merged = []
    for low, high in sorted(intervals):
        if low >= high:
            continue
        if merged and low <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], high))
        else:
            merged.append((low, high))
    return merged


def intersect(first, second):
    return [(max(a, c), min(b, d)) for a, b in first for c, d in second if max(a, c) < min(b, d)]


def subtract(intervals, cuts):
    for low, high in cuts:
        pieces = [piece for a, b in intervals for piece in ((a, min(b, low)), (max(a, high), b))]
        intervals = [(a, b) for a, b in pieces if a < b]
    return intervals


# RECTANGLES

def rectangles(polygons, name):
    """Disjoint rectangles (x0, x1, y0, y1) covering the union of Manhattan polygons."""
    shapes = []
    for points in polygons:
        horizontal = []
        for (xa, ya), (xb, yb) in zip(points, points[1:] + points[:1]):
            if xa != xb and ya != yb:
                raise MeasureError(f"{name} has a non-Manhattan edge at ({um(xa):.3f}, {um(ya):.3f}) um, "
                                   "only Manhattan metal is measured")
            if ya == yb and xa != xb:
                horizontal.append((min(xa, xb), max(xa, xb), ya))
        if horizontal:
            shapes.append(horizontal)
    xs = sorted({x for edges in shapes for x0, x1, _ in edges for x in (x0, x1)})

    # vertical slabs, even-odd inside each polygon
    slabs = defaultdict(list)
    for edges in shapes:
        left = min(x0 for x0, _, _ in edges)
        right = max(x1 for _, x1, _ in edges)
        for i in range(bisect.bisect_left(xs, left), bisect.bisect_left(xs, right)):
            middle = (xs[i] + xs[i + 1]) / 2
            ys = sorted(y for x0, x1, y in edges if x0 < middle < x1)
            slabs[i] += zip(ys[0::2], ys[1::2])

    # equal intervals of neighbouring slabs join
    found, running = [], {}
    for i in range(len(xs) - 1):
        current = {interval: running.get(interval, xs[i]) for interval in merge(slabs.get(i, []))}
        found += [(start, xs[i], *interval) for interval, start in running.items() if interval not in current]
        running = current
    found += [(start, xs[-1], *interval) for interval, start in running.items()]
    return found


def turn(rectangle, direction):
    """Rectangle in the frame where direction 0 (+x), 1 (-x), 2 (+y) or 3 (-y) points along +x."""
    x0, x1, y0, y1 = rectangle
    return [rectangle, (-x1, -x0, y0, y1), (y0, y1, x0, x1), (-y1, -y0, x0, x1)][direction]


def turn_back(rectangle, direction):
    x0, x1, y0, y1 = rectangle
    return [rectangle, (-x1, -x0, y0, y1), (y0, y1, x0, x1), (y0, y1, -x1, -x0)][direction]


def facing_edges(rectangles):
    """Boundary edges facing +x, as {x: [(y0, y1), ...]}."""
    starts = defaultdict(list)
    for x0, _, y0, y1 in rectangles:
        starts[x0].append((y0, y1))
    edges = defaultdict(list)
    for _, x1, y0, y1 in rectangles:
        edges[x1] += subtract([(y0, y1)], starts.get(x1, []))
    return {x: merge(pieces) for x, pieces in edges.items() if pieces}


def clear_gaps(wide, metal):
    """Gaps (x0, x1, y0, y1) from a +x edge of wide metal to the first metal it faces.

    Metal between the two edges shields that part of the run, as in the kit's default shielded checks.
    """
    metal_edges = facing_edges(metal)
    ordered = sorted(metal)
    starts = [r[0] for r in ordered]
    for x, intervals in facing_edges(wide).items():
        for edge in intersect(intervals, metal_edges.get(x, [])):
            open_parts = [edge]
            i = bisect.bisect_right(starts, x)
            while open_parts and i < len(ordered):
                # rectangles that start at one x form one facing edge
                start, seen = starts[i], []
                while i < len(ordered) and starts[i] == start:
                    seen.append(ordered[i][2:])
                    i += 1
                for low, high in merge(intersect(open_parts, seen)):
                    yield (x, start, low, high)
                open_parts = subtract(open_parts, seen)


def wide_spaces(polygons, rules, name, keep_out=()):
    """Every clear space beside a wide line whose run is long enough, with its required value.

    The kit reports only the spaces below the value. Every space is kept here, so its margin can be given.
    """
    metal = rectangles(polygons, name)
    turned_metal = [[turn(r, direction) for r in metal] for direction in range(4)]
    drawn = gdstk.boolean(polygons, keep_out, "not", precision=1) if keep_out else polygons
    spaces = {}
    for rule in rules:
        # opening by the rule width, as the kit's sized(-w/2).sized(w/2)
        eroded = gdstk.offset(drawn, -rule.width // 2, join="miter", precision=1, use_union=True)
        opened = gdstk.offset(eroded, rule.width // 2, join="miter", precision=1, use_union=True)
        wide = rectangles([[(round(x), round(y)) for x, y in p.points] for p in opened], name)

        for direction in range(4):
            turned_wide = [turn(r, direction) for r in wide]
            for gap in clear_gaps(turned_wide, turned_metal[direction]):
                x0, x1, y0, y1 = gap
                if y1 - y0 <= rule.run:
                    continue
                place = turn_back(gap, direction)
                required = max(rule.space, spaces[place].required if place in spaces else 0)
                spaces[place] = Space(place, x1 - x0, y1 - y0, required)
    return list(spaces.values())


# LATCH-UP

def latchup_regions(layers):
    """N+ Activ in PWell and the pSD-PWell ties, as layers_def.drc and ihp-sg13g2.drc derive them.

    The 1 nm gap that the kit cuts from PWell along the DigiSub edge is left out.
    """
    activ = layers[ACTIV]
    outside = layers[NWELL] + layers[PWELL_BLOCK]
    nplus = gdstk.boolean(activ, layers[PSD] + layers[NSD_BLOCK], "not", precision=1)
    areas = gdstk.boolean(nplus, outside, "not", precision=1)
    ties = gdstk.boolean(gdstk.boolean(activ, layers[PSD], "and", precision=1), outside, "not", precision=1)
    return areas, ties


def beyond(area, ties, distance):
    """Part of area farther than distance from every tie."""
    points = max(8, math.ceil(math.pi / math.acos(1 - ARC_SAG / distance))) if distance > ARC_SAG else 8
    grown = gdstk.offset(ties, distance, join="round", tolerance=points, precision=1, use_union=True)
    return gdstk.boolean(area, grown, "not", precision=1)


def worst_distance(area, ties):
    """Largest distance from a point of area to the nearest tie, to 1 nm.

    The chords of the grown ties lie inside their arcs, so the figure errs high by ARC_SAG at most.
    """
    if not ties:
        return math.inf
    high = NM
    while beyond(area, ties, high):
        high *= 2
    low = 0
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(area, ties, middle):
            low = middle
        else:
            high = middle
    return high


# FIGURES

def measure_layout(layers):
    """Figures and violation messages of LU.b and the wide-line spaces."""
    figures, violations, notes = {}, [], []

    # LU.b
    # The kit flags an N+ area only when no part of it reaches the ties grown by 20 um in 0.5 um
    # octagon steps. Here every point of the area must lie within 20 um, which is stricter.
    areas, ties = latchup_regions(layers)
    figures["lub_areas"] = len(areas)
    if areas:
        distances = [worst_distance(area, ties) for area in areas]
        figures["lub_worst_um"] = um(max(distances))
        figures["lub_margin_um"] = um(LU_B - max(distances))
        figures["lub_violations"] = sum(1 for d in distances if d > LU_B)
        for area, distance in zip(areas, distances):
            if distance > LU_B:
                far = beyond(area, ties, LU_B) if ties else [area]
                xs = [x for polygon in far for x, _ in polygon.points]
                ys = [y for polygon in far for _, y in polygon.points]
                x0, y0, x1, y1 = min(xs), min(ys), max(xs), max(ys)
                violations.append(f"LU.b: N+ Activ at {where(x0, y0, x1, y1)} lies {um(distance):.3f} um "
                                  f"from the nearest tie, above {um(LU_B):g} um")
    else:
        figures["lub_violations"] = 0
        notes.append("LU.b measured nothing: no N+ Activ outside a well")

    # wide-line spaces
    for name, (layer, rules) in METAL_RULES.items():
        keep_out = layers[IND] if name == "topmetal2" else ()
        spaces = wide_spaces(layers[layer], rules, name, keep_out) if layers[layer] else []
        failing = [s for s in spaces if s.distance < s.required]
        figures[f"{name}_wide_spaces"] = len(spaces)
        if spaces:
            figures[f"{name}_margin_um"] = um(min(s.distance - s.required for s in spaces))
        figures[f"{name}_violations"] = len(failing)
        for s in sorted(failing):
            x0, x1, y0, y1 = s.place
            violations.append(f"{name}: space {um(s.distance):.3f} um below {um(s.required):.3f} um "
                              f"over a run of {um(s.run):.3f} um at {where(x0, y0, x1, y1)}")

    figures["violations"] = len(violations)
    return figures, violations, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ginra.rules",
                                     description="Measure LU.b and the wide-line spaces of a GDS cell.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    args = parser.parse_args(argv)

    # Every figure is computed before the first is printed, so a failing check leaves stdout empty.
    try:
        figures, violations, notes = measure_layout(read_layout(args.gds, args.cell))
    except MeasureError as error:
        print(f"ginra.rules: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    for line in notes + violations:
        print(line, file=sys.stderr)
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
