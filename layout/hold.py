"""Kersamp hold layout: writes build/layout/hold.gds and doc/hold_layout.png."""

import os
from types import SimpleNamespace

from draw import (ROOT, boxes, cmim_cell, db, gate_tab, hwire, label, layout, rect, ring, square, stack, start,
                  strip_to, vwire, write)

GDS = os.path.join(ROOT, "build/layout/hold.gds")
PNG = os.path.join(ROOT, "doc/hold_layout.png")
top = start("hold")


# Hold capacitors
#
# The four 0.5 pF units form a 2 x 2 common centroid inside a ring of dummies. Bottom plates (Metal5) are
# strapped into one vss mesh. The two left columns bring their top plate out on the right and the two right
# columns on the left, so both inner columns meet in the centre channel, which carries vh_rst, a vss shield
# and vh_sig down to the switches on Metal3. The diagonal units must cross the other net once. Both crossings
# have the same length on Metal5, 5.5 um apart, over a vss patch on Metal4.
#
# A TopMetal1 shield on vss runs between every two rows and down every inner channel. Without it the
# extraction puts 1.4 fF between the held nodes at this pitch, so vh_rst would follow about 0.13% of
# vh_sig's move from the previous read's level at the signal hold.

UNIT = 18.2
PITCH_X, PITCH_Y = 30.0, 22.6
CENTER = 0.0
ARRAY_Y = 18.2
INNER = [
    "rst sig".split(),
    "sig rst".split(),
]
TOP_PLATE = {"rst": "vh_rst", "sig": "vh_sig", "dummy": "vss"}
TRACK_X = {"vh_rst": CENTER - 1.78, "vss": CENTER, "vh_sig": CENTER + 1.78}
SHIELD_HALF = 1.2
TAB_Y = 16.0
LOWERED_TAB = 5.5

cmim = cmim_cell()


def unit_x(column):
    return CENTER - UNIT / 2 - PITCH_X * (1.5 - column)


def unit_y(row):
    return ARRAY_Y + PITCH_Y * row


def array_map():
    size = len(INNER) + 2
    return [["dummy" if row in (0, size - 1) or column in (0, size - 1) else INNER[row - 1][column - 1]
             for column in range(size)] for row in range(size)]


def top_tab(x, y, right, short):
    """Top-plate tab on the unit's left or right edge, landing on a Metal5 pad; returns the pad's via x."""
    def span(x1, x2):
        return (x + UNIT - x2, x + UNIT - x1) if right else (x + x1, x + x2)

    left, right_edge = span(-2.23, 1.0)
    rect("topmetal1", left, y, right_edge, y + 1.64)
    left, right_edge = span(-2.0, -1.2)
    rect("metal5", left, y, right_edge, y + 1.64)
    left, right_edge = span(-1.81, -1.39)
    rect("topvia1", left, y + 0.61, right_edge, y + 1.03)
    if short:
        # dummy: the pad joins the unit's own bottom plate
        left, right_edge = span(-1.2, -0.6)
        rect("metal5", left, y, right_edge, y + 1.64)
        return None
    return x + UNIT + 1.6 if right else x - 1.6


def stub(y, x, track):
    """Metal5 from a tab's pad to its track, over a vss patch on Metal4 where it crosses the other tracks."""
    hwire("metal5", y, x, track, width=0.4)
    stack(track, y, 3, 5)
    crossed = [other for other in TRACK_X.values() if min(x, track) < other < max(x, track)]
    if crossed:
        rect("metal4", min(crossed) - 0.45, y - 0.5, max(crossed) + 0.45, y + 0.5)
        square("via3", TRACK_X["vss"], y)


def cap_array():
    grid = array_map()
    size = len(grid)
    for row in range(size):
        for column in range(size):
            x, y = unit_x(column), unit_y(row)
            top.insert(db.DCellInstArray(cmim.cell_index(), db.DTrans(db.DVector(x, y))))
            kind = grid[row][column]
            right = column < size // 2
            tab_y = y + TAB_Y
            if kind == "rst" and row == size - 2:
                tab_y -= LOWERED_TAB
            via_x = top_tab(x, tab_y, right, kind == "dummy")
            if via_x is not None:
                net = TOP_PLATE[kind]
                stub(tab_y + 0.3, via_x, TRACK_X[net])

            # bottom-plate straps to the right and upper neighbours
            middle_x, middle_y = x + UNIT / 2, y + UNIT / 2
            if column < size - 1:
                rect("metal5", x + UNIT + 0.6, middle_y - 0.6, x + PITCH_X - 0.6, middle_y + 0.6)
            if row < size - 1:
                rect("metal5", middle_x - 0.6, y + UNIT + 0.6, middle_x + 0.6, y + PITCH_Y - 0.6)

    shields(size)

    track_top = unit_y(size - 2) + TAB_Y + 0.3
    for net in ("vh_rst", "vh_sig"):
        vwire("metal3", TRACK_X[net], VH_Y["pmos"], track_top)
    rect("metal3", CENTER - SHIELD_HALF, NMOS_RING[3] - 0.45, CENTER + SHIELD_HALF, track_top + 0.2)
    stack(TRACK_X["vss"], NMOS_RING[3] - 0.25, 1, 3)

    # mesh down to the substrate ring, one strap a side
    for side in (-1, 1):
        x = CENTER + side * 6.0
        stack(x, NMOS_RING[3] - 0.25, 1, 5)
        rect("metal5", x - 0.5, NMOS_RING[3] - 0.55, x + 0.5, ARRAY_Y)


def shields(size):
    half = 0.82
    left, right = unit_x(0), unit_x(size - 1) + UNIT
    bottom, top_edge = unit_y(0), unit_y(size - 1) + UNIT
    for row in range(size - 1):
        y = unit_y(row) + (UNIT + PITCH_Y) / 2
        rect("topmetal1", left, y - half, right, y + half)
        for column in range(size):
            x = unit_x(column) + UNIT / 2
            rect("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    for column in range(size - 1):
        x = unit_x(column) + (UNIT + PITCH_X) / 2
        rect("topmetal1", x - half, bottom, x + half, top_edge)
        for row in range(size):
            y = unit_y(row) + UNIT / 2
            rect("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)


# Transmission gates
#
# The reset TG is on the left and the signal TG its mirror image on the right, NMOS above in a substrate
# ring and PMOS below in a well ring. Outer strips are the held nodes, under their tracks, so that the two
# held nodes are kept apart by out. Inner strips are out, joined across the middle on Metal2 and between the
# rows by a Metal3 column on the centre line. Each gate leaves outwards on Metal2 to its strobe pin.

OUTER_EDGE = 1.93
RING_HALF = 8.0
PMOS_RING = (CENTER - RING_HALF, 0.0, CENTER + RING_HALF, 6.8)
NMOS_RING = (CENTER - RING_HALF, 9.8, CENTER + RING_HALF, 15.6)
DEVICE_Y = {"pmos": 2.0, "nmos": 11.8}
VH_Y = {"pmos": 4.6, "nmos": 13.4}
OUT_Y = {"pmos": 5.4, "nmos": 14.2}
PIN_X = RING_HALF + 1.5


def device(kind, w, l, x, y, mirror):
    """A single-finger SG13_dev MOS with its active's left edge at x, mirrored about its own centre if asked."""
    cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": 1})
    active = db.Region(cell.begin_shapes_rec(layout.layer(1, 0))).bbox().to_dtype(layout.dbu)
    if mirror:
        trans = db.DTrans(db.DTrans.M90, db.DVector(x + active.right + active.left, y))
    else:
        trans = db.DTrans(db.DVector(x, y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    strips = sorted((trans * box.center()).x for box in boxes(cell, "metal1"))
    gates = sorted(((trans * box).left, (trans * box).right) for box in boxes(cell, "gatpoly"))
    return SimpleNamespace(strips=strips, gates=gates,
                           x0=x, x1=x + active.width(), y0=y + active.bottom, y1=y + active.top)


def gate_contact(gates, y, side, net):
    x = gate_tab(gates, y)
    square("via1", x, y - 0.4)
    pin = CENTER + side * PIN_X
    hwire("metal2", y - 0.4, x, pin)
    label(net, "metal2", pin, y - 0.4)


def transmission_gates():
    for row, kind, w, l in (("nmos", "nmosHV", 1, 0.45), ("pmos", "pmosHV", 2, 0.4)):
        y = DEVICE_Y[row]
        outs = []
        for side, net in ((-1, "rst"), (1, "sig")):
            width = 1.13 if row == "nmos" else 1.08
            x = CENTER - OUTER_EDGE if side < 0 else CENTER + OUTER_EDGE - width
            mos = device(kind, w, l, x, y, mirror=side > 0)
            inner, outer = (1, 0) if side < 0 else (0, 1)
            strip_to(mos, outer, VH_Y[row], via=False)
            stack(mos.strips[outer], VH_Y[row], 1, 3)
            strip_to(mos, inner, OUT_Y[row])
            outs.append(mos.strips[inner])
            strobe = f"hold_{net}" if row == "nmos" else f"hold_{net}_b"
            gate_contact(mos.gates, y, side, strobe)
        hwire("metal2", OUT_Y[row], outs[0], outs[1])
        square("via2", CENTER, OUT_Y[row])
    vwire("metal3", CENTER, OUT_Y["pmos"], OUT_Y["nmos"])
    label("out", "metal2", CENTER - 0.5, OUT_Y["nmos"])

    ring(*NMOS_RING, "ptap")
    ring(*PMOS_RING, "ntap")
    label("vss", "metal1", NMOS_RING[0] + 0.25, (NMOS_RING[1] + NMOS_RING[3]) / 2)
    label("vdd", "metal1", PMOS_RING[0] + 0.25, (PMOS_RING[1] + PMOS_RING[3]) / 2)


transmission_gates()
cap_array()
label("vh_rst", "metal3", TRACK_X["vh_rst"], ARRAY_Y - 1.0)
label("vh_sig", "metal3", TRACK_X["vh_sig"], ARRAY_Y - 1.0)

write(GDS, PNG)
