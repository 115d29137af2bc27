"""Kit access and drawing primitives for the alblna core layout"""

import os
import sys

PDK_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

DBU = 0.001

# map the drawing layers to (layer, datatype)
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
PIN_DATATYPE = 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# list the cut above each metal: name, size, space, enclosure below and above (um)
# Via1 to Via4 take the space that the kit asks of arrays over three by three.
CUTS = {
    "Metal1": ("Via1", 0.19, 0.29, 0.05, 0.05),
    "Metal2": ("Via2", 0.19, 0.29, 0.05, 0.05),
    "Metal3": ("Via3", 0.19, 0.29, 0.05, 0.05),
    "Metal4": ("Via4", 0.19, 0.29, 0.05, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.1, 0.42),
    "TopMetal1": ("TopVia2", 0.9, 1.06, 0.5, 0.5),
}


def um(value):
    return int(round(value / DBU))


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout


def layer(layout, name, datatype=None):
    number, drawing = LAYER[name]
    return layout.layer(number, drawing if datatype is None else datatype)


def device(layout, cell, name, params, x, y, rotation=0, mirror=False):
    """Place one of the kit's PCells with its origin at (x, y) um; returns the placed bounding box in um."""
    pcell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if pcell is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    transform = db.Trans(rotation, mirror, db.Vector(um(x), um(y)))
    instance = cell.insert(db.CellInstArray(pcell.cell_index(), transform))
    return instance.bbox().to_dtype(DBU)


def rect(layout, cell, name, x1, y1, x2, y2):
    box = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    cell.shapes(layer(layout, name)).insert(box)
    return box.to_dtype(DBU)


def via(layout, cell, bottom, top, x1, y1, x2, y2):
    """Metal on every layer from bottom to top over the box, with a full array of cuts between each pair."""
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    first, last = METALS.index(bottom), METALS.index(top)
    for metal in METALS[first:last + 1]:
        rect(layout, cell, metal, x1, y1, x2, y2)
    for metal in METALS[first:last]:
        cut, size, space, below, above = CUTS[metal]
        margin = max(below, above)
        columns = int((x2 - x1 - 2 * margin + space) // (size + space))
        rows = int((y2 - y1 - 2 * margin + space) // (size + space))
        if columns < 1 or rows < 1:
            raise ValueError(f"{x2 - x1:.3f} x {y2 - y1:.3f} um is too small for {cut}")
        span_x = columns * size + (columns - 1) * space
        span_y = rows * size + (rows - 1) * space
        left = round((x1 + x2 - span_x) / 2 / 0.005) * 0.005
        low = round((y1 + y2 - span_y) / 2 / 0.005) * 0.005
        for column in range(columns):
            for row in range(rows):
                cx = left + column * (size + space)
                cy = low + row * (size + space)
                rect(layout, cell, cut, cx, cy, cx + size, cy + size)


def label(layout, cell, name, text, x, y):
    """Port text on a metal's pin datatype, as the kit's LVS reads it."""
    number, _ = LAYER[name]
    cell.shapes(layout.layer(number, PIN_DATATYPE)).insert(db.Text(text, db.Trans(db.Vector(um(x), um(y)))))


class Block:
    """A drawn block: its cell and the metal pads where the core connects to it."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pins = {}

    def pin(self, net, metal, x1, y1, x2, y2):
        self.pins.setdefault(net, []).append((metal, db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))

    def label_pins(self):
        """Label every pad of every pin in this cell, as its own top cell."""
        for net, pads in self.pins.items():
            for metal, box in pads:
                label(self.layout, self.cell, metal, net, box.center().x, box.center().y)


def write_alone(draw, path):
    """Draw a block as its own top cell, label its pins and write its GDS."""
    layout = new_layout()
    block = draw(layout)
    block.label_pins()
    layout.write(path)
    return block
