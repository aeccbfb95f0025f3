import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from kit import Block  # noqa: E402

TOP = "bitswitch"

# DEVICES, AS IN THE SCHEMATIC
SWITCH_L = 0.17
SWITCH = {"w": "30u", "l": f"{SWITCH_L}u", "ng": "1"}
INVERTER_N = {"w": "1u", "l": "0.13u", "ng": "1"}
INVERTER_P = {"w": "2u", "l": "0.13u", "ng": "1"}
PROTECTION = {"w": "1u", "l": "0.13u", "ng": "1"}  # off nMOS on code, 0.34 um² of drain against the deck's 0.16 um²

# Every MOS lies on its side, so W runs along x and the source and drain strips along the device.
# Heights of the PCell shapes above the bottom edge of its Activ (um), with 0.34 um of Activ each side
# of the gate:
SWITCH_ACTIV = SWITCH_L + 0.68
SWITCH_GATE = (0.34, 0.34 + SWITCH_L)
INVERTER_ACTIV = 0.81
INVERTER_GATE = (0.34, 0.47)
STRIP_LOW = (0.07, 0.23)  # the strip on the bottom edge
STRIP_HIGH = {"switch": (SWITCH_ACTIV - 0.23, SWITCH_ACTIV - 0.07), "inverter": (0.58, 0.74)}
SHARED = SWITCH_ACTIV - 0.30  # the upper device of a pair starts here, so its lower strip is the lower device's upper one

# CUTS AND WIRES (um)
CONT = 0.16
VIA = 0.19
VIA_PITCH = 0.41
COVER = 0.05  # Metal1 past a strip's contacts
GATE_RUN = 0.30  # poly and pad width of a gate head
# The head column keeps Gat.b from the end caps of the other device in its pair, which stand 0.18 um
# past the Activ and, at L = 0.17 um, within 0.1 um of the head's pad in y.
GATE_OFFSET = (0.36, 0.66)  # gate head column beyond the Activ's end
WIRE = 0.30
SPACE = 0.22  # M1.e, beside a wide line

# COLUMNS (x, um)
WIDTH = 32.0
ACTIV_LEFT = 1.0
ACTIV_RIGHT = ACTIV_LEFT + 30.0
CODEB_COLUMN = ACTIV_LEFT - sum(GATE_OFFSET) / 2  # left gate column
CODEP_COLUMN = ACTIV_RIGHT + sum(GATE_OFFSET) / 2  # right gate column
INVERTER_X = (4.0, 7.0)  # Activ left edges of the first and second inverter
PROTECTION_X = 2.0  # Activ left edge of the off nMOS on code
WELL_BAND = (3.55, 9.31)  # n-well of the inverter pMOS, in x
SUBSTRATE_TIE = (8.7, 30.5)
VSS_STRAPS = (2.0, 29.2)
VDD_STRAP = 30.3
LEG_STRAPS = [3.0 + 2.5 * index for index in range(11)]
LEG_STRAP = 0.7
LEG_PIN_X = (1.3, 29.8)

# ROWS (y, um)
VDD_RAIL = (0.0, 1.33)
WELL_TIE = (0.31, 0.67)
INVERTER_P_Y = 1.05
INVERTER_N_Y = 2.48
WELL_BAND_TOP = 2.17
INPUT_Y = 1.93  # inverter input pads, codeb and codep lines on Metal1
CODEB_Y = 2.50  # codeb line on Metal2
VSS_RAIL_LOW = 3.01
SWITCH_Y = 3.87  # n-switch to vss
VSS_RAIL = (VSS_RAIL_LOW, SWITCH_Y + STRIP_LOW[1] + COVER)
PROTECTION_GATE_Y = VSS_RAIL_LOW + 0.24  # gate contact of the off nMOS, under the vss rail
NMOS_VREF_Y = SWITCH_Y + SHARED
PMOS_VREF_Y = NMOS_VREF_Y + SWITCH_ACTIV + 0.62  # NW.c and NW.d
PMOS_VSS_Y = PMOS_VREF_Y + SHARED
VREF_RAIL = (NMOS_VREF_Y + STRIP_HIGH["switch"][0] - COVER, PMOS_VREF_Y + STRIP_LOW[1] + COVER)
LOW_PLATE = (NMOS_VREF_Y + sum(STRIP_LOW) / 2 - WIRE / 2, NMOS_VREF_Y + sum(STRIP_LOW) / 2 + WIRE / 2)  # leg, nMOS drains
HIGH_PLATE = (PMOS_VSS_Y + sum(STRIP_LOW) / 2 - WIRE / 2, PMOS_VSS_Y + sum(STRIP_LOW) / 2 + WIRE / 2)  # leg, pMOS drains
TOP_TIE = (PMOS_VSS_Y + SWITCH_ACTIV + 0.38, PMOS_VSS_Y + SWITCH_ACTIV + 0.74)
VSS_TOP = (PMOS_VSS_Y + STRIP_HIGH["switch"][0] - COVER, TOP_TIE[0] - 0.24)  # vss to the upper pMOS
TOP_WELL = PMOS_VREF_Y - 0.31
NMOS_VSS_PAD = VSS_RAIL[1] + SPACE + WIRE / 2  # gate pads, each beside the drain plate
NMOS_VREF_PAD = VREF_RAIL[0] - SPACE - WIRE / 2
PMOS_VREF_PAD = VREF_RAIL[1] + SPACE + WIRE / 2
PMOS_VSS_PAD = VSS_TOP[0] - SPACE - WIRE / 2
HEIGHT = TOP_TIE[1] + 0.31
LEG_PIN = (sum(VSS_TOP) / 2 + 0.15 + 0.28, HEIGHT)  # clear of the vss straps' tops

RAILS = {"vdd": VDD_RAIL, "vss": VSS_RAIL, "vref": VREF_RAIL}


def via1(block, x, y, count=1):
    first = x - (count - 1) * VIA_PITCH / 2
    for index in range(count):
        centre = first + index * VIA_PITCH
        block.box("via1", centre - VIA / 2, y - VIA / 2, centre + VIA / 2, y + VIA / 2)


def cont(block, x, y):
    block.box("cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)


def pad(block, layer, x, y):
    block.box(layer, x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)


def lying(block, kind, x, y, parameters):
    """A MOS turned to lie along x, its Activ from (x, y)."""
    width = float(parameters["w"].rstrip("u"))
    block.device(kind, x + width, y, rotation=90, **parameters)


def switch_gate(block, y, side, pad_y):
    """Gate head of a 30 um device: poly out past the Activ's end, along y to a contacted pad at pad_y."""
    finger = (y + SWITCH_GATE[0], y + SWITCH_GATE[1])
    if side == "left":
        column = (ACTIV_LEFT - GATE_OFFSET[1], ACTIV_LEFT - GATE_OFFSET[0])
        block.box("gatpoly", column[0], finger[0], ACTIV_LEFT - 0.18, finger[1])
    else:
        column = (ACTIV_RIGHT + GATE_OFFSET[0], ACTIV_RIGHT + GATE_OFFSET[1])
        block.box("gatpoly", ACTIV_RIGHT + 0.18, finger[0], column[1], finger[1])
    centre = sum(column) / 2
    low, high = min(finger[0], pad_y - WIRE / 2), max(finger[1], pad_y + WIRE / 2)
    block.box("gatpoly", column[0], low, column[1], high)
    cont(block, centre, pad_y)
    pad(block, "metal1", centre, pad_y)


def inverter(block, x):
    """pMOS above the vdd rail and nMOS below the vss rail, gates joined on poly at the left end."""
    lying(block, "pmos", x, INVERTER_P_Y, INVERTER_P)
    lying(block, "nmos", x, INVERTER_N_Y, INVERTER_N)

    # gate
    column = (x - 0.55, x - 0.25)
    p_finger = (INVERTER_P_Y + INVERTER_GATE[0], INVERTER_P_Y + INVERTER_GATE[1])
    n_finger = (INVERTER_N_Y + INVERTER_GATE[0], INVERTER_N_Y + INVERTER_GATE[1])
    block.box("gatpoly", column[0], p_finger[0], x - 0.18, p_finger[1])
    block.box("gatpoly", column[0], n_finger[0], x - 0.18, n_finger[1])
    block.box("gatpoly", column[0], p_finger[0], column[1], n_finger[1])
    centre = sum(column) / 2
    cont(block, centre, INPUT_Y)
    pad(block, "metal1", centre, INPUT_Y)

    # output, the two drains joined
    p_drain = INVERTER_P_Y + STRIP_HIGH["inverter"][0] - COVER
    n_drain = INVERTER_N_Y + STRIP_LOW[1] + COVER
    block.box("metal1", x + 0.1, p_drain, x + 0.9, n_drain)
    return centre, x + 0.5


def draw(path):
    block = Block(TOP)

    # WELLS AND TIES
    block.box("nwell", WELL_BAND[0], 0.0, WELL_BAND[1], WELL_BAND_TOP)
    block.tie(WELL_BAND[0] + 0.31, WELL_TIE[0], WELL_BAND[1] - 0.31, WELL_TIE[1], well=True)
    block.tie(SUBSTRATE_TIE[0], VSS_RAIL[0], SUBSTRATE_TIE[1], VSS_RAIL[0] + 0.36)
    block.box("nwell", ACTIV_LEFT - 0.31, TOP_WELL, ACTIV_RIGHT + 0.31, HEIGHT)
    block.tie(ACTIV_LEFT, TOP_TIE[0], ACTIV_RIGHT, TOP_TIE[1], well=True)

    # RAILS
    for net, (low, high) in RAILS.items():
        block.pin("metal1", net, 0.0, low, WIDTH, high)

    # CODE INPUT AND INVERTERS
    code_pad, codeb = inverter(block, INVERTER_X[0])
    codeb_pad, codep = inverter(block, INVERTER_X[1])
    via1(block, code_pad, INPUT_Y)
    block.box("metal2", code_pad - WIRE / 2, 0.0, code_pad + WIRE / 2, INPUT_Y + WIRE / 2)
    block.pin("metal2", "code", code_pad - WIRE / 2, 0.0, code_pad + WIRE / 2, 0.5)

    # ANTENNA PROTECTION
    # An nMOS in the inverter nMOS row, held off with its gate and source on the vss rail. Its drain strip
    # joins the code pad on Metal1, and the antenna deck counts that drain as the code net's diode.
    protection_right = PROTECTION_X + float(PROTECTION["w"].rstrip("u"))
    lying(block, "nmos", PROTECTION_X, INVERTER_N_Y, PROTECTION)
    column = (PROTECTION_X - 0.55, PROTECTION_X - 0.25)
    finger = (INVERTER_N_Y + INVERTER_GATE[0], INVERTER_N_Y + INVERTER_GATE[1])
    block.box("gatpoly", column[0], finger[0], PROTECTION_X - 0.18, finger[1])
    block.box("gatpoly", column[0], finger[0], column[1], PROTECTION_GATE_Y + WIRE / 2)
    cont(block, sum(column) / 2, PROTECTION_GATE_Y)
    pad(block, "metal1", sum(column) / 2, PROTECTION_GATE_Y)
    drain = INVERTER_N_Y + STRIP_LOW[1] + COVER
    block.box("metal1", protection_right - WIRE, INPUT_Y - WIRE / 2, protection_right, drain)
    block.box("metal1", protection_right - WIRE, INPUT_Y - WIRE / 2, code_pad, INPUT_Y + WIRE / 2)

    # The two inverter pMOS implants stand closer than pSD.b allows, so one implant covers both.
    block.box("psd", INVERTER_X[0] - 0.3, INVERTER_P_Y - 0.18, INVERTER_X[1] + 2.3, INVERTER_P_Y + INVERTER_ACTIV + 0.18)

    # codeb to the second inverter on Metal1 and to its column on Metal2
    block.box("metal1", codeb, INPUT_Y - WIRE / 2, codeb_pad, INPUT_Y + WIRE / 2)
    via1(block, codeb, CODEB_Y)
    block.box("metal2", CODEB_COLUMN - WIRE / 2, CODEB_Y - WIRE / 2, codeb + WIRE / 2, CODEB_Y + WIRE / 2)

    # codep to its column on Metal1
    block.box("metal1", codep, INPUT_Y - WIRE / 2, CODEP_COLUMN + WIRE / 2, INPUT_Y + WIRE / 2)
    via1(block, CODEP_COLUMN, INPUT_Y)

    # SWITCHES
    # Each pair shares one drain strip, and each source strip lies under its rail.
    lying(block, "nmos", ACTIV_LEFT, SWITCH_Y, SWITCH)
    lying(block, "nmos", ACTIV_LEFT, NMOS_VREF_Y, SWITCH)
    lying(block, "pmos", ACTIV_LEFT, PMOS_VREF_Y, SWITCH)
    lying(block, "pmos", ACTIV_LEFT, PMOS_VSS_Y, SWITCH)
    for plate in (LOW_PLATE, HIGH_PLATE, VSS_TOP):
        block.box("metal1", ACTIV_LEFT, plate[0], ACTIV_RIGHT, plate[1])

    # GATES
    # codeb drives the nMOS to vss and the pMOS to vref from the left column, codep the other two from
    # the right. Each head turns away from its source rail.
    switch_gate(block, SWITCH_Y, "left", NMOS_VSS_PAD)
    switch_gate(block, PMOS_VREF_Y, "left", PMOS_VREF_PAD)
    switch_gate(block, NMOS_VREF_Y, "right", NMOS_VREF_PAD)
    switch_gate(block, PMOS_VSS_Y, "right", PMOS_VSS_PAD)
    via1(block, CODEB_COLUMN, NMOS_VSS_PAD)
    via1(block, CODEB_COLUMN, PMOS_VREF_PAD)
    via1(block, CODEP_COLUMN, NMOS_VREF_PAD)
    via1(block, CODEP_COLUMN, PMOS_VSS_PAD)
    block.box("metal2", CODEB_COLUMN - WIRE / 2, CODEB_Y - WIRE / 2, CODEB_COLUMN + WIRE / 2, PMOS_VREF_PAD + WIRE / 2)
    block.box("metal2", CODEP_COLUMN - WIRE / 2, INPUT_Y - WIRE / 2, CODEP_COLUMN + WIRE / 2, PMOS_VSS_PAD + WIRE / 2)
    block.label("metal2", "codeb", CODEB_COLUMN, VREF_RAIL[0])
    block.label("metal2", "codep", CODEP_COLUMN, VREF_RAIL[0])

    # STRAPS
    # The upper pMOS and the upper well tie lie past the vref rail, so vss and vdd reach them on Metal2.
    for x in VSS_STRAPS:
        block.box("metal2", x - 0.2, sum(VSS_RAIL) / 2 - 0.15, x + 0.2, sum(VSS_TOP) / 2 + 0.15)
        via1(block, x, sum(VSS_RAIL) / 2)
        via1(block, x, sum(VSS_TOP) / 2)
    block.box("metal2", VDD_STRAP - 0.2, sum(WELL_TIE) / 2 - 0.15, VDD_STRAP + 0.2, sum(TOP_TIE) / 2 + 0.15)
    via1(block, VDD_STRAP, sum(WELL_TIE) / 2 + 0.2)
    via1(block, VDD_STRAP, sum(TOP_TIE) / 2)

    # LEG
    for x in LEG_STRAPS:
        block.box("metal2", x - LEG_STRAP / 2, LOW_PLATE[0], x + LEG_STRAP / 2, HEIGHT)
        via1(block, x, sum(LOW_PLATE) / 2, 2)
        via1(block, x, sum(HIGH_PLATE) / 2, 2)
    block.pin("metal2", "leg", LEG_PIN_X[0], LEG_PIN[0], LEG_PIN_X[1], LEG_PIN[1])

    return block.write(path)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bitswitch.gds")
