"""Command line: size a clocked AND4 on its schematic for equal OUT and OUTB fall and rise."""

import argparse
import itertools
import os
import re
import subprocess
import sys
from collections import namedtuple
from dataclasses import dataclass, field
from pathlib import Path

from judcel.characterize.__main__ import corners
from judcel.characterize.model import CharacterizeError
from judcel.skew import SkewError, skew

ROOT = Path(__file__).resolve().parent.parent
CELL = "judcel_dcvsl_and4_1"

# Devices of each layout island
ISLANDS = {
    "true": ["M5", "MA", "MB", "MC", "MD", "M8"],
    "complement": ["MAN", "MBN", "MCN", "MDN", "M7"],
    "accelerator": ["M6"],
    "precharge_out": ["M1"],
    "precharge_outb": ["M2"],
    "keeper": ["M3", "M4"],
    "inner_precharge": ["M10", "M11", "M13", "M14", "M15", "M16"],
}
SWEEP = {
    "true": [0.74, 0.84, 0.96],
    "complement": [0.42, 0.5],
    "accelerator": [0.42, 0.5],
    "precharge_out": [0.42, 0.64, 0.84],
    "precharge_outb": [0.64, 0.84, 1.0],
    "keeper": [0.42],
    "inner_precharge": [0.42],
}
FIGURES = ("t_out", "t_outb", "r_out", "r_outb")
PERIOD = 10e-9
WIRE_PER_FANOUT = 1e-15
FANOUT = 4

CLOCK_SLEW = 100e-12

# End-level bound
Bound = namedtuple("Bound", "corner share farads")


@dataclass(frozen=True)
class Load:
    """judcel_inv_1 inputs with 1 fF of wire each, or a plain capacitor"""
    fanout: int = 0
    farads: float = 0.0


@dataclass(frozen=True)
class Copy:
    """One copy of the cell in a sizing deck: its loads, its clock edge (20-80%) and the edges it times"""
    suffix: str
    out: Load
    outb: Load
    slew: float = CLOCK_SLEW
    falls: tuple = ("out", "outb")
    rises: tuple = ("out", "outb")


MAIN = Copy("", Load(FANOUT), Load(FANOUT))


def edge_copies(slews):
    return tuple(Copy(f"_e{round(slew * 1e12)}", Load(FANOUT), Load(FANOUT), slew=slew) for slew in slews)


def other_load_copies(low, high):
    """Each output at fan-out 4, with the other output at the least and at the largest load"""
    return (Copy("_olo", Load(FANOUT), Load(farads=low), falls=("out",), rises=()),
            Copy("_ohi", Load(FANOUT), Load(farads=high), falls=("out",), rises=()),
            Copy("_blo", Load(farads=low), Load(FANOUT), falls=("outb",), rises=()),
            Copy("_bhi", Load(farads=high), Load(FANOUT), falls=("outb",), rises=()))


def fanout_copies(counts):
    return tuple(Copy(f"_fo{count}", Load(count), Load(count), rises=()) for count in counts)


# Other-load bound
OtherLoad = namedtuple("OtherLoad", "low high limit")


@dataclass(frozen=True)
class Cell:
    name: str
    islands: dict
    sweep: dict
    vectors: tuple
    measured: tuple
    complements: bool
    report: str
    command: str
    fingers: dict = field(default_factory=dict)
    bound: Bound = None
    edges: tuple = ()
    edge_limit: float = None
    other_load: OtherLoad = None
    energy: bool = False
    tie: float = None
    study: bool = False

    def copies(self):
        copies = (MAIN, *edge_copies(self.edges))
        if self.other_load:
            copies += other_load_copies(self.other_load.low, self.other_load.high)
        return copies

    def figures(self, corner, copies=None, extras=True):
        """Names of the figures that a session at corner prints for each point: those of every copy
        and, with extras, OUT's end level at the bound's corner and the energy."""
        names = []
        for copy in self.copies() if copies is None else copies:
            for kind, rails in (("t", copy.falls), ("r", copy.rises)):
                names += [f"{kind}_{rail}{suffix}{copy.suffix}" for rail in ("out", "outb") if rail in rails
                          for cycle, each, suffix in self.measured if each == rail]
        if extras and self.bound and corner == self.bound.corner:
            names += [f"low{suffix}" for cycle, rail, suffix in self.measured if rail == "out"]
        if extras and self.energy:
            names.append("energy")
        return tuple(names)


DCVSL = Cell(
    name=CELL, islands=ISLANDS, sweep=SWEEP,
    vectors=("1111", "0111", "1111", "0111", "1111"),
    measured=((2, "outb", ""), (3, "out", "")),
    complements=True, report="doc/sizing_dcvsl_and4.rst", command="python -m judcel.sizing",
)


def cut_tree(cuts):
    """Each f = 0 vector between two f = 1 cycles; OUTB figures carry the suffix of the vector before."""
    vectors, measured = ["1111"], []
    for cut in cuts:
        measured += [(len(vectors), "out", f"_{cut}"), (len(vectors) + 1, "outb", f"_{cut}")]
        vectors += [cut, "1111"]
    return tuple(vectors), tuple(measured)


EDCVSL2_VECTORS, EDCVSL2_MEASURED = cut_tree(["0111", "1011", "1101", "1110"])

# The largest load stands in for the max_capacitance that the Liberty will give: four times fan-out 4,
# 16 judcel_inv_1 inputs of 2.58 fF at ss and 16 fF of wire. The least is the min_capacitance that
# the cell is sized for.
LARGEST_LOAD = 57e-15
EDCVSL2_OTHER_LOAD = OtherLoad(15e-15, LARGEST_LOAD, 5.0)

# M7 shares M9's island as the lower device of a two-high stack, so both take one width
EDCVSL2 = Cell(
    name="judcel_edcvsl2_and4_1",
    islands={
        "tree": ["MA", "MB", "MC", "MD", "M8"],
        "accelerator_outb": ["M5"],
        "accelerator_out": ["M6"],
        "current_source": ["M9", "M7"],
        "precharge_out": ["M1"],
        "precharge_outb": ["M2"],
        "keeper": ["M3", "M4"],
        "x_precharge": ["M10"],
        "xb_precharge": ["M11"],
        "xb_keeper": ["M12"],
    },
    sweep={
        "tree": [0.84, 1.0, 1.2],
        "accelerator_outb": [0.84, 1.26],
        "accelerator_out": [0.42, 0.6],
        "current_source": [0.42, 0.6],
        "precharge_out": [0.84, 1.0],
        "precharge_outb": [1.0],
        "keeper": [0.42],
        "x_precharge": [0.42],
        "xb_precharge": [0.42, 0.64, 0.84],
        "xb_keeper": [0.42],
    },
    vectors=EDCVSL2_VECTORS, measured=EDCVSL2_MEASURED,
    complements=False, report="doc/sizing_edcvsl2_and4.rst",
    command="python -m judcel.sizing judcel_edcvsl2_and4_1",
    bound=Bound("ss", 0.1, LARGEST_LOAD), edges=(50e-12, 200e-12), edge_limit=10.0, other_load=EDCVSL2_OTHER_LOAD,
    energy=True, tie=1.0,
)

# The EDCVSL paper's Type II as its Fig. 6 draws it: no M10 to M12, XB charged through M5 alone.
# M9 takes whole fingers of 1.2 um, drawn as mult rather than nf, because ngspice stopped on the
# model's parameter check at W = 6 with nf = 5. M7 is the last finger of M9's island.
EDCVSL2_PAPER = Cell(
    name="judcel_edcvsl2_and4_paper",
    islands={
        "tree": ["MA", "MB", "MC", "MD", "M8"],
        "accelerator_outb": ["M5"],
        "accelerator_out": ["M6"],
        "current_source": ["M9"],
        "footer": ["M7"],
        "precharge_out": ["M1"],
        "precharge_outb": ["M2"],
        "keeper": ["M3", "M4"],
    },
    sweep={
        "tree": [0.6, 0.84, 1.2],
        "accelerator_outb": [1.26],
        "accelerator_out": [0.42, 0.84, 1.2],
        "current_source": [6.0, 12.0, 24.0],
        "footer": [1.2],
        "precharge_out": [1.0],
        "precharge_outb": [1.0],
        "keeper": [0.42],
    },
    vectors=EDCVSL2_VECTORS, measured=EDCVSL2_MEASURED,
    complements=False, report="doc/sizing_edcvsl2_and4_paper.rst",
    command="python -m judcel.sizing judcel_edcvsl2_and4_paper",
    fingers={"current_source": 1.2},
    bound=Bound("ss", 0.1, LARGEST_LOAD), edges=(50e-12, 200e-12), edge_limit=10.0, other_load=EDCVSL2_OTHER_LOAD,
    energy=True, tie=1.0, study=True,
)

CELLS = {cell.name: cell for cell in (DCVSL, EDCVSL2, EDCVSL2_PAPER)}


class SizingError(CharacterizeError):
    pass


def fingers(cell, island, width):
    """Number of fingers of an island that is split into fingers of one width."""
    count = round(width / cell.fingers[island])
    if count < 1 or abs(count * cell.fingers[island] - width) > 1e-9:
        raise SizingError(f"{cell.name}: {width} um is not a whole number of {cell.fingers[island]} um fingers")
    return count


def parametrise(netlist, cell=DCVSL):
    """The schematic netlist with each device's W replaced by the parameter of its island."""
    island = {device: name for name, devices in cell.islands.items() for device in devices}
    lines, seen, device = [], set(), None
    for line in Path(netlist).read_text().splitlines():
        match = re.match(r"X(\w+)\s", line)
        if match and match.group(1) in island:
            device = match.group(1)
            name = island[device]
            width = f"W={cell.fingers[name]:g}" if name in cell.fingers else f"W={{w_{name}}}"
            line, count = re.subn(r"\bW=\S+", width, line)
            if count != 1:
                raise SizingError(f"{cell.name}: device {device} has {count} W values in {netlist}")
            seen.add(device)
        elif not line.startswith("+"):
            device = None

        # Finger count on whichever line of the device holds mult and m
        if device and island[device] in cell.fingers:
            line = re.sub(r"\b(mult|m)=\S+", rf"\1={{n_{island[device]}}}", line)
        lines.append(line)
    missing = sorted(set(island) - seen)
    if missing:
        raise SizingError(f"{cell.name}: devices {', '.join(missing)} not found in {netlist}")
    return "\n".join(lines) + "\n"


def clock_node(slew):
    return "clk" if slew == CLOCK_SLEW else f"clk_{round(slew * 1e12)}"


def stimulus(vdd, vectors=DCVSL.vectors, complements=True, slews=(CLOCK_SLEW,)):
    """A clock for each edge and the data rails, one vector per cycle, each set 0.5 ns after the cycle starts."""
    # The clock starts low, so that the operating point is the precharged state
    def pwl(levels, ramp, clock=False):
        points = [(0.0, 0.0 if clock else levels[0])]
        for cycle, level in enumerate(levels):
            start = cycle * PERIOD + (PERIOD / 2 if clock else 0.5e-9)
            before = points[-1][1]
            points += [(start, before), (start + ramp, level)]
            if clock:
                points += [((cycle + 1) * PERIOD, level), ((cycle + 1) * PERIOD + ramp, 0.0)]
        return " ".join(f"{time:.6g} {level * vdd:.4g}" for time, level in points)

    lines = [f"V{clock_node(slew)} {clock_node(slew)} 0 pwl({pwl([1] * len(vectors), slew / 0.6, clock=True)})"
             for slew in slews]
    for index, pin in enumerate("abcd"):
        true = [int(vector[index]) for vector in vectors]
        lines.append(f"V{pin} {pin} 0 pwl({pwl(true, CLOCK_SLEW / 0.6)})")
        if complements:
            lines.append(f"V{pin}_n {pin}_n 0 pwl({pwl([1 - level for level in true], CLOCK_SLEW / 0.6)})")
    return lines


def instance(cell, copy, supply="vpwr"):
    """The cell with its outputs on out and outb plus the copy's suffix, each with the copy's load."""
    inputs = "a b c d a_n b_n c_n d_n" if cell.complements else "a b c d"
    suffix = copy.suffix
    lines = [f"Xdut{suffix} {inputs} {clock_node(copy.slew)} out{suffix} outb{suffix} {supply} vgnd {supply} vgnd "
             f"{cell.name}"]
    for rail, load in ((f"out{suffix}", copy.out), (f"outb{suffix}", copy.outb)):
        for index in range(load.fanout):
            lines.append(f"Xload_{rail}{index} {rail} vgnd vgnd vpwr vpwr load_{rail}{index} judcel_inv_1")
        farads = load.fanout * WIRE_PER_FANOUT + load.farads
        if farads:
            lines.append(f"Cwire_{rail} {rail} 0 {farads:.6g}")
    return lines


def deck(corner, netlist, load_netlist, points, cell=DCVSL, copies=None, extras=True):
    """Bench and control of one session: the copies of the cell (all by default) and, with extras,
    the end-level copy and the energy, for each point of the sweep in turn."""
    vdd = corner.vdd
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    defaults = " ".join(f"n_{name}={fingers(cell, name, values[0])}" if name in cell.fingers
                        else f"w_{name}={values[0]}" for name, values in cell.sweep.items())
    copies = cell.copies() if copies is None else copies
    slews = sorted({copy.slew for copy in copies} | {CLOCK_SLEW})
    lines = [
        f"* {cell.name} sizing, corner {corner.name}",
        f".lib \"{models}\" {corner.process}",
        f".include \"{netlist}\"",
        f".include \"{load_netlist}\"",
        f".temp {corner.temp}",
        f".param vdd={vdd} {defaults}",
        "Vdd vpwr 0 {vdd}",
        "Vgnd vgnd 0 0",
    ]
    energy = cell.energy and extras
    if energy:
        lines.append("Vdut vdut 0 {vdd}")
    lines += stimulus(vdd, cell.vectors, cell.complements, slews)
    for copy in copies:
        lines += instance(cell, copy, "vdut" if energy and copy is MAIN else "vpwr")
    bound = cell.bound and corner.name == cell.bound.corner and extras
    if bound:
        heavy = Load(farads=cell.bound.farads)
        lines += instance(cell, Copy("_heavy", heavy, heavy))
    lines += [".end"]
    half = vdd / 2
    stop = (max(cycle for cycle, rail, suffix in cell.measured) + 1) * PERIOD + 2e-9
    # ngspice starts two OpenMP threads whatever OMP_NUM_THREADS says, unless num_threads is set first
    control = [f"* {cell.name} sizing session, corner {corner.name}", ".control", "set noaskquit",
               "set num_threads=1", "source bench.cir"]
    for number, point in enumerate(points):
        control.append(f"echo \"@@ point {number}\"")
        control += [f"alterparam n_{name}={fingers(cell, name, value)}" if name in cell.fingers
                    else f"alterparam w_{name}={value}" for name, value in point.items()]
        control += ["reset", f"tran 2p {stop * 1e9:g}n 0 10p"]
        for copy in copies:
            clock = clock_node(copy.slew)
            for cycle, rail, suffix in cell.measured:
                if rail in copy.falls:
                    rise = (cycle * PERIOD + PERIOD / 2) * 1e9
                    control.append(f"meas tran t_{rail}{suffix}{copy.suffix} trig v({clock}) val={half} td={rise:g}n "
                                   f"rise=1 targ v({rail}{copy.suffix}) val={half} td={rise:g}n fall=1")
            for cycle, rail, suffix in cell.measured:
                if rail in copy.rises:
                    fall = (cycle + 1) * PERIOD * 1e9
                    control.append(f"meas tran r_{rail}{suffix}{copy.suffix} trig v({clock}) val={half} td={fall:g}n "
                                   f"fall=1 targ v({rail}{copy.suffix}) val={half} td={fall:g}n rise=1")

        # Read as CLK starts to fall, since M1 already conducts at the 50% point of that edge
        if bound:
            control += [f"meas tran low{suffix} find v(out_heavy) at={(cycle + 1) * PERIOD * 1e9:g}n"
                        for cycle, rail, suffix in cell.measured if rail == "out"]

        # Energy of the fan-out 4 copy
        if energy:
            cycles = len(cell.vectors) - 1
            control += [f"meas tran charge_dut integ i(Vdut) from={PERIOD * 1e9:g}n to={len(cell.vectors) * PERIOD * 1e9:g}n",
                        f"let energy = -charge_dut * {vdd} / {cycles}"]
        control += [f"print {figure}" for figure in cell.figures(corner.name, copies, extras)]
    control += ["echo \"@@ end\"", ".endc", ".end"]
    return "\n".join(lines) + "\n", "\n".join(control) + "\n"


def parse(lines, count, figures=FIGURES):
    """Figures of each point from the session's output; anything else that looks like a result fails."""
    results, point = {}, None
    for raw in lines:
        line = raw.strip()
        if line.startswith("@@"):
            match = re.fullmatch(r"@@ (point (\d+)|end)", line)
            if not match:
                raise SizingError(f"unparsed marker {line!r}")
            if match.group(1) == "end":
                break
            point = int(match.group(2))
            results[point] = {}
            continue
        match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", line)
        if match and match.group(1) in figures:
            if point is None:
                raise SizingError(f"figure before any point: {line!r}")
            try:
                results[point][match.group(1)] = float(match.group(2))
            except ValueError:
                raise SizingError(f"point {point}: unparsed value in {line!r}") from None
        elif re.search(r"error|failed|fatal", line, re.I):
            raise SizingError(f"point {point}: ngspice says {line}")
    else:
        raise SizingError(f"the session stopped after point {point}")
    for number in range(count):
        missing = [figure for figure in figures if figure not in results.get(number, {})]
        if missing:
            raise SizingError(f"point {number}: no {', '.join(missing)}")
    return [results[number] for number in range(count)]


def slowest(cell, figures, corner, copies=None, extras=True):
    """Each copy's falls and rises as the slowest of their vectors, OUT's highest end level and the energy."""
    if all(suffix == "" for cycle, rail, suffix in cell.measured):
        return figures

    def figure(name):
        value = figures.get(name)
        if not isinstance(value, float) or value != value:
            raise SizingError(f"{cell.name}: no figure {name}")
        return value

    summary = {}
    for copy in cell.copies() if copies is None else copies:
        for kind, rails in (("t", copy.falls), ("r", copy.rises)):
            for rail in rails:
                name = f"{kind}_{rail}{copy.suffix}"
                delays = {suffix: figure(f"{kind}_{rail}{suffix}{copy.suffix}")
                          for cycle, each, suffix in cell.measured if each == rail}
                suffix = max(delays, key=delays.get)
                summary[name] = delays[suffix]
                summary[f"{name}_vector"] = suffix.lstrip("_")
    if extras:
        levels = {suffix: figure(f"low{suffix}") for cycle, rail, suffix in cell.measured
                  if f"low{suffix}" in cell.figures(corner, copies)}
        if levels:
            suffix = max(levels, key=levels.get)
            summary["low"] = levels[suffix]
            summary["low_vector"] = suffix.lstrip("_")
        if cell.energy:
            summary["energy"] = figure("energy")
    return summary


def worst(figures, suffix=""):
    """The larger of the fall and rise skews of one copy at one corner; a missing delay fails."""
    names = [f"{kind}_{rail}{suffix}" for kind in ("t", "r") for rail in ("out", "outb")]
    missing = [name for name in names if name not in figures]
    if missing:
        raise SizingError(f"no {', '.join(missing)}")
    return max(skew(figures[names[0]], figures[names[1]])[0], skew(figures[names[2]], figures[names[3]])[0])


def edge_worst(figures, edges):
    """The worst fall or rise skew over the copies with other clock edges, with that edge in ps."""
    found = None
    for copy in edge_copies(edges):
        value = worst(figures, copy.suffix)
        if found is None or value > found[0]:
            found = (value, round(copy.slew * 1e12))
    if found is None:
        raise SizingError("no clock edges to judge")
    return found


def other_load(figures):
    """How far each fall moves between the other output at its least and at its largest load, in
    percent of the faster, with the worse output and the load under which it falls slower."""
    found = None
    for rail, (light, heavy) in (("out", ("_olo", "_ohi")), ("outb", ("_blo", "_bhi"))):
        values = []
        for suffix in (light, heavy):
            value = figures.get(f"t_{rail}{suffix}")
            if not isinstance(value, float) or not value > 0:
                raise SizingError(f"no fall of {rail.upper()} with the other output's load at {suffix}")
            values.append(value)
        spread = abs(values[0] - values[1]) / min(values) * 100
        if found is None or spread > found[0]:
            found = (spread, rail, "least" if values[0] > values[1] else "largest")
    return found


def least(candidates, score):
    """The candidate with the least score; a tie keeps the earlier one."""
    best = None
    for candidate in candidates:
        value = score(candidate)
        if value != value:
            raise SizingError(f"score of {candidate} is not a number")
        if best is None or value < best[1]:
            best = (candidate, value)
    if best is None:
        raise SizingError("nothing to choose from")
    return best


def low(figures):
    """OUT's level at the end of the evaluation; a missing or unreadable one fails."""
    value = figures.get("low")
    if not isinstance(value, float) or value != value:
        raise SizingError(f"no OUT low level among {', '.join(sorted(figures))}")
    return value


@dataclass(frozen=True)
class Rules:
    """The hard bounds of a sweep: OUT's end level (corner, volts), the other-load movement in
    percent, and the skews over the other clock edges in percent"""
    bound: tuple = None
    other_load: float = None
    edges: tuple = ()
    edge_limit: float = None

    def refusal(self, results, number):
        """Why a point is refused, or None."""
        if self.bound:
            corner, limit = self.bound
            if low(results[corner][number]) > limit:
                return "end level"
        for corner, figures in results.items():
            if self.other_load is not None and other_load(figures[number])[0] > self.other_load:
                return "other load"
            if self.edge_limit is not None and edge_worst(figures[number], self.edges)[0] >= self.edge_limit:
                return "clock edges"
        return None


def rules(cell, corner_vdd):
    bound = (cell.bound.corner, cell.bound.share * corner_vdd[cell.bound.corner]) if cell.bound else None
    return Rules(bound, cell.other_load.limit if cell.other_load else None, cell.edges, cell.edge_limit)


def admitted(results, count, bound=None):
    """Points that meet the bounds, given as Rules or as (corner, volts) for OUT's end level alone.
    count is the number of points, or the list of those to judge."""
    numbers = list(range(count)) if isinstance(count, int) else list(count)
    if bound is None:
        return numbers
    if not isinstance(bound, Rules):
        bound = Rules(bound)
    return [number for number in numbers if bound.refusal(results, number) is None]


def energy(figures):
    value = figures.get("energy")
    if not isinstance(value, float) or not value > 0:
        raise SizingError(f"no energy among {', '.join(sorted(figures))}")
    return value


def choose(results, count, weighed, bound=None, tie=None, energy_corner="tt"):
    """The admitted point with the least of its worst skews over the weighed corners. With a tie
    margin, the point with the least energy among those within the margin of that least skew."""
    candidates = admitted(results, count, bound)
    if not candidates:
        if isinstance(bound, Rules):
            raise SizingError("no point meets the bounds")
        raise SizingError(f"no point keeps OUT within {bound[1]:.3g} V at {bound[0]}")

    def score(number):
        return max(worst(results[corner][number]) for corner in weighed)

    best, least_skew = least(candidates, score)
    if tie is None:
        return best, least_skew
    near = [number for number in candidates if score(number) <= least_skew + tie]
    chosen, _ = least(near, lambda number: energy(results[energy_corner][number]))
    return chosen, score(chosen)


def start(cell, corner, netlist, load_netlist, points, folder, copies=None, extras=True):
    return launch(folder, *deck(corner, netlist.resolve(), load_netlist.resolve(), points, cell, copies, extras))


def launch(folder, bench, control):
    """One ngspice session in the background, its output in session.log"""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.cir").write_text(bench)
    (folder / "session.cir").write_text(control)

    # A pipe that is not read while the other corner's session is would stall this one when full
    with open(folder / "session.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", "session.cir"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))


def finish(name, process, folder, count, figures=FIGURES):
    process.wait(timeout=12 * 3600)
    if process.returncode:
        raise SizingError(f"{name}: ngspice exited with {process.returncode}")
    return parse((folder / "session.log").read_text(errors="replace").splitlines(), count, figures)


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *rows]:
        lines.append("   * - " + "\n     - ".join(cells))
    return lines


def report(path, points, results, chosen, command, cell=DCVSL):
    rows = sorted(range(len(points)), key=lambda number: max(worst(results[c][number]) for c in results))
    lines = [
        f"Sizing of {cell.name}",
        "=" * len(f"Sizing of {cell.name}"),
        "",
        f"Written by ``{command}`` from the schematic netlist, at fan-out 4 (four judcel_inv_1",
        "inputs from their extracted netlist and 1 fF of wire per fan-out on each output). Each",
        "row is one point of the sweep, with the larger of the fall and rise skews at each corner.",
        f"The sweep held {len(points)} points; the ten best are listed, and the first is kept.",
        "",
        *table([f"W {name} (um)" for name in cell.sweep] + [f"{corner} skew (%)" for corner in results],
               [[f"{points[number][name]:g}" for name in cell.sweep]
                + [f"{worst(results[c][number]):.1f}" for c in results] for number in rows[:10]]),
    ]
    lines += ["", "The kept point, in ps:", "",
              *table(["Corner", "T(OUT)", "T(OUTB)", "OUT rise", "OUTB rise"],
                     [[corner] + [f"{figures[chosen][key] * 1e12:.1f}" for key in FIGURES]
                      for corner, figures in results.items()])]
    Path(path).write_text("\n".join(lines) + "\n")


def signed(figures, suffix):
    """Signed fall skew of one copy, positive where OUT falls later."""
    first, second = figures[f"t_out{suffix}"], figures[f"t_outb{suffix}"]
    return (first - second) / ((first + second) / 2) * 100


def report_sweep(cell, path, points, results, screened, chosen, judged, fanouts, corner_vdd, relaxed=False):
    """The report of a sweep with hard bounds: every judged point, the kept one and its fan-out sweep."""
    bound = cell.bound
    limit = bound.share * corner_vdd[bound.corner]
    corners = list(results)
    count = len(points)
    refusals = {number: judged.refusal(results, number) for number in screened}
    ends = sum(low(results[bound.corner][number]) > limit for number in range(count))
    cuts = [suffix.lstrip("_") for cycle, rail, suffix in cell.measured if rail == "out"]
    title = f"Sizing of {cell.name}"

    def score(number):
        return max(worst(results[corner][number]) for corner in corners)

    def fj(value):
        return f"{value * 1e15:.1f}"

    lines = [
        title,
        "=" * len(title),
        "",
        f"Written by ``{cell.command}`` from the schematic netlist. Fan-out 4 is four",
        "judcel_inv_1 inputs from their extracted netlist and 1 fF of wire per fan-out on each output,",
        "with 100 ps clock edges (20-80%). T(OUT), T(OUTB) and the precharge rises are each the slowest",
        f"of the f = 0 vectors ABCD = {', '.join(cuts[:-1])} and {cuts[-1]}, which cut the series tree at each of its",
        "places, each between two cycles with ABCD = 1111. A skew is the larger of the fall and rise",
        "skews at a corner.",
        "",
        f"Every one of the {count} points runs first at fan-out 4, with a second copy of the cell that carries",
        f"{bound.farads * 1e15:.0f} fF on each output, the stand-in for the largest load that the Liberty will allow. OUT",
        f"must end the evaluation within {bound.share:.0%} of VDD ({limit * 1e3:.0f} mV) at {bound.corner} on that copy, read as CLK starts to",
        f"fall, and {ends} points miss it. The energy is the supply energy per cycle of the fan-out 4 copy,",
        "loads' charge included, over the cycles after the first.",
        "",
        f"The {len(screened)} points with the least skew that meet the end level run again with more copies:",
        "at fan-out 4 with clock edges of " + " and ".join(f"{round(edge * 1e12)} ps" for edge in cell.edges)
        + f", where both skews must stay below {cell.edge_limit:g}% at",
        "each corner, and each output at fan-out 4 with the other output at "
        f"{cell.other_load.low * 1e15:g} fF and at {cell.other_load.high * 1e15:g} fF (plain",
        f"capacitors), where neither fall may move by more than {cell.other_load.limit:g}% of the faster of the two.",
    ]
    if relaxed:
        lines += ["", "No point meets every bound. The point taken is the one that the rule below picks among",
                  "those that meet the end level alone, and the table gives its misses."]
    lines += [
        "",
        f"Among the points kept, those within {cell.tie:g} point of the least skew compete on energy at tt, and the one",
        "with the least energy is taken.",
        "",
        "Each island carries one width in the layout.",
        "",
        *table(["Island", "Devices"], [[name, ", ".join(devices)] for name, devices in cell.islands.items()]),
        "",
        f"The {len(screened)} points of the second run, by skew, with the bound that refuses each (other load and",
        "edges give the worse corner):",
        "",
    ]

    def verdict(number):
        if number == chosen:
            return "taken" + (f", misses {refusals[number]}" if refusals[number] else "")
        return refusals[number] or "kept"

    swept = [name for name, values in cell.sweep.items() if len(values) > 1]
    fixed = [name for name in cell.sweep if name not in swept]
    rows = []
    for number in sorted(screened, key=score):
        edges = max(edge_worst(results[corner][number], cell.edges)[0] for corner in corners)
        moved = max(other_load(results[corner][number])[0] for corner in corners)
        rows.append([f"{points[number][name]:g}" for name in swept]
                    + [f"{worst(results[corner][number]):.1f}" for corner in corners]
                    + [f"{edges:.1f}", f"{moved:.1f}", f"{low(results[bound.corner][number]) * 1e3:.1f}",
                       fj(energy(results['tt'][number])), verdict(number)])
    lines += table([f"W {name} (um)" for name in swept] + [f"{corner} skew (%)" for corner in corners]
                   + ["Edges (%)", "Other load (%)", f"OUT end at {bound.corner} (mV)", "Energy tt (fJ)", "Verdict"], rows)
    lines += ["", "Every point holds " + ", ".join(f"{name} at {cell.sweep[name][0]:g} um" for name in fixed) + "."
              if fixed else ""]
    lines += ["", "The point taken, with delays in ps:", ""]
    lines += table(["Corner", "T(OUT)", "T(OUTB)", "OUT rise", "OUTB rise", "Fall skew (%)", "Rise skew (%)",
                    "Edges (%)", "Other load (%)", "Energy (fJ)"],
                   [[corner] + [f"{results[corner][chosen][key] * 1e12:.1f}" for key in FIGURES]
                    + [f"{skew(results[corner][chosen][f'{kind}_out'], results[corner][chosen][f'{kind}_outb'])[0]:.1f}"
                       for kind in ("t", "r")]
                    + [f"{edge_worst(results[corner][chosen], cell.edges)[0]:.1f}",
                       f"{other_load(results[corner][chosen])[0]:.1f}", fj(energy(results[corner][chosen]))]
                    for corner in corners])
    lines += ["", "Its widths:", "", *table(["Island", "W (um)"],
                                             [[name, f"{points[chosen][name]:g}"] for name in cell.sweep])]
    counts = range(1, 6)
    lines += ["", "Over fan-out 1 to 5 the signed fall skew of the point taken, (T(OUT) - T(OUTB)) over their mean,",
              "moves as below. The spread is printed as a stretch figure and gates nothing.", ""]
    rows = []
    for corner in corners:
        values = [signed(fanouts[corner], f"_fo{count}") for count in counts]
        rows.append([corner] + [f"{value:+.1f}" for value in values] + [f"{max(values) - min(values):.1f}"])
    lines += table(["Corner"] + [f"FO{count} (%)" for count in counts] + ["Spread (points)"], rows)
    Path(path).write_text("\n".join(lines) + "\n")


def run_sessions(cell, known, netlist, loads, points, work, copies=None, extras=True):
    """One session per corner, all at once, and each corner's summaries of the points."""
    sessions = {name: start(cell, corner, netlist, loads, points, work / name, copies, extras)
                for name, corner in known.items()}
    results = {}
    try:
        for name, process in sessions.items():
            figures = finish(name, process, work / name, len(points), cell.figures(name, copies, extras))
            results[name] = [slowest(cell, each, name, copies, extras) for each in figures]
            print(f"{name}: {len(points)} points in {work.name}", flush=True)
    finally:
        for process in sessions.values():
            if process.poll() is None:
                process.kill()
    return results


# Points of the first run that run again with the other clock edges and other loads
SCREENED = 30


def size_bounded(cell, known, netlist, loads, points, work, report_path):
    """Both runs of a sweep with hard bounds, the choice, the fan-out sweep of the point taken and the report."""
    corner_vdd = {name: corner.vdd for name, corner in known.items()}
    first = run_sessions(cell, known, netlist, loads, points, work / "first", (MAIN,), True)
    passed = admitted(first, len(points), Rules(rules(cell, corner_vdd).bound))
    if not passed:
        raise SizingError(f"{cell.name}: no point keeps OUT within the end level at {cell.bound.corner}")
    screened = sorted(passed, key=lambda number: max(worst(first[corner][number]) for corner in first))[:SCREENED]
    second = run_sessions(cell, known, netlist, loads, [points[number] for number in screened], work / "second",
                          cell.copies()[1:], False)
    results = {corner: {number: dict(first[corner][number]) for number in range(len(points))} for corner in first}
    for corner in first:
        for index, number in enumerate(screened):
            results[corner][number].update(second[corner][index])

    # Where no point meets every bound, the report still names the closest under the end level
    # alone, and only a study form may keep it
    judged = rules(cell, corner_vdd)
    relaxed = False
    try:
        chosen, score = choose(results, screened, list(results), judged, cell.tie)
    except SizingError:
        relaxed = True
        chosen, score = choose(results, screened, list(results), Rules(judged.bound), cell.tie)

    fanouts = run_sessions(cell, known, netlist, loads, [points[chosen]], work / "fanout",
                           fanout_copies(range(1, 6)), False)
    report_sweep(cell, report_path, points, results, screened, chosen, judged,
                 {corner: figures[0] for corner, figures in fanouts.items()}, corner_vdd, relaxed)
    if relaxed and not cell.study:
        raise SizingError(f"{cell.name}: no point meets every bound; the closest, {points[chosen]}, "
                          f"is in {report_path} with its misses")
    return chosen, score


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m judcel.sizing")
    parser.add_argument("cell", nargs="?", default=CELL, choices=sorted(CELLS))
    parser.add_argument("--netlist")
    parser.add_argument("--loads", default="build/extracted/judcel_inv_1.spice")
    parser.add_argument("--work", default="build/sizing")
    parser.add_argument("--report")
    args = parser.parse_args(argv)
    cell = CELLS[args.cell]
    netlist_path = args.netlist or f"build/schematic/{cell.name}.spice"
    try:
        for path in (netlist_path, args.loads):
            if not Path(path).is_file():
                raise SizingError(f"{cell.name}: no netlist {path}")
        work = Path(args.work) / cell.name
        work.mkdir(parents=True, exist_ok=True)
        netlist = work / f"{cell.name}.spice"
        netlist.write_text(parametrise(netlist_path, cell))
        points = [dict(zip(cell.sweep, values)) for values in itertools.product(*cell.sweep.values())]
        known = corners()
        if cell.bound is None:
            results = run_sessions(cell, known, netlist, Path(args.loads), points, work)
            chosen, score = choose(results, len(points), list(results))
            report(args.report or cell.report, points, results, chosen, cell.command)
        else:
            chosen, score = size_bounded(cell, known, netlist, Path(args.loads), points, work,
                                         args.report or cell.report)
    except (SizingError, SkewError, CharacterizeError, OSError, subprocess.TimeoutExpired) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print(f"kept {points[chosen]}, worst skew {score:.1f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
