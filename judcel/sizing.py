"""Command line: size a clocked AND4 for equal OUT and OUTB fall at fan-out 4 and equal precharge rise.

The widths are swept on the schematic netlist, one ngspice session per corner, and the point with the
least worst skew over tt and ss is kept. Each diffusion island of the layout has one width, so the
sweep moves the islands, not single devices.
"""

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
}
SWEEP = {
    "true": [0.74, 0.84, 0.96],
    "complement": [0.42, 0.5],
    "accelerator": [0.42, 0.5],
    "precharge_out": [0.42, 0.64, 0.84],
    "precharge_outb": [0.64, 0.84, 1.0],
    "keeper": [0.42],
}
FIGURES = ("t_out", "t_outb", "r_out", "r_outb")
PERIOD = 10e-9
WIRE_PER_FANOUT = 1e-15
FANOUT = 4

# OUT's level at the end of the evaluation, at one corner and a multiple of fan-out 4
Bound = namedtuple("Bound", "corner share loads")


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

    def figures(self, corner):
        """Names of the figures that a session at corner prints for each point."""
        names = [f"{kind}_{rail}{suffix}" for kind in ("t", "r") for rail in ("out", "outb")
                 for cycle, each, suffix in self.measured if each == rail]
        if self.bound and corner == self.bound.corner:
            names += [f"low{suffix}" for cycle, rail, suffix in self.measured if rail == "out"]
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

# M7 shares the tree's island across the VGND contact of M8. M9 takes whole fingers of 1.2 um, drawn
# as mult rather than nf, because ngspice stopped on the model's parameter check at W = 6 with nf = 5.
EDCVSL2 = Cell(
    name="judcel_edcvsl2_and4_1",
    islands={
        "tree": ["MA", "MB", "MC", "MD", "M8", "M7"],
        "accelerator_outb": ["M5"],
        "accelerator_out": ["M6"],
        "current_source": ["M9"],
        "precharge_out": ["M1"],
        "precharge_outb": ["M2"],
        "keeper": ["M3", "M4"],
    },
    sweep={
        "tree": [0.42, 0.5, 0.6],
        "accelerator_outb": [0.84, 1.26],
        "accelerator_out": [0.42, 0.64, 0.84, 1.2],
        "current_source": [1.2, 6.0, 12.0, 24.0],
        "precharge_out": [1.0],
        "precharge_outb": [0.9, 1.0, 1.1],
        "keeper": [0.42],
    },
    vectors=EDCVSL2_VECTORS, measured=EDCVSL2_MEASURED,
    complements=False, report="doc/sizing_edcvsl2_and4.rst",
    command="python -m judcel.sizing judcel_edcvsl2_and4_1",
    fingers={"current_source": 1.2},
    bound=Bound("ss", 0.1, 4),
)

CELLS = {cell.name: cell for cell in (DCVSL, EDCVSL2)}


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


def stimulus(vdd, vectors=DCVSL.vectors, complements=True):
    """CLK and the data rails, one vector per cycle, each set 0.5 ns after the cycle starts."""
    ramp = 100e-12 / 0.6

    def pwl(levels, clock=False):
        points = [(0.0, levels[0])]
        for cycle, level in enumerate(levels):
            start = cycle * PERIOD + (PERIOD / 2 if clock else 0.5e-9)
            before = points[-1][1]
            points += [(start, before), (start + ramp, level)]
            if clock:
                points += [((cycle + 1) * PERIOD, level), ((cycle + 1) * PERIOD + ramp, 0.0)]
        return " ".join(f"{time:.6g} {level * vdd:.4g}" for time, level in points)

    lines = [f"Vclk clk 0 pwl({pwl([1] * len(vectors), clock=True)})"]
    for index, pin in enumerate("abcd"):
        true = [int(vector[index]) for vector in vectors]
        lines.append(f"V{pin} {pin} 0 pwl({pwl(true)})")
        if complements:
            lines.append(f"V{pin}_n {pin}_n 0 pwl({pwl([1 - level for level in true])})")
    return lines


def instance(cell, suffix, fanout):
    """The cell with its outputs on out and outb plus suffix, each loaded with fanout inverters and wire."""
    inputs = "a b c d a_n b_n c_n d_n" if cell.complements else "a b c d"
    lines = [f"Xdut{suffix} {inputs} clk out{suffix} outb{suffix} vpwr vgnd vpwr vgnd {cell.name}"]
    for rail in (f"out{suffix}", f"outb{suffix}"):
        for index in range(fanout):
            lines.append(f"Xload_{rail}{index} {rail} vgnd vgnd vpwr vpwr load_{rail}{index} judcel_inv_1")
        lines.append(f"Cwire_{rail} {rail} 0 {fanout * WIRE_PER_FANOUT:.6g}")
    return lines


def deck(corner, netlist, load_netlist, points, cell=DCVSL):
    vdd = corner.vdd
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    defaults = " ".join(f"n_{name}={fingers(cell, name, values[0])}" if name in cell.fingers
                        else f"w_{name}={values[0]}" for name, values in cell.sweep.items())
    lines = [
        f"* {cell.name} sizing, corner {corner.name}",
        f".lib \"{models}\" {corner.process}",
        f".include \"{netlist}\"",
        f".include \"{load_netlist}\"",
        f".temp {corner.temp}",
        f".param vdd={vdd} {defaults}",
        "Vdd vpwr 0 {vdd}",
        "Vgnd vgnd 0 0",
        *stimulus(vdd, cell.vectors, cell.complements),
        *instance(cell, "", FANOUT),
    ]
    bound = cell.bound and corner.name == cell.bound.corner
    if bound:
        lines += instance(cell, "_heavy", cell.bound.loads * FANOUT)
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
        for cycle, rail, suffix in cell.measured:
            rise = (cycle * PERIOD + PERIOD / 2) * 1e9
            control.append(f"meas tran t_{rail}{suffix} trig v(clk) val={half} td={rise:g}n rise=1 "
                           f"targ v({rail}) val={half} td={rise:g}n fall=1")
        for cycle, rail, suffix in cell.measured:
            fall = (cycle + 1) * PERIOD * 1e9
            control.append(f"meas tran r_{rail}{suffix} trig v(clk) val={half} td={fall:g}n fall=1 "
                           f"targ v({rail}) val={half} td={fall:g}n rise=1")

        # Read as CLK starts to fall, since M1 already conducts at the 50% point of that edge
        if bound:
            control += [f"meas tran low{suffix} find v(out_heavy) at={(cycle + 1) * PERIOD * 1e9:g}n"
                        for cycle, rail, suffix in cell.measured if rail == "out"]
        control += [f"print {figure}" for figure in cell.figures(corner.name)]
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


def slowest(cell, figures, corner):
    """T(OUT), T(OUTB) and the precharge rises as the slowest of their vectors, and OUT's highest end level."""
    if all(suffix == "" for cycle, rail, suffix in cell.measured):
        return figures

    def figure(name):
        value = figures.get(name)
        if not isinstance(value, float) or value != value:
            raise SizingError(f"{cell.name}: no figure {name}")
        return value

    summary = {}
    for kind, rail in itertools.product(("t", "r"), ("out", "outb")):
        delays = {suffix: figure(f"{kind}_{rail}{suffix}") for cycle, each, suffix in cell.measured if each == rail}
        suffix = max(delays, key=delays.get)
        summary[f"{kind}_{rail}"] = delays[suffix]
        summary[f"{kind}_{rail}_vector"] = suffix.lstrip("_")
    levels = {suffix: figure(f"low{suffix}") for cycle, rail, suffix in cell.measured
              if f"low{suffix}" in cell.figures(corner)}
    if levels:
        suffix = max(levels, key=levels.get)
        summary["low"] = levels[suffix]
        summary["low_vector"] = suffix.lstrip("_")
    return summary


def worst(figures):
    """The larger of the fall and rise skews at one corner."""
    return max(skew(figures["t_out"], figures["t_outb"])[0], skew(figures["r_out"], figures["r_outb"])[0])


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


def admitted(results, count, bound=None):
    """Points whose OUT low level stays within the bound, given as (corner, volts)."""
    if bound is None:
        return list(range(count))
    corner, limit = bound
    return [number for number in range(count) if low(results[corner][number]) <= limit]


def choose(results, count, weighed, bound=None):
    """The admitted point with the least of its worst skews over the weighed corners."""
    candidates = admitted(results, count, bound)
    if not candidates:
        raise SizingError(f"no point keeps OUT within {bound[1]:.3g} V at {bound[0]}")
    return least(candidates, lambda number: max(worst(results[corner][number]) for corner in weighed))


def start(cell, corner, netlist, load_netlist, points, folder):
    return launch(folder, *deck(corner, netlist.resolve(), load_netlist.resolve(), points, cell))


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
    process.wait(timeout=4 * 3600)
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


def report_bounded(cell, path, points, results, chosen, reference, corner_vdd):
    """The report of a cell with a bound on OUT's low level, with the tt-only optimum beside the kept point."""
    bound = cell.bound
    limit = bound.share * corner_vdd[bound.corner]
    kept = admitted(results, len(points), (bound.corner, limit))
    score = {number: max(worst(results[corner][number]) for corner in results) for number in kept}
    rows = sorted(kept, key=lambda number: score[number])
    within = [number for number in kept if score[number] < 10]
    cuts = [suffix.lstrip("_") for cycle, rail, suffix in cell.measured if rail == "out"]
    load = bound.loads * FANOUT
    title = f"Sizing of {cell.name}"

    def skews(figures):
        return [f"{skew(figures[f'{kind}_out'], figures[f'{kind}_outb'])[0]:.1f}" for kind in ("t", "r")]

    lines = [
        title,
        "=" * len(title),
        "",
        f"Written by ``{cell.command}`` from the schematic netlist, at",
        "fan-out 4 (four judcel_inv_1 inputs from their extracted netlist and 1 fF of wire per fan-out",
        "on each output). T(OUT) and T(OUTB) are each the slowest of their vectors, and so are the",
        "precharge rises. Each row of the first table is one point of the sweep, with the larger of",
        "the fall and rise skews at each corner.",
        "",
        f"Each point runs the f = 0 vectors ABCD = {', '.join(cuts[:-1])} and {cuts[-1]}, which cut the series",
        "tree at each of its four places. Each of them follows a cycle with ABCD = 1111, after which",
        "M5 must charge XB again, and is followed by one, in which OUTB falls and then rises. The",
        "skew bench of the DCVSL AND4 precedes each vector by 0000 and 1111 only, so it never starts",
        "an OUTB fall with the tree nodes left high by 1110, as this sweep does.",
        "",
        f"A second copy of the cell at {bound.corner} drives {load} judcel_inv_1 inputs and {load} fF of wire on each",
        f"output, four times fan-out 4. It stands in for the largest load that the cell's Liberty will",
        "allow, since the cell is not characterised yet. With the 2.58 fF input capacitance of",
        "judcel_inv_1 in the committed ss Liberty, this is 57 fF on each output, above the",
        "max_capacitance of both DCVSL AND4 outputs in that file (47.8 fF on OUT, 55.1 fF on OUTB).",
        f"OUT must be within {bound.share:.0%} of VDD ({limit * 1e3:.0f} mV) when CLK starts to fall, the last instant",
        "of the evaluation. A point that misses this bound is refused whatever its skews, and",
        f"{len(points) - len(kept)} of the {len(points)} points missed it.",
        "",
        "Each island below will carry one width in the layout. M9 is counted in whole fingers of",
        f"{cell.fingers['current_source']:g} um, drawn as mult on the schematic symbol.",
        "",
        *table(["Island", "Devices"], [[name, ", ".join(devices)] for name, devices in cell.islands.items()]),
        "",
        f"The sweep held {len(points)} points. The ten best that meet the bound are listed, and the first",
        "is kept.",
        "",
        *table([f"W {name} (um)" for name in cell.sweep]
               + [f"{corner} skew (%)" for corner in results] + [f"OUT low at {bound.corner} (mV)"],
               [[f"{points[number][name]:g}" for name in cell.sweep]
                + [f"{worst(results[corner][number]):.1f}" for corner in results]
                + [f"{low(results[bound.corner][number]) * 1e3:.1f}"] for number in rows[:10]]),
        "",
    ]
    if within:
        lines.append(f"{len(within)} of the points that meet the bound keep both skews below 10% at tt and ss.")
    else:
        lines += ["No point that meets the bound keeps both skews below 10% at tt and ss. The kept point",
                  f"comes closest, with {score[chosen]:.1f}% at its worse corner."]
    if reference == chosen:
        lines.append("The tt-only optimum, the point with the least worst skew at tt alone, is the kept point.")
    else:
        lines += ["The tt-only optimum is the point with the least worst skew at tt alone, under the same",
                  "bound. The widths of both points and their figures follow, with delays in ps."]
    lines += [
        "",
        *table(["Island", "Kept (um)", "tt-only optimum (um)"],
               [[name, f"{points[chosen][name]:g}", f"{points[reference][name]:g}"] for name in cell.sweep]),
        "",
        *table(["Point", "Corner", "T(OUT)", "T(OUTB)", "OUT rise", "OUTB rise", "Fall skew (%)", "Rise skew (%)"],
               [[label, corner] + [f"{results[corner][number][key] * 1e12:.1f}" for key in FIGURES]
                + skews(results[corner][number])
                for label, number in (("kept", chosen), ("tt-only", reference)) for corner in results]),
        "",
        "At the kept point the slowest OUT fall is ABCD = "
        + " and ".join(f"{results[corner][chosen]['t_out_vector']} at {corner}" for corner in results) + ".",
        f"With four times fan-out 4 at {bound.corner}, OUT ends the evaluation at "
        f"{low(results[bound.corner][chosen]) * 1e3:.1f} mV at the kept point",
        f"(ABCD = {results[bound.corner][chosen]['low_vector']}) and at "
        f"{low(results[bound.corner][reference]) * 1e3:.1f} mV at the tt-only optimum.",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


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

        # One session per corner, both at once
        sessions = {name: start(cell, corner, netlist, Path(args.loads), points, work / name)
                    for name, corner in known.items()}
        results = {}
        try:
            for name, process in sessions.items():
                figures = finish(name, process, work / name, len(points), cell.figures(name))
                results[name] = [slowest(cell, each, name) for each in figures]
                print(f"{name}: {len(points)} points", flush=True)
        finally:
            for process in sessions.values():
                if process.poll() is None:
                    process.kill()

        bound = None
        if cell.bound:
            bound = (cell.bound.corner, cell.bound.share * known[cell.bound.corner].vdd)
        chosen, score = choose(results, len(points), list(results), bound)
        if cell.bound is None:
            report(args.report or cell.report, points, results, chosen, cell.command)
        else:
            reference, _ = choose(results, len(points), ["tt"], bound)
            report_bounded(cell, args.report or cell.report, points, results, chosen, reference,
                           {name: corner.vdd for name, corner in known.items()})
    except (SizingError, SkewError, CharacterizeError, OSError, subprocess.TimeoutExpired) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print(f"kept {points[chosen]}, worst skew {score:.1f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
