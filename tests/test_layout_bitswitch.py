import importlib.util
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from ginra.wiring import CUT, SHEET

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "bitswitch.py"
NETLIST = ROOT / "cells" / "bitswitch.spice"

PORTS = ["code", "pd", "leg", "vref", "vdd", "vss"]
INNER = ["codeb", "codeg", "codep", "pdb"]
INPUTS = {"code": "metal2", "pd": "metal1"}  # each input and the metal of its label
DIODES = {"code": 2, "pd": 1}  # the pass nMOS's code strip is a diode of code beside the protection's drain
METALS = {"metal1": 8, "metal2": 10}
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
VIA1 = (19, 0)
NWELL = (31, 0)
PSD = (14, 0)
TEXT = 25
MAX_WIDTH = 32.0
MAX_HEIGHT = 10.0
ANT_G = 0.16  # diode area above which the kit's antenna deck counts a net as protected, um²
DBU = 0.001
PIN = 2

# WIRING RESISTANCE
# The kit's sheet and cut values, as ginra.wiring takes them from its Magic extraction deck.
METAL1_SHEET = SHEET["metal1"]
METAL2_SHEET = SHEET["metal2"]
VIA1_CUT = CUT["via1"]
WIRING_MAX = 2.0  # ohm that the wiring may add to either side's Ron
SWITCH_WIDTH = 10.0  # a gate this wide or wider belongs to the transmission gates


def load_script():
    spec = importlib.util.spec_from_file_location("bitswitch_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def um(value):
    return float(value.rstrip("u"))


def netlist_fingers():
    """Counter of (finger W, L) over the schematic's MOS fingers."""
    found = Counter()
    for line in NETLIST.read_text().splitlines():
        if not line.startswith("XM"):
            continue
        params = dict(re.findall(r"(\w+)=([\w.]+)", line))
        fingers = int(params.get("ng", "1"))
        found[(round(um(params["w"]) / fingers, 3), um(params["l"]))] += fingers
    return found


def netlist_protection(net, text=None):
    """(name, w, l) of each nMOS in the schematic with its drain on net and gate, source and bulk on vss."""
    found = []
    for line in (NETLIST.read_text() if text is None else text).splitlines():
        words = line.split()
        if line.startswith("XM") and len(words) > 5 and words[5] == "sg13_lv_nmos" \
                and words[1] == net and words[2:5] == ["vss", "vss", "vss"]:
            params = dict(re.findall(r"(\w+)=([\w.]+)", line))
            found.append((words[0], um(params["w"]), um(params["l"])))
    return found


def region(cell, layer, datatype=0):
    index = cell.layout().find_layer(layer, datatype)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def drawn_fingers(cell):
    """Counter of (W, L) over the gates, W being the longer side, as every device here has W above L."""
    found = Counter()
    for gate in (region(cell, *GATPOLY) & region(cell, *ACTIV)).merged().each():
        box = gate.bbox()
        sides = sorted((round(box.width() * DBU, 3), round(box.height() * DBU, 3)))
        found[(sides[1], sides[0])] += 1
    return found


def metal_net(cell, point, metal="metal2"):
    """Metal1, Via1 and Metal2 joined to the metal under point, as Metal1 pieces and Metal2 pieces."""
    metal1 = region(cell, METALS["metal1"]).merged()
    metal2 = region(cell, METALS["metal2"]).merged()
    vias = region(cell, *VIA1)
    start = db.Region(db.Box(point, point).enlarged(1, 1))
    on_metal2 = metal2.interacting(start) if metal == "metal2" else db.Region()
    on_metal1 = metal1.interacting(start) if metal == "metal1" else db.Region()
    while True:
        cuts = vias.interacting(on_metal2) + vias.interacting(on_metal1)
        grown1 = metal1.interacting(cuts)
        grown2 = metal2.interacting(cuts) + on_metal2
        if grown1.count() == on_metal1.count() and grown2.merged().count() == on_metal2.merged().count():
            return on_metal1, on_metal2
        on_metal1, on_metal2 = grown1, grown2.merged()


def labels(cell):
    """{net: [(metal, point)]} over the text layers of Metal1 and Metal2."""
    found = {}
    for metal, layer in METALS.items():
        index = cell.layout().find_layer(layer, TEXT)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            found.setdefault(shape.text.string, []).append((metal, shape.text.trans.disp))
    return found


def line_resistance(feed, sinks, sheet, width):
    """Resistance of a straight wire fed at x = feed and drained at sinks [(x, share)], in ohm.

    Each segment counts its resistance times the square of the share it carries, so the result is the
    share-weighted mean drop at the sinks for a unit current. Sinks spread evenly along a wire fed at
    one end give a third of its end-to-end resistance.
    """
    if width <= 0:
        raise ValueError(f"wire width {width} um")
    total = 0.0
    for side in (sorted(x for x in sinks if x[0] >= feed), sorted((x for x in sinks if x[0] < feed), reverse=True)):
        carried = sum(share for _, share in side)
        position = feed
        for x, share in side:
            total += carried ** 2 * sheet * abs(x - position) / width
            carried -= share
            position = x
    return total


def taps_resistance(taps, sinks, plate_width, pin_feed, pin_width):
    """Leg wiring of one drain plate: the Metal2 pin to its straps, each strap's Via1 cuts, and the Metal1 plate.

    taps are (x, strap width, strap length, cuts), sinks the plate's contacts [(x, share)]. Each contact
    is fed from the nearest strap, and each strap carries the shares of its contacts.
    """
    if not taps or not sinks:
        raise ValueError("a drain plate without straps or contacts")
    nearest = {index: [] for index in range(len(taps))}
    for x, share in sinks:
        index = min(range(len(taps)), key=lambda k: abs(taps[k][0] - x))
        nearest[index].append((x, share))
    total = 0.0
    pin_sinks = []
    for index, (x, strap_width, strap_length, cuts) in enumerate(taps):
        share = sum(weight for _, weight in nearest[index])
        total += line_resistance(x, nearest[index], METAL1_SHEET, plate_width)
        total += share ** 2 * (VIA1_CUT / cuts + METAL2_SHEET * strap_length / strap_width)
        pin_sinks.append((x, share))
    return total + line_resistance(pin_feed, pin_sinks, METAL2_SHEET, pin_width)


def contact_rows(cell):
    """{(Activ index, y): [x, ...]} of the contacts on the transmission gates' Activ, in um."""
    gates = (region(cell, *GATPOLY) & region(cell, *ACTIV)).merged()
    wide = db.Region([gate for gate in gates.each()
                      if max(gate.bbox().width(), gate.bbox().height()) * DBU >= SWITCH_WIDTH])
    actives = list(region(cell, *ACTIV).merged().interacting(wide).each())
    rows = {}
    for cut in region(cell, *CONT).each():
        centre = cut.bbox().center()
        for index, active in enumerate(actives):
            if active.inside(centre):
                rows.setdefault((index, round(centre.y * DBU, 3)), set()).add(round(centre.x * DBU, 3))
    return {key: sorted(xs) for key, xs in rows.items()}


def pin_box(cell, metal, net):
    """Pin shape under the net's label on that metal as a DBox, and the label's x."""
    points = [point for found, point in labels(cell).get(net, []) if found == metal]
    if not points:
        raise ValueError(f"{net} has no label on {metal}")
    pins = region(cell, METALS[metal], PIN).interacting(db.Region(db.Box(points[0], points[0]).enlarged(1, 1)))
    if pins.is_empty():
        raise ValueError(f"{net} label is off its pin")
    return pins.bbox().to_dtype(DBU), points[0].x * DBU


def even_shares(xs):
    return [(x, 1 / len(xs)) for x in xs]


def wiring(cell):
    """Wiring added to the vref-side and vss-side Ron, {net: ohm}.

    Each rail and the leg pin are fed at their labels, where the cell's ports are marked. On the vref side the worse of the two devices' paths is kept, which bounds their
    parallel sum. The vss rail reaches only the nMOS to vss. The pMOS to vss, fed over two Metal2 straps,
    is left out, because with the leg at vss it has no gate drive and carries none of the current.
    """
    rows = contact_rows(cell)
    leg_box, leg_feed = pin_box(cell, "metal2", "leg")
    (leg_point,) = [point for metal, point in labels(cell)["leg"] if metal == "metal2"]
    plates, leg_metal2 = metal_net(cell, leg_point)
    straps = [strap.bbox().to_dtype(DBU) for strap in (leg_metal2 - db.Region(leg_box.to_itype(DBU))).merged().each()]
    vias = region(cell, *VIA1)

    def leg_path(active):
        for (index, y), xs in rows.items():
            point = db.DPoint(xs[0], y).to_itype(DBU)
            found = [piece.bbox() for piece in plates.each() if piece.inside(point)]
            if index == active and found:
                plate, drains = found[0], xs
                break
        else:
            raise ValueError("a transmission gate has no drain on the leg")
        taps = []
        for strap in straps:
            cuts = vias & db.Region(plate) & db.Region(strap.to_itype(DBU))
            if not cuts.is_empty():
                length = leg_box.bottom - cuts.bbox().center().y * DBU
                taps.append((strap.center().x, strap.width(), length, cuts.count()))
        return taps_resistance(taps, even_shares(drains), plate.height() * DBU, leg_feed, leg_box.height())

    found = {}
    for net in ("vref", "vss"):
        rail, feed = pin_box(cell, "metal1", net)
        branches = [line_resistance(feed, even_shares(xs), METAL1_SHEET, rail.height()) + leg_path(index)
                    for (index, y), xs in rows.items() if rail.bottom < y < rail.top]
        if not branches:
            raise ValueError(f"no transmission gate has its source under the {net} rail")
        found[net] = max(branches)
    return found


def input_diodes(cell, net):
    """N+ Activ off gate poly and outside NWell with a contact on an input net's Metal1, as a Region.

    The kit's antenna deck counts such Activ as a protection diode of the net once it exceeds Ant.g.
    """
    metal = INPUTS[net]
    points = [point for found, point in labels(cell).get(net, []) if found == metal]
    if not points:
        raise ValueError(f"{net} has no label on {metal}")
    net_metal1, _ = metal_net(cell, points[0], metal)
    n_plus = region(cell, *ACTIV) - region(cell, *GATPOLY) - region(cell, *PSD) - region(cell, *NWELL)
    net_cuts = region(cell, *CONT).inside(net_metal1)
    return n_plus.merged().interacting(net_cuts)


# FIXTURES

@pytest.fixture(scope="module")
def script():
    return load_script()


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    path = tmp_path_factory.mktemp("layout") / "bitswitch.gds"
    subprocess.run([sys.executable, str(SCRIPT), str(path)], cwd=ROOT, check=True)
    drawn = db.Layout()
    drawn.read(str(path))
    return drawn


@pytest.fixture(scope="module")
def top(layout):
    tops = layout.top_cells()
    assert [cell.name for cell in tops] == ["bitswitch"]
    return tops[0]


# TESTS

def test_outline(top, script):
    box = top.dbbox()
    assert box.left == pytest.approx(0.0) and box.bottom == pytest.approx(0.0)
    assert box.width() == pytest.approx(script.WIDTH)
    assert box.height() == pytest.approx(script.HEIGHT)
    assert box.width() <= MAX_WIDTH
    assert box.height() <= MAX_HEIGHT


def test_every_port_and_inner_net_labelled_on_metal(top):
    found = labels(top)
    for net in PORTS + INNER:
        assert net in found, f"{net} has no label on metal"
        for metal, point in found[net]:
            metal_region = region(top, METALS[metal])
            assert metal_region.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() > 0, \
                f"{net} label at {point} is off {metal}"


def test_rails_cross_at_promised_heights(top, script):
    metal1 = region(top, METALS["metal1"])
    found = labels(top)
    edge_heights = []
    for net, (low, high) in script.RAILS.items():
        rail = db.Region(db.DBox(0.0, low, script.WIDTH, high).to_itype(DBU))
        assert (rail - metal1).is_empty(), f"{net} rail is not whole"
        assert any(rail.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count()
                   for _, point in found[net]), f"{net} label is off its rail"
        edge_heights.append((round(low, 3), round(high, 3)))

    # only the rails reach the side edges
    for x in (0.0, script.WIDTH - 0.01):
        edge = metal1 & db.Region(db.DBox(x, 0.0, x + 0.01, script.HEIGHT).to_itype(DBU))
        spans = sorted((round(box.bottom * DBU, 3), round(box.top * DBU, 3))
                       for box in (polygon.bbox() for polygon in edge.merged().each()))
        assert spans == sorted(edge_heights)


def test_devices_and_fingers_match_netlist(top):
    expected = netlist_fingers()
    assert sum(expected.values()) == 15
    assert drawn_fingers(top) == expected


def test_netlist_reader_counts_fingers():
    assert netlist_fingers()[(30.0, 0.13)] == 4
    assert netlist_fingers()[(2.0, 0.13)] == 3
    assert netlist_fingers()[(1.0, 0.13)] == 8


@pytest.mark.parametrize("net", INPUTS)
def test_input_is_protected(top, net):
    ((name, width, length),) = netlist_protection(net)
    assert (width, length) == (1.0, 0.13)
    diodes = input_diodes(top, net)
    assert diodes.count() == DIODES[net], f"the {net} net needs exactly the protection nMOS's drain"
    for diode in diodes.each():
        area = diode.area() * DBU * DBU
        assert area > ANT_G
        # the PCell's drain strip is 0.34 um deep, so one drain and not the source as well
        assert area == pytest.approx(width * 0.34, abs=0.005)

    # the leg is a net of its own, so the walk does not run everywhere
    (leg,) = [point for metal, point in labels(top)["leg"] if metal == "metal2"]
    leg_metal1, _ = metal_net(top, leg)
    assert (region(top, *CONT) & diodes & leg_metal1).is_empty()


def test_protection_reader_needs_every_terminal():
    line = "XMantenna code vss vss vss sg13_lv_nmos w=1u l=0.13u"
    assert netlist_protection("code", line) == [("XMantenna", 1.0, 0.13)]
    assert netlist_protection("pd", line) == []
    assert netlist_protection("code", line.replace("code vss", "code code")) == []
    assert netlist_protection("code", line.replace("vss vss vss", "vss vss vdd")) == []
    assert netlist_protection("code", line.replace("nmos", "pmos")) == []
    assert netlist_protection("code", "XDcode vss code dantenna w=0.48u l=0.48u") == []


@pytest.mark.parametrize("net", INPUTS)
def test_input_diodes_sees_a_missing_drain(layout, net):
    copy = layout.dup()
    cell = copy.top_cells()[0]
    drains = input_diodes(cell, net)
    assert not drains.is_empty()
    index = copy.find_layer(*ACTIV)
    for shape in list(cell.shapes(index).each()):
        if not (db.Region(shape.polygon) & drains).is_empty():
            cell.shapes(index).erase(shape)
    assert input_diodes(cell, net).is_empty()
    assert not input_diodes(cell, "code" if net == "pd" else "pd").is_empty()


@pytest.mark.parametrize("net", INPUTS)
def test_input_diodes_needs_the_label(layout, net):
    copy = layout.dup()
    cell = copy.top_cells()[0]
    index = copy.find_layer(METALS[INPUTS[net]], TEXT)
    for shape in list(cell.shapes(index).each()):
        if shape.text.string == net:
            cell.shapes(index).erase(shape)
    with pytest.raises(ValueError):
        input_diodes(cell, net)


def test_line_resistance_known_answers():
    assert line_resistance(0.0, [(10.0, 1.0)], METAL1_SHEET, 1.0) == pytest.approx(1.10)
    assert line_resistance(10.0, [(0.0, 1.0)], METAL1_SHEET, 0.5) == pytest.approx(2.20)

    # even sinks over 30 um of a 1 um wire of 0.1 ohm a square: a third of 3 ohm from one end,
    # a twelfth from the middle
    spread = [(0.015 + 0.03 * index, 0.001) for index in range(1000)]
    assert line_resistance(0.0, spread, 0.1, 1.0) == pytest.approx(1.0, rel=0.01)
    assert line_resistance(30.0, spread[::-1], 0.1, 1.0) == pytest.approx(1.0, rel=0.01)
    assert line_resistance(15.0, spread, 0.1, 1.0) == pytest.approx(0.25, rel=0.01)


def test_taps_resistance_known_answer():
    # one strap over its only contact: two Via1 cuts and 2 um of a 0.5 um Metal2 strap
    single = taps_resistance([(0.0, 0.5, 2.0, 2)], [(0.0, 1.0)], 0.3, 0.0, 1.0)
    assert single == pytest.approx(4.5 + 0.352)

    # two such straps 5 um either side of the pin's feed, each with half the current
    double = taps_resistance([(-5.0, 0.5, 2.0, 2), (5.0, 0.5, 2.0, 2)], [(-5.0, 0.5), (5.0, 0.5)], 0.3, 0.0, 1.0)
    assert double == pytest.approx(2 * 0.25 * 4.852 + 2 * 0.25 * 0.44)


def test_wiring_refuses_garbled_input():
    with pytest.raises(ValueError):
        line_resistance(0.0, [(1.0, 1.0)], METAL1_SHEET, 0.0)
    with pytest.raises(ValueError):
        taps_resistance([], [(0.0, 1.0)], 0.3, 0.0, 1.0)


def test_wiring_needs_every_label(layout):
    for net in ("vref", "leg"):
        copy = layout.dup()
        cell = copy.top_cells()[0]
        for metal in METALS.values():
            index = copy.find_layer(metal, TEXT)
            if index is not None:
                for shape in list(cell.shapes(index).each()):
                    if shape.text.string == net:
                        cell.shapes(index).erase(shape)
        with pytest.raises(ValueError):
            wiring(cell)


def test_wiring_keeps_the_worse_device(layout):
    healthy = wiring(layout.top_cells()[0])
    rows = contact_rows(layout.top_cells()[0])
    # each pair's shared drain is its middle row of contacts
    pairs = {index for index, _ in rows}
    drains = [sorted(y for index, y in rows if index == pair)[1] for pair in sorted(pairs)]
    assert len(drains) == 2 and drains[0] < drains[1]

    # Leave one strap's cuts on a drain plate: that device's path grows, and the vref side follows it
    # whichever device it is.
    for drain, vss_follows in zip(drains, (True, False)):
        copy = layout.dup()
        cell = copy.top_cells()[0]
        index = copy.find_layer(*VIA1)
        cuts = [shape.bbox() for shape in cell.shapes(index).each()]
        # the gate column's via on the left can stand at the drain's height as well
        left = min(xs[0] for (_, y), xs in rows.items() if y == drain)
        plate = [cut for cut in cuts if abs(cut.center().y * DBU - drain) < 0.01 and cut.center().x * DBU > left]
        first = min(cut.center().x for cut in plate)
        cell.shapes(index).clear()
        for cut in cuts:
            if cut not in plate or cut.center().x < first + 1000:
                cell.shapes(index).insert(cut)
        thinned = wiring(cell)
        assert thinned["vref"] > healthy["vref"] + 1.0
        assert (thinned["vss"] > healthy["vss"] + 1.0) == vss_follows


def test_wiring_adds_at_most_2_ohm(top):
    # This drawing gives 1.03 ohm on the vref side and 1.04 ohm on the vss side. Magic's rc extraction adds
    # 1.20 and 1.22 ohm to the switch bench's Ron at tt and slow (signoff sim, rc against the schematic).
    # Magic ties each device's source and drain to one node, where here the current leaves the strips
    # evenly along their contacts.
    found = wiring(top)
    assert set(found) == {"vref", "vss"}
    assert max(found.values()) <= WIRING_MAX
