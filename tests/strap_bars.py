"""Drawn bars of a GDS, for the strap test"""

# Runs under $PYTHON_EXE, whose klayout module the venv lacks. It reads the bars
# named on stdin as JSON and prints, for each, what the drawn metal shows there.

import json
import sys

import klayout.db as db

DRAWING = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
CUTS = {("Metal4", "Metal5"): 66, ("Metal5", "TopMetal1"): 125, ("TopMetal1", "TopMetal2"): 133}
PIN_DATATYPE = 25
SLIVER = 0.002


def region(layout, cell, number, datatype=0):
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def piece_at(shapes, point, dbu):
    """The merged polygon of shapes that holds a point (um), or None."""
    probe = db.Region(db.DBox(point[0] - SLIVER, point[1] - SLIVER, point[0] + SLIVER, point[1] + SLIVER).to_itype(dbu))
    found = shapes.interacting(probe)
    return found if not found.is_empty() else None


def run(shapes, box, along_x, dbu, point=None):
    """Extent of the metal along one axis through a point of a box, by default its middle, in the piece there."""
    centre = point or box.center()
    if along_x:
        slab = db.DBox(-1e6, centre.y - SLIVER, 1e6, centre.y + SLIVER)
    else:
        slab = db.DBox(centre.x - SLIVER, -1e6, centre.x + SLIVER, 1e6)
    cut = (shapes & db.Region(slab.to_itype(dbu))).merged()
    piece = piece_at(cut, (centre.x, centre.y), dbu)
    if piece is None:
        return None
    extent = piece.bbox().to_dtype(dbu)
    return (extent.left, extent.right) if along_x else (extent.bottom, extent.top)


def labels(layout, cell):
    found = {}
    for metal, number in DRAWING.items():
        index = layout.find_layer(number, PIN_DATATYPE)
        if index is None:
            continue
        for shape in cell.begin_shapes_rec(index).each():
            if shape.shape().is_text():
                text = shape.shape().text.transformed(shape.trans())
                point = text.trans.disp.to_dtype(layout.dbu)
                found.setdefault(text.string, []).append((metal, (point.x, point.y)))
    return found


def connected(layout, cell, metal, bar_piece, label_metal, point):
    """Whether a labelled point lies on the bar's own piece, or one cut away from it."""
    dbu = layout.dbu
    if label_metal == metal:
        return piece_at(bar_piece, point, dbu) is not None
    cut = CUTS.get((metal, label_metal)) or CUTS.get((label_metal, metal))
    if cut is None:
        return False
    other = piece_at(region(layout, cell, DRAWING[label_metal]), point, dbu)
    if other is None:
        return False
    joins = region(layout, cell, cut).interacting(bar_piece).interacting(other)
    return not joins.is_empty()


def measure(gds, bars):
    layout = db.Layout()
    layout.read(gds)
    cell = layout.top_cell()
    dbu = layout.dbu
    edge = cell.dbbox()
    pins = labels(layout, cell)
    results = {"edge": [edge.left, edge.bottom, edge.right, edge.top], "bars": {}}
    for name, bar in bars.items():
        shapes = region(layout, cell, DRAWING[bar["metal"]])
        box = db.DBox(*bar["box"])
        along_x = bar["direction"] == "x"
        uncovered = db.Region(box.to_itype(dbu)) - shapes
        piece = piece_at(shapes, (box.center().x, box.center().y), dbu)
        result = {
            "covered": uncovered.is_empty(),
            "run": run(shapes, box, along_x, dbu),
            # Measure the width three quarters along, clear of a lead that joins a strip at its middle.
            "across": run(shapes, box, not along_x, dbu, db.DPoint(box.left + 0.75 * box.width(), box.center().y)
                          if along_x else db.DPoint(box.center().x, box.bottom + 0.75 * box.height())),
        }
        if bar.get("net"):
            result["on_net"] = piece is not None and any(
                connected(layout, cell, bar["metal"], piece, metal, point) for metal, point in pins.get(bar["net"], []))
        results["bars"][name] = result
    return results


if __name__ == "__main__":
    json.dump(measure(sys.argv[1], json.load(sys.stdin)), sys.stdout)
