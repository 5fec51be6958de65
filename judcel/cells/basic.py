"""Taps, fills and static cells of build step 1."""

from judcel import tech as t
from judcel import templates
from judcel.cells import frame
from judcel.templates import rect


def tap_1():
    design = frame.new("judcel_tap_1", 1, implants=False)
    design.place(templates.tap.generate(name="tap", params={}), t.placement, [0, 0])
    return design


def fill_1():
    return frame.new("judcel_fill_1", 1)


def _box(pin):
    (x0, y0), (x1, y1) = pin.xy
    return int(x0), int(y0), int(x1), int(y1)


def inverter(name, nfet_w, pfet_w):
    design = frame.new(name, 3)
    nmos = design.place(templates.mos.generate(name="MN", params={"type": "n", "w": nfet_w, "nf": 1}), t.device, [0, 0])
    pmos = design.place(templates.mos.generate(name="MP", params={"type": "p", "w": pfet_w, "nf": 1}), t.device, [0, 1])
    source_n, drain_n = _box(nmos.pins["C0"]), _box(nmos.pins["C1"])
    source_p, drain_p = _box(pmos.pins["C0"]), _box(pmos.pins["C1"])
    gate_n, gate_p = _box(nmos.pins["G0"]), _box(pmos.pins["G0"])

    # Sources to the rails
    design.append(rect(source_n[0], -t.LI_RAIL_WIDTH // 2, source_n[2], source_n[3], ("li1", "drawing")))
    design.append(rect(source_p[0], source_p[1], source_p[2], t.ROW_HEIGHT + t.LI_RAIL_WIDTH // 2, ("li1", "drawing")))

    # Gate: one poly column with its contact on the A track crossing
    design.append(rect(gate_n[0], gate_n[3], gate_n[2], gate_p[1], ("poly", "drawing")))
    a_at = t.track(1, 5)
    contact = design.place(templates.polycon.generate(name="gate_contact", params={"x": int(a_at[0]), "y": int(a_at[1])}),
                           t.placement, [0, 0])
    frame.pin(design, "A", _box(contact.pins["pad"]), a_at, "input")

    # Output: both drains joined by a bar on the next track, clear of the A pad
    y_at = t.track(2, 5)
    bar_left = _box(contact.pins["pad"])[2] + t.LI_SPACE
    bar_right = max(int(y_at[0]) + t.LI_WIDTH // 2, bar_left + t.LI_WIDTH)
    design.append(rect(drain_n[0], drain_n[1], bar_right, drain_n[3], ("li1", "drawing")))
    design.append(rect(drain_p[0], drain_p[1], bar_right, drain_p[3], ("li1", "drawing")))
    frame.pin(design, "Y", (bar_left, drain_n[1], bar_right, drain_p[3]), y_at, "output")
    return design


def inv_1():
    return inverter("judcel_inv_1", 650, 1000)


def li(design, x0, y0, x1, y1):
    design.append(rect(x0, y0, x1, y1, ("li1", "drawing")))


def gate_contact(design, name, i, j):
    """Poly contact on the li1 track crossing (i, j); returns its li1 pad box."""
    at = t.track(i, j)
    contact = design.place(templates.polycon.generate(name=name, params={"x": int(at[0]), "y": int(at[1])}),
                           t.placement, [0, 0])
    return _box(contact.pins["pad"]), at


def conb_1():
    """Tie cell: each device's gate is held by the other's drain."""
    design = frame.new("judcel_conb_1", 3)
    nmos = design.place(templates.mos.generate(name="MN", params={"type": "n", "w": 420, "nf": 1}), t.device, [0, 0])
    pmos = design.place(templates.mos.generate(name="MP", params={"type": "p", "w": 420, "nf": 1}), t.device, [0, 1])
    low, ground = _box(nmos.pins["C0"]), _box(nmos.pins["C1"])
    power, high = _box(pmos.pins["C0"]), _box(pmos.pins["C1"])
    gate_n, gate_p = _box(nmos.pins["G0"]), _box(pmos.pins["G0"])

    # Sources to the rails
    li(design, ground[0], -t.LI_RAIL_WIDTH // 2, ground[2], ground[3])
    li(design, power[0], power[1], power[2], t.ROW_HEIGHT + t.LI_RAIL_WIDTH // 2)

    # Split gate: the nfet's contact low in the channel, the pfet's high
    pad_n, at_n = gate_contact(design, "gate_n", 1, 4)
    pad_p, at_p = gate_contact(design, "gate_p", 1, 6)
    poly_n = _box(design.virtual_instances["gate_n"].native_elements["poly"])
    poly_p = _box(design.virtual_instances["gate_p"].native_elements["poly"])
    design.append(rect(gate_n[0], gate_n[3], gate_n[2], poly_n[1], ("poly", "drawing")))
    design.append(rect(gate_p[0], poly_p[3], gate_p[2], gate_p[1], ("poly", "drawing")))

    # HI: pfet drain down the right side to the nfet gate
    hi_at = t.track(2, 5)
    bar = (pad_n[2] + t.LI_SPACE, int(hi_at[0]) + t.LI_WIDTH // 2)
    li(design, high[0], high[1], bar[1], high[3])
    li(design, pad_n[2], pad_n[1], bar[0], pad_n[3])
    frame.pin(design, "HI", (bar[0], pad_n[1], bar[1], high[3]), hi_at, "output")

    # LO: nfet drain up the left side to the pfet gate
    lo_at = t.track(0, 5)
    bar = (int(lo_at[0]) - t.LI_WIDTH // 2, int(lo_at[0]) + t.LI_WIDTH // 2)
    li(design, bar[0], low[1], low[2], low[3])
    li(design, bar[1], pad_p[1], pad_p[0], pad_p[3])
    frame.pin(design, "LO", (bar[0], low[1], bar[1], pad_p[3]), lo_at, "output")
    return design


def buf_4():
    """Clock buffer: a one-finger input inverter and a four-finger output inverter in one diffusion.

    Contacts from the left: mid, supply, X, supply, X, supply; gate 0 takes A and gates 1 to 4 take mid.
    """
    design = frame.new("judcel_buf_4", 7)
    nmos = design.place(templates.mos.generate(name="MN", params={"type": "n", "w": 650, "nf": 5}), t.device, [0, 0])
    pmos = design.place(templates.mos.generate(name="MP", params={"type": "p", "w": 1000, "nf": 5}), t.device, [0, 1])
    column_n = [_box(nmos.pins[f"C{k}"]) for k in range(6)]
    column_p = [_box(pmos.pins[f"C{k}"]) for k in range(6)]
    gate_n = [_box(nmos.pins[f"G{k}"]) for k in range(5)]
    gate_p = [_box(pmos.pins[f"G{k}"]) for k in range(5)]

    # Supplies
    for k in (1, 3, 5):
        li(design, column_n[k][0], -t.LI_RAIL_WIDTH // 2, column_n[k][2], column_n[k][3])
        li(design, column_p[k][0], column_p[k][1], column_p[k][2], t.ROW_HEIGHT + t.LI_RAIL_WIDTH // 2)

    # Gates run through the channel
    for lower, upper in zip(gate_n, gate_p):
        design.append(rect(lower[0], lower[3], lower[2], upper[1], ("poly", "drawing")))

    # A on gate 0, high in the channel
    pad_a, a_at = gate_contact(design, "gate_a", 1, 6)
    frame.pin(design, "A", pad_a, a_at, "input")

    # mid: a poly bar over gates 1 to 4 with its contact just clear of gate 0
    contact_x = gate_n[0][2] + t.POLY_SPACE + t.POLY_CONTACT_ENCLOSURE + t.CONTACT // 2
    bar_y = column_n[1][3] + t.LI_SPACE + templates.polycon_pad(tall=True)[1]
    mid = templates.polycon.generate(name="gate_mid", params={"x": contact_x, "y": bar_y, "tall": True})
    design.place(mid, t.placement, [0, 0])
    pad_mid = _box(mid.pins["pad"])
    poly_mid = _box(mid.native_elements["poly"])
    design.append(rect(poly_mid[0], bar_y - t.CONTACT // 2, gate_n[4][2], bar_y + t.CONTACT // 2, ("poly", "drawing")))

    # mid on li1: input drains joined on the left edge, then across to the bar's contact
    left = (t.LI1_X_OFFSET - t.LI_WIDTH // 2, t.LI1_X_OFFSET + t.LI_WIDTH // 2)
    li(design, left[0], column_n[0][1], left[1], column_p[0][3])
    li(design, left[0], column_n[0][1], column_n[0][2], column_n[0][3])
    li(design, left[0], column_p[0][1], column_p[0][2], column_p[0][3])
    li(design, left[0], bar_y - t.LI_WIDTH // 2, pad_mid[2], bar_y + t.LI_WIDTH // 2)

    # X: both output columns through the channel, joined on the middle track
    x_at = t.track(3, 5)
    first = (pad_mid[2] + t.LI_SPACE, pad_mid[2] + t.LI_SPACE + t.LI_WIDTH)
    li(design, first[0], column_n[2][1], first[1], column_p[2][3])
    li(design, column_n[4][0], column_n[4][1], column_n[4][2], column_p[4][3])
    join_y = (int(x_at[1]) - t.LI_WIDTH // 2, int(x_at[1]) + t.LI_WIDTH // 2)
    frame.pin(design, "X", (first[0], join_y[0], column_n[4][2], join_y[1]), x_at, "output")
    return design


CELLS = {
    "judcel_tap_1": tap_1,
    "judcel_fill_1": fill_1,
    "judcel_conb_1": conb_1,
    "judcel_inv_1": inv_1,
    "judcel_buf_4": buf_4,
}
