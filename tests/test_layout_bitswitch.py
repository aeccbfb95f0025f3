import importlib.util
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "bitswitch.py"
NETLIST = ROOT / "cells" / "bitswitch.spice"

PORTS = ["code", "leg", "vref", "vdd", "vss"]
INNER = ["codeb", "codep"]
METALS = {"metal1": 8, "metal2": 10}
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
VIA1 = (19, 0)
NWELL = (31, 0)
DIODE_MARK = (99, 31)
TEXT = 25
MAX_WIDTH = 32.0
MAX_HEIGHT = 10.0
ANT_G = 0.16  # smallest protection diode the kit's antenna deck accepts, um²
DBU = 0.001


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


def netlist_diodes():
    """(anode, cathode, w, l) of each dantenna in the schematic."""
    found = []
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if line.startswith("XD") and len(words) > 3 and words[3] == "dantenna":
            params = dict(re.findall(r"(\w+)=([\w.]+)", line))
            found.append((words[1], words[2], um(params["w"]), um(params["l"])))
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


def metal_net(cell, point):
    """Metal1, Via1 and Metal2 joined to the Metal2 under point, as Metal1 pieces and Metal2 pieces."""
    metal1 = region(cell, METALS["metal1"]).merged()
    metal2 = region(cell, METALS["metal2"]).merged()
    vias = region(cell, *VIA1)
    on_metal2 = metal2.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
    on_metal1 = db.Region()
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
        edge_heights.append((low, high))

    # only the rails reach the side edges
    for x in (0.0, script.WIDTH - 0.01):
        edge = metal1 & db.Region(db.DBox(x, 0.0, x + 0.01, script.HEIGHT).to_itype(DBU))
        spans = sorted((round(box.bottom * DBU, 3), round(box.top * DBU, 3))
                       for box in (polygon.bbox() for polygon in edge.merged().each()))
        assert spans == sorted(edge_heights)


def test_devices_and_fingers_match_netlist(top):
    expected = netlist_fingers()
    assert sum(expected.values()) == 8
    assert drawn_fingers(top) == expected


def test_netlist_reader_counts_fingers():
    assert netlist_fingers()[(30.0, 0.3)] == 4


def test_diode_sits_on_code(top):
    assert netlist_diodes() == [("vss", "code", 0.48, 0.48)]
    marks = region(top, *DIODE_MARK)
    diodes = (region(top, *ACTIV) & marks).merged()
    assert diodes.count() == 1
    diode = next(iter(diodes.each()))
    assert diode.area() * DBU * DBU >= ANT_G
    assert (db.Region(diode) & region(top, *NWELL)).is_empty(), "dantenna in NWell (Ant.h)"

    (point,) = [point for metal, point in labels(top)["code"] if metal == "metal2"]
    code_metal1, _ = metal_net(top, point)
    diode_cuts = region(top, *CONT) & db.Region(diode)
    assert not diode_cuts.is_empty()
    assert (diode_cuts - code_metal1).is_empty(), "the diode's contacts are off the code net"

    # the leg is a net of its own, so the walk does not run everywhere
    (leg,) = [point for metal, point in labels(top)["leg"] if metal == "metal2"]
    leg_metal1, _ = metal_net(top, leg)
    assert (diode_cuts & leg_metal1).is_empty()
