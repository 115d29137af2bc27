"""alblna core layout"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bias  # noqa: E402
import detector  # noqa: E402
import stages  # noqa: E402
from common import Block, db, device, new_layout, rect, via  # noqa: E402

# metal thickness (um) and sheet resistance (ohm) at 27 C, for the strap report
METAL = {
    "TopMetal2": (3.0, 0.011),
    "TopMetal1": (2.0, 0.018),
    "Metal5": (0.49, 0.088),
    "Metal4": (0.49, 0.088),
    "Metal3": (0.49, 0.088),
}

# floorplan (um)
MARGIN = 20.0                     # side channels for the tap lines and the ports
TAP_X = 4.0                       # tap line centre, from each side
TAP_WIDTH = 2.0
RFIN_GAP = 6.0                    # rfin port below the in1 line
DECOUPLE = {"w": "56.6u", "l": "56.6u"}
DECOUPLE_X = (71.6, 184.4)        # left corners in the bias block's frame, mirrored about its centre
DECOUPLE_Y = 13.6
BIAS_VSS_BUS = (4.0, 10.0)
BIAS_VSS_CORNER = 67.8            # width of the bias block's vss pads at its top corners
LOWER = 14.0                      # channel between the bias block and the detector
UPPER = 14.0                      # channel between the detector and the stage pair
JOG_X = (80.0, 84.0)              # leg and b lines beside the detector, in the bias block's frame
VDD_JOG = 70.0                    # stage vdd line beside the detector, its left edge


def place(core, block, name, x, y):
    """Insert a block under its own cell name and return its pins in the core's frame."""
    block.cell.name = name
    trans = db.DCplxTrans(1, 0, False, x, y)
    core.cell.insert(db.DCellInstArray(block.cell.cell_index(), trans))
    return {net: [(metal, box.transformed(trans)) for metal, box in pads] for net, pads in block.pins.items()}


def pad(pins, net, metal=None, lowest=None):
    """The first pad of a net, or its pad on one metal, or its lowest or highest such pad."""
    found = [box for layer, box in pins[net] if metal is None or layer == metal]
    if not found:
        raise KeyError(f"no pad of {net} on {metal}")
    if lowest is None:
        return found[0]
    return min(found, key=lambda box: box.bottom if lowest else -box.top)


def draw(layout):
    core = Block(layout, "core")
    cell = core.cell

    def box(metal, x1, y1, x2, y2):
        rect(layout, cell, metal, x1, y1, x2, y2)

    # draw the blocks
    detector_block = detector.draw(layout)
    bias_block = bias.draw(layout)
    stage_block = stages.draw(layout)
    width = 2 * MARGIN + stage_block.width
    bias_x = (width - bias.WIDTH) / 2

    def mirror(x):
        return bias_x + bias.WIDTH - (x - bias_x)

    # stack bias, detector and stages, the detector between the other two so its taps are short
    # The bias block and the detector are centred, so the two tap lines run alike.
    bia = place(core, bias_block, "bias_block", bias_x, 0.0)
    bias_top = bias.HEIGHT
    detector_y = bias_top + LOWER
    det = place(core, detector_block, "detector_pair", bias_x + bias.CENTRE - detector.CENTRE, detector_y)
    detector_top = detector_y + detector_block.cell.dbbox().top
    stage_y = detector_top + UPPER
    stg = place(core, stage_block, "stage_pair", MARGIN, stage_y)

    # place the decoupling caps in the bias block's free middle
    size = float(DECOUPLE["w"].rstrip("u"))
    spine_left, spine_right = bias_x + bias.SPINE[0], bias_x + bias.SPINE[1]
    for corner in DECOUPLE_X:
        x, y = bias_x + corner, DECOUPLE_Y
        device(layout, cell, "cmim", DECOUPLE, x, y)
        box("Metal5", x - 0.6, BIAS_VSS_BUS[0], x + size + 0.6, y)
        middle = y + size / 2
        if x < spine_left:
            box("TopMetal1", x + size - 2.0, middle - 5.0, spine_left, middle + 5.0)
        else:
            box("TopMetal1", spine_right, middle - 5.0, x + 2.0, middle + 5.0)
    box("TopMetal1", spine_left, DECOUPLE_Y + size / 2 - 5.0, spine_right, bias.SPINE_FOOT)

    # drop the detector's vdd onto the bias block's vdd bus
    vdd_pad = pad(det, "vdd")
    via(layout, cell, "Metal5", "TopMetal1", vdd_pad.left, vdd_pad.bottom, vdd_pad.right, vdd_pad.top)
    box("TopMetal1", vdd_pad.left, bias_top - 4.0, vdd_pad.right, vdd_pad.top)

    # take the detector's ground to the bias block's corner pads
    for metal, vss_pad in det["vss"]:
        left_side = vss_pad.center().x < bias_x + bias.CENTRE
        corner = bias_x + BIAS_VSS_CORNER - 6.0 if left_side else mirror(bias_x + BIAS_VSS_CORNER - 6.0)
        x1, x2 = sorted((corner, vss_pad.right if left_side else vss_pad.left))
        box("Metal5", x1, bias_top + 2.0, x2, bias_top + 8.0)
        box("Metal5", vss_pad.left, bias_top + 2.0, vss_pad.right, vss_pad.top)
        box("Metal5", corner - 6.0 if left_side else corner, bias_top - 4.0, corner if left_side else corner + 6.0,
            bias_top + 8.0)

    # take the detector's test nets to the sides along the lower channel
    tracks = {"det_in": 1, "det_en": 3, "dbias": 1, "det_out": 3}
    for net, side in (("det_in", "left"), ("det_en", "left"), ("dbias", "right"), ("det_out", "right")):
        pin = pad(det, net, "Metal3")
        track = bias_top + tracks[net] + 0.5
        box("Metal3", pin.left, track - 0.5, pin.right, pin.top)
        via(layout, cell, "Metal3", "Metal4", pin.left, track - 0.5, pin.right, track + 0.5)
        end = 0.0 if side == "left" else width
        box("Metal4", min(end, pin.left), track - 0.5, max(end, pin.right), track + 0.5)
        core.pin(net, "Metal4", end - 1.0 if side == "right" else end, track - 0.5,
                 end + 1.0 if side == "left" else end, track + 0.5)

    # run the leg and reference base lines past the detector
    lower_track = {"leg": bias_top + 6.0, "b": bias_top + 8.5}
    upper_track = {"leg": detector_top + 3.0, "b": detector_top + 5.5}
    for net, jog in (("leg1", JOG_X[0]), ("b1", JOG_X[1]), ("b2", mirror(bias_x + JOG_X[1]) - bias_x),
                     ("leg2", mirror(bias_x + JOG_X[0]) - bias_x)):
        kind = net[:-1]
        top_pin = pad(stg, net, "Metal3")
        bottom_pin = pad(bia, net, "Metal3", lowest=False)
        x = bias_x + jog
        for pin, track, y_end in ((top_pin, upper_track[kind], top_pin.top), (bottom_pin, lower_track[kind], bottom_pin.bottom)):
            box("Metal3", pin.left, min(track - 0.5, y_end), pin.right, max(track + 0.5, y_end))
            via(layout, cell, "Metal3", "Metal4", pin.left, track - 0.5, pin.right, track + 0.5)
            box("Metal4", min(x, pin.left), track - 0.5, max(x + 1.0, pin.right), track + 0.5)
            via(layout, cell, "Metal3", "Metal4", x, track - 0.5, x + 1.0, track + 0.5)
        box("Metal3", x, lower_track[kind] - 0.5, x + 1.0, upper_track[kind] + 0.5)

    # carry the filter nets past the taps on TopMetal1
    for net in ("filter1", "filter2"):
        top_pin, bottom_pin = pad(stg, net, "TopMetal2"), pad(bia, net, "TopMetal2")
        upper, lower = stage_y - 8.0, bias_top + 3.0
        box("TopMetal2", top_pin.left, upper, top_pin.right, top_pin.top)
        via(layout, cell, "TopMetal1", "TopMetal2", top_pin.left, upper, top_pin.right, upper + 6.0)
        box("TopMetal1", top_pin.left, lower, top_pin.right, upper + 6.0)
        via(layout, cell, "TopMetal1", "TopMetal2", bottom_pin.left, lower, bottom_pin.right, lower + 6.0)
        box("TopMetal2", bottom_pin.left, bottom_pin.bottom, bottom_pin.right, lower + 6.0)

    # join the stage pair's vss to the bias block's corner pads
    for metal, vss_pad in stg["vss"]:
        box("Metal5", vss_pad.left, bias_top - 4.0, vss_pad.right, vss_pad.top)

    # feed the bias block's vdd from the supply column beside the detector
    stage_vdd = pad(stg, "vdd", "TopMetal1")
    jog = bias_x + VDD_JOG
    box("TopMetal1", stage_vdd.left, detector_top + 8.0, stage_vdd.right, stage_vdd.top)
    box("TopMetal1", jog, detector_top + 8.0, stage_vdd.right, detector_top + 12.0)
    box("TopMetal1", jog, bias_top - 4.0, jog + 4.0, detector_top + 12.0)

    # return the bias block's vss to the ground column the same way, on Metal5
    stage_vss = pad(stg, "vss_return", "Metal5")
    drop = bias_x + BIAS_VSS_CORNER - 12.0
    box("Metal5", stage_vss.left, detector_top + 1.0, stage_vss.right, stage_vss.top)
    box("Metal5", drop, detector_top + 1.0, stage_vss.right, detector_top + 5.0)
    box("Metal5", drop, bias_top - 4.0, drop + 6.0, detector_top + 5.0)

    # carry the RF ports to the core's sides
    in1 = pad(stg, "in1")
    box("TopMetal2", 0.0, in1.bottom, in1.left, in1.top)
    core.pin("in1", "TopMetal2", 0.0, in1.bottom, 2.0, in1.top)
    rfout = pad(stg, "rfout")
    box("TopMetal2", rfout.right, rfout.bottom, width, rfout.top)
    core.pin("rfout", "TopMetal2", width - 2.0, rfout.bottom, width, rfout.top)
    for net in ("out1", "emit1", "in2", "out2", "emit2", "vdd1", "vss1", "vdd2", "vss2"):
        metal, top_pin = stg[net][-1]
        core.pin(net, metal, top_pin.left, top_pin.bottom, top_pin.right, top_pin.top)

    # label the supply and ground columns as the core's own vdd and vss on the top edge
    for metal, top_pin in stg["vdd"][1:]:
        core.pin("vdd", metal, top_pin.left, top_pin.bottom, top_pin.right, top_pin.top)
    for metal, top_pin in stg["vss_column"]:
        core.pin("vss", metal, top_pin.left, top_pin.bottom, top_pin.right, top_pin.top)

    # run the two tap lines alike to the ports
    rfin_top = in1.bottom - RFIN_GAP
    tap_in, tap_out = pad(det, "tap_in"), pad(det, "tap_out")
    left = (TAP_X - TAP_WIDTH / 2, TAP_X + TAP_WIDTH / 2)
    right = (width - TAP_X - TAP_WIDTH / 2, width - TAP_X + TAP_WIDTH / 2)
    box("TopMetal2", left[0], tap_in.bottom, tap_in.left, tap_in.top)
    box("TopMetal2", left[0], tap_in.bottom, left[1], rfin_top)
    box("TopMetal2", 0.0, rfin_top - TAP_WIDTH, left[1], rfin_top)
    core.pin("rfin", "TopMetal2", 0.0, rfin_top - TAP_WIDTH, 2.0, rfin_top)
    box("TopMetal2", tap_out.right, tap_out.bottom, right[1], tap_out.top)
    box("TopMetal2", right[0], tap_out.bottom, right[1], rfout.bottom)

    # label the bias block's bottom pins as core ports
    for net in ("s1", "iref", "s2", "b1"):
        bottom = pad(bia, net, "Metal3", lowest=True)
        core.pin(net, "Metal3", bottom.left, bottom.bottom, bottom.right, bottom.top)

    # gather the straps in the core's frame, the RF lines out to the core's sides
    shift = db.DCplxTrans(1, 0, False, MARGIN, stage_y)
    core.straps = {name: (metal, box.transformed(shift), direction)
                   for name, (metal, box, direction) in stage_block.straps.items()}
    metal, line, direction = core.straps["rfin_line"]
    core.straps["rfin_line"] = (metal, db.DBox(0.0, line.bottom, line.right, line.top), direction)
    metal, line, direction = core.straps["rfout_line"]
    core.straps["rfout_line"] = (metal, db.DBox(line.left, line.bottom, width, line.top), direction)
    return core


def strap_size(box, direction):
    """Length and width of a bar whose current runs along direction."""
    if direction == "x":
        return box.width(), box.height()
    return box.height(), box.width()


def write_straps(straps, path):
    with open(path, "w") as report:
        report.write("# layout/core.py: the RF-path bars of the drawn core, in um in the core's frame\n")
        report.write("# strap metal length width direction thick sheet_ohm x1 y1 x2 y2\n")
        for name, (metal, box, direction) in sorted(straps.items()):
            length, width = strap_size(box, direction)
            thick, sheet = METAL[metal]
            report.write(f"{name} {metal} {length:.2f} {width:.2f} {direction} {thick:.2f} {sheet:.3f} "
                         f"{box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: core.py OUT.gds STRAPS.txt")
    layout = new_layout()
    core = draw(layout)
    core.label_pins()
    layout.write(sys.argv[1])
    write_straps(core.straps, sys.argv[2])
    size = core.cell.dbbox()
    print(f"core: {size.width():.1f} x {size.height():.1f} um, {size.width() * size.height():.0f} um2")
    for name, (metal, box, direction) in sorted(core.straps.items()):
        length, width = strap_size(box, direction)
        print(f"strap {name}: {length:.2f} x {width:.2f} um on {metal}")
