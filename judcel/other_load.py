"""Each fall of a clocked cell with its other output at the least and at the largest load that the
Liberty allows, against the tables at the fall's own load; run by signoff for each corner."""

import itertools
import sys
from pathlib import Path

from judcel import stopped
from judcel.characterize.cells import CELLS
from judcel.characterize.ngspice import Ngspice
from judcel.stopped import (RUNNING, SLEW_INDICES, TRANSIENT_SECONDS, Point, StoppedError, judge, simulate, slowest,
                            survey, tables)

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


def run(cell, corner, folder, header, netlist, liberty, simulator=Ngspice):
    spec = CELLS[cell]
    if not spec.clock or len(spec.outputs) != 2:
        raise StoppedError(f"{cell} is not a clocked cell with two outputs")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    found = tables(liberty, cell, spec.outputs)
    with simulator(folder, log=folder / "other_load.log", seconds=TRANSIENT_SECONDS) as spice:
        vectors = slowest(simulate(spice, cell, spec, folder, header, netlist, corner, found, survey(spec, found),
                                   "survey", RUNNING))
        results = simulate(spice, cell, spec, folder, header, netlist, corner, found, grid(spec, found, vectors),
                           "grid", RUNNING)
    return judge(results, FIGURES), results


if __name__ == "__main__":
    sys.exit(stopped.main(bench=run, name="other_load"))
