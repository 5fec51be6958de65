"""Clocked EDCVSL gates: a true tree and one nfet M9 in place of the complement tree."""

from judcel import tech as t
from judcel import templates
from judcel.cells import frame
from judcel.cells.basic import BESIDE, _box, gate_column, mos
from judcel.cells.dcvsl import contact, input_pin, wire_box
from judcel.cells.wires import li_h, li_v, m1, mcon, mx, tx, ty
from judcel.templates import rect

# Widths in nm, one per diffusion island
AND4_SIZES = {"tree": 1000, "accelerator_outb": 840, "accelerator_out": 600, "current_source": 420,
              "precharge_out": 840, "precharge_outb": 1000, "keeper": 420, "x_precharge": 420,
              "xb_precharge": 640, "xb_keeper": 420}

# Widths that the placement holds, in nm
RANGES = {"tree": (840, 1260), "accelerator_outb": (840, 1260), "accelerator_out": (420, 840),
          "current_source": (420, 840), "precharge_out": (840, 1000), "precharge_outb": (840, 1000),
          "keeper": (420, 420), "x_precharge": (420, 640), "xb_precharge": (420, 840), "xb_keeper": (420, 640)}

# The paper's Fig. 6 form: no M10 to M12, and M9 as many fingers of one width
PAPER_SIZES = {"tree": 840, "accelerator_outb": 1260, "accelerator_out": 840, "current_source": 1200,
               "current_source_fingers": 20, "precharge_out": 1000, "precharge_outb": 1000, "keeper": 420}

SITES = 15
ONE = templates.mos_width(1)

# Island edges, west to east. Nfets: M6, M9 with M7, the tree, M5. Pfets: keepers M3 and M4,
# M10 over M7, M1 over M8, M11 over MB, M2, and M12 over M5.
M6_X = 0
SOURCE_X = ONE
TREE_X = SOURCE_X + templates.mos_width(2)
KEEPER_X = 0
M10_X = SOURCE_X + t.GATE_PITCH
M1_X = TREE_X
M11_X = TREE_X + 3 * t.GATE_PITCH
# M2's diffusion keeps the poly contact space from A's high contact
M2_X = M11_X + ONE + 90
M5_X = M2_X + ONE

# Gate contact heights: the tree's inputs alternate between a low and a high row
LOW = ty(5)
HIGH = 2400

# M2's VPWR column keeps its contacts a full li1 space above the A wire
M2_HIGH_FROM = ty(7) + t.LI_WIDTH // 2 + t.LI_SPACE + t.LI_CONTACT_ENCLOSURE_END - t.WELL_LINE

# M5's XB column runs up into M12's XB column, whatever their widths
XB_RISE = 3350

# Rising columns end on the wire of row 4
ROW4_TOP = ty(4) + t.LI_WIDTH // 2

# mcon pads: 0.06 um past the cut along one axis and 0.03 um across it
PAD_ALONG = t.CONTACT // 2 + t.MCON_ENCLOSURE_END
PAD_ACROSS = t.CONTACT // 2 + 30


class SizeError(ValueError):
    pass


def check_sizes(sizes, ranges=RANGES):
    missing = sorted(set(ranges) - set(sizes))
    if missing:
        raise SizeError(f"judcel_edcvsl2_and4: no width for {', '.join(missing)}")
    for key, (low, high) in ranges.items():
        width = sizes[key]
        if not isinstance(width, int) or isinstance(width, bool):
            raise SizeError(f"judcel_edcvsl2_and4: width of {key} is {width!r}, not a whole number of nm")
        if not low <= width <= high:
            raise SizeError(f"judcel_edcvsl2_and4: {key} at {width} nm is outside {low} to {high} nm")


def centre(box):
    return (box[0] + box[2]) // 2


def gate(island, k=0):
    return _box(island.pins[f"G{k}"])


def drop(design, x, y, upright=False):
    """An mcon with its met1 pad; an upright pad is long in y."""
    along, across = (PAD_ACROSS, PAD_ALONG) if upright else (PAD_ALONG, PAD_ACROSS)
    mcon(design, x, y)
    design.append(rect(x - along, y - across, x + along, y + across, ("met1", "drawing")))


def path(design, points):
    for start, end in zip(points, points[1:]):
        m1(design, start, end)


def rise(design, column, poly):
    """Poly from a gate's upper end to the contact above it."""
    design.append(rect(column[0], column[3], column[2], poly[1], ("poly", "drawing")))


def npc(design, x0, y0, x1, y1):
    design.append(rect(x0, y0, x1, y1, ("npc", "drawing")))


# The li1 and met1 tracks and the sites repeat every 7.82 um, so the paper form moves the tree
# and all east of it by whole periods
PERIOD = 17 * t.LI1_X_PITCH
PERIOD_LI1, PERIOD_MET1 = PERIOD // t.LI1_X_PITCH, PERIOD // t.MET1_PITCH


def edcvsl2_and4_1(sizes=AND4_SIZES, form="library"):
    """The library form, or with form="paper" the paper's Fig. 6: no M10 to M12, and M9 drawn as
    current_source_fingers fingers of one width ahead of M7."""
    if form not in ("library", "paper"):
        raise ValueError(f"judcel_edcvsl2_and4: unknown form {form!r}")
    paper = form == "paper"
    if paper:
        fingers = sizes.get("current_source_fingers")
        if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
            raise SizeError(f"judcel_edcvsl2_and4_paper: current_source_fingers is {fingers!r}, "
                            "not a whole number from 1")
        check_sizes(sizes, {key: RANGES[key] for key in PAPER_SIZES if key in RANGES}
                    | {"current_source": (RANGES["current_source"][0], 1260)})
    else:
        fingers = 1
        check_sizes(sizes)
    periods = -(-(fingers - 1) * t.GATE_PITCH // PERIOD)
    shift = periods * PERIOD

    def ex(i):
        return tx(i + periods * PERIOD_LI1)

    def em(i):
        return mx(i + periods * PERIOD_MET1)

    name = "judcel_edcvsl2_and4_paper" if paper else "judcel_edcvsl2_and4_1"
    design = frame.new(name, SITES + periods * PERIOD // t.SITE_WIDTH)
    half = t.NPC_ENCLOSURE + t.CONTACT // 2

    # Nfets. In the paper form M9's columns alternate X and foot_c, with foot_c next to M7.
    m6 = mos(design, "M6", "n", sizes["accelerator_out"], 1, M6_X)
    if paper:
        feet = [k for k in range(fingers + 1) if (fingers - k) % 2 == 0]
        above_x = ty(1) + t.LI_WIDTH // 2 + t.LI_SPACE + t.LI_CONTACT_ENCLOSURE_END
        source = mos(design, "M9_M7", "n", sizes["current_source"], fingers + 1, SOURCE_X, rail=[fingers + 1],
                     up=feet, up_to=ty(5) + t.LI_WIDTH // 2, high=feet, high_from=above_x)
    else:
        source = mos(design, "M9_M7", "n", sizes["current_source"], 2, SOURCE_X, rail=[2], skip=[1],
                     up=[0], up_to=ROW4_TOP)
    tree = mos(design, "tree", "n", sizes["tree"], 5, TREE_X + shift, rail=[0], skip=[1, 2, 3, 4], up=[5],
               up_to=ROW4_TOP)
    rising = {} if paper else {"up": [0], "up_to": XB_RISE}
    m5 = mos(design, "M5", "n", sizes["accelerator_outb"], 1, M5_X + shift, **rising)
    m7 = gate(source, fingers)

    # Pfets
    keepers = mos(design, "M3_M4", "p", sizes["keeper"], 2, KEEPER_X, rail=[1])
    precharge_out = mos(design, "M1", "p", sizes["precharge_out"], 1, M1_X + shift, rail=[0])
    precharge_outb = mos(design, "M2", "p", sizes["precharge_outb"], 1, M2_X + shift, rail=[0], high=[0],
             high_from=M2_HIGH_FROM)
    if not paper:
        m10 = mos(design, "M10", "p", sizes["x_precharge"], 1, M10_X, rail=[0])
        m11 = mos(design, "M11", "p", sizes["xb_precharge"], 1, M11_X, rail=[0])
        m12 = mos(design, "M12", "p", sizes["xb_keeper"], 1, M5_X, rail=[1])

    # Shared gate columns
    pairs = [(gate(m6), gate(keepers, 0)), (gate(tree, 0), gate(precharge_out))]
    if not paper:
        pairs += [(m7, gate(m10)), (gate(m5), gate(m12))]
    for lower, upper in pairs:
        gate_column(design, lower, upper)

    # CLK over the pfets
    # The pfet gates that carry CLK meet on a poly bar above their diffusion, a diffusion space
    # under the rail, since no contact fits between the tree's input contacts below them.
    bar = t.WELL_LINE + templates.PMOS_DIFF_TOP + 75
    design.append(rect(m7[0], bar, gate(precharge_outb)[2], bar + t.GATE_LENGTH, ("poly", "drawing")))
    for column in [gate(precharge_outb)] + ([m7] if paper else [gate(m11)]):
        design.append(rect(column[0], column[3], column[2], bar + t.GATE_LENGTH, ("poly", "drawing")))
    # CLK pin
    # The contact sits west of the M8 column, whose poly reaches it over the contact's full height.
    pad, poly = contact(design, "gate_clk", ex(4) + BESIDE, LOW, tall=True)
    design.append(rect(poly[2], poly[1], gate(tree, 0)[2], poly[3], ("poly", "drawing")))
    input_pin(design, "CLK", pad, LOW, em(7), em(8))

    # Data inputs
    inputs = ((1, "D", LOW, em(9), em(10)), (2, "C", HIGH, em(10), em(11)),
              (3, "B", LOW, em(11), em(12)), (4, "A", HIGH, em(12), em(13)))
    for k, net, height, x0, x1 in inputs:
        column = gate(tree, k)
        pad, poly = contact(design, f"gate_{net}", centre(column), height, tall=True)
        rise(design, column, poly)
        input_pin(design, net, pad, ty(5) if height == LOW else ty(7), x0, x1)

    # The four input contacts lie closer than npc.2, so they share one npc
    npc(design, centre(gate(tree, 1)) - half, LOW - half, centre(gate(tree, 4)) + half, HIGH + half)

    # X and foot_c
    if paper:
        # X on row 1 under the foot_c columns, which keep only their upper contacts and rise to row 5
        columns = [centre(_box(source.pins[f"C{k}"])) for k in range(fingers + 2)]
        li_h(design, ty(1), tx(1), on_grid(columns[fingers - 1], columns[fingers - 1] + t.GATE_PITCH))
        li_h(design, ty(5), mx(3), on_grid(columns[fingers] - t.CONTACT // 2, columns[fingers] + 90))
    else:
        # M6 and M9 on row 1, M9's column up to row 4, and track 4 up to M10
        li_h(design, ty(1), tx(1), mx(3))
        li_h(design, ty(4), mx(3), tx(4))
        li_v(design, tx(4), ty(4), ty(9))

    # XB: the tree and M5 on row 1, M5's column up into M12's, and met1 on row 8 from M9 to M11 and
    # on row 9 to the tree
    li_h(design, ty(1), ex(10), em(17))
    m9 = gate(source, 0)
    if paper:
        # M9's gates meet on a poly bar just above the diffusion, which the first gate leaves for its contact
        first, last = gate(source, 0), gate(source, fingers - 1)
        bottom = first[3] - t.POLY_ENDCAP + 75
        design.append(rect(first[0], bottom, last[2], bottom + t.GATE_LENGTH, ("poly", "drawing")))
    # In the paper form the M4 and M9 contacts move up a row, clear of the foot_c wire
    row = ty(7) if paper else ty(6)
    pad, poly = contact(design, "gate_xb", centre(m9), row, tall=True)
    rise(design, m9, poly)
    li_h(design, row, mx(4), mx(4))
    li_h(design, ty(4), ex(10), em(14))
    drop(design, mx(4), row, upright=True)
    drop(design, em(14), ty(4), upright=True)
    path(design, [(mx(4), row), (mx(5), row), (mx(5), ty(8)), (em(12), ty(8)), (em(12), ty(9)), (em(14), ty(9)),
                  (em(14), ty(4))])
    if not paper:
        li_h(design, ty(9), mx(12), tx(9))
        drop(design, mx(12), ty(9))

    # OUT: the M6 and M3 drains on track 0, on li1 to M4's gate under the OUTB column, and on met1
    # along row 10 to M1 and down to the M5 gate
    m4 = gate(keepers, 1)
    pad, poly = contact(design, "gate_m4", centre(m4), row, tall=True)
    design.append(rect(m4[0], poly[3], m4[2], m4[1], ("poly", "drawing")))
    li_v(design, tx(0), ty(1), ty(10))
    frame.pin(design, "OUT", (tx(0) - t.LI_WIDTH // 2, ty(1), tx(0) + t.LI_WIDTH // 2, ty(10)), (tx(0), ty(5)),
              "output")
    li_h(design, row, tx(0), mx(2))
    li_h(design, ty(10), ex(6), em(9))
    # The contact moves east off the M5 column to keep a full li1 space from the XB column
    pad, poly = contact(design, "gate_out", ex(13), ty(7), tall=True)
    if paper:
        column = gate(m5)
        design.append(rect(column[0], column[3], column[2], poly[3], ("poly", "drawing")))
    li_h(design, ty(7), ex(13), em(19))
    drop(design, mx(1), row, upright=True)
    drop(design, em(9), ty(10))
    drop(design, em(19), ty(7), upright=True)
    path(design, [(mx(1), row), (mx(1), ty(10)), (em(19), ty(10)), (em(19), ty(7))])

    # OUTB: the M6 and M3 gate, M4, M2 and M5, on met1 along row 2, the other side of the cell from OUT.
    # The contact's poly reaches west to the M6 and M3 column.
    pad, poly = contact(design, "gate_outb", tx(1), ty(4))
    li_h(design, ty(4), tx(1), mx(2))
    frame.pin(design, "OUTB", (pad[0], pad[1], wire_box(ty(4), tx(1), mx(2))[2], pad[3]), (tx(1), ty(4)), "output")
    li_h(design, ty(9), tx(2), mx(3))
    li_v(design, tx(2), ty(9), ty(10))
    li_h(design, ty(8), em(15), ex(11))
    li_v(design, ex(11), ty(8), ty(9))
    li_h(design, ty(2), ex(13), em(18))
    drop(design, mx(2), ty(4), upright=True)
    drop(design, mx(3), ty(9))
    drop(design, em(15), ty(8), upright=True)
    drop(design, em(18), ty(2))
    path(design, [(mx(2), ty(4)), (mx(2), ty(2)), (em(18), ty(2))])
    path(design, [(mx(3), ty(9)), (mx(3), ty(2))])
    path(design, [(em(15), ty(8)), (em(15), ty(2))])

    # The M4 and M9 contacts share one npc
    npc(design, centre(m4) - half, row - half, centre(m9) + half, row + half)
    return design


def on_grid(low, high):
    """An x of the li1 routing grid from low to high, where a wire may end."""
    for x in range(low, high + 1):
        if (x - t.LI1_X_OFFSET) % t.LI1_X_PITCH == 0 or (x - t.MET1_OFFSET) % t.MET1_PITCH == 0:
            return x
    raise ValueError(f"judcel_edcvsl2_and4_paper: no li1 grid point from {low} to {high} nm")


def edcvsl2_and4_paper(sizes=PAPER_SIZES):
    return edcvsl2_and4_1(sizes, form="paper")


CELLS = {"judcel_edcvsl2_and4_1": edcvsl2_and4_1}

# Study forms, built by name but not part of the library
STUDY = {"judcel_edcvsl2_and4_paper": edcvsl2_and4_paper}
