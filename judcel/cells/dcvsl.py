"""Clocked DCVSL gates."""

from judcel import tech as t
from judcel import templates
from judcel.cells import frame
from judcel.cells.basic import _box, gate_column, mos
from judcel.cells.wires import li_h, li_v, m1, mcon, mx, tx, ty
from judcel.templates import rect

# Widths in nm, one per diffusion island, as judcel.sizing chose them
AND4_SIZES = {"true": 840, "complement": 420, "accelerator": 500, "precharge_out": 840, "precharge_outb": 1000,
              "keeper": 420}

# The complement island sits where its X contacts come within reach of met1 tracks and its
# foot contacts within reach of li1 tracks, so that both nets leave it on the grids.
COMPLEMENT_X = 4220

# met1 past an mcon across a line (m1.4), where along it the pad takes t.MCON_ENCLOSURE_END
MCON_ENCLOSURE = 30


def contact(design, name, x, y, tall=False):
    """Place a poly contact at (x, y) and return the boxes of its li1 pad and its poly."""
    instance = templates.polycon.generate(name=name, params={"x": x, "y": y, "tall": tall})
    design.place(instance, t.placement, [0, 0])
    return _box(instance.pins["pad"]), _box(instance.native_elements["poly"])


def drop(design, x, y):
    """An mcon under a met1 line along x."""
    # The 0.14 um met1 of the routing grid can't enclose an mcon, so the pad is a plain shape
    along, across = t.CONTACT // 2 + t.MCON_ENCLOSURE_END, t.CONTACT // 2 + MCON_ENCLOSURE
    mcon(design, x, y)
    design.append(rect(x - along, y - across, x + along, y + across, ("met1", "drawing")))


def line(design, y, xs):
    """A met1 line on the track at y, dropping to li1 at every x."""
    for x in xs:
        drop(design, x, y)
    m1(design, (min(xs), y), (max(xs), y))


def wire_box(y, x0, x1):
    """The li1 that li_h draws on the track at y from x0 to x1."""
    half = t.LI_WIDTH // 2
    return x0 - half, y - half, x1 + half, y + half


def label_at(box, y):
    """The first li1 track inside a pin box, at height y."""
    i = -(-(box[0] - t.LI1_X_OFFSET) // t.LI1_X_PITCH)
    return tx(i), y


def input_pin(design, net, pad, y, x0, x1):
    """A pin wire on the track at y from x0 to x1, over the gate contact's pad."""
    li_h(design, y, x0, x1)
    wire = wire_box(y, x0, x1)
    box = (min(wire[0], pad[0]), wire[1], max(wire[2], pad[2]), wire[3])
    frame.pin(design, net, box, label_at(box, y), "input")


def dcvsl_and4_1(sizes=AND4_SIZES):
    """Nfets in three islands: M6, then M5 through the true stack to M8, then M7 with the complement tree."""
    design = frame.new("judcel_dcvsl_and4_1", 15)
    true_x = templates.mos_width(1)
    first_gate = templates.MOS_MARGIN + t.GATE_PITCH // 2

    # Nfets: accelerator M6, true stack M5 MA MB MC MD M8, complement foot M7 and tree MAN MBN MCN MDN
    accelerator = mos(design, "M6", "n", sizes["accelerator"], 1, 0)
    true = mos(design, "true", "n", sizes["true"], 6, true_x, rail=[6], skip=[1, 2, 3, 4, 5])
    complement = mos(design, "complement", "n", sizes["complement"], 5, COMPLEMENT_X, rail=[0])

    def gate(island, k):
        return _box(island.pins[f"G{k}"])

    def centre(box):
        return (box[0] + box[2]) // 2

    # Pfets over the nfets that share their gate: keeper M3 over M6 and keeper M4 over M5.
    # Precharge M2 sits over M8, where the OUTB column runs straight up to its drain, and
    # precharge M1 over M7, where the OUT line drops to its drain.
    keeper_out = mos(design, "M3", "p", sizes["keeper"], 1, 0, rail=[1])
    keeper_outb = mos(design, "M4", "p", sizes["keeper"], 1, true_x, rail=[1])
    precharge_outb = mos(design, "M2", "p", sizes["precharge_outb"], 1, centre(gate(true, 5)) - first_gate,
                         rail=[1])
    precharge_out = mos(design, "M1", "p", sizes["precharge_out"], 1, centre(gate(complement, 0)) - first_gate,
                        rail=[1])
    for lower, upper in ((gate(accelerator, 0), gate(keeper_out, 0)), (gate(true, 0), gate(keeper_outb, 0)),
                         (gate(true, 5), gate(precharge_outb, 0)), (gate(complement, 0), gate(precharge_out, 0))):
        gate_column(design, lower, upper)

    # OUT: the M6 and M3 drains joined on the west track, a pin wire across it
    li_v(design, tx(0), ty(1), ty(10))
    li_h(design, ty(5), mx(0), mx(1))
    frame.pin(design, "OUT", wire_box(ty(5), mx(0), mx(1)), (tx(0), ty(5)), "output")

    # OUTB: the M5 and M4 drains joined on track 2, a pin wire along the true stack to the M2 drain
    li_v(design, tx(2), ty(2), ty(10))
    li_h(design, ty(2), tx(2), tx(7))
    li_v(design, tx(7), ty(2), ty(9))
    frame.pin(design, "OUTB", wire_box(ty(2), tx(2), tx(7)), (tx(3), ty(2)), "output")

    # Latch: OUTB to the M6 and M3 gate beside the OUT column
    contact(design, "gate_outb", tx(1), ty(3))
    li_h(design, ty(3), tx(1), tx(2))

    # Latch: OUT to the M5 and M4 gate, and on to the M1 drain, over met1. On li1 OUT is shut
    # in west of the OUTB column, so this line is the one crossing of the two outputs.
    contact(design, "gate_out", mx(4), ty(7), tall=True)
    li_h(design, ty(7), tx(0), mx(1))
    li_h(design, ty(7), mx(12), tx(9))
    li_v(design, tx(9), ty(7), ty(9))
    line(design, ty(7), [mx(1), mx(4), mx(12)])

    # X: the M6 source to the complement tree over met1
    li_h(design, ty(1), tx(1), mx(2))
    li_h(design, ty(1), mx(15), tx(11))
    li_h(design, ty(1), tx(13), mx(18))
    line(design, ty(1), [mx(2), mx(15), mx(18)])

    # foot_c: the M7 drain and the tree's three foot contacts, up and across on li1
    for i in (10, 12, 14):
        li_v(design, tx(i), ty(1), ty(3))
    li_h(design, ty(3), tx(10), tx(14))

    # Data inputs: each gate column rises to its contact, neighbours two tracks apart
    inputs = ((true, 1, "A", 4, mx(4), mx(6)), (true, 2, "B", 8, mx(6), mx(8)),
              (true, 3, "C", 4, mx(7), mx(8)), (true, 4, "D", 6, mx(6), tx(6)),
              (complement, 1, "A_N", 5, mx(14), mx(16)), (complement, 2, "B_N", 7, mx(14), mx(16)),
              (complement, 3, "C_N", 5, mx(17), mx(19)), (complement, 4, "D_N", 7, mx(17), mx(19)))
    for island, k, net, row, x0, x1 in inputs:
        column = gate(island, k)
        x = centre(column)

        # D's contact moves west off its gate to keep a full li1 space from the OUTB column
        if net == "D":
            x = tx(7) - t.LI_WIDTH - t.LI_SPACE
        pad, poly = contact(design, f"gate_{net}", x, ty(row), tall=True)

        # Poly is no routing layer of ours, so the rise to the contact is a plain shape
        design.append(rect(column[0], column[3], column[2], poly[1], ("poly", "drawing")))
        input_pin(design, net, pad, ty(row), x0, x1)

    # CLK: a poly bar across the channel from the M8 and M2 column to the M7 and M1 column.
    # Poly is no routing layer of ours, so the bar is a plain shape on the contact's track.
    # The bar takes the contact's full height, since a step beside the M7 column leaves a notch.
    west, east = gate(true, 5), gate(complement, 0)
    pad, poly = contact(design, "gate_clk", mx(12), ty(5))
    design.append(rect(west[0], poly[1], east[2], poly[3], ("poly", "drawing")))
    li_h(design, ty(5), mx(11), mx(13))
    box = wire_box(ty(5), mx(11), mx(13))
    frame.pin(design, "CLK", box, label_at(box, ty(5)), "input")
    return design


CELLS = {"judcel_dcvsl_and4_1": dcvsl_and4_1}
