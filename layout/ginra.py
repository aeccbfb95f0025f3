import sys
from pathlib import Path
from typing import NamedTuple

sys.path.insert(0, str(Path(__file__).resolve().parent))

from kit import LAYERS, NOFILL, Block, db, snap  # noqa: E402

TOP = "ginra"
LEAVES = ("ladder", "bitswitch", "buffer", "bias")
PIN = 2
TEXT = 25

METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]
CUTS = {  # via below each metal: layer, size, space, enclosure by either metal (um)
    "metal2": ("via1", 0.19, 0.29, 0.05),
    "metal3": ("via2", 0.19, 0.29, 0.05),
    "metal4": ("via3", 0.19, 0.29, 0.05),
    "metal5": ("via4", 0.19, 0.29, 0.05),
    "topmetal1": ("topvia1", 0.42, 0.42, 0.42),
    "topmetal2": ("topvia2", 0.9, 1.06, 0.5),
}
THICK_PAD = 1.9  # TopVia2 with its enclosure, also above TopMetal1's minimum width
STACK_REACH = 2.4  # height of the pads above a rail's Metal1, which is narrower than TopVia1 needs

# TIE RING (um)
RING = (0.3, 1.1)  # Activ and Metal1 from the outer edge, pSD reaches the edge
FRAME = 0.3  # no-fill on every metal outside the ring

# COLUMNS (x, um)
# The supply and reference pins are 3.5 um wide and stand 2.5 um apart, well above TopMetal2's minimum
# width and space (2.0 um), because a chip's router found no access point on a 2.0 um pin.
WIDTH = 186.7
RAILS = {"vdd": (1.6, 5.1), "vss": (7.6, 11.1), "vref": (13.6, 17.1)}  # TopMetal2, pins at the bottom
STACK_RIGHT = 16.7  # via stacks under the rails stay left of the lad column
LAD_COLUMN = (17.5, 18.3)
LADDER_X = 18.7  # left end of the ladder's port stubs
ROW_X = 19.1
LEAF_X = 19.0  # bias and buffer outlines
TOP_COLUMNS = {"term": (8.3, 9.9), "leg6": (10.4, 12.0), "leg4": (12.5, 14.1), "leg2": (14.6, 16.2),
               "leg0": (16.7, 18.3)}
BOTTOM_COLUMNS = {"leg3": (8.6, 10.2), "leg5": (10.7, 12.3), "leg7": (12.8, 14.4), "leg1": (14.9, 16.5)}
FB_COLUMN = (167.5, 168.1)
OUT_COLUMN = (168.7, 169.3)
IBIAS_COLUMN = (169.9, 170.5)
BOTTOM_CODE_COLUMNS = {"b7": 171.5, "b5": 172.5, "b3": 173.5, "b1": 174.5}
TOP_CODE_COLUMNS = {"b6": 181.7, "b4": 182.5, "b2": 183.3, "b0": 184.1}
PD_COLUMN = 184.9
PD_PAD = (0.5, 1.3)  # via stack beyond each switch row's right end, from the end
PD_TAP = 0.4  # Metal2 from the bias's and buffer's pd pins
CODE_WIDTH = 0.4
SUPPLY_PIN = 3.0  # a pin at TopMetal2's minimum height draws DRT-0419 from the detailed router

# ROWS (y, um)
BIAS_Y = 2.6
BUFFER_Y = 41.6
LAD_TRACK = (140.0, 140.8)
LAD_SHIELD = (141.3, 141.9)  # vss on Metal3 between lad and the bottom row's code tracks
CODE_PITCH = 0.8
BOTTOM_CODE_FIRST = 142.4
TRACK_SPACE = 0.5
PAD_DEPTH = 3.0  # Metal2 pad under each leg column, from its port stub toward the tracks
LEG_PAD = 1.5  # Metal2 pad beyond each switch's leg pin
LEG_JOG = 8.0  # widest jog from a track to a leg pin
MARGIN = 0.5

# The farthest switch gets the track nearest the ladder and the column nearest it, so no route
# crosses another on Metal3. Tracks are listed from the ladder outward.
TOP_ORDER = ["term", "leg6", "leg4", "leg2", "leg0"]  # switches left to right
BOTTOM_ORDER = ["leg3", "leg5", "leg7", "leg1"]
TRACK_WIDTH = {"leg0": 2.4, "leg2": 2.0, "leg4": 2.0, "leg6": 1.6, "term": 1.6,
               "leg1": 2.4, "leg7": 2.0, "leg5": 1.6, "leg3": 1.6}
CODE_OF = {"leg0": "b0", "leg1": "b1", "leg2": "b2", "leg3": "b3", "leg4": "b4", "leg5": "b5", "leg6": "b6",
           "leg7": "b7"}

# BUFFER AND BIAS STRAPS (y in each leaf's own frame, um)
BUFFER_VSS_STRAP = 58.0  # TopMetal1, clear of the Miller capacitor's top plate
BUFFER_VDD_STRAP = 89.0
BUFFER_OUT_STUB = 4.0
BIAS_VDD_STRAP = (32.4, 33.7)
BIAS_VDD_VIAS = (5.0, 15.0)
BIAS_BRIDGES = [(10.0, 12.0), (60.0, 62.0), (95.0, 97.0)]  # Metal1 from the bias ring to the macro ring
BIAS_IBIAS_PAD = (0.6, 1.6)  # beyond the bias's right edge
LADDER_VSS_STRAP = (660.0, 669.0)

# Nets that benches probe or hold, labelled in the top cell. Flat extraction names the bias's
# inner nets after the instance, as xbias_rb.
BIAS_PROBES = {"rb": "xbias_rb", "n1": "xbias_n1", "n2": "xbias_n2", "s": "xbias_s"}


class Port(NamedTuple):
    metal: str
    box: db.DBox


def leaf_ports(layout, cell):
    """{net: [Port]} from the labels on metal of one leaf cell, each with its pin shape."""
    found = {}
    for metal in METALS:
        number = LAYERS[metal][0]
        text = layout.find_layer(number, TEXT)
        if text is None:
            continue
        pin = layout.find_layer(number, PIN)
        drawn = layout.find_layer(number, 0)
        for shape in cell.shapes(text).each():
            spot = shape.text.trans.disp.to_dtype(layout.dbu)
            point = db.DPoint(spot.x, spot.y)
            boxes = []
            for index in (pin, drawn):
                if index is None:
                    continue
                boxes = [item.dbbox() for item in cell.shapes(index).each() if item.dbbox().contains(point)]
                if boxes:
                    break
            if not boxes:
                raise ValueError(f"{cell.name}: label {shape.text.string} at {point} is on no {metal}")
            found.setdefault(shape.text.string, []).append(Port(metal, min(boxes, key=lambda box: box.area())))
    return found


def drawn(layout, cell, metal):
    index = layout.find_layer(*LAYERS[metal])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


class Switch(NamedTuple):
    width: float
    height: float
    rails: dict  # net: (y0, y1) on Metal1 across the whole width, pd included
    leg: db.DBox  # Metal2 pin on the top edge
    code: db.DBox  # Metal2 pin on the bottom edge


def switch_geometry(layout, cell):
    box = cell.dbbox()
    if abs(box.left) > 1e-6 or abs(box.bottom) > 1e-6:
        raise ValueError(f"bitswitch outline starts at {box.p1}, not at the origin")
    ports = leaf_ports(layout, cell)
    rails = {}
    for net in ("vdd", "vss", "vref", "pd"):
        (port,) = [port for port in ports[net] if port.metal == "metal1"]
        if port.box.left > 1e-6 or port.box.right < box.right - 1e-6:
            raise ValueError(f"bitswitch {net} rail does not cross the whole width")
        rails[net] = (port.box.bottom, port.box.top)
    (leg,) = [port.box for port in ports["leg"] if port.metal == "metal2"]
    (code,) = [port.box for port in ports["code"] if port.metal == "metal2"]
    if abs(leg.top - box.top) > 1e-6 or abs(code.bottom - box.bottom) > 1e-6:
        raise ValueError("bitswitch leg must sit on the top edge and code on the bottom edge")
    for metal in METALS[2:]:
        if not drawn(layout, cell, metal).is_empty():
            raise ValueError(f"bitswitch uses {metal}, which the macro routes over it")
    return Switch(box.width(), box.height(), rails, leg, code)


class Macro(Block):
    """The top cell with its leaves as instances and a record of each route's centre line."""

    def __init__(self, folder):
        super().__init__(TOP)
        self.cells = {}
        for name in LEAVES:
            options = db.LoadLayoutOptions()
            options.cell_conflict_resolution = db.LoadLayoutOptions.RenameCell
            before = {cell.cell_index() for cell in self.layout.each_cell()}
            self.layout.read(str(Path(folder) / f"{name}.gds"), options)
            added = [cell for cell in self.layout.each_cell() if cell.cell_index() not in before]
            tops = [cell for cell in added if cell.is_top()]
            if [cell.name for cell in tops] != [name]:
                raise ValueError(f"{name}.gds must hold the one top cell {name}")
            self.cells[name] = tops[0]
        self.paths = {}

    def place(self, name, x, y, mirror=False):
        """Place a leaf with its outline's lower left corner at (x, y)."""
        cell = self.cells[name]
        box = cell.dbbox()
        if mirror:
            transform = db.DCplxTrans(1.0, 0, True, snap(x - box.left), snap(y + box.top))
        else:
            transform = db.DCplxTrans(1.0, 0, False, snap(x - box.left), snap(y - box.bottom))
        self.top.insert(db.DCellInstArray(cell.cell_index(), transform))
        return transform

    def ports(self, name, transform):
        return {net: [Port(port.metal, port.box.transformed(transform)) for port in found]
                for net, found in leaf_ports(self.layout, self.cells[name]).items()}

    def cuts(self, via, box, size, space, enclosure):
        inner = box.enlarged(-enclosure, -enclosure)
        if inner.width() < size - 1e-6 or inner.height() < size - 1e-6:
            raise ValueError(f"no room for {via} in {box}")
        pitch = size + space
        columns = int((inner.width() - size) / pitch + 1e-6) + 1
        rows = int((inner.height() - size) / pitch + 1e-6) + 1
        x0 = inner.center().x - (columns - 1) * pitch / 2
        y0 = inner.center().y - (rows - 1) * pitch / 2
        for column in range(columns):
            for row in range(rows):
                x, y = x0 + column * pitch, y0 + row * pitch
                self.box(via, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, low, high, x0, y0, x1, y1, reach=0.0):
        """Pads on every metal from low to high over the box, with a full array of each via between.

        The pads above the lowest metal grow to reach in height, centred on the box.
        """
        box = db.DBox(x0, y0, x1, y1)
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        pads = {}
        for metal in levels:
            pad = box
            if metal != low and reach > box.height():
                pad = box.enlarged(0.0, (reach - box.height()) / 2)
            if metal.startswith("top"):
                grow_x = max(0.0, (THICK_PAD - box.width()) / 2)
                grow_y = max(0.0, (THICK_PAD - box.height()) / 2)
                pad = box.enlarged(grow_x, grow_y)
            pads[metal] = pad
            self.box(metal, pad.left, pad.bottom, pad.right, pad.top)
        for lower, upper in zip(levels, levels[1:]):
            via, size, space, enclosure = CUTS[upper]
            self.cuts(via, pads[lower] & pads[upper], size, space, enclosure)

    def wire(self, metal, x0, y0, x1, y1):
        self.box(metal, x0, y0, x1, y1)

    def record(self, name, points):
        """The centre line of a route, as (metal, x, y) points; a change of metal is a via stack."""
        self.paths[name] = [(metal, snap(x), snap(y)) for metal, x, y in points]


def centre(span):
    return (span[0] + span[1]) / 2


def draw(path, folder=None):
    folder = Path(folder) if folder else Path(path).parent
    macro = Macro(folder)
    switch = switch_geometry(macro.layout, macro.cells["bitswitch"])
    ladder_box = macro.cells["ladder"].dbbox()
    buffer_box = macro.cells["buffer"].dbbox()
    bias_box = macro.cells["bias"].dbbox()

    # FLOORPLAN, BOTTOM UP
    bottom_row = BOTTOM_CODE_FIRST + 3 * CODE_PITCH + CODE_WIDTH + MARGIN
    bottom_tracks = bottom_row + switch.height + LEG_PAD + TRACK_SPACE
    ladder_y = bottom_tracks + sum(TRACK_WIDTH[leg] for leg in BOTTOM_ORDER) + 3 * TRACK_SPACE + 0.6
    ladder_top = ladder_y + ladder_box.height()
    top_tracks = ladder_top + MARGIN
    top_row = top_tracks + sum(TRACK_WIDTH[leg] for leg in TOP_ORDER) + 4 * TRACK_SPACE + TRACK_SPACE + LEG_PAD
    top_codes = top_row + switch.height + 0.6
    height = top_codes + 3 * CODE_PITCH + CODE_WIDTH + 0.6 + RING[1]
    if buffer_box.height() + BUFFER_Y > LAD_TRACK[0] - MARGIN:
        raise ValueError("the buffer reaches the lad track")

    # LEAVES
    bias = macro.place("bias", LEAF_X, BIAS_Y)
    buffer = macro.place("buffer", LEAF_X, BUFFER_Y)
    ladder = macro.place("ladder", LADDER_X, ladder_y)
    rows = {}
    for index, leg in enumerate(BOTTOM_ORDER):
        rows[leg] = macro.place("bitswitch", ROW_X + index * switch.width, bottom_row)
    for index, leg in enumerate(TOP_ORDER):
        rows[leg] = macro.place("bitswitch", ROW_X + index * switch.width, top_row, mirror=True)
    if ROW_X + len(TOP_ORDER) * switch.width > LADDER_X + ladder_box.width():
        raise ValueError("the top row is wider than the ladder")
    ladder_ports = macro.ports("ladder", ladder)
    buffer_ports = macro.ports("buffer", buffer)
    bias_ports = macro.ports("bias", bias)

    def pin_of(ports, net, metal):
        (port,) = [port.box for port in ports[net] if port.metal == metal]
        return port

    # TIE RING
    macro.tie(RING[0], RING[0], WIDTH - RING[0], RING[1])
    macro.tie(RING[0], height - RING[1], WIDTH - RING[0], height - RING[0])
    macro.tie(RING[0], RING[1], RING[1], height - RING[1])
    macro.tie(WIDTH - RING[1], RING[1], WIDTH - RING[0], height - RING[1])

    # SUPPLY AND REFERENCE RAILS
    rail_rows = {"bottom": (bottom_row, False), "top": (top_row, True)}
    rail_top = {"vss": ladder.disp.y + LADDER_VSS_STRAP[1]}
    for label, (row_y, mirrored) in rail_rows.items():
        for net in RAILS:
            low, high = switch.rails[net]
            if mirrored:
                low, high = switch.height - high, switch.height - low
            y0, y1 = row_y + low, row_y + high
            x0, x1 = RAILS[net]
            macro.wire("metal1", x0, y0, ROW_X, y1)
            macro.stack("metal1", "topmetal2", x0, y0, min(x1, STACK_RIGHT), y1, STACK_REACH)
            rail_top[net] = max(rail_top.get(net, 0.0), (y0 + y1) / 2 + STACK_REACH / 2)
            if net != "vdd":
                macro.record(f"{net}_{label}", [("topmetal2", centre(RAILS[net]), 1.0),
                                                ("topmetal2", centre(RAILS[net]), (y0 + y1) / 2),
                                                ("metal1", centre(RAILS[net]), (y0 + y1) / 2),
                                                ("metal1", ROW_X, (y0 + y1) / 2)])
    # Each pin also has a TopMetal1 shape under it, so that a chip's router can come in on TopMetal1's
    # vertical tracks. With the TopMetal2 shape alone, FastRoute placed vref in the cell row above the
    # edge and stopped on congestion at some offsets of the macro.
    for net, (x0, x1) in RAILS.items():
        macro.wire("topmetal2", x0, 0.0, x1, rail_top[net])
        macro.pin("topmetal2", net, x0, 0.0, x1, SUPPLY_PIN)
        macro.stack("topmetal1", "topmetal2", x0, 0.0, x1, SUPPLY_PIN)
        macro.pin("topmetal1", net, x0, 0.0, x1, SUPPLY_PIN)

    # ring, bias and ladder to vss
    # The vss pin's own stack gives the TopVia2 above this one, so the two cuts don't overlap.
    vss_x = RAILS["vss"]
    macro.stack("metal1", "topmetal1", vss_x[0], RING[0], vss_x[1], RING[0] + THICK_PAD)
    bias_ring = bias_box.transformed(bias).bottom
    for x0, x1 in BIAS_BRIDGES:
        macro.wire("metal1", LEAF_X + x0, RING[0], LEAF_X + x1, bias_ring + 0.8)
    ladder_ring = pin_of(ladder_ports, "vss", "metal1")
    strap = [ladder.disp.y + y for y in LADDER_VSS_STRAP]
    macro.wire("metal1", vss_x[0], strap[0], ladder_ring.right, strap[1])
    macro.stack("metal1", "topmetal2", vss_x[0], strap[0], vss_x[1], strap[1])

    # bias supply
    vdd_x = RAILS["vdd"]
    strap = [bias.disp.y + y for y in BIAS_VDD_STRAP]
    macro.stack("metal2", "topmetal2", vdd_x[0], strap[0] - 0.3, vdd_x[1], strap[1] + 0.3)
    macro.wire("metal2", vdd_x[0], strap[0], bias.disp.x + BIAS_VDD_VIAS[1], strap[1])
    macro.stack("metal1", "metal2", bias.disp.x + BIAS_VDD_VIAS[0], strap[0], bias.disp.x + BIAS_VDD_VIAS[1], strap[1])

    # buffer supply, on TopMetal1 over the buffer onto its Metal3 trunks
    for net, strap_y in (("vss", BUFFER_VSS_STRAP), ("vdd", BUFFER_VDD_STRAP)):
        trunk = pin_of(buffer_ports, net, "metal3")
        y = buffer.disp.y + strap_y
        rail = RAILS[net]
        macro.wire("topmetal1", rail[0], y - 1.0, trunk.right + 0.8, y + 1.0)
        macro.stack("topmetal1", "topmetal2", rail[0], y - 1.0, rail[1], y + 1.0)
        macro.stack("metal3", "metal5", trunk.left, y - 1.0, trunk.right, y + 1.0)
        macro.stack("metal5", "topmetal1", trunk.left - 0.6, y - 1.0, trunk.right + 0.6, y + 1.0)

    # LEGS
    def leg_route(leg, column, track, pin, port, upward):
        """Port stub to its column on Metal2, column and track on Metal3, pad beyond the switch's leg pin."""
        port_y = centre((port.bottom, port.top))
        x0, x1 = column
        macro.wire("metal2", x0, port.bottom, port.left + 0.2, port.top)
        if upward:
            pad = (port.bottom, port.bottom + PAD_DEPTH)
            leg_pad = (pin.bottom - LEG_PAD, pin.bottom + 0.2)
        else:
            pad = (port.top - PAD_DEPTH, port.top)
            leg_pad = (pin.top - 0.2, pin.top + LEG_PAD)
        macro.wire("metal2", x0, pad[0], x1, pad[1])
        macro.stack("metal2", "metal3", x0, pad[0], x1, pad[1])
        macro.wire("metal3", x0, min(port_y, track[0]), x1, max(port_y, track[1]))
        pin_x = centre((pin.left, pin.right))
        jog = (max(pin.left, pin_x - LEG_JOG / 2), min(pin.right, pin_x + LEG_JOG / 2))
        macro.wire("metal3", x0, track[0], jog[1], track[1])
        macro.wire("metal2", jog[0], leg_pad[0], jog[1], leg_pad[1])
        outside = (leg_pad[0], pin.bottom) if upward else (pin.top, leg_pad[1])
        macro.stack("metal2", "metal3", jog[0], outside[0], jog[1], outside[1])
        macro.wire("metal3", jog[0], min(track[0], outside[0]), jog[1], max(track[1], outside[1]))
        macro.record(leg, [("metal2", centre((port.left, port.right)), port_y), ("metal2", centre(column), port_y),
                           ("metal3", centre(column), port_y), ("metal3", centre(column), centre(track)),
                           ("metal3", pin_x, centre(track)), ("metal3", pin_x, centre(outside)),
                           ("metal2", pin_x, centre(outside)),
                           ("metal2", pin_x, centre((pin.bottom, pin.top)))])

    # top end
    y = top_tracks
    for leg in reversed(TOP_ORDER):
        track = (y, y + TRACK_WIDTH[leg])
        y = track[1] + TRACK_SPACE
        leg_pin = pin_of(macro.ports("bitswitch", rows[leg]), "leg", "metal2")
        leg_route(leg, TOP_COLUMNS[leg], track, leg_pin, pin_of(ladder_ports, leg, "metal2"), upward=True)

    # bottom end
    y = bottom_tracks
    for leg in BOTTOM_ORDER:
        track = (y, y + TRACK_WIDTH[leg])
        y = track[1] + TRACK_SPACE
        leg_pin = pin_of(macro.ports("bitswitch", rows[leg]), "leg", "metal2")
        leg_route(leg, BOTTOM_COLUMNS[leg], track, leg_pin, pin_of(ladder_ports, leg, "metal2"), upward=False)

    # LAD, TO THE BUFFER'S INPUT OVER ITS RIGHT EDGE
    port = pin_of(ladder_ports, "lad", "metal2")
    x0, x1 = LAD_COLUMN
    macro.wire("metal2", x0, port.bottom, port.left + 0.2, port.top)
    macro.stack("metal2", "metal4", x0, port.bottom, x1, port.top)
    macro.wire("metal4", x0, LAD_TRACK[0], x1, port.top)
    macro.stack("metal3", "metal4", x0, LAD_TRACK[0], x1, LAD_TRACK[1])
    inp = pin_of(buffer_ports, "inp", "metal3")
    macro.wire("metal3", x0, LAD_TRACK[0], inp.right + 0.05, LAD_TRACK[1])
    macro.stack("metal3", "metal4", inp.left, inp.bottom, inp.right, inp.top)
    middle = centre((inp.left, inp.right))
    macro.wire("metal4", middle - 0.2, inp.bottom, middle + 0.2, LAD_TRACK[1])
    macro.stack("metal3", "metal4", middle - 0.2, LAD_TRACK[0], middle + 0.2, LAD_TRACK[1])
    macro.label("metal3", "lad", (x0 + middle) / 2, centre(LAD_TRACK))

    # A code edge would kick lad through the code tracks that run beside it, so a vss line runs
    # between them, from the vss rail to past the end of the lad track.
    shield_end = inp.right + 1.0
    macro.wire("metal3", RAILS["vss"][0], LAD_SHIELD[0], shield_end, LAD_SHIELD[1])
    macro.stack("metal3", "topmetal2", RAILS["vss"][0], LAD_SHIELD[0], RAILS["vss"][1], LAD_SHIELD[1], STACK_REACH)

    # FB AND OUT, DOWN TO THEIR PINS
    inn = pin_of(buffer_ports, "inn", "metal3")
    y = centre((inn.bottom, inn.top))
    macro.stack("metal3", "metal4", inn.left, inn.bottom, inn.right, inn.top)
    macro.wire("metal4", inn.left, y - 0.3, FB_COLUMN[1], y + 0.3)
    macro.wire("metal4", FB_COLUMN[0], 0.0, FB_COLUMN[1], y + 0.3)
    macro.pin("metal4", "fb", FB_COLUMN[0], 0.0, FB_COLUMN[1], 1.0)

    out = pin_of(buffer_ports, "out", "metal3")
    y = buffer.disp.y + BUFFER_OUT_STUB
    macro.wire("metal3", out.left, y - 0.3, OUT_COLUMN[1], y + 0.3)
    macro.stack("metal3", "metal4", OUT_COLUMN[0], y - 0.3, OUT_COLUMN[1], y + 0.3)
    macro.wire("metal4", OUT_COLUMN[0], 0.0, OUT_COLUMN[1], y + 0.3)
    macro.pin("metal4", "out", OUT_COLUMN[0], 0.0, OUT_COLUMN[1], 1.0)

    # IBIAS, FROM THE BIAS'S RIGHT EDGE TO THE BUFFER'S TRUNK
    source = pin_of(bias_ports, "ibias", "metal2")
    bias_right = bias_box.transformed(bias).right
    pad = [bias_right + x for x in BIAS_IBIAS_PAD]
    y = centre((source.bottom, source.top))
    macro.wire("metal2", source.right - 0.2, source.bottom, pad[1], source.top)
    macro.stack("metal2", "metal3", pad[0], y - 0.4, pad[1], y + 0.4)
    macro.wire("metal3", pad[0], y - 0.3, IBIAS_COLUMN[1], y + 0.3)
    macro.stack("metal3", "metal4", IBIAS_COLUMN[0], y - 0.3, IBIAS_COLUMN[1], y + 0.3)
    sink = pin_of(buffer_ports, "ibias", "metal3")
    top_y = centre((sink.bottom, sink.top))
    macro.wire("metal3", sink.left, top_y - 0.3, IBIAS_COLUMN[1], top_y + 0.3)
    macro.stack("metal3", "metal4", IBIAS_COLUMN[0], top_y - 0.3, IBIAS_COLUMN[1], top_y + 0.3)
    macro.wire("metal4", IBIAS_COLUMN[0], y - 0.3, IBIAS_COLUMN[1], top_y + 0.3)
    macro.label("metal4", "ibias", centre(IBIAS_COLUMN), (y + top_y) / 2)

    # CODE LINES
    def code_jog(leg, track, column):
        """From the switch's code pin to its track on Metal2, along the track to its column on Metal3."""
        code = pin_of(macro.ports("bitswitch", rows[leg]), "code", "metal2")
        middle = centre((code.left, code.right))
        macro.wire("metal2", middle - 0.25, min(code.bottom, track[0]), middle + 0.25, max(code.top, track[1]))
        macro.stack("metal2", "metal3", middle - 0.25, track[0], middle + 0.25, track[1])
        macro.wire("metal3", middle - 0.25, track[0], column + CODE_WIDTH, track[1])
        macro.stack("metal3", "metal4", column, track[0], column + CODE_WIDTH, track[1])

    for order, first, columns in ((BOTTOM_ORDER, BOTTOM_CODE_FIRST, BOTTOM_CODE_COLUMNS),
                                  (TOP_ORDER[1:], top_codes, TOP_CODE_COLUMNS)):
        for index, leg in enumerate(order):
            track = (first + index * CODE_PITCH, first + index * CODE_PITCH + CODE_WIDTH)
            net = CODE_OF[leg]
            column = columns[net]
            code_jog(leg, track, column)
            macro.wire("metal4", column, 0.0, column + CODE_WIDTH, track[1])
            macro.pin("metal4", net, column, 0.0, column + CODE_WIDTH, 1.0)

    # POWER-DOWN LINE
    # pd runs up the right edge on Metal4 like the code lines. It feeds each switch row's pd rail at
    # the row's right end and the bias's and buffer's pins on their right edges.
    pd_x = (PD_COLUMN, PD_COLUMN + CODE_WIDTH)
    for ports in (bias_ports, buffer_ports):
        pin = pin_of(ports, "pd", "metal2")
        y = centre((pin.bottom, pin.top))
        macro.wire("metal2", pin.right - 0.2, y - PD_TAP / 2, pd_x[1], y + PD_TAP / 2)
        macro.stack("metal2", "metal4", pd_x[0], y - 0.4, pd_x[1], y + 0.4)
    pd_top = 0.0
    for order, (row_y, mirrored) in ((BOTTOM_ORDER, rail_rows["bottom"]), (TOP_ORDER, rail_rows["top"])):
        low, high = switch.rails["pd"]
        if mirrored:
            low, high = switch.height - high, switch.height - low
        y0, y1 = row_y + low, row_y + high
        pad = (y0 - 0.3, y1 + 0.1) if mirrored else (y0 - 0.1, y1 + 0.3)  # grows away from the row's edge
        end = ROW_X + len(order) * switch.width
        macro.wire("metal1", end - 0.2, y0, end + PD_PAD[1], y1)
        macro.stack("metal1", "metal3", end + PD_PAD[0], pad[0], end + PD_PAD[1], pad[1])
        macro.wire("metal3", end + PD_PAD[0], pad[0], pd_x[1], pad[1])
        macro.stack("metal3", "metal4", pd_x[0], pad[0], pd_x[1], pad[1])
        pd_top = max(pd_top, pad[1])
    macro.wire("metal4", pd_x[0], 0.0, pd_x[1], pd_top)
    macro.pin("metal4", "pd", pd_x[0], 0.0, pd_x[1], 1.0)

    # The terminating switch's code is held low by the tie ring above it.
    code = pin_of(macro.ports("bitswitch", rows["term"]), "code", "metal2")
    middle = centre((code.left, code.right))
    ring = (height - RING[1], height - RING[0])
    macro.wire("metal2", middle - 0.25, code.bottom, middle + 0.25, ring[1])
    macro.stack("metal1", "metal2", middle - 0.25, ring[0], middle + 0.25, ring[1])

    # OUTLINE AND NO-FILL
    # The no-fill layers keep the chip's fill off the ladder, where it would break the units' matching.
    # Magic reads them as obstructions that shield the metal under them from the substrate, so they
    # cover the ladder alone and leave the extracted wiring of the other blocks and the routes whole.
    macro.box("boundary", 0.0, 0.0, WIDTH, height)
    #
    # Magic's `lef write -hide` obstructs each layer only over the box of that layer's own shapes, so a
    # no-fill frame outside the tie ring carries every routing layer to the outline, and the LEF keeps
    # the chip's routes and fill off the whole macro.
    array = ladder_box.transformed(ladder)
    for layer in METALS:
        macro.box(layer, array.left, array.bottom, array.right, array.top, NOFILL)
        for x0, y0, x1, y1 in ((0.0, 0.0, WIDTH, FRAME), (0.0, height - FRAME, WIDTH, height),
                               (0.0, FRAME, FRAME, height - FRAME), (WIDTH - FRAME, FRAME, WIDTH, height - FRAME)):
            macro.box(layer, x0, y0, x1, y1, NOFILL)

    # PROBED AND HELD NETS OF THE BIAS
    for net, text in BIAS_PROBES.items():
        (port,) = bias_ports[net]
        macro.label(port.metal, text, port.box.center().x, port.box.center().y)

    return macro.write(path, keep=LEAVES), macro


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ginra.gds")
