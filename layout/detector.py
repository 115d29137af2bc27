"""Detector pair layout"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Block, device, rect, via, write_alone  # noqa: E402

# device sizes
SIZES = {
    "unit_cap": {"w": "1.9u", "l": "1.9u"},
    "hold_cap": {"w": "36.5u", "l": "36.5u"},
    "follower": {"Nx": 1},
    "base_resistor": {"w": "0.5u", "l": "19u", "b": 0},
    "emitter_resistor": {"w": "1u", "l": "33u", "b": 0},
    "footswitch": {"w": "2u", "l": "0.13u", "ng": 1},
    "inverter_n": {"w": "0.5u", "l": "0.13u", "ng": 1},
    "inverter_p": {"w": "1u", "l": "0.13u", "ng": 1},
    "bias_p": {"w": "4u", "l": "0.13u", "ng": 2},
    "bias_n": {"w": "0.5u", "l": "0.13u", "ng": 1},
}

# floorplan
CENTRE = 66.2
WIDTH = 2 * CENTRE
SHIFT = CENTRE - 62.0
ARRAY_X = CENTRE - 17.92
ARRAY_Y = 35.07
PITCH_Y = 6.2
TAP_Y = ARRAY_Y + 7.15

# unit cap columns, offsets from the array's left edge
# A vss TopMetal1 strip stands between every input and output column, and the centre gap keeps the two
# home pairs more than the extractor's 8 um reach apart. A centre gap of twice the strip pitch would put
# both centroids on the centre line; 11.3 um leaves them 0.4 um either side of it.
COLUMNS = [0.0, 6.92, 11.32, 22.62, 27.02, 33.94]
INPUT_COLUMNS = (1, 2, 5)

# unit caps by row, bottom row first
# Each base node keeps to its own columns, so the output detector's plates only face vss or their own
# nodes. The tap fingers stop at the lowest tap plate of their column and pass over no base plate.
ARRAY = [
    ["cbot", "cbi", "cci", "ctop", "cbot", "cbi"],
    ["cbot", "cci", "cci", "cbot", "cbot", "cci"],
    ["cbot", "cci", "cci", "cbot", "cbot", "cci"],
]
TOP_NET = {"cci": "tap_in", "cbi": "base_in", "ctop": "tap_out", "cbot": "base_out"}
BOTTOM_NET = {"cci": "base_in", "cbi": "vss", "ctop": "base_out", "cbot": "vss"}

# base spines on Metal4 beside each column, and the vss strips the bottom plates tie up to
SPINES = [(-1.28, -0.88), (9.87, 10.27), (9.87, 10.27), (25.57, 25.97), (25.57, 25.97), (36.72, 37.12)]
STRIPS = [4.385, 4.385, None, 17.92, 31.405, 31.405]

# buses above and below the array, offsets from the bottom row
TOP_BUS = (17.9, 18.3)
BOTTOM_BUS = (-4.0, -3.6)
TOP_SHIELD = (18.43, 20.43)
BOTTOM_SHIELD = (-6.13, -4.13)

# length of the input base's ballast stretch
BALLAST = 18.0

# tap feeds, offsets from the centre line
TAP_RISER = (26.07, 28.07)
SHIELD_REACH = (14.5, 25.9)


def lift(layout, cell, x, y):
    """Single cuts from Metal4 up to TopMetal1 centred on (x, y), with the lower pads kept small."""
    for name, half in (("TopVia1", 0.21), ("Metal5", 0.31), ("Via4", 0.095), ("Metal4", 0.2)):
        rect(layout, cell, name, x - half, y - half, x + half, y + half)


def draw_array(layout, cell):
    def jog(column, y1, y2, x_from):
        left, right = (ARRAY_X + edge for edge in SPINES[column])
        rect(layout, cell, "Metal4", min(x_from, left), y1, max(x_from, right), y2)

    for row, kinds in enumerate(ARRAY):
        for column, kind in enumerate(kinds):
            x = ARRAY_X + COLUMNS[column]
            y = ARRAY_Y + row * PITCH_Y
            up = column in INPUT_COLUMNS
            right = SPINES[column][0] > COLUMNS[column]
            device(layout, cell, "cmim", SIZES["unit_cap"], x, y)

            # lift tap plates to TopMetal2, take base plates down beside the cap
            if TOP_NET[kind].startswith("tap"):
                via(layout, cell, "TopMetal1", "TopMetal2", x - 0.05, y - 0.05, x + 1.95, y + 1.95)
            else:
                rect(layout, cell, "TopMetal1", x, y, x + 1.9, y + 1.9)
                if up:
                    rect(layout, cell, "TopMetal1", x + 0.13, y + 1.9, x + 1.77, y + 4.39)
                    lift(layout, cell, x + 0.95, y + 3.76)
                    jog(column, y + 3.56, y + 3.96, x + 0.95)
                else:
                    rect(layout, cell, "TopMetal1", x + 0.13, y - 2.49, x + 1.77, y)
                    lift(layout, cell, x + 0.95, y - 1.86)
                    jog(column, y - 2.06, y - 1.66, x + 0.95)

            if BOTTOM_NET[kind] == "vss":

                # spread base_in under its own vss plates as ballast
                if up:
                    rect(layout, cell, "Metal4", x - 0.45, y - 0.45, x + 2.35, y + 2.35)
                    rect(layout, cell, "Metal4", x + 0.75, y + 2.35, x + 1.15, y + 3.96)

                # tie the vss bottom plate up to the nearest strip
                strip = ARRAY_X + STRIPS[column]
                via(layout, cell, "Metal5", "TopMetal1", strip - 0.65, y + 0.3, strip + 0.65, y + 1.6)
                edge = x + 2.5 if strip > x else x - 0.6
                rect(layout, cell, "Metal5", edge, y + 0.3, strip, y + 1.6)
                continue

            # tie base bottom plates at the corner nearest the spine
            cx = (x + 1.95, x + 2.5) if right else (x - 0.6, x - 0.05)
            cy = (y + 1.95, y + 2.5) if up else (y - 0.6, y - 0.05)
            via(layout, cell, "Metal4", "Metal5", cx[0], cy[0], cx[1], cy[1])
            jog(column, cy[0], cy[1], cx[1] if right else cx[0])


def draw_spines(layout, cell):
    y0 = ARRAY_Y

    # run the spines between their lowest and highest taps
    spines = {
        0: (y0 + BOTTOM_BUS[0], y0 + 2 * PITCH_Y - 1.66),
        1: (y0 - 1.2, y0 + TOP_BUS[1]),
        3: (y0 + BOTTOM_BUS[0], y0 + 2 * PITCH_Y - 1.66),
        5: (y0 + 3.56, y0 + TOP_BUS[1]),
    }
    for column, (low, high) in spines.items():
        left, right = (ARRAY_X + edge for edge in SPINES[column])
        rect(layout, cell, "Metal4", left, low, right, high)

    # join the far columns over the top and under the bottom
    rect(layout, cell, "Metal4", ARRAY_X + SPINES[1][0], y0 + TOP_BUS[0], ARRAY_X + SPINES[5][1], y0 + TOP_BUS[1])
    rect(layout, cell, "Metal4", ARRAY_X + SPINES[0][0], y0 + BOTTOM_BUS[0], ARRAY_X + SPINES[3][1], y0 + BOTTOM_BUS[1])

    # load base_in with a covered stretch of its top bus
    # The output base carries eight lifted top plates against two on the input base, so this stretch
    # under vss Metal5 makes up the difference; its length trims the two base loads to match.
    rect(layout, cell, "Metal4", CENTRE + 14.8 - BALLAST, y0 + TOP_BUS[0], CENTRE + 14.8, y0 + 19.3)
    rect(layout, cell, "Metal5", CENTRE + 14.5 - BALLAST, y0 + 17.6, CENTRE + 14.9, y0 + 19.9)
    via(layout, cell, "Metal5", "TopMetal1", CENTRE + 14.5 - BALLAST, y0 + 18.6, CENTRE + 14.5, y0 + 19.9)

    # drop both home spines to Metal2 for the followers
    via(layout, cell, "Metal2", "Metal4", CENTRE - 8.05, y0 - 1.2, CENTRE - 7.2, y0 - 0.6)
    via(layout, cell, "Metal2", "Metal4", CENTRE + 7.2, y0 - 1.2, CENTRE + 8.05, y0 - 0.6)


def draw_shields(layout, cell):
    y0 = ARRAY_Y

    # lay the vss frame on TopMetal1
    rect(layout, cell, "TopMetal1", CENTRE - SHIELD_REACH[1], y0 + TOP_SHIELD[0], CENTRE + SHIELD_REACH[0], y0 + TOP_SHIELD[1])
    rect(layout, cell, "TopMetal1", CENTRE - SHIELD_REACH[0], y0 + BOTTOM_SHIELD[0], CENTRE + SHIELD_REACH[1], y0 + BOTTOM_SHIELD[1])
    for strip in sorted({s for s in STRIPS if s is not None}):
        x = ARRAY_X + strip
        rect(layout, cell, "TopMetal1", x - 0.82, y0 + BOTTOM_SHIELD[0], x + 0.82, y0 + TOP_SHIELD[1])


def draw_taps(layout, cell):
    y0 = ARRAY_Y

    # comb tap_in down from the top, stopping at the lowest tap plate of each column
    right_end = CENTRE
    for column in INPUT_COLUMNS:
        rows = [row for row in range(len(ARRAY)) if ARRAY[row][column] == "cci"]
        x = ARRAY_X + COLUMNS[column]
        rect(layout, cell, "TopMetal2", x - 0.05, y0 + min(rows) * PITCH_Y - 0.05, x + 1.95, y0 + TOP_SHIELD[0])
        right_end = max(right_end, x + 1.95)
    rect(layout, cell, "TopMetal2", CENTRE - TAP_RISER[1], y0 + TOP_SHIELD[0], right_end, y0 + TOP_SHIELD[1])

    # feed tap_out up from the bottom to the single tap plate
    for row, kinds in enumerate(ARRAY):
        if "ctop" in kinds:
            x = ARRAY_X + COLUMNS[kinds.index("ctop")]
            rect(layout, cell, "TopMetal2", x - 0.05, y0 + BOTTOM_SHIELD[0], x + 1.95, y0 + row * PITCH_Y + 1.95)
            rect(layout, cell, "TopMetal2", x - 0.05, y0 + BOTTOM_SHIELD[0], CENTRE + TAP_RISER[1], y0 + BOTTOM_SHIELD[1])

    # bring both feeds in from the sides, point symmetric about the array centre
    rect(layout, cell, "TopMetal2", 0.0, TAP_Y - 1.0, CENTRE - TAP_RISER[0], TAP_Y + 1.0)
    rect(layout, cell, "TopMetal2", CENTRE - TAP_RISER[1], TAP_Y - 1.0, CENTRE - TAP_RISER[0], y0 + TOP_SHIELD[1])
    rect(layout, cell, "TopMetal2", CENTRE + TAP_RISER[0], TAP_Y - 1.0, WIDTH, TAP_Y + 1.0)
    rect(layout, cell, "TopMetal2", CENTRE + TAP_RISER[0], y0 + BOTTOM_SHIELD[0], CENTRE + TAP_RISER[1], TAP_Y + 1.0)


def draw_half(layout, cell, side):
    """Draw the input detector, or its mirror image in the output half when side is -1."""
    def mirror_x(x):
        return x if side > 0 else 2 * CENTRE - x

    def box(name, x1, y1, x2, y2):
        rect(layout, cell, name, mirror_x(x1), y1, mirror_x(x2), y2)

    def stack(bottom, top, x1, y1, x2, y2):
        via(layout, cell, bottom, top, min(mirror_x(x1), mirror_x(x2)), y1, max(mirror_x(x1), mirror_x(x2)), y2)

    def place(name, params, x, y):
        device(layout, cell, name, params, mirror_x(x), y, rotation=0 if side > 0 else 2, mirror=side < 0)

    c = CENTRE
    y0 = ARRAY_Y

    # place the hold cap on the vss bus
    place("cmim", SIZES["hold_cap"], 1.6, 3.6)
    box("TopMetal1", 36.0, 37.9, 41.3, 39.9)
    stack("Metal3", "TopMetal1", 39.3, 37.9, 41.3, 39.9)

    # place the emitter resistor and join its top to the hold cap
    place("rppd", SIZES["emitter_resistor"], 42.5, 5.0)
    stack("Metal1", "Metal3", 42.52, 38.13, 43.48, 38.43)
    box("Metal3", 39.3, 38.0, 45.0, 38.5)

    # run the detector output down to its pin
    box("Metal3", 44.0, 0.0, 45.0, 38.5)

    # place the footswitch with its substrate tie
    place("nmos", SIZES["footswitch"], 40.0, 5.0)
    place("ptap1", {}, 39.4, 3.3)
    box("Metal1", 39.8, 1.2, 40.23, 5.2)
    stack("Metal1", "Metal5", 39.3, 1.2, 40.3, 2.8)
    box("Metal1", 40.58, 4.57, 42.6, 4.87)
    box("Metal1", 40.58, 4.57, 40.74, 5.2)

    # contact the footswitch gate and lift it to the enable line
    box("GatPoly", 40.34, 7.18, 40.47, 7.6)
    box("GatPoly", 40.255, 7.3, 40.555, 7.6)
    box("Cont", 40.325, 7.37, 40.485, 7.53)
    stack("Metal1", "Metal4", 40.2, 7.25, 40.6, 7.65)

    # place the follower with its substrate tie
    place("npn13G2", SIZES["follower"], c - 9.0, 27.0)
    place("ptap1", {}, c - 9.39, 22.4)
    box("Metal1", c - 14.35, 22.55, c - 8.75, 22.95)
    stack("Metal1", "Metal2", c - 14.35, 22.45, c - 13.95, 23.05)

    # join the emitter to the detector output
    stack("Metal2", "Metal3", c - 9.9, 26.3, c - 8.1, 27.7)
    box("Metal3", 44.0, 26.6, c - 8.1, 27.4)

    # lift the collector to the vdd plane
    box("Metal1", c - 9.9, 28.01, c - 8.1, 28.6)
    stack("Metal1", "Metal5", c - 9.9, 28.1, c - 8.1, 28.6)

    # place the base resistor and join it and the array's spine to the base
    place("rppd", SIZES["base_resistor"], c - 13.6, 4.5)
    box("Metal1", c - 13.58, 25.74, c - 7.2, 25.98)
    box("Metal1", c - 13.58, 23.63, c - 13.12, 25.98)
    stack("Metal1", "Metal2", c - 7.6, 25.6, c - 7.2, 26.2)
    box("Metal2", c - 7.6, 25.6, c - 7.2, y0 - 0.6)
    stack("Metal1", "Metal2", c - 13.58, 4.07, c - 13.12, 4.37)

    # shield the base drop where the other base bus crosses it
    # Metal3 vss between the Metal2 drop and the Metal4 bus keeps the crossing off the base-to-base term.
    box("Metal3", c - 9.5, y0 - 5.0, c - 6.2, y0 - 2.6)
    box("Metal3", c - 12.71, y0 - 5.0, c - 9.5, y0 - 4.6)

    # drop the vss frame onto the bus
    stack("Metal2", "TopMetal1", c - 14.35, y0 - 5.9, c - 12.71, y0 - 4.26)
    box("Metal2", c - 14.35, 0.5, c - 13.95, y0 - 5.9)
    stack("Metal2", "Metal5", c - 14.5, 0.5, c - 13.8, 2.8)

    # lay the vss bus
    box("Metal5", 0.0, 0.0, c - 5.0, 3.0)


def draw_centre(layout, cell):
    def box(name, x1, y1, x2, y2):
        rect(layout, cell, name, x1 + SHIFT, y1, x2 + SHIFT, y2)

    def stack(bottom, top, x1, y1, x2, y2):
        via(layout, cell, bottom, top, x1 + SHIFT, y1, x2 + SHIFT, y2)

    def place(name, params, x, y):
        device(layout, cell, name, params, x + SHIFT, y)

    # place the enable inverter and the dbias switch
    place("nmos", SIZES["inverter_n"], 58.0, 10.0)
    place("pmos", SIZES["inverter_p"], 58.0, 13.0)
    place("nmos", SIZES["bias_n"], 64.75, 10.0)
    place("pmos", SIZES["bias_p"], 64.75, 13.0)
    box("NWell", 54.6, 12.4, 66.6, 16.8)
    place("ntap1", {"w": "1u", "l": "1u"}, 61.0, 15.3)
    place("ptap1", {}, 61.0, 8.0)

    # contact the inverter gates and lift them to the enable line
    box("GatPoly", 58.34, 10.68, 58.47, 12.82)
    box("GatPoly", 57.4, 11.45, 58.47, 11.75)
    box("Cont", 57.47, 11.52, 57.63, 11.68)
    stack("Metal1", "Metal4", 57.35, 11.4, 57.75, 11.8)
    box("Metal4", 57.35, 7.25, 57.75, 11.8)

    # protect the enable gates with an antenna diode in the inverter's well
    # det_en reaches the gates over long Metal4, which the kit's antenna rule only
    # accepts with a diode on the net. The p+ diode is used, because ngspice crawls
    # through a supply ramp with the n+ one's model on the net.
    place("dpantenna", {}, 55.2, 13.5)
    box("Metal1", 55.29, 13.59, 55.89, 14.19)
    box("Metal1", 55.4, 11.4, 55.7, 13.7)
    box("Metal1", 55.4, 11.4, 57.75, 11.8)

    # join the inverter output to the switch gates
    box("Metal1", 58.58, 10.0, 58.74, 14.0)
    box("Metal1", 58.58, 11.4, 64.65, 11.8)
    box("GatPoly", 65.09, 10.68, 65.22, 12.82)
    box("GatPoly", 65.09, 12.5, 65.73, 12.82)
    box("GatPoly", 64.3, 11.45, 65.22, 11.75)
    box("Cont", 64.37, 11.52, 64.53, 11.68)

    # join the switch drains to dbias
    box("Metal1", 65.33, 4.0, 65.49, 15.0)
    stack("Metal1", "Metal2", 65.2, 4.0, 65.62, 4.4)

    # tie the sources to the rails
    box("Metal1", 56.0, 8.0, 65.0, 8.4)
    box("Metal1", 58.07, 8.0, 58.23, 10.2)
    box("Metal1", 64.82, 8.0, 64.98, 10.2)
    stack("Metal1", "Metal5", 56.0, 8.0, 57.0, 8.8)
    box("Metal5", 56.0, 0.0, 57.0, 8.8)
    box("Metal1", 57.8, 15.6, 66.2, 16.2)
    box("Metal1", 58.07, 13.8, 58.23, 15.8)
    box("Metal1", 64.82, 14.8, 64.98, 15.8)
    box("Metal1", 65.84, 14.8, 66.0, 15.8)
    stack("Metal1", "Metal5", 59.5, 15.6, 64.5, 16.2)

    # run vdd up to the collectors
    box("Metal5", 59.0, 0.0, 65.0, 3.0)
    box("Metal5", 60.0, 0.0, 64.0, 28.7)
    box("Metal5", 52.1, 28.1, 71.9, 28.7)

    # run the enable and dbias lines across
    rect(layout, cell, "Metal4", 40.2, 7.25, WIDTH - 40.2, 7.65)
    box("Metal2", 48.42, 4.0, 75.58, 4.4)
    box("Metal3", 53.0, 0.0, 54.0, 7.65)
    stack("Metal3", "Metal4", 53.0, 7.25, 54.0, 7.65)
    box("Metal3", 70.0, 0.0, 71.0, 4.4)
    stack("Metal2", "Metal3", 70.0, 4.0, 71.0, 4.4)


def draw(layout):
    block = Block(layout, "detector")
    cell = block.cell
    draw_array(layout, cell)
    draw_spines(layout, cell)
    draw_shields(layout, cell)
    draw_taps(layout, cell)
    draw_half(layout, cell, +1)
    draw_half(layout, cell, -1)
    draw_centre(layout, cell)

    # mark the pins
    block.pin("tap_in", "TopMetal2", 0.0, TAP_Y - 1.0, 2.0, TAP_Y + 1.0)
    block.pin("tap_out", "TopMetal2", WIDTH - 2.0, TAP_Y - 1.0, WIDTH, TAP_Y + 1.0)
    block.pin("det_in", "Metal3", 44.0, 0.0, 45.0, 1.5)
    block.pin("det_out", "Metal3", WIDTH - 45.0, 0.0, WIDTH - 44.0, 1.5)
    block.pin("det_en", "Metal3", 53.0 + SHIFT, 0.0, 54.0 + SHIFT, 1.5)
    block.pin("dbias", "Metal3", 70.0 + SHIFT, 0.0, 71.0 + SHIFT, 1.5)
    block.pin("vdd", "Metal5", 59.0 + SHIFT, 0.0, 65.0 + SHIFT, 3.0)
    block.pin("vss", "Metal5", 1.0, 0.0, 37.0, 3.0)
    block.pin("vss", "Metal5", WIDTH - 37.0, 0.0, WIDTH - 1.0, 3.0)

    return block


if __name__ == "__main__":
    write_alone(draw, sys.argv[1])
    print(f"wrote {sys.argv[1]}")
