"""Transients per corner that the whole planned library will need, from the characterisation set-up."""

from dataclasses import dataclass

from judcel.characterize.cells import SLEWS

LOADS = 5
BISECTION_STEPS = 8
BUDGET = 4000


@dataclass
class Planned:
    kind: str              # physical, tie, static, clocked or threshold
    inputs: int = 0        # data inputs; a dual-rail pair counts once
    outputs: int = 1
    side_states: int = 1   # states of the other inputs that an arc is searched over


def _grid():
    return len(SLEWS) * LOADS


def transients(cell):
    """One transient gives both edges of a grid point."""
    if cell.kind in ("physical", "tie"):
        return 0
    if cell.kind in ("static", "threshold"):
        search = cell.side_states if cell.side_states > 1 else 0
        return cell.inputs * cell.outputs * (_grid() + search)
    if cell.kind == "clocked":
        # Slowest vector of each rail found once at the middle point, then the grid for OUT and
        # for OUTB, then setup and hold of each input for both data edges.
        vectors = 2 ** cell.inputs
        constraints = cell.inputs * 2 * 2 * BISECTION_STEPS
        return vectors + cell.outputs * _grid() + constraints
    raise ValueError(f"unknown kind {cell.kind!r}")


AND4 = Planned("clocked", inputs=4, outputs=2)

# The architecture's 19 cells
LIBRARY = {
    "judcel_tap_1": Planned("physical"),
    "judcel_fill_1": Planned("physical"),
    "judcel_conb_1": Planned("tie"),
    "judcel_inv_1": Planned("static", inputs=1),
    "judcel_buf_4": Planned("static", inputs=1),
    "judcel_dcvsl_and4_1": AND4,
    "judcel_edcvsl2_and4_1": AND4,
    "judcel_th22_1": Planned("threshold", inputs=2, side_states=2),
    "judcel_edcvsl1_and4_1": AND4,
    "judcel_edcvsl2_or4_1": AND4,
    "judcel_edcvsl2_xor4_1": AND4,
    "judcel_dcvsl_xor2_1": Planned("static", inputs=2, outputs=2, side_states=2),
    "judcel_th23_1": Planned("threshold", inputs=3, side_states=4),
    "judcel_edcvsl1_and4p_1": AND4,
    "judcel_edcvsl2_and4p_1": AND4,
    "judcel_edcvsl1_or4s_1": AND4,
    "judcel_edcvsl2_or4s_1": AND4,
    "judcel_edcvsl1_or4_1": AND4,
    "judcel_edcvsl1_xor4_1": AND4,
}


def total(library=LIBRARY):
    return sum(transients(cell) for cell in library.values())


if __name__ == "__main__":
    for name, cell in LIBRARY.items():
        print(f"{name:26s} {transients(cell):5d}")
    print(f"{'per corner':26s} {total():5d} of {BUDGET}")
