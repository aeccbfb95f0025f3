import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ginra.wiring import METALS, STACK, Wiring

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "gds" / "ginra.gds"
SCRIPT = ROOT / "layout" / "ginra.py"

LEAVES = {"ladder": 1, "bitswitch": 9, "buffer": 1, "bias": 1}
PINS = ["vdd", "vss", "vref", "pd", "b0", "b1", "b2", "b3", "b4", "b5", "b6", "b7", "fb", "out"]
SUPPLY_PINS = ["vdd", "vss", "vref"]
SUPPLY_WIDTH = 3.5  # um, at least
SUPPLY_SPACE = 2.0  # um, TopMetal2's minimum, which the space must exceed
RAIL_LEAVES = {"vss": 12, "vdd": 11, "vref": 9, "pd": 11}  # labelled rails and pins over the leaf instances
PIN_METAL = {"vss": "topmetal2", "vdd": "topmetal2", "vref": "topmetal2", "pd": "metal4"}
RAIL_ROUTES = ["vref_top", "vref_bottom", "vss_top", "vss_bottom"]
LEG_ROUTES = ["leg0", "leg1", "leg2", "leg3", "leg4", "leg5", "leg6", "leg7", "term"]
RAIL_LIMIT = 15.0  # ohm, from the pin to a switch row
LEG_LIMIT = 10.0  # ohm, from a switch's leg pin to the ladder's port
MAX_AREA = 300000.0  # um2
PROBED = {"lad": [("ladder", "lad"), ("buffer", "inp")], "ibias": [("bias", "ibias"), ("buffer", "ibias")],
          "xbias_rb": [("bias", "rb")], "xbias_n1": [("bias", "n1")], "xbias_n2": [("bias", "n2")],
          "xbias_s": [("bias", "s")]}
METAL_LAYERS = {layer: name for name, (layer, _) in STACK if name in METALS}
TEXT = 25
PIN = 2
NOFILL = 23
POLYRES = (128, 0)


def load_script():
    spec = importlib.util.spec_from_file_location("ginra_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def labels(layout, cell):
    """[(net, metal, DPoint)] of the labels on metal in one cell, not its children."""
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != TEXT or info.layer not in METAL_LAYERS:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                spot = shape.text.trans.disp.to_dtype(layout.dbu)
                found.append((shape.text.string, METAL_LAYERS[info.layer], db.DPoint(spot.x, spot.y)))
    return found


def leaf_labels(layout, top):
    """[(cell name, where, net, metal, DPoint in the top cell)] over every leaf instance."""
    found = []
    for instance in top.each_inst():
        cell = instance.cell
        transform = instance.dcplx_trans
        where = f"{cell.name} at ({transform.disp.x:.1f}, {transform.disp.y:.1f}) um"
        for net, metal, point in labels(layout, cell):
            found.append((cell.name, where, net, metal, transform.trans(point)))
    return found


def region(layout, cell, layer, datatype=0, recursive=True):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)) if recursive else db.Region(cell.shapes(index))


def differences(first, first_cell, second, second_cell, recursive=True):
    """{(layer, datatype): pieces} where two cells differ, and the texts that only one of them holds."""
    keys = {(info.layer, info.datatype) for layout in (first, second)
            for info in (layout.get_info(index) for index in layout.layer_indexes())}
    found = {}
    for key in sorted(keys):
        xor = region(first, first_cell, *key, recursive=recursive) ^ region(second, second_cell, *key,
                                                                             recursive=recursive)
        if not xor.is_empty():
            found[key] = xor.count()

    def texts(layout, cell):
        return {(layout.get_info(index).layer, layout.get_info(index).datatype, shape.text.string,
                 shape.text.trans.disp.x, shape.text.trans.disp.y)
                for index in layout.layer_indexes() for shape in cell.shapes(index).each() if shape.is_text()}

    only = texts(first, first_cell) ^ texts(second, second_cell)
    return found, only


# FIXTURES

@pytest.fixture(scope="module")
def built():
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is missing: run make gds")
    layout = db.Layout()
    layout.read(str(BUILT))
    tops = layout.top_cells()
    assert [cell.name for cell in tops] == ["ginra"]
    return layout


@pytest.fixture(scope="module")
def top(built):
    return built.top_cell()


@pytest.fixture(scope="module")
def wiring():
    return Wiring(BUILT)


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """Each leaf drawn afresh by its own script into a temporary folder."""
    folder = tmp_path_factory.mktemp("leaves")
    for leaf in LEAVES:
        subprocess.run([sys.executable, str(ROOT / "layout" / f"{leaf}.py"), str(folder / f"{leaf}.gds")],
                       cwd=ROOT, check=True)
    return folder


@pytest.fixture(scope="module")
def drawn(fresh):
    """The macro drawn afresh from the fresh leaves, with its record of each route's centre line."""
    path, macro = load_script().draw(fresh / "ginra.gds", folder=fresh)
    layout = db.Layout()
    layout.read(str(path))
    return layout, macro


# LEAVES AS DRAWN

@pytest.mark.parametrize("leaf", LEAVES)
def test_placed_leaf_equals_a_fresh_drawing(built, fresh, leaf):
    placed = built.cell(leaf)
    assert placed is not None, f"the macro holds no cell {leaf}"
    again = db.Layout()
    again.read(str(fresh / f"{leaf}.gds"))
    layers, texts = differences(built, placed, again, again.top_cell())
    assert not layers and not texts, (f"the macro's {leaf} differs from a fresh drawing of it on layers {layers} "
                                      f"and texts {sorted(texts)[:4]}: the macro is stale, run make gds")


def test_each_leaf_is_placed_as_an_instance(top):
    counts = {}
    for instance in top.each_inst():
        counts[instance.cell.name] = counts.get(instance.cell.name, 0) + instance.size()
    assert counts == LEAVES
    assert all(instance.cell.child_cells() == 0 for instance in top.each_inst())


def test_built_macro_equals_a_fresh_drawing(built, top, drawn):
    layout, _ = drawn
    layers, texts = differences(built, top, layout, layout.top_cell(), recursive=False)
    assert not layers and not texts, f"build/gds/ginra.gds is not what layout/ginra.py draws now: {layers}"
    placements = sorted((instance.cell.name, str(instance.dcplx_trans)) for instance in top.each_inst())
    again = sorted((instance.cell.name, str(instance.dcplx_trans)) for instance in layout.top_cell().each_inst())
    assert placements == again


# OUTLINE AND PINS

def test_area_within_budget(top):
    box = top.dbbox()
    assert box.left == pytest.approx(0.0) and box.bottom == pytest.approx(0.0)
    assert box.area() <= MAX_AREA


def pin_shapes(built, top):
    """{net: [(metal, DBox)]} of the pin shapes under the top cell's labels."""
    found = {}
    for net, metal, point in labels(built, top):
        layer = next(number for number, name in METAL_LAYERS.items() if name == metal)
        for piece in region(built, top, layer, PIN, False).each():
            box = piece.bbox().to_dtype(built.dbu)
            if box.contains(point):
                found.setdefault(net, []).append((metal, box))
    return found


def test_every_pin_on_the_bottom_edge_with_pin_shape_and_label(built, top):
    found = pin_shapes(built, top)
    for net in PINS:
        assert net in found, f"pin {net} has no label on a pin shape in the top cell"
        for metal, box in found[net]:
            assert box.bottom == pytest.approx(0.0), f"pin {net} on {metal} is not on the bottom edge"


def test_supply_pins_wide_and_spaced_on_topmetal2(built, top, wiring):
    found = pin_shapes(built, top)
    boxes = []
    for net in SUPPLY_PINS:
        (box,) = [box for metal, box in found[net] if metal == "topmetal2"]
        assert box.width() >= SUPPLY_WIDTH - 1e-6, f"the {net} pin is {box.width():.2f} um wide"
        boxes.append(box)
        for metal, other in found[net]:
            centre = other.center()
            assert wiring.connected((metal, centre.x, centre.y), ("topmetal2", box.center().x, box.center().y)), \
                f"the {net} pin on {metal} does not reach its TopMetal2 pin through metal"
    boxes.sort(key=lambda box: box.left)
    for left, right in zip(boxes, boxes[1:]):
        assert right.left - left.right > SUPPLY_SPACE + 1e-6, \
            f"the supply pins stand {right.left - left.right:.2f} um apart"


def test_probed_nets_are_labelled_in_the_top_cell_on_their_nets(built, top, wiring):
    found = {net: (metal, point) for net, metal, point in labels(built, top)}
    inner = {(cell, net): (metal, point) for cell, _, net, metal, point in leaf_labels(built, top)}
    for net, owners in PROBED.items():
        assert net in found, f"{net} is not labelled in the top cell"
        metal, point = found[net]
        for owner in owners:
            leaf_metal, leaf_point = inner[owner]
            assert wiring.connected((metal, point.x, point.y), (leaf_metal, leaf_point.x, leaf_point.y)), \
                f"the label {net} is not on the net of {owner[1]} in {owner[0]}"


def test_nothing_of_the_macro_over_the_ladder_body(built, top):
    (ladder,) = [instance for instance in top.each_inst() if instance.cell.name == "ladder"]
    body = region(built, ladder.cell, *POLYRES).bbox().transformed(ladder.trans).enlarged(1000, 1000)
    for layer in METAL_LAYERS:
        own = region(built, top, layer, 0, False)
        assert (own & db.Region(body)).is_empty(), f"{METAL_LAYERS[layer]} of the macro lies over the ladder"


@pytest.mark.parametrize("layer", METAL_LAYERS)
def test_no_fill_over_the_ladder_alone(built, top, layer):
    nofill = region(built, top, layer, NOFILL, False)
    for instance in top.each_inst():
        outline = db.Region(instance.bbox())
        if instance.cell.name == "ladder":
            assert (outline - nofill).is_empty(), f"{METAL_LAYERS[layer]} no-fill leaves part of the ladder open"
        else:
            assert (outline & nofill).is_empty(), f"{METAL_LAYERS[layer]} no-fill lies over {instance.cell.name}"


# RAILS THROUGH METAL ALONE

@pytest.mark.parametrize("net", RAIL_LEAVES)
def test_leaf_rails_reach_their_pins_through_metal(built, top, wiring, net):
    pins = [(metal, point) for name, metal, point in labels(built, top) if name == net and metal == PIN_METAL[net]]
    assert len(pins) == 1, f"the top cell has {len(pins)} labels {net} on {PIN_METAL[net]}"
    pin_metal, pin_point = pins[0]
    checked, missing = 0, []
    for _, where, name, metal, point in leaf_labels(built, top):
        if name != net:
            continue
        checked += 1
        if not wiring.connected((metal, point.x, point.y), (pin_metal, pin_point.x, pin_point.y)):
            missing.append(f"{where}: its {net} at ({point.x:.2f}, {point.y:.2f}) does not reach the {net} pin "
                           "through metal")
    assert checked == RAIL_LEAVES[net]
    assert not missing, "\n".join(missing)


# DRAWN RESISTANCE

def check_route(wiring, macro, name, limit):
    assert name in macro.paths, f"layout/ginra.py records no route {name}"
    ohms = wiring.resistance(macro.paths[name])
    print(f"{name}_ohm = {ohms:.2f}")
    assert ohms <= limit, f"{name} is {ohms:.2f} ohm, over {limit} ohm"
    return ohms


@pytest.mark.parametrize("name", RAIL_ROUTES)
def test_rail_resistance(wiring, drawn, built, top, name):
    _, macro = drawn
    net = name.split("_")[0]
    start = macro.paths.get(name, [("topmetal2", 0, 0)])[0]
    (pin,) = [(metal, point.x, point.y) for label, metal, point in labels(built, top)
              if label == net and metal == "topmetal2"]
    assert name not in macro.paths or wiring.connected(start, pin), f"{name} does not start on the {net} pin"
    check_route(wiring, macro, name, RAIL_LIMIT)


@pytest.mark.parametrize("name", LEG_ROUTES)
def test_leg_resistance(wiring, drawn, built, top, name):
    _, macro = drawn
    check_route(wiring, macro, name, LEG_LIMIT)
    ports = {net: (metal, point.x, point.y) for cell, _, net, metal, point in leaf_labels(built, top)
             if cell == "ladder"}
    legs = [(metal, point.x, point.y) for cell, _, net, metal, point in leaf_labels(built, top)
            if cell == "bitswitch" and net == "leg"]
    first, last = macro.paths[name][0], macro.paths[name][-1]
    assert wiring.connected(first, ports[name]), f"{name} does not start on the ladder's port {name}"
    assert any(wiring.connected(last, leg) for leg in legs), f"{name} does not end on a switch's leg pin"
