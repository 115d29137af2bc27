"""Drawn bars of a GDS, for the strap test"""

# Runs under $PYTHON_EXE, whose klayout module the venv lacks. It reads the bars
# named on stdin as JSON and prints, for each, what the drawn metal shows there.

import json
import sys

import klayout.db as db

DRAWING = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUT_LAYERS = [19, 29, 49, 66, 125, 133]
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


def narrowest(shapes, box, along_x, dbu):
    """The narrowest cross-section of the metal at a quarter, half and three quarters along a bar."""
    # A lead or a via stack that joins the bar widens it locally, so the bar's own width is the least.
    found = []
    for share in (0.25, 0.5, 0.75):
        if along_x:
            point = db.DPoint(box.left + share * box.width(), box.center().y)
        else:
            point = db.DPoint(box.center().x, box.bottom + share * box.height())
        extent = run(shapes, box, not along_x, dbu, point)
        if extent is None:
            return None
        found.append(extent)
    return min(found, key=lambda extent: extent[1] - extent[0])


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


def nets(layout, cell):
    """Connectivity of the metals through their cuts alone, so devices join nothing."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    metals = [l2n.make_layer(layout.layer(DRAWING[metal], 0), metal) for metal in STACK]
    for lower, upper, cut in zip(metals, metals[1:], CUT_LAYERS):
        via = l2n.make_layer(layout.layer(cut, 0), f"cut{cut}")
        l2n.connect(lower)
        l2n.connect(lower, via)
        l2n.connect(via, upper)
    l2n.connect(metals[-1])
    l2n.extract_netlist()
    return l2n, dict(zip(STACK, metals))


def connected(probe, metal, centre, label_metal, point):
    """Whether a labelled point and a bar's middle lie on one net."""
    l2n, layers = probe
    bar = l2n.probe_net(layers[metal], db.DPoint(*centre))
    pin = l2n.probe_net(layers[label_metal], db.DPoint(*point))
    return bar is not None and pin is not None and bar.cluster_id == pin.cluster_id


def measure(gds, bars):
    layout = db.Layout()
    layout.read(gds)
    cell = layout.top_cell()
    dbu = layout.dbu
    edge = cell.dbbox()
    pins = labels(layout, cell)
    probe = nets(layout, cell)
    results = {"edge": [edge.left, edge.bottom, edge.right, edge.top], "bars": {}}
    for name, bar in bars.items():
        shapes = region(layout, cell, DRAWING[bar["metal"]])
        box = db.DBox(*bar["box"])
        along_x = bar["direction"] == "x"
        uncovered = db.Region(box.to_itype(dbu)) - shapes
        result = {
            "covered": uncovered.is_empty(),
            "run": run(shapes, box, along_x, dbu),
            "across": narrowest(shapes, box, along_x, dbu),
        }
        if bar.get("net"):
            centre = (box.center().x, box.center().y)
            result["on_net"] = any(connected(probe, bar["metal"], centre, metal, point)
                                   for metal, point in pins.get(bar["net"], []))
        results["bars"][name] = result
    return results


if __name__ == "__main__":
    json.dump(measure(sys.argv[1], json.load(sys.stdin)), sys.stdout)
