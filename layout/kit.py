import os
import shutil
import sys
import tempfile
from pathlib import Path

PYCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path[:0] = [str(PYCELLS), str(PYCELLS / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
# The kit's library writes each PCell module to a fixed name in the temporary folder while it imports
# it and removes it after, so two scripts that start together collide. Each import gets a folder of its own.
shared_temporary = tempfile.tempdir
tempfile.tempdir = tempfile.mkdtemp(prefix="ginra-pycells-")
try:
    import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev
finally:
    shutil.rmtree(tempfile.tempdir, ignore_errors=True)
    tempfile.tempdir = shared_temporary

# LAYERS
LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "psd": (14, 0),
    "via1": (19, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "nwell": (31, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
    "topvia2": (133, 0),
    "topmetal2": (134, 0),
    "text": (63, 0),
    "boundary": (189, 4),
}
STACK_NAMES = {"gatpoly": "GatPoly", "metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3",
               "metal4": "Metal4", "metal5": "Metal5", "topmetal1": "TopMetal1"}
PIN = 2
TEXT = 25
NOFILL = 23

# TIE STRIPS (um)
CONT_SIZE = 0.16
CONT_PITCH = 0.5
PSD_OVER = 0.3
NWELL_OVER = 0.31  # NW.c1, well beyond the tie's Activ


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


class Block:
    """One flat top cell built from the kit's PCells and plain rectangles, in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layers = {}

    def layer(self, name, datatype=None):
        number, drawing = LAYERS[name]
        key = (number, drawing if datatype is None else datatype)
        if key not in self.layers:
            self.layers[key] = self.layout.layer(*key)
        return self.layers[key]

    def device(self, kind, x=0.0, y=0.0, rotation=0, mirror=False, **parameters):
        """Place one PCell of SG13_dev (parameters as strings, such as w="2u") and return its box."""
        cell = self.layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in parameters.items()})
        if cell is None:
            raise ValueError(f"the kit has no PCell {kind}")
        transform = db.DCplxTrans(1.0, rotation, mirror, snap(x), snap(y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), transform))
        return cell.dbbox().transformed(transform)

    def shapes(self, kind, **parameters):
        """The PCell's own shapes by layer name, in its own frame, to find its terminals."""
        cell = self.layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in parameters.items()})
        found = {}
        for name, (number, datatype) in LAYERS.items():
            index = self.layout.find_layer(number, datatype)
            if index is not None:
                region = db.Region(cell.begin_shapes_rec(index))
                found[name] = [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.merged().each()]
        return found

    def box(self, name, x0, y0, x1, y1, datatype=None):
        left, right = sorted((snap(x0), snap(x1)))
        bottom, top = sorted((snap(y0), snap(y1)))
        self.top.shapes(self.layer(name, datatype)).insert(db.DBox(left, bottom, right, top))

    def pin(self, metal, net, x0, y0, x1, y1):
        """A port: metal, its pin shape and its label at the centre, in the top cell."""
        self.box(metal, x0, y0, x1, y1)
        self.box(metal, x0, y0, x1, y1, PIN)
        self.top.shapes(self.layer(metal, TEXT)).insert(db.DText(net, snap((x0 + x1) / 2), snap((y0 + y1) / 2)))

    def label(self, metal, net, x, y):
        """A net name on metal, so that benches can probe the extracted net."""
        self.top.shapes(self.layer(metal, TEXT)).insert(db.DText(net, snap(x), snap(y)))

    def name(self, text, x, y):
        """A device name on the text layer, which neither LVS nor extraction reads."""
        self.top.shapes(self.layer("text")).insert(db.DText(text, snap(x), snap(y)))

    def via(self, bottom, top, x0, y0, x1, y1):
        """A via stack filling the box, from the kit's PCell."""
        size = {"metal1": 0.19, "metal2": 0.19}[bottom] + 0.22
        columns = max(1, int((x1 - x0 - 0.1) / size))
        rows = max(1, int((y1 - y0 - 0.1) / size))
        return self.stack(bottom, top, (x0 + x1) / 2, (y0 + y1) / 2, columns, rows)

    def stack(self, bottom, top, x, y, columns=1, rows=1):
        """A via stack from the kit's PCell centred on (x, y), with one cut of each via unless asked."""
        cell = self.layout.create_cell("via_stack", "SG13_dev", {
            "b_layer": STACK_NAMES[bottom], "t_layer": STACK_NAMES[top], "vn_columns": columns, "vn_rows": rows,
            "vt1_columns": columns, "vt1_rows": rows})
        centre = cell.dbbox().center()
        transform = db.DCplxTrans(1.0, 0, False, snap(x - centre.x), snap(y - centre.y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), transform))
        return cell.dbbox().transformed(transform)

    def tie(self, x0, y0, x1, y1, well=False):
        """A tie strip: Activ and Metal1 with a row of contacts, in pSD to the substrate or in NWell."""
        for name in ("activ", "metal1"):
            self.box(name, x0, y0, x1, y1)
        if well:
            self.box("nwell", x0 - NWELL_OVER, y0 - NWELL_OVER, x1 + NWELL_OVER, y1 + NWELL_OVER)
        else:
            self.box("psd", x0 - PSD_OVER, y0 - PSD_OVER, x1 + PSD_OVER, y1 + PSD_OVER)
        along_x = (x1 - x0) >= (y1 - y0)
        start, stop = (x0, x1) if along_x else (y0, y1)
        middle = (y0 + y1) / 2 if along_x else (x0 + x1) / 2
        count = max(1, int((stop - start - 0.3) / CONT_PITCH) + 1)
        first = (start + stop) / 2 - (count - 1) * CONT_PITCH / 2
        for k in range(count):
            centre = first + k * CONT_PITCH
            x, y = (centre, middle) if along_x else (middle, centre)
            self.box("cont", x - CONT_SIZE / 2, y - CONT_SIZE / 2, x + CONT_SIZE / 2, y + CONT_SIZE / 2)

    def write(self, path, keep=()):
        """Flatten the top cell, except instances of the cells named in keep, and write it with them."""
        if keep:
            for instance in list(self.top.each_inst()):
                if instance.cell.name not in keep:
                    instance.flatten()
        else:
            self.top.flatten(-1, True)
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.select_cell(self.top.cell_index())
        self.layout.write(str(path), options)
        return path
