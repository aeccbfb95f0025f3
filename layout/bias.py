import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import Block  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TOP = "bias"

# DEVICES
# NMOS row, left to right: (name, width, length, left terminal, gate, right terminal). MN1 and the
# four MN2 units stand in common centroid between two dummies. Every gate on n1 joins the poly bar
# under the row, any other gate is contacted above the row and run up to its track.
NMOS_ROW = [
    ("MD1", 4, 4, "vss", "vss", "vss"),
    ("MN2a", 4, 4, "n2", "n1", "rb"),
    ("MN2b", 4, 4, "n2", "n1", "rb"),
    ("MN1", 4, 4, "n1", "n1", "vss"),
    ("MN2c", 4, 4, "rb", "n1", "n2"),
    ("MN2d", 4, 4, "rb", "n1", "n2"),
    ("MD2", 4, 4, "vss", "vss", "vss"),
    ("MN3", 4, 4, "ibias", "n1", "vss"),
    ("MS2", 4, 4, "s", "n1", "vss"),
    ("MS3", 0.5, 2, "n2", "s", "vss"),
    ("MIN", 0.5, 1, "run", "pd", "vss"),
    ("MC1", 0.5, 1, "n1", "pd", "vss"),
    ("MC3", 0.5, 1, "s", "pd", "vss"),
    ("MS4", 0.5, 2, "ibias", "s", "vss"),
]

THICK_OXIDE = {"MC1"}

# PMOS mirror, interdigitated, every gate on the n2 bar above the row: (name, left, right).
PMOS_ROW = [("MP1a", "vdd", "n1"), ("MP2a", "vdd", "n2"), ("MP2b", "n2", "vdd"), ("MP1b", "n1", "vdd")]
PMOS_W, PMOS_L = 2, 2

# Power-down PMOS right of the mirror, gates contacted below the row: (name, left, gate, right).
CLAMP_ROW = [("MIP", "vdd", "pd", "run"), ("MC2", "vdd", "run", "n2"), ("MC4", "vdd", "run", "ibias")]
CLAMP_W, CLAMP_L = 0.5, 1
CLAMP_X = 88.0

# Start-up leak, two long PMOS one above the other with their gates on vss.
LEAK_W, LEAK_L = 0.15, 100

# RB, equal straight rppd segments from rb down to vss, joined at alternate ends.
SEGMENTS = 8
SEGMENT_LENGTH = 136.3
SEGMENT_WIDTH = 0.5
HEAD = (0.13, 0.43)  # Metal1 head beyond each end of the body

# FLOORPLAN (um)
WIDTH = 143.6
RING = 1.0  # substrate tie ring
ROW_X = 5.0
NMOS_PITCH = 6.2
PMOS_X = 70.0
PMOS_PITCH = 4.0
RB_X = 3.5
RB_Y = 2.6
RB_PITCH = 0.8  # implant and blocking layers of neighbours overlap, so they merge
N1_BAR = (11.0, 11.6)
NMOS_Y = 12.4
# pd shares its height with rb, whose track ends well left of the first pd tap.
TRACKS = {"vss": 18.2, "ibias": 19.2, "rb": 20.2, "pd": 20.2, "s": 21.2, "n2": 22.2, "n1": 23.2, "vdd": 24.2,
          "run": 25.2}
PMOS_Y = 25.6
N2_BAR = (28.4, 29.0)
LEAK_X = 3.0
LEAK_Y = (30.2, 31.9)  # lower (MS1b) and upper (MS1a)
NTAP = (33.2, 34.2)
NWELL = (2.5, 25.0, WIDTH - 2.3, 34.6)
HEIGHT = 36.8
VDD_COLUMN = WIDTH - 3.0
S_COLUMN = WIDTH - 2.0
PD_COLUMN = 96.0  # Metal3 from the pd track up to MS1a's gate
RB_COLUMN = 2.15

# WIRES (um)
STUB = 0.3
PAD = 0.4
TRACK = 0.4
CONT = 0.16
GATE_REACH = 0.85  # poly beyond the activ to a top gate contact
MIN_SPACE = 0.22  # between nets on one layer, above every rule of Metal1, Metal2 and GatPoly

STRIP = 0.15  # source and drain strip centre, from the device edge


class Bias:
    """The bias cell, every drawn shape kept with its net so that shorts show before LVS."""

    def __init__(self):
        self.block = Block(TOP)
        self.drawn = []

    def box(self, layer, net, x0, y0, x1, y1):
        self.block.box(layer, x0, y0, x1, y1)
        self.drawn.append((layer, net, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def contact(self, net, x, y):
        self.block.box("cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)
        self.box("metal1", net, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def stub(self, net, x, y_from, y_to):
        """Metal1 from a terminal to its track, with the via there."""
        self.box("metal1", net, x - STUB / 2, y_from, x + STUB / 2, y_to)
        self.via(net, x, y_to)

    def via(self, net, x, y):
        self.box("metal1", net, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        self.box("metal2", net, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        self.block.via("metal1", "metal2", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def shorts(self):
        """Pairs of shapes of different nets closer than MIN_SPACE on one layer."""
        found = []
        for i, (layer, net, *a) in enumerate(self.drawn):
            for other, net2, *b in self.drawn[i + 1:]:
                if layer == other and net != net2 and a[0] - MIN_SPACE < b[2] and b[0] - MIN_SPACE < a[2] \
                        and a[1] - MIN_SPACE < b[3] and b[1] - MIN_SPACE < a[3]:
                    found.append((layer, net, net2, a, b))
        return found


def nmos_row(cell, taps):
    bar = []
    for place, (name, width, length, left, gate, right) in enumerate(NMOS_ROW):
        x = ROW_X + place * NMOS_PITCH
        extent = length + 0.68
        kind = "nmosHV" if name in THICK_OXIDE else "nmos"
        cell.block.device(kind, x, NMOS_Y, w=f"{width}u", l=f"{length}u", ng=1)
        cell.block.name(name, x + extent / 2, NMOS_Y + width / 2)
        top = NMOS_Y + width

        # source and drain
        for net, centre in ((left, x + STRIP), (right, x + extent - STRIP)):
            cell.box("metal1", net, centre - STUB / 2, NMOS_Y, centre + STUB / 2, top)
            cell.stub(net, centre, NMOS_Y + width / 2, TRACKS[net])
            taps.setdefault(net, []).append(centre)
            if net == "n1" and gate == "n1":
                cell.box("metal1", net, centre - STUB / 2, N1_BAR[1] - 0.1, centre + STUB / 2, NMOS_Y + 0.2)

        # gate
        gate_left, gate_right = x + 0.34, x + 0.34 + length
        if gate == "n1":
            cell.box("gatpoly", "n1", gate_left, N1_BAR[1] - 0.1, gate_right, NMOS_Y)
            bar.append((gate_left, gate_right))
        else:
            middle = (gate_left + gate_right) / 2
            cell.box("gatpoly", gate, gate_left, top, gate_right, top + GATE_REACH)
            cell.contact(gate, middle, top + GATE_REACH - 0.25)
            cell.stub(gate, middle, top + GATE_REACH - 0.25, TRACKS[gate])
            taps.setdefault(gate, []).append(middle)

    # n1 bar
    left, right = bar[0][0], bar[-1][1]
    cell.box("gatpoly", "n1", left, N1_BAR[0], right, N1_BAR[1])
    cell.box("metal1", "n1", left, N1_BAR[0], right, N1_BAR[1])
    for gate_left, gate_right in bar:
        for k in range(1, 4):
            cell.block.box("cont", gate_left + k - CONT / 2, sum(N1_BAR) / 2 - CONT / 2,
                           gate_left + k + CONT / 2, sum(N1_BAR) / 2 + CONT / 2)
    cell.block.label("metal1", "n1", (left + right) / 2, sum(N1_BAR) / 2)


def pmos_row(cell, taps):
    extent = PMOS_L + 0.68
    top = PMOS_Y + PMOS_W
    for place, (name, left, right) in enumerate(PMOS_ROW):
        x = PMOS_X + place * PMOS_PITCH
        cell.block.device("pmos", x, PMOS_Y, w=f"{PMOS_W}u", l=f"{PMOS_L}u", ng=1)
        cell.block.name(name, x + extent / 2, PMOS_Y + PMOS_W / 2)
        for net, centre in ((left, x + STRIP), (right, x + extent - STRIP)):
            cell.box("metal1", net, centre - STUB / 2, PMOS_Y, centre + STUB / 2, top)
            cell.stub(net, centre, PMOS_Y + PMOS_W / 2, TRACKS[net])
            taps.setdefault(net, []).append(centre)
            if net == "n2":
                cell.box("metal1", net, centre - STUB / 2, top - 0.2, centre + STUB / 2, N2_BAR[0] + 0.1)
        cell.box("gatpoly", "n2", x + 0.34, top, x + 0.34 + PMOS_L, N2_BAR[0] + 0.1)
        for k in (0.5, 1.0, 1.5):
            cell.block.box("cont", x + 0.34 + k - CONT / 2, sum(N2_BAR) / 2 - CONT / 2,
                           x + 0.34 + k + CONT / 2, sum(N2_BAR) / 2 + CONT / 2)

    # n2 bar
    left, right = PMOS_X + 0.34, PMOS_X + (len(PMOS_ROW) - 1) * PMOS_PITCH + 0.34 + PMOS_L
    cell.box("gatpoly", "n2", left, N2_BAR[0], right, N2_BAR[1])
    cell.box("metal1", "n2", left, N2_BAR[0], right, N2_BAR[1])
    cell.block.label("metal1", "n2", (left + right) / 2, sum(N2_BAR) / 2)


def clamp_row(cell, taps):
    """The power-down PMOS, each gate brought out below its activ and down to its track."""
    extent = CLAMP_L + 0.68
    for place, (name, left, gate, right) in enumerate(CLAMP_ROW):
        x = CLAMP_X + place * PMOS_PITCH
        cell.block.device("pmos", x, PMOS_Y, w=f"{CLAMP_W}u", l=f"{CLAMP_L}u", ng=1)
        cell.block.name(name, x + extent / 2, PMOS_Y + CLAMP_W / 2)
        for net, centre in ((left, x + STRIP), (right, x + extent - STRIP)):
            cell.box("metal1", net, centre - STUB / 2, PMOS_Y, centre + STUB / 2, PMOS_Y + CLAMP_W)
            cell.stub(net, centre, PMOS_Y + CLAMP_W / 2, TRACKS[net])
            taps.setdefault(net, []).append(centre)
        gate_left, gate_right = x + 0.34, x + 0.34 + CLAMP_L
        middle = (gate_left + gate_right) / 2
        cell.box("gatpoly", gate, gate_left, PMOS_Y - GATE_REACH, gate_right, PMOS_Y)
        cell.contact(gate, middle, PMOS_Y - GATE_REACH + 0.25)
        cell.stub(gate, middle, PMOS_Y - GATE_REACH + 0.25, TRACKS[gate])
        taps.setdefault(gate, []).append(middle)


def leak(cell, taps):
    """MS1a (vdd to s1) above MS1b (s1 to s), joined at their left ends, MS1a's gate on pd, MS1b's on vss."""
    lower, upper = LEAK_Y
    extent = LEAK_L + 0.74
    for name, y in (("MS1b", lower), ("MS1a", upper)):
        cell.block.device("pmos", LEAK_X, y, w=f"{LEAK_W}u", l=f"{LEAK_L}u", ng=1)
        cell.block.name(name, LEAK_X + extent / 2, y + LEAK_W)
    left, right = LEAK_X + STRIP, LEAK_X + extent - STRIP

    # s1 on the left, vdd up to the well tie, s out to its column
    cell.box("metal1", "s1", left - 0.08, lower, left + 0.08, upper + 0.3)
    cell.box("metal1", "vdd", right - STUB / 2, upper, right + STUB / 2, NTAP[0] + 0.3)
    cell.box("metal1", "s", right - STUB / 2, lower + 0.15 - PAD / 2, S_COLUMN + PAD / 2, lower + 0.15 + PAD / 2)
    cell.via("s", S_COLUMN, lower + 0.15)
    cell.box("metal2", "s", S_COLUMN - TRACK / 2, TRACKS["s"], S_COLUMN + TRACK / 2, lower + 0.15)

    # MS1b's gate through a tab between the two, right to the ring on vss
    tab = LEAK_X + extent - 4.0
    middle = lower + 0.85
    cell.box("gatpoly", "vss", tab - 0.3, lower + 0.3, tab + 0.3, middle + 0.27)
    cell.contact("vss", tab, middle)
    cell.box("metal1", "vss", tab - PAD / 2, middle - 0.2, WIDTH - RING / 2, middle + 0.2)

    # MS1a's gate through a tab above it, on Metal3 down to the pd track
    contact = upper + 0.8
    cell.box("gatpoly", "pd", PD_COLUMN - 0.3, upper + 0.1, PD_COLUMN + 0.3, contact + 0.27)
    cell.contact("pd", PD_COLUMN, contact)
    cell.block.stack("metal1", "metal3", PD_COLUMN, contact)
    cell.box("metal2", "pd", PD_COLUMN - 0.2, contact - 0.2, PD_COLUMN + 0.2, contact + 0.2)
    cell.block.box("metal3", PD_COLUMN - 0.2, TRACKS["pd"] - 0.2, PD_COLUMN + 0.2, contact + 0.2)
    cell.block.stack("metal2", "metal3", PD_COLUMN, TRACKS["pd"])
    cell.drawn.append(("metal2", "pd", PD_COLUMN - 0.2, TRACKS["pd"] - 0.2, PD_COLUMN + 0.2, TRACKS["pd"] + 0.2))
    taps.setdefault("pd", []).append(PD_COLUMN)


def resistor(cell):
    """RB as equal segments stacked upwards, vss at the bottom one's left end, rb at the top one's left end."""
    heads = []
    for k in range(SEGMENTS):
        y = RB_Y + k * RB_PITCH
        cell.block.device("rppd", RB_X + SEGMENT_LENGTH, y, rotation=90,
                          w=f"{SEGMENT_WIDTH}u", l=f"{SEGMENT_LENGTH}u", b=0)
        cell.block.name(f"RB{k + 1}", RB_X + SEGMENT_LENGTH / 2, y + SEGMENT_WIDTH / 2)
        heads.append(((RB_X - HEAD[1], RB_X - HEAD[0]),
                      (RB_X + SEGMENT_LENGTH + HEAD[0], RB_X + SEGMENT_LENGTH + HEAD[1]), y))

    # alternate joins, right then left
    for k in range(SEGMENTS - 1):
        (x0, x1) = heads[k][1] if k % 2 == 0 else heads[k][0]
        cell.box("metal1", f"rb{k}", x0, heads[k][2] + 0.02, x1, heads[k + 1][2] + SEGMENT_WIDTH - 0.02)

    # ends
    (x0, x1), _, y = heads[0]
    cell.box("metal1", "vss", 0, y + 0.02, x1, y + SEGMENT_WIDTH - 0.02)
    (x0, x1), _, y = heads[-1]
    cell.box("metal1", "rb", RB_COLUMN - STUB / 2, y + 0.02, x1, y + SEGMENT_WIDTH - 0.02)
    cell.stub("rb", RB_COLUMN, y + 0.02, TRACKS["rb"])


def draw(path):
    cell = Bias()
    taps = {}  # x of every via on each track

    # SUBSTRATE RING AND WELL
    cell.block.tie(0, 0, WIDTH, RING)
    cell.block.tie(0, HEIGHT - RING, WIDTH, HEIGHT)
    cell.block.tie(0, RING, RING, HEIGHT - RING)
    cell.block.tie(WIDTH - RING, RING, WIDTH, HEIGHT - RING)
    for x0, y0, x1, y1 in ((0, 0, WIDTH, RING), (0, HEIGHT - RING, WIDTH, HEIGHT), (0, 0, RING, HEIGHT),
                           (WIDTH - RING, 0, WIDTH, HEIGHT)):
        cell.drawn.append(("metal1", "vss", x0, y0, x1, y1))
    cell.block.box("nwell", *NWELL)
    cell.block.tie(LEAK_X, NTAP[0], VDD_COLUMN + PAD, NTAP[1], well=True)
    cell.drawn.append(("metal1", "vdd", LEAK_X, NTAP[0], VDD_COLUMN + PAD, NTAP[1]))

    # DEVICES
    resistor(cell)
    nmos_row(cell, taps)
    pmos_row(cell, taps)
    clamp_row(cell, taps)
    leak(cell, taps)

    # TRACKS
    # vss runs ring to ring, ibias to the right edge for its pin, rb, vdd and s to their columns.
    reach = {"vss": [RING / 2, WIDTH - RING / 2], "ibias": [WIDTH - RING - 0.6], "pd": [WIDTH - RING - 0.6],
             "rb": [RB_COLUMN], "s": [S_COLUMN], "vdd": [VDD_COLUMN]}
    for net, y in TRACKS.items():
        xs = taps[net] + reach.get(net, [])
        cell.box("metal2", net, min(xs) - PAD / 2, y - TRACK / 2, max(xs) + PAD / 2, y + TRACK / 2)
    for x in reach["vss"]:
        cell.via("vss", x, TRACKS["vss"])
    cell.via("vdd", VDD_COLUMN, sum(NTAP) / 2)
    cell.box("metal2", "vdd", VDD_COLUMN - TRACK / 2, TRACKS["vdd"], VDD_COLUMN + TRACK / 2, sum(NTAP) / 2)

    # PORTS AND PROBED NETS
    cell.block.pin("metal1", "vss", WIDTH / 2 - 1, 0.1, WIDTH / 2 + 1, RING - 0.1)
    cell.block.pin("metal1", "vdd", WIDTH / 2 - 1, NTAP[0] + 0.1, WIDTH / 2 + 1, NTAP[1] - 0.1)
    y = TRACKS["ibias"]
    cell.block.pin("metal2", "ibias", WIDTH - RING - 2.6, y - TRACK / 2, WIDTH - RING - 0.6, y + TRACK / 2)
    y = TRACKS["pd"]
    cell.block.pin("metal2", "pd", WIDTH - RING - 2.6, y - TRACK / 2, WIDTH - RING - 0.6, y + TRACK / 2)
    cell.block.label("metal2", "rb", RB_COLUMN + 3, TRACKS["rb"])
    cell.block.label("metal2", "s", S_COLUMN - 3, TRACKS["s"])

    shorts = cell.shorts()
    if shorts:
        raise ValueError(f"nets too close: {shorts[:3]}")
    return cell.block.write(path)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "gds" / "bias.gds")
