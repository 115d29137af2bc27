"""alblna core layout"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bias  # noqa: E402
import detector  # noqa: E402
import stages  # noqa: E402
from common import Block, db, device, label, new_layout, rect, via  # noqa: E402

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
CHANNEL = 20.0                    # routing channel between the detector and the bias block
TRACK_PITCH = 2.0
TAP_X = 4.0                       # tap line centre, from each side
TAP_WIDTH = 2.0
DECOUPLE = {"w": "56.6u", "l": "56.6u"}
DECOUPLE_X = (71.6, 184.4)        # left corners in the bias block's frame, mirrored about its centre
DECOUPLE_Y = 13.6
SPINE = (154.5, 157.5)            # vdd spine of the bias block, TopMetal1
SPINE_FOOT = 158.5
BIAS_VSS_BUS = (4.0, 10.0)

# channel nets: pin owner, side of the core they leave by
CHANNEL_NETS = [
    ("bias", "b1", "left"),
    ("bias", "s1", "left"),
    ("bias", "iref", "left"),
    ("bias", "s2", "right"),
    ("detector", "det_in", "left"),
    ("detector", "det_en", "left"),
    ("detector", "dbias", "right"),
    ("detector", "det_out", "right"),
]


def place(core, block, name, x, y, flip=False):
    """Insert a block under its own cell name and return its pins in the core's frame."""
    block.cell.name = name
    top = block.cell.dbbox().top
    trans = db.DCplxTrans(1, 0, flip, x, y + (top if flip else 0))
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
    width = 2 * MARGIN + bias.WIDTH

    # stack detector, bias and stages, the detector turned so its pins face the channel
    detector_x = MARGIN + bias.CENTRE - detector.CENTRE
    det = place(core, detector_block, "detector_pair", detector_x, 0.0, flip=True)
    detector_top = detector_block.cell.dbbox().top
    bias_y = detector_top + CHANNEL
    bia = place(core, bias_block, "bias_block", MARGIN, bias_y)
    stage_y = bias_y + bias.HEIGHT
    stg = place(core, stage_block, "stage_pair", MARGIN, stage_y)
    pins = {"detector": det, "bias": bia}

    # place the decoupling caps in the bias block's free middle
    size = float(DECOUPLE["w"].rstrip("u"))
    spine_left, spine_right = MARGIN + SPINE[0], MARGIN + SPINE[1]
    for corner in DECOUPLE_X:
        x, y = MARGIN + corner, bias_y + DECOUPLE_Y
        device(layout, cell, "cmim", DECOUPLE, x, y)
        box("Metal5", x - 0.6, bias_y + BIAS_VSS_BUS[0], x + size + 0.6, y)
        middle = y + size / 2
        if x < spine_left:
            box("TopMetal1", x + size - 2.0, middle - 5.0, spine_left, middle + 5.0)
        else:
            box("TopMetal1", spine_right, middle - 5.0, x + 2.0, middle + 5.0)

    # extend the vdd spine down to the detector's vdd pad
    vdd_pad = pad(det, "vdd")
    box("TopMetal1", spine_left, vdd_pad.bottom, spine_right, bias_y + SPINE_FOOT)
    via(layout, cell, "Metal5", "TopMetal1", vdd_pad.left, vdd_pad.bottom, vdd_pad.right, vdd_pad.top)

    # tie the detector's ground to the bias block's vss bus
    # Each strap stays under the 30 um that Metal5 allows without slits.
    for metal, vss_pad in det["vss"]:
        middle = (vss_pad.left + vss_pad.right) / 2
        box("Metal5", middle - 6.0, vss_pad.bottom, middle + 6.0, bias_y + BIAS_VSS_BUS[1])

    # route the test nets along the channel to the core's sides
    track = bias_y - TRACK_PITCH
    for owner, net, side in CHANNEL_NETS:
        pin = pad(pins[owner], net, "Metal3", lowest=owner == "bias")
        x1, x2 = pin.left, pin.right
        if owner == "bias":
            box("Metal3", x1, track - 0.5, x2, pin.top)
        else:
            box("Metal3", x1, pin.bottom, x2, track + 0.5)
        via(layout, cell, "Metal3", "Metal4", x1, track - 0.5, x2, track + 0.5)
        end = 0.0 if side == "left" else width
        box("Metal4", min(end, x1), track - 0.5, max(end, x2), track + 0.5)
        core.pin(net, "Metal4", end - 1.0 if side == "right" else end, track - 0.5,
                 end + 1.0 if side == "left" else end, track + 0.5)
        track -= TRACK_PITCH

    # carry the RF ports to the core's sides
    in1 = pad(stg, "in1")
    box("TopMetal2", 0.0, in1.bottom, in1.left, in1.top)
    core.pin("in1", "TopMetal2", 0.0, in1.bottom, 2.0, in1.top)
    rfout = pad(stg, "rfout")
    box("TopMetal2", rfout.right, rfout.bottom, width, rfout.top)
    core.pin("rfout", "TopMetal2", width - 2.0, rfout.bottom, width, rfout.top)
    for net in ("out1", "emit1", "in2", "out2", "emit2"):
        top_pin = pad(stg, net)
        core.pin(net, "TopMetal2", top_pin.left, top_pin.bottom, top_pin.right, top_pin.top)

    # run the two tap lines alike, up the sides of the core
    rfin_top = in1.bottom - 10.0
    tap_in, tap_out = pad(det, "tap_in"), pad(det, "tap_out")
    left = (TAP_X - TAP_WIDTH / 2, TAP_X + TAP_WIDTH / 2)
    right = (width - TAP_X - TAP_WIDTH / 2, width - TAP_X + TAP_WIDTH / 2)
    box("TopMetal2", left[0], tap_in.bottom, tap_in.left, tap_in.top)
    box("TopMetal2", left[0], tap_in.bottom, left[1], rfin_top)
    box("TopMetal2", 0.0, rfin_top - TAP_WIDTH, left[1], rfin_top)
    core.pin("rfin", "TopMetal2", 0.0, rfin_top - TAP_WIDTH, 2.0, rfin_top)
    box("TopMetal2", tap_out.right, tap_out.bottom, right[1], tap_out.top)
    box("TopMetal2", right[0], tap_out.bottom, right[1], rfout.bottom)

    # bring vdd and vss out to the left side
    vdd_bus = pad(bia, "vdd")
    box("TopMetal1", 0.0, vdd_bus.bottom, vdd_bus.right, vdd_bus.top)
    core.pin("vdd", "TopMetal1", 0.0, vdd_bus.bottom, 2.0, vdd_bus.top)
    vss_column = pad(bia, "vss")
    middle = (vss_column.bottom + vss_column.top) / 2
    box("Metal5", 0.0, middle - 5.0, vss_column.right, middle + 5.0)
    core.pin("vss", "Metal5", 0.0, middle - 5.0, 2.0, middle + 5.0)

    core.straps = dict(stage_block.straps)
    return core


def write_straps(straps, path):
    with open(path, "w") as report:
        report.write("# strap length_um width_um metal thick_um sheet_ohm\n")
        for name, (length, width, metal) in sorted(straps.items()):
            thick, sheet = METAL[metal]
            report.write(f"{name} {length:.2f} {width:.2f} {metal} {thick:.2f} {sheet:.3f}\n")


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
    for name, (length, width, metal) in sorted(core.straps.items()):
        print(f"strap {name}: {length:.2f} x {width:.2f} um on {metal}")
