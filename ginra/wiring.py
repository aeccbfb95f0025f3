import argparse
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path
from typing import NamedTuple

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


# LEF OBSTRUCTIONS AND PINS

LEF_METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
PIN_BAND = 5.0  # um above the bottom edge, where the pins and their access gaps lie

# Direction and use of each pin of the macro, set as Magic port properties before lef write.
LEF_PINS = {
    "vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"),
    "vref": ("INPUT", "ANALOG"), "fb": ("INPUT", "ANALOG"), "out": ("OUTPUT", "ANALOG"),
    "pd": ("INPUT", "SIGNAL"), **{f"b{bit}": ("INPUT", "SIGNAL") for bit in range(8)},
}
SUPPLIES = [name for name, (_, use) in LEF_PINS.items() if use in ("POWER", "GROUND")]

# Mirrored copies keep every rule and every matched group of the macro, and the pins stay on one edge.
LEF_SYMMETRY = "X Y"


class LefMacro(NamedTuple):
    width: float
    height: float
    obstructions: dict  # layer: [(x0, y0, x1, y1)]
    pins: dict  # name: {"DIRECTION": ..., "USE": ...}
    symmetry: str


def lef_macro(path, name):
    """SIZE, SYMMETRY, each pin's DIRECTION and USE, and the OBS rectangles of one macro in a LEF."""
    if not Path(path).is_file():
        raise MeasureError(f"{path} does not exist, so no LEF was written")
    words = Path(path).read_text().replace(";", " ; ").split()
    pairs = [words[index:index + 2] for index in range(len(words) - 1)]
    if ["MACRO", name] not in pairs or ["END", name] not in pairs:
        raise MeasureError(f"{path} holds no complete macro {name}")
    start = pairs.index(["MACRO", name])
    size, obstructions, pins, symmetry = None, {}, {}, ""
    layer, inside, pin = None, False, None
    index = start
    try:
        while index < len(words):
            word = words[index]
            if word == "END" and words[index + 1] == name:
                break
            if word == "SIZE":
                size = (float(words[index + 1]), float(words[index + 3]))
            elif word == "SYMMETRY" and pin is None:
                symmetry = " ".join(words[index + 1:words.index(";", index)])
            elif word == "PIN" and not inside:
                pin = words[index + 1]
                pins[pin] = {}
                index += 1
            elif pin is not None and word == "END" and words[index + 1] == pin:
                pin = None
                index += 1
            elif pin is not None and word in ("DIRECTION", "USE"):
                pins[pin][word] = words[index + 1]
            elif word == "OBS":
                inside = True
            elif inside and word == "END":
                inside = False
            elif inside and word == "LAYER":
                layer = words[index + 1]
                obstructions.setdefault(layer, [])
            elif inside and word == "RECT":
                obstructions[layer].append(tuple(float(value) for value in words[index + 1:index + 5]))
            index += 1
    except (ValueError, IndexError, KeyError):
        raise MeasureError(f"cannot read the macro {name} in {path}") from None
    if size is None:
        raise MeasureError(f"the macro {name} in {path} has no SIZE")
    return LefMacro(size[0], size[1], obstructions, pins, symmetry)


def lef_open_area(path, name):
    """{routing layer: um2 of the outline above the pin band that no obstruction of that layer covers}"""
    if db is None:
        raise MeasureError("the klayout module is not installed")
    macro = lef_macro(path, name)
    scale = 1000
    found = {}
    for layer in LEF_METALS:
        covered = db.Region()
        for x0, y0, x1, y1 in macro.obstructions.get(layer, []):
            covered.insert(db.Box(round(x0 * scale), round(y0 * scale), round(x1 * scale), round(y1 * scale)))
        outline = db.Region(db.Box(0, round(PIN_BAND * scale), round(macro.width * scale),
                                   round(macro.height * scale)))
        found[layer] = (outline - covered).area() / scale ** 2
    return found


def lef_pin_errors(path, name, wanted=None):
    """What differs from the wanted pins (default LEF_PINS) and symmetry in one macro of a LEF."""
    wanted = LEF_PINS if wanted is None else wanted
    macro = lef_macro(path, name)
    errors = []
    for pin, (direction, use) in wanted.items():
        if pin not in macro.pins:
            errors.append(f"pin {pin} is missing")
            continue
        found = (macro.pins[pin].get("DIRECTION"), macro.pins[pin].get("USE"))
        if found != (direction, use):
            errors.append(f"pin {pin} has DIRECTION {found[0]} and USE {found[1]}, not {direction} and {use}")
    errors += [f"pin {pin} is not one of the macro's pins" for pin in macro.pins if pin not in wanted]
    if macro.symmetry != LEF_SYMMETRY:
        errors.append(f"SYMMETRY is '{macro.symmetry}', not '{LEF_SYMMETRY}'")
    return errors


def magic_lef_script(gds, lef, name="ginra"):
    """Magic commands that read the GDS, set each pin's class and use, and write the LEF.

    Magic's port command needs a box to act at all, and it only prints a message for a name that has
    no port, so the script checks each name and stops with exit status 1.
    """
    lines = ["gds readonly true", f"gds read {gds}", f"load {name}", "box values 0 0 1 1", "select clear",
             "proc pin_properties {name class use} {",
             "    if {[port $name name] ne $name} {",
             "        puts stderr \"no pin $name\"",
             "        exit 1",
             "    }",
             "    port $name class $class",
             "    port $name use $use",
             "}"]
    for pin, (direction, use) in LEF_PINS.items():
        lines.append(f"pin_properties {pin} {direction.lower()} {use.lower()}")
    lines += [f'property LEFsymmetry "{LEF_SYMMETRY}"', f"lef write {lef} -hide -pinonly", "quit -noprompt"]
    return "\n".join(lines) + "\n"


# ROUTING IN A CHIP FLOW
# layout/lef_route.tcl places the macro in a top cell and routes its signal pins with OpenROAD. It
# writes route.rpt as it goes, the detailed router writes drc.rpt, and the log is OpenROAD's output.

ROUTE_WARNINGS = {  # known warnings that concern no design
    "ODB-0220": "NOWIREEXTENSIONATPIN is obsolete",
    "ORD-2011": "the macro has no liberty cell",
    "GRT-0300": "no timing, so no critical nets",
    "DRT-0349": "the technology LEF's LEF58_ENCLOSURE without a cut class",
}


def read_figures(path):
    """{name: text} of the 'name = value' lines in a file."""
    found = {}
    for line in Path(path).read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name.strip()] = value.strip()
    return found


def route_findings(folder, status=0):
    """(figures, problems) of one run of layout/lef_route.tcl in folder, given OpenROAD's exit status."""
    folder = Path(folder)
    log, report, markers = folder / "openroad.log", folder / "route.rpt", folder / "drc.rpt"
    for path in (log, report):
        if not path.is_file() or not path.read_text().strip():
            raise MeasureError(f"{path} is missing or empty, so OpenROAD did not run")
    text = log.read_text()
    if "OpenROAD" not in text.splitlines()[0]:
        raise MeasureError(f"{log} is not an OpenROAD log")
    problems = []
    if status != 0:
        problems.append(f"OpenROAD exited with status {status}")
    figures = read_figures(report)
    if figures.get("route_check") != "done":
        problems.append(f"{report} stops before its end, so the script did not finish")
    for line in text.splitlines():
        stripped = line.strip()
        if "[ERROR" in stripped or stripped.startswith("Error"):
            problems.append(stripped)
        elif "[WARNING" in stripped:
            code = stripped.split("[WARNING", 1)[1].split("]", 1)[0].strip()
            if code not in ROUTE_WARNINGS:
                problems.append(stripped)

    counts = [line.rsplit("=", 1)[1].strip(" .") for line in text.splitlines() if "Number of violations =" in line]
    if not counts:
        problems.append("the detailed router reported no violation count")
    elif int(counts[-1]) != 0:
        problems.append(f"the detailed router ended with {counts[-1]} violations")
    if not markers.is_file():
        problems.append(f"{markers} is missing")
        violations = None
    else:
        violations = markers.read_text().count("violation type:")
        if violations:
            problems.append(f"{markers} lists {violations} violations")

    for supply in SUPPLIES:
        use = LEF_PINS[supply][1]
        if figures.get(f"use_{supply}") != use:
            problems.append(f"{supply} reads as {figures.get(f'use_{supply}')} in OpenROAD, not {use}")
    signals = [pin for pin in LEF_PINS if pin not in SUPPLIES]
    unrouted = [pin for pin in signals if figures.get(f"routed_{pin}") != "1"]
    if unrouted:
        problems.append(f"unrouted nets: {' '.join(unrouted)}")
    if figures.get("signal_nets") != str(len(signals)):
        problems.append(f"OpenROAD found {figures.get('signal_nets')} signal nets, not {len(signals)}")
    return {"route_signal_nets": len(signals), "route_routed_nets": len(signals) - len(unrouted),
            "route_violations": violations}, problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ginra.wiring")
    commands = parser.add_subparsers(dest="command", required=True)
    antenna = commands.add_parser("antenna", help="count the violations in the kit's antenna report")
    antenna.add_argument("report")
    lef = commands.add_parser("lef", help="the open area of each routing layer and the pins of a macro's LEF")
    lef.add_argument("lef")
    lef.add_argument("--macro", default="ginra")
    magic = commands.add_parser("magic", help="print the Magic script that writes the macro's LEF")
    magic.add_argument("gds")
    magic.add_argument("lef")
    route = commands.add_parser("route", help="judge a run of layout/lef_route.tcl")
    route.add_argument("folder")
    route.add_argument("--status", type=int, required=True, help="OpenROAD's exit status")
    args = parser.parse_args(argv)

    if args.command == "magic":
        print(magic_lef_script(args.gds, args.lef), end="")
        return 0
    try:
        if args.command == "lef":
            areas = lef_open_area(args.lef, args.macro)
            errors = lef_pin_errors(args.lef, args.macro)
        elif args.command == "route":
            figures, problems = route_findings(args.folder, args.status)
        else:
            violations = antenna_violations(args.report)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if args.command == "lef":
        for layer, area in areas.items():
            print(f"open_um2_{layer} = {area:.3f}")
        opened = [layer for layer, area in areas.items() if area > 0.0]
        print(f"lef_open_layers = {len(opened)}")
        for error in errors:
            print(f"error: {error}", file=sys.stderr)
        print(f"lef_pin_errors = {len(errors)}")
        return 1 if opened or errors else 0
    if args.command == "route":
        for name, value in figures.items():
            print(f"{name} = {value}")
        for problem in problems:
            print(f"error: {problem}", file=sys.stderr)
        print(f"route_problems = {len(problems)}")
        return 1 if problems else 0
    for rule, count in sorted(violations.items()):
        print(f"{rule} = {count}")
    print(f"antenna_violations = {sum(violations.values())}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
