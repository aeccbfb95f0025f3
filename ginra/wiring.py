import argparse
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

from ginra.measure import MeasureError

try:
    import klayout.db as db
except ImportError:
    db = None

# METAL STACK, BOTTOM UP (layer, datatype)
STACK = [
    ("metal1", (8, 0)), ("via1", (19, 0)), ("metal2", (10, 0)), ("via2", (29, 0)), ("metal3", (30, 0)),
    ("via3", (49, 0)), ("metal4", (50, 0)), ("via4", (66, 0)), ("metal5", (67, 0)), ("topvia1", (125, 0)),
    ("topmetal1", (126, 0)), ("topvia2", (133, 0)), ("topmetal2", (134, 0)),
]
METALS = [name for name, _ in STACK[0::2]]
VIAS = [name for name, _ in STACK[1::2]]

# RESISTANCE
# Typical values of the kit's Magic extraction deck, libs.tech/magic/ihp-sg13g2-extract.tech ("resist"
# in milliohm per square, "contact" in milliohm per cut). The sheet values equal those of the metal
# resistors in libs.tech/klayout/tech/lvs/rule_decks/res_extraction.lvs.
SHEET = {"metal1": 0.110, "metal2": 0.088, "metal3": 0.088, "metal4": 0.088, "metal5": 0.088,
         "topmetal1": 0.018, "topmetal2": 0.011}  # ohm per square
CUT = {"via1": 9.0, "via2": 9.0, "via3": 9.0, "via4": 9.0, "topvia1": 2.2, "topvia2": 1.1}  # ohm per cut

WINDOW = 20.0  # um around a route, where its metal is looked for


class Wiring:
    """The metal and vias of one cell, flattened, with the nets they form on their own.

    Contacts, diffusion and the substrate are left out, so two shapes share a net only through metal.
    """

    def __init__(self, path, cell=None):
        if db is None:
            raise MeasureError("the klayout module is not installed")
        if not Path(path).is_file():
            raise MeasureError(f"{path} does not exist")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise MeasureError(f"cannot read {path}: {error}") from None
        if cell is None:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                raise MeasureError(f"{path} has {len(tops)} top cells")
            self.cell = tops[0]
        else:
            self.cell = self.layout.cell(cell)
            if self.cell is None:
                raise MeasureError(f"{path} has no cell {cell}")
        self.dbu = self.layout.dbu

        self.regions = {}
        for name, (layer, datatype) in STACK:
            index = self.layout.find_layer(layer, datatype)
            shapes = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))
            self.regions[name] = shapes.merged()

        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.cell, []))
        self.layers = {}
        for name, (layer, datatype) in STACK:
            index = self.layout.find_layer(layer, datatype)
            if index is None:
                index = self.layout.layer(layer, datatype)
            self.layers[name] = self.l2n.make_layer(index, name)
            self.l2n.connect(self.layers[name])
        for lower, via, upper in zip(METALS, VIAS, METALS[1:]):
            self.l2n.connect(self.layers[lower], self.layers[via])
            self.l2n.connect(self.layers[via], self.layers[upper])
        self.l2n.extract_netlist()

    # CONNECTIVITY

    def net(self, metal, x, y):
        """The net of the metal at (x, y) um, or None where there is no metal."""
        self.check_metal(metal)
        net = self.l2n.probe_net(self.layers[metal], db.DPoint(x, y))
        return None if net is None else (net.circuit().name, net.cluster_id)

    def connected(self, first, second):
        """True when two (metal, x, y) points share a net through metal and vias alone."""
        nets = [self.net(*point) for point in (first, second)]
        for net, point in zip(nets, (first, second)):
            if net is None:
                raise MeasureError(f"no {point[0]} at ({point[1]}, {point[2]}) um")
        return nets[0] == nets[1]

    # RESISTANCE

    def resistance(self, points):
        """Ohms along a route's centre line, given as (metal, x, y) points in um.

        Two points on one metal are a straight run, whose squares are counted from the metal's drawn
        width across the line. A change of metal at one point is a via stack, and each via level there
        counts its cuts under both metals in parallel.
        """
        if len(points) < 2:
            raise MeasureError("a route needs two points at least")
        total = 0.0
        for (metal, x0, y0), (other, x1, y1) in zip(points, points[1:]):
            if metal == other:
                total += self.run(metal, x0, y0, x1, y1)
            elif (x0, y0) == (x1, y1):
                total += self.stack(metal, other, x0, y0)
            else:
                raise MeasureError(f"{metal} at ({x0}, {y0}) and {other} at ({x1}, {y1}) are neither a run nor a stack")
        return total

    def run(self, metal, x0, y0, x1, y1):
        self.check_metal(metal)
        if x0 != x1 and y0 != y1:
            raise MeasureError(f"the {metal} run from ({x0}, {y0}) to ({x1}, {y1}) is not straight")
        along_x = y0 == y1
        start, stop = sorted((x0, x1) if along_x else (y0, y1))
        across = y0 if along_x else x0
        if along_x:
            window = db.DBox(start - 1.0, across - WINDOW, stop + 1.0, across + WINDOW)
        else:
            window = db.DBox(across - WINDOW, start - 1.0, across + WINDOW, stop + 1.0)
        local = self.regions[metal] & db.Region(window.to_itype(self.dbu))

        # The width changes only at a polygon's corner, so it is taken once between each pair of corners.
        corners = {start, stop}
        for polygon in local.each():
            for point in polygon.each_point_hull():
                value = (point.x if along_x else point.y) * self.dbu
                if start < value < stop:
                    corners.add(value)
        corners = sorted(corners)
        total = 0.0
        for low, high in zip(corners, corners[1:]):
            middle = (low + high) / 2
            width = self.width(local, along_x, middle, across)
            if width is None:
                where = (middle, across) if along_x else (across, middle)
                raise MeasureError(f"the route leaves {metal} at ({where[0]:.3f}, {where[1]:.3f}) um")
            total += SHEET[metal] * (high - low) / width
        return total

    def width(self, local, along_x, position, across):
        """The metal's extent across the line at one position, on the piece under the line."""
        step = 1
        spot = round(position / self.dbu)
        if along_x:
            line = db.Box(spot, local.bbox().bottom, spot + step, local.bbox().top)
        else:
            line = db.Box(local.bbox().left, spot, local.bbox().right, spot + step)
        target = round(across / self.dbu)
        for piece in (local & db.Region(line)).each():
            box = piece.bbox()
            low, high = (box.bottom, box.top) if along_x else (box.left, box.right)
            if low <= target <= high:
                return (high - low) * self.dbu
        return None

    def stack(self, metal, other, x, y):
        self.check_metal(metal)
        self.check_metal(other)
        low, high = sorted((METALS.index(metal), METALS.index(other)))
        total = 0.0
        point = db.DPoint(x, y).to_itype(self.dbu)
        spot = db.Region(db.Box(point, point).enlarged(1, 1))
        window = db.Region(db.DBox(x - WINDOW, y - WINDOW, x + WINDOW, y + WINDOW).to_itype(self.dbu))
        for level in range(low, high):
            lower, via, upper = METALS[level], VIAS[level], METALS[level + 1]
            pads = []
            for name in (lower, upper):
                piece = (self.regions[name] & window).interacting(spot)
                if piece.is_empty():
                    raise MeasureError(f"no {name} under the via stack at ({x}, {y}) um")
                pads.append(piece)
            cuts = (self.regions[via] & window & pads[0] & pads[1]).count()
            if cuts == 0:
                raise MeasureError(f"no {via} between {lower} and {upper} at ({x}, {y}) um")
            total += CUT[via] / cuts
        return total

    def check_metal(self, metal):
        if metal not in METALS:
            raise MeasureError(f"{metal} is not a metal of the kit's stack")


# ANTENNA REPORT

def antenna_violations(path):
    """Counter of rule names over the items of the kit's antenna report (a KLayout lyrdb)."""
    if not Path(path).is_file():
        raise MeasureError(f"{path} does not exist, so the antenna deck did not run")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise MeasureError(f"{path} is not a KLayout report database")
    found = Counter()
    for item in items.findall("item"):
        category = item.findtext("category")
        if category is None:
            raise MeasureError(f"{path} has an item with no rule")
        found[category.strip().strip("'")] += 1
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ginra.wiring")
    commands = parser.add_subparsers(dest="command", required=True)
    antenna = commands.add_parser("antenna", help="count the violations in the kit's antenna report")
    antenna.add_argument("report")
    args = parser.parse_args(argv)

    try:
        violations = antenna_violations(args.report)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for rule, count in sorted(violations.items()):
        print(f"{rule} = {count}")
    print(f"antenna_violations = {sum(violations.values())}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
