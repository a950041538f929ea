"""Kersamp preamplifier layout: writes build/layout/preamp.gds and doc/preamp_layout.png."""

import os

from draw import ROOT, CapArray, Mos, cmim_unit, gate_tab, hwire, label, rect, ring, square, stack, start, vwire, write
from ota import telescopic_ota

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


ARRAY = CapArray(ARRAY_X, ARRAY_Y, PITCH_X, PITCH_Y, INNER)
PRE_X = ARRAY.slot_x(3, 0)
pre_low = []


def cap_array():
    tracks = ARRAY.place(PLATES, TRACK_CHANNEL)

    # TopMetal1 straps between neighbouring inn top plates
    for row, names in enumerate(ARRAY.grid):
        for column, (name, neighbour) in enumerate(zip(names, names[1:])):
            top_net = PLATES[name][0]
            if top_net in TOP_NETS and PLATES[neighbour][0] == top_net:
                y = ARRAY.unit_y(row)
                rect("topmetal1", ARRAY.unit_x(column) + 17.0, y + 16.0, ARRAY.unit_x(column + 1) + 1.0, y + 17.64)

    for channel, net, x, stubs in ARRAY.route(tracks, TOP_NETS):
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
# The shared telescopic OTA, its cascodes offset from the pair and both gate contacts on their bars, so inn
# drops straight to its bus below. The pre column on the right, which rises from Cf's bottom plate, takes
# both halves of the output.

OX = 31.6
COLUMN = {"m1": OX + 0.6, "vcn": OX + 1.4, "vcp": OX + 2.2}
RING_LEFT = OX + 4.0
DEVICE_X = OX + 6.0
OTA_SIZES = {
    "m10": (4, 2, 1), "m5": (36, 2, 4), "pair": (16, 2, 2), "m17": (0.5, 3, 1), "m16": (2.5, 1, 1),
    "cascode": (5, 1, 1), "p1": (5, 0.5, 1), "m13": (1, 1.2, 1), "p2": (4, 1, 1),
}
ota_edges = {}


def ota():
    pair_x = [DEVICE_X + 5.5 + 6.0 * index for index in range(4)]
    ota_edges.update(telescopic_ota(OX, NB, NB + 10.8, OTA_SIZES, COLUMN, PRE_X, "abbaabba", 2.4,
                                    pair_x=pair_x, cascode_shift=1.69))
    vref_x, vref_y = ota_edges["inp"]
    stack(vref_x, vref_y, 1, 2)
    hwire("metal2", vref_y, vref_x, vref_x + 4.0)
    label("vref", "metal2", vref_x + 3.8, vref_y)
    inn_x, inn_y = ota_edges["inn"]
    stack(inn_x, inn_y, 1, 4)
    vwire("metal4", inn_x, inn_y, BUS_Y["inn"], width=0.3)
    stack(inn_x, BUS_Y["inn"], 2, 4)
    bus_taps["inn"].append(inn_x)

    substrate_taps(RING_LEFT, ota_edges["nmos_right"])
    label("vdd", "metal1", RING_LEFT + 0.25, ota_edges["pmos_top"] - 3.0)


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
    gate = gate_tab(device.gates, y)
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
    vwire("metal3", PRE_X, min(pre_low), ota_edges["out_top"])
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
