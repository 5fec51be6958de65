"""Command line: size judcel_dcvsl_and4_1 for equal OUT and OUTB fall at fan-out 4 and equal precharge rise.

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


class SizingError(CharacterizeError):
    pass


def parametrise(netlist):
    """The schematic netlist with each device's W replaced by the parameter of its island."""
    island = {device: name for name, devices in ISLANDS.items() for device in devices}
    lines, seen = [], set()
    for line in Path(netlist).read_text().splitlines():
        match = re.match(r"X(\w+)\s", line)
        if match and match.group(1) in island:
            line, count = re.subn(r"\bW=\S+", f"W={{w_{island[match.group(1)]}}}", line)
            if count != 1:
                raise SizingError(f"{CELL}: device {match.group(1)} has {count} W values in {netlist}")
            seen.add(match.group(1))
        lines.append(line)
    missing = sorted(set(island) - seen)
    if missing:
        raise SizingError(f"{CELL}: devices {', '.join(missing)} not found in {netlist}")
    return "\n".join(lines) + "\n"


def stimulus(vdd):
    """CLK and the data rails for four cycles: f = 1, 0, 1 (OUTB measured), 0 (OUT measured)."""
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

    vectors = ["1111", "0111", "1111", "0111", "1111"]
    lines = [f"Vclk clk 0 pwl({pwl([1] * len(vectors), clock=True)})"]
    for index, pin in enumerate("abcd"):
        true = [int(vector[index]) for vector in vectors]
        lines.append(f"V{pin} {pin} 0 pwl({pwl(true)})")
        lines.append(f"V{pin}_n {pin}_n 0 pwl({pwl([1 - level for level in true])})")
    return lines


def deck(corner, netlist, load_netlist, points):
    vdd = corner.vdd
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    defaults = " ".join(f"w_{name}={values[0]}" for name, values in SWEEP.items())
    lines = [
        f"* {CELL} sizing, corner {corner.name}",
        f".lib \"{models}\" {corner.process}",
        f".include \"{netlist}\"",
        f".include \"{load_netlist}\"",
        f".temp {corner.temp}",
        f".param vdd={vdd} {defaults}",
        "Vdd vpwr 0 {vdd}",
        "Vgnd vgnd 0 0",
        *stimulus(vdd),
        f"Xdut a b c d a_n b_n c_n d_n clk out outb vpwr vgnd vpwr vgnd {CELL}",
    ]
    for rail in ("out", "outb"):
        for index in range(FANOUT):
            lines.append(f"Xload_{rail}{index} {rail} vgnd vgnd vpwr vpwr load_{rail}{index} judcel_inv_1")
        lines.append(f"Cwire_{rail} {rail} 0 {FANOUT * WIRE_PER_FANOUT:.6g}")
    lines += [".end"]
    half = vdd / 2
    control = [f"* {CELL} sizing session, corner {corner.name}", ".control", "set noaskquit", "source bench.cir"]
    for number, point in enumerate(points):
        control.append(f"echo \"@@ point {number}\"")
        control += [f"alterparam w_{name}={value}" for name, value in point.items()]
        control += ["reset", "tran 2p 42n 0 10p",
                    f"meas tran t_outb trig v(clk) val={half} td=25n rise=1 targ v(outb) val={half} td=25n fall=1",
                    f"meas tran t_out trig v(clk) val={half} td=35n rise=1 targ v(out) val={half} td=35n fall=1",
                    f"meas tran r_outb trig v(clk) val={half} td=30n fall=1 targ v(outb) val={half} td=30n rise=1",
                    f"meas tran r_out trig v(clk) val={half} td=40n fall=1 targ v(out) val={half} td=40n rise=1",
                    *(f"print {figure}" for figure in FIGURES)]
    control += ["echo \"@@ end\"", ".endc", ".end"]
    return "\n".join(lines) + "\n", "\n".join(control) + "\n"


def parse(lines, count):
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
        match = re.fullmatch(r"(t_out|t_outb|r_out|r_outb)\s*=\s*(\S+)", line)
        if match:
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
        missing = [figure for figure in FIGURES if figure not in results.get(number, {})]
        if missing:
            raise SizingError(f"point {number}: no {', '.join(missing)}")
    return [results[number] for number in range(count)]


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


def start(corner, netlist, load_netlist, points, folder):
    folder.mkdir(parents=True, exist_ok=True)
    bench, control = deck(corner, netlist.resolve(), load_netlist.resolve(), points)
    (folder / "bench.cir").write_text(bench)
    (folder / "session.cir").write_text(control)
    return subprocess.Popen(["ngspice", "-b", "session.cir"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))


def finish(name, process, count):
    output, _ = process.communicate(timeout=3600)
    if process.returncode:
        raise SizingError(f"{name}: ngspice exited with {process.returncode}")
    return parse(output.splitlines(), count)


def report(path, points, results, chosen, command):
    rows = sorted(range(len(points)), key=lambda number: max(worst(results[c][number]) for c in results))
    lines = [
        "Sizing of judcel_dcvsl_and4_1",
        "=============================",
        "",
        f"Written by ``{command}`` from the schematic netlist, at fan-out 4 (four judcel_inv_1",
        "inputs from their extracted netlist and 1 fF of wire per fan-out on each output). Each",
        "row is one point of the sweep, with the larger of the fall and rise skews at each corner.",
        f"The sweep held {len(points)} points; the ten best are listed, and the first is kept.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - " + "\n     - ".join([f"W {name} (um)" for name in SWEEP] + [f"{corner} skew (%)" for corner in results]),
    ]
    for number in rows[:10]:
        cells = [f"{points[number][name]:g}" for name in SWEEP] + [f"{worst(results[c][number]):.1f}" for c in results]
        lines.append("   * - " + "\n     - ".join(cells))
    lines += ["", "The kept point, in ps:", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner\n     - T(OUT)\n     - T(OUTB)\n     - OUT rise\n     - OUTB rise"]
    for corner, figures in results.items():
        values = figures[chosen]
        lines.append(f"   * - {corner}\n     - " + "\n     - ".join(f"{values[key] * 1e12:.1f}" for key in FIGURES))
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m judcel.sizing")
    parser.add_argument("--netlist", default=f"build/schematic/{CELL}.spice")
    parser.add_argument("--loads", default="build/extracted/judcel_inv_1.spice")
    parser.add_argument("--work", default="build/sizing")
    parser.add_argument("--report", default="doc/sizing_dcvsl_and4.rst")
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
        # One session per corner, both at once
        sessions = {name: start(corner, netlist, Path(args.loads), points, work / name)
                    for name, corner in corners().items()}
        results = {}
        try:
            for name, process in sessions.items():
                results[name] = finish(name, process, len(points))
                print(f"{name}: {len(points)} points", flush=True)
        finally:
            for process in sessions.values():
                if process.poll() is None:
                    process.kill()
        chosen, score = least(range(len(points)), lambda number: max(worst(results[c][number]) for c in results))
        report(args.report, points, results, chosen, "python -m judcel.sizing")
    except (SizingError, SkewError, CharacterizeError, OSError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print(f"kept {points[chosen]}, worst skew {score:.1f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
