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


CELLS = {
    "judcel_tap_1": tap_1,
    "judcel_fill_1": fill_1,
    "judcel_inv_1": inv_1,
}
