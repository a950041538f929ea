"""Kersamp preamplifier layout: writes build/layout/preamp.gds and doc/preamp_layout.png."""

import os

from draw import (ROOT, Mos, cmim_unit, extend_gates, gate_bar, hwire, label, rect, ring, square, stack, start,
                  strip_to, vwire, write)

GDS = os.path.join(ROOT, "build/layout/preamp.gds")
PNG = os.path.join(ROOT, "doc/preamp_layout.png")
top = start("preamp")


# Capacitor array
#
# Cin1, Cf and Cin2 in one row, common centroid about Cf, inside a ring of dummies. The summing node inn is on
# every top plate, so the bottom plates (col, pre, vss) face the substrate and the wiring below.
# Each vertical channel carries the bottom-plate nets of the column on its left, a vss track, then the
# top-plate nets of the column on its right, so vss always sits between inn and col or pre.
# The three inn top plates are joined by a TopMetal1 strap along their top edge, and only channel 3 takes
# inn down, which keeps inn to one short track and a short bus.

PITCH_X, PITCH_Y = 26.0, 20.2
ARRAY_X, ARRAY_Y = 7.0, 0.0
INNER = ["cin1 cf cin2".split()]
PLATES = {"cin1": ("inn", "col"), "cf": ("inn", "pre"), "cin2": ("inn", "col"), "dummy": ("vss", "vss")}
TOP_NETS = {"inn"}
TRACK_CHANNEL = {"inn": 3}

# Buses above the array, bottom up: inn runs between two vss lines, and the top vss line is the bottom side
# of the OTA's substrate ring
NB = 66.0
BUS_Y = {"col": 62.65, "shield": 63.85, "inn": 65.05, "vss": 66.25}
bus_taps = {net: [] for net in BUS_Y}


def unit_x(column):
    return ARRAY_X + PITCH_X * column


def unit_y(row):
    return ARRAY_Y + PITCH_Y * row


def slot_x(channel, slot):
    return unit_x(channel) - 6.0 + 0.8 * slot


PRE_X = slot_x(3, 0)
pre_low = []


def array_map():
    columns, rows = len(INNER[0]) + 2, len(INNER) + 2
    return [["dummy" if row in (0, rows - 1) or column in (0, columns - 1) else INNER[row - 1][column - 1]
             for column in range(columns)] for row in range(rows)]


def cap_array():
    grid = array_map()
    rows, columns = len(grid), len(grid[0])
    tracks = {}
    for row in range(rows):
        for column in range(columns):
            top_tab, bottom_tab = cmim_unit(unit_x(column), unit_y(row))
            top_net, bottom_net = PLATES[grid[row][column]]
            if TRACK_CHANNEL.get(top_net, column) == column:
                tracks.setdefault((column, top_net), []).append((top_tab[1], top_tab[0] + 0.15))
            else:
                rect("metal4", top_tab[0] - 0.2, top_tab[1] - 0.2, top_tab[0] + 0.2, top_tab[1] + 0.2)
            tracks.setdefault((column + 1, bottom_net), []).append((bottom_tab[1], bottom_tab[0]))
            neighbour = PLATES[grid[row][column + 1]][0] if column + 1 < columns else None
            if top_net in TOP_NETS and neighbour == top_net:
                y = unit_y(row)
                rect("topmetal1", unit_x(column) + 17.0, y + 16.0, unit_x(column + 1) + 1.0, y + 17.64)

    for channel in range(columns + 1):
        nets = sorted({net for (index, net) in tracks if index == channel})
        bottoms = [net for net in nets if net != "vss" and net not in TOP_NETS]
        tops = [net for net in nets if net in TOP_NETS]
        shield = max(2, len(bottoms))
        slots = {net: slot for slot, net in enumerate(bottoms)}
        slots["vss"] = shield
        slots.update({net: shield + 1 + slot for slot, net in enumerate(tops)})
        for net, slot in slots.items():
            x = slot_x(channel, slot)
            stubs = tracks[(channel, net)]
            for y, end in stubs:
                hwire("metal4", y, x, end, width=0.4)
                square("via3", x, y)
            low = min(y for y, _ in stubs)
            if net == "pre":
                pre_low.append(low)
                continue
            high = BUS_Y[net]
            square("via2", x, high)
            bus_taps[net].append(x)
            if net == "vss":
                square("via2", x, BUS_Y["shield"])
                bus_taps["shield"].append(x)
            vwire("metal3", x, low, high)


# OTA
#
# NMOS rows from the bottom: tail and bias mirror (N1), input pair (N2), cascodes and their bias (N3);
# then PMOS rows: cascodes and bias (P1), mirror (P2). Strips run into the routing bands between rows,
# which hold one metal2 line per net. Metal3 columns on the left join the bands for m1, vcn and vcp,
# and the pre column on the right, which rises from Cf's bottom plate, takes both halves of the output.

OX = 31.6
COLUMN = {"m1": OX + 0.6, "vcn": OX + 1.4, "vcp": OX + 2.2}
RING_LEFT = OX + 4.0
DEVICE_X = OX + 6.0
SIDE = "abba"
PATTERN = "abbaabba"
ota_edges = {}


def line(y, xs):
    hwire("metal2", y, min(xs), max(xs))


def ota():
    # N1: bias mirror M10, M11 for the PMOS cascode bias, tail M5; sources into the ring below
    n1_top = NB + 10.8
    m10 = Mos("nmosHV", 4, 2, 1, DEVICE_X, n1_top - 4)
    m11 = Mos("nmosHV", 4, 2, 1, m10.x1 + 1.0, n1_top - 4)
    m5 = Mos("nmosHV", 36, 2, 4, m11.x1 + 1.0, n1_top - 9)
    bar = n1_top + 0.65
    n1_gates = m10.gates + m11.gates + m5.gates
    extend_gates(n1_gates, n1_top, bar)
    gate_bar(n1_gates, bar, [m10.strips[1]])
    strip_to(m10, 1, bar, via=False)  # diode
    label("ib", "metal1", m10.strips[1], n1_top - 2.0)
    for device, strips in ((m10, [0]), (m11, [0]), (m5, range(0, 5, 2))):
        for index in strips:
            strip_to(device, index, NB + 0.25, via=False)

    vcp_y, tail_y = n1_top + 1.35, n1_top + 2.05
    for index in (1, 3):
        strip_to(m5, index, tail_y)
    strip_to(m11, 1, vcp_y)

    # N2: input pair ABBA, M1 gates (vref) on the lower bar and M2 gates (inn) on the upper bar.
    # Both gate contacts sit right of the pair, so inn drops straight to its bus below.
    pair_bottom = n1_top + 3.4
    pair_x = [DEVICE_X + 5.5 + 6.0 * index for index in range(4)]
    pair = [Mos("nmosHV", 16, 2, 2, x, pair_bottom) for x in pair_x]
    n2_top = pair[0].y1
    a_gates = [gate for device, s in zip(pair, SIDE) if s == "a" for gate in device.gates]
    b_gates = [gate for device, s in zip(pair, SIDE) if s == "b" for gate in device.gates]
    vref_bar, inn_bar = pair_bottom - 0.65, n2_top + 0.65
    extend_gates(a_gates, vref_bar, pair_bottom)
    extend_gates(b_gates, n2_top, inn_bar)
    gate_bar(a_gates, vref_bar, [])
    gate_bar(b_gates, inn_bar, [])
    right = pair[-1].x1
    vref_x, inn_x = right + 1.2, right + 2.3
    rect("gatpoly", max(x2 for _, x2 in a_gates) - 0.2, vref_bar - 0.2, vref_x + 0.2, vref_bar + 0.2)
    rect("gatpoly", max(x2 for _, x2 in b_gates) - 0.2, inn_bar - 0.2, inn_x + 0.2, inn_bar + 0.2)
    for x, y in ((vref_x, vref_bar), (inn_x, inn_bar)):
        square("cont", x, y)
        rect("metal1", x - 0.15, y - 0.2, x + 0.15, y + 0.2)
    stack(vref_x, vref_bar, 1, 2)
    hwire("metal2", vref_bar, vref_x, vref_x + 4.0)
    label("vref", "metal2", vref_x + 3.8, vref_bar)
    stack(inn_x, inn_bar, 1, 4)
    vwire("metal4", inn_x, inn_bar, BUS_Y["inn"], width=0.3)
    stack(inn_x, BUS_Y["inn"], 2, 4)
    bus_taps["inn"].append(inn_x)

    x16_y, x2_y, x1_y = n2_top + 2.05, n2_top + 2.75, n2_top + 3.45
    for device, s in zip(pair, SIDE):
        strip_to(device, 0, tail_y)
        strip_to(device, 2, tail_y)
        strip_to(device, 1, x1_y if s == "a" else x2_y)

    # N3: cascodes M3 (a) and M4 (b) ABBA over the pair, M17 and M16 on the left, all gates on vcn
    n3_bottom = x1_y + 1.35
    m17 = Mos("nmosHV", 0.5, 3, 1, DEVICE_X, n3_bottom)
    m16 = Mos("nmosHV", 2.5, 1, 1, m17.x1 + 0.67, n3_bottom)
    cascode = [Mos("nmosHV", 5, 1, 1, x + 1.69, n3_bottom) for x in pair_x]
    vcn_bar = n3_bottom - 0.65
    n3_gates = m17.gates + m16.gates + [gate for device in cascode for gate in device.gates]
    extend_gates(n3_gates, vcn_bar, n3_bottom)
    gate_bar(n3_gates, vcn_bar, [m16.strips[1]])
    strip_to(m16, 1, vcn_bar, via=False)  # diode
    strip_to(m17, 0, tail_y)
    strip_to(m17, 1, x16_y)
    strip_to(m16, 0, x16_y)
    line(x16_y, [m17.strips[1], m16.strips[0]])

    n3_top = cascode[0].y1
    vcn_y, out_y, m1_y = n3_top + 0.5, n3_top + 1.2, n3_top + 1.9
    for device, s in zip(cascode, SIDE):
        strip_to(device, 0, x1_y if s == "a" else x2_y)
        strip_to(device, 1, m1_y if s == "a" else out_y)
    strip_to(m16, 1, vcn_y)

    line(tail_y, [m17.strips[0], pair[-1].strips[2], m5.strips[3]])
    line(vcp_y, [COLUMN["vcp"], m11.strips[1]])
    square("via2", COLUMN["vcp"], vcp_y)
    line(x1_y, [pair[0].strips[1], pair[-1].strips[1], cascode[0].strips[0], cascode[-1].strips[0]])
    line(x2_y, [pair[1].strips[1], pair[2].strips[1], cascode[1].strips[0], cascode[2].strips[0]])
    line(m1_y, [COLUMN["m1"], cascode[-1].strips[1]])
    line(out_y, [cascode[1].strips[1], PRE_X])
    line(vcn_y, [COLUMN["vcn"], m16.strips[1]])
    for net, y in (("m1", m1_y), ("vcn", vcn_y)):
        square("via2", COLUMN[net], y)
    square("via2", PRE_X, out_y)

    nmos_right = inn_x + 1.5
    nmos_top = m1_y + 1.1
    ring(RING_LEFT, NB, nmos_right, nmos_top, "ptap")
    substrate_taps(RING_LEFT, nmos_right)
    ota_edges["nmos_right"] = nmos_right

    # P1: cascodes M6 (a) and M7 (b) as eight single-finger units, then M12, M13, M14, M15; gates on vcp
    pmos_bottom = nmos_top + 1.5
    p1_top = pmos_bottom + 8.9
    unit_xs = [DEVICE_X + 2.4 * index for index in range(len(PATTERN))]
    p1 = [Mos("pmosHV", 5, 0.5, 1, x, p1_top - 5) for x in unit_xs]
    m12 = Mos("pmosHV", 5, 0.5, 1, unit_xs[-1] + 2.6, p1_top - 5)
    m13 = Mos("pmosHV", 1, 1.2, 1, m12.x1 + 1.07, p1_top - 1)
    m14 = Mos("pmosHV", 1, 1.2, 1, m13.x1 + 1.07, p1_top - 1)
    m15 = Mos("pmosHV", 5, 0.5, 1, m14.x1 + 1.07, p1_top - 5)
    vcp_bar = p1_top + 0.65
    p1_gates = [gate for device in p1 + [m12, m13, m14, m15] for gate in device.gates]
    extend_gates(p1_gates, p1_top - 0.2, vcp_bar)
    gate_bar(p1_gates, vcp_bar, [m12.strips[1], DEVICE_X - 0.8])
    strip_to(m12, 1, vcp_bar, via=False)  # diode
    hwire("metal2", vcp_bar, COLUMN["vcp"], DEVICE_X - 0.8)
    square("via1", DEVICE_X - 0.8, vcp_bar)
    square("via2", COLUMN["vcp"], vcp_bar)

    b4 = {"m1": pmos_bottom + 1.3, "out": pmos_bottom + 2.0, "vcn": pmos_bottom + 2.7}
    b5 = {"vdd": p1_top + 1.35, "y14": p1_top + 2.05, "y12": p1_top + 2.75, "y2": p1_top + 3.45,
          "y1": p1_top + 4.15}
    for device, s in zip(p1, PATTERN):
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
    p2_bottom = p1_top + 5.5
    p2 = [Mos("pmosHV", 4, 1, 1, x, p2_bottom) for x in unit_xs]
    pmos_top = p2[0].y1 + 1.7
    m1_bar = p2_bottom - 0.65
    p2_gates = [gate for device in p2 for gate in device.gates]
    extend_gates(p2_gates, m1_bar, p2_bottom + 0.2)
    gate_bar(p2_gates, m1_bar, [DEVICE_X - 0.8])
    hwire("metal2", m1_bar, COLUMN["m1"], DEVICE_X - 0.8)
    square("via1", DEVICE_X - 0.8, m1_bar)
    square("via2", COLUMN["m1"], m1_bar)
    for device, s in zip(p2, PATTERN):
        strip_to(device, 0, pmos_top - 0.25, via=False)
        strip_to(device, 1, b5["y1"] if s == "a" else b5["y2"])

    pmos_right = m15.x1 + 1.5
    line(b5["y1"], [p1[0].strips[0], p2[-1].strips[1]])
    line(b5["y2"], [p1[1].strips[0], p2[-2].strips[1]])
    line(b5["y12"], [m12.strips[0], m13.strips[1]])
    line(b5["y14"], [m14.strips[1], m15.strips[0]])
    line(b5["vdd"], [m13.strips[0], pmos_right - 0.25])
    square("via1", pmos_right - 0.25, b5["vdd"])
    line(b4["m1"], [COLUMN["m1"], p1[-1].strips[1]])
    line(b4["out"], [p1[1].strips[1], PRE_X])
    line(b4["vcn"], [COLUMN["vcn"], m15.strips[1]])
    for net in ("m1", "vcn"):
        square("via2", COLUMN[net], b4[net])
    square("via2", PRE_X, b4["out"])

    ring(RING_LEFT, pmos_bottom, pmos_right, pmos_top, "ntap")
    label("vdd", "metal1", RING_LEFT + 0.25, pmos_top - 3.0)
    ota_edges.update(pmos_right=pmos_right, pmos_top=pmos_top, pre_top=b4["out"])

    # metal3 columns
    vwire("metal3", COLUMN["m1"], m1_y, m1_bar)
    vwire("metal3", COLUMN["vcn"], vcn_y, b4["vcn"])
    vwire("metal3", COLUMN["vcp"], vcp_y, vcp_bar)


def substrate_taps(left, right):
    """Via1 row from a substrate ring's bottom side to the vss bus under it."""
    count = int((right - left - 1.0) / 0.5)
    for index in range(count):
        square("via1", left + 0.7 + 0.5 * index, BUS_Y["vss"])
    bus_taps["vss"] += [left, right]


# Clamp switch
#
# XMcn in a substrate ring on the vss bus and XMcp in a well ring above it, both right of the OTA. Their inn
# strips drop on one metal3 line to the inn bus, their pre strips reach the pre column on metal4, and their
# gate lines leave to the right, away from inn.

def switch(kind, w, l, x, y, gate_net):
    device = Mos(kind, w, l, 1, x, y)
    middle = y + w / 2
    inn_strip, pre_strip = device.strips
    for strip in device.strips:
        rect("metal1", strip - 0.105, middle - 0.145, strip + 0.105, middle + 0.145)
    stack(inn_strip, middle, 1, 3)
    stack(pre_strip, middle, 1, 4)
    hwire("metal4", middle, pre_strip, PRE_X, width=0.3)
    square("via3", PRE_X, middle)
    x1, x2 = device.gates[0]
    gate = (x1 + x2) / 2
    rect("gatpoly", x1, y - 0.6, x2, y)
    square("cont", gate, y - 0.38)
    rect("metal1", gate - 0.13, y - 0.6, gate + 0.13, y - 0.2)
    stack(gate, y - 0.4, 1, 2)
    hwire("metal2", y - 0.4, gate, PRE_X + 2.5, width=0.3)
    label(gate_net, "metal2", PRE_X + 2.3, y - 0.4)
    return inn_strip, middle


def clamp_switch():
    left = ota_edges["nmos_right"] + 3.0
    right = left + 4.6
    n_y = NB + 2.0
    inn_x, _ = switch("nmosHV", 1, 0.45, left + 1.8, n_y, "clamp")
    ring(left, NB, right, n_y + 2.8, "ptap")
    substrate_taps(left, right)

    well_bottom = n_y + 2.8 + 3.0
    p_y = well_bottom + 2.0
    _, p_middle = switch("pmosHV", 1, 0.4, left + 1.8, p_y, "clamp_b")
    well_top = p_y + 2.8
    ring(left, well_bottom, right, well_top, "ntap")
    vwire("metal3", inn_x, p_middle, BUS_Y["inn"])
    square("via2", inn_x, BUS_Y["inn"])
    bus_taps["inn"].append(inn_x)

    # The well ring takes vdd from the OTA's well ring on metal3, clear of the pre column.
    vdd_x = right - 0.25
    stack(vdd_x, well_top - 0.25, 1, 3)
    vwire("metal3", vdd_x, well_top - 0.25, ota_edges["pmos_top"] - 0.25)
    hwire("metal3", ota_edges["pmos_top"] - 0.25, ota_edges["pmos_right"] - 0.25, vdd_x)
    stack(ota_edges["pmos_right"] - 0.25, ota_edges["pmos_top"] - 0.25, 1, 3)


# Output load Cc right of the pre column: top plate to the column, bottom plate to the vss bus

CC_X, CC_Y = 86.0, NB + 2.0


def output_cap():
    top_tab, bottom_tab = cmim_unit(CC_X, CC_Y)
    hwire("metal4", top_tab[1], top_tab[0] + 0.15, PRE_X)
    square("via3", PRE_X, top_tab[1])
    vwire("metal4", bottom_tab[0], bottom_tab[1], BUS_Y["vss"], width=0.3)
    stack(bottom_tab[0], BUS_Y["vss"], 2, 4)
    bus_taps["vss"].append(bottom_tab[0])


def pre_column():
    vwire("metal3", PRE_X, min(pre_low), ota_edges["pre_top"])
    label("pre", "metal3", PRE_X, NB + 15.0)


def buses():
    for net, taps in bus_taps.items():
        hwire("metal2", BUS_Y[net], min(taps) - 0.3, max(taps) + 0.3, width=0.5)
    label("col", "metal2", min(bus_taps["col"]), BUS_Y["col"])
    label("vss", "metal2", min(bus_taps["vss"]), BUS_Y["vss"])


cap_array()
ota()
clamp_switch()
output_cap()
pre_column()
buses()

write(GDS, PNG)
