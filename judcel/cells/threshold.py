"""Static NCL threshold gates with hysteresis."""

from dataclasses import dataclass
from functools import partial
from itertools import combinations

from judcel import tech as t
from judcel import templates
from judcel.cells import frame
from judcel.cells.basic import BESIDE, _box, gate_column, mos, span
from judcel.cells.dcvsl import contact, drop
from judcel.cells.wires import li_h, li_v, m1, mx, tx, ty

# Widths in nm, one per diffusion island, as judcel.sizing_threshold chose them
TH22_SIZES = {"nfet": 420, "pfet": 770}


@dataclass(frozen=True)
class Threshold:
    """An m-of-n gate: Y rises once `threshold` of the inputs are 1, falls once all are 0, else holds."""

    threshold: int
    inputs: tuple

    @property
    def name(self):
        return f"judcel_th{self.threshold}{len(self.inputs)}_1"

    def set_terms(self):
        """Series nfet stacks from Z to VGND, one per way of meeting the threshold."""
        return [list(term) for term in combinations(self.inputs, self.threshold)]

    def reset_terms(self):
        """The series pfet stack from VPWR to Z: every input at 0."""
        return [list(self.inputs)]

    def hold_terms(self):
        """Stacks that keep Z up while Y is 0 (no set term met) and down while Y is 1 (an input still 1)."""
        below = [list(term) for term in combinations(self.inputs, len(self.inputs) - self.threshold + 1)]
        return {"hold0": below, "hold1": [[name] for name in self.inputs]}


TH22 = Threshold(2, ("A", "B"))


def under_mcon(design, x, y):
    """li1 under an mcon that sits off a contact strip: a route of no length, its end caps alone."""
    li_h(design, y, x, x)


def threshold_1(gate, sizes):
    """One nfet and one pfet island of six gates, with Y beside the west end."""
    if (gate.threshold, len(gate.inputs)) != (2, 2):
        raise ValueError(f"{gate.name}: only the two-input, threshold-two placement is drawn")
    first, second = gate.inputs
    design = frame.new(gate.name, 8)

    # Devices
    # Columns in both rows, west to east: Y, inverter, rail, A (reset or set), series node, B, Z,
    # feedback, hold node, A (hold), rail, B (hold), hold node.
    # The island starts where its Y column keeps a full li1 space from track 0 and its hold node
    # columns sit within reach of met1 tracks 6 and 9.
    x = tx(0) + BESIDE - templates.MOS_MARGIN
    nmos = mos(design, "nfet", "n", sizes["nfet"], 6, x, rail=[1, 5], skip=[2])
    pmos = mos(design, "pfet", "p", sizes["pfet"], 6, x, rail=[1, 5], skip=[2])
    gates = []
    for k in range(6):
        lower, upper = _box(nmos.pins[f"G{k}"]), _box(pmos.pins[f"G{k}"])
        gate_column(design, lower, upper)
        gates.append((lower[0] + lower[2]) // 2)

    # In-row tracks
    # Wires inside a row end on its contact strips, so each strip must cover the whole track.
    # One nfet contact does so up to 0.6 um, and the pfets need their second contact, from 0.63 um.
    rows = {"n": ty(1), "p": ty(9)}

    # Poly contacts and the tracks of their wires. Neighbouring gates take rows two apart,
    # and a wire passes a contact only two rows away.
    row_z, row_first, row_second, row_y = ty(5), ty(3), ty(5), ty(7)

    # Y: both drains out to track 0 and up it, with a wire across the channel to the feedback gate
    for y in rows.values():
        li_h(design, y, tx(0), mx(1))
    li_v(design, tx(0), rows["n"], rows["p"])
    contact(design, "gate_y", gates[3], row_y, tall=True)
    li_h(design, row_y, tx(0), tx(4))
    frame.pin(design, "Y", (tx(0) - t.LI_WIDTH // 2, rows["n"], tx(0) + t.LI_WIDTH // 2, rows["p"]),
              (tx(0), ty(5)), "output")

    # First input: the reset and set gate, and the hold gate three columns east
    contact(design, f"gate_{first}", gates[1], row_first, tall=True)
    contact(design, f"gate_{first}_hold", gates[4], row_first, tall=True)
    li_h(design, row_first, mx(3), mx(7))
    frame.pin(design, first, span(row_first, mx(3), mx(7)), (tx(3), row_first), "input")

    # Second input, in the same way
    contact(design, f"gate_{second}", gates[2], row_second, tall=True)
    contact(design, f"gate_{second}_hold", gates[5], row_second, tall=True)
    li_h(design, row_second, tx(3), tx(6))
    frame.pin(design, second, span(row_second, tx(3), tx(6)), (tx(4), row_second), "input")

    # Z: the drains of both rows and the inverter gate, joined over met1. On li1 Z would have to
    # cross the channel between the gates that the inputs and Y reach, which have no room for it.
    contact(design, "gate_z", gates[0], row_z, tall=True)
    li_h(design, row_z, tx(1), mx(2))
    for y in rows.values():
        li_h(design, y, mx(4), mx(5))
        drop(design, mx(4), y)
    drop(design, mx(2), row_z)
    m1(design, (mx(4), rows["n"]), (mx(4), rows["p"]))
    m1(design, (mx(2), row_z), (mx(4), row_z))

    # Hold nodes: the two drains of each row, joined over met1 inside the row. On li1 they would
    # run round the rail contact between them through the channel, where the hold gates take
    # their contacts.
    for y in rows.values():
        for x_hold in (mx(6), mx(9)):
            under_mcon(design, x_hold, y)
            drop(design, x_hold, y)
        m1(design, (mx(6), y), (mx(9), y))
    return design


CELLS = {TH22.name: partial(threshold_1, TH22, TH22_SIZES)}
