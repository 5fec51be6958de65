"""Each fall of a clocked cell with its other output at the least and at the largest load that the
Liberty allows, against the tables at the fall's own load; run by signoff for each corner."""

import itertools
import sys

from judcel import stopped
from judcel.stopped import RUNNING, SLEW_INDICES, Point, StoppedError

FIGURES = ("other_load_delay_pct", "other_load_transition_pct")

# Own loads compared
OWN_LOAD_INDICES = (2, 3, 4)


def bounds(found, other):
    """The least and the largest load of the other output."""
    least = found[other]["min_capacitance"]
    largest = found[other]["max_capacitance"]
    if largest is None:
        raise StoppedError(f"{other} has no max_capacitance")
    return [("least", least if least is not None else found[other]["loads"][0]), ("largest", largest)]


def grid(spec, found, vectors):
    """The slowest vector of each rail at each compared slew and own load, with the other rail at
    each of its bounds."""
    chosen = []
    for falls, vector in sorted(vectors.items()):
        other = next(output for output in spec.outputs if output != falls)
        for slew_index, load_index in itertools.product(SLEW_INDICES, OWN_LOAD_INDICES):
            for label, load in bounds(found, other):
                chosen.append(Point(falls, vector, found[falls]["slews"][slew_index],
                                    found[falls]["loads"][load_index], load, label))
    return chosen


def run(cell, corner, folder, header, netlist, liberty):
    return stopped.run(cell, corner, folder, header, netlist, liberty, points=grid, history=RUNNING, figures=FIGURES)


if __name__ == "__main__":
    sys.exit(stopped.main(bench=run, name="other_load"))
