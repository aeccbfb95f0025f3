import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import Block  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TOP = "buffer"
PORTS = ["inp", "inn", "out", "ibias", "pd", "vdd", "vss"]
INNER = ["cascode3", "cascode4", "out1", "tail", "d3c"]

# Every net but nz, which stays in the bottom band, rises on its own Metal3 trunk at the right edge.
# Supplies and quiet nets sit between out1 and d3c and between the two cascode gates, here and in
# every band, so the two sides of each pair couple through no shared edge.
TRUNKS = ["out1", "vss", "d3c", "vdd", "cascode3", "ibias", "cascode4", "tail", "d3", "inp", "n4", "inn", "out"]

# DEVICES
# Input quad, left to right, in common centroid between two dummies.
QUAD = ["dummy", "XM1a", "XM2a", "XM2b", "XM1b", "dummy"]
PAIR_W, PAIR_L = 2.0, 10.5
MIRROR_W, MIRROR_L = 1.0, 20.0
CASCODE_W, CASCODE_L = 4.0, 3.0
REGULATOR_W, REGULATOR_L = 7.0, 4.0
OUTPUT_W, OUTPUT_L, OUTPUT_FINGERS = 9.18, 0.26, 3
CLAMP_W, CLAMP_L = 0.5, 2.0
CLAMP_X, CLAMP_Y = 100.0, 8.0  # out clamp, in the free corner right of Rz
UNIT_W, UNIT_L = 2.0, 2.0
CC_SIDE = 28.0
CC_BAND = 36.5  # height kept for Cc, so the rows above and every pin stay where the macro expects them
RZ_W, RZ_L, RZ_SEGMENTS = 0.5, 32.17, 28
RZ_HEAD = (0.13, 0.43)  # Metal1 head beyond each end of the body

# Current-source array: 13 output loads on each side, then a regulator source, and the diode and tail
# units in the middle with a tail unit at the centre. Six dummies close each end, so the row keeps the
# width that it had with 34 loads and the trunks and pins stay where the macro expects them.
SOURCES = (["dummy"] * 6 + ["out"] * 13 + ["cascode3", "tail", "ibias", "tail", "ibias", "tail", "cascode4"]
           + ["out"] * 13 + ["dummy"] * 6)

# PITCHES AND CLEARANCES (um)
UNIT_PITCH = 3.0
DEVICE_GAP = 1.0
TRACK = 0.3
TRACK_PITCH = 0.8
FIRST_TRACK = 1.0  # activ edge to the nearest source/drain track
GATE_BAR = (0.30, 0.62)  # poly bar above the activ, from its top
FIRST_GATE_TRACK = 1.3
TIE = 1.0
TIE_GAP = 1.2  # outer track to tie
WELL_GAP = 3.0  # NMOS tie to the NWell edge
RZ_PITCH = 0.8  # implant and blocking layers of neighbours overlap, so they merge


class Buffer:
    def __init__(self):
        self.block = Block(TOP)
        self.tracks = {}  # (y, net): [x]
        self.geometry = {}
        self.right = 0.0

    # DEVICES AND STUBS
    def terminals(self, kind, w, l, fingers):
        key = (kind, w, l, fingers)
        if key not in self.geometry:
            shapes = self.block.shapes(kind, w=f"{w}u", l=f"{l}u", ng=fingers)
            strips = sorted((box.left + box.right) / 2 for box in shapes["metal1"])
            self.geometry[key] = strips, shapes["gatpoly"], shapes["activ"][0]
        return self.geometry[key]

    def transistor(self, name, kind, x, y, w, l, nets, gate, below, above, fingers=1):
        """Place a device with its activ's lower left at (x, y), wire every strip down and the gate up."""
        strips, polys, activ = self.terminals(kind, w, l, fingers)
        self.block.device(kind, x, y, w=f"{w}u", l=f"{l}u", ng=fingers)
        self.block.name(name, x + activ.center().x, y + activ.center().y)
        for centre, net in zip(strips, nets, strict=True):
            self.stub(x + centre, y, below[net])
            self.track(below[net], net, x + centre)
        top = y + activ.top
        left, right = x + min(p.left for p in polys), x + max(p.right for p in polys)
        for poly in polys:
            self.block.box("gatpoly", x + poly.left, y + poly.top, x + poly.right, top + GATE_BAR[1])
        self.block.box("gatpoly", left, top + GATE_BAR[0], right, top + GATE_BAR[1])
        contact = (left + right) / 2, top + sum(GATE_BAR) / 2
        self.block.stack("gatpoly", "metal1", *contact)
        self.stub(contact[0], contact[1], above[gate])
        self.track(above[gate], gate, contact[0])
        self.right = max(self.right, x + activ.right)
        return x + activ.right

    def stub(self, x, y0, y1):
        """A Metal1 stub from a terminal to its track, with a via onto the track."""
        self.block.box("metal1", x - 0.08, y0, x + 0.08, y1)
        self.block.stack("metal1", "metal2", x, y1)

    def track(self, y, net, x):
        self.tracks.setdefault((round(y, 3), net), []).append(x)

    def tie(self, x0, x1, y, net, well=False):
        """A tie strip with a Metal2 track of its net on top."""
        self.block.tie(x0, y, x1, y + TIE, well=well)
        for k in range(int((x1 - x0 - 1.0) / 10.0) + 1):
            x = x0 + 0.5 + 10.0 * k
            self.block.stack("metal1", "metal2", x, y + TIE / 2)
            self.track(y + TIE / 2, net, x)
        return y + TIE

    # BANDS
    @staticmethod
    def band(nets, start, step):
        return {net: start + step * k for k, net in enumerate(nets)}

    def row(self, y, below_nets, above_nets, height):
        """Track positions of a row whose activ starts at y: source/drain band below, gate band above."""
        below = self.band(below_nets, y - FIRST_TRACK, -TRACK_PITCH)
        above = self.band(above_nets, y + height + FIRST_GATE_TRACK, TRACK_PITCH)
        return below, above

    # ROUTING
    def route(self):
        channel = self.right + 2.0
        trunk_x = {net: channel + TRACK_PITCH * k for k, net in enumerate(TRUNKS)}
        spans = {}
        for (y, net), xs in self.tracks.items():
            x0, x1 = min(xs), max(xs)
            if net in trunk_x:
                x1 = trunk_x[net]
                self.block.stack("metal2", "metal3", x1, y)
                spans.setdefault(net, []).append(y)
            elif net == "pd":
                x1 = trunk_x[TRUNKS[-1]]
                self.block.pin("metal2", net, x1 - 1.0, y - TRACK / 2, x1 + TRACK, y + TRACK / 2)
            self.block.box("metal2", x0 - TRACK, y - TRACK / 2, x1 + TRACK, y + TRACK / 2)
        for net, ys in spans.items():
            x, low, high = trunk_x[net], min(ys), max(ys)
            self.block.box("metal3", x - TRACK / 2, low - TRACK, x + TRACK / 2, high + TRACK)
            if net in PORTS:
                self.block.pin("metal3", net, x - TRACK / 2, high - 1.0, x + TRACK / 2, high + TRACK)
            elif net in INNER:
                self.block.label("metal3", net, x, (low + high) / 2)
        return trunk_x[TRUNKS[-1]] + TRACK


def oriented(name, nets):
    """The second half of a split device is drawn mirrored, so each side has one source on either hand."""
    return nets[::-1] if name.endswith("b") else nets


def landing(block, x, y):
    """Metal3 and Metal4 pads of the kit's minimum area around a one-cut stack."""
    for metal in ("metal3", "metal4"):
        block.box(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def draw(path):
    buffer = Buffer()
    block = buffer.block

    # CC AND RZ
    # The bottom band carries out1 and nz between Rz's two free heads and the capacitor.
    bottom_tie = buffer.tie(0.0, 60.0, 0.0, "vss")
    band = buffer.band(["out", "nz", "out1"], bottom_tie + TIE_GAP, TRACK_PITCH)
    cap_y = band["out1"] + 2.5
    cap_x = 0.6
    block.device("cmim", cap_x, cap_y, w=f"{CC_SIDE}u", l=f"{CC_SIDE}u")

    # Bottom plate (Metal5, out) through a tab, top plate (TopMetal1, nz) through a strap.
    out_x = cap_x + 6.0
    block.box("metal5", out_x - 0.31, band["out"], out_x + 0.31, cap_y)
    block.stack("metal2", "metal5", out_x, band["out"])
    landing(block, out_x, band["out"])
    buffer.track(band["out"], "out", out_x)
    nz_x = cap_x + 20.0
    block.box("topmetal1", nz_x - 0.82, band["nz"], nz_x + 0.82, cap_y + 1.0)
    block.stack("metal2", "topmetal1", nz_x, band["nz"])
    landing(block, nz_x, band["nz"])
    buffer.track(band["nz"], "nz", nz_x)

    # Rz meanders through heads joined alternately at the top and the bottom, so both ends come out below.
    rz_x = cap_x + CC_SIDE + 3.0
    rz_y = cap_y + 1.0
    for k in range(RZ_SEGMENTS):
        x = rz_x + RZ_PITCH * k
        block.device("rppd", x, rz_y, w=f"{RZ_W}u", l=f"{RZ_L}u", b=0)
        block.name(f"XRZ{k + 1}", x + RZ_W / 2, rz_y + RZ_L / 2)
        if k < RZ_SEGMENTS - 1:
            head = (rz_y + RZ_L + RZ_HEAD[0], rz_y + RZ_L + RZ_HEAD[1]) if k % 2 == 0 \
                else (rz_y - RZ_HEAD[1], rz_y - RZ_HEAD[0])
            block.box("metal1", x + 0.02, head[0], x + RZ_PITCH + RZ_W - 0.02, head[1])
    for k, net in ((0, "out1"), (RZ_SEGMENTS - 1, "nz")):
        x = rz_x + RZ_PITCH * k + RZ_W / 2
        buffer.stub(x, rz_y - RZ_HEAD[0], band[net])
        buffer.track(band[net], net, x)
    buffer.right = rz_x + RZ_PITCH * RZ_SEGMENTS

    # OUT CLAMP
    # Its source reaches the bottom tie's track and a tie of its own stands beside it.
    buffer.transistor("XMDO", "nmos", CLAMP_X, CLAMP_Y, CLAMP_W, CLAMP_L, ["vss", "out"], "pd",
                      {"vss": TIE / 2, "out": band["out"]}, {"pd": CLAMP_Y + CLAMP_W + FIRST_GATE_TRACK})
    buffer.tie(CLAMP_X + 4.0, CLAMP_X + 7.0, CLAMP_Y, "vss")

    # NMOS ROW
    sd_nets = ["d3c", "vss", "out1", "d3", "cascode3", "out", "cascode4", "n4"]
    gate_nets = ["out1", "cascode3", "d3c", "cascode4", "d3", "n4"]
    tie_y = cap_y + CC_BAND + 2.0
    row_y = buffer.tie(0.0, 125.0, tie_y, "vss") + TIE_GAP + FIRST_TRACK + TRACK_PITCH * (len(sd_nets) - 1) + 0.4
    below, above = buffer.row(row_y, sd_nets, gate_nets, REGULATOR_W)
    x = 0.5
    for name in ("XM3a", "XM4a", "XM4b", "XM3b"):
        half = name[2]
        nets = ["vss", "d3" if half == "3" else "n4"]
        x = buffer.transistor(name, "nmos", x, row_y, MIRROR_W, MIRROR_L, oriented(name, nets), "d3c",
                              below, above) + DEVICE_GAP
    for name in ("XM3Ca", "XM4Ca", "XM4Cb", "XM3Cb"):
        half = name[2]
        nets = ["d3", "d3c"] if half == "3" else ["n4", "out1"]
        x = buffer.transistor(name, "nmos", x, row_y, CASCODE_W, CASCODE_L, oriented(name, nets), f"cascode{half}",
                              below, above) + DEVICE_GAP
    for half in ("3", "4"):
        gate = "d3" if half == "3" else "n4"
        x = buffer.transistor(f"XMR{half}", "nmos", x, row_y, REGULATOR_W, REGULATOR_L, ["vss", f"cascode{half}"], gate,
                              below, above) + DEVICE_GAP
    x = buffer.transistor("XM6", "nmos", x, row_y, OUTPUT_W, OUTPUT_L, ["vss", "out", "vss", "out"], "out1",
                          below, above, fingers=OUTPUT_FINGERS)
    gate_top = max(above.values()) + TIE_GAP
    well_y = buffer.tie(0.0, 125.0, gate_top, "vss") + WELL_GAP

    # PMOS ROWS
    # One NWell holds both rows and their ties, every PMOS body on vdd.
    width = UNIT_PITCH * len(SOURCES)
    ntap_low = well_y + 1.0
    quad_sd = ["out1", "vdd", "d3c", "tail"]
    quad_gate = ["inp", "inn", "vdd"]
    quad_y = buffer.tie(0.5, width - 0.5, ntap_low, "vdd", well=True) + TIE_GAP + FIRST_TRACK \
        + TRACK_PITCH * (len(quad_sd) - 1) + 0.4
    below, above = buffer.row(quad_y, quad_sd, quad_gate, PAIR_W)
    x = 0.5
    for name in QUAD:
        nets = {"XM1": (["tail", "out1"], "inp"), "XM2": (["tail", "d3c"], "inn"), "dum": (["vdd", "vdd"], "vdd")}[name[:3]]
        x = buffer.transistor(name, "pmos", x, quad_y, PAIR_W, PAIR_L, oriented(name, nets[0]), nets[1],
                              below, above) + DEVICE_GAP

    source_sd = ["cascode3", "vdd", "cascode4", "ibias", "tail", "out"]
    source_gate = ["ibias", "vdd"]
    source_y = max(above.values()) + 1.0 + FIRST_TRACK + TRACK_PITCH * (len(source_sd) - 1) + 0.4
    below, above = buffer.row(source_y, source_sd, source_gate, UNIT_W)
    for k, role in enumerate(SOURCES):
        drain, gate = ("vdd", "vdd") if role == "dummy" else (role, "ibias")
        buffer.transistor(role, "pmos", 0.5 + UNIT_PITCH * k, source_y, UNIT_W, UNIT_L, ["vdd", drain], gate, below, above)
    ntap_high = max(above.values()) + TIE_GAP
    top = buffer.tie(0.5, width - 0.5, ntap_high, "vdd", well=True)
    block.box("nwell", -0.5, ntap_low - 1.0, width + 0.5, top + 1.0)

    # TRUNKS AND PORTS
    buffer.route()
    return block.write(path)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "gds" / "buffer.gds")
