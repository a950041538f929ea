"""Kersamp integrator core layout: writes build/layout/int_core.gds and doc/int_core_layout.png."""

import os

from draw import (ROOT, CapArray, Mos, cmim_cell, db, gate_tab, hwire, label, rect, ring, square, stack, start, vwire,
                  write)
from ota import telescopic_ota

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


ARRAY = CapArray(ARRAY_X, ARRAY_Y, PITCH_X, PITCH_Y, INNER)
cmim = cmim_cell()


def cap_array():
    tracks = ARRAY.place(PLATES)
    for channel, net, x, stubs in ARRAY.route(tracks, TOP_NETS):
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
    return [(ARRAY.unit_x(channel) - 6.6, ARRAY.unit_x(channel) - 1.8) for channel in range(1, 9)]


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
SWITCH_RING = (ARRAY.slot_x(0, 2) - 0.25, 15.5, None, 27.1)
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
    gate = gate_tab(device.gates, SWITCH_Y)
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
# The shared telescopic OTA with its input pair on the tail's finger pitch. Metal4 risers on the right take
# vg and vref to the main buses, and the out column on the left takes out up past the array's buses.

OX = 84.0
OTA_BOTTOM = -38.0
RING_LEFT = OX + 4.0
COLUMN = {"m1": OX + 0.6, "out": OX + 1.4, "vcn": OX + 2.2, "vcp": OX + 3.0}
OTA_SIZES = {
    "m10": (4, 2, 1), "m5": (52, 2, 8), "pair": (20, 1, 2), "m17": (0.5, 2, 1), "m16": (4.7, 1, 1),
    "cascode": (14, 1, 2), "p1": (8, 0.5, 1), "m13": (2, 2, 1), "p2": (8, 0.5, 1),
}
CC_X, CC_Y = 60.0, -30.0


def ota():
    edges = telescopic_ota(OX, OTA_BOTTOM, -29.7, OTA_SIZES, COLUMN, COLUMN["out"], "abbaabbaabba", 1.8,
                           contact_depth=(5.9, 3.5))
    for net, pin in (("vref", "inp"), ("vg", "inn")):
        x, y = edges[pin]
        stack(x, y, 1, 4)
        vwire("metal4", x, y, BUS_Y[net], width=0.3)
        stack(x, BUS_Y[net], 2, 4)
        bus_taps[net].append(x)
    vdd_taps(RING_LEFT, edges["pmos_right"])

    vwire("metal3", COLUMN["out"], CC_Y + 9.3, BUS_Y["out"])
    square("via2", COLUMN["out"], BUS_Y["out"])
    bus_taps["out"].append(COLUMN["out"])

    # vss from the array's bus down to the substrate ring
    vss_x = edges["nmos_right"] - 0.25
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
