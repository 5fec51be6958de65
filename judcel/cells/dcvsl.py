"""Clocked DCVSL gates."""

from judcel import tech as t
from judcel import templates
from judcel.cells import frame
from judcel.cells.basic import _box, li
from judcel.templates import rect

# Widths in nm, one per diffusion island, as judcel.sizing chose them
AND4_SIZES = {"true": 840, "complement": 420, "accelerator": 500, "precharge_out": 840, "precharge_outb": 1000,
              "keeper": 420}

LOW_ROW, MIDDLE_ROW, HIGH_ROW = 4, 5, 6
X_LINE, FOOT_LINE, OUT_LINE, OUTB_LINE = 520, 920, 3100, 3500


def metal(design, x0, y0, x1, y1):
    design.append(rect(x0, y0, x1, y1, ("met1", "drawing")))


def mcon(design, x, y):
    """An mcon at (x, y); the li1 under it and the met1 over it are the caller's."""
    design.place(templates.mcon.generate(name=f"mcon_{x}_{y}", params={"x": x, "y": y}), t.placement, [0, 0])


def line(design, y, xs):
    """A met1 line at y joining mcons at every x."""
    half = t.CONTACT // 2
    for x in xs:
        mcon(design, x, y)
    metal(design, min(xs) - half - t.MCON_ENCLOSURE_END, y - half - 30, max(xs) + half + t.MCON_ENCLOSURE_END, y + half + 30)


def pad(design, name, x, row, gate=None):
    """A poly contact at (x, track row); a gate column at another x is joined to it by poly."""
    contact = templates.polycon.generate(name=name, params={"x": x, "y": int(t.track(0, row)[1])})
    design.place(contact, t.placement, [0, 0])
    return _box(contact.pins["pad"]), _box(contact.native_elements["poly"])


def dcvsl_and4_1(sizes=AND4_SIZES):
    """Contacts by column: M6 island at 0 and 1, true tree from 3 to 9, complement tree from 11 to 16.

    The pull-ups sit over the nfets that share their gate: M3 over M6, M4 over M5, M1 over M8 and M2
    over M7. OUT and OUTB are li1 bars through the channel at columns 1 and 3; the latch's cross
    connections, X and the complement foot run on met1.
    """
    design = frame.new("judcel_dcvsl_and4_1", 18)
    place = {}
    for name, kind, width, fingers, column, skip in (
            ("M6", "n", sizes["accelerator"], 1, 0, ()),
            ("true", "n", sizes["true"], 6, 3, (1, 2, 3, 4, 5)),
            ("complement", "n", sizes["complement"], 5, 11, ()),
            ("M3", "p", sizes["keeper"], 1, 0, ()),
            ("M4", "p", sizes["keeper"], 1, 3, ()),
            ("M1", "p", sizes["precharge_out"], 1, 8, ()),
            ("M2", "p", sizes["precharge_outb"], 1, 11, ())):
        params = {"type": kind, "w": width, "nf": fingers, "skip": list(skip)}
        place[name] = design.place(templates.mos.generate(name=name, params=params), t.device,
                                   [column, 0 if kind == "n" else 1])

    def contact(island, k):
        return _box(place[island].pins[f"C{k}"])

    def gate(island, k):
        return _box(place[island].pins[f"G{k}"])

    rail_low, rail_high = -t.LI_RAIL_WIDTH // 2, t.ROW_HEIGHT + t.LI_RAIL_WIDTH // 2

    # Rails: VGND at columns 9 and 11, VPWR at columns 0, 4, 9 and 12
    for box in (contact("true", 6), contact("complement", 0)):
        li(design, box[0], rail_low, box[2], box[3])
    for box in (contact("M3", 0), contact("M4", 1), contact("M1", 1), contact("M2", 1)):
        li(design, box[0], box[1], box[2], rail_high)

    # OUT and OUTB bars through the channel, each over a track
    out_at, outb_at = t.track(2, MIDDLE_ROW), t.track(3, MIDDLE_ROW)
    low, high = contact("M6", 1), contact("M3", 1)
    out_bar = (low[0], low[1], int(out_at[0]) + t.LI_WIDTH // 2, max(high[3], OUT_LINE + 115))
    frame.pin(design, "OUT", out_bar, out_at, "output")
    low, high = contact("true", 0), contact("M4", 0)
    outb_bar = (int(outb_at[0]) - t.LI_WIDTH // 2, low[1], low[2], high[3])
    frame.pin(design, "OUTB", outb_bar, outb_at, "output")

    # Poly columns of the shared gates: M6 with M3 (OUTB), M5 with M4 (OUT), M8 with M1 and M7 with M2 (CLK)
    for lower, upper in ((gate("M6", 0), gate("M3", 0)), (gate("true", 0), gate("M4", 0)),
                         (gate("true", 5), gate("M1", 0)), (gate("complement", 0), gate("M2", 0))):
        design.append(rect(lower[0], lower[3], lower[2], upper[1], ("poly", "drawing")))

    # Latch cross connections on met1: OUTB to the M6 and M3 gate, OUT to the M5 and M4 gate
    column_0 = contact("M6", 0)
    outb_pad, _ = pad(design, "gate_outb", (column_0[0] + column_0[2]) // 2, LOW_ROW)
    y = int(t.track(0, LOW_ROW)[1])
    line(design, y, [(outb_pad[0] + outb_pad[2]) // 2, (outb_bar[0] + outb_bar[2]) // 2 - 55])
    column_4 = contact("M4", 1)
    out_pad, _ = pad(design, "gate_out", (column_4[0] + column_4[2]) // 2, HIGH_ROW)
    y = int(t.track(0, HIGH_ROW)[1])
    line(design, y, [(out_bar[0] + out_bar[2]) // 2 + 85, (out_pad[0] + out_pad[2]) // 2])

    # Data inputs: pads on their gates, the rows alternating so that neighbours clear each other
    for island, names, first in (("true", "ABCD", 1), ("complement", ["A_N", "B_N", "C_N", "D_N"], 1)):
        for offset, name in enumerate(names):
            column = gate(island, first + offset)
            row = LOW_ROW if offset % 2 == 0 else HIGH_ROW
            x = (column[0] + column[2]) // 2
            box, poly = pad(design, f"gate_{name}", x, row)
            design.append(rect(column[0], column[3], column[2], poly[1], ("poly", "drawing")))
            frame.pin(design, name, box, t.track(round((x - t.LI1_X_OFFSET) / t.LI1_X_PITCH), row), "input")

    # CLK: a poly bar across the channel from the M8 and M1 column to the M7 and M2 column
    m8, m7 = gate("true", 5), gate("complement", 0)
    clk_x = (m8[0] + m8[2]) // 2 + t.GATE_PITCH
    box, poly = pad(design, "gate_clk", clk_x, MIDDLE_ROW)
    design.append(rect(m8[0], poly[1] + 60, m7[2], poly[3] - 60, ("poly", "drawing")))
    frame.pin(design, "CLK", box, t.track(round((clk_x - t.LI1_X_OFFSET) / t.LI1_X_PITCH), MIDDLE_ROW), "input")

    # X and the complement foot on met1 over the nfets
    x_columns = [contact("M6", 0), contact("complement", 2), contact("complement", 4)]
    foot_columns = [contact("complement", k) for k in (1, 3, 5)]
    for box in foot_columns:
        li(design, box[0], box[1], box[2], FOOT_LINE + 85 + 30)
    line(design, X_LINE, [(box[0] + box[2]) // 2 for box in x_columns])
    line(design, FOOT_LINE, [(box[0] + box[2]) // 2 for box in foot_columns])

    # OUT and OUTB on met1 over the pfets, out to the precharge devices
    m1_drain, m2_drain = contact("M1", 0), contact("M2", 0)
    li(design, m1_drain[0], min(m1_drain[1], OUT_LINE - 115), m1_drain[2], m1_drain[3])
    li(design, m2_drain[0], min(m2_drain[1], OUTB_LINE - 115), m2_drain[2], m2_drain[3])
    line(design, OUT_LINE, [(out_bar[0] + out_bar[2]) // 2 - 115, (m1_drain[0] + m1_drain[2]) // 2])
    line(design, OUTB_LINE, [(outb_bar[0] + outb_bar[2]) // 2 + 85, (m2_drain[0] + m2_drain[2]) // 2])
    return design


CELLS = {"judcel_dcvsl_and4_1": dcvsl_and4_1}
