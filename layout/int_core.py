"""Kersamp integrator core layout: writes build/layout/int_core.gds and doc/int_core_layout.png."""

import os

from draw import (ROOT, Mos, cmim_cell, cmim_unit, db, extend_gates, gate_bar, hwire, label, rect, ring, square, stack,
                  start, strip_to, vwire, write)

GDS = os.path.join(ROOT, "build/layout/int_core.gds")
PNG = os.path.join(ROOT, "doc/int_core_layout.png")
top = start("int_core")


# Capacitor array
#
# Common centroid about the middle of the 3 x 6 inner block, inside a ring of dummies.
# Every unit has its top plate (TopMetal1) brought out on its left and its bottom plate (Metal5) on its right,
# so each vertical channel carries the bottom-plate nets of the column on its left and the top-plate nets of
# the column on its right, with vss between them as a shield.

PITCH_X, PITCH_Y = 26.0, 20.2
ARRAY_X, ARRAY_Y = 7.0, 47.5
INNER = [
    "g8 g4 g8 g8 g4 g8".split(),
    "g1 g2 c1 base g2 dummy".split(),
    "g8 g4 g8 g8 g4 g8".split(),
]
PLATES = {
    "c1": ("c1r", "c1l"), "base": ("vg", "out"), "dummy": ("vss", "vss"),
    "g1": ("ga1", "gb1"), "g2": ("ga2", "gb2"), "g4": ("ga4", "gb4"), "g8": ("ga8", "gb8"),
}
TOP_NETS = {"c1r", "vg", "ga1", "ga2", "ga4", "ga8"}

# Main buses under the array, top down; the top-plate nets sit above vref, the bottom-plate nets below it
BUSES = ["vss", "ga8", "ga4", "ga2", "ga1", "c1r", "vg", "vref", "out", "c1l", "gb1", "gb2", "gb4", "gb8", "pre", "vdd"]
BUS_PITCH = 1.2
BUS_VDD_Y = 26.85
BUS_Y = {net: BUS_VDD_Y + BUS_PITCH * (len(BUSES) - 1 - index) for index, net in enumerate(BUSES)}
bus_taps = {net: [] for net in BUSES}


def unit_x(column):
    return ARRAY_X + PITCH_X * column


def unit_y(row):
    return ARRAY_Y + PITCH_Y * row


def array_map():
    columns, rows = len(INNER[0]) + 2, len(INNER) + 2
    return [["dummy" if row in (0, rows - 1) or column in (0, columns - 1) else INNER[row - 1][column - 1]
             for column in range(columns)] for row in range(rows)]


def slot_x(channel, slot):
    return unit_x(channel) - 6.0 + 0.8 * slot


cmim = cmim_cell()


def cap_array():
    grid = array_map()
    rows, columns = len(grid), len(grid[0])
    tracks = {}
    for row in range(rows):
        for column in range(columns):
            x, y = unit_x(column), unit_y(row)
            cmim_unit(x, y)
            top_net, bottom_net = PLATES[grid[row][column]]
            tracks.setdefault((column, top_net), []).append((y + 16.3, x - 1.45))
            tracks.setdefault((column + 1, bottom_net), []).append((y + 1.8, x + 19.2))

    # Tracks: bottom-plate nets from slot 0, vss in slot 2 (or the next free one), top-plate nets after it
    for channel in range(columns + 1):
        nets = sorted({net for (index, net) in tracks if index == channel})
        bottoms = [net for net in nets if net != "vss" and net not in TOP_NETS]
        tops = [net for net in nets if net in TOP_NETS]
        shield = max(2, len(bottoms))
        slots = {net: slot for slot, net in enumerate(bottoms)}
        slots["vss"] = shield
        slots.update({net: shield + 1 + slot for slot, net in enumerate(tops)})
        if max(slots.values()) > 5:
            raise ValueError(f"channel {channel} needs {len(slots)} tracks, it holds 6")
        for net, slot in slots.items():
            x = slot_x(channel, slot)
            stubs = tracks[(channel, net)]
            for y, end in stubs:
                hwire("metal4", y, x, end, width=0.4)
                square("via3", x, y)
            low = BUS_Y[net]
            square("via2", x, low)
            bus_taps[net].append(x)
            if channel == 0:
                # the left edge track also ties the switches' substrate ring
                low = SWITCH_RING[1] + 2.0
                stack(x, low, 1, 3)
            vwire("metal3", x, low, max(y for y, _ in stubs))


def windows():
    """x ranges that the array's tracks take in the bus region; risers from below keep out of them."""
    return [(unit_x(channel) - 6.6, unit_x(channel) - 1.8) for channel in range(1, 9)]


def free_x(x, width):
    for low, high in windows():
        if x < high and x + width > low:
            x = high
    return x


# Switches
#
# One row of NMOS switches in a substrate ring and one of the transmission gates' PMOS in a well ring.
# Sources and drains rise on metal4 to the main buses, and gates drop on metal3 to the control lines below.

SWITCH_Y = 17.6
SWITCH_RING = (slot_x(0, 2) - 0.25, 15.5, None, 27.1)
CONTROLS = ["phi_r", "phi_1", "phi_1d", "phi_1d_b", "phi_2", "phi_2d",
            "c2_0", "c2_0_b", "c2_1", "c2_1_b", "c2_2", "c2_2_b", "c2_3", "c2_3_b"]
CONTROL_Y = {net: 2.0 + 0.9 * index for index, net in enumerate(CONTROLS)}
control_taps = {net: [] for net in CONTROLS}

NMOS_SWITCHES = [
    (2, "c1r", "vref", "phi_1"), (2, "c1r", "vg", "phi_2"), (2, "c1l", "vref", "phi_2d"), (2, "vg", "out", "phi_r"),
    (1, "c1l", "pre", "phi_1d"),
    (2, "ga1", "vg", "c2_0"), (1, "gb1", "out", "c2_0"), (2, "ga1", "vref", "c2_0_b"), (2, "gb1", "vref", "c2_0_b"),
    (4, "ga2", "vg", "c2_1"), (2, "gb2", "out", "c2_1"), (2, "ga2", "vref", "c2_1_b"), (2, "gb2", "vref", "c2_1_b"),
    (8, "ga4", "vg", "c2_2"), (4, "gb4", "out", "c2_2"), (2, "ga4", "vref", "c2_2_b"), (2, "gb4", "vref", "c2_2_b"),
    (8, "ga8", "vg", "c2_3"), (4, "gb8", "out", "c2_3"), (2, "ga8", "vref", "c2_3_b"), (2, "gb8", "vref", "c2_3_b"),
]
PMOS_SWITCHES = [
    (2, "c1l", "pre", "phi_1d_b"), (2, "gb1", "out", "c2_0_b"), (4, "gb2", "out", "c2_1_b"),
    (8, "gb4", "out", "c2_2_b"), (8, "gb8", "out", "c2_3_b"),
]


def switch(kind, w, l, x, nets):
    device = Mos(kind, w, l, 1, x, SWITCH_Y)
    middle = SWITCH_Y + 0.5
    for strip, net in zip(device.strips, nets[:2]):
        rect("metal1", strip - 0.105, middle - 0.145, strip + 0.105, middle + 0.145)
        stack(strip, middle, 1, 4)
        vwire("metal4", strip, middle, BUS_Y[net], width=0.3)
        stack(strip, BUS_Y[net], 2, 4)
        bus_taps[net].append(strip)
    x1, x2 = device.gates[0]
    gate = (x1 + x2) / 2
    rect("gatpoly", x1, SWITCH_Y - 0.6, x2, SWITCH_Y)
    square("cont", gate, SWITCH_Y - 0.38)
    rect("metal1", gate - 0.13, SWITCH_Y - 0.6, gate + 0.13, SWITCH_Y - 0.2)
    stack(gate, SWITCH_Y - 0.4, 1, 3)
    vwire("metal3", gate, SWITCH_Y - 0.4, CONTROL_Y[nets[2]], width=0.3)
    square("via2", gate, CONTROL_Y[nets[2]])
    control_taps[nets[2]].append(gate)


def switches():
    x = SWITCH_RING[0] + 2.0
    for w, a, b, gate in NMOS_SWITCHES:
        x = free_x(x, 1.3)
        switch("nmosHV", w, 0.45, x, (a, b, gate))
        x += 2.2
    nmos_right = x + 0.6
    ring(SWITCH_RING[0], SWITCH_RING[1], nmos_right, SWITCH_RING[3], "ptap")
    label("vss", "metal1", SWITCH_RING[0] + 0.25, SWITCH_RING[1] + 3.0)

    well_left = nmos_right + 3.0
    x = well_left + 2.0
    for w, a, b, gate in PMOS_SWITCHES:
        x = free_x(x, 1.3)
        switch("pmosHV", w, 0.4, x, (a, b, gate))
        x += 2.4
    well_right = x + 0.6
    ring(well_left, SWITCH_RING[1], well_right, SWITCH_RING[3], "ntap")
    vdd_taps(well_left, well_right)


def vdd_taps(left, right):
    """Via1 row from a well ring's top side to the vdd bus above it."""
    count = int((right - left - 1.0) / 0.5)
    for index in range(count):
        square("via1", left + 0.7 + 0.5 * index, BUS_VDD_Y)
    bus_taps["vdd"] += [left, right]


def control_lines():
    for net, taps in control_taps.items():
        y = CONTROL_Y[net]
        hwire("metal2", y, min(taps) - 0.6, max(taps) + 0.6, width=0.4)
        label(net, "metal2", min(taps) - 0.4, y)


# Integrator OTA
#
# NMOS rows from the bottom: tail and bias mirror (N1), input pair (N2), cascodes and their bias (N3);
# then PMOS rows: cascodes and bias (P1), mirror (P2). Strips run into the routing bands between rows,
# which hold one metal2 line per net; metal3 columns on the left join the bands, and metal4 risers on the
# right take vg and vref to the main buses.

OX = 84.0
OTA_TOP, OTA_BOTTOM = 27.1, -38.0
RING_LEFT = OX + 4.0
COLUMN = {"m1": OX + 0.6, "out": OX + 1.4, "vcn": OX + 2.2, "vcp": OX + 3.0}
DEVICE_X = OX + 6.0
CC_X, CC_Y = 60.0, -30.0


def line(y, xs):
    hwire("metal2", y, min(xs), max(xs))


def ota():
    # N1: bias mirror M10, M11 for the PMOS cascode bias, tail M5
    n1_top = -29.7
    m10 = Mos("nmosHV", 4, 2, 1, DEVICE_X, n1_top - 4)
    m11 = Mos("nmosHV", 4, 2, 1, m10.x1 + 1.0, n1_top - 4)
    m5 = Mos("nmosHV", 52, 2, 8, m11.x1 + 1.0, n1_top - 6.5)
    bar = n1_top + 0.65
    extend_gates(m10.gates + m5.gates + m11.gates, n1_top, bar)
    gate_bar(m10.gates + m5.gates + m11.gates, bar, [m10.strips[1]])
    strip_to(m10, 1, bar, via=False)  # diode
    label("ib", "metal1", m10.strips[1], n1_top - 2.0)

    for device, strips in ((m10, [0]), (m5, range(0, 9, 2)), (m11, [0])):
        for index in strips:
            strip_to(device, index, OTA_BOTTOM + 0.25, via=False)

    tail_y, vcp_y = -27.65, -28.35
    for index in range(1, 9, 2):
        strip_to(m5, index, tail_y)
    strip_to(m11, 1, vcp_y)

    # N2: input pair, ABBA, M1 gates (vref) on the lower bar and M2 gates (vg) on the upper.
    # The pair sits on the tail's finger pitch with its drains over the tail's drains, so that
    # the two rows' vias on the tail line never meet.
    n2_top = -16.3
    pair_x = [m5.strips[1] - 1.53 + 2 * (m5.strips[1] - m5.strips[0]) * index for index in range(4)]
    pair = [Mos("nmosHV", 20, 1, 2, x, n2_top - 10) for x in pair_x]
    side = ["a", "b", "b", "a"]
    a_gates = [gate for device, s in zip(pair, side) if s == "a" for gate in device.gates]
    b_gates = [gate for device, s in zip(pair, side) if s == "b" for gate in device.gates]
    vref_bar, vg_bar = n2_top - 10 - 0.65, n2_top + 0.65
    extend_gates(a_gates, vref_bar, n2_top - 10)
    extend_gates(b_gates, n2_top, vg_bar)
    right = pair[-1].x1
    gate_bar(a_gates, vref_bar, [])
    gate_bar(b_gates, vg_bar, [])
    vref_x, vg_x = right + 1.2, right + 2.3
    vref_y, vg_y = n2_top - 5.9, n2_top - 3.5
    rect("gatpoly", max(x2 for _, x2 in a_gates) - 0.2, vref_bar - 0.2, vref_x + 0.2, vref_bar + 0.2)
    rect("gatpoly", vref_x - 0.2, vref_bar, vref_x + 0.2, vref_y + 0.2)
    rect("gatpoly", max(x2 for _, x2 in b_gates) - 0.2, vg_bar - 0.2, vg_x + 0.2, vg_bar + 0.2)
    rect("gatpoly", vg_x - 0.2, vg_y - 0.2, vg_x + 0.2, vg_bar)
    for x, y, net in ((vref_x, vref_y, "vref"), (vg_x, vg_y, "vg")):
        square("cont", x, y)
        rect("metal1", x - 0.15, y - 0.2, x + 0.15, y + 0.2)
        stack(x, y, 1, 4)
        vwire("metal4", x, y, BUS_Y[net], width=0.3)
        stack(x, BUS_Y[net], 2, 4)
        bus_taps[net].append(x)

    x1_y, x2_y, x16_y = -12.85, -13.55, -14.25
    for device, s in zip(pair, side):
        strip_to(device, 0, tail_y)
        strip_to(device, 2, tail_y)
        strip_to(device, 1, x1_y if s == "a" else x2_y)

    # N3: cascodes ABBA, M17 and M16 on the left, all gates on vcn
    n3_bottom = -11.5
    m17 = Mos("nmosHV", 0.5, 2, 1, DEVICE_X, n3_bottom)
    m16 = Mos("nmosHV", 4.7, 1, 1, m17.x1 + 0.6 + 0.07, n3_bottom)
    cascode = [Mos("nmosHV", 14, 1, 2, x, n3_bottom) for x in pair_x]
    vcn_bar = n3_bottom - 0.65
    n3_gates = m17.gates + m16.gates + [gate for device in cascode for gate in device.gates]
    extend_gates(n3_gates, vcn_bar, n3_bottom)
    gate_bar(n3_gates, vcn_bar, [m16.strips[1]])
    strip_to(m16, 1, vcn_bar, via=False)  # diode
    strip_to(m17, 0, tail_y)
    strip_to(m17, 1, x16_y)
    strip_to(m16, 0, x16_y)
    line(x16_y, [m17.strips[1], m16.strips[0]])

    m1_y, out_y, vcn_y = -2.6, -3.3, -4.0
    for device, s in zip(cascode, side):
        strip_to(device, 0, x1_y if s == "a" else x2_y)
        strip_to(device, 2, x1_y if s == "a" else x2_y)
        strip_to(device, 1, m1_y if s == "a" else out_y)
    strip_to(m16, 1, vcn_y)

    line(tail_y, [m17.strips[0], pair[-1].strips[2], m5.strips[7]])
    line(vcp_y, [COLUMN["vcp"], m11.strips[1]])
    square("via2", COLUMN["vcp"], vcp_y)
    line(x1_y, [pair[0].strips[0], pair[-1].strips[2]])
    line(x2_y, [pair[1].strips[0], pair[2].strips[2]])
    line(m1_y, [COLUMN["m1"], cascode[-1].strips[1]])
    line(out_y, [COLUMN["out"], cascode[2].strips[1]])
    line(vcn_y, [COLUMN["vcn"], m16.strips[1]])
    for net, y in (("m1", m1_y), ("out", out_y), ("vcn", vcn_y)):
        square("via2", COLUMN[net], y)

    nmos_right = max(m5.x1, vg_x) + 1.5
    ring(RING_LEFT, OTA_BOTTOM, nmos_right, -1.5, "ptap")

    # P1: cascodes M6 (a) and M7 (b) as twelve single-finger units, then M12, M13, M14, M15; gates on vcp
    p1_top = 11.9
    pattern = "abbaabbaabba"
    unit_xs = [DEVICE_X + 1.8 * index for index in range(12)]
    p1 = [Mos("pmosHV", 8, 0.5, 1, x, p1_top - 8) for x in unit_xs]
    m12 = Mos("pmosHV", 8, 0.5, 1, unit_xs[-1] + 2.6, p1_top - 8)
    m13 = Mos("pmosHV", 2, 2, 1, m12.x1 + 1.0 + 0.07, p1_top - 2)
    m14 = Mos("pmosHV", 2, 2, 1, m13.x1 + 1.0 + 0.07, p1_top - 2)
    m15 = Mos("pmosHV", 8, 0.5, 1, m14.x1 + 1.0 + 0.07, p1_top - 8)
    vcp_bar = p1_top + 0.65
    p1_gates = [gate for device in p1 + [m12, m13, m14, m15] for gate in device.gates]
    extend_gates(p1_gates, p1_top - 0.2, vcp_bar)
    gate_bar(p1_gates, vcp_bar, [m12.strips[1], DEVICE_X - 0.8])
    strip_to(m12, 1, vcp_bar, via=False)  # diode
    hwire("metal2", vcp_bar, COLUMN["vcp"], DEVICE_X - 0.8)
    square("via1", DEVICE_X - 0.8, vcp_bar)
    square("via2", COLUMN["vcp"], vcp_bar)

    b4 = {"m1": 1.3, "out": 2.0, "vcn": 2.7}
    b5 = {"y1": 16.05, "y2": 15.35, "y12": 14.65, "y14": 13.95, "vdd": 13.25}
    for device, s in zip(p1, pattern):
        strip_to(device, 0, b5["y1"] if s == "a" else b5["y2"])
        strip_to(device, 1, b4["m1"] if s == "a" else b4["out"])
    strip_to(m12, 0, b5["y12"])
    strip_to(m13, 0, b5["vdd"])
    strip_to(m13, 1, b5["y12"])
    strip_to(m14, 0, b5["vdd"])
    strip_to(m14, 1, b5["y14"])
    strip_to(m15, 0, b5["y14"])
    strip_to(m15, 1, b4["vcn"])

    # P2: mirror M8 (a) and M9 (b) on the same unit grid, gates on m1, sources into the well ring
    p2_bottom = 17.4
    p2 = [Mos("pmosHV", 8, 0.5, 1, x, p2_bottom) for x in unit_xs]
    m1_bar = p2_bottom - 0.65
    p2_gates = [gate for device in p2 for gate in device.gates]
    extend_gates(p2_gates, m1_bar, p2_bottom + 0.2)
    gate_bar(p2_gates, m1_bar, [DEVICE_X - 0.8])
    hwire("metal2", m1_bar, COLUMN["m1"], DEVICE_X - 0.8)
    square("via1", DEVICE_X - 0.8, m1_bar)
    square("via2", COLUMN["m1"], m1_bar)
    for device, s in zip(p2, pattern):
        strip_to(device, 0, OTA_TOP - 0.25, via=False)
        strip_to(device, 1, b5["y1"] if s == "a" else b5["y2"])

    pmos_right = m15.x1 + 1.5
    line(b5["y1"], [p1[0].strips[0], p2[-1].strips[1]])
    line(b5["y2"], [p1[1].strips[0], p2[-2].strips[1]])
    line(b5["y12"], [m12.strips[0], m13.strips[1]])
    line(b5["y14"], [m14.strips[1], m15.strips[0]])
    line(b5["vdd"], [m13.strips[0], pmos_right - 0.25])
    square("via1", pmos_right - 0.25, b5["vdd"])
    line(b4["m1"], [COLUMN["m1"], p1[-1].strips[1]])
    line(b4["out"], [COLUMN["out"], p1[-2].strips[1]])
    line(b4["vcn"], [COLUMN["vcn"], m15.strips[1]])
    for net, y in b4.items():
        square("via2", COLUMN[net], y)

    ring(RING_LEFT, 0.0, pmos_right, OTA_TOP, "ntap")
    vdd_taps(RING_LEFT, pmos_right)

    # metal3 columns
    vwire("metal3", COLUMN["m1"], m1_y, m1_bar)
    vwire("metal3", COLUMN["vcn"], vcn_y, b4["vcn"])
    vwire("metal3", COLUMN["vcp"], vcp_y, vcp_bar)
    vwire("metal3", COLUMN["out"], CC_Y + 9.3, BUS_Y["out"])
    square("via2", COLUMN["out"], BUS_Y["out"])
    bus_taps["out"].append(COLUMN["out"])

    # vss from the array's bus down to the substrate ring
    vss_x = nmos_right - 0.25
    stack(vss_x, -10.0, 1, 4)
    vwire("metal4", vss_x, -10.0, BUS_Y["vss"], width=0.3)
    stack(vss_x, BUS_Y["vss"], 2, 4)
    bus_taps["vss"].append(vss_x)


# Output load Cc, left of the OTA: top plate (out) to the out column, bottom plate to the substrate ring

def output_cap():
    top.insert(db.DCellInstArray(cmim.cell_index(), db.DTrans(db.DVector(CC_X, CC_Y))))
    rect("topmetal1", CC_X + 17.2, CC_Y + 9.0, CC_X + 20.43, CC_Y + 10.64)
    rect("metal5", CC_X + 19.4, CC_Y + 9.0, CC_X + 20.2, CC_Y + 10.64)
    rect("topvia1", CC_X + 19.59, CC_Y + 9.61, CC_X + 20.01, CC_Y + 10.03)
    square("via4", CC_X + 19.8, CC_Y + 9.3)
    hwire("metal4", CC_Y + 9.3, CC_X + 19.65, COLUMN["out"])
    square("via3", COLUMN["out"], CC_Y + 9.3)

    rect("metal5", CC_X + 18.0, CC_Y + 5.4, CC_X + 19.6, CC_Y + 6.6)
    square("via4", CC_X + 19.2, CC_Y + 6.0)
    hwire("metal4", CC_Y + 6.0, CC_X + 19.05, RING_LEFT + 0.25)
    stack(RING_LEFT + 0.25, CC_Y + 6.0, 1, 4)


def buses():
    for net, taps in bus_taps.items():
        hwire("metal2", BUS_Y[net], min(taps) - 0.3, max(taps) + 0.3, width=0.5)
    for net in ("vss", "vref", "out", "pre", "vdd"):
        label(net, "metal2", min(bus_taps[net]), BUS_Y[net])


cap_array()
switches()
ota()
output_cap()
control_lines()
buses()

write(GDS, PNG)
