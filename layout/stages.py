"""Stage pair with its reference legs"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Block, device, rect, via, write_alone  # noqa: E402

# device sizes, as in stage1.spice, stage2.spice and bias.spice
SIZES = {
    "Cin": {"w": "36.5u", "l": "36.5u"},
    "Cbe1": {"w": "10.15u", "l": "10.15u"},
    "Cf1": {"w": "47.3u", "l": "47.3u"},
    "Rf1": {"w": "1u", "l": "3.14u"},
    "Rd1": {"w": "10u", "l": "1u"},
    "Cc": {"w": "11.2u", "l": "11.2u"},
    "Rd2": {"w": "3.49u", "l": "0.8u"},
    "Cout": {"w": "45.3u", "l": "45.3u"},
    "Q": {"Nx": 8},
    "Rbase": {"w": "1u", "l": "7.08u"},
    "Qref": {"Nx": 1},
    "Cref": {"w": "8.16u", "l": "8.16u"},
    "Clead": {"w": "10u", "l": "10u"},
}

WIDTH = 312.0        # the width of bias_main, which abuts the bottom edge
FLOOR = 8.0          # lowest cap plate, with the bias routing channel below
ROW = 61.5           # emitter line of both arrays
HEIGHT = ROW + 6.0
PITCH = 20.65        # npn13G2 Nx 8 is 19.65 um wide
LEAD = 6.0           # emitter leads on TopMetal2
PAD = 3.0            # bottom pads only, so the bias cell's top-edge metal stays clear
VSS_LINE = (3.5, 4.5)

# bottom pads, placed over the matching pads of bias_main
FILTER1 = (20.0, 48.0)
FILTER2 = (264.0, 292.0)
LEG1 = (94.5, 95.5)
B1 = (101.0, 102.0)
B2 = (210.0, 211.0)
LEG2 = (216.5, 217.5)
VDD = (126.0, 134.0)
VSS = [(30.0, 38.0), (296.0, 304.0)]


def side(size):
    return float(size["w"].rstrip("u"))


def cap(layout, cell, name, x, y):
    """Place a MIM cap by its lower left corner and return the MIM box."""
    device(layout, cell, "cmim", SIZES[name], x, y)
    return x, y, x + side(SIZES[name]), y + side(SIZES[name])


def pair(layout, cell, left):
    """Place three Nx 8 devices side by side, joined as one, and return the x span of the emitter strip."""
    origins = [left + 3.35 + PITCH * index for index in range(3)]
    for origin in origins:
        device(layout, cell, "npn13G2", SIZES["Q"], origin, ROW)
    start, end = origins[0] - 0.925, origins[-1] + 13.875

    # join the emitters up to TopMetal2
    via(layout, cell, "Metal2", "Metal5", start, ROW - 0.785, end, ROW + 0.77)
    via(layout, cell, "Metal5", "TopMetal1", start, ROW - 0.785, end, ROW + 0.77)
    via(layout, cell, "TopMetal1", "TopMetal2", start, ROW - 1.0, end, ROW + 1.0)
    rect(layout, cell, "TopMetal2", start, ROW - 1.5, end, ROW + 1.5)

    # join the collectors into a plate above
    # The straps step 0.7 um away from the emitter strip before they widen, which
    # halves the collector to emitter wiring capacitance.
    rect(layout, cell, "Metal1", start, ROW + 1.02, end, ROW + 2.3)
    via(layout, cell, "Metal1", "Metal3", start, ROW + 1.5, end, ROW + 2.3)
    via(layout, cell, "Metal3", "Metal4", start, ROW + 1.5, end, ROW + 5.5)

    # join the bases into a strip below, away from the emitter
    rect(layout, cell, "Metal1", start - 0.05, ROW - 2.4, end + 0.05, ROW - 1.02)
    via(layout, cell, "Metal1", "Metal2", start - 0.05, ROW - 2.4, end + 0.05, ROW - 1.6)

    # tie the substrate under the row
    device(layout, cell, "ptap1", {"w": f"{end - start - 0.05:.2f}u", "l": "1u"}, start, ROW - 4.7)
    return start, end


def emitter_lead(layout, cell, block, net, start, end):
    """Run one straight bar from the middle of the emitter strip to the top edge."""
    middle = (start + end) / 2
    rect(layout, cell, "TopMetal2", middle - LEAD / 2, ROW, middle + LEAD / 2, HEIGHT)
    block.pin(net, "TopMetal2", middle - LEAD / 2, HEIGHT - 2.0, middle + LEAD / 2, HEIGHT)
    block.straps[net] = (HEIGHT - ROW, LEAD, "TopMetal2")


def collector_pin(layout, cell, block, net, x):
    """Lift the collector plate to a TopMetal2 pad on the top edge."""
    # TopMetal1 and TopMetal2 stay clear of the emitter strip, so they start higher than the plate
    via(layout, cell, "Metal4", "TopMetal1", x, ROW + 2.7, x + LEAD, ROW + 5.5)
    via(layout, cell, "TopMetal1", "TopMetal2", x, ROW + 3.5, x + LEAD, ROW + 5.5)
    rect(layout, cell, "TopMetal2", x, ROW + 3.5, x + LEAD, HEIGHT)
    block.pin(net, "TopMetal2", x, HEIGHT - 2.0, x + LEAD, HEIGHT)


def bottom_pin(layout, cell, block, net, span, drop, jog):
    """Bring a bias net down a Metal4 drop and across to its Metal3 pad on the bottom edge."""
    rect(layout, cell, "Metal4", drop[0], jog, drop[1], drop[2])
    rect(layout, cell, "Metal4", min(span[0], drop[0]), jog - 1.0, max(span[1], drop[1]), jog)
    via(layout, cell, "Metal3", "Metal4", span[0], jog - 1.0, span[1], jog)
    rect(layout, cell, "Metal3", span[0], 0.0, span[1], jog)
    block.pin(net, "Metal3", span[0], 0.0, span[1], PAD)


def reference(layout, cell, block, suffix, x, y, pins):
    """Place Qref with Clead and Cref beside it and wire its nets down to the bottom pads."""
    device(layout, cell, "npn13G2", SIZES["Qref"], x, y)
    device(layout, cell, "ptap1", {"w": "1u", "l": "7u"}, x - 5, y - 3)
    lead = cap(layout, cell, "Clead", x + 6.1, y - 2.5)
    hold = cap(layout, cell, "Cref", x + 6.1, y - 18.5)

    # tie the emitter to the substrate strip
    rect(layout, cell, "Metal2", x - 5, y - 0.7, x, y + 0.7)
    via(layout, cell, "Metal1", "Metal2", x - 5, y - 2.9, x - 4, y + 3.9)
    rect(layout, cell, "Metal2", x - 5, VSS_LINE[0], x - 4, y + 4.0)

    # take the base to the Clead bottom plate
    rect(layout, cell, "Metal1", x - 0.975, y - 2.6, x + 0.975, y - 1.02)
    via(layout, cell, "Metal1", "Metal5", x - 0.9, y - 2.6, x + 0.9, y - 1.6)
    rect(layout, cell, "Metal5", x - 0.9, y - 2.6, lead[0] - 0.5, y - 1.6)

    # join the Clead bottom plate to the Cref top plate
    rect(layout, cell, "Metal5", x + 8.5, y - 7.1, x + 12.5, lead[1] - 0.5)
    rect(layout, cell, "TopMetal1", x + 8.5, hold[3] - 0.5, x + 12.5, y - 4.3)
    via(layout, cell, "Metal5", "TopMetal1", x + 8.5, y - 6.9, x + 12.5, y - 4.3)
    via(layout, cell, "Metal4", "Metal5", x + 9.0, y - 6.9, x + 10.5, y - 5.9)

    # take the collector to the Clead top plate
    rect(layout, cell, "Metal1", x - 0.925, y + 1.01, x + 0.925, y + 2.5)
    via(layout, cell, "Metal1", "Metal4", x - 0.925, y + 1.05, x + 0.925, y + 2.5)
    rect(layout, cell, "Metal4", x - 0.925, y + 1.05, x + 0.925, y + 5.0)
    via(layout, cell, "Metal4", "TopMetal1", x - 1.5, y + 3.0, x + 1.5, y + 5.0)
    rect(layout, cell, "TopMetal1", x - 1.5, y + 3.0, x + 7.0, y + 5.0)

    # bring the leg down beside Clead
    rect(layout, cell, "TopMetal1", lead[2] - 1.0, y, x + 19.8, y + 2.0)
    via(layout, cell, "Metal4", "TopMetal1", x + 17.6, y, x + 19.8, y + 2.0)

    # tie the Cref bottom plate to the substrate strip
    rect(layout, cell, "Metal5", hold[2], y - 14.5, x + 16.5, y - 10.5)
    via(layout, cell, "Metal2", "Metal5", x + 15.0, y - 14.5, x + 16.5, y - 10.5)
    rect(layout, cell, "Metal2", x - 5, y - 14.5, x + 16.5, y - 13.5)

    # drop b and leg to their pads, leg under b
    bottom_pin(layout, cell, block, "b" + suffix, pins["b"], (x + 9.0, x + 10.5, y - 5.9), 7.0)
    bottom_pin(layout, cell, block, "leg" + suffix, pins["leg"], (x + 18.0, x + 19.5, y + 1.0), 5.0)


def filter_pin(layout, cell, block, net, span, x):
    """Take a filter pad up from the bottom edge and down to a Metal3 line at x."""
    rect(layout, cell, "TopMetal2", span[0], 0.0, span[1], PAD)
    block.pin(net, "TopMetal2", span[0], 0.0, span[1], PAD)
    rect(layout, cell, "TopMetal2", x, 0.0, x + 4.0, FLOOR - 0.7)
    via(layout, cell, "Metal3", "TopMetal2", x, PAD + 0.3, x + 4.0, FLOOR - 0.7)


def base_resistor(layout, cell, x, y):
    """Place Rbase with its top contact on Metal2 and its bottom contact on Metal3."""
    device(layout, cell, "rppd", SIZES["Rbase"], x, y)
    via(layout, cell, "Metal1", "Metal2", x + 0.02, y + 7.21, x + 0.98, y + 7.51)
    via(layout, cell, "Metal1", "Metal3", x + 0.02, y - 0.43, x + 0.98, y - 0.13)


def draw(layout):
    block = Block(layout, "stages")
    cell = block.cell
    block.straps = {}

    # place stage 1: Cin and Cf1 under the array, Cbe1 beside it
    cf1 = cap(layout, cell, "Cf1", 47.9, FLOOR + 0.6)
    cin = cap(layout, cell, "Cin", 6.4, 54.6 - side(SIZES["Cin"]))
    cbe1 = cap(layout, cell, "Cbe1", 13.5, ROW - 5.075)
    start1, end1 = pair(layout, cell, 24.0)

    # feed in1 onto the Cin bottom plate
    middle = (cin[1] + cin[3]) / 2
    rect(layout, cell, "TopMetal2", 0.0, middle - 4.0, 4.6, middle + 4.0)
    via(layout, cell, "Metal5", "TopMetal2", 0.5, middle - 4.0, 4.6, middle + 4.0)
    rect(layout, cell, "Metal5", 4.6, middle - 4.0, cin[0], middle + 4.0)
    block.pin("in1", "TopMetal2", 0.0, middle - 4.0, 2.0, middle + 4.0)
    block.straps["rfin_line"] = (cin[0], 8.0, "TopMetal2")

    # join the Cin and Cf1 top plates and drop them to the base strip between the caps
    gap = (cin[2] + 0.6, cf1[0] - 0.6)
    rect(layout, cell, "TopMetal1", cin[2] - 2.0, ROW - 7.6, cf1[0] + 1.0, ROW - 5.0)
    via(layout, cell, "Metal2", "TopMetal1", gap[0] + 0.6, ROW - 7.6, gap[1] - 0.6, ROW - 5.0)
    rect(layout, cell, "Metal2", 45.0, ROW - 5.0, 46.0, ROW - 1.6)

    # put Rbase1b in the same gap, under the base drop
    base_resistor(layout, cell, 44.0, ROW - 16.01)
    rect(layout, cell, "Metal2", 44.0, ROW - 8.8, 45.0, ROW - 7.6)
    filter_pin(layout, cell, block, "filter1", FILTER1, 42.5)
    rect(layout, cell, "Metal3", 44.0, FLOOR - 0.7, 45.0, ROW - 16.2)

    # join the Cbe1 top plate to the Cin top plate
    rect(layout, cell, "TopMetal1", 15.0, cin[3] - 0.6, 22.0, cbe1[1] + 0.6)

    # run the emitters into the Cbe1 bottom plate
    rect(layout, cell, "Metal5", cbe1[2], ROW - 0.785, start1 + 0.1, ROW + 0.77)

    # lead emit1 and out1 to the top edge
    emitter_lead(layout, cell, block, "emit1", start1, end1)
    collector_pin(layout, cell, block, "out1", 70.0)

    # hang Rf1 between the collector plate and the Cf1 bottom plate
    device(layout, cell, "rppd", SIZES["Rf1"], 88.0, ROW - 4.6)
    via(layout, cell, "Metal1", "Metal5", 87.9, ROW - 5.3, 89.1, ROW - 4.73)
    feedback_end = ROW - 4.6 + float(SIZES["Rf1"]["l"].rstrip("u"))
    via(layout, cell, "Metal1", "Metal3", 87.9, feedback_end + 0.13, 89.1, feedback_end + 0.48)
    rect(layout, cell, "Metal3", 87.9, feedback_end + 0.13, 89.1, ROW + 1.5)
    load_end = 95.0 - float(SIZES["Rd1"]["l"].rstrip("u"))
    rect(layout, cell, "Metal3", end1, ROW + 1.5, load_end - 0.11, ROW + 5.5)
    rect(layout, cell, "Metal4", end1, ROW + 1.5, load_end - 0.11, ROW + 5.5)

    # stand Rd1 upright at the end of the plate, its far contact on the vdd line
    device(layout, cell, "rppd", SIZES["Rd1"], 95.0, ROW - 4.4, rotation=1)
    via(layout, cell, "Metal1", "Metal3", load_end - 0.46, ROW + 1.5, load_end - 0.11, ROW + 5.5)
    via(layout, cell, "Metal1", "Metal4", 95.1, ROW + 1.5, 95.45, ROW + 5.5)

    # place the stage 1 reference leg beside Cf1
    reference(layout, cell, block, "1", 102.5, ROW - 8.0, {"leg": LEG1, "b": B1})

    # tie the stage 1 substrate row to the reference strip
    via(layout, cell, "Metal1", "Metal2", end1 - 1.3, ROW - 4.5, end1 - 0.1, ROW - 3.9)
    rect(layout, cell, "Metal2", end1 - 1.3, ROW - 4.3, 98.5, ROW - 3.7)

    # place stage 2: Cc beside the array, Cout under its far end
    left2 = 198.0
    cc = cap(layout, cell, "Cc", 184.5, ROW - 10.5)
    start2, end2 = pair(layout, cell, left2)
    cout = cap(layout, cell, "Cout", 258.5, ROW - 5.6 - side(SIZES["Cout"]))

    # feed in2 onto the Cc bottom plate
    via(layout, cell, "Metal5", "TopMetal2", cc[0] - 5.75, ROW - 1.7, cc[0] - 1.75, ROW + 1.3)
    rect(layout, cell, "Metal5", cc[0] - 1.75, ROW - 1.7, cc[0], ROW + 1.3)
    rect(layout, cell, "TopMetal2", cc[0] - 5.75, ROW - 1.7, cc[0] - 1.75, HEIGHT)
    block.pin("in2", "TopMetal2", cc[0] - 5.75, HEIGHT - 2.0, cc[0] - 1.75, HEIGHT)

    # drop the Cc top plate to the base strip
    rect(layout, cell, "TopMetal1", cc[2] - 1.5, ROW - 5.4, cc[2] + 3.7, ROW - 2.7)
    via(layout, cell, "Metal2", "TopMetal1", cc[2] + 1.2, ROW - 5.4, cc[2] + 3.7, ROW - 2.7)
    rect(layout, cell, "Metal2", cc[2] + 3.3, ROW - 2.7, start2, ROW - 1.6)

    # put Rbase2b under the far end of the base strip, filter2 in from the pad
    base_resistor(layout, cell, 250.0, ROW - 13.2)
    rect(layout, cell, "Metal2", 250.0, ROW - 5.99, 251.0, ROW - 1.6)
    filter_pin(layout, cell, block, "filter2", FILTER2, FILTER2[0])
    rect(layout, cell, "Metal3", 250.0, PAD + 1.0, FILTER2[0] + 4.0, PAD + 2.0)
    rect(layout, cell, "Metal3", 250.0, PAD + 1.0, 251.0, ROW - 13.33)

    # stand Rd2 upright over Cc, between the vdd line and the collector plate
    device(layout, cell, "rppd", SIZES["Rd2"], 196.0, ROW + 1.7, rotation=1)
    via(layout, cell, "Metal1", "Metal3", 196.1, ROW + 1.72, 196.45, ROW + 5.17)
    far_end = 196.0 - float(SIZES["Rd2"]["l"].rstrip("u"))
    via(layout, cell, "Metal1", "Metal4", far_end - 0.46, ROW + 1.72, far_end - 0.11, ROW + 5.17)
    rect(layout, cell, "Metal3", 196.1, ROW + 1.5, start2, ROW + 5.5)
    rect(layout, cell, "Metal4", 196.1, ROW + 1.5, start2, ROW + 5.5)

    # lead emit2 and out2 to the top edge
    emitter_lead(layout, cell, block, "emit2", start2, end2)
    collector_pin(layout, cell, block, "out2", 244.0)

    # lift the collector plate into the Cout top plate
    rect(layout, cell, "Metal3", end2, ROW + 1.5, 263.0, ROW + 5.5)
    via(layout, cell, "Metal4", "TopMetal1", 258.2, ROW + 1.5, 263.0, ROW + 5.5)
    rect(layout, cell, "Metal4", end2, ROW + 1.5, 258.2, ROW + 5.5)
    rect(layout, cell, "TopMetal1", 258.2, cout[3] - 1.0, 263.0, ROW + 5.5)

    # take rfout from the Cout bottom plate to the right edge
    middle = (cout[1] + cout[3]) / 2
    rect(layout, cell, "Metal5", cout[2], middle - 5.0, 305.6, middle + 5.0)
    via(layout, cell, "Metal5", "TopMetal2", 305.6, middle - 5.0, WIDTH, middle + 5.0)
    block.pin("rfout", "TopMetal2", WIDTH - 2.0, middle - 5.0, WIDTH, middle + 5.0)
    block.straps["rfout_line"] = (round(WIDTH - cout[2], 2), 10.0, "TopMetal2")

    # place the stage 2 reference leg under the array
    reference(layout, cell, block, "2", 203.0, ROW - 12.0, {"leg": LEG2, "b": B2})

    # tie the stage 2 substrate row to the reference strip
    via(layout, cell, "Metal1", "Metal2", start2 + 0.1, ROW - 4.5, start2 + 1.3, ROW - 3.9)
    rect(layout, cell, "Metal2", start2 + 0.1, ROW - 8.5, start2 + 1.3, ROW - 3.9)
    rect(layout, cell, "Metal2", 198.0, ROW - 8.5, start2 + 1.3, ROW - 8.0)

    # run the vdd line from its pad to both loads
    rect(layout, cell, "Metal4", 95.1, ROW + 1.5, far_end - 0.11, ROW + 5.5)
    via(layout, cell, "Metal4", "TopMetal1", VDD[0], ROW + 1.5, VDD[1], ROW + 5.5)
    rect(layout, cell, "TopMetal1", VDD[0], 0.0, VDD[1], ROW + 5.5)
    block.pin("vdd", "TopMetal1", VDD[0], 0.0, VDD[1], PAD)

    # gather vss along the channel under the caps
    rect(layout, cell, "Metal2", VSS[0][0], VSS_LINE[0], VSS[-1][1], VSS_LINE[1])
    for x1, x2 in VSS:
        rect(layout, cell, "Metal5", x1, 0.0, x2, FLOOR - 2.0)
        via(layout, cell, "Metal2", "Metal5", x1, PAD + 0.2, x2, FLOOR - 2.0)
        block.pin("vss", "Metal5", x1, 0.0, x2, PAD)
    return block


if __name__ == "__main__":
    block = write_alone(draw, sys.argv[1])
    print(f"stages: {block.cell.dbbox().width():.2f} x {block.cell.dbbox().height():.2f} um")
    for name, (length, width, metal) in block.straps.items():
        print(f"  {name}: {length:.2f} x {width:.2f} um on {metal}")
