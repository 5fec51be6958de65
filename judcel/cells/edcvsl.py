"""Clocked EDCVSL gates: a true tree and one nfet M9 in place of the complement tree."""

from judcel import tech as t
from judcel.cells import frame
from judcel.cells.basic import _box, gate_column, mos
from judcel.cells.dcvsl import contact, drop, input_pin, line
from judcel.cells.wires import li_h, li_v, m1, mx, tx, ty
from judcel.templates import rect

# Widths in nm, one per diffusion island, as `python -m judcel.sizing judcel_edcvsl2_and4_1` chose them.
# M9 takes 20 fingers of 1.2 um, the 24 um of the sizing.
AND4_SIZES = {"tree": 600, "accelerator_outb": 1260, "accelerator_out": 840, "current_source": 1200,
              "current_source_fingers": 20, "precharge": 1000, "keeper": 420}


def centre(box):
    return (box[0] + box[2]) // 2


def edcvsl2_and4_1(sizes=AND4_SIZES):
    """Nfets in four islands, west to east: M6, the fingers of M9, M7 and M8 with the series
    tree, and M5. Pfets: keeper M3 over M6, precharge M1 and M2 over M7 and M8, keeper M4 over M5."""
    design = frame.new("judcel_edcvsl2_and4_1", 31)
    fingers = sizes["current_source_fingers"]
    m9_x = 950
    tree_x = m9_x + fingers * t.GATE_PITCH + 520
    m5_x = 31 * t.SITE_WIDTH - 950

    # Nfets. M9's columns alternate X (even) and foot_c (odd). The X wire on row 1 crosses the
    # island under the foot_c columns, which keep only their top contact and rise to the foot_c
    # wire on row 5.
    accelerator = mos(design, "M6", "n", sizes["accelerator_out"], 1, 0)
    feet = range(1, fingers, 2)
    source = mos(design, "M9", "n", sizes["current_source"], fingers, m9_x,
                 up=feet, up_to=ty(5) + t.LI_WIDTH // 2,
                 high=feet, high_from=ty(1) + t.LI_WIDTH // 2 + t.LI_SPACE + t.LI_CONTACT_ENCLOSURE_END)
    tree = mos(design, "tree", "n", sizes["tree"], 6, tree_x, rail=[1], skip=[2, 3, 4, 5])
    accelerator_outb = mos(design, "M5", "n", sizes["accelerator_outb"], 1, m5_x)

    # Pfets over the nfets that share their gate
    keeper_out = mos(design, "M3", "p", sizes["keeper"], 1, 0, rail=[1])
    precharge = mos(design, "M1_M2", "p", sizes["precharge"], 2, tree_x, rail=[1])
    keeper_outb = mos(design, "M4", "p", sizes["keeper"], 1, m5_x, rail=[0])

    def gate(island, k):
        return _box(island.pins[f"G{k}"])

    for lower, upper in ((gate(accelerator, 0), gate(keeper_out, 0)), (gate(tree, 0), gate(precharge, 0)),
                         (gate(tree, 1), gate(precharge, 1)), (gate(accelerator_outb, 0), gate(keeper_outb, 0))):
        gate_column(design, lower, upper)

    # X: the M6 source and M9's even columns on row 1
    li_h(design, ty(1), tx(1), tx(21))

    # foot_c: M9's rising columns and the M7 drain on row 5
    li_h(design, ty(5), tx(3), tx(22))
    li_v(design, tx(22), ty(1), ty(5))

    # XB to M9's gates. The gates meet on a poly bar over the diffusion, and the last one rises
    # past the foot_c wire into the poly of a contact on row 7. Poly is no routing layer of ours,
    # so bar and rise are plain shapes on the gates' own coordinates.
    first, last = gate(source, 0), gate(source, fingers - 1)
    bar_bottom = first[3] - t.POLY_ENDCAP + 75
    contact(design, "gate_xb", tx(20), ty(7))
    design.append(rect(first[0], bar_bottom, last[2], bar_bottom + t.GATE_LENGTH, ("poly", "drawing")))
    design.append(rect(last[0], last[3], last[2], ty(7), ("poly", "drawing")))
    li_h(design, ty(7), tx(20), tx(21))
    li_v(design, tx(21), ty(6), ty(7))
    li_h(design, ty(6), tx(21), mx(29))

    # XB at the tree's top and the M5 source on row 1, up met1 track 38 to row 6, and along it to M9
    li_h(design, ty(1), mx(37), tx(29))
    drop(design, mx(38), ty(1))
    m1(design, (mx(38), ty(1)), (mx(38), ty(6)))
    line(design, ty(6), [mx(29)])
    m1(design, (mx(29), ty(6)), (mx(38), ty(6)))

    # OUT: the M6 and M3 drains joined on the west track, the M1 drain, and the M5 and M4 gate.
    # Between its ends the met1 line keeps a free track from the OUTB line: the rails swing apart
    # in every evaluation, and on neighbouring tracks Magic extracted 1.5 fF between them.
    li_v(design, tx(0), ty(1), ty(10))
    frame.pin(design, "OUT", (tx(0) - t.LI_WIDTH // 2, ty(1), tx(0) + t.LI_WIDTH // 2, ty(10)), (tx(0), ty(5)),
              "output")
    li_h(design, ty(8), tx(0), mx(1))
    li_h(design, ty(9), tx(22), mx(30))
    # The contact's poly reaches over to the M5 and M4 gate column
    contact(design, "gate_out", tx(29), ty(8))
    li_h(design, ty(8), mx(38), tx(29))
    drop(design, mx(1), ty(8))
    drop(design, mx(30), ty(9))
    drop(design, mx(38), ty(8))
    for start, end in (((mx(1), ty(8)), (mx(1), ty(9))), ((mx(1), ty(9)), (mx(38), ty(9))),
                       ((mx(38), ty(9)), (mx(38), ty(8)))):
        m1(design, start, end)

    # OUTB: the M5 and M4 drains joined on the east track, the M2 drain, and the M6 and M3 gate
    li_v(design, tx(30), ty(1), ty(10))
    frame.pin(design, "OUTB", (tx(30) - t.LI_WIDTH // 2, ty(1), tx(30) + t.LI_WIDTH // 2, ty(10)), (tx(30), ty(5)),
              "output")
    li_h(design, ty(6), mx(40), tx(30))
    li_v(design, tx(24), ty(7), ty(8))
    li_h(design, ty(7), tx(24), mx(33))
    # The contact's poly reaches over to the M6 and M3 gate column
    contact(design, "gate_outb", tx(1), ty(4))
    li_v(design, tx(1), ty(4), ty(7))
    li_h(design, ty(7), tx(1), mx(3))
    drop(design, mx(40), ty(6))
    m1(design, (mx(40), ty(6)), (mx(40), ty(7)))
    line(design, ty(7), [mx(3), mx(33)])
    m1(design, (mx(33), ty(7)), (mx(40), ty(7)))

    # CLK: a poly bar from the M7 and M1 column to the M8 and M2 column, over a contact between them
    # on row 3. Poly is no routing layer of ours, so the bar is a plain shape on the contact's row.
    west, east = gate(tree, 0), gate(tree, 1)
    pad, poly = contact(design, "gate_clk", centre(west) + t.GATE_PITCH // 2, ty(3), tall=True)
    design.append(rect(west[0], poly[1], east[2], poly[3], ("poly", "drawing")))
    input_pin(design, "CLK", pad, ty(3), tx(23), mx(33))

    # Data inputs: each gate column rises to its contact, neighbours on rows 3 and 5 in turn
    inputs = ((2, "D", 5, mx(32), mx(33)), (3, "C", 3, mx(34), mx(35)),
              (4, "B", 5, mx(35), mx(36)), (5, "A", 3, mx(36), mx(37)))
    for k, net, row, x0, x1 in inputs:
        column = gate(tree, k)
        pad, poly = contact(design, f"gate_{net}", centre(column), ty(row), tall=True)
        design.append(rect(column[0], column[3], column[2], poly[1], ("poly", "drawing")))
        input_pin(design, net, pad, ty(row), x0, x1)
    return design


CELLS = {"judcel_edcvsl2_and4_1": edcvsl2_and4_1}
