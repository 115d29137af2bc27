"""Bias mirror and compensation chains"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Block, device, rect, via, write_alone  # noqa: E402

# device sizes, as in circuits/bias.spice
SIZE = {
    # 20 um fingers: the extracted mirror holds 84 devices, not 168 (design notes)
    "leg_group": {"w": "200u", "l": "0.5u", "ng": "10"},  # each leg device drawn as four such groups
    "diode": {"w": "80u", "l": "0.5u", "ng": "4"},
    "sense": {"w": "10u", "l": "3.58u"},
    "diode_sense": {"w": "1u", "l": "3.58u"},
    "widlar": {"w": "1u", "l": "12.13u"},
    "base": {"w": "1u", "l": "2.5u"},
    "chain": {"w": "1u", "l": "9.85u"},
    "filter": {"w": "66.6u", "l": "66.6u"},
    "qdiode": {"Nx": 1},
    "qwidlar": {"Nx": 8},
}
GROUPS = 4
CHAIN_UNITS = 25


def length(params):
    return float(params["l"].rstrip("u"))


# floorplan (um)
WIDTH = 312.0
HEIGHT = 216.0
CENTRE = WIDTH / 2
COLUMN = 67.8  # cap column width including the bottom plate margin
CAP_PITCH = 69.0
VDD_BUS = (208.0, 216.0)
VSS_BUS = (4.0, 10.0)
STRAP = (20.0, 48.0)  # filter strap on TopMetal2 over each column

FINGER_PITCH = 0.88
FINGER_WIDTH = float(SIZE["leg_group"]["w"].rstrip("u")) / int(SIZE["leg_group"]["ng"])
GROUP_GAP = 0.6
NTAP_Y = 182.8
ROW_Y = NTAP_Y - FINGER_WIDTH - 0.8
LOWER_TAP_Y = ROW_Y - 3.0
TRACKS = {"diode_source": 1.0, "s1": 3.0, "s2": 5.0, "leg1": 7.0, "leg2": 9.0}

CHAIN_Y = 194.0
CHAIN_PITCH = 2.0
CHAIN_INNER = 6.0
LEG_LINE = CHAIN_Y - 1.5
CHAIN_TAP_Y = CHAIN_Y - 3.4
BASE_X = 80.0

SENSE_Y = ROW_Y - 9.0
VDD_LINE = (ROW_Y - 12.5, ROW_Y - 11.5)
NPN_Y = ROW_Y - 22.0
WIDLAR_Y = ROW_Y - 29.0
NPN_TAP_Y = ROW_Y - 32.5
SPINE = (CENTRE - 1.5, CENTRE + 1.5)  # vdd spine on TopMetal1, from the resistors' vdd line up to the bus
SPINE_FOOT = VDD_LINE[0] - 1.0


def draw(layout):
    block = Block(layout, "bias_main")
    cell = block.cell

    def mirror_x(x, side):
        return x if side == 0 else WIDTH - x

    def place(name, params, x, y, side=0):
        """Place a PCell on the left half, or its mirror image on the right half."""
        if side == 0:
            return device(layout, cell, name, params, x, y)
        return device(layout, cell, name, params, WIDTH - x, y, rotation=2, mirror=True)

    # place the filter caps and join their plates
    for side in (0, 1):
        rect(layout, cell, "Metal5", mirror_x(0, side), 0, mirror_x(COLUMN, side), HEIGHT)
        for row in range(3):
            place("cmim", SIZE["filter"], 0.6, 0.6 + row * CAP_PITCH, side)
            plate_y = 0.6 + row * CAP_PITCH
            via(layout, cell, "TopMetal1", "TopMetal2", mirror_x(STRAP[0], side), plate_y + 10,
                mirror_x(STRAP[1], side), plate_y + 56)
        rect(layout, cell, "TopMetal2", mirror_x(STRAP[0], side), 10.6, mirror_x(STRAP[1], side), HEIGHT)

    # draw the supply buses
    rect(layout, cell, "TopMetal1", 0, VDD_BUS[0], WIDTH, VDD_BUS[1])
    rect(layout, cell, "Metal5", 0, VSS_BUS[0], WIDTH, VSS_BUS[1])

    # place the mirror row, legs split around the diode device
    order = ["leg1", "leg2"] * (GROUPS // 2) + ["diode"] + ["leg2", "leg1"] * (GROUPS // 2)
    params = {"leg1": SIZE["leg_group"], "leg2": SIZE["leg_group"], "diode": SIZE["diode"]}
    fingers = {name: int(value["ng"]) for name, value in params.items()}
    row_width = sum(fingers[name] * FINGER_PITCH + 0.3 for name in order) + GROUP_GAP * (len(order) - 1)
    row_left = CENTRE - row_width / 2
    row_right = CENTRE + row_width / 2
    strips = []
    gate_x = []
    x = row_left
    for name in order:
        device(layout, cell, "pmos", params[name], x, ROW_Y)
        strips += [(name, k % 2 == 0, x + 0.15 + k * FINGER_PITCH) for k in range(fingers[name] + 1)]
        gate_x += [x + 0.59 + k * FINGER_PITCH for k in range(fingers[name])]
        x += fingers[name] * FINGER_PITCH + 0.3 + GROUP_GAP

    # cover the row with one well and one implant
    # The groups' own pSD would leave 0.24 um gaps, under the 0.31 um pSD space.
    rect(layout, cell, "NWell", row_left - 0.31, LOWER_TAP_Y - 0.24, row_right + 0.31, NTAP_Y + 1.24)
    rect(layout, cell, "pSD", row_left - 0.18, ROW_Y - 0.3, row_right + 0.18, ROW_Y + FINGER_WIDTH + 0.3)

    # tie the well to vdd above and below the row, so no finger is over 20 um from a tie
    device(layout, cell, "ntap1", {"w": f"{row_width:.2f}u", "l": "1u"}, row_left, NTAP_Y)
    via(layout, cell, "Metal1", "TopMetal1", CENTRE - 1.5, NTAP_Y, CENTRE + 1.5, NTAP_Y + 3.0)
    device(layout, cell, "ntap1", {"w": f"{row_width:.2f}u", "l": "1u"}, row_left, LOWER_TAP_Y)

    # run the source and drain tracks over the row
    diode_strips = [centre for name, _, centre in strips if name == "diode"]
    extent = {
        "diode_source": (diode_strips[0] - 0.15, diode_strips[-1] + 0.15),
        "s1": (row_left - 2.5, row_right),
        "s2": (row_left, row_right + 2.5),
        "leg1": (row_left - 1.5, row_right),
        "leg2": (row_left, row_right + 1.5),
    }
    for net, (left, right) in extent.items():
        rect(layout, cell, "Metal2", left, ROW_Y + TRACKS[net] - 0.3, right, ROW_Y + TRACKS[net] + 0.3)

    # drop each strip onto its track, diode drains onto the gate bar
    source_net = {"leg1": "s1", "leg2": "s2", "diode": "diode_source"}
    for name, is_source, centre in strips:
        net = source_net[name] if is_source else name
        if net == "diode":
            rect(layout, cell, "Metal1", centre - 0.08, ROW_Y - 0.52, centre + 0.08, ROW_Y)
            continue
        track = ROW_Y + TRACKS[net]
        via(layout, cell, "Metal1", "Metal2", centre - 0.15, track - 0.3, centre + 0.15, track + 0.3)

    # join the gates on a poly bar below the row
    rect(layout, cell, "GatPoly", gate_x[0] - 0.25, ROW_Y - 0.62, gate_x[-1] + 0.25, ROW_Y - 0.15)
    for centre in gate_x:
        rect(layout, cell, "Cont", centre - 0.08, ROW_Y - 0.47, centre + 0.08, ROW_Y - 0.31)
    rect(layout, cell, "Metal1", gate_x[0] - 0.13, ROW_Y - 0.52, gate_x[-1] + 0.13, ROW_Y - 0.26)

    # bring the gate down to the widlar collector
    gate_wire = CENTRE + 2.5
    via(layout, cell, "Metal1", "Metal2", gate_wire - 0.3, ROW_Y - 1.4, gate_wire + 0.3, ROW_Y - 0.5)
    rect(layout, cell, "Metal2", gate_wire - 0.3, NPN_Y + 1.0, gate_wire + 0.3, ROW_Y - 1.0)

    # place the sense resistors below the row ends and the diode resistor below the centre
    sense_length = length(SIZE["sense"])
    for side in (0, 1):
        place("rppd", SIZE["sense"], row_left, SENSE_Y, side)
    device(layout, cell, "rppd", SIZE["diode_sense"], CENTRE - 0.5, SENSE_Y)
    sense_top = SENSE_Y + sense_length + 0.13
    sense_bottom = SENSE_Y - 0.43

    # join the sense resistors to their source tracks and pins
    for side, net in ((0, "s1"), (1, "s2")):
        track = ROW_Y + TRACKS[net]
        wire = row_left - 2.0
        rect(layout, cell, "Metal2", mirror_x(wire - 0.5, side), sense_top, mirror_x(wire + 0.5, side), track + 0.3)
        rect(layout, cell, "Metal2", mirror_x(wire - 0.5, side), sense_top, mirror_x(row_left + 1.5, side),
             sense_top + 0.3)
        # Cut along the whole head, as its Metal1 is 0.3 um wide and the leg current is near its limit.
        via(layout, cell, "Metal1", "Metal2", mirror_x(row_left + 0.3, side), sense_top, mirror_x(row_left + 9.7, side),
            sense_top + 0.3)
        via(layout, cell, "Metal2", "Metal3", mirror_x(wire - 0.5, side), sense_top - 0.7,
            mirror_x(wire + 0.5, side), sense_top + 0.3)
        rect(layout, cell, "Metal3", mirror_x(wire - 0.5, side), 0, mirror_x(wire + 0.5, side), sense_top)
        block.pin(net, "Metal3", mirror_x(wire - 0.5, side), 0, mirror_x(wire + 0.5, side), 2.0)

    # feed the diode resistor from its track
    rect(layout, cell, "Metal3", CENTRE - 0.3, sense_top, CENTRE + 0.3, ROW_Y + 1.3)
    via(layout, cell, "Metal2", "Metal3", CENTRE - 0.3, ROW_Y + 0.7, CENTRE + 0.3, ROW_Y + 1.3)
    via(layout, cell, "Metal1", "Metal3", CENTRE - 0.3, sense_top, CENTRE + 0.3, sense_top + 0.3)

    # feed vdd to the resistors from the spine
    rect(layout, cell, "Metal4", row_left + 4.5, VDD_LINE[0], row_right - 4.5, VDD_LINE[1])
    for x, half in ((row_left + 5.0, 1.5), (CENTRE, 0.3), (row_right - 5.0, 1.5)):
        via(layout, cell, "Metal1", "Metal4", x - half, sense_bottom, x + half, sense_bottom + 0.3)
        rect(layout, cell, "Metal4", x - 0.3, VDD_LINE[0], x + 0.3, sense_bottom + 0.3)

    # feed the lower well tie from the same line
    for x in (row_left + 5.0, row_right - 5.0):
        rect(layout, cell, "Metal4", x - 0.3, VDD_LINE[0], x + 0.3, LOWER_TAP_Y + 0.8)
        via(layout, cell, "Metal1", "Metal4", x - 0.3, LOWER_TAP_Y + 0.2, x + 0.3, LOWER_TAP_Y + 0.8)
    via(layout, cell, "Metal4", "TopMetal1", SPINE[0], SPINE_FOOT, SPINE[1], VDD_LINE[1])
    rect(layout, cell, "TopMetal1", SPINE[0], SPINE_FOOT, SPINE[1], VDD_BUS[1])

    # place the delta-VBE cell
    widlar_x = CENTRE - 4.0
    diode_x = widlar_x - 9.0
    device(layout, cell, "npn13G2", SIZE["qdiode"], diode_x, NPN_Y)
    device(layout, cell, "npn13G2", SIZE["qwidlar"], widlar_x, NPN_Y)
    device(layout, cell, "rppd", SIZE["widlar"], widlar_x + 13.5, WIDLAR_Y, rotation=1)

    # short the diode collector to its base and join both bases
    rect(layout, cell, "Metal1", diode_x - 1.6, NPN_Y - 1.26, diode_x - 1.3, NPN_Y + 1.25)
    rect(layout, cell, "Metal1", diode_x - 1.6, NPN_Y + 1.01, diode_x, NPN_Y + 1.25)
    rect(layout, cell, "Metal1", diode_x - 1.6, NPN_Y - 1.26, widlar_x, NPN_Y - 1.02)

    # land the gate wire on the widlar collector
    via(layout, cell, "Metal1", "Metal2", gate_wire - 0.3, NPN_Y + 1.02, gate_wire + 0.3, NPN_Y + 1.46)

    # bring iref to its pin
    iref_x = widlar_x - 4.5
    via(layout, cell, "Metal1", "Metal3", iref_x - 0.5, NPN_Y - 1.4, iref_x + 0.5, NPN_Y - 0.9)
    rect(layout, cell, "Metal3", iref_x - 0.5, 0, iref_x + 0.5, NPN_Y - 0.9)
    block.pin("iref", "Metal3", iref_x - 0.5, 0, iref_x + 0.5, 2.0)

    # join the widlar emitter to its resistor
    emitter_end = widlar_x + 13.875
    rect(layout, cell, "Metal2", emitter_end - 0.6, WIDLAR_Y + 0.2, emitter_end, NPN_Y)
    via(layout, cell, "Metal1", "Metal2", widlar_x + 13.63, WIDLAR_Y + 0.2, widlar_x + 13.93, WIDLAR_Y + 0.8)

    # tie the substrate below the transistors and ground the emitter side
    tap_left = diode_x - 5.0
    tap_right = widlar_x + 17.0
    device(layout, cell, "ptap1", {"w": f"{tap_right - tap_left:.2f}u", "l": "1u"}, tap_left, NPN_TAP_Y)
    far_end = widlar_x + 13.5 - length(SIZE["widlar"])
    rect(layout, cell, "Metal1", far_end - 0.43, NPN_TAP_Y + 0.5, far_end - 0.13, WIDLAR_Y + 0.8)
    rect(layout, cell, "Metal2", diode_x - 0.3, NPN_TAP_Y + 0.2, diode_x + 0.3, NPN_Y)
    via(layout, cell, "Metal1", "Metal2", diode_x - 0.3, NPN_TAP_Y + 0.2, diode_x + 0.3, NPN_TAP_Y + 0.8)
    via(layout, cell, "Metal1", "Metal5", tap_left + 0.1, NPN_TAP_Y + 0.1, tap_left + 0.9, NPN_TAP_Y + 0.9)
    rect(layout, cell, "Metal5", COLUMN - 1.0, NPN_TAP_Y - 0.5, tap_left + 0.9, NPN_TAP_Y + 1.5)

    # draw both compensation chains as serpentines
    chain_length = length(SIZE["chain"])
    top_bar = (CHAIN_Y + chain_length + 0.13, CHAIN_Y + chain_length + 0.43)
    bottom_bar = (CHAIN_Y - 0.43, CHAIN_Y - 0.13)
    for side, k in ((0, "1"), (1, "2")):
        units = [CENTRE - CHAIN_INNER - 1.0 - i * CHAIN_PITCH for i in range(CHAIN_UNITS)]
        for x in units:
            place("rppd", SIZE["chain"], x, CHAIN_Y, side)
        for i in range(CHAIN_UNITS - 1):
            bar = top_bar if i % 2 == 0 else bottom_bar
            rect(layout, cell, "Metal1", mirror_x(units[i + 1] + 0.02, side), bar[0], mirror_x(units[i] + 0.98, side),
                 bar[1])

        # tie the substrate under the chain
        tap_left = units[-1] - 1.0
        tap_right = units[0] + 2.0
        place("ptap1", {"w": f"{tap_right - tap_left:.2f}u", "l": "1u"}, tap_left, CHAIN_TAP_Y, side)
        via(layout, cell, "Metal1", "Metal5", mirror_x(tap_left + 0.1, side), CHAIN_TAP_Y + 0.1,
            mirror_x(tap_left + 0.9, side), CHAIN_TAP_Y + 0.9)
        rect(layout, cell, "Metal5", mirror_x(COLUMN - 1.0, side), CHAIN_TAP_Y - 0.5, mirror_x(tap_left + 0.9, side),
             CHAIN_TAP_Y + 1.5)

        # run the leg up from the row to the chain, the base resistor and the pin
        leg_wire = row_left - 1.0
        leg_pin = units[-1] - 6.0
        rect(layout, cell, "Metal2", mirror_x(leg_wire - 0.3, side), ROW_Y + TRACKS["leg" + k] - 0.3,
             mirror_x(leg_wire + 0.3, side), LEG_LINE + 0.3)
        rect(layout, cell, "Metal2", mirror_x(min(leg_wire, leg_pin, BASE_X) - 0.5, side), LEG_LINE - 0.3,
             mirror_x(units[0] + 0.8, side), LEG_LINE + 0.3)
        rect(layout, cell, "Metal2", mirror_x(units[0] + 0.2, side), LEG_LINE, mirror_x(units[0] + 0.8, side),
             bottom_bar[1])
        via(layout, cell, "Metal1", "Metal2", mirror_x(units[0] + 0.2, side), bottom_bar[0],
            mirror_x(units[0] + 0.8, side), bottom_bar[1])
        via(layout, cell, "Metal2", "Metal3", mirror_x(leg_pin - 0.5, side), LEG_LINE - 0.3,
            mirror_x(leg_pin + 0.5, side), LEG_LINE + 0.3)
        rect(layout, cell, "Metal3", mirror_x(leg_pin - 0.5, side), LEG_LINE - 0.3, mirror_x(leg_pin + 0.5, side),
             HEIGHT)
        block.pin("leg" + k, "Metal3", mirror_x(leg_pin - 0.5, side), HEIGHT - 2.0, mirror_x(leg_pin + 0.5, side),
                  HEIGHT)

        # bring the chain end to its pin
        end = units[-1]
        via(layout, cell, "Metal1", "Metal3", mirror_x(end + 0.02, side), top_bar[0], mirror_x(end + 0.98, side),
            top_bar[1])
        rect(layout, cell, "Metal3", mirror_x(end, side), top_bar[0], mirror_x(end + 1.0, side), HEIGHT)
        block.pin("b" + k, "Metal3", mirror_x(end, side), HEIGHT - 2.0, mirror_x(end + 1.0, side), HEIGHT)

        # drop b1 to the bottom edge for the test mux
        # b1 is high impedance, so the drop stays on Metal3, 2 um clear of the chain's tap via and every other line,
        # and below the core's decoupling caps on Metal5 and TopMetal1.
        if side == 0:
            drop = end + 3.0
            rect(layout, cell, "Metal3", end, top_bar[0], drop + 1.0, top_bar[0] + 1.0)
            rect(layout, cell, "Metal3", drop, 0, drop + 1.0, top_bar[0] + 1.0)
            block.pin("b1", "Metal3", drop, 0, drop + 1.0, 2.0)

        # place the base resistor between the leg and the filter strap
        base_y = LEG_LINE + 0.9
        base_length = length(SIZE["base"])
        place("rppd", SIZE["base"], BASE_X, base_y, side)
        rect(layout, cell, "Metal2", mirror_x(BASE_X + 0.2, side), LEG_LINE, mirror_x(BASE_X + 0.8, side),
             base_y - 0.13)
        via(layout, cell, "Metal1", "Metal2", mirror_x(BASE_X + 0.2, side), base_y - 0.43,
            mirror_x(BASE_X + 0.8, side), base_y - 0.13)
        via(layout, cell, "Metal1", "TopMetal2", mirror_x(BASE_X - 0.5, side), base_y + base_length + 0.13,
            mirror_x(BASE_X + 1.5, side), base_y + base_length + 2.13)
        rect(layout, cell, "TopMetal2", mirror_x(STRAP[1] - 1.0, side), base_y + base_length + 0.13,
             mirror_x(BASE_X + 1.5, side), base_y + base_length + 3.13)
        block.pin("filter" + k, "TopMetal2", mirror_x(STRAP[0], side), HEIGHT - 4.0, mirror_x(STRAP[1], side),
                  HEIGHT)

    # name the supply pads
    block.pin("vdd", "TopMetal1", 0, VDD_BUS[0], 4.0, VDD_BUS[1])
    block.pin("vdd", "TopMetal1", WIDTH - 4.0, VDD_BUS[0], WIDTH, VDD_BUS[1])
    block.pin("vdd", "TopMetal1", CENTRE - 10.0, VDD_BUS[0], CENTRE + 10.0, VDD_BUS[1])
    block.pin("vss", "Metal5", 0, VSS_BUS[1], 4.0, 200.0)
    block.pin("vss", "Metal5", WIDTH - 4.0, VSS_BUS[1], WIDTH, 200.0)
    block.pin("vss", "Metal5", 0, HEIGHT - 4.0, COLUMN, HEIGHT)
    block.pin("vss", "Metal5", WIDTH - COLUMN, HEIGHT - 4.0, WIDTH, HEIGHT)
    return block


if __name__ == "__main__":
    write_alone(draw, sys.argv[1])
    print(f"wrote {sys.argv[1]}: {WIDTH:.1f} x {HEIGHT:.1f} um")
