"""Clocked DCVSL gates."""

from judcel import tech as t
from judcel import templates
from judcel.cells import frame
from judcel.cells.basic import _box, gate_column, mos
from judcel.cells.wires import li_h, li_v, m1, mcon, mx, tx, ty
from judcel.templates import rect

# Widths in nm, one per diffusion island, as judcel.sizing chose them
AND4_SIZES = {"true": 840, "complement": 420, "accelerator": 500, "precharge_out": 840, "precharge_outb": 1000,
              "keeper": 420, "inner_precharge": 420}

SITES = 21

# Island edges in nm. The stack's columns XB, t1, t2 and t3 rise to the chain's, with the pins of A,
# B and C between them. Each of those pins covers a met1 track for its landings and an li1 track for
# its label, so the stack's pitches follow the two grids rather than one step.
M5_X = 950
TRUE_X = 1950
TRUE_PITCH = [680, 1020, 720, 670, 430]
CHAIN_X = 1380
CHAIN_PITCH = 570
M2_X = 5010

# The complement island sits where its X columns come within 90 nm of met1 tracks, so that the X
# line drops onto them, and M13 and M10 follow it with their foot_c column over its last one.
COMPLEMENT_X = 6100
M13_X = COMPLEMENT_X + 2150

# Stack columns into the chain
CHAIN_BOTTOM = 3300

# Input contacts off their gates: B on its pin's met1 track, D a full li1 space east of the t3
# column, and D_N the same west of the foot_c column
INPUT_X = {("true", 1): 3570, ("true", 3): 4970, ("complement", 4): 8170}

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
    """Nfets: M6, M5, the true stack MA to M8, then M7 with the complement tree. Pfets: keepers M3
    and M4, the chain M11 to M16 over the stack, M2, M1 over M7, and M13 with M10 past the tree."""
    design = frame.new("judcel_dcvsl_and4_1", SITES)

    # Nfets
    # Stack under the chain
    accelerator = mos(design, "M6", "n", sizes["accelerator"], 1, 0)
    m5 = mos(design, "M5", "n", sizes["true"], 1, M5_X)
    true = mos(design, "true", "n", sizes["true"], 5, TRUE_X, pitch=TRUE_PITCH, rail=[5], skip=[4],
               up=[0, 1, 2, 3], up_to=CHAIN_BOTTOM)
    complement = mos(design, "complement", "n", sizes["complement"], 5, COMPLEMENT_X, rail=[0], up=[1, 3],
                     up_to=ty(3) + t.LI_WIDTH // 2)

    def gate(island, k):
        return _box(island.pins[f"G{k}"])

    def centre(box):
        return (box[0] + box[2]) // 2

    # Pfets
    # M3 sits over M6 and M1 over M7, each sharing its gate column. M13 and M10 run their foot_c
    # and X columns down to the complement's east column and to the X line.
    keepers = mos(design, "M3_M4", "p", sizes["keeper"], 2, 0, rail=[1])
    chain = mos(design, "chain", "p", sizes["inner_precharge"], 4, CHAIN_X, pitch=[CHAIN_PITCH] + TRUE_PITCH[:3],
                rail=[0])
    precharge_outb = mos(design, "M2", "p", sizes["precharge_outb"], 1, M2_X, rail=[1])
    precharge_out = mos(design, "M1", "p", sizes["precharge_out"], 1, COMPLEMENT_X, rail=[1], down=[0],
                        down_to=ty(7) - t.LI_WIDTH // 2 - t.WELL_LINE)
    precharge_x = mos(design, "M13_M10", "p", sizes["inner_precharge"], 2, M13_X, rail=[2], down=[0, 1],
                      down_to=ty(1) - t.LI_WIDTH // 2 - t.WELL_LINE)
    for lower, upper in ((gate(accelerator, 0), gate(keepers, 0)), (gate(complement, 0), gate(precharge_out, 0))):
        gate_column(design, lower, upper)

    # OUT: the M6 and M3 drains joined on the west track, a pin wire across it
    li_v(design, tx(0), ty(1), ty(10))
    li_h(design, ty(5), mx(0), mx(1))
    frame.pin(design, "OUT", wire_box(ty(5), mx(0), mx(1)), (tx(0), ty(5)), "output")

    # OUTB drains and pin
    li_v(design, tx(2), ty(2), ty(10))
    li_h(design, ty(5), tx(2), mx(5))
    frame.pin(design, "OUTB", wire_box(ty(5), tx(2), mx(5)), (tx(2), ty(5)), "output")

    # OUTB to M2 over met1
    li_h(design, ty(9), tx(2), mx(3))
    line(design, ty(9), [mx(3), mx(15)])

    # Latch: OUTB to the M6 and M3 gate beside the OUT column
    contact(design, "gate_outb", tx(1), ty(3))
    li_h(design, ty(3), tx(1), tx(2))

    # Latch: OUT to the M5 gate and, over a poly bar under the OUTB column, to the M4 gate.
    # On li1 OUT is shut in west of the OUTB column, so OUT reaches the contact and the M1 drain over met1.
    pad, poly = contact(design, "gate_out", mx(4), ty(7), tall=True)
    rise(design, gate(m5, 0), poly)
    m4 = gate(keepers, 1)
    design.append(rect(m4[0], poly[1], poly[2], poly[3], ("poly", "drawing")))
    design.append(rect(m4[0], poly[3], m4[2], m4[1], ("poly", "drawing")))
    li_h(design, ty(7), tx(0), mx(1))
    li_h(design, ty(7), mx(18), mx(18))
    line(design, ty(7), [mx(1), mx(4), mx(18)])

    # XB to the stack
    li_h(design, ty(2), tx(3), mx(6))

    # X over met1
    li_h(design, ty(1), tx(1), mx(2))
    li_h(design, ty(1), mx(21), mx(21))
    li_h(design, ty(1), mx(23), mx(23))
    li_h(design, ty(1), mx(26), mx(26))
    line(design, ty(1), [mx(2), mx(21), mx(23), mx(26)])

    # foot_c on row 3
    li_h(design, ty(3), tx(14), tx(18))

    # Data inputs
    # A, B and C are upright pins between the rising columns, each over the met1 track of its
    # contact and an li1 track for its label. D and the complement inputs are wires along a row,
    # and D_N rises from its contact beside the foot_c column.
    half = t.LI_WIDTH // 2
    inputs = ((true, 0, "A", 5, "upright", (mx(7) - half, mx(7) + half)),
              (true, 1, "B", 5, "upright", (tx(7), mx(10) + half)),
              (true, 2, "C", 5, "upright", (mx(12) - half, tx(9))),
              (true, 3, "D", 6, "wire", (mx(15), mx(16))),
              (complement, 1, "A_N", 5, "wire", (mx(19), mx(20))),
              (complement, 2, "B_N", 7, "wire", (mx(21), mx(22))),
              (complement, 3, "C_N", 5, "wire", (mx(22), mx(23))),
              (complement, 4, "D_N", 7, "rising", (mx(23) - half,)))
    for island, k, net, row, shape, span in inputs:
        column = gate(island, k)
        pad, poly = contact(design, f"gate_{net}", INPUT_X.get((island.name, k), centre(column)), ty(row), tall=True)
        rise(design, column, poly)
        if shape == "upright":
            box = (span[0], ty(row - 1) - half, span[1], ty(row + 1) + half)
            frame.pin(design, net, box, label_at(box, ty(row)), "input")
        elif shape == "rising":
            box = (span[0], pad[1], pad[2], ty(row + 1) + half)
            frame.pin(design, net, box, label_at(box, ty(row + 1)), "input")
        else:
            input_pin(design, net, pad, ty(row), *span)

    # CLK poly bar
    # Poly is no routing layer of ours, so the bar is a plain shape on the contact's track.
    west, east = gate(true, 4), gate(complement, 0)
    pad, poly = contact(design, "gate_clk", mx(17), ty(4))
    design.append(rect(west[0], poly[1], east[2], poly[3], ("poly", "drawing")))
    design.append(rect(west[0], west[3], west[2], poly[1], ("poly", "drawing")))
    li_h(design, ty(4), mx(16), mx(17))
    box = wire_box(ty(4), mx(16), mx(17))
    frame.pin(design, "CLK", box, label_at(box, ty(4)), "input")

    # CLK over the pfets
    # The clocked pfet gates meet on a poly bar above their diffusion, a diffusion space under the
    # rail, since the inputs' pins fill the channel below them.
    bar = t.WELL_LINE + templates.PMOS_DIFF_TOP + 75
    design.append(rect(gate(chain, 0)[0], bar, gate(precharge_x, 1)[2], bar + t.GATE_LENGTH, ("poly", "drawing")))
    return design


def rise(design, column, poly):
    """Poly from a gate's upper end to the contact above it, across to the contact where it sits aside."""
    design.append(rect(column[0], column[3], column[2], poly[3], ("poly", "drawing")))
    design.append(rect(min(column[0], poly[0]), poly[1], max(column[2], poly[2]), poly[3], ("poly", "drawing")))


CELLS = {"judcel_dcvsl_and4_1": dcvsl_and4_1}
