"""Core layout picture"""

import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 900
HEIGHT = 900
MARGIN = 60.0
STUB = 6.0
RISE = {"top": 5, "bottom": 5, "left": 3, "right": 3}
PITCH_PIXELS = {"top": 54, "bottom": 54, "left": 16, "right": 16}


def port_labels(layout):
    """The top cell's box, and the name and place of each of its texts on any layer."""
    top = layout.top_cell()
    labels = []
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            labels.append((shape.dtext.string, db.DPoint(shape.dtext.x, shape.dtext.y)))
    return top.dbbox(), labels


def nearest_edge(box, point):
    distances = {"left": point.x - box.left, "right": box.right - point.x,
                 "bottom": point.y - box.bottom, "top": box.top - point.y}
    return min(distances, key=distances.get)


def spread(places, pitch):
    """Slots in the order of places, at least pitch apart, each run of crowded ones centred on its ports."""
    clusters = [[place] for place in places]
    merged = True
    while merged:
        merged = False
        for index in range(len(clusters) - 1):
            low, high = clusters[index], clusters[index + 1]
            low_end = sum(low) / len(low) + pitch * (len(low) - 1) / 2
            high_start = sum(high) / len(high) - pitch * (len(high) - 1) / 2
            if high_start - low_end < pitch:
                clusters[index:index + 2] = [low + high]
                merged = True
                break
    slots = []
    for cluster in clusters:
        start = sum(cluster) / len(cluster) - pitch * (len(cluster) - 1) / 2
        slots += [start + pitch * number for number in range(len(cluster))]
    return slots


def ruler(start, end, name=""):
    annotation = lay.Annotation()
    annotation.style = lay.Annotation.StyleLine
    annotation.outline = lay.Annotation.OutlineDiag
    annotation.p1, annotation.p2 = start, end
    annotation.fmt = name
    annotation.main_position = lay.Annotation.PositionP2
    return annotation


def leader(name, port, side, slot, box):
    """Rulers from a port out past its edge to the label's slot."""
    rise = RISE[side]
    if side in ("top", "bottom"):
        edge, sign = (box.top, 1) if side == "top" else (box.bottom, -1)
        points = [port, db.DPoint(port.x, edge + sign * STUB), db.DPoint(slot, edge + sign * rise * STUB),
                  db.DPoint(slot, edge + sign * (rise + 1) * STUB)]
    else:
        edge, sign = (box.right, 1) if side == "right" else (box.left, -1)
        points = [port, db.DPoint(edge + sign * STUB, port.y), db.DPoint(edge + sign * rise * STUB, slot),
                  db.DPoint(edge + sign * (rise + 1) * STUB, slot)]

    # Name only the last piece, because a ruler of several pieces repeats its text on each
    rulers = [ruler(start, end) for start, end in zip(points[:-2], points[1:-1])]
    label = ruler(points[-2], points[-1], name)
    if side in ("top", "bottom"):
        label.main_xalign = lay.Annotation.AlignCenter
        label.main_yalign = lay.Annotation.AlignBottom if side == "top" else lay.Annotation.AlignTop
    else:
        label.main_xalign = lay.Annotation.AlignLeft if side == "right" else lay.Annotation.AlignRight
        label.main_yalign = lay.Annotation.AlignCenter
    return rulers + [label]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_picture.py CORE.gds OUT.png")
    print(f"layout_picture: drawing {sys.argv[1]}", flush=True)
    view = lay.LayoutView()
    view.load_layout(sys.argv[1], True)
    view.max_hier()

    # Hide the layout's own texts
    # The device parameters and the closely spaced pins of the top edge
    # print over each other, so each pin is named again outside the core.
    view.set_config("text-visible", "false")
    view.set_config("ruler-color", "#ffffff")
    box, labels = port_labels(view.cellview(0).layout())
    if not labels:
        sys.exit(f"layout_picture: {sys.argv[1]} has no pin labels in its top cell")
    frame = box.enlarged(MARGIN, MARGIN)
    scale = min(WIDTH / frame.width(), HEIGHT / frame.height())

    # Name the pins of each edge
    sides = {}
    for name, point in labels:
        sides.setdefault(nearest_edge(box, point), []).append((name, point))
    for side, pins in sides.items():
        along = (lambda point: point.x) if side in ("top", "bottom") else (lambda point: point.y)
        pins.sort(key=lambda pin: along(pin[1]))
        slots = spread([along(point) for _, point in pins], PITCH_PIXELS[side] / scale)
        for (name, point), slot in zip(pins, slots):
            for annotation in leader(name, point, side, slot, box):
                view.insert_annotation(annotation)
        print(f"layout_picture: {side} edge, {', '.join(name for name, _ in pins)}", flush=True)

    # Draw the core and its labels
    view.zoom_box(frame)
    view.save_image(sys.argv[2], WIDTH, HEIGHT)
    print(f"layout_picture: wrote {sys.argv[2]}")


if __name__ == "__main__":
    main()
