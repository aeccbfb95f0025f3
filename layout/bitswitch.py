import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from kit import Block  # noqa: E402

TOP = "bitswitch"

# DEVICES, AS IN THE SCHEMATIC
SWITCH = {"w": "30u", "l": "0.3u", "ng": "6"}
INVERTER_N = {"w": "1u", "l": "0.13u", "ng": "1"}
INVERTER_P = {"w": "2u", "l": "0.13u", "ng": "1"}

# PCELL GEOMETRY (um, device frame with Activ from the origin)
SWITCH_WIDTH = 4.38
SWITCH_HEIGHT = 5.0
STRIP_PITCH = 0.68  # source and drain strips, outer ones on the Activ edges
STRIP_FIRST = 0.15
FINGER_FIRST = 0.34
FINGER_LENGTH = 0.30
INVERTER_WIDTH = 0.81
INVERTER_FINGER = (0.34, 0.47)
INVERTER_SOURCE = (0.07, 0.23)
INVERTER_DRAIN = 0.66  # centre of the drain strip

# CUTS AND WIRES (um)
CONT = 0.16
VIA = 0.19
VIA_PITCH = 0.45
STRIP = 0.30  # widened source and drain Metal1
GATE_POLY = (0.12, 0.58)  # gate bar, as distances from the Activ edge
GATE_METAL = 0.30
PAD = 0.30

# COLUMNS (x, um)
WIDTH = 15.5
TIE_LEFT = (0.4, 0.9)  # substrate-tie strip along the left edge
NMOS_X = 1.6
CODEB_X = 6.6  # codeb column, inverter 1 output
CODEB_POLY_X = 7.2  # poly that carries codeb across the channel
CODEP_X = 8.0  # codep column, inverter 2 output
WELL_LEFT = 8.7
PMOS_X = 9.1
TIE_RIGHT = (14.2, 14.7)  # n-well tie strip along the right edge
WELL_RIGHT = 15.05
LEG_X = (6.0, 9.2)

# ROWS (y, um)
VDD_RAIL = (0.0, 1.3)
WELL_BAND_TOP = 4.3
INVERTER_P_Y = 1.9
INVERTER_N_Y = 4.7
INVERTER_GATE_Y = 4.3
VSS_RAIL = (6.3, 7.8)
VSS_SWITCH_Y = 8.6
LEG_BAR = (14.4, 15.1)
VREF_SWITCH_Y = 15.6
VREF_RAIL = (21.2, 22.7)
HEIGHT = 23.2
LEG_PIN = (22.7, HEIGHT)
TIE_HEIGHT = (8.3, 20.6)  # both side strips

RAILS = {"vdd": VDD_RAIL, "vss": VSS_RAIL, "vref": VREF_RAIL}


def strips(x, parity):
    """Centres of the source (parity 0) or drain (parity 1) strips of a switch device."""
    return [x + STRIP_FIRST + index * STRIP_PITCH for index in range(parity, 7, 2)]


def fingers(x):
    return [x + FINGER_FIRST + FINGER_LENGTH / 2 + index * STRIP_PITCH for index in range(6)]


def via1(block, x, y):
    block.box("via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def cont(block, x, y):
    block.box("cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)


def switch(block, kind, x, y, gate_above, source_to, leg_to):
    """One 30/0.3 um device with widened strips, drains on Metal2 and a contacted gate bar.

    Returns the y ranges of the gate bar's poly and Metal1, which the caller extends to its net.
    """
    block.device(kind, x, y, **SWITCH)
    top = y + SWITCH_HEIGHT

    # sources to the rail
    for centre in strips(x, 0):
        low, high = (source_to, top) if source_to < y else (y, source_to)
        block.box("metal1", centre - STRIP / 2, low, centre + STRIP / 2, high)

    # drains up to Metal2
    for centre in strips(x, 1):
        block.box("metal1", centre - STRIP / 2, y, centre + STRIP / 2, top)
        count = int((SWITCH_HEIGHT - 0.4) / VIA_PITCH) + 1
        first = y + SWITCH_HEIGHT / 2 - (count - 1) * VIA_PITCH / 2
        for index in range(count):
            via1(block, centre, first + index * VIA_PITCH)
    block.box("metal2", x + 0.6, min(y, leg_to), x + 3.8, max(top, leg_to))

    # gate bar joining the six fingers
    if gate_above:
        poly = (top + GATE_POLY[0], top + GATE_POLY[1])
    else:
        poly = (y - GATE_POLY[1], y - GATE_POLY[0])
    middle = (poly[0] + poly[1]) / 2
    finger_ends = (x + FINGER_FIRST, x + FINGER_FIRST + 5 * STRIP_PITCH + FINGER_LENGTH)
    block.box("gatpoly", finger_ends[0], poly[0], finger_ends[1], poly[1])
    for centre in fingers(x):
        cont(block, centre, middle)
    metal = (middle - GATE_METAL / 2, middle + GATE_METAL / 2)
    block.box("metal1", finger_ends[0], metal[0], finger_ends[1], metal[1])
    return poly, metal


def inverter(block, x):
    """pMOS in the well band, nMOS above it, gates joined on poly with a pad on the left."""
    block.device("pmos", x, INVERTER_P_Y, **INVERTER_P)
    block.device("nmos", x, INVERTER_N_Y, **INVERTER_N)
    p_top = INVERTER_P_Y + 2.0
    n_top = INVERTER_N_Y + 1.0

    # gate
    block.box("gatpoly", x + INVERTER_FINGER[0], p_top, x + INVERTER_FINGER[1], INVERTER_N_Y)
    pad = x - 0.25
    block.box("gatpoly", pad - 0.15, INVERTER_GATE_Y - 0.15, x + INVERTER_FINGER[1], INVERTER_GATE_Y + 0.15)
    cont(block, pad, INVERTER_GATE_Y)
    block.box("metal1", pad - PAD / 2, INVERTER_GATE_Y - PAD / 2, pad + PAD / 2, INVERTER_GATE_Y + PAD / 2)

    # sources to the rails
    block.box("metal1", x + INVERTER_SOURCE[0], VDD_RAIL[1], x + INVERTER_SOURCE[1], INVERTER_P_Y)
    block.box("metal1", x + INVERTER_SOURCE[0], n_top, x + INVERTER_SOURCE[1], VSS_RAIL[0])

    # output, joined drains with a via up to its column
    drain = x + INVERTER_DRAIN
    block.box("metal1", drain - STRIP / 2, p_top - 0.3, drain + STRIP / 2, INVERTER_N_Y + 0.3)
    via1(block, drain, INVERTER_GATE_Y)
    return pad, drain


def draw(path):
    block = Block(TOP)

    # WELLS AND TIES
    block.box("nwell", 0.0, 0.0, WIDTH, WELL_BAND_TOP)
    block.box("nwell", WELL_LEFT, WELL_BAND_TOP - 0.5, WELL_RIGHT, VREF_SWITCH_Y + SWITCH_HEIGHT + 0.4)
    block.tie(0.5, 0.35, WIDTH - 0.5, 0.95, well=True)
    block.tie(0.5, 6.75, WELL_LEFT - 0.5, 7.35)
    block.tie(TIE_LEFT[0], TIE_HEIGHT[0], TIE_LEFT[1], TIE_HEIGHT[1])
    block.box("metal1", TIE_LEFT[0], VSS_RAIL[1], TIE_LEFT[1], TIE_HEIGHT[0])
    block.tie(TIE_RIGHT[0], TIE_HEIGHT[0], TIE_RIGHT[1], TIE_HEIGHT[1], well=True)

    # The right tie strip lies between the vss and vref rails, so it reaches vdd on Metal2.
    strap = sum(TIE_RIGHT) / 2
    block.box("metal2", strap - 0.2, 0.4, strap + 0.2, TIE_HEIGHT[0] + 0.7)
    via1(block, strap, 0.65)
    via1(block, strap, TIE_HEIGHT[0] + 0.45)

    # RAILS
    for net, (low, high) in RAILS.items():
        block.pin("metal1", net, 0.0, low, WIDTH, high)

    # CODE INVERTERS
    code_pad, codeb = inverter(block, CODEB_X - INVERTER_DRAIN)
    codeb_pad, codep = inverter(block, CODEP_X - INVERTER_DRAIN)
    via1(block, code_pad, INVERTER_GATE_Y)
    block.box("metal2", code_pad - PAD / 2, 0.0, code_pad + PAD / 2, INVERTER_GATE_Y + PAD / 2)
    block.pin("metal2", "code", code_pad - PAD / 2, 0.0, code_pad + PAD / 2, 0.5)
    block.box("metal1", codeb, INVERTER_GATE_Y - PAD / 2, codeb_pad, INVERTER_GATE_Y + PAD / 2)

    # The two pMOS implants stand closer than pSD.b allows, so one implant covers both.
    block.box("psd", CODEB_X - INVERTER_DRAIN - 0.18, INVERTER_P_Y - 0.3,
              CODEP_X - INVERTER_DRAIN + INVERTER_WIDTH + 0.18, INVERTER_P_Y + 2.3)

    # SWITCH TO VSS
    vss_n_poly, vss_n_metal = switch(block, "nmos", NMOS_X, VSS_SWITCH_Y, True, VSS_RAIL[1], LEG_BAR[1])
    vss_p_poly, vss_p_metal = switch(block, "pmos", PMOS_X, VSS_SWITCH_Y, True, VSS_RAIL[1], LEG_BAR[1])

    # SWITCH TO VREF
    vref_n_poly, vref_n_metal = switch(block, "nmos", NMOS_X, VREF_SWITCH_Y, False, VREF_RAIL[0], LEG_BAR[0])
    vref_p_poly, vref_p_metal = switch(block, "pmos", PMOS_X, VREF_SWITCH_Y, False, VREF_RAIL[0], LEG_BAR[0])

    # GATES
    # codeb crosses the channel on poly and codep on Metal1, so the two never meet.
    channel = VSS_SWITCH_Y + SWITCH_HEIGHT
    for column, pad_row in ((codeb, vss_n_metal), (codep, vss_p_metal)):
        middle = sum(pad_row) / 2
        block.box("metal2", column - PAD / 2, INVERTER_GATE_Y - PAD / 2, column + PAD / 2, pad_row[1])
        via1(block, column, middle)
    block.box("metal1", NMOS_X + 1.0, vss_n_metal[0], codeb + PAD / 2, vss_n_metal[1])
    block.box("metal1", codep - PAD / 2, vss_p_metal[0], PMOS_X + 1.0, vss_p_metal[1])
    block.box("gatpoly", NMOS_X + 1.0, vss_n_poly[0], CODEB_POLY_X + 0.15, vss_n_poly[1])
    block.box("gatpoly", CODEB_POLY_X - 0.15, vss_n_poly[0], CODEB_POLY_X + 0.15, vref_p_poly[1])
    block.box("gatpoly", CODEB_POLY_X - 0.15, vref_p_poly[0], PMOS_X + 1.0, vref_p_poly[1])
    block.box("metal1", codep - PAD / 2, vss_p_metal[0], codep + PAD / 2, vref_n_metal[1])
    block.box("metal1", NMOS_X + 1.0, vref_n_metal[0], codep + PAD / 2, vref_n_metal[1])
    block.label("metal2", "codeb", codeb, channel - 2.0)
    block.label("metal2", "codep", codep, channel - 2.0)

    # LEG
    block.box("metal2", NMOS_X + 0.6, LEG_BAR[0], PMOS_X + 3.8, LEG_BAR[1])
    block.box("metal2", LEG_X[0], LEG_BAR[0], LEG_X[1], HEIGHT)
    block.pin("metal2", "leg", LEG_X[0], LEG_PIN[0], LEG_X[1], LEG_PIN[1])

    return block.write(path)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bitswitch.gds")
