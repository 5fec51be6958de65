"""One ngspice session per corner: every cell's bench in turn, grid points by alterparam and reset."""

import itertools
import json
import math
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import jinja2

from judcel.characterize import clocked, measure, threshold
from judcel.characterize.cells import (CELLS, LIGHTEST_LOAD, LOAD_POINTS, MAX_TRANSITION, SLEWS, evaluate,
                                       switching_states)
from judcel.characterize.model import Arc, Cell, CharacterizeError, Leakage, Pin, Table
from judcel.characterize.ngspice import Ngspice, figures
from judcel.schematic import PORTS

TEMPLATES = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
                               undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True)
T0 = 100e-12
SETTLE = 0.05
TRANSIENT_SECONDS = 300

# Leakage is taken at a gmin whose shunts, across both junctions of every device at full
# supply, stay under 1% of the state's own current
GMIN = 1e-18
FLOOR_SHARE = 0.01

# The capacitance search: two loads from the drive guess, then secant steps, a fixed count
SEARCH_STEPS = 4
SEARCH_TOLERANCE = 0.03
RC_TO_SLEW = math.log(4)

# Side states whose delays differ by more than this get an arc each
SIDE_SPREAD = 0.05

# Device models that the session loads: the kit's FET files of the corner, not its whole section
KEPT_DEVICES = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__special_nfet_01v8"}
DEVICE = re.compile(r"\bsky130_fd_pr__\w+", re.I)


def kit_models():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def model_deck(process, folder, library=None):
    """The corner section of the kit's combined library, cut down to the FET models that the cells use.

    The whole section takes about 9 s to load, and nearly all of it goes on bipolar, diode,
    resistor, capacitor and legacy RF models that no cell has. The files kept are included from
    the kit by path, so the models are the kit's own."""
    library = Path(library or kit_models())
    try:
        lines = library.read_text().splitlines()
    except OSError as error:
        raise CharacterizeError(f"no model library {library}: {error.strerror}") from None
    try:
        start = lines.index(f".lib {process}")
        end = lines.index(f".endl {process}", start)
    except ValueError:
        raise CharacterizeError(f"{library} has no section {process!r}") from None

    kept = [f"* FET models of the {process} section of {library}"]
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".param":
            kept.append(line)
        elif words[0] == ".include":
            target = library.parent / words[1].strip("\"'")
            if target.parent.name == "continuous" and (target.name.startswith("parameters_")
                                                      or target.name in ("models_global.spice", "models_fet.spice")):
                kept.append(f'.include "{target}"')
            elif target.parent.name == "corners":
                kept += _special_nfet(target)
    if not any("models_fet" in line for line in kept) or not any("special_nfet_01v8" in line for line in kept):
        raise CharacterizeError(f"{library} section {process!r} has no FET models where they were expected")
    path = Path(folder) / f"models_{process}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(kept) + "\n")
    return path


def _special_nfet(corner_file):
    try:
        lines = corner_file.read_text().splitlines()
    except OSError as error:
        raise CharacterizeError(f"no corner file {corner_file}: {error.strerror}") from None
    return [f'.include "{(corner_file.parent / line.split()[1].strip(chr(34))).resolve()}"'
            for line in lines if line.startswith(".include") and "special_nfet_01v8__" in line]


def netlist_devices(path):
    """Count of the kit devices in a netlist; a model outside the kept set is an error."""
    count = 0
    for line in Path(path).read_text().splitlines():
        if line.startswith("*"):
            continue
        for model in DEVICE.findall(line):
            if model.lower() not in KEPT_DEVICES:
                raise CharacterizeError(f"{path}: device {model} has no model in the characterisation deck")
            count += 1
    return count


def leakage_nw(current, devices, vdd, where, pathless=False):
    """Leakage power of one state in nW, from the supply current at the session's gmin.

    A tie cell has no device with a bias across it, so the models give it no leakage at all:
    `pathless` takes a current within the floor on either side as none (None)."""
    floor = GMIN * vdd * 2 * devices
    if pathless and abs(current) * FLOOR_SHARE < floor:
        return None
    if not current > 0:
        raise CharacterizeError(f"{where}: leakage current {current:.4g} A is not positive")
    if current * FLOOR_SHARE < floor:
        raise CharacterizeError(f"{where}: leakage current {current:.4g} A is below the floor of "
                                f"{floor / FLOOR_SHARE:.4g} A that gmin {GMIN:g} S allows")
    return current * vdd * 1e9


def capacitance_at(points, limit):
    """Load at which the slowest edge reaches limit, on the line through the two points nearest it.

    Each point is (load, [transition of each edge, ...]); the slower edge of a point is the one
    that counts."""
    if len(points) < 2:
        raise CharacterizeError(f"{len(points)} points for a capacitance limit, at least 2 are needed")
    slowest = []
    for load, transitions in points:
        if not transitions or not all(math.isfinite(value) for value in transitions) or not math.isfinite(load):
            raise CharacterizeError(f"capacitance search point at {load!r} pF has no usable edge: {transitions!r}")
        slowest.append((load, max(transitions)))
    nearest = sorted(slowest, key=lambda point: abs(point[1] - limit))[:2]
    (load_a, slew_a), (load_b, slew_b) = sorted(nearest)
    if not (load_b > load_a and slew_b > slew_a):
        raise CharacterizeError(f"transition does not grow with load between {load_a:.4g} pF ({slew_a:.4g} ns) "
                                f"and {load_b:.4g} pF ({slew_b:.4g} ns)")
    return load_a + (limit - slew_a) * (load_b - load_a) / (slew_b - slew_a)


def _sides(points, failed):
    """Loads light enough (slowest edge within max_transition) and too heavy (beyond it, or the
    output did not switch in full), from a search's points and failed loads."""
    light = [(load, max(edges)) for load, edges in points if max(edges) <= MAX_TRANSITION]
    heavy = [(load, max(edges)) for load, edges in points if max(edges) > MAX_TRANSITION]
    heavy += [(load, None) for load in failed]
    return sorted(light), sorted(heavy)


def _between(light, heavy):
    """Interpolated load between the heaviest light point and the lightest heavy one, where both
    have an edge to interpolate on."""
    (load_a, slew_a), (load_b, slew_b) = light[-1], heavy[0]
    if slew_b is None or not load_b > load_a:
        return None
    return load_a + (MAX_TRANSITION - slew_a) * (load_b - load_a) / (slew_b - slew_a)


def next_search_load(points, failed, guess):
    """Next load of the capacitance search: half the guess, the guess, then secant steps on the
    slowest edge. Once the limit is bracketed the step interpolates inside the bracket, and a
    load at which the output did not switch in full is only known to be too heavy, so the step
    then takes the geometric mean of the bracket."""
    light, heavy = _sides(points, failed)
    if not light and not heavy:
        return guess / 2
    if light and heavy:
        inside = _between(light, heavy)
        low, high = light[-1][0], heavy[0][0]
        if inside is not None and low < inside < high:
            return inside
        return math.sqrt(low * high)
    if len(points) >= 2:
        last = points[-1][0]
        return min(4 * last, max(last / 4, capacitance_at(points, MAX_TRANSITION)))
    if light:
        return guess if guess > light[-1][0] else light[-1][0] * 2
    return heavy[0][0] / 4


def search_limit(points, failed):
    """The capacitance limit that a search found, and what bounds it. With the limit bracketed by
    two switching loads, or all loads light, it is where the slowest edge reaches max_transition.
    Where the bracket ends at a load that did not switch in full, it is the heaviest light load,
    since nothing is known between the two."""
    light, heavy = _sides(points, failed)
    if not light:
        lightest = min(load for load, _ in heavy) if heavy else float("nan")
        raise CharacterizeError(f"the capacitance search saw no load within max_transition, the lightest "
                                f"tried being {lightest:.4g} pF")
    if heavy:
        inside = _between(light, heavy)
        if inside is not None:
            return inside, "transition"
        return light[-1][0], "completion"
    if len(points) < 2:
        raise CharacterizeError("the capacitance search needs two loads at which the output switched")
    return capacitance_at(points, MAX_TRANSITION), "transition"


def check_limit(slowest, where, bound="transition"):
    """The slowest edge at max_capacitance lies within the search's tolerance of max_transition,
    or below it where the limit is the heaviest load that switched in full."""
    if bound == "completion" and slowest <= MAX_TRANSITION * (1 + SEARCH_TOLERANCE):
        return
    if not abs(slowest / MAX_TRANSITION - 1) <= SEARCH_TOLERANCE:
        raise CharacterizeError(f"{where}: the slowest edge takes {slowest:.4g} ns, where the capacitance "
                                f"search aimed at {MAX_TRANSITION} ns")


def round_down(value, digits=3):
    scale = 10 ** (math.floor(math.log10(value)) - digits + 1)
    return math.floor(value / scale + 1e-9) * scale


def load_index(limit, points=LOAD_POINTS, lightest=LIGHTEST_LOAD):
    """Geometric load index from the lightest load up to the capacitance limit."""
    if not limit > lightest:
        raise CharacterizeError(f"capacitance limit {limit:.4g} pF is not above the lightest load {lightest} pF")
    ratio = (limit / lightest) ** (1 / (points - 1))
    loads = [float(f"{lightest * ratio ** k:.4g}") for k in range(points - 1)]
    return loads + [limit]


def window(slew, load, drive_ohm):
    """Half period of a transient: the ramp, then ten time constants of the drive into its load."""
    ramp = slew * 1e-9 / 0.6
    return max(2e-9, 2 * ramp + 10 * drive_ohm * load * 1e-12 + 0.5e-9)


def largest_step(slew, load, drive_ohm):
    """Largest time step: a tenth of the faster of the input ramp and the output edge. A buffer's
    output can be far faster than its input ramp, so the output edge is taken at its lightest:
    the drive into the load plus 10 ps."""
    ramp = slew * 1e-9 / 0.6
    edge = RC_TO_SLEW * drive_ohm * load * 1e-12 + 10e-12
    return min(20e-12, max(0.5e-12, min(ramp, edge) / 10))


@dataclass
class Point:
    cell: str
    pin: str
    output: str
    state: dict
    slew: float
    loads: dict
    half: float

    @property
    def label(self):
        side = " ".join(f"{pin}={level}" for pin, level in self.state.items())
        load = self.loads.get(self.output, 0)
        return (f"{self.cell} arc {self.pin} to {self.output}{' when ' + side if side else ''} "
                f"at slew {self.slew:g} ns, load {load:.4g} pF")


def when(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


class Session:
    def __init__(self, corner, netlists="build/extracted", folder="build/characterize", cells=None, log=sys.stdout,
                 specs=None, ports=None, slews=None, load_points=LOAD_POINTS, simulator=Ngspice):
        self.corner = corner
        self.netlists = Path(netlists)
        self.folder = Path(folder) / corner.name
        self.specs = specs or CELLS
        self.ports = ports or PORTS
        self.names = list(cells or self.specs)
        self.slews = list(slews or SLEWS)
        self.load_points = load_points
        self.simulator = simulator
        self.log = log
        self.results = {}
        self.transients = {}
        self.seconds = None
        self.peak_mb = float("nan")
        self.drive = {}
        self.threshold = None
        self.spice = None
        self.models = None

    # Deck
    def bench(self, name, models):
        spec = self.specs[name]
        netlist = self.netlists / f"{name}.spice"
        if not netlist.is_file():
            raise CharacterizeError(f"{name}: no extracted netlist {netlist}; run signoff extract first")
        nodes = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
        nodes.update({pin: pin.lower() for pin in spec.inputs + list(spec.outputs)})
        text = TEMPLATES.get_template("static.cir.j2").render(
            cell=name, corner=self.corner, models=Path(models).resolve(), netlist=netlist.resolve(),
            inputs=spec.inputs, outputs=list(spec.outputs), ports=self.ports[name], nodes=nodes, tie=spec.tie)
        path = self.folder / f"{name}.cir"
        path.write_text(text)
        return path

    # Run
    def run(self):
        started = time.monotonic()
        self.folder.mkdir(parents=True, exist_ok=True)
        models = model_deck(self.corner.process, self.folder)
        with self.simulator(self.folder, log=self.folder / "session.log") as spice:
            self.spice, self.models = spice, models
            for name in self.names:
                begun = time.monotonic()
                self.transients[name] = 0
                self.results[name] = self.characterize(spice, name, models)
                self.peak_mb = spice.peak_mb()
                seconds = time.monotonic() - begun
                count = self.transients[name]
                each = f", {seconds / count:.2f} s each" if count else ""
                print(f"{self.corner.name} {name}: {count} transients in {seconds:.1f} s{each}, "
                      f"ngspice peak {self.peak_mb:.0f} MB", file=self.log, flush=True)
        self.seconds = time.monotonic() - started
        (self.folder / "transients.json").write_text(json.dumps(self.transients, indent=1) + "\n")
        return self.seconds

    def probe(self, name, pin, output, state, slew, load):
        """Both edges of one point in a fresh ngspice, for a check between grid points."""
        self.folder.mkdir(parents=True, exist_ok=True)
        models = model_deck(self.corner.process, self.folder)
        with self.simulator(self.folder, log=self.folder / "probe.log") as spice:
            self.transients[name] = 0
            spice.run([f"source {self.bench(name, models).resolve()}"], f"{name} at its start")
            point = self.point(name, pin, output, state, slew, load)
            try:
                return self.edges(point, self.transient(spice, point), {})
            except measure.MeasureError as error:
                raise CharacterizeError(f"{point.label}: {error}") from None

    def probe_clocked(self, name, clock_slew, load):
        """Every vector of a clocked cell at one point, in a fresh ngspice, for a check between grid points."""
        self.folder.mkdir(parents=True, exist_ok=True)
        self.models = model_deck(self.corner.process, self.folder)
        with self.simulator(self.folder, log=self.folder / "probe.log") as spice:
            self.spice = spice
            self.transients[name] = 0
            cell = clocked.ClockedCell(self, spice, name, self.models)
            spice.run([f"source {cell.bench().resolve()}"], f"{name} at its start")
            loads = {output: load for output in self.specs[name].outputs}
            return {vector.name: (clocked.evaluated(cell.spec, vector),
                                  cell.cycle(vector, clock_slew, loads, f"vector {vector.name}"))
                    for vector in clocked.vectors(cell.spec)}

    def summary(self):
        total = sum(self.transients.values())
        return (f"{self.corner.name}: {total} transients in {self.seconds:.1f} s, "
                f"{self.seconds / max(total, 1):.2f} s each, ngspice peak {self.peak_mb:.0f} MB")

    def cells(self):
        return [self.results[name] for name in self.names]

    def droop_limit(self):
        """VDD - Vtp of the corner, the lowest level that a rail that must stay high may reach."""
        if self.threshold is None:
            from judcel.characterize import vtp
            self.threshold = vtp.threshold(self.spice, self.corner, self.folder, self.models)
            print(f"{self.corner.name}: Vtp {self.threshold.constant_current:.4f} V by constant current, "
                  f"{self.threshold.max_gm:.4f} V by maximum-gm extrapolation", file=self.log, flush=True)
        return self.corner.vdd - self.threshold.constant_current

    def characterize(self, spice, name, models):
        spec = self.specs[name]
        if spec.physical_only:
            return Cell(name=name, area=self.area(name), pins=[], physical_only=True)
        if spec.clock:
            return clocked.ClockedCell(self, spice, name, models).characterize()
        if spec.threshold:
            return threshold.ThresholdCell(self, spice, name, models).characterize()
        bench = self.bench(name, models)
        devices = netlist_devices(self.netlists / f"{name}.spice")
        spice.run([f"source {bench.resolve()}"], f"{name} at its start")
        leakage = self.leakage(spice, name, spec, devices)
        pins = self.tie_pins(spice, name, spec) if spec.tie else self.logic_pins(spice, name, spec, leakage)
        spice.run(["remcirc"], f"{name} at its end")
        values = [value for _, value in leakage if value is not None]
        if len(values) not in (0, len(leakage)):
            raise CharacterizeError(f"{name}: leakage in some states and none in others")
        return Cell(name=name, area=self.area(name), pins=pins,
                    cell_leakage=sum(values) / len(values) if values else None,
                    leakage=[Leakage(when(state), value) for state, value in leakage if state])

    def area(self, name):
        spec = self.specs[name]
        if getattr(spec, "area", None) is not None:
            return spec.area
        from judcel.cells import CELLS as GENERATORS
        return round(GENERATORS[name]().width * 4080 / 1e6, 4)

    # Leakage
    def leakage(self, spice, name, spec, devices):
        states = []
        for levels in itertools.product((0, 1), repeat=len(spec.inputs)):
            state = dict(zip(spec.inputs, levels))
            where = f"{name} leakage when {when(state) or 'idle'}"
            lines = [f"alterparam level_{pin.lower()}={level}" for pin, level in state.items()]
            lines += [f"alterparam toggle_{pin.lower()}=0" for pin in spec.inputs]
            # A tie cell starts at its right levels, so that the operating point is the real one
            lines += [f"alterparam start_{pin.lower()}={evaluate(function, {})}" for pin, function in spec.outputs.items()
                      if spec.tie]
            # gmin is a circuit option, which reset puts back
            lines += ["reset", f"option gmin={GMIN:g}", "op", "let jc_leak = -i(vdd)", "print jc_leak"]
            current = figures(spice.run(lines, where), ["jc_leak"], where)["jc_leak"]
            states.append((state, leakage_nw(current, devices, self.corner.vdd, where, pathless=spec.tie)))
        return states

    # Transients
    def transient(self, spice, point, uic=False):
        """One transient of a point; returns time and the waves of the pin, the output and the currents."""
        spec = self.specs[point.cell]
        lines = [f"alterparam level_{pin.lower()}={level}" for pin, level in point.state.items()]
        lines += [f"alterparam toggle_{pin.lower()}={int(pin == point.pin)}" for pin in spec.inputs]
        if point.pin in spec.inputs:
            lines.append(f"alterparam level_{point.pin.lower()}=0")
        for output in spec.outputs:
            lines.append(f"alterparam load_{output.lower()}={point.loads[output] * 1e-12:.6g}")
            if spec.tie:
                start = 1 - evaluate(spec.outputs[output], {}) if output == point.output else \
                    evaluate(spec.outputs[output], {})
                lines.append(f"alterparam start_{output.lower()}={start}")
        drive = self.drive.get((point.cell, point.output), spec.drive_ohm)
        step = largest_step(point.slew, point.loads[point.output], drive)
        stop = T0 + 2 * point.half
        path = (self.folder / "wave.dat").resolve()
        pin = point.pin.lower()
        vectors = f"v({pin}) v({point.output.lower()}) i(vdd) i(v_{pin})" if point.pin in spec.inputs else \
            f"v({point.output.lower()}) v({point.output.lower()}) i(vdd) i(vdd)"
        lines += [f"alterparam slew={point.slew * 1e-9:.6g}", f"alterparam half={point.half:.6g}", "reset",
                  f"tran {step / 4:.4g} {stop:.6g} 0 {step:.4g}{' uic' if uic else ''}",
                  f"wrdata {path} {vectors}", "destroy all"]
        path.unlink(missing_ok=True)
        spice.run(lines, point.label, seconds=TRANSIENT_SECONDS)
        self.transients[point.cell] += 1
        try:
            return measure.read_wrdata(path, ["in", "out", "supply", "source"])
        except measure.MeasureError as error:
            raise CharacterizeError(f"{point.label}: {error}") from None

    def edges(self, point, waves, leakage):
        """Delay, slew, energy and input charge of both edges of one point, in ns, pJ and pF."""
        spec = self.specs[point.cell]
        vdd = self.corner.vdd
        time_, waves = waves
        load = point.loads[point.output] * 1e-12
        figures_ = {}
        for edge in (0, 1):
            start = T0 + edge * point.half
            stop = start + point.half
            input_rising = edge == 0
            before = {pin: point.state.get(pin, 1 - int(input_rising)) for pin in spec.inputs}
            after = {pin: point.state.get(pin, int(input_rising)) for pin in spec.inputs}
            was, now = evaluate(spec.outputs[point.output], before), evaluate(spec.outputs[point.output], after)
            if was == now:
                raise measure.MeasureError(f"{point.output} does not switch on this edge")
            rising = now == 1
            sense = "rise" if rising else "fall"
            figures_[f"cell_{sense}"] = measure.delay(time_, waves["in"], waves["out"], vdd, input_rising, rising,
                                                      start, stop) * 1e9
            figures_[f"{sense}_transition"] = measure.slew(time_, waves["out"], 0.0, vdd, rising, start, stop) * 1e9
            measure.settled(time_, waves["out"], now * vdd, SETTLE * vdd, stop, f"{point.output} at the end of the {sense}")

            # Supply energy less leakage, and less the load's CV2 on a rise
            states = [leakage.get(when(before)), leakage.get(when(after))]
            leak_watts = sum(value for value in states if value is not None) / 2 * 1e-9
            energy = -vdd * measure.integral(time_, waves["supply"], start, stop) - leak_watts * (stop - start)
            if rising:
                energy -= load * vdd ** 2
            figures_[f"{sense}_power"] = energy * 1e12
            figures_[f"{'rise' if input_rising else 'fall'}_charge"] = \
                abs(measure.integral(time_, waves["source"], start, stop)) / vdd * 1e12
        return figures_

    def point(self, name, pin, output, state, slew, load, loads_of=None):
        spec = self.specs[name]
        loads = {other: (loads_of(other) if loads_of else load) for other in spec.outputs}
        loads[output] = load
        drive = self.drive.get((name, output), spec.drive_ohm)
        return Point(name, pin, output, state, slew, loads, window(slew, load, drive))

    # Capacitance limit of an output
    def capacitance_limit(self, spice, name, spec, output, combos):
        """Load at which the slowest edge of output, at the slowest input slew, reaches max_transition."""
        slew = self.slews[-1]
        guess = MAX_TRANSITION * 1e-9 / (RC_TO_SLEW * spec.drive_ohm) * 1e12
        points = []
        for _ in range(SEARCH_STEPS):
            load = next_search_load(points, [], guess)
            transitions = []
            for pin, state, _ in combos:
                point = self.point(name, pin, output, state, slew, load)
                try:
                    if spec.tie:
                        waves = self.transient(spice, point, uic=True)
                        transitions.append(self.settling(point, waves))
                    else:
                        found = self.edges(point, self.transient(spice, point), {})
                        transitions += [found["rise_transition"], found["fall_transition"]]
                except measure.MeasureError as error:
                    raise CharacterizeError(f"{point.label}: {error}") from None
            points.append((load, transitions))
            drive = max(transitions) * 1e-9 / (RC_TO_SLEW * load * 1e-12)
            self.drive[name, output] = max(self.drive.get((name, output), 0), drive)
        limit, _ = search_limit(points, [])
        return round_down(limit), points

    def settling(self, point, waves):
        """Tie output: 20-80% time of its settling from the wrong rail."""
        time_, waves = waves
        rising = evaluate(self.specs[point.cell].outputs[point.output], {}) == 1
        stop = T0 + 2 * point.half
        value = measure.slew(time_, waves["out"], 0.0, self.corner.vdd, rising, 0.0, stop) * 1e9
        measure.settled(time_, waves["out"], self.corner.vdd * rising, SETTLE * self.corner.vdd, stop,
                        f"{point.output} at the end")
        return value

    def tie_pins(self, spice, name, spec):
        self.drive = {}
        pins = []
        for output, function in spec.outputs.items():
            limit, _ = self.capacitance_limit(spice, name, spec, output, [(output, {}, None)])
            pins.append(Pin(name=output, direction="output", function=function, max_capacitance=limit,
                            max_transition=MAX_TRANSITION))
        return pins

    # Cells with inputs
    def logic_pins(self, spice, name, spec, leakage):
        self.drive = {}
        leak = {when(state): value for state, value in leakage}
        states = {}
        for pin, output in spec.arcs:
            states[pin, output] = switching_states(spec, pin, output)
            if not states[pin, output]:
                raise CharacterizeError(f"{name} arc {pin} to {output}: no side state makes {output} switch")

        # Capacitance limit of each output over every arc into it, then its load index
        limits, loads = {}, {}
        for output in spec.outputs:
            combos = [(pin, state, sense) for (pin, into), found in states.items() if into == output
                      for state, sense in found]
            limits[output], _ = self.capacitance_limit(spice, name, spec, output, combos)
            loads[output] = load_index(limits[output], self.load_points)

        pins = {pin: Pin(name=pin, direction="input") for pin in spec.inputs}
        for output, function in spec.outputs.items():
            pins[output] = Pin(name=output, direction="output", function=function, max_capacitance=limits[output],
                               max_transition=MAX_TRANSITION)
        charges = {pin: [] for pin in spec.inputs}
        for (pin, output), found in states.items():
            for arc, charge in self.arcs(spice, name, spec, pin, output, found, loads, leak):
                pins[output].arcs.append(arc)
                charges[pin].append(charge)

        # The search must have landed: the slowest edge at the top corner of the grids is max_transition
        for output in spec.outputs:
            top = max(max(table.values[-1][-1] for table in (arc.rise_transition, arc.fall_transition))
                      for arc in pins[output].arcs)
            check_limit(top, f"{name} pin {output} at slew {self.slews[-1]} ns and max_capacitance "
                             f"{limits[output]:.4g} pF")
        for pin, measured in charges.items():
            if not measured:
                raise CharacterizeError(f"{name} pin {pin}: no arc measures its capacitance")
            rise = max(charge[0] for charge in measured)
            fall = max(charge[1] for charge in measured)
            pins[pin].rise_capacitance, pins[pin].fall_capacitance = rise, fall
            pins[pin].capacitance = (rise + fall) / 2
        return list(pins.values())

    def arcs(self, spice, name, spec, pin, output, found, loads, leak):
        """The arcs from pin to output: one per group of side states, with the slowest state's tables."""
        middle_slew = self.slews[len(self.slews) // 2]
        middle = len(loads[output]) // 2
        loads_of = lambda position: lambda other: loads[other][position]  # noqa: E731

        # Every side state at the middle point, where there are several
        probed = {}
        if len(found) > 1:
            for state, _ in found:
                point = self.point(name, pin, output, state, middle_slew, loads[output][middle], loads_of(middle))
                try:
                    probed[when(state)] = self.edges(point, self.transient(spice, point), leak)
                except measure.MeasureError as error:
                    raise CharacterizeError(f"{point.label}: {error}") from None
        groups = side_groups(found, probed)

        made = []
        grids = {}
        for group in groups:
            tables = {}
            for sense_of, state in (("rise", group.rise), ("fall", group.fall)):
                key = when(state)
                if key not in grids:
                    grids[key] = self.grid(spice, name, pin, output, state, loads, leak)
                measured, charge = grids[key]
                for kind in (f"cell_{sense_of}", f"{sense_of}_transition", f"{sense_of}_power"):
                    tables[kind] = measured[kind]
            arc = Arc(related_pin=pin, timing_sense=group.sense, when=group.when, **tables)
            made.append((arc, charge))
        return made

    def grid(self, spice, name, pin, output, state, loads, leak):
        keys = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")
        shape = (len(self.slews), len(loads[output]))
        values = {key: [[None] * shape[1] for _ in range(shape[0])] for key in keys}
        charge = None
        for row, column in itertools.product(range(shape[0]), range(shape[1])):
            point = self.point(name, pin, output, state, self.slews[row], loads[output][column],
                               lambda other: loads[other][column])
            try:
                found = self.edges(point, self.transient(spice, point), leak)
            except measure.MeasureError as error:
                raise CharacterizeError(f"{point.label}: {error}") from None
            for key in keys:
                values[key][row][column] = found[key]
            if (row, column) == (0, 0):
                charge = (found["rise_charge"], found["fall_charge"])
        made = {key: Table(self.slews, loads[output], value) for key, value in values.items()}
        return made, charge


@dataclass
class SideGroup:
    sense: str
    rise: dict
    fall: dict
    when: str = None


def side_groups(found, probed, spread=SIDE_SPREAD):
    """Group the switching side states of an arc by their sense. A group whose states lie within
    `spread` of each other on both edges becomes one arc holding the slowest state of each edge;
    otherwise each state gets its own arc with a `when`."""
    by_sense = {}
    for state, sense in found:
        by_sense.setdefault(sense, []).append(state)
    groups = []
    for sense, states in by_sense.items():
        if len(states) == 1:
            groups.append(SideGroup(sense, states[0], states[0], [states[0]]))
            continue
        try:
            delays = {edge: [(probed[when(state)][f"cell_{edge}"], index) for index, state in enumerate(states)]
                      for edge in ("rise", "fall")}
        except KeyError as missing:
            raise CharacterizeError(f"no middle-point delay for side state {missing}") from None
        slowest = {edge: max(values) for edge, values in delays.items()}
        close = all(value >= slowest[edge][0] * (1 - spread) if slowest[edge][0] > 0 else value == slowest[edge][0]
                    for edge, values in delays.items() for value, _ in values)
        if close:
            groups.append(SideGroup(sense, states[slowest["rise"][1]], states[slowest["fall"][1]], states))
        else:
            groups += [SideGroup(sense, state, state, [state]) for state in states]

    # A when is needed only where one pin pair has more than one arc
    for group in groups:
        members = group.when
        group.when = None if len(groups) == 1 else " | ".join(f"({when(state)})" if len(members) > 1 else when(state)
                                                               for state in members)
    return groups
