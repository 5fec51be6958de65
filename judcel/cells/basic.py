"""Taps, fills and static cells of build step 1."""

from judcel import tech as t
from judcel import templates
from judcel.cells import frame
from judcel.cells.wires import li_h, li_v, mx, tx, ty
from judcel.templates import rect

# Centre distance from a track to a contact strip that keeps a full li1 space from the track's wire
BESIDE = t.LI_WIDTH // 2 + t.LI_SPACE + t.CONTACT // 2

# npc.2; a contact near the cell edge keeps half of it, so that neighbours meet at the full space
NPC_SPACE = 270


def tap_1():
    design = frame.new("judcel_tap_1", 1, implants=False)
    design.place(templates.tap.generate(name="tap", params={}), t.placement, [0, 0])
    return design


def fill_1():
    return frame.new("judcel_fill_1", 1)


def _box(pin):
    (x0, y0), (x1, y1) = pin.xy
    return int(x0), int(y0), int(x1), int(y1)


def mos(design, name, kind, width, fingers, x, rail=(), skip=(), up=(), up_to=None, high=(), high_from=None,
        pitch=None, down=(), down_to=None):
    """A MOS island with its box's left edge at x; rail names the columns tied to the row's rail,
    up those that run on to the height up_to, down those that run on to the height down_to, and
    high those that keep only their contacts from the height high_from up. pitch gives each
    finger's column to column distance where it is not the contacted pitch."""
    params = {"type": kind, "w": width, "nf": fingers, "rail": list(rail), "skip": list(skip)}
    if pitch is not None:
        params["pitch"] = pitch
    if up:
        params.update(up=list(up), up_to=up_to)
    if down:
        params.update(down=list(down), down_to=down_to)
    if high:
        params.update(high=list(high), high_from=high_from)
    if x % t.DEVICE_STEP:
        raise ValueError(f"{design.cellname}: island {name} at x = {x} nm is off the device grid")
    return design.place(templates.mos.generate(name=name, params=params), t.device,
                        [x // t.DEVICE_STEP, 0 if kind == "n" else 1])


def gate_column(design, lower, upper):
    """Poly joining an nfet gate to the pfet gate above it. Poly is no routing layer of ours, so
    the column is a plain shape on the gate's own x."""
    design.append(rect(lower[0], lower[3], lower[2], upper[1], ("poly", "drawing")))


def inverter(name, nfet_w, pfet_w):
    design = frame.new(name, 3)
    # The drain stays a full li1 space short of the east track that carries Y
    x = tx(2) - BESIDE - templates.MOS_MARGIN - t.GATE_PITCH
    nmos = mos(design, "MN", "n", nfet_w, 1, x, rail=[0])
    pmos = mos(design, "MP", "p", pfet_w, 1, x, rail=[0])
    gate_n, gate_p = _box(nmos.pins["G0"]), _box(pmos.pins["G0"])
    gate_column(design, gate_n, gate_p)
    gate_x = (gate_n[0] + gate_n[2]) // 2

    # A: the gate contact on track 4 and a wire west to two landings
    contact = design.place(templates.polycon.generate(name="gate_contact", params={"x": gate_x, "y": ty(4)}),
                           t.placement, [0, 0])
    li_h(design, ty(4), mx(0), mx(1))
    frame.pin(design, "A", (mx(0) - t.LI_WIDTH // 2, ty(4) - t.LI_WIDTH // 2, _box(contact.pins["pad"])[2],
                            ty(4) + t.LI_WIDTH // 2), (tx(0), ty(4)), "input")

    # Y: both drains out to the east track and down it, with a landing wire across the channel
    li_h(design, ty(2), mx(2), tx(2))
    li_h(design, ty(8), mx(2), tx(2))
    li_v(design, tx(2), ty(2), ty(8))
    li_h(design, ty(6), mx(2), mx(3))
    frame.pin(design, "Y", (tx(2) - t.LI_WIDTH // 2, ty(2), tx(2) + t.LI_WIDTH // 2, ty(8)), (tx(2), ty(5)), "output")
    return design


def inv_1():
    return inverter("judcel_inv_1", 650, 1000)


def li(design, x0, y0, x1, y1):
    design.append(rect(x0, y0, x1, y1, ("li1", "drawing")))


def contact(design, name, x, y, tall=False):
    """A poly contact centred on (x, y); returns the boxes of its li1 pad and its poly."""
    params = {"x": x, "y": y, "tall": True} if tall else {"x": x, "y": y}
    placed = design.place(templates.polycon.generate(name=name, params=params), t.placement, [0, 0])
    return _box(placed.pins["pad"]), _box(placed.native_elements["poly"])


def span(y, x0, x1):
    """The box of the horizontal li1 wire that li_h draws between x0 and x1."""
    half = t.LI_WIDTH // 2
    return x0 - half, y - half, x1 + half, y + half


def conb_1():
    """Tie cell: each device's gate is held by the other's drain."""
    design = frame.new("judcel_conb_1", 3)

    # Devices
    # The pfet drain sits on track 1, so that the HI wire above it covers its strip from side to side.
    # The 0.33 um strip holds no wire on a y track, and a wire that stops inside it leaves a neck under li.1.
    nmos = mos(design, "MN", "n", 420, 1, tx(2) - BESIDE - templates.MOS_MARGIN - t.GATE_PITCH, rail=[0])
    pmos = mos(design, "MP", "p", 420, 1, tx(1) - templates.MOS_MARGIN, rail=[1])
    gate_n, gate_p = _box(nmos.pins["G0"]), _box(pmos.pins["G0"])

    # Split gate
    # A wide pad on the nfet gate would stand 10 nm proud of the HI wire, 0.115 um from track 0, which
    # is a notch under li.3. Its pad stands tall instead.
    contact(design, "gate_n", (gate_n[0] + gate_n[2]) // 2, ty(3), tall=True)
    contact(design, "gate_p", (gate_p[0] + gate_p[2]) // 2, ty(8))

    # Poly out to the contacts, plain shapes as laygo2 routes no poly
    design.append(rect(gate_n[0], gate_n[3], gate_n[2], ty(3), ("poly", "drawing")))
    design.append(rect(gate_p[0], ty(8), gate_p[2], gate_p[1], ("poly", "drawing")))

    # HI
    li_h(design, ty(10), mx(0), tx(1))
    li_v(design, tx(0), ty(3), ty(10))
    li_h(design, ty(3), mx(0), mx(1))
    frame.pin(design, "HI", (tx(0) - t.LI_WIDTH // 2, ty(3), tx(0) + t.LI_WIDTH // 2, ty(10)), (tx(0), ty(6)),
              "output")

    # LO
    li_h(design, ty(1), mx(2), mx(3))
    li_v(design, tx(2), ty(1), ty(8))
    li_h(design, ty(8), mx(2), mx(3))
    frame.pin(design, "LO", (tx(2) - t.LI_WIDTH // 2, ty(1), tx(2) + t.LI_WIDTH // 2, ty(8)), (tx(2), ty(5)),
              "output")
    return design


def buf_4():
    """Clock buffer: a one-finger input inverter and a four-finger output inverter in one diffusion."""
    design = frame.new("judcel_buf_4", 7)

    # Devices
    # The first X drain sits on track 3, which leaves the west end of the cell to A
    x = tx(3) - templates.MOS_MARGIN - 2 * t.GATE_PITCH
    nmos = mos(design, "MN", "n", 650, 5, x, rail=[1, 3, 5])
    pmos = mos(design, "MP", "p", 1000, 5, x, rail=[1, 3, 5])
    gate_n = [_box(nmos.pins[f"G{k}"]) for k in range(5)]
    gate_p = [_box(pmos.pins[f"G{k}"]) for k in range(5)]
    half = t.GATE_LENGTH // 2

    # A
    # Both halves of gate 0 leave at their end caps for a contact at the west end, in plain poly shapes
    # as laygo2 routes no poly. Gate 0 cannot run straight through, as the mid contact's poly lies on its line.
    a_x = NPC_SPACE // 2 + t.NPC_ENCLOSURE + t.CONTACT // 2
    cap_n, cap_p = gate_n[0][3], gate_p[0][1]
    design.append(rect(a_x - half, cap_n, gate_n[0][2], cap_n + t.GATE_LENGTH, ("poly", "drawing")))
    design.append(rect(a_x - half, cap_p - t.GATE_LENGTH, gate_p[0][2], cap_p, ("poly", "drawing")))
    design.append(rect(a_x - half, cap_n, a_x + half, cap_p, ("poly", "drawing")))
    contact(design, "gate_a", a_x, ty(5), tall=True)
    li_h(design, ty(5), mx(0), mx(1))
    frame.pin(design, "A", span(ty(5), mx(0), mx(1)), (tx(0), ty(5)), "input")

    # mid gates and their poly bar, plain shapes as for A
    # The contact's poly reaches over to gate 1, since a gap of 35 nm between them would be a notch.
    for lower, upper in zip(gate_n[1:], gate_p[1:]):
        gate_column(design, lower, upper)
    _, poly = contact(design, "gate_mid", tx(2), ty(5), tall=True)
    design.append(rect(poly[0], poly[1], gate_n[1][2], poly[3], ("poly", "drawing")))
    design.append(rect(gate_n[1][0], ty(5) - half, gate_n[4][2], ty(5) + half, ("poly", "drawing")))

    # mid wires
    # The input drains sit 60 nm east of track 1, and the wires on it overlap them with that step.
    # They leave a gap on track 1 for A's wire and meet again on track 2.
    li_v(design, tx(1), ty(2), ty(4))
    li_h(design, ty(4), tx(1), tx(2))
    li_v(design, tx(2), ty(4), ty(6))
    li_h(design, ty(6), tx(1), tx(2))
    li_v(design, tx(1), ty(6), ty(8))

    # X, with the east drain 60 nm west of track 5
    li_v(design, tx(3), ty(2), ty(8))
    li_v(design, tx(5), ty(2), ty(8))
    li_h(design, ty(5), mx(4), tx(5))
    frame.pin(design, "X", span(ty(5), mx(4), tx(5)), (tx(4), ty(5)), "output")
    return design


CELLS = {
    "judcel_tap_1": tap_1,
    "judcel_fill_1": fill_1,
    "judcel_conb_1": conb_1,
    "judcel_inv_1": inv_1,
    "judcel_buf_4": buf_4,
}
