"""Race and other-load bench of a clocked dual-rail cell, run by signoff once for each corner."""

import argparse
import itertools
import math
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

PERIOD = 10e-9
RAMP = 0.1e-9 / 0.6
CLOCK_SLEW = 0.1
TRANSIENT_SECONDS = 600

# A rail ends right below 10% of VDD when it falls, above 90% when it must stay high
LOW_END, HIGH_END = 0.1, 0.9


class RaceError(CharacterizeError):
    pass


@dataclass
class Case:
    """One vector under one pair of loads: which rail falls, its delay, the other rail's lowest
    level in the evaluation and both rails at its end."""
    vector: str
    falls: str
    own_load: str
    other_load: str
    delay: float
    lowest: float
    falling_end: float
    staying_end: float


def limits(liberty, cell, outputs):
    """Smallest and largest load of each output that the Liberty allows, and its evaluation table."""
    found = {}
    for output, (pin, timing) in output_timing(liberty, cell, outputs).items():
        table = single(timing, "cell_fall")
        if table is None or pin["max_capacitance"] is None:
            raise RaceError(f"{cell} pin {output} has no cell_fall table or no max_capacitance")
        lightest = float(pin["min_capacitance"]) if pin["min_capacitance"] is not None else \
            float(table.get_array("index_2")[0][0])
        found[output] = {"smallest": lightest, "largest": float(pin["max_capacitance"]), "table": table}
    return found


def vectors(spec):
    for levels in itertools.product((0, 1), repeat=len(spec.inputs)):
        state = dict(zip(spec.inputs, levels), **{spec.clock: 1})
        falling = [output for output, function in spec.outputs.items() if evaluate(function, state) == 0]
        if len(falling) != 1:
            raise RaceError(f"vector {levels}: {len(falling)} outputs fall, not one")
        yield "".join(str(level) for level in levels), falling[0]


# The two histories of a measured evaluation: right after one of the other kind (the
# characteriser's, so the one that the Liberty holds) and right after one of its own kind
AFTER_OTHER, AFTER_OWN = "o", "s"


def deck(cell, spec, header, netlist, vdd):
    """Two instances of the cell for each vector, with the loads as parameters: one after a cycle
    that drops its own rail and one that drops the other, and one after the reverse. Each is named
    by its vector and its history."""
    first = {}
    for code, falls in vectors(spec):
        first.setdefault(falls, code)
    codes = [(code + history, falls) for code, falls in vectors(spec) for history in (AFTER_OTHER, AFTER_OWN)]
    loads = " ".join(f"load_{output.lower()}=1f" for output in spec.outputs)
    lines = [f"* {cell} race and other-load bench", f".include \"{header}\"", f".include \"{netlist}\"",
             ".option reltol=1e-4", f".param {loads}"]
    clock = [(0, 0)]
    for cycle in range(3):
        start = cycle * PERIOD + PERIOD / 2
        clock += [(start, 0), (start + RAMP, 1), (start + PERIOD / 2, 1), (start + PERIOD / 2 + RAMP, 0)]
    lines += ["Vdd vpwr 0 {vdd}", "Vgnd vgnd 0 0",
              f"Vclk clk 0 pwl({' '.join(f'{time:.6g} {level * vdd:.4g}' for time, level in clock)})"]
    for code, falls in codes:
        other = next(output for output in spec.outputs if output != falls)
        vector = code[:-1]
        sequence = [first[falls], first[other], vector] if code.endswith(AFTER_OTHER) else \
            [first[other], first[falls], vector]
        nodes = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd", spec.clock: "clk"}
        for output in spec.outputs:
            nodes[output] = f"{output.lower()}_{code}"
        for index, pin in enumerate(spec.inputs):
            levels = [int(vector[index]) for vector in sequence]
            for rail, invert in [(pin, False)] + ([(spec.rails[pin], True)] if pin in spec.rails else []):
                node = f"{rail.lower()}_{code}"
                nodes[rail] = node
                points = [(0, levels[0] ^ invert)]
                for cycle, level in enumerate(levels[1:], 1):
                    edge = cycle * PERIOD + PERIOD / 4
                    points += [(edge - RAMP / 2, points[-1][1]), (edge + RAMP / 2, level ^ invert)]
                lines.append(f"V{node} {node} 0 pwl({' '.join(f'{time:.6g} {level * vdd:.4g}' for time, level in points)})")
        lines.append(f"X{code} {' '.join(nodes[port] for port in PORTS[cell])} {cell}")
        for output in spec.outputs:
            lines.append(f"C{output.lower()}_{code} {output.lower()}_{code} 0 {{load_{output.lower()}}}")
    lines.append(".end")
    return "\n".join(lines) + "\n", codes


def judge(cases, vdd, droop_limit):
    """The bench's figures from its cases: 1 when every rail ends right, the least margin of the rail
    that must stay high above the droop limit, in mV."""
    if not cases:
        raise RaceError("no cases to judge")
    right = all(case.falling_end <= LOW_END * vdd and case.staying_end >= HIGH_END * vdd and
                math.isfinite(case.delay) for case in cases)
    margin = min(case.lowest - droop_limit for case in cases)
    return {"right": int(right), "droop_margin_mv": margin * 1e3}


def other_load(cases, tables, clock_slew, loads):
    """Largest difference, in percent of the Liberty delay at the rail's own load, of the slowest
    fall of each rail with the other rail at its smallest and at its largest load. The Liberty
    delay is the one that the characteriser measured with the other rail at the cell's held load,
    or, for a cell that states none, at the same place of its own load index."""
    from judcel.characterize.fo4 import lookup
    worst = None
    for (falls, own, other) in {(case.falls, case.own_load, case.other_load) for case in cases}:
        delays = [case.delay for case in cases if (case.falls, case.own_load, case.other_load) == (falls, own, other)]
        slowest = max(delays)
        table = lookup(tables[falls], clock_slew, loads[falls][own]) * 1e-9
        if not table > 0:
            raise RaceError(f"the Liberty gives {falls} a fall of {table:.4g} s at {loads[falls][own]:.4g} pF")
        difference = abs(slowest - table) / table * 100
        if worst is None or difference > worst[0]:
            worst = (difference, falls, own, other)
    if worst is None:
        raise RaceError("no case to compare with the Liberty")
    return worst


def run(cell, corner, folder, header, netlist, liberty, simulator=Ngspice):
    from judcel.characterize import vtp
    from judcel.characterize.session import model_deck
    spec = CELLS[cell]
    if not spec.clock or len(spec.outputs) != 2:
        raise RaceError(f"{cell} is not a clocked cell with two outputs")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    loads = limits(liberty, cell, spec.outputs)
    text, codes = deck(cell, spec, header, netlist, corner.vdd)
    (folder / "race.cir").write_text(text)
    cases = []
    with simulator(folder, log=folder / "race.log", seconds=TRANSIENT_SECONDS) as spice:
        threshold = vtp.threshold(spice, corner, folder, model_deck(corner.process, folder))
        spice.run([f"source {(folder / 'race.cir').resolve()}"], f"{cell} race bench")
        out, outb = spec.outputs
        for load_out, load_outb in itertools.product(("smallest", "largest"), repeat=2):
            values = {out: loads[out][load_out], outb: loads[outb][load_outb]}
            nodes = ["v(clk)"] + [f"v({output.lower()}_{code})" for code, _ in codes for output in spec.outputs]
            path = (folder / "race.dat").resolve()
            spice.run([f"alterparam load_{out.lower()}={values[out] * 1e-12:.6g}",
                       f"alterparam load_{outb.lower()}={values[outb] * 1e-12:.6g}", "reset",
                       f"tran 5p {3 * PERIOD + PERIOD / 2:.6g} 0 20p", f"wrdata {path} {' '.join(nodes)}", "destroy all"],
                      f"{cell} race bench, {out} {load_out} and {outb} {load_outb}")
            names = ["clk"] + [f"{output}_{code}" for code, _ in codes for output in spec.outputs]
            time_, waves = measure.read_wrdata(path, names)
            sizes = {out: load_out, outb: load_outb}
            for code, falls in codes:
                other = outb if falls == out else out
                cases.append(case(time_, waves, code, falls, other, sizes, corner.vdd))
    droop_limit = corner.vdd - threshold.constant_current
    figures = judge(cases, corner.vdd, droop_limit)
    tables = {output: loads[output]["table"] for output in spec.outputs}
    # The Liberty holds the evaluation right after one of the other kind, so that history is compared
    compared = [case for case in cases if case.vector.endswith(AFTER_OTHER)]
    difference, falls, own, other = other_load(compared, tables, CLOCK_SLEW,
                                               {output: {size: loads[output][size] for size in ("smallest", "largest")}
                                                for output in spec.outputs})
    figures["other_load_pct"] = difference
    figures["vtp_mv"] = threshold.constant_current * 1e3
    return figures, f"{falls} at its {own} load with the other rail at its {other}"


def case(time_, waves, code, falls, other, sizes, vdd):
    start, stop = 2.5 * PERIOD, 3 * PERIOD
    clock = waves["clk"]
    falling, staying = waves[f"{falls}_{code}"], waves[f"{other}_{code}"]
    try:
        delay = (measure.crossing(time_, falling, vdd / 2, False, start, stop)
                 - measure.crossing(time_, clock, vdd / 2, True, start, stop))
    except measure.MeasureError:
        delay = math.inf
    inside = (time_ >= start) & (time_ <= stop)
    return Case(code, falls, sizes[falls], sizes[other], delay, float(staying[inside].min()),
                float(np.interp(stop, time_, falling)), float(np.interp(stop, time_, staying)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m judcel.race")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        bench = signoff_run()
        figures, worst = run(args.cell, bench.corner, bench.folder, bench.header, bench.netlist, bench.liberty)
    except CharacterizeError as error:
        print(f"race: {error}", file=sys.stderr)
        return 1
    print(f"* other-load difference largest for {worst}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
