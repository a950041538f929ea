"""Drawing primitives shared by the Kersamp layout scripts, on the kit's SG13_dev PCells."""

import os
import sys

PDK_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[0:0] = [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0),
    "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}
TEXT = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25)}
VIA = {"cont": 0.16, "via1": 0.19, "via2": 0.19, "via3": 0.19, "via4": 0.19, "topvia1": 0.42}

layout = db.Layout()
layout.dbu = 0.001
top = None


def start(name):
    """Open the top cell that every primitive below draws into."""
    global top
    top = layout.create_cell(name)
    return top


# Drawing primitives

def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y):
    half = VIA[layer] / 2
    rect(layer, x - half, y - half, x + half, y + half)


def hwire(layer, y, x1, x2, width=0.4):
    rect(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(layer, x, y1, y2, width=0.4):
    rect(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def stack(x, y, low, high):
    """Vias from metal `low` to metal `high` at one point, with a landing pad on every metal between."""
    for level in range(low, high):
        square(f"via{level}", x, y)
        if level > low:
            rect(f"metal{level}", x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def label(text, layer, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


# Devices

def boxes(cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
    return [shape.bbox().to_dtype(layout.dbu) for shape in region.each()]


class Mos:
    """A placed SG13_dev PCell with its source/drain strips and gate fingers in absolute um."""

    def __init__(self, kind, w, l, ng, x, y):
        cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": ng})
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
        strips, gates = boxes(cell, "metal1"), boxes(cell, "gatpoly")
        self.strips = sorted(x + box.center().x for box in strips)
        self.gates = sorted((x + box.left, x + box.right) for box in gates)
        active = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["activ"]))).bbox().to_dtype(layout.dbu)
        self.x0, self.x1 = x + active.left, x + active.right
        self.y0, self.y1 = y + active.bottom, y + active.top


def strip_to(device, index, y, via=True):
    """Extend one source/drain strip in metal1 to height y and, unless told otherwise, drop a via to metal2 there."""
    x = device.strips[index]
    y_from = device.y1 if y > device.y1 else device.y0
    rect("metal1", x - 0.08, y_from, x + 0.08, y)
    rect("metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    if via:
        square("via1", x, y)


def gate_bar(gates, y, contacts):
    """Poly bar at height y joining the given gate fingers, with poly contacts and metal1 pads at x in contacts."""
    left = min([gate[0] for gate in gates] + [x - 0.2 for x in contacts])
    right = max([gate[1] for gate in gates] + [x + 0.2 for x in contacts])
    rect("gatpoly", left, y - 0.2, right, y + 0.2)
    for x in contacts:
        square("cont", x, y)
        rect("metal1", x - 0.13, y - 0.2, x + 0.13, y + 0.2)


def gate_tab(gates, y):
    """Poly tab under a single gate finger whose device sits at height y, with its contact and metal1 pad.

    Returns the finger's centre x; the pad's centre is at y - 0.4.
    """
    x1, x2 = gates[0]
    x = (x1 + x2) / 2
    rect("gatpoly", x1, y - 0.6, x2, y)
    square("cont", x, y - 0.38)
    rect("metal1", x - 0.13, y - 0.6, x + 0.13, y - 0.2)
    return x


def extend_gates(gates, y_from, y_to):
    for x1, x2 in gates:
        rect("gatpoly", x1, y_from, x2, y_to)


def ring(x1, y1, x2, y2, kind, width=0.5):
    """Substrate (ptap) or well (ntap) guard ring of active, contacts and metal1, outer edge on the given box."""
    sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2), (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)]
    for side in sides:
        rect("activ", *side)
        rect("metal1", *side)
        if kind == "ptap":
            rect("psd", side[0] - 0.1, side[1] - 0.1, side[2] + 0.1, side[3] + 0.1)
    pitch = 0.36
    for xa, ya, xb, yb in sides:
        horizontal = xb - xa > yb - ya
        length = (xb - xa) if horizontal else (yb - ya)
        count = int((length - 0.6) / pitch)
        start = (length - (count - 1) * pitch) / 2
        for index in range(count):
            if horizontal:
                square("cont", xa + start + index * pitch, (ya + yb) / 2)
            else:
                square("cont", (xa + xb) / 2, ya + start + index * pitch)
    if kind == "ntap":
        rect("nwell", x1 - 0.5, y1 - 0.5, x2 + 0.5, y2 + 0.5)
    inset = width + 0.3
    rect("tgo", x1 + inset, y1 + inset, x2 - inset, y2 - inset)
    if kind == "ntap":
        rect("psd", x1 + inset, y1 + inset, x2 - inset, y2 - inset)


def write(gds, png, width=900, height=800):
    """Write the GDS and a small picture of it for the documents."""
    import klayout.lay as lay

    os.makedirs(os.path.dirname(gds), exist_ok=True)
    layout.write(gds)
    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(png, width, height)


# Capacitor units

CMIM_UNIT = 18.2
cmim = None


def cmim_cell():
    """The 0.5 pF cap_cmim PCell, made once for the whole layout."""
    global cmim
    if cmim is None:
        cmim = layout.create_cell("cmim", "SG13_dev", {"w": f"{CMIM_UNIT}u", "l": f"{CMIM_UNIT}u"})
    return cmim


def cmim_unit(x, y):
    """One 0.5 pF cap_cmim unit with its top-plate tab on the upper left and its bottom-plate tab on the lower right.

    Returns the Metal4 landing points of the two tabs, top plate first.
    """
    top.insert(db.DCellInstArray(cmim_cell().cell_index(), db.DTrans(db.DVector(x, y))))
    rect("topmetal1", x - 2.23, y + 16.0, x + 1.0, y + 17.64)
    rect("metal5", x - 2.0, y + 16.0, x - 1.2, y + 17.64)
    rect("topvia1", x - 1.81, y + 16.61, x - 1.39, y + 17.03)
    square("via4", x - 1.6, y + 16.3)
    rect("metal5", x + 18.0, y + 1.2, x + 19.6, y + 2.4)
    square("via4", x + 19.2, y + 1.8)
    return (x - 1.6, y + 16.3), (x + 19.2, y + 1.8)


class CapArray:
    """cmim units on a grid, the inner block inside a ring of dummies, with a routing channel left of every column.

    Every unit has its top-plate tab on its left and its bottom-plate tab on its right, so a channel carries the
    bottom-plate nets of the column on its left, a vss track, then the top-plate nets of the column on its right.
    """

    def __init__(self, x, y, pitch_x, pitch_y, inner):
        self.x, self.y, self.pitch_x, self.pitch_y = x, y, pitch_x, pitch_y
        columns, rows = len(inner[0]) + 2, len(inner) + 2
        self.grid = [["dummy" if row in (0, rows - 1) or column in (0, columns - 1) else inner[row - 1][column - 1]
                      for column in range(columns)] for row in range(rows)]

    def unit_x(self, column):
        return self.x + self.pitch_x * column

    def unit_y(self, row):
        return self.y + self.pitch_y * row

    def slot_x(self, channel, slot):
        return self.unit_x(channel) - 6.0 + 0.8 * slot

    def place(self, plates, track_channel=None):
        """Draw every unit and collect its tabs' metal4 stubs by channel and net.

        A top-plate net named in track_channel is taken down in that channel only; its other tabs get a landing pad.
        """
        track_channel = track_channel or {}
        tracks = {}
        for row, names in enumerate(self.grid):
            for column, name in enumerate(names):
                top_tab, bottom_tab = cmim_unit(self.unit_x(column), self.unit_y(row))
                top_net, bottom_net = plates[name]
                if track_channel.get(top_net, column) == column:
                    tracks.setdefault((column, top_net), []).append((top_tab[1], top_tab[0] + 0.15))
                else:
                    rect("metal4", top_tab[0] - 0.2, top_tab[1] - 0.2, top_tab[0] + 0.2, top_tab[1] + 0.2)
                tracks.setdefault((column + 1, bottom_net), []).append((bottom_tab[1], bottom_tab[0]))
        return tracks

    def route(self, tracks, top_nets):
        """Draw the stubs onto their channel tracks and yield channel, net, track x and stubs for the risers.

        Bottom-plate nets take slots from 0, vss slot 2 (or the next free one), top-plate nets the slots after it.
        """
        for channel in range(len(self.grid[0]) + 1):
            nets = sorted({net for (index, net) in tracks if index == channel})
            bottoms = [net for net in nets if net != "vss" and net not in top_nets]
            tops = [net for net in nets if net in top_nets]
            shield = max(2, len(bottoms))
            slots = {net: slot for slot, net in enumerate(bottoms)}
            slots["vss"] = shield
            slots.update({net: shield + 1 + slot for slot, net in enumerate(tops)})
            if max(slots.values()) > 5:
                raise ValueError(f"channel {channel} needs {len(slots)} tracks, it holds 6")
            for net, slot in slots.items():
                x = self.slot_x(channel, slot)
                stubs = tracks[(channel, net)]
                for y, end in stubs:
                    hwire("metal4", y, x, end, width=0.4)
                    square("via3", x, y)
                yield channel, net, x, stubs
