"""One ngspice session per corner: every cell's bench in turn, grid points by alterparam and reset."""

import itertools
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import jinja2

from judcel.characterize import measure
from judcel.characterize.cells import CELLS, SLEWS, evaluate
from judcel.characterize.model import Arc, Cell, CharacterizeError, Leakage, Pin, Table
from judcel.schematic import PORTS

ROOT = Path(__file__).resolve().parents[2]
TEMPLATES = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
                               undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True)
T0 = 100e-12
SETTLE = 0.05
MARKER = re.compile(r"@@ (\w+)((?: \S+)*)$")
FIGURE = re.compile(r"(jc_\w+)\s*=\s*(\S+)$")
TROUBLE = re.compile(r"error|fatal|failed|abort|singular|too small|not found|no such", re.I)


def models():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def area(name):
    from judcel.cells import CELLS as GENERATORS
    return round(GENERATORS[name]().width * 4080 / 1e6, 4)


@dataclass
class Point:
    cell: str
    pin: str
    state: dict
    slew: int
    load: int
    half: float
    path: Path

    @property
    def label(self):
        side = " ".join(f"{pin}={level}" for pin, level in self.state.items() if pin != self.pin)
        return f"{self.cell} arc {self.pin}{' when ' + side if side else ''} at slew {self.slew}, load {self.load}"


def window(spec, slew, load):
    """Half period of a grid point: the ramp, then ten time constants of the cell's drive into its load."""
    ramp = slew * 1e-9 / 0.6
    return max(2e-9, 2 * ramp + 10 * spec.drive_ohm * load * 1e-12 + 0.5e-9)


class Session:
    def __init__(self, corner, netlists="build/extracted", folder="build/characterize", cells=None, log=sys.stdout):
        self.corner = corner
        self.netlists = Path(netlists)
        self.folder = Path(folder) / corner.name
        self.names = list(cells or CELLS)
        self.log = log
        self.points = {}
        self.states = {}
        self.figures = {}

    # Deck
    def bench(self, name):
        spec = CELLS[name]
        netlist = self.netlists / f"{name}.spice"
        if not netlist.is_file():
            raise CharacterizeError(f"{name}: no extracted netlist {netlist}; run signoff extract first")
        nodes = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
        nodes.update({pin: pin.lower() for pin in spec.inputs + list(spec.outputs)})
        text = TEMPLATES.get_template("static.cir.j2").render(
            cell=name, corner=self.corner, models=models(), netlist=netlist.resolve(),
            inputs=spec.inputs, outputs=list(spec.outputs), ports=PORTS[name], nodes=nodes)
        self.folder.mkdir(parents=True, exist_ok=True)
        path = self.folder / f"{name}.cir"
        path.write_text(text)
        return path

    def control(self):
        lines = [f"* Judcel characterisation session, corner {self.corner.name}", ".control", "set noaskquit"]
        for name in self.names:
            spec = CELLS[name]
            if spec.physical_only:
                continue
            lines += [f"echo \"@@ cell {name}\"", f"source {self.bench(name).resolve()}"]

            # Leakage in every input state
            for count, levels in enumerate(itertools.product((0, 1), repeat=len(spec.inputs))):
                state = dict(zip(spec.inputs, levels))
                self.states[name, count] = state
                lines += [f"echo \"@@ leak {name} {count}\""]
                lines += [f"alterparam level_{pin}={level}" for pin, level in state.items()]
                lines += [f"alterparam toggle_{pin}=0" for pin in spec.inputs]
                lines += ["reset", "op", "let jc_leak = -i(vdd)", "print jc_leak"]

            # Delay, slew and energy grid, one transient per point with both edges
            for pin, output, _ in spec.arcs:
                for slew, load in itertools.product(range(len(SLEWS)), range(len(spec.loads))):
                    half = window(spec, SLEWS[slew], spec.loads[load])
                    state = {other: 0 for other in spec.inputs}
                    path = self.folder / f"{name}_{pin}_{output}_{slew}_{load}.dat"
                    point = Point(name, pin, state, slew, load, half, path)
                    key = f"{name}:{pin}:{output}:{slew}:{load}"
                    self.points[key] = point
                    ramp = SLEWS[slew] * 1e-9 / 0.6
                    step = min(2e-12, ramp / 20)
                    stop = T0 + 2 * half
                    lines += [f"echo \"@@ tran {key}\""]
                    lines += [f"alterparam level_{other}={level}" for other, level in state.items()]
                    lines += [f"alterparam toggle_{other}={int(other == pin)}" for other in spec.inputs]
                    lines += [f"alterparam slew={SLEWS[slew] * 1e-9:.6g}", f"alterparam load={spec.loads[load] * 1e-12:.6g}",
                              f"alterparam half={half:.6g}", "reset", f"tran {step / 4:.4g} {stop:.6g} 0 {step:.4g}",
                              f"wrdata {path.resolve()} v({pin.lower()}) v({output.lower()}) i(vdd) i(v_{pin.lower()})"]
            lines += [f"echo \"@@ done {name}\""]
        lines += ["echo \"@@ end\"", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    # Run
    def run(self, timeout=3600):
        self.folder.mkdir(parents=True, exist_ok=True)
        deck = self.folder / "session.cir"
        deck.write_text(self.control())
        started = time.monotonic()
        process = subprocess.Popen(["ngspice", "-b", str(deck.resolve())], cwd=self.folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, text=True,
                                   env=dict(os.environ, OMP_NUM_THREADS="1"))
        try:
            where = self.parse(process.stdout)
            code = process.wait(timeout=timeout)
        finally:
            if process.poll() is None:
                process.kill()
        if code:
            raise CharacterizeError(f"{self.corner.name}: ngspice exited with {code} after {where}")
        self.seconds = time.monotonic() - started
        return self.seconds

    def parse(self, lines):
        """Read the session's output; anything unexpected stops the run, naming the cell and grid point."""
        cell_started = time.monotonic()
        where = "the session's start"
        leak = None
        for raw in lines:
            line = raw.strip()
            if not line:
                continue
            if line.startswith("@@"):
                match = MARKER.match(line)
                if not match:
                    raise CharacterizeError(f"{self.corner.name}: unparsed marker after {where}: {line!r}")
                kind, words = match.group(1), match.group(2).split()
                try:
                    where, leak = self.marker(kind, words, where, leak, cell_started)
                except (IndexError, KeyError, ValueError):
                    raise CharacterizeError(f"{self.corner.name}: unparsed marker after {where}: {line!r}") from None
                if kind == "cell":
                    cell_started = time.monotonic()
                elif kind == "end":
                    return where
                continue
            if line.lower().startswith("jc_"):
                figure = FIGURE.match(line)
                if not figure or leak is None:
                    raise CharacterizeError(f"{self.corner.name}: unparsed line at {where}: {line!r}")
                try:
                    self.figures[leak] = float(figure.group(2))
                except ValueError:
                    raise CharacterizeError(f"{self.corner.name}: unparsed value at {where}: {line!r}") from None
                leak = None
                continue
            if TROUBLE.search(line):
                raise CharacterizeError(f"{self.corner.name}: ngspice at {where}: {line}")
        raise CharacterizeError(f"{self.corner.name}: ngspice stopped at {where}")

    def marker(self, kind, words, where, leak, cell_started):
        if kind == "cell":
            return f"{words[0]} at its start", leak
        if kind == "leak":
            leak = (words[0], int(words[1]))
            return f"{words[0]} leakage state {self.states[leak]}", leak
        if kind == "tran":
            return self.points[words[0]].label, leak
        if kind == "done":
            print(f"{self.corner.name} {words[0]}: {time.monotonic() - cell_started:.1f} s", file=self.log, flush=True)
            return where, leak
        if kind == "end":
            return where, leak
        raise KeyError(kind)

    # Figures
    def cells(self):
        return [self.cell(name) for name in self.names]

    def cell(self, name):
        spec = CELLS[name]
        if spec.physical_only:
            return Cell(name=name, area=area(name), pins=[], physical_only=True)
        vdd = self.corner.vdd
        leakage = []
        for (cell, count), state in self.states.items():
            if cell != name:
                continue
            if (cell, count) not in self.figures:
                raise CharacterizeError(f"{name}: no leakage figure for state {state}")
            when = "&".join(pin if level else f"!{pin}" for pin, level in state.items())
            leakage.append((when, self.figures[cell, count] * vdd * 1e9))
        pins = []
        for pin in spec.inputs:
            pins.append(Pin(name=pin, direction="input"))
        for output, function in spec.outputs.items():
            pins.append(Pin(name=output, direction="output", function=function,
                            max_capacitance=spec.loads[-1] if spec.loads else None))
        by_name = {pin.name: pin for pin in pins}
        mean = sum(value for _, value in leakage) / len(leakage)
        for pin, output, sense in spec.arcs:
            arc, charge = self.arc(name, spec, pin, output, sense, dict(leakage))
            by_name[output].arcs.append(arc)
            rise, fall = charge
            by_name[pin].rise_capacitance, by_name[pin].fall_capacitance = rise, fall
            by_name[pin].capacitance = (rise + fall) / 2
        return Cell(name=name, area=area(name), pins=pins, cell_leakage=mean,
                    leakage=[Leakage(when, value) for when, value in leakage if when])

    def arc(self, name, spec, pin, output, sense, leakage):
        vdd = self.corner.vdd
        shape = (len(SLEWS), len(spec.loads))
        tables = {key: [[None] * shape[1] for _ in range(shape[0])] for key in
                  ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")}
        charge = None
        for slew, load in itertools.product(range(shape[0]), range(shape[1])):
            point = self.points[f"{name}:{pin}:{output}:{slew}:{load}"]
            try:
                figures = self.edges(point, spec, output, vdd, leakage)
            except measure.MeasureError as error:
                raise CharacterizeError(f"{point.label}: {error}") from None
            for key, value in figures.items():
                if key in tables:
                    tables[key][slew][load] = value
            if (slew, load) == (0, 0):
                charge = figures["charge"]
        made = {key: Table(SLEWS, spec.loads, values) for key, values in tables.items()}
        return Arc(related_pin=pin, timing_sense=sense, **made), charge

    def edges(self, point, spec, output, vdd, leakage):
        """Delay, slew, energy and input charge of both edges of one grid point, in ns, pJ and pF."""
        time_, waves = measure.read_wrdata(point.path, ["in", "out", "supply", "source"])
        load = spec.loads[point.load] * 1e-12
        figures = {}
        rise_charge = fall_charge = None
        for edge in (0, 1):
            start = T0 + edge * point.half
            stop = start + point.half
            input_rising = edge == 0
            before = dict(point.state, **{point.pin: 1 - int(input_rising)})
            after = dict(point.state, **{point.pin: int(input_rising)})
            was, now = evaluate(spec.outputs[output], before), evaluate(spec.outputs[output], after)
            if was == now:
                raise measure.MeasureError(f"{output} does not switch on this edge")
            rising = now == 1
            sense = "rise" if rising else "fall"
            figures[f"cell_{sense}"] = measure.delay(time_, waves["in"], waves["out"], vdd, input_rising, rising,
                                                     start, stop) * 1e9
            figures[f"{sense}_transition"] = measure.slew(time_, waves["out"], 0.0, vdd, rising, start, stop) * 1e9
            measure.settled(time_, waves["out"], now * vdd, SETTLE * vdd, stop, f"{output} at the end of the {sense}")

            # Supply energy less leakage, and less the load's CV2 on a rise
            states = [leakage.get(_when(before)), leakage.get(_when(after))]
            leak_watts = sum(value for value in states if value is not None) / 2 * 1e-9
            energy = -vdd * measure.integral(time_, waves["supply"], start, stop) - leak_watts * (stop - start)
            if rising:
                energy -= load * vdd ** 2
            figures[f"{sense}_power"] = energy * 1e12

            charge = abs(measure.integral(time_, waves["source"], start, stop)) / vdd * 1e12
            if input_rising:
                rise_charge = charge
            else:
                fall_charge = charge
        figures["charge"] = (rise_charge, fall_charge)
        return figures


def _when(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())
