import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from kit import Block  # noqa: E402

TOP = "bitswitch"

# DEVICES, AS IN THE SCHEMATIC
SWITCH_L = 0.13
SWITCH = {"w": "30u", "l": f"{SWITCH_L}u", "ng": "1"}
INVERTER_N = {"w": "1u", "l": "0.13u", "ng": "1"}
INVERTER_P = {"w": "2u", "l": "0.13u", "ng": "1"}
PASS = {"w": "1u", "l": "0.13u", "ng": "1"}  # pass gate and codeg hold
PROTECTION = {"w": "1u", "l": "0.13u", "ng": "1"}  # off nMOS on code and on pd, 0.34 um² of drain against the deck's 0.16 um²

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
STACK_SHARED = INVERTER_ACTIV - 0.30

# CUTS AND WIRES (um)
CONT = 0.16
VIA = 0.19
VIA_PITCH = 0.41
COVER = 0.05  # Metal1 past a strip's contacts
GATE_RUN = 0.30  # poly and pad width of a gate head
# A head column stands 0.36 um past the Activ, so it keeps Gat.b from the end caps of the other
# device in its pair, which stand 0.18 um past the Activ.
GATE_OFFSET = (0.36, 0.66)  # gate head column beyond the Activ's end
WIRE = 0.30
SPACE = 0.22  # M1.e, beside a wide line

# COLUMNS (x, um)
WIDTH = 32.0
ACTIV_LEFT = 1.0
ACTIV_RIGHT = ACTIV_LEFT + 30.0
CODEB_COLUMN = ACTIV_LEFT - sum(GATE_OFFSET) / 2  # left gate column
CODEP_COLUMN = ACTIV_RIGHT + sum(GATE_OFFSET) / 2  # right gate column

# The logic runs left to right: the code protection, the pd inverter, the pass nMOS under the codeg
# hold, the pass pMOS, the codeb and codep inverters and the pd protection.
CODE_PIN = (3.86, 4.16)
CODE_PROTECTION_X = 1.5  # Activ left edges
PD_INVERTER_X = 3.45
STACK_X = PD_INVERTER_X + 2.0 + 0.65  # NW.d past the pd inverter's well
PASS_P_X = STACK_X + 1.0 + 0.65
CODEB_INVERTER_X = 10.2
CODEP_INVERTER_X = 13.2
PD_PROTECTION_X = CODEP_INVERTER_X + 2.2
CODE_RISERS = (2.0, STACK_X - 0.2)  # code on Metal2 over the vdd rail, up to Metal1 at these x
HOLD_COLUMN = (PASS_P_X + 1.0 + GATE_OFFSET[0], PASS_P_X + 1.0 + GATE_OFFSET[1])  # pd to the pass pMOS
PDB_PAD_X = STACK_X - 0.5
WELLS = [(PD_INVERTER_X - 0.31, PD_INVERTER_X + 2.31), (PASS_P_X - 0.31, CODEP_INVERTER_X + 2.31)]  # n-wells in x
WELL_TIES = [(PD_INVERTER_X, PD_INVERTER_X + 2.0), (PASS_P_X, CODEP_INVERTER_X + 2.0)]
SUBSTRATE_TIE = (PD_PROTECTION_X + 1.7, 30.5)
VSS_STRAPS = (2.0, 29.2)
VDD_STRAP = 30.3
LEG_STRAPS = [3.0 + 2.5 * index for index in range(11)]
LEG_STRAP = 0.7
LEG_PIN_X = (1.3, 29.8)

# ROWS (y, um)
PD_RAIL = (0.0, 0.30)
WELL_TIE = (PD_RAIL[1] + SPACE, PD_RAIL[1] + SPACE + 0.36)
INVERTER_P_Y = WELL_TIE[1] + 0.38
VDD_RAIL = (WELL_TIE[0], INVERTER_P_Y + STRIP_LOW[1] + COVER)
WELL_BOTTOM = WELL_TIE[0] - 0.31
INVERTER_N_Y = INVERTER_P_Y + 1.43
STACK_Y = INVERTER_N_Y - STACK_SHARED  # pass nMOS, below the hold and sharing codeg with it
WELL_BAND_TOP = INVERTER_P_Y + INVERTER_ACTIV + 0.31
INPUT_Y = INVERTER_P_Y + 0.88  # codep inverter's input pad and the codep line on Metal1
RAISED_P_Y = VDD_RAIL[1] + SPACE  # pass pMOS, both strips clear of the vdd rail
RAISED_WELL_TOP = RAISED_P_Y + INVERTER_ACTIV + 0.31
CODE_Y = RAISED_P_Y + sum(STRIP_LOW) / 2  # code on Metal1, on the pass pMOS's lower strip
PDB_PAD_Y = STACK_Y + sum(INVERTER_GATE) / 2
LOGIC_Y = INVERTER_N_Y + sum(STRIP_LOW) / 2  # codeg line and the inverters' input pads
VSS_RAIL_LOW = INVERTER_N_Y + 0.53
SWITCH_Y = VSS_RAIL_LOW + 0.86  # n-switch to vss
VSS_RAIL = (VSS_RAIL_LOW, SWITCH_Y + STRIP_LOW[1] + COVER)
CODEB_LINE = VSS_RAIL_LOW + 0.03  # codeb on Metal2 from its inverter to the left column and the codep inverter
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

RAILS = {"pd": PD_RAIL, "vdd": VDD_RAIL, "vss": VSS_RAIL, "vref": VREF_RAIL}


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


def head(block, x, y, side, column, low, high):
    """Poly from a logic device's end cap at x along its finger at y to a column spanning low to high."""
    finger = (y + INVERTER_GATE[0], y + INVERTER_GATE[1])
    if side == "left":
        block.box("gatpoly", column[0], finger[0], x - 0.18, finger[1])
    else:
        block.box("gatpoly", x + 0.18, finger[0], column[1], finger[1])
    block.box("gatpoly", column[0], min(low, finger[0]), column[1], max(high, finger[1]))


def gate_contact(block, x, y):
    cont(block, x, y)
    pad(block, "gatpoly", x, y)
    pad(block, "metal1", x, y)


def inverter(block, x, input_y):
    """pMOS above the vdd rail and nMOS below the vss rail, gates joined on poly at the left end."""
    lying(block, "pmos", x, INVERTER_P_Y, INVERTER_P)
    lying(block, "nmos", x, INVERTER_N_Y, INVERTER_N)

    # gate
    column = (x - 0.55, x - 0.25)
    n_finger = INVERTER_N_Y + INVERTER_GATE[1]
    head(block, x, INVERTER_P_Y, "left", column, input_y - WIRE / 2, n_finger)
    head(block, x, INVERTER_N_Y, "left", column, input_y - WIRE / 2, n_finger)
    centre = sum(column) / 2
    gate_contact(block, centre, input_y)

    # output, the two drains joined
    p_drain = INVERTER_P_Y + STRIP_HIGH["inverter"][0] - COVER
    n_drain = INVERTER_N_Y + STRIP_LOW[1] + COVER
    block.box("metal1", x + 0.1, p_drain, x + 0.9, n_drain)
    return centre, x + 0.5


def protection(block, x):
    """An nMOS in the inverter nMOS row, held off with its gate and source on the vss rail.

    The antenna deck counts its drain strip as the protected net's diode. Returns the drain's x and y.
    """
    lying(block, "nmos", x, INVERTER_N_Y, PROTECTION)
    column = (x - 0.55, x - 0.25)
    head(block, x, INVERTER_N_Y, "left", column, PROTECTION_GATE_Y, PROTECTION_GATE_Y + WIRE / 2)
    gate_contact(block, sum(column) / 2, PROTECTION_GATE_Y)
    return x + float(PROTECTION["w"].rstrip("u")), INVERTER_N_Y + sum(STRIP_LOW) / 2


def draw(path):
    block = Block(TOP)

    # WELLS AND TIES
    for left, right in WELLS:
        block.box("nwell", left, WELL_BOTTOM, right, WELL_BAND_TOP)
    block.box("nwell", PASS_P_X - 0.31, WELL_BOTTOM, PASS_P_X + 1.31, RAISED_WELL_TOP)
    for left, right in WELL_TIES:
        block.tie(left, WELL_TIE[0], right, WELL_TIE[1], well=True)
    block.tie(SUBSTRATE_TIE[0], VSS_RAIL[0], SUBSTRATE_TIE[1], VSS_RAIL[0] + 0.36)
    block.box("nwell", ACTIV_LEFT - 0.31, TOP_WELL, ACTIV_RIGHT + 0.31, HEIGHT)
    block.tie(ACTIV_LEFT, TOP_TIE[0], ACTIV_RIGHT, TOP_TIE[1], well=True)

    # RAILS
    for net, (low, high) in RAILS.items():
        block.pin("metal1", net, 0.0, low, WIDTH, high)

    # CODE INPUT
    # code crosses the pd inverter on Metal2 over the vdd rail and rises to Metal1 either side of it.
    span = (VDD_RAIL[1] - 0.64, VDD_RAIL[1] - 0.34)
    block.box("metal2", CODE_PIN[0], 0.0, CODE_PIN[1], span[1])
    block.pin("metal2", "code", CODE_PIN[0], 0.0, CODE_PIN[1], 0.5)
    block.box("metal2", CODE_RISERS[0] - WIRE / 2, span[0], CODE_RISERS[1] + WIRE / 2, span[1])
    for x in CODE_RISERS:
        block.box("metal2", x - WIRE / 2, span[0], x + WIRE / 2, CODE_Y + WIRE / 2)
        via1(block, x, CODE_Y)
        pad(block, "metal1", x, CODE_Y)
    _, drain_y = protection(block, CODE_PROTECTION_X)
    block.box("metal1", CODE_RISERS[0] - WIRE / 2, CODE_Y - WIRE / 2, CODE_RISERS[0] + WIRE / 2, drain_y + 0.13)

    # PD INPUT AND ITS INVERTER
    # The pd inverter's gate column runs down to the pd rail and takes pd there on a contact.
    _, pdb = inverter(block, PD_INVERTER_X, sum(PD_RAIL) / 2)
    drain_x, drain_y = protection(block, PD_PROTECTION_X)
    pad(block, "metal1", drain_x - 0.5, drain_y)
    via1(block, drain_x - 0.5, drain_y)
    via1(block, drain_x - 0.5, sum(PD_RAIL) / 2)
    block.box("metal2", drain_x - 0.65, PD_RAIL[0] + 0.05, drain_x - 0.35, drain_y + WIRE / 2)

    # PASS GATE AND HOLD
    # The pass nMOS lies under the hold, sharing its codeg strip. Both take their gates from the left,
    # pd along the pd inverter's nMOS finger and pdb on a contact beside the stack. The pass pMOS stands
    # clear of the vdd rail in a raised part of the well, so neither of its strips is on vdd.
    pass_right = STACK_X + float(PASS["w"].rstrip("u"))
    lying(block, "nmos", STACK_X, STACK_Y, PASS)
    lying(block, "nmos", STACK_X, INVERTER_N_Y, PASS)
    lying(block, "pmos", PASS_P_X, RAISED_P_Y, PASS)
    hold_finger = (INVERTER_N_Y + INVERTER_GATE[0], INVERTER_N_Y + INVERTER_GATE[1])
    block.box("gatpoly", PD_INVERTER_X + 1.0 + 0.18, hold_finger[0], STACK_X - 0.18, hold_finger[1])
    block.box("gatpoly", pass_right + 0.18, hold_finger[0], HOLD_COLUMN[1], hold_finger[1])
    head(block, PASS_P_X + 1.0, RAISED_P_Y, "right", HOLD_COLUMN, hold_finger[0], hold_finger[1])
    gate_contact(block, PDB_PAD_X, PDB_PAD_Y)
    block.box("gatpoly", PDB_PAD_X, STACK_Y + INVERTER_GATE[0], STACK_X - 0.18, STACK_Y + INVERTER_GATE[1])
    block.box("metal1", pdb - 0.4, PDB_PAD_Y - WIRE / 2, PDB_PAD_X + WIRE / 2, PDB_PAD_Y + WIRE / 2)
    block.box("metal1", pdb - 0.4, PDB_PAD_Y, PD_INVERTER_X + 1.0, INVERTER_N_Y + STRIP_LOW[1] + COVER)  # fills the M1.b notch at the drain strip's end
    block.label("metal1", "pdb", (pdb + PDB_PAD_X) / 2, PDB_PAD_Y)

    # code on the pass nMOS's lower strip and the pass pMOS's lower strip
    block.box("metal1", CODE_RISERS[1] - WIRE / 2, CODE_Y - WIRE / 2, PASS_P_X + 1.0, CODE_Y + WIRE / 2)
    block.box("metal1", STACK_X + 0.1, CODE_Y - WIRE / 2, pass_right - 0.1, STACK_Y + STRIP_LOW[1] + COVER)

    # CODEB INVERTER
    # codeg runs on Metal1 from the shared strip over the pass pMOS's upper strip to the input pad.
    codeg_pad, codeb = inverter(block, CODEB_INVERTER_X, LOGIC_Y)
    block.box("metal1", STACK_X + 0.1, LOGIC_Y - WIRE / 2, codeg_pad, LOGIC_Y + WIRE / 2)
    block.box("metal1", PASS_P_X + 0.1, RAISED_P_Y + STRIP_HIGH["inverter"][0] - COVER, PASS_P_X + 0.9, LOGIC_Y)
    block.label("metal1", "codeg", (pass_right + PASS_P_X) / 2, LOGIC_Y)

    # CODEP INVERTER
    codeb_pad, codep = inverter(block, CODEP_INVERTER_X, LOGIC_Y)

    # Every pMOS implant in the right well stands closer than pSD.b allows to the next, so one implant covers them.
    block.box("psd", CODEB_INVERTER_X - 0.3, INVERTER_P_Y - 0.18, CODEP_INVERTER_X + 2.3, INVERTER_P_Y + INVERTER_ACTIV + 0.18)

    # codeb on Metal2 to its column and to the codep inverter
    for x in (codeb, codeb_pad):
        via1(block, x, LOGIC_Y)
        block.box("metal2", x - WIRE / 2, LOGIC_Y - WIRE / 2, x + WIRE / 2, CODEB_LINE + WIRE / 2)
    block.box("metal2", CODEB_COLUMN - WIRE / 2, CODEB_LINE - WIRE / 2, codeb_pad + WIRE / 2, CODEB_LINE + WIRE / 2)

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
    block.box("metal2", CODEB_COLUMN - WIRE / 2, CODEB_LINE - WIRE / 2, CODEB_COLUMN + WIRE / 2, PMOS_VREF_PAD + WIRE / 2)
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
