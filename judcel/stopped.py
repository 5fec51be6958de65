"""Evaluations of a clocked cell against its Liberty tables, after a clock stopped low or a running
one; as a command, the stopped-clock bench that signoff runs for each corner."""

import argparse
import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from judcel.characterize import measure
from judcel.characterize.cells import CELLS, evaluate
from judcel.characterize.model import CharacterizeError
from judcel.characterize.ngspice import Ngspice
from judcel.command import output_timing, signoff_run, single
from judcel.schematic import PORTS

# Compared grid points
SLEW_INDICES = (1, 2, 3)
LOAD_INDICES = (0, 2)

RISE_AT = 1e-9
EVALUATION = 5e-9
TRANSIENT_SECONDS = 900

# Histories: CLK parked low from the start, or a running clock
STOPPED, RUNNING = "stopped", "running"
PERIOD = 10e-9
DATA_RAMP = 0.1e-9 / 0.6

# A difference within this counts as none
TOLERANCE_S = 2e-12

# End levels, share of VDD
LOW_END, HIGH_END = 0.1, 0.9


class StoppedError(CharacterizeError):
    pass


def rise_at(history):
    """The measured CLK rise, after the two cycles of a running clock where it has them."""
    return RISE_AT if history == STOPPED else RISE_AT + 2 * PERIOD


@dataclass(frozen=True)
class Point:
    """One evaluation: the rail that falls, the data held, the clock slew (ns) and both loads (pF)."""
    falls: str
    vector: str
    slew: float
    own_load: float
    other_load: float
    other: str

    @property
    def clock(self):
        return clock_node(self.slew)

    @property
    def name(self):
        return f"{self.falls.lower()}_{self.vector}_s{round(self.slew * 1e4)}_l{round(self.own_load * 1e6)}_{self.other}"


def clock_node(slew):
    return f"clk{round(slew * 1e4)}"


@dataclass
class Result:
    point: Point
    delay: float
    transition: float
    table_delay: float
    table_transition: float


def tables(liberty, cell, outputs):
    """Each output's evaluation tables and load bounds from a Liberty file."""
    found = {}
    for output, (pin, timing) in output_timing(liberty, cell, outputs).items():
        fall, transition = single(timing, "cell_fall"), single(timing, "fall_transition")
        if fall is None or transition is None:
            raise StoppedError(f"{cell} pin {output} has no cell_fall or fall_transition table")
        slews = [float(value) for value in fall.get_array("index_1")[0]]
        loads = [float(value) for value in fall.get_array("index_2")[0]]
        if len(slews) <= max(SLEW_INDICES) or len(loads) <= max(LOAD_INDICES):
            raise StoppedError(f"{cell} pin {output}: a {len(slews)} by {len(loads)} table is too small")
        least, largest = pin["min_capacitance"], pin["max_capacitance"]
        found[output] = {"fall": fall, "transition": transition, "slews": slews, "loads": loads,
                         "min_capacitance": float(least) if least is not None else None,
                         "max_capacitance": float(largest) if largest is not None else None}
    return found


def falling_rails(spec):
    """Each vector of the inputs with the rail that it makes fall."""
    found = {}
    for levels in itertools.product((0, 1), repeat=len(spec.inputs)):
        state = dict(zip(spec.inputs, levels), **{spec.clock: 1})
        falling = [output for output, function in spec.outputs.items() if evaluate(function, state) == 0]
        if len(falling) != 1:
            raise StoppedError(f"vector {levels}: {len(falling)} outputs fall, not one")
        found["".join(str(level) for level in levels)] = falling[0]
    return found


def other_loads(spec, found, other, load_index):
    """A cell with a held load has the other rail at that load and at its min_capacitance; any other
    cell has it at the same place of its own index, as the characteriser loads it."""
    if other in spec.held_load:
        least = found[other]["min_capacitance"]
        if least is None:
            raise StoppedError(f"{other} has a held load but no min_capacitance")
        return [("held", spec.held_load[other]), ("least", least)]
    return [("index", found[other]["loads"][load_index])]


def survey(spec, found):
    """Every vector once, at the middle compared slew and the lightest load, to find the slowest."""
    chosen = []
    slew_index = SLEW_INDICES[len(SLEW_INDICES) // 2]
    for vector, falls in falling_rails(spec).items():
        other = next(output for output in spec.outputs if output != falls)
        label, load = other_loads(spec, found, other, LOAD_INDICES[0])[0]
        chosen.append(Point(falls, vector, found[falls]["slews"][slew_index], found[falls]["loads"][LOAD_INDICES[0]],
                            load, label))
    return chosen


def slowest(results):
    """The vector of each rail whose evaluation is slowest."""
    found = {}
    for result in results:
        falls = result.point.falls
        if falls not in found or result.delay > found[falls].delay:
            found[falls] = result
    return {falls: result.point.vector for falls, result in found.items()}


def grid(spec, found, vectors):
    """The slowest vector of each rail at each compared slew and load, and each load of the other rail."""
    chosen = []
    for falls, vector in sorted(vectors.items()):
        other = next(output for output in spec.outputs if output != falls)
        for slew_index, load_index in itertools.product(SLEW_INDICES, LOAD_INDICES):
            for label, load in other_loads(spec, found, other, load_index):
                chosen.append(Point(falls, vector, found[falls]["slews"][slew_index],
                                    found[falls]["loads"][load_index], load, label))
    return chosen


def conditioning(spec):
    """The first vector, in counting order, that makes each rail fall."""
    found = {}
    for vector, falls in falling_rails(spec).items():
        found.setdefault(falls, vector)
    return found


def pwl(points):
    return f"pwl({' '.join(f'{time:.6g} {level:.4g}' for time, level in points)})"


def deck(cell, spec, header, netlist, vdd, chosen, history=STOPPED):
    """One instance for each point. After a stopped clock its data is held from the start and CLK
    stays low until RISE_AT; in the running history two cycles come first, one that drops the
    measured rail and then one that drops the other, with each data edge a quarter period into
    the low phase, as the characteriser runs them."""
    lines = [f"* {cell} evaluation against the tables, {history} clock", f".include \"{header}\"",
             f".include \"{netlist}\"", ".option reltol=1e-4 gmin=1e-18",
             f"Vdd vpwr 0 {vdd}", "Vgnd vgnd 0 0", f"Vhigh high 0 {vdd}", "Vlow low 0 0"]
    rise = rise_at(history)
    for slew in sorted({point.slew for point in chosen}):
        ramp = slew * 1e-9 / 0.6
        edges = [(0, 0)]
        if history == RUNNING:
            for start in (rise - 2 * PERIOD, rise - PERIOD):
                edges += [(start, 0), (start + ramp, vdd), (start + PERIOD / 2, vdd), (start + PERIOD / 2 + ramp, 0)]
        edges += [(rise, 0), (rise + ramp, vdd)]
        lines.append(f"V{clock_node(slew)} {clock_node(slew)} 0 {pwl(edges)}")
    first = conditioning(spec)
    for point in chosen:
        other = next(output for output in spec.outputs if output != point.falls)
        nodes = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd", spec.clock: point.clock}
        for output in spec.outputs:
            nodes[output] = f"{output.lower()}_{point.name}"
        sequence = [point.vector] if history == STOPPED else [first[point.falls], first[other], point.vector]
        for index, pin in enumerate(spec.inputs):
            levels = [vector[index] == "1" for vector in sequence]
            for rail, invert in [(pin, False)] + ([(spec.rails[pin], True)] if pin in spec.rails else []):
                if len(set(levels)) == 1:
                    nodes[rail] = "high" if levels[0] != invert else "low"
                    continue
                node = f"{rail.lower()}_{point.name}"
                nodes[rail] = node
                points = [(0, (levels[0] != invert) * vdd)]
                for cycle, level in enumerate(levels[1:], 1):
                    edge = rise - (len(levels) - cycle) * PERIOD + PERIOD * 3 / 4 - DATA_RAMP / 2
                    points += [(edge, points[-1][1]), (edge + DATA_RAMP, (level != invert) * vdd)]
                lines.append(f"V{node} {node} 0 {pwl(points)}")
        lines.append(f"X{point.name} {' '.join(nodes[port] for port in PORTS[cell])} {cell}")
        lines.append(f"C{point.falls.lower()}_{point.name} {point.falls.lower()}_{point.name} 0 {point.own_load * 1e-12:.6g}")
        lines.append(f"C{other.lower()}_{point.name} {other.lower()}_{point.name} 0 {point.other_load * 1e-12:.6g}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def difference_pct(simulated, table):
    """How far a table misses the simulation, in percent of the table; 0 within 2 ps."""
    if not table > 0:
        raise StoppedError(f"the Liberty gives {table:.4g} s")
    if abs(simulated - table) <= TOLERANCE_S:
        return 0.0
    return abs(simulated - table) / table * 100


FIGURES = ("first_evaluation_pct", "first_transition_pct")


def judge(results, figures=FIGURES):
    """The largest table miss of the delays and of the transitions, each with the point where it lies."""
    if not results:
        raise StoppedError("no evaluations to judge")
    worst = {}
    for figure, simulated, table in zip(figures, ("delay", "transition"), ("table_delay", "table_transition")):
        found = max(results, key=lambda result: difference_pct(getattr(result, simulated), getattr(result, table)))
        worst[figure] = (difference_pct(getattr(found, simulated), getattr(found, table)), found)
    return worst


def measured(time_, waves, point, other, vdd, history=STOPPED):
    clock = waves[point.clock]
    falling, staying = waves[f"{point.falls}_{point.name}"], waves[f"{other}_{point.name}"]
    rise = rise_at(history)
    stop = rise + EVALUATION
    end_low, end_high = float(np.interp(stop, time_, falling)), float(np.interp(stop, time_, staying))
    if end_low > LOW_END * vdd or end_high < HIGH_END * vdd:
        raise StoppedError(f"{point.name}: {point.falls} ends at {end_low:.3f} V and {other} at {end_high:.3f} V")
    delay = measure.delay(time_, clock, falling, vdd, True, False, rise - 0.5e-9, stop)
    transition = measure.slew(time_, falling, 0, vdd, False, rise, stop)
    return delay, transition


def simulate(spice, cell, spec, folder, header, netlist, corner, found, chosen, tag, history=STOPPED):
    """One transient of the chosen points; each point's delay, transition and table values."""
    from judcel.characterize.fo4 import lookup
    deck_path = (folder / f"{tag}.cir").resolve()
    deck_path.write_text(deck(cell, spec, header, netlist, corner.vdd, chosen, history))
    path = (folder / f"{tag}.dat").resolve()
    names = sorted({point.clock for point in chosen}) + [f"{output}_{point.name}" for point in chosen
                                                           for output in spec.outputs]
    spice.run([f"source {deck_path}", f"tran 2p {rise_at(history) + EVALUATION:.6g} 0 5p",
               f"wrdata {path} {' '.join(f'v({name.lower()})' for name in names)}", "destroy all", "remcirc"],
              f"{cell} first evaluation bench, {tag}")
    time_, waves = measure.read_wrdata(path, names)
    results = []
    for point in chosen:
        other = next(output for output in spec.outputs if output != point.falls)
        delay, transition = measured(time_, waves, point, other, corner.vdd, history)
        table = found[point.falls]
        results.append(Result(point, delay, transition, lookup(table["fall"], point.slew, point.own_load) * 1e-9,
                              lookup(table["transition"], point.slew, point.own_load) * 1e-9))
    return results


def run(cell, corner, folder, header, netlist, liberty, simulator=Ngspice, points=None, history=STOPPED,
        figures=FIGURES):
    """The slowest vector of each rail from a survey, then the points of the grid for those vectors."""
    points = points or grid
    spec = CELLS[cell]
    if not spec.clock or len(spec.outputs) != 2:
        raise StoppedError(f"{cell} is not a clocked cell with two outputs")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    found = tables(liberty, cell, spec.outputs)
    with simulator(folder, log=folder / f"{history}.log", seconds=TRANSIENT_SECONDS) as spice:
        vectors = slowest(simulate(spice, cell, spec, folder, header, netlist, corner, found, survey(spec, found),
                                   "survey", history))
        results = simulate(spice, cell, spec, folder, header, netlist, corner, found, points(spec, found, vectors),
                           "grid", history)
    return judge(results, figures), results


def report(worst, results):
    """Every evaluation as a comment line, then the figures."""
    for result in results:
        point = result.point
        print(f"* {point.falls} {point.vector} slew {point.slew} ns, {point.own_load * 1e3:.4g} fF, other "
              f"{point.other} {point.other_load * 1e3:.4g} fF: delay {result.delay * 1e12:.1f} ps against "
              f"{result.table_delay * 1e12:.1f}, transition {result.transition * 1e12:.1f} against "
              f"{result.table_transition * 1e12:.1f}")
    for figure, (value, result) in worst.items():
        print(f"* {figure} largest at {result.point.name}")
    for figure, (value, result) in worst.items():
        print(f"{figure} = {value:.6g}")


def main(argv=None, bench=run, name="stopped"):
    parser = argparse.ArgumentParser(prog=f"python -m judcel.{name}")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        where = signoff_run()
        worst, results = bench(args.cell, where.corner, where.folder, where.header, where.netlist, where.liberty)
    except CharacterizeError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    report(worst, results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
