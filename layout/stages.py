"""Stage pair with its reference legs and local supplies"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Block, db, device, rect, via, write_alone  # noqa: E402

# device sizes, as in stage1.spice, stage2.spice, bias.spice and core.spice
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
    "Clocal1": {"w": "27.7u", "l": "56.6u"},
    "Clocal2": {"w": "31.7u", "l": "48.8u"},
}

FLOOR = 8.0          # lowest cap plate, with the bias routing channel below
ROW = 61.5           # emitter line of both arrays
HEIGHT = ROW + 6.0
PITCH = 20.65        # npn13G2 Nx 8 is 19.65 um wide
LEAD = 6.0           # emitter leads on TopMetal2
PAD = 3.0            # bottom pads only, so the bias cell's top-edge metal stays clear
VSS_LINE = (3.5, 4.5)

# top-edge bands of the supply lines (y)
SUPPLY_BAND = (60.5, HEIGHT)      # vdd1 and vdd2 on Metal4, 7 um for 14 mA at 105 C
GROUND_BAND = (64.5, HEIGHT)      # vss1 and vss2 on TopMetal1, clear of the in2 via stack

# stage 1 local supply, reference 1, the supply columns and stage 2 (x of their left edges)
REFERENCE1_X = 104.0
LOCAL1_X = 128.5
GROUND1_COLUMN = (192.0, 196.0)
VDD_COLUMN = (198.5, 202.5)
IN2_X = 207.0
REFERENCE2 = (206.5, 40.0)
START2 = 239.0
WIDTH = 349.0

# bottom pads that meet the bias block, which is centred under the stage pair
BIAS_OFFSET = (WIDTH - 312.0) / 2
FILTER1 = (BIAS_OFFSET + 20.0, BIAS_OFFSET + 48.0)
FILTER2 = (BIAS_OFFSET + 264.0, BIAS_OFFSET + 292.0)
VSS_PAD = (30.0, 38.0)


def side(size):
    return float(size["w"].rstrip("u"))


def cap(layout, cell, name, x, y):
    """Place a MIM cap by its lower left corner and return the MIM box."""
    size = SIZES[name]
    device(layout, cell, "cmim", size, x, y)
    return x, y, x + side(size), y + float(size["l"].rstrip("u"))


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


def substrate_drop(layout, cell, x):
    """Take the substrate tie under a row down to the vss line on Metal2."""
    via(layout, cell, "Metal1", "Metal2", x, ROW - 4.5, x + 1.2, ROW - 3.9)
    rect(layout, cell, "Metal2", x, VSS_LINE[0], x + 1.2, ROW - 3.9)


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


def reference(layout, cell, block, suffix, x, y, pins, kelvin):
    """Place Qref with Clead and Cref beside it, tie its emitter and Cref to the local ground at x = kelvin."""
    device(layout, cell, "npn13G2", SIZES["Qref"], x, y)
    device(layout, cell, "ptap1", {"w": "1u", "l": "7u"}, x - 5, y - 3)
    lead = cap(layout, cell, "Clead", x + 6.1, y - 2.5)
    hold = cap(layout, cell, "Cref", x + 6.1, y - 18.5)

    # tie the substrate down to the vss line
    via(layout, cell, "Metal1", "Metal2", x - 5, y - 2.9, x - 4, y + 3.9)
    rect(layout, cell, "Metal2", x - 5, VSS_LINE[0], x - 4, y + 4.0)

    # return the emitter to its stage's local ground
    # The strap carries the leg current alone, so the mirror sees the stage's own
    # ground rather than the drop along the shared substrate line.
    via(layout, cell, "Metal2", "Metal3", x - 0.9, y - 0.7, x + 0.9, y + 0.7)
    rect(layout, cell, "Metal3", min(kelvin[0], x), y - 0.7, max(kelvin[1], x + 0.9), y + 0.7)
    via(layout, cell, "Metal3", "Metal5", kelvin[0], y - 0.7, kelvin[1], y + 0.7)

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

    # tie the Cref bottom plate to the local ground beside the emitter strap
    rect(layout, cell, "Metal5", min(kelvin[0], hold[0]), y - 16.0, max(kelvin[1], hold[0]), y - 13.0)
    rect(layout, cell, "Metal5", kelvin[0], y - 16.0, kelvin[1], y + 0.7)

    # drop b and leg to their pads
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


def load_head(layout, cell, head, outward, top):
    """Strap one contact head of an upright load resistor on Metal2 and Metal3 along its whole length."""
    x1, x2 = head
    y1, y2 = top - 9.96, top
    via(layout, cell, "Metal1", "Metal2", x1, y1, x2, y2)
    strap = (x1 - 2.0, x2) if outward < 0 else (x1, x2 + 2.0)
    via(layout, cell, "Metal2", "Metal3", strap[0], y1, strap[1], y2)
    return strap


def strap_box(block, name, metal, x1, y1, x2, y2, direction="x"):
    """Record a drawn bar of the RF path, along which its current runs, for a lumped strap in the level above."""
    block.straps[name] = (metal, db.DBox(x1, y1, x2, y2), direction)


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
    plate_edge = cin[0] - 0.6
    rect(layout, cell, "TopMetal2", 0.0, middle - 4.0, plate_edge, middle + 4.0)
    via(layout, cell, "Metal5", "TopMetal2", 0.5, middle - 4.0, 4.7, middle + 4.0)
    rect(layout, cell, "Metal5", 4.7, middle - 4.0, cin[0], middle + 4.0)
    block.pin("in1", "TopMetal2", 0.0, middle - 4.0, 2.0, middle + 4.0)
    strap_box(block, "rfin_line", "TopMetal2", 0.0, middle - 4.0, plate_edge, middle + 4.0)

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

    # lead emit1 from the middle of the strip to the top edge
    middle1 = (start1 + end1) / 2
    rect(layout, cell, "TopMetal2", middle1 - LEAD / 2, ROW, middle1 + LEAD / 2, HEIGHT)
    block.pin("emit1", "TopMetal2", middle1 - LEAD / 2, HEIGHT - 2.0, middle1 + LEAD / 2, HEIGHT)
    strap_box(block, "emit1_lead", "TopMetal2", middle1 - LEAD / 2, ROW, middle1 + LEAD / 2, HEIGHT, "y")
    strap_box(block, "emit1_strip", "TopMetal2", start1, ROW - 1.5, end1, ROW + 1.5)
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

    # stand Rd1 upright at the end of the plate
    # Rd1 carries about a third of the stage current, so both heads are strapped
    # over their whole length, as a contact bar alone would overload its Metal1.
    device(layout, cell, "rppd", SIZES["Rd1"], 95.0, ROW - 4.4, rotation=1)
    head_top = ROW - 4.4 + 10.0 - 0.02
    collector_strap = load_head(layout, cell, (load_end - 0.43, load_end - 0.13), -1, head_top)
    via(layout, cell, "Metal3", "Metal4", collector_strap[0], ROW + 1.5, collector_strap[1], head_top)
    supply_strap = load_head(layout, cell, (95.13, 95.43), +1, head_top)

    # tie the stage 1 substrate row to the vss line, under Cf1
    substrate_drop(layout, cell, end1 - 1.3)

    # place the stage 1 reference leg beside its load, tied to the left edge of the local ground
    y1 = ROW - 8.0
    tab1 = (LOCAL1_X - 4.0, LOCAL1_X - 0.6)
    rect(layout, cell, "Metal5", tab1[0], y1 - 16.0, LOCAL1_X, y1 + 0.7)
    reference(layout, cell, block, "1", REFERENCE1_X, y1,
              {"leg": (REFERENCE1_X + 2.5, REFERENCE1_X + 3.5), "b": (REFERENCE1_X - 1.5, REFERENCE1_X - 0.5)}, tab1)

    # place the stage 1 local decoupling past the reference leg
    local1 = [cap(layout, cell, "Clocal1", LOCAL1_X, FLOOR + 1.7)]
    local1.append(cap(layout, cell, "Clocal1", local1[0][2] + 0.6, FLOOR + 1.7))
    rect(layout, cell, "TopMetal1", local1[0][2] - 1.0, local1[0][1] - 1.0, local1[1][0] + 1.0, local1[0][3] + 1.0)

    # tie Rd1 over the reference leg to the cap top plates, and land vdd1 beside out1
    via(layout, cell, "Metal3", "Metal4", supply_strap[0], SUPPLY_BAND[0], supply_strap[1], head_top)
    stack = (LOCAL1_X - 4.0, LOCAL1_X - 1.0)
    rect(layout, cell, "Metal4", supply_strap[0], SUPPLY_BAND[0], stack[1], SUPPLY_BAND[1])
    rect(layout, cell, "Metal4", stack[0], 57.2, stack[1], SUPPLY_BAND[1])
    via(layout, cell, "Metal4", "TopMetal1", stack[0], 57.2, stack[1], 62.8)
    rect(layout, cell, "TopMetal1", stack[0], 57.2, LOCAL1_X + 1.5, 62.8)
    block.pin("vdd1", "Metal4", supply_strap[0], HEIGHT - 2.0, supply_strap[0] + 5.0, HEIGHT)

    # bring vss1 to the top edge on the bottom plate, at the caps' top-left corner
    rect(layout, cell, "Metal5", LOCAL1_X + 0.5, local1[0][3], LOCAL1_X + 6.5, HEIGHT)
    block.pin("vss1", "Metal5", LOCAL1_X + 0.5, HEIGHT - 2.0, LOCAL1_X + 6.5, HEIGHT)

    # take vdd1 and vss1 off the caps' right edge to the core's supply and ground columns
    # The supply line stays short, so that its inductance with the local caps resonates above the band.
    right = local1[1][2]
    # The ground takes the whole height above the supply tap, for the TopVia1 cuts that the stage current needs.
    right = local1[1][2]
    feed = (right + 1.8, right + 4.8)
    rect(layout, cell, "TopMetal1", right - 1.0, 45.0, feed[1], 55.0)
    via(layout, cell, "Metal4", "TopMetal1", feed[0], 45.0, feed[1], 55.0)
    rect(layout, cell, "Metal4", feed[0], 45.0, feed[1], SUPPLY_BAND[1])
    rect(layout, cell, "Metal5", right, 57.0, feed[1], HEIGHT - 0.4)
    via(layout, cell, "Metal5", "TopMetal1", feed[0], 57.0, feed[1], HEIGHT - 0.4)
    vdd1_line = (feed[0], SUPPLY_BAND[0], VDD_COLUMN[0] - 2.0, SUPPLY_BAND[1])
    rect(layout, cell, "Metal4", *vdd1_line)
    strap_box(block, "vdd1", "Metal4", *vdd1_line)
    vss1_line = (feed[0], 57.0, GROUND1_COLUMN[0] - 2.0, HEIGHT)
    rect(layout, cell, "TopMetal1", *vss1_line)
    strap_box(block, "vss1", "TopMetal1", *vss1_line)

    # drop the supply column to the bottom edge for the core's bias feed
    rect(layout, cell, "TopMetal2", VDD_COLUMN[0], 0.0, VDD_COLUMN[1], HEIGHT)
    via(layout, cell, "TopMetal1", "TopMetal2", VDD_COLUMN[0], 0.0, VDD_COLUMN[1], 4.0)
    block.pin("vdd", "TopMetal1", VDD_COLUMN[0], 0.0, VDD_COLUMN[1], PAD)
    block.pin("vdd", "TopMetal2", VDD_COLUMN[0], HEIGHT - 2.0, VDD_COLUMN[1], HEIGHT)

    # drop a ground column at each stage to the vss line, the first also to the core's bias return
    ground2_column = (START2 - 10.0, START2 - 6.0)
    for column in (GROUND1_COLUMN, ground2_column):
        rect(layout, cell, "TopMetal2", column[0], 0.0, column[1], HEIGHT)
        via(layout, cell, "Metal2", "TopMetal2", column[0], VSS_LINE[0], column[1], FLOOR)
        block.pin("vss_column", "TopMetal2", column[0], HEIGHT - 2.0, column[1], HEIGHT)
    rect(layout, cell, "Metal5", GROUND1_COLUMN[0], 0.0, GROUND1_COLUMN[1], FLOOR)
    block.pin("vss_return", "Metal5", GROUND1_COLUMN[0], 0.0, GROUND1_COLUMN[1], PAD)

    # place Cc and feed in2 onto its bottom plate
    cc = cap(layout, cell, "Cc", IN2_X + 5.75, ROW - 10.5)
    via(layout, cell, "Metal5", "TopMetal2", IN2_X, ROW - 1.7, IN2_X + 4.0, ROW + 1.3)
    rect(layout, cell, "Metal5", IN2_X + 4.0, ROW - 1.7, cc[0], ROW + 1.3)
    rect(layout, cell, "TopMetal2", IN2_X, ROW - 1.7, IN2_X + 4.0, HEIGHT)
    block.pin("in2", "TopMetal2", IN2_X, HEIGHT - 2.0, IN2_X + 4.0, HEIGHT)

    # place stage 2, its emitter strip fed from the left end
    start2, end2 = pair(layout, cell, START2 - 3.35 + 0.925)

    # drop the Cc top plate to the base strip
    rect(layout, cell, "TopMetal1", cc[2] - 1.5, ROW - 5.4, cc[2] + 3.7, ROW - 2.7)
    via(layout, cell, "Metal2", "TopMetal1", cc[2] + 1.2, ROW - 5.4, cc[2] + 3.7, ROW - 2.7)
    rect(layout, cell, "Metal2", cc[2] + 3.3, ROW - 2.7, start2, ROW - 1.6)

    # stand Rd2 upright over Cc, the collector end on Metal3 and the vdd2 end on Metal4
    device(layout, cell, "rppd", SIZES["Rd2"], cc[2] + 0.3, ROW + 1.7, rotation=1)
    near_end = cc[2] + 0.3
    via(layout, cell, "Metal1", "Metal3", near_end + 0.1, ROW + 1.72, near_end + 0.45, ROW + 5.17)
    far_end = near_end - float(SIZES["Rd2"]["l"].rstrip("u"))
    via(layout, cell, "Metal1", "Metal4", far_end - 0.46, ROW + 1.72, far_end - 0.11, ROW + 5.17)
    rect(layout, cell, "Metal3", near_end + 0.1, ROW + 1.5, start2, ROW + 5.5)

    # place the stage 2 local decoupling under the array
    local2 = [cap(layout, cell, "Clocal2", start2 - 8.0, FLOOR + 1.7)]
    local2.append(cap(layout, cell, "Clocal2", local2[0][2] + 0.6, FLOOR + 1.7))
    rect(layout, cell, "TopMetal1", local2[0][2] - 1.0, local2[0][1] - 1.0, local2[1][0] + 1.0, local2[0][3] + 0.2)

    # tie vdd2 from Rd2 to the cap top plates beside the array
    stack = (start2 - 9.0, start2 - 6.0)
    rect(layout, cell, "Metal4", far_end - 0.46, SUPPLY_BAND[0], stack[1], SUPPLY_BAND[1])
    rect(layout, cell, "Metal4", stack[0], local2[0][3] + 1.0, stack[1], SUPPLY_BAND[1])
    via(layout, cell, "Metal4", "TopMetal1", stack[0], local2[0][3] + 1.0, stack[1], ROW + 1.0)
    rect(layout, cell, "TopMetal1", stack[0], local2[0][3] - 2.0, stack[1], ROW + 1.0)
    block.pin("vdd2", "Metal4", far_end - 0.46, HEIGHT - 2.0, stack[0] - 1.0, HEIGHT)

    # bring vss2 up beside the emitter lead, its pin on TopMetal1 where the stage current leaves
    riser = (start2 - 4.5, start2 - 0.5)
    rect(layout, cell, "Metal5", riser[0], local2[0][3], riser[1], HEIGHT)
    via(layout, cell, "Metal5", "TopMetal1", riser[0], GROUND_BAND[0], riser[1], HEIGHT)
    block.pin("vss2", "TopMetal1", riser[0], HEIGHT - 2.0, riser[1], HEIGHT)

    # lead emit2 from the left end of the strip to the top edge
    rect(layout, cell, "TopMetal2", start2, ROW, start2 + LEAD, HEIGHT)
    block.pin("emit2", "TopMetal2", start2, HEIGHT - 2.0, start2 + LEAD, HEIGHT)
    strap_box(block, "emit2_lead", "TopMetal2", start2, ROW, start2 + LEAD, HEIGHT, "y")
    strap_box(block, "emit2_strip", "TopMetal2", start2, ROW - 1.5, end2, ROW + 1.5)
    collector_pin(layout, cell, block, "out2", start2 + LEAD + 2.5)

    # give stage 2 its own supply column over its vdd2 line, joined to the first at the bottom edge
    # The line from Rd2 to the caps is all that lies between vdd2 and vdd, so its resonance with
    # the caps stays above the band even with twice its length.
    column2 = (START2 - 14.5, START2 - 12.0)
    rect(layout, cell, "TopMetal2", column2[0], 0.0, column2[1], HEIGHT)
    via(layout, cell, "TopMetal1", "TopMetal2", column2[0], 0.0, column2[1], 4.0)
    rect(layout, cell, "TopMetal1", VDD_COLUMN[0], 0.0, column2[1], 4.0)
    block.pin("vdd", "TopMetal2", column2[0], HEIGHT - 2.0, column2[1], HEIGHT)
    vdd2_line = (far_end - 0.46, SUPPLY_BAND[0], stack[1], SUPPLY_BAND[1])
    strap_box(block, "vdd2", "Metal4", *vdd2_line)

    # run vss2 to the ground column beside it
    vss2_line = (riser[0], GROUND_BAND[0], riser[1], GROUND_BAND[1])
    rect(layout, cell, "TopMetal1", *vss2_line)
    strap_box(block, "vss2", "TopMetal1", *vss2_line)

    # place the stage 2 reference leg under Cc, tied to the left edge of the local ground
    x2, y2 = REFERENCE2
    tab2 = (local2[0][0] - 4.0, local2[0][0] - 0.6)
    rect(layout, cell, "Metal5", tab2[0], y2 - 16.0, local2[0][0], y2 + 0.7)
    reference(layout, cell, block, "2", x2, y2,
              {"leg": (x2 + 2.5, x2 + 3.5), "b": (x2 - 1.5, x2 - 0.5)}, tab2)

    # tie the stage 2 substrate row to the vss line, under its local caps
    substrate_drop(layout, cell, end2 - 1.3)

    # put Rbase2b past the end of the array, fed from filter2 below
    rbase = end2 + 0.6
    base_resistor(layout, cell, rbase, ROW - 13.2)
    rect(layout, cell, "Metal2", end2, ROW - 2.4, rbase + 1.0, ROW - 1.6)
    rect(layout, cell, "Metal2", rbase, ROW - 5.99, rbase + 1.0, ROW - 1.6)
    filter_pin(layout, cell, block, "filter2", FILTER2, FILTER2[0] + 12.0)
    rect(layout, cell, "Metal3", rbase, PAD + 1.0, FILTER2[0] + 16.0, PAD + 2.0)
    rect(layout, cell, "Metal3", rbase, PAD + 1.0, rbase + 1.0, ROW - 13.33)

    # place Cout past the array and lift the collector plate into its top plate
    cout = cap(layout, cell, "Cout", end2 + 2.0, ROW - 5.6 - side(SIZES["Cout"]))
    lift = (end2 + 1.7, end2 + 6.5)
    rect(layout, cell, "Metal3", end2, ROW + 1.5, lift[1], ROW + 5.5)
    via(layout, cell, "Metal4", "TopMetal1", lift[0], ROW + 1.5, lift[1], ROW + 5.5)
    rect(layout, cell, "Metal4", end2, ROW + 1.5, lift[0], ROW + 5.5)
    rect(layout, cell, "TopMetal1", lift[0], cout[3] - 1.0, lift[1], ROW + 5.5)

    # take rfout from the Cout bottom plate to the right edge
    width = WIDTH
    assert cout[2] + 5.8 < width, "Cout runs past the right edge"
    middle = (cout[1] + cout[3]) / 2
    rect(layout, cell, "Metal5", cout[2], middle - 5.0, cout[2] + 5.8, middle + 5.0)
    via(layout, cell, "Metal5", "TopMetal2", cout[2] + 1.8, middle - 5.0, cout[2] + 5.8, middle + 5.0)
    rect(layout, cell, "TopMetal2", cout[2] + 0.6, middle - 5.0, width, middle + 5.0)
    block.pin("rfout", "TopMetal2", width - 2.0, middle - 5.0, width, middle + 5.0)
    strap_box(block, "rfout_line", "TopMetal2", cout[2] + 0.6, middle - 5.0, width, middle + 5.0)

    # gather vss along the channel under the caps
    rect(layout, cell, "Metal2", VSS_PAD[0], VSS_LINE[0], end2, VSS_LINE[1])
    rect(layout, cell, "Metal5", VSS_PAD[0], 0.0, VSS_PAD[1], FLOOR - 2.0)
    via(layout, cell, "Metal2", "Metal5", VSS_PAD[0], PAD + 0.2, VSS_PAD[1], FLOOR - 2.0)
    block.pin("vss", "Metal5", VSS_PAD[0], 0.0, VSS_PAD[1], PAD)

    block.width = width
    return block


if __name__ == "__main__":
    block = write_alone(draw, sys.argv[1])
    print(f"stages: {block.cell.dbbox().width():.2f} x {block.cell.dbbox().height():.2f} um")
    for name, (metal, box, _) in block.straps.items():
        print(f"  {name}: {box.width():.2f} x {box.height():.2f} um on {metal}")
