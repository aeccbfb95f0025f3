import runpy
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
NETLIST = runpy.run_path(str(ROOT / "cells" / "ladder.py"))
PORTS = [f"leg{bit}" for bit in range(NETLIST["BITS"])] + ["term", "lad"]
TOP = "ladder"

# PLACEMENT
# Left to right. series6 is the centre stripe, and each MSB leg has its two units at the same
# distance on either side of it (leg7 at 2, leg6 at 3, leg5 at 5 pitches), so a linear gradient
# across the row leaves those legs at exactly 2R. The series units and the lower legs fill the
# places between so that the same gradient also cancels to first order in the MSB weights. The
# DNL that it leaves at any code is 30 times smaller than with the units in netlist order.
ORDER = [
    "dummy0",
    "term_b", "term_a", "series2", "series0", "series1", "leg3_a", "leg4_b", "leg5_a", "series3",
    "leg6_a", "leg7_a", "series5", "series6", "series4", "leg7_b", "leg6_b", "leg4_a", "leg5_b",
    "leg2_b", "leg2_a", "leg3_b", "leg0_a", "leg0_b", "leg1_b", "leg1_a",
    "dummy1",
]

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
SALBLOCK = (28, 0)
HEATRES = (52, 0)
TEXT = (63, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# UNIT, AS THE KIT'S RHIGH PCELL DRAWS IT (um)
IMPLANT_OVER = 0.18  # Rhi.c and Rhi.e
SALBLOCK_OVER = 0.20  # Sal.c
CONT_SIZE = 0.16
CONT_SPACE = 0.18
CONT_IN_POLY = 0.07  # Cnt.d
CONT_TO_SALBLOCK = 0.20  # Rhi.d, an exact space
HEAD_POLY = CONT_SIZE + CONT_IN_POLY + CONT_TO_SALBLOCK
HEAD_METAL_IN = 0.10  # head Metal1 starts this far from the body end
HEAD_METAL = 0.90

# ROUTING AND TIES (um)
UNIT_GAP = 1.0  # body to body, so the pitch follows the unit width
STUB_WIDTH = 0.50
VIA_SIZE = 0.19
TRACK_WIDTH = 0.36  # under 0.39, where the wide-line space of Metal2 starts
TRACK_PITCH = 0.90
TRACK_OVER = 0.30  # track end beyond the outer via centre
FIRST_TRACK = 2.0  # body end to the centre of the nearest track
TIE_WIDTH = 1.0
TIE_GAP = 3.0  # body edge to tie Activ along the long sides
TIE_CLEAR = 1.5  # outer track edge to tie Activ at the ends
TIE_CONT_PITCH = 1.0
TIE_PSD_OVER = 0.30
PORT_REACH = 1.0  # port tracks end this far beyond the tie strip
PIN_LENGTH = 1.0


def um(value):
    """A SPICE length such as 3u, in um."""
    return float(value.rstrip("u"))


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def text(cell, layer, string, x, y):
    cell.add(gdstk.Label(string, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


def ends():
    """{unit: (net at the bottom end, net at the top end)}. Every net lies at one end of the array only."""
    units = {name: (plus, minus) for name, plus, minus in NETLIST["units"]()}
    side = {"lad": -1}
    grown = True
    while grown:
        grown = False
        for pair in units.values():
            for here, there in (pair, pair[::-1]):
                if here in side and there not in side and "vss" not in pair:
                    side[there], grown = -side[here], True
    for name, (plus, minus) in units.items():
        if "vss" not in (plus, minus) and side.get(plus) == side.get(minus):
            raise ValueError(f"unit {name} has both ends on one side of the array")
    return {name: (plus, minus) if side.get(plus, -1) == -1 else (minus, plus) for name, (plus, minus) in units.items()}


def head(cell, x, width, end, outward):
    """Contact head at the body end y = end, outward -1 at the bottom and +1 at the top. Returns its Metal1 span."""
    def span(near, far):
        return end + outward * near, end + outward * far

    low, high = span(0, HEAD_POLY)
    box(cell, GATPOLY, x, low, x + width, high)
    low, high = span(-IMPLANT_OVER, HEAD_POLY + IMPLANT_OVER)
    for layer in (PSD, NSD, EXTBLOCK):
        box(cell, layer, x - IMPLANT_OVER, low, x + width + IMPLANT_OVER, high)

    # Square contacts where the PCell would draw a bar (bar 0).
    room = width - 2 * CONT_IN_POLY
    count = int((room + CONT_SPACE) / (CONT_SIZE + CONT_SPACE) + 1e-9)
    margin = snap((room - count * (CONT_SIZE + CONT_SPACE) + CONT_SPACE) / 2)
    low, high = span(CONT_TO_SALBLOCK, CONT_TO_SALBLOCK + CONT_SIZE)
    for k in range(count):
        left = x + CONT_IN_POLY + margin + k * (CONT_SIZE + CONT_SPACE)
        box(cell, CONT, left, low, left + CONT_SIZE, high)

    low, high = span(HEAD_METAL_IN, HEAD_METAL_IN + HEAD_METAL)
    box(cell, METAL1, x + 0.02, low, x + width - 0.02, high)
    return low, high


def unit(cell, x, width, length, name):
    """One straight rhigh stripe with its body from y = 0 to length. Returns the Metal1 span of each head."""
    box(cell, POLYRES, x, 0, x + width, length)
    box(cell, HEATRES, x, 0, x + width, length)
    text(cell, HEATRES, "rhigh", x + width / 2, length / 2)
    text(cell, TEXT, name, x + width / 2, length / 2)
    for layer in (SALBLOCK, EXTBLOCK):
        box(cell, layer, x - SALBLOCK_OVER, 0, x + width + SALBLOCK_OVER, length)
    for layer in (PSD, NSD):
        box(cell, layer, x - IMPLANT_OVER, 0, x + width + IMPLANT_OVER, length)
    return {-1: head(cell, x, width, 0, -1), 1: head(cell, x, width, length, 1)}


def tie(cell, x0, y0, x1, y1, along):
    """A piece of the substrate tie strip, with contacts at a fixed pitch along x or y."""
    for layer in (ACTIV, METAL1):
        box(cell, layer, x0, y0, x1, y1)
    box(cell, PSD, x0 - TIE_PSD_OVER, y0 - TIE_PSD_OVER, x1 + TIE_PSD_OVER, y1 + TIE_PSD_OVER)
    start, stop = (x0, x1) if along == "x" else (y0, y1)
    middle = (y0 + y1) / 2 if along == "x" else (x0 + x1) / 2
    count = int((stop - start) / TIE_CONT_PITCH + 1e-9)
    first = (start + stop) / 2 - (count - 1) * TIE_CONT_PITCH / 2
    for k in range(count):
        centre = first + k * TIE_CONT_PITCH
        x, y = (centre, middle) if along == "x" else (middle, centre)
        box(cell, CONT, x - CONT_SIZE / 2, y - CONT_SIZE / 2, x + CONT_SIZE / 2, y + CONT_SIZE / 2)


def draw(path):
    """Write the array to path and return its gdstk library."""
    width, length = um(NETLIST["WIDTH"]), um(NETLIST["LENGTH"])
    pitch = width + UNIT_GAP
    nets = ends()
    if sorted(ORDER) != sorted(nets):
        raise ValueError("the placement does not hold every unit of the netlist exactly once")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(TOP)

    # UNITS
    metal, found = {}, {}
    for place, name in enumerate(ORDER):
        metal[place] = unit(cell, place * pitch, width, length, name)
        for end, net in zip((-1, 1), nets[name]):
            found.setdefault((net, end), []).append(place)

    # NETS: adjacent pairs on Metal1, the rest on Metal2 tracks
    tracks = {-1: [], 1: []}
    for (net, end), places in sorted(found.items()):
        places.sort()
        if net == "vss":
            continue
        if net not in PORTS and len(places) == 2 and places[1] - places[0] == 1:
            low, high = metal[places[0]][end]
            box(cell, METAL1, places[0] * pitch + 0.02, low, places[1] * pitch + width - 0.02, high)
        else:
            tracks[end].append((net, places))

    # TIE STRIP
    right = (len(ORDER) - 1) * pitch + width
    outer = {end: FIRST_TRACK + (len(tracks[end]) - 1) * TRACK_PITCH + TRACK_WIDTH / 2 + TIE_CLEAR for end in (-1, 1)}
    bottom, top = -outer[-1], length + outer[1]
    left_tie, right_tie = -TIE_GAP - TIE_WIDTH, right + TIE_GAP
    tie(cell, left_tie, bottom - TIE_WIDTH, right_tie + TIE_WIDTH, bottom, "x")
    tie(cell, left_tie, top, right_tie + TIE_WIDTH, top + TIE_WIDTH, "x")
    tie(cell, left_tie, bottom, left_tie + TIE_WIDTH, top, "y")
    tie(cell, right_tie, bottom, right_tie + TIE_WIDTH, top, "y")
    for place, name in enumerate(ORDER):
        if nets[name] == ("vss", "vss"):
            side = left_tie if place == 0 else right_tie + TIE_WIDTH
            for low, high in metal[place].values():
                box(cell, METAL1, side, low, place * pitch + width / 2, high)
    text(cell, METAL1_TEXT, "vss", left_tie + TIE_WIDTH / 2, length / 2)
    box(cell, METAL1_PIN, left_tie, length / 2 - PIN_LENGTH / 2, left_tie + TIE_WIDTH, length / 2 + PIN_LENGTH / 2)

    # TRACKS, internal nets nearest the array, ports outside them
    port_end = left_tie - PORT_REACH
    for end, body_end in ((-1, 0.0), (1, length)):
        tracks[end].sort(key=lambda track: (track[0] in PORTS, track[1][0]))
        for k, (net, places) in enumerate(tracks[end]):
            y = body_end + end * (FIRST_TRACK + k * TRACK_PITCH)
            centres = [place * pitch + width / 2 for place in places]
            for x in centres:
                box(cell, METAL1, x - STUB_WIDTH / 2, body_end + end * (HEAD_METAL_IN + HEAD_METAL / 2),
                    x + STUB_WIDTH / 2, y + end * STUB_WIDTH / 2)
                box(cell, VIA1, x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)
            start = port_end if net in PORTS else centres[0] - TRACK_OVER
            box(cell, METAL2, start, y - TRACK_WIDTH / 2, centres[-1] + TRACK_OVER, y + TRACK_WIDTH / 2)
            if net in PORTS:
                text(cell, METAL2_TEXT, net, port_end + PIN_LENGTH / 2, y)
                box(cell, METAL2_PIN, port_end, y - TRACK_WIDTH / 2, port_end + PIN_LENGTH, y + TRACK_WIDTH / 2)

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    return library


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "gds" / "ladder.gds")
