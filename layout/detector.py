"""Detector pair layout"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Block, device, new_layout, rect, via  # noqa: E402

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
CENTRE = 62.0
WIDTH = 2 * CENTRE
PITCH_X = 4.4
PITCH_Y = 6.2
ARRAY_X = CENTRE - 11.95
ARRAY_Y = 36.5
TAP_Y = ARRAY_Y + 7.4

# Unit caps by column and row, bottom row first: ci and TO take a tap on the top plate, BI and cb a base.
# The input divider (ci, BI) and the output divider (TO, cb) swap places across the centre line,
# and every tap_in unit sits above the in units of its column only, so no tap line crosses the other base.
ARRAY = [
    ["cb", "cb", "ci", "cb", "ci", "BI"],
    ["ci", "cb", "ci", "TO", "ci", "cb"],
    ["BI", "cb", "ci", "cb", "ci", "cb"],
]
TOP_NET = {"ci": "tap_in", "BI": "base_in", "TO": "tap_out", "cb": "base_out"}
BOTTOM_NET = {"ci": "base_in", "BI": "vss", "TO": "base_out", "cb": "vss"}

# channel tracks above each row, Metal3, offsets from the row
TRACKS = {"base_in": (2.75, 3.05), "vss": (3.4, 3.7), "base_out": (4.05, 4.35)}

# column joiners beside the array, Metal2
JOINERS = {
    "base_in": [(ARRAY_X - 1.6, ARRAY_X - 1.2)],
    "base_out": [(2 * CENTRE - ARRAY_X + 1.2, 2 * CENTRE - ARRAY_X + 1.6)],
    "vss": [(ARRAY_X - 2.4, ARRAY_X - 2.0), (2 * CENTRE - ARRAY_X + 2.0, 2 * CENTRE - ARRAY_X + 2.4)],
}


def draw_array(layout, cell):
    reach = {}

    # place the unit caps
    for row, kinds in enumerate(ARRAY):
        for column, kind in enumerate(kinds):
            x = ARRAY_X + column * PITCH_X
            y = ARRAY_Y + row * PITCH_Y
            device(layout, cell, "cmim", SIZES["unit_cap"], x, y)

            # lift tap plates to TopMetal2, drop base plates beside the cap
            if TOP_NET[kind].startswith("tap"):
                via(layout, cell, "TopMetal1", "TopMetal2", x - 0.05, y - 0.05, x + 1.95, y + 1.95)
            else:
                rect(layout, cell, "TopMetal1", x, y, x + 1.9, y + 1.9)
                rect(layout, cell, "TopMetal1", x + 0.13, y + 1.9, x + 1.77, y + 2.75)
                via(layout, cell, "Metal4", "TopMetal1", x + 0.13, y + 2.75, x + 1.77, y + 4.39)
                low, high = TRACKS[TOP_NET[kind]]
                via(layout, cell, "Metal3", "Metal4", x + 0.13, y + low, x + 1.77, y + high)
                reach.setdefault((row, TOP_NET[kind]), []).extend([x + 0.13, x + 1.77])

            # tie the bottom plate at its top right corner
            low, high = TRACKS[BOTTOM_NET[kind]]
            via(layout, cell, "Metal4", "Metal5", x + 1.95, y + 1.95, x + 2.5, y + 2.5)
            rect(layout, cell, "Metal4", x + 2.15, y + 1.95, x + 2.5, y + high)
            via(layout, cell, "Metal3", "Metal4", x + 2.15, y + low, x + 2.5, y + high)
            reach.setdefault((row, BOTTOM_NET[kind]), []).extend([x + 2.15, x + 2.5])

    # run the tracks out to the joiners
    for (row, net), xs in reach.items():
        low, high = TRACKS[net]
        y = ARRAY_Y + row * PITCH_Y
        ends = [x for pair in JOINERS[net] for x in pair]
        rect(layout, cell, "Metal3", min(xs + ends), y + low, max(xs + ends), y + high)
        for left, right in JOINERS[net]:
            via(layout, cell, "Metal2", "Metal3", left, y + low, right, y + high)

    # join the channels at the sides
    for net, joiners in JOINERS.items():
        rows = [row for (row, name) in reach if name == net]
        for left, right in joiners:
            low = ARRAY_Y + min(rows) * PITCH_Y + TRACKS[net][0]
            high = ARRAY_Y + max(rows) * PITCH_Y + TRACKS[net][1]
            rect(layout, cell, "Metal2", left, low, right, high)

    # comb the tap lines onto the tap plates
    top_bus = (ARRAY_Y + 2 * PITCH_Y + 4.6, ARRAY_Y + 2 * PITCH_Y + 6.6)
    bottom_bus = (ARRAY_Y - 4.2, ARRAY_Y - 2.2)
    for column in range(len(ARRAY[0])):
        x = ARRAY_X + column * PITCH_X
        rows = [row for row in range(len(ARRAY)) if TOP_NET[ARRAY[row][column]] == "tap_in"]
        if rows:
            rect(layout, cell, "TopMetal2", x - 0.05, ARRAY_Y + min(rows) * PITCH_Y - 0.05, x + 1.95, top_bus[1])
        rows = [row for row in range(len(ARRAY)) if TOP_NET[ARRAY[row][column]] == "tap_out"]
        if rows:
            rect(layout, cell, "TopMetal2", x - 0.05, bottom_bus[0], x + 1.95, ARRAY_Y + max(rows) * PITCH_Y + 1.95)

    return top_bus, bottom_bus


def draw_half(layout, cell, side):
    """One detector: side +1 draws the input half, -1 mirrors it into the output half."""
    def x_(x):
        return x if side > 0 else 2 * CENTRE - x

    def box(name, x1, y1, x2, y2):
        rect(layout, cell, name, x_(x1), y1, x_(x2), y2)

    def stack(bottom, top, x1, y1, x2, y2):
        via(layout, cell, bottom, top, min(x_(x1), x_(x2)), y1, max(x_(x1), x_(x2)), y2)

    def place(name, params, x, y):
        device(layout, cell, name, params, x_(x), y, rotation=0 if side > 0 else 2, mirror=side < 0)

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
    place("npn13G2", SIZES["follower"], 53.0, 27.0)
    place("ptap1", {}, 52.61, 22.4)
    box("Metal1", 47.65, 22.55, 53.25, 22.95)
    stack("Metal1", "Metal2", 47.65, 22.45, 48.05, 23.05)

    # join the emitter to the detector output
    stack("Metal2", "Metal3", 52.1, 26.3, 53.9, 27.7)
    box("Metal3", 44.0, 26.6, 53.9, 27.4)

    # lift the collector to the vdd plane
    box("Metal1", 52.1, 28.01, 53.9, 28.6)
    stack("Metal1", "Metal5", 52.1, 28.1, 53.9, 28.6)

    # place the base resistor and join it to the base
    place("rppd", SIZES["base_resistor"], 48.4, 4.5)
    box("Metal1", 48.42, 25.74, 52.1, 25.98)
    box("Metal1", 48.42, 23.63, 48.88, 26.3)
    stack("Metal1", "Metal2", 48.42, 25.6, 48.88, 26.3)
    box("Metal2", 48.45, 25.6, 48.85, ARRAY_Y + TRACKS["base_out"][1])
    stack("Metal1", "Metal2", 48.42, 4.07, 48.88, 4.37)

    # drop the array's vss joiner onto the bus
    box("Metal2", 47.65, 0.5, 48.05, ARRAY_Y + TRACKS["vss"][1])
    stack("Metal2", "Metal5", 47.5, 0.5, 48.2, 2.8)

    # lay the vss bus
    box("Metal5", 0.0, 0.0, 57.0, 3.0)


def draw_centre(layout, cell):
    def box(name, x1, y1, x2, y2):
        rect(layout, cell, name, x1, y1, x2, y2)

    # place the enable inverter and the dbias switch
    device(layout, cell, "nmos", SIZES["inverter_n"], 58.0, 10.0)
    device(layout, cell, "pmos", SIZES["inverter_p"], 58.0, 13.0)
    device(layout, cell, "nmos", SIZES["bias_n"], 64.75, 10.0)
    device(layout, cell, "pmos", SIZES["bias_p"], 64.75, 13.0)
    box("NWell", 57.4, 12.4, 66.6, 16.8)
    device(layout, cell, "ntap1", {"w": "1u", "l": "1u"}, 61.0, 15.3)
    device(layout, cell, "ptap1", {}, 61.0, 8.0)

    # contact the inverter gates and lift them to the enable line
    box("GatPoly", 58.34, 10.68, 58.47, 12.82)
    box("GatPoly", 57.4, 11.45, 58.47, 11.75)
    box("Cont", 57.47, 11.52, 57.63, 11.68)
    via(layout, cell, "Metal1", "Metal4", 57.35, 11.4, 57.75, 11.8)
    box("Metal4", 57.35, 7.25, 57.75, 11.8)

    # join the inverter output to the switch gates
    box("Metal1", 58.58, 10.0, 58.74, 14.0)
    box("Metal1", 58.58, 11.4, 64.65, 11.8)
    box("GatPoly", 65.09, 10.68, 65.22, 12.82)
    box("GatPoly", 65.09, 12.5, 65.73, 12.82)
    box("GatPoly", 64.3, 11.45, 65.22, 11.75)
    box("Cont", 64.37, 11.52, 64.53, 11.68)

    # join the switch drains to dbias
    box("Metal1", 65.33, 4.0, 65.49, 15.0)
    via(layout, cell, "Metal1", "Metal2", 65.2, 4.0, 65.62, 4.4)

    # tie the sources to the rails
    box("Metal1", 56.0, 8.0, 65.0, 8.4)
    box("Metal1", 58.07, 8.0, 58.23, 10.2)
    box("Metal1", 64.82, 8.0, 64.98, 10.2)
    via(layout, cell, "Metal1", "Metal5", 56.0, 8.0, 57.0, 8.8)
    box("Metal5", 56.0, 0.0, 57.0, 8.8)
    box("Metal1", 57.8, 15.6, 66.2, 16.2)
    box("Metal1", 58.07, 13.8, 58.23, 15.8)
    box("Metal1", 64.82, 14.8, 64.98, 15.8)
    box("Metal1", 65.84, 14.8, 66.0, 15.8)
    via(layout, cell, "Metal1", "Metal5", 59.5, 15.6, 64.5, 16.2)

    # run vdd up to the collectors
    box("Metal5", 59.0, 0.0, 65.0, 3.0)
    box("Metal5", 60.0, 0.0, 64.0, 29.1)
    box("Metal5", 52.1, 28.1, 71.9, 29.1)

    # run the enable and dbias lines across
    box("Metal4", 40.2, 7.25, WIDTH - 40.2, 7.65)
    box("Metal2", 48.42, 4.0, WIDTH - 48.42, 4.4)
    box("Metal3", 53.0, 0.0, 54.0, 7.65)
    via(layout, cell, "Metal3", "Metal4", 53.0, 7.25, 54.0, 7.65)
    box("Metal3", 70.0, 0.0, 71.0, 4.4)
    via(layout, cell, "Metal2", "Metal3", 70.0, 4.0, 71.0, 4.4)


def draw(layout):
    block = Block(layout, "detector")
    cell = block.cell
    top_bus, bottom_bus = draw_array(layout, cell)
    draw_half(layout, cell, +1)
    draw_half(layout, cell, -1)
    draw_centre(layout, cell)

    # feed the tap lines from the sides, point symmetric about the array centre
    rect(layout, cell, "TopMetal2", 45.0, top_bus[0], ARRAY_X + 4 * PITCH_X + 1.95, top_bus[1])
    rect(layout, cell, "TopMetal2", 45.0, TAP_Y - 1.0, 47.0, top_bus[1])
    rect(layout, cell, "TopMetal2", 0.0, TAP_Y - 1.0, 47.0, TAP_Y + 1.0)
    rect(layout, cell, "TopMetal2", ARRAY_X + 3 * PITCH_X - 0.05, bottom_bus[0], WIDTH - 45.0, bottom_bus[1])
    rect(layout, cell, "TopMetal2", WIDTH - 47.0, bottom_bus[0], WIDTH - 45.0, TAP_Y + 1.0)
    rect(layout, cell, "TopMetal2", WIDTH - 47.0, TAP_Y - 1.0, WIDTH, TAP_Y + 1.0)

    # pins
    block.pin("tap_in", "TopMetal2", 0.0, TAP_Y - 1.0, 2.0, TAP_Y + 1.0)
    block.pin("tap_out", "TopMetal2", WIDTH - 2.0, TAP_Y - 1.0, WIDTH, TAP_Y + 1.0)
    block.pin("det_in", "Metal3", 44.0, 0.0, 45.0, 1.5)
    block.pin("det_out", "Metal3", WIDTH - 45.0, 0.0, WIDTH - 44.0, 1.5)
    block.pin("det_en", "Metal3", 53.0, 0.0, 54.0, 1.5)
    block.pin("dbias", "Metal3", 70.0, 0.0, 71.0, 1.5)
    block.pin("vdd", "Metal5", 59.0, 0.0, 65.0, 3.0)
    block.pin("vss", "Metal5", 1.0, 0.0, 37.0, 3.0)
    block.pin("vss", "Metal5", WIDTH - 37.0, 0.0, WIDTH - 1.0, 3.0)

    return block


if __name__ == "__main__":
    layout = new_layout()
    block = draw(layout)
    block.label_pins()
    layout.write(sys.argv[1])
    print(f"wrote {sys.argv[1]}")
