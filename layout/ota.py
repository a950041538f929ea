"""Telescopic-cascode OTA of the integrator and the preamp, drawn from each cell's sizes and origin."""

from draw import Mos, extend_gates, gate_bar, hwire, label, rect, ring, square, strip_to, vwire

SIDE = "abba"


def line(y, xs):
    hwire("metal2", y, min(xs), max(xs))


def top_aligned(kind, size, x, top):
    w, l, ng = size
    return Mos(kind, w, l, ng, x, top - w / ng)


def telescopic_ota(origin_x, bottom, n1_top, sizes, columns, out_x, pattern, unit_pitch, pair_x=None, cascode_shift=0.0,
                      contact_depth=None):
    """Draw the OTA right of origin_x, with its substrate ring from y = bottom and the top of its N1 row at n1_top.

    NMOS rows from the bottom are the tail and bias mirror (N1), the input pair (N2), and the cascodes and their
    bias (N3). The PMOS rows above are the cascodes and bias (P1) and the mirror (P2). Strips run into routing
    bands between the rows, which hold one metal2 line per net, and metal3 columns left of the rings join the
    bands for m1, vcn and vcp. Both out bands end at out_x, where the cell picks out up.

    sizes gives (w, l, ng) for m10 (also M11), m5, pair, m17, m16, cascode, p1 (the M6 and M7 units, M12 and
    M15), m13 (also M14) and p2. Without pair_x the pair sits on the tail's finger pitch. Without contact_depth
    the inp and inn gate contacts sit on their gate bars, otherwise that far below the pair's top edge.
    Returns the two gate contacts and the rings' edges.
    """
    ring_left, device_x = origin_x + 4.0, origin_x + 6.0

    # N1: bias mirror M10, M11 for the PMOS cascode bias, tail M5; sources into the ring below
    m10 = top_aligned("nmosHV", sizes["m10"], device_x, n1_top)
    m11 = top_aligned("nmosHV", sizes["m10"], m10.x1 + 1.0, n1_top)
    m5 = top_aligned("nmosHV", sizes["m5"], m11.x1 + 1.0, n1_top)
    bar = n1_top + 0.65
    n1_gates = m10.gates + m11.gates + m5.gates
    extend_gates(n1_gates, n1_top, bar)
    gate_bar(n1_gates, bar, [m10.strips[1]])
    strip_to(m10, 1, bar, via=False)  # diode
    label("ib", "metal1", m10.strips[1], n1_top - 2.0)
    for device, strips in ((m10, [0]), (m11, [0]), (m5, range(0, len(m5.strips), 2))):
        for index in strips:
            strip_to(device, index, bottom + 0.25, via=False)

    vcp_y, tail_y = n1_top + 1.35, n1_top + 2.05
    for index in range(1, len(m5.strips), 2):
        strip_to(m5, index, tail_y)
    strip_to(m11, 1, vcp_y)

    # N2: input pair ABBA, M1 gates (inp) on the lower bar and M2 gates (inn) on the upper bar.
    # On the tail's pitch the pair's drains sit over the tail's drains, so that the two rows' vias on the
    # tail line never meet.
    pair_bottom = n1_top + 3.4
    if pair_x is None:
        pitch = m5.strips[1] - m5.strips[0]
        pair_x = [m5.strips[1] - 1.53 + 2 * pitch * index for index in range(4)]
    pair = [Mos("nmosHV", *sizes["pair"], x, pair_bottom) for x in pair_x]
    n2_top = pair[0].y1
    a_gates = [gate for device, s in zip(pair, SIDE) if s == "a" for gate in device.gates]
    b_gates = [gate for device, s in zip(pair, SIDE) if s == "b" for gate in device.gates]
    inp_bar, inn_bar = pair_bottom - 0.65, n2_top + 0.65
    extend_gates(a_gates, inp_bar, pair_bottom)
    extend_gates(b_gates, n2_top, inn_bar)
    gate_bar(a_gates, inp_bar, [])
    gate_bar(b_gates, inn_bar, [])

    # Gate contacts right of the pair, on a poly leg where they sit below the pair's top
    right = pair[-1].x1
    contacts = {}
    for index, (net, gates, bar, contact_x) in enumerate((("inp", a_gates, inp_bar, right + 1.2),
                                                          ("inn", b_gates, inn_bar, right + 2.3))):
        rect("gatpoly", max(x2 for _, x2 in gates) - 0.2, bar - 0.2, contact_x + 0.2, bar + 0.2)
        y = bar
        if contact_depth is not None:
            y = n2_top - contact_depth[index]
            rect("gatpoly", contact_x - 0.2, bar, contact_x + 0.2, y + 0.2 if y > bar else y - 0.2)
        square("cont", contact_x, y)
        rect("metal1", contact_x - 0.15, y - 0.2, contact_x + 0.15, y + 0.2)
        contacts[net] = (contact_x, y)

    x16_y, x2_y, x1_y = n2_top + 2.05, n2_top + 2.75, n2_top + 3.45
    for device, s in zip(pair, SIDE):
        strip_to(device, 0, tail_y)
        strip_to(device, 2, tail_y)
        strip_to(device, 1, x1_y if s == "a" else x2_y)

    # N3: cascodes M3 (a) and M4 (b) ABBA over the pair, M17 and M16 on the left, all gates on vcn
    n3_bottom = x1_y + 1.35
    m17 = Mos("nmosHV", *sizes["m17"], device_x, n3_bottom)
    m16 = Mos("nmosHV", *sizes["m16"], m17.x1 + 0.67, n3_bottom)
    cascode = [Mos("nmosHV", *sizes["cascode"], x + cascode_shift, n3_bottom) for x in pair_x]
    vcn_bar = n3_bottom - 0.65
    n3_gates = m17.gates + m16.gates + [gate for device in cascode for gate in device.gates]
    extend_gates(n3_gates, vcn_bar, n3_bottom)
    gate_bar(n3_gates, vcn_bar, [m16.strips[1]])
    strip_to(m16, 1, vcn_bar, via=False)  # diode
    strip_to(m17, 0, tail_y)
    strip_to(m17, 1, x16_y)
    strip_to(m16, 0, x16_y)
    line(x16_y, [m17.strips[1], m16.strips[0]])

    # Cascode sources (even strips) on x1 or x2, drains (odd strips) on m1 or out
    n3_top = cascode[0].y1
    vcn_y, out_y, m1_y = n3_top + 0.5, n3_top + 1.2, n3_top + 1.9
    for device, s in zip(cascode, SIDE):
        for index in range(len(device.strips)):
            if index % 2:
                strip_to(device, index, m1_y if s == "a" else out_y)
            else:
                strip_to(device, index, x1_y if s == "a" else x2_y)
    strip_to(m16, 1, vcn_y)

    line(tail_y, [m17.strips[0], pair[-1].strips[2], m5.strips[-2]])
    line(vcp_y, [columns["vcp"], m11.strips[1]])
    square("via2", columns["vcp"], vcp_y)
    for s, y in (("a", x1_y), ("b", x2_y)):
        drains = [device.strips[1] for device, side in zip(pair, SIDE) if side == s]
        sources = [strip for device, side in zip(cascode, SIDE) if side == s for strip in device.strips[0::2]]
        line(y, drains + sources)
    line(m1_y, [columns["m1"], cascode[-1].strips[1]])
    line(out_y, [out_x, cascode[1].strips[1], cascode[2].strips[1]])
    line(vcn_y, [columns["vcn"], m16.strips[1]])
    for net, y in (("m1", m1_y), ("vcn", vcn_y)):
        square("via2", columns[net], y)
    square("via2", out_x, out_y)

    nmos_right = max(m5.x1, contacts["inn"][0]) + 1.5
    nmos_top = m1_y + 1.1
    ring(ring_left, bottom, nmos_right, nmos_top, "ptap")

    # P1: cascodes M6 (a) and M7 (b) as single-finger units, then M12, M13, M14, M15; gates on vcp
    pmos_bottom = nmos_top + 1.5
    p1_top = pmos_bottom + 3.9 + sizes["p1"][0]
    unit_xs = [device_x + unit_pitch * index for index in range(len(pattern))]
    p1 = [top_aligned("pmosHV", sizes["p1"], x, p1_top) for x in unit_xs]
    m12 = top_aligned("pmosHV", sizes["p1"], unit_xs[-1] + 2.6, p1_top)
    m13 = top_aligned("pmosHV", sizes["m13"], m12.x1 + 1.07, p1_top)
    m14 = top_aligned("pmosHV", sizes["m13"], m13.x1 + 1.07, p1_top)
    m15 = top_aligned("pmosHV", sizes["p1"], m14.x1 + 1.07, p1_top)
    vcp_bar = p1_top + 0.65
    p1_gates = [gate for device in p1 + [m12, m13, m14, m15] for gate in device.gates]
    extend_gates(p1_gates, p1_top - 0.2, vcp_bar)
    gate_bar(p1_gates, vcp_bar, [m12.strips[1], device_x - 0.8])
    strip_to(m12, 1, vcp_bar, via=False)  # diode
    hwire("metal2", vcp_bar, columns["vcp"], device_x - 0.8)
    square("via1", device_x - 0.8, vcp_bar)
    square("via2", columns["vcp"], vcp_bar)

    b4 = {"m1": pmos_bottom + 1.3, "out": pmos_bottom + 2.0, "vcn": pmos_bottom + 2.7}
    b5 = {"vdd": p1_top + 1.35, "y14": p1_top + 2.05, "y12": p1_top + 2.75, "y2": p1_top + 3.45,
          "y1": p1_top + 4.15}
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
    p2_bottom = p1_top + 5.5
    p2 = [Mos("pmosHV", *sizes["p2"], x, p2_bottom) for x in unit_xs]
    pmos_top = p2[0].y1 + 1.7
    m1_bar = p2_bottom - 0.65
    p2_gates = [gate for device in p2 for gate in device.gates]
    extend_gates(p2_gates, m1_bar, p2_bottom + 0.2)
    gate_bar(p2_gates, m1_bar, [device_x - 0.8])
    hwire("metal2", m1_bar, columns["m1"], device_x - 0.8)
    square("via1", device_x - 0.8, m1_bar)
    square("via2", columns["m1"], m1_bar)
    for device, s in zip(p2, pattern):
        strip_to(device, 0, pmos_top - 0.25, via=False)
        strip_to(device, 1, b5["y1"] if s == "a" else b5["y2"])

    pmos_right = m15.x1 + 1.5
    line(b5["y1"], [p1[0].strips[0], p2[-1].strips[1]])
    line(b5["y2"], [p1[1].strips[0], p2[-2].strips[1]])
    line(b5["y12"], [m12.strips[0], m13.strips[1]])
    line(b5["y14"], [m14.strips[1], m15.strips[0]])
    line(b5["vdd"], [m13.strips[0], pmos_right - 0.25])
    square("via1", pmos_right - 0.25, b5["vdd"])
    line(b4["m1"], [columns["m1"], p1[-1].strips[1]])
    line(b4["out"], [out_x, p1[1].strips[1], p1[-2].strips[1]])
    line(b4["vcn"], [columns["vcn"], m15.strips[1]])
    for net in ("m1", "vcn"):
        square("via2", columns[net], b4[net])
    square("via2", out_x, b4["out"])

    ring(ring_left, pmos_bottom, pmos_right, pmos_top, "ntap")

    # metal3 columns
    vwire("metal3", columns["m1"], m1_y, m1_bar)
    vwire("metal3", columns["vcn"], vcn_y, b4["vcn"])
    vwire("metal3", columns["vcp"], vcp_y, vcp_bar)

    return {"inp": contacts["inp"], "inn": contacts["inn"], "nmos_right": nmos_right, "pmos_right": pmos_right,
            "pmos_top": pmos_top, "out_top": b4["out"]}
