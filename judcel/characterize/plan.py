"""Transients per corner that the whole planned library will need, from the characterisation set-up."""

from dataclasses import dataclass, field

from judcel.characterize.cells import CELLS, LOAD_POINTS, SLEWS, switching_states
from judcel.characterize import clocked
from judcel.characterize.clocked import BISECTION_STEPS
from judcel.characterize.session import SEARCH_STEPS

BUDGET = 4000
CLOCKED_GRID = (5, 5)
# Static cells not drawn yet are planned on seven slews by seven loads; each gets the 3% test
# once built
UNBUILT_GRID = (7, 7)


@dataclass
class Arc:
    states: int = 1        # side states in which the arc switches
    grids: int = 1         # grid runs: one, or one per state where the states differ


@dataclass
class Planned:
    kind: str              # physical, tie, static, clocked or threshold
    inputs: int = 0        # data inputs; a dual-rail pair counts once
    outputs: int = 1
    arcs: list = field(default_factory=list)
    grid: tuple = (len(SLEWS), LOAD_POINTS)
    grids: int = 0         # clocked: grid runs over both outputs
    passes: int = 2        # clocked: capacitance search passes, one where the other output is held


def transients(cell):
    """One transient gives both edges of a grid point."""
    if cell.kind == "physical":
        return 0
    if cell.kind == "tie":
        return SEARCH_STEPS * cell.outputs
    points = cell.grid[0] * cell.grid[1]
    if cell.kind in ("static", "threshold"):
        # The capacitance search runs every switching state of every arc at each step, the
        # middle-point probe runs each state of an arc that has several, then the grids
        search = SEARCH_STEPS * sum(arc.states for arc in cell.arcs)
        probes = sum(arc.states for arc in cell.arcs if arc.states > 1)
        return search + probes + points * sum(arc.grids for arc in cell.arcs)
    if cell.kind == "clocked":
        # Every legal vector once at the middle point, a grid for each output's slowest
        # evaluation and one more where another of its vectors precharges slower, a capacitance
        # search with each of those vectors in each pass, one transient for the data pins'
        # capacitance, then setup and hold of each input for both data edges, each its settled
        # end and the bisection
        vectors = 2 ** cell.inputs
        search = cell.passes * SEARCH_STEPS * cell.grids
        constraints = cell.inputs * 2 * 2 * (1 + BISECTION_STEPS)
        return vectors + search + cell.grids * points + 1 + constraints
    raise ValueError(f"unknown kind {cell.kind!r}")


def of_spec(spec):
    """The plan of a built static cell, from its characterisation set-up. An arc gets a grid run
    per switching state: where states of one sense lie close together, the session merges them
    and runs one or two, so the plan is then an upper bound."""
    if spec.physical_only:
        return Planned("physical")
    if spec.tie:
        return Planned("tie", outputs=len(spec.outputs))
    if spec.threshold:
        from judcel.characterize.threshold import rising_states
        counts = [len(rising_states(spec, pin)) for pin, _ in spec.arcs]
        return Planned("threshold", inputs=len(spec.inputs), arcs=[Arc(states=count, grids=1) for count in counts])
    if spec.clock:
        # An output that only one vector makes fall gets one grid, any other two at the most
        falling = {}
        for vector in clocked.vectors(spec):
            output = clocked.evaluated(spec, vector)
            falling[output] = falling.get(output, 0) + 1
        return Planned("clocked", inputs=len(spec.inputs), outputs=len(spec.outputs),
                       grid=(len(spec.slews), spec.load_points),
                       grids=sum(1 if count == 1 else 2 for count in falling.values()),
                       passes=1 if spec.held_load else 2)
    arcs = []
    for pin, output in spec.arcs:
        states = switching_states(spec, pin, output)
        arcs.append(Arc(states=len(states), grids=len(states)))
    return Planned("static", inputs=len(spec.inputs), outputs=len(spec.outputs), arcs=arcs)


# An AND or OR falls on one output in one vector only
AND4 = Planned("clocked", inputs=4, outputs=2, grid=CLOCKED_GRID, grids=3)
XOR4 = Planned("clocked", inputs=4, outputs=2, grid=CLOCKED_GRID, grids=4)

# The architecture's 19 cells; the built ones come from their set-up
LIBRARY = {
    **{name: of_spec(spec) for name, spec in CELLS.items()},
    "judcel_edcvsl1_and4_1": AND4,
    "judcel_edcvsl2_or4_1": AND4,
    "judcel_edcvsl2_xor4_1": XOR4,
    # Each input to each output, positive with the other input at 0 and negative at 1
    "judcel_dcvsl_xor2_1": Planned("static", inputs=2, outputs=2, arcs=[Arc(states=2, grids=2)] * 4,
                                   grid=UNBUILT_GRID),
    # Each input sets the output with one other input high (two states) and resets it with both low
    "judcel_th23_1": Planned("threshold", inputs=3, arcs=[Arc(states=2, grids=1)] * 3, grid=UNBUILT_GRID),
    "judcel_edcvsl1_and4p_1": AND4,
    "judcel_edcvsl2_and4p_1": AND4,
    "judcel_edcvsl1_or4s_1": AND4,
    "judcel_edcvsl2_or4s_1": AND4,
    "judcel_edcvsl1_or4_1": AND4,
    "judcel_edcvsl1_xor4_1": XOR4,
}


def total(library=LIBRARY):
    return sum(transients(cell) for cell in library.values())


if __name__ == "__main__":
    for name, cell in LIBRARY.items():
        print(f"{name:26s} {transients(cell):5d}")
    print(f"{'per corner':26s} {total():5d} of {BUDGET}")
