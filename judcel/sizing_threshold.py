"""Command line: size judcel_th22_1 for equal Y rise and fall at fan-out 4, at tt and ss."""

import argparse
import itertools
import os
import re
import subprocess
import sys
from pathlib import Path

from judcel.characterize.__main__ import corners
from judcel.characterize.model import CharacterizeError
from judcel import sizing
from judcel.sizing import SizingError, least

CELL = "judcel_th22_1"

# Devices of each layout island; all nfets share one and all pfets the other
ISLANDS = {
    "nfet": ["MNA", "MNB", "MNHA", "MNHB", "MNF", "MNO"],
    "pfet": ["MPA", "MPB", "MPHA", "MPHB", "MPF", "MPO"],
}

# The layout bounds the widths. Poly contacts sit on the channel tracks next to each row, which
# keeps the nfets at or below 0.62 um and the pfets at or below 0.77 um. The wires inside each
# row end on the contact strips, which must cover their whole track: a single nfet contact
# does up to 0.6 um, and the pfets need their second contact row, from 0.63 um.
SWEEP = {
    "nfet": [0.42, 0.45, 0.5, 0.55, 0.6],
    "pfet": [0.63, 0.65, 0.7, 0.75, 0.77],
}

# A and B for each 5 ns step, and the Y that each step must leave
STEPS = ["00", "01", "11", "10", "00", "10", "11", "01", "00"]
EXPECTED = [0, 0, 1, 1, 0, 0, 1, 1, 0]
STEP = 5e-9
RAMP = 100e-12 / 0.6

# Delays: (figure, step, input pin, input edge, Y edge)
DELAYS = [
    ("rise_a", 2, "a", "rise", "rise"),
    ("fall_a", 4, "a", "fall", "fall"),
    ("rise_b", 6, "b", "rise", "rise"),
    ("fall_b", 8, "b", "fall", "fall"),
]
LEVELS = [f"y_{step}" for step in range(len(STEPS))]
FIGURES = [name for name, *_ in DELAYS] + LEVELS

FANOUT = 4
WIRE_PER_FANOUT = 1e-15


def parametrise(netlist, cell=CELL, islands=ISLANDS):
    """The schematic netlist with each device's W replaced by the parameter of its island."""
    island = {device: name for name, devices in islands.items() for device in devices}
    lines, seen = [], set()
    for line in Path(netlist).read_text().splitlines():
        match = re.match(r"X(\w+)\s", line)
        if match and match.group(1) in island:
            line, count = re.subn(r"\bW=\S+", f"W={{w_{island[match.group(1)]}}}", line)
            if count != 1:
                raise SizingError(f"{cell}: device {match.group(1)} has {count} W values in {netlist}")
            seen.add(match.group(1))
        lines.append(line)
    missing = sorted(set(island) - seen)
    if missing:
        raise SizingError(f"{cell}: devices {', '.join(missing)} not found in {netlist}")
    return "\n".join(lines) + "\n"


def source(pin, vdd):
    """A PWL source for one input through the steps."""
    index = "ab".index(pin)
    levels = [int(step[index]) for step in STEPS]
    points = [(0.0, levels[0])]
    for number, level in enumerate(levels[1:], 1):
        start = number * STEP
        points += [(start, points[-1][1]), (start + RAMP, level)]
    text = " ".join(f"{time:.6g} {level * vdd:.4g}" for time, level in points)
    return f"V{pin} {pin} 0 pwl({text})"


def deck(corner, netlist, load_netlist, points):
    vdd = corner.vdd
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    defaults = " ".join(f"w_{name}={values[-1]}" for name, values in SWEEP.items())
    lines = [
        f"* {CELL} sizing, corner {corner.name}",
        f".lib \"{models}\" {corner.process}",
        f".include \"{netlist}\"",
        f".include \"{load_netlist}\"",
        f".temp {corner.temp}",
        f".param vdd={vdd} {defaults}",
        "Vdd vpwr 0 {vdd}",
        "Vgnd vgnd 0 0",
        source("a", vdd),
        source("b", vdd),
        f"Xdut a b vgnd vgnd vpwr vpwr y {CELL}",
        *(f"Xload{index} y vgnd vgnd vpwr vpwr load{index} judcel_inv_1" for index in range(FANOUT)),
        f"Cwire y 0 {FANOUT * WIRE_PER_FANOUT:.6g}",
        ".end",
    ]
    half = vdd / 2
    measures = []
    for name, step, pin, edge, output in DELAYS:
        start = step * STEP - 1e-9
        measures.append(f"meas tran {name} trig v({pin}) val={half} td={start:.6g} {edge}=1 "
                        f"targ v(y) val={half} td={start:.6g} {output}=1")
    for step, name in enumerate(LEVELS):
        measures.append(f"meas tran {name} find v(y) at={(step + 1) * STEP - 0.2e-9:.6g}")
    control = [f"* {CELL} sizing session, corner {corner.name}", ".control", "set noaskquit", "source bench.cir"]
    for number, point in enumerate(points):
        control.append(f"echo \"@@ point {number}\"")
        control += [f"alterparam w_{name}={value}" for name, value in point.items()]
        control += ["reset", f"tran 2p {len(STEPS) * STEP:.6g} 0 10p", *measures,
                    *(f"print {figure}" for figure in FIGURES)]
    control += ["echo \"@@ end\"", ".endc", ".end"]
    return "\n".join(lines) + "\n", "\n".join(control) + "\n"



def holds(figures, vdd):
    """Whether Y ends every step within a tenth of the supply of the level asked for."""
    return all(abs(figures[name] - level * vdd) < 0.1 * vdd for name, level in zip(LEVELS, EXPECTED))


def delays(figures):
    """The slower of the two inputs for Y rise and for Y fall."""
    return max(figures["rise_a"], figures["rise_b"]), max(figures["fall_a"], figures["fall_b"])


def skew(figures):
    """Rise and fall difference as a share of their mean, in percent."""
    rise, fall = delays(figures)
    return abs(rise - fall) / ((rise + fall) / 2) * 100


def start(corner, netlist, load_netlist, points, folder):
    return sizing.launch(folder, *deck(corner, netlist.resolve(), load_netlist.resolve(), points))


def score(results, number):
    return max(skew(figures[number]) for figures in results.values())


def report(path, points, results, sound, chosen, command, known):
    rows = sorted(sound, key=lambda number: score(results, number))
    title = f"Sizing of {CELL}"
    where = " and ".join(f"{name} ({known[name].vdd:g} V, {known[name].temp:g} C)" for name in results)
    lines = [
        title,
        "=" * len(title),
        "",
        f"Written by ``{command}`` from the schematic netlist with the kit's combined",
        f"models, at {where}. Y drives fan-out 4: four",
        "judcel_inv_1 inputs from their extracted netlist and 1 fF of wire for each. The inputs",
        "ramp in 100 ps (20% to 80%). Rise and fall are the slower of A and B switching last, and",
        "the skew is their difference as a share of their mean.",
        "",
        "Each row of the layout is one diffusion island, so all nfets share one width and all",
        "pfets another, and the feedback and hold devices are as wide as the set and reset",
        "devices. They still cannot outvote a set or reset: each hold network is off whenever the",
        "opposite set or reset network conducts, and the two meet only while an input is between",
        "the rails. Each point steps A and B through 00, 01, 11, 10, 00, 10, 11, 01 and 00, 5 ns a",
        "step, and a point where Y ends a step away from the level that the set, reset or hold",
        f"asks for is refused. {len(sound)} of the {len(points)} points passed at both corners. The",
        "ten with the least skew are listed, and the first is kept.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - " + "\n     - ".join([f"W {name} (um)" for name in SWEEP] + [f"{corner} skew (%)" for corner in results]),
    ]
    for number in rows[:10]:
        cells = [f"{points[number][name]:g}" for name in SWEEP] + [f"{skew(results[c][number]):.1f}" for c in results]
        lines.append("   * - " + "\n     - ".join(cells))
    lines += ["", "The kept point:", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner\n     - FO4 rise (ps)\n     - FO4 fall (ps)\n     - Rise / fall"]
    for corner, figures in results.items():
        rise, fall = delays(figures[chosen])
        lines.append(f"   * - {corner}\n     - {rise * 1e12:.1f}\n     - {fall * 1e12:.1f}\n     - {rise / fall:.3f}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m judcel.sizing_threshold")
    parser.add_argument("--netlist", default=f"build/schematic/{CELL}.spice")
    parser.add_argument("--loads", default="build/extracted/judcel_inv_1.spice")
    parser.add_argument("--work", default="build/sizing_threshold")
    parser.add_argument("--report", default="doc/sizing_th22.rst")
    args = parser.parse_args(argv)
    try:
        for path in (args.netlist, args.loads):
            if not Path(path).is_file():
                raise SizingError(f"{CELL}: no netlist {path}")
        work = Path(args.work)
        work.mkdir(parents=True, exist_ok=True)
        netlist = work / f"{CELL}.spice"
        netlist.write_text(parametrise(args.netlist))
        points = [dict(zip(SWEEP, values)) for values in itertools.product(*SWEEP.values())]
        known = corners()

        # One session per corner, both at once
        sessions = {name: start(corner, netlist, Path(args.loads), points, work / name)
                    for name, corner in known.items()}
        results = {}
        try:
            for name, process in sessions.items():
                results[name] = sizing.finish(name, process, work / name, len(points), FIGURES)
                print(f"{name}: {len(points)} points", flush=True)
        finally:
            for process in sessions.values():
                if process.poll() is None:
                    process.kill()
        sound = [number for number in range(len(points))
                 if all(holds(results[name][number], known[name].vdd) for name in results)]
        chosen, worst = least(sound, lambda number: score(results, number))
        report(args.report, points, results, sound, chosen, "python -m judcel.sizing_threshold", known)
    except (SizingError, CharacterizeError, OSError, subprocess.TimeoutExpired) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print(f"kept {points[chosen]}, worst skew {worst:.1f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
