"""Precharged cells with a clock: evaluation and precharge arcs, constraints, pulse widths and leakage."""

import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path

from judcel.characterize import measure
from judcel.characterize import session as base
from judcel.characterize.cells import MAX_TRANSITION, evaluate
from judcel.characterize.model import Arc, Cell, CharacterizeError, Constraint, Leakage, Pin, Table
from judcel.characterize.ngspice import figures

TRANSIENT_SECONDS = 300
PROBE_LOAD = 0.01

# A constraint point passes while the right rail falls no more than 10% later than with the
# data settled, and the rail that must stay high stays above the droop limit
PUSH_OUT = 0.10
BISECTION_STEPS = 8

# Brackets of the constraint searches, in ns around the clock's 50% point. A hold search
# settles with the data moving just before CLK starts to fall, because at the largest load the
# falling rail takes most of the evaluation to get past the point where a data edge upsets it.
SETUP_MARGIN = 1.0
LATE_MARGIN = 0.5
HOLD_MARGIN = 0.25
HOLD_EARLY = 1.0
LARGEST_STEP = 20e-12

# Data capacitance: edges from 1.2 ns into the precharge, 0.45 ns apart, each measured from
# 0.05 ns before to 0.3 ns after
DATA_EDGES_FROM = 1.2
DATA_EDGE_SPACING = 0.45
DATA_WINDOW = (0.05, 0.3)

# The data may move once CLK has fallen to 50%: the footers are then turning off and the
# precharge devices on, so the trees no longer reach either rail
NOCHANGE_TRAILING = 0.0


@dataclass
class Vector:
    """One legal input code, by the levels of the true rails."""
    levels: dict

    @property
    def name(self):
        return "".join(str(level) for level in self.levels.values())


@dataclass
class Measured:
    """What one clocked transient shows for its measured cycle, in ns, V and pJ."""
    fall: float = None
    fall_transition: float = None
    rise: float = None
    rise_transition: float = None
    low_by: float = None
    high_by: float = None
    lowest_high_rail: float = None
    end_level: float = None
    fall_energy: float = None
    rise_energy: float = None
    clock_charge: tuple = None
    data_charge: dict = field(default_factory=dict)


def vectors(spec):
    return [Vector(dict(zip(spec.inputs, levels))) for levels in itertools.product((0, 1), repeat=len(spec.inputs))]


def evaluated(spec, vector):
    """The function with the clock high: which output falls in this vector's evaluation."""
    levels = dict(vector.levels, **{spec.clock: 1})
    falls = [output for output, function in spec.outputs.items() if evaluate(function, levels) == 0]
    if len(falls) != 1:
        raise CharacterizeError(f"vector {vector.name}: {len(falls)} outputs fall in its evaluation, not one")
    return falls[0]


def conditioning(spec):
    """The first vector that makes each output fall: the two cycles before every measured one."""
    first = {}
    for vector in vectors(spec):
        first.setdefault(evaluated(spec, vector), vector)
    if len(first) != len(spec.outputs):
        raise CharacterizeError(f"no vector makes {', '.join(set(spec.outputs) - set(first))} fall")
    return first


def state_when(spec, vector, clock):
    terms = [spec.clock if clock else f"!{spec.clock}"]
    for pin, level in vector.levels.items():
        terms.append(pin if level else f"!{pin}")
        if pin in spec.rails:
            complement = spec.rails[pin]
            terms.append(f"!{complement}" if level else complement)
    return "&".join(terms)


def held_levels(falls, levels, vdd, where):
    """Check each output's DC level in a leakage state against its logic level, within 10% of VDD."""
    for output, level in levels.items():
        right = 0 if output == falls else vdd
        if abs(level - right) > 0.1 * vdd:
            raise CharacterizeError(f"{where}: {output} settles at {level:.4g} V, not {right:.4g} V")


def slowest(results, key):
    """The entry whose figure `key` is the largest; ties keep the first."""
    if not results:
        raise CharacterizeError(f"no results to pick the slowest {key} from")
    best = None
    for name, found in results.items():
        value = getattr(found, key)
        if value is None or not math.isfinite(value):
            raise CharacterizeError(f"vector {name} has no {key}")
        if best is None or value > best[1]:
            best = (name, value)
    return best[0]


def held_loads(name, spec, load_index=None):
    """The stated load of each output, or an empty dict where the cell states none. Given the load
    indexes, each stated load must lie within its own output's range, or the tables of the other
    output would be measured beside a load that the Liberty does not allow."""
    held = spec.held_load
    if isinstance(held, dict) and not held:
        return {}
    if not isinstance(held, dict):
        raise CharacterizeError(f"{name}: held_load {held!r} is not a load for each output")
    for output in held:
        if output not in spec.outputs:
            raise CharacterizeError(f"{name}: held_load names {output!r}, which is not an output")
    for output in spec.outputs:
        value = held.get(output)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise CharacterizeError(f"{name} {output}: the held load {value!r} is not a load in pF")
        if load_index is None:
            continue
        lightest, heaviest = load_index[output][0], load_index[output][-1]
        if not lightest <= value <= heaviest:
            raise CharacterizeError(f"{name} {output}: the held load {value:.4g} pF lies outside the output's "
                                    f"load range, {lightest:.4g} to {heaviest:.4g} pF")
    return dict(held)


def constraint_point(kind, slews, load_index):
    """Slews and loads at which a scalar constraint is searched: the worst point that STA allows.

    Hold grows with the time the output takes to fall, so it is searched at the slowest clock,
    the fastest data and the largest loads; setup at the slowest data, the fastest clock and
    the largest loads. Every output is at its largest load also in a cell that states a held
    load, because the held load only fixes what the tables describe, while a scalar constraint
    must stand at the loads that STA allows."""
    loads = {output: max(index) for output, index in load_index.items()}
    if kind == "hold":
        return {"clock_slew": max(slews), "data_slew": min(slews), "loads": loads}
    if kind == "setup":
        return {"clock_slew": min(slews), "data_slew": max(slews), "loads": loads}
    raise CharacterizeError(f"no constraint point for {kind!r}")


def works(found, droop_limit):
    """The right rail falls past 10% of VDD and the other one stays above the droop limit."""
    return found.fall is not None and found.low_by is not None and found.lowest_high_rail >= droop_limit


def passes(found, settled, droop_limit):
    """The push-out criterion of one constraint point against its settled result."""
    return works(found, droop_limit) and found.fall <= settled.fall * (1 + PUSH_OUT)


def bisect(trial, settled, unsettled, where, steps=BISECTION_STEPS):
    """Bracketed bisection on a constraint: the value closest to `unsettled` that still passes.

    `trial(value)` says whether the cell works with the constraint at value. The settled end
    must pass, and a bracket that never flips is an error: the search then says nothing."""
    if not trial(settled):
        raise CharacterizeError(f"{where}: the settled end {settled:.4g} ns fails")
    good, bad = settled, unsettled
    flipped = False
    for _ in range(steps):
        middle = (good + bad) / 2
        if trial(middle):
            good = middle
        else:
            bad = middle
            flipped = True
    if not flipped:
        raise CharacterizeError(f"{where}: the bracket {settled:.4g} to {unsettled:.4g} ns never flipped")
    return good


class ClockedCell:
    def __init__(self, session, spice, name, models):
        self.session = session
        self.spice = spice
        self.name = name
        self.spec = session.specs[name]
        self.corner = session.corner
        self.models = models
        self.period = self.spec.period
        self.slews = list(self.spec.slews or session.slews)
        self.droop_limit = session.droop_limit()
        self.conditioning = conditioning(self.spec)
        self.drive = {}

    # Bench
    def bench(self):
        spec = self.spec
        netlist = self.session.netlists / f"{self.name}.spice"
        if not netlist.is_file():
            raise CharacterizeError(f"{self.name}: no extracted netlist {netlist}; run signoff extract first")
        nodes = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd", spec.clock: spec.clock.lower()}
        rails = {}
        for pin in spec.inputs:
            rails[pin] = [(pin, lambda kind, name: f"{{{kind}_{name.lower()}*vdd}}")]
            if pin in spec.rails:
                rails[pin].append((spec.rails[pin], lambda kind, name: f"{{(1-{kind}_{name.lower()})*vdd}}"))
            for rail, _ in rails[pin]:
                nodes[rail] = rail.lower()
        nodes.update({output: output.lower() for output in spec.outputs})
        text = base.TEMPLATES.get_template("clocked.cir.j2").render(
            cell=self.name, corner=self.corner, models=Path(self.models).resolve(), netlist=netlist.resolve(),
            inputs=[pin.lower() for pin in spec.inputs], outputs=list(spec.outputs), clock=spec.clock,
            period=self.period, ports=self.session.ports[self.name], nodes=nodes,
            rails={pin.lower(): rails[pin] for pin in spec.inputs})
        path = self.session.folder / f"{self.name}.cir"
        path.write_text(text)
        return path

    # Run
    def characterize(self):
        spec = self.spec
        self.spice.run([f"source {self.bench().resolve()}"], f"{self.name} at its start")
        leakage = self.leakage()

        # Slowest vector of each output at a middle clock slew and a provisional load
        middle = self.slews[len(self.slews) // 2]
        results = {}
        for vector in vectors(spec):
            output = evaluated(spec, vector)
            loads = {each: PROBE_LOAD for each in spec.outputs}
            results[vector.name] = (vector, output, self.cycle(vector, middle, loads, f"vector {vector.name}"))
        picks = {}
        for output in spec.outputs:
            candidates = {name: found for name, (_, into, found) in results.items() if into == output}
            picks[output] = {edge: results[slowest(candidates, edge)][0] for edge in ("fall", "rise")}
            print(f"{self.corner.name} {self.name}: {output} falls slowest in vector {picks[output]['fall'].name} and "
                  f"rises slowest after {picks[output]['rise'].name}", file=self.session.log, flush=True)

        # Capacitance limit of each output, then the grids: one for the slowest evaluation, and
        # one more where another vector precharges slower
        pins = {}
        load_index = {}
        grids = {}
        bounds = {}
        limits = self.capacitance_limits(picks)
        for output in spec.outputs:
            limit, bounds[output] = limits[output]
            lightest = spec.min_capacitance.get(output, base.LIGHTEST_LOAD)
            load_index[output] = base.load_index(limit, self.spec.load_points, lightest)
        held_loads(self.name, spec, load_index)
        for output in spec.outputs:
            fall = self.grid(output, picks[output]["fall"], load_index, leakage)
            rise = fall if picks[output]["rise"].name == picks[output]["fall"].name else \
                self.grid(output, picks[output]["rise"], load_index, leakage)
            tables = {kind: fall["tables"][kind] for kind in ("cell_fall", "fall_transition", "fall_power")}
            tables.update({kind: rise["tables"][kind] for kind in ("cell_rise", "rise_transition", "rise_power")})
            grids[output] = {"clock_charge": fall["clock_charge"], "low_by": fall["low_by"], "high_by": rise["high_by"]}
            arc = Arc(related_pin=spec.clock, timing_sense="negative_unate", **tables)
            pins[output] = Pin(name=output, direction="output", function=spec.outputs[output],
                               max_capacitance=load_index[output][-1], min_capacitance=spec.min_capacitance.get(output),
                               max_transition=MAX_TRANSITION, arcs=[arc])
            top = max(arc.rise_transition.values[-1][-1], arc.fall_transition.values[-1][-1])
            base.check_limit(top, f"{self.name} pin {output} at max_capacitance", bounds[output])

        # Clock pin
        clock = Pin(name=spec.clock, direction="input", clock=True)
        charges = [grids[output]["clock_charge"] for output in spec.outputs]
        clock.rise_capacitance = max(charge[0] for charge in charges)
        clock.fall_capacitance = max(charge[1] for charge in charges)
        clock.capacitance = (clock.rise_capacitance + clock.fall_capacitance) / 2
        clock.min_pulse_width_high = max(grids[output]["low_by"] for output in spec.outputs)
        clock.min_pulse_width_low = max(grids[output]["high_by"] for output in spec.outputs)

        # Data pins
        data = self.data_pins(results, load_index)
        self.spice.run(["remcirc"], f"{self.name} at its end")
        values = [value for _, value in leakage]
        return Cell(name=self.name, area=self.session.area(self.name), pins=data + [clock] + list(pins.values()),
                    cell_leakage=sum(values) / len(values),
                    leakage=[Leakage(when, value) for when, value in leakage])

    # Leakage of every legal state, CLK low and high
    def leakage(self):
        spec = self.spec
        devices = base.netlist_devices(self.session.netlists / f"{self.name}.spice")
        states = []
        for vector, clock in itertools.product(vectors(spec), (0, 1)):
            when = state_when(spec, vector, clock)
            where = f"{self.name} leakage when {when}"
            falls = evaluated(spec, vector) if clock else None
            lines = [f"alterparam first_{pin.lower()}={level}" for pin, level in vector.levels.items()]
            lines += [f"alterparam still={clock}"]
            lines += [f"alterparam guess_{output.lower()}={int(output != falls)}" for output in spec.outputs]
            lines += ["reset", f"option gmin={base.GMIN:g}", "op", "let jc_leak = -i(vdd)", "print jc_leak"]
            for output in spec.outputs:
                lines += [f"let jc_{output.lower()} = v({output.lower()})", f"print jc_{output.lower()}"]
            found = figures(self.spice.run(lines, where), ["jc_leak"] + [f"jc_{out.lower()}" for out in spec.outputs],
                            where)
            levels = {output: found[f"jc_{output.lower()}"] for output in spec.outputs}
            held_levels(falls, levels, self.corner.vdd, where)
            states.append((when, base.leakage_nw(found["jc_leak"], devices, self.corner.vdd, where)))
        return states

    # One transient of three cycles
    def cycle(self, vector, clock_slew, loads, label, data_slew=0.1, before=None, first=None, edges=None,
              lates=None, late_at=None, high=None, measure_charge=False):
        """Run the two conditioning cycles and the measured one, and measure the measured one.

        The second cycle holds `before` (by default the vector that makes the other output
        fall) and the first a vector that makes the other output of that one fall, so that one
        evaluation of each kind comes before the measured one. By default the measured one
        directly follows an evaluation of the other kind: an inner node that it discharged, such
        as XB of an EDCVSL gate, may not be charged again by the end of the precharge, and that
        evaluation is the slower. `edges` moves the measured data's edge, and `lates` and
        `late_at` change the data after the clock (hold searches)."""
        spec = self.spec
        falls = evaluated(spec, vector)
        second = before or next(each for output, each in self.conditioning.items() if output != falls)
        first = first or next(conditioning for output, conditioning in self.conditioning.items()
                              if output != evaluated(spec, second))
        lines = []
        for pin in spec.inputs:
            key = pin.lower()
            late = (lates or vector).levels[pin]
            lines += [f"alterparam first_{key}={first.levels[pin]}", f"alterparam second_{key}={second.levels[pin]}",
                      f"alterparam level_{key}={vector.levels[pin]}", f"alterparam late_{key}={late}",
                      f"alterparam edge_{key}={(edges or {}).get(pin, 2.25 * self.period) * 1e-9:.6g}",
                      f"alterparam later_{key}={self.late(late_at, pin) * 1e-9:.6g}"]
        for output in spec.outputs:
            lines.append(f"alterparam load_{output.lower()}={loads[output] * 1e-12:.6g}")
            lines.append(f"alterparam guess_{output.lower()}=1")
        high = high or self.period / 2
        lines += [f"alterparam clk_slew={clock_slew * 1e-9:.6g}", f"alterparam data_slew={data_slew * 1e-9:.6g}",
                  f"alterparam high={high * 1e-9:.6g}", "alterparam still=0", "reset"]
        stop = 3 * self.period + self.period / 2
        # The clock and data sources are straight segments whose corners are breakpoints, so
        # the step need not follow a fast ramp; it only bounds the outputs' sampling
        step = LARGEST_STEP
        path = (self.session.folder / "wave.dat").resolve()
        vectors_saved = [spec.clock.lower()] + [output.lower() for output in spec.outputs]
        columns = " ".join(f"v({node})" for node in vectors_saved) + f" i(vdd) i(v{spec.clock.lower()})"
        names = vectors_saved + ["supply", "clock_current"]
        if measure_charge:
            for pin in spec.inputs:
                for rail in [pin] + ([spec.rails[pin]] if pin in spec.rails else []):
                    columns += f" i(v_{rail.lower()})"
                    names.append(f"data_{rail}")
        lines += [f"tran {step / 4:.4g} {stop * 1e-9:.6g} 0 {step:.4g}", f"wrdata {path} {columns}", "destroy all"]
        path.unlink(missing_ok=True)
        where = f"{self.name} {label} at clock slew {clock_slew:g} ns, loads " + \
                ", ".join(f"{output} {load:.4g} pF" for output, load in loads.items())
        self.spice.run(lines, where, seconds=TRANSIENT_SECONDS)
        self.session.transients[self.name] += 1
        try:
            time_, waves = measure.read_wrdata(path, names)
            return self.read(time_, waves, falls, clock_slew, loads, high, measure_charge)
        except measure.MeasureError as error:
            raise CharacterizeError(f"{where}: {error}") from None

    def late(self, late_at, pin):
        if late_at is None:
            return 4 * self.period
        return late_at[pin] if isinstance(late_at, dict) else late_at

    def read(self, time_, waves, falls, clock_slew, loads, high, measure_charge):
        """Figures of the measured cycle; a fall that never comes is left as None for the searches."""
        vdd = self.corner.vdd
        spec = self.spec
        ramp = clock_slew / 0.6 * 1e-9
        rise_at = 2.5 * self.period * 1e-9
        fall_at = rise_at + high * 1e-9
        end = (3 * self.period + self.period / 2) * 1e-9
        clock = waves[spec.clock.lower()]
        output = waves[falls.lower()]
        found = Measured()
        clock_rise = measure.crossing(time_, clock, vdd / 2, True, rise_at - 1e-12, fall_at)
        clock_fall = measure.crossing(time_, clock, vdd / 2, False, fall_at - 1e-12, end)

        # Evaluation
        try:
            found.fall = (measure.crossing(time_, output, vdd / 2, False, rise_at, fall_at + ramp) - clock_rise) * 1e9
            found.fall_transition = measure.slew(time_, output, 0.0, vdd, False, rise_at, fall_at + ramp) * 1e9
            # The evaluation is over once CLK starts to fall
            found.low_by = (measure.crossing(time_, output, 0.1 * vdd, False, rise_at, fall_at)
                            - clock_rise) * 1e9
        except measure.MeasureError:
            pass
        others = [waves[other.lower()] for other in spec.outputs if other != falls]
        inside = (time_ >= rise_at) & (time_ <= fall_at)
        found.lowest_high_rail = float(min(wave[inside].min() for wave in others))

        # Precharge
        found.end_level = float(output[-1])
        if found.low_by is not None:
            try:
                found.rise = (measure.crossing(time_, output, vdd / 2, True, fall_at, end) - clock_fall) * 1e9
                found.rise_transition = measure.slew(time_, output, 0.0, vdd, True, fall_at, end) * 1e9
                found.high_by = (measure.crossing(time_, output, 0.9 * vdd, True, fall_at, end) - clock_fall) * 1e9
            except measure.MeasureError:
                found.rise = None

        # Supply energy of each phase, less the load's CV2 on the precharge
        found.fall_energy = -vdd * measure.integral(time_, waves["supply"], rise_at, fall_at) * 1e12
        found.rise_energy = (-vdd * measure.integral(time_, waves["supply"], fall_at, end)
                             - loads[falls] * 1e-12 * vdd ** 2) * 1e12
        found.clock_charge = tuple(abs(measure.integral(time_, waves["clock_current"], start, stop)) / vdd * 1e12
                                   for start, stop in ((rise_at, fall_at), (fall_at, end)))
        if measure_charge:
            for name, wave in waves.items():
                if name.startswith("data_"):
                    found.data_charge[name[5:]] = {
                        edge: abs(measure.integral(time_, wave, start * 1e-9, stop * 1e-9)) / vdd * 1e12
                        for edge, (start, stop) in measure_charge[name[5:]].items()}
        return found

    # Capacitance limits
    def capacitance_limits(self, picks):
        """The limit of each output, the lower over its fall and rise vectors, since a grid times
        the rise with its own vector. An output's edges depend on the other output's load, and the
        top corner of every table must reach max_transition, so each search loads the others as
        the grids' last column does: at their held loads where the cell states them, and
        otherwise at their own limits, which a first pass with equal loads finds."""
        spec = self.spec
        held = held_loads(self.name, spec)

        def searched(output, loads=None):
            others = None if loads is None else {each: loads[each] for each in spec.outputs if each != output}
            picked = {picks[output][edge].name: picks[output][edge] for edge in ("fall", "rise")}
            return min(self.capacitance_limit(output, vector, others) for vector in picked.values())

        if held:
            return {output: searched(output, held) for output in spec.outputs}
        first = {output: searched(output)[0] for output in spec.outputs}
        return {output: searched(output, first) for output in spec.outputs}

    # Capacitance limit of one output, with its slowest vector
    def capacitance_limit(self, output, vector, others=None):
        """The limit of one output's load, with the other outputs at the same load or, where others
        gives them, at those loads."""
        slew = self.slews[-1]
        guess = MAX_TRANSITION * 1e-9 / (base.RC_TO_SLEW * self.spec.drive_ohm) * 1e12
        points, failed = [], []
        for _ in range(base.SEARCH_STEPS):
            load = base.next_search_load(points, failed, guess)
            loads = {each: load for each in self.spec.outputs}
            loads.update(others or {})
            found = self.cycle(vector, slew, loads, f"{output} capacitance search, vector {vector.name}")
            if found.rise_transition is None:
                failed.append(load)
            else:
                points.append((load, [found.rise_transition, found.fall_transition]))
        try:
            limit, bound = base.search_limit(points, failed)
        except CharacterizeError as error:
            raise CharacterizeError(f"{self.name} {output}: {error}") from None
        return base.round_down(limit), bound

    # Grid of one output with its slowest vector
    def grid(self, output, vector, load_index, leakage):
        spec = self.spec
        leak = dict(leakage)
        shape = (len(self.slews), len(load_index[output]))
        keys = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")
        values = {key: [[None] * shape[1] for _ in range(shape[0])] for key in keys}
        made = {}
        high_leak = leak[state_when(spec, vector, 1)] * 1e-9
        low_leak = leak[state_when(spec, vector, 0)] * 1e-9

        # The other outputs sit at their held loads, or where the cell states none, at the same
        # place of their own indexes
        held = held_loads(self.name, spec, load_index)
        for row, column in itertools.product(range(shape[0]), range(shape[1])):
            loads = {each: held.get(each, load_index[each][column]) for each in spec.outputs}
            loads[output] = load_index[output][column]
            found = self.cycle(vector, self.slews[row], loads, f"arc CLK to {output}, vector {vector.name}")
            where = (f"{self.name} arc CLK to {output}, vector {vector.name} at clock slew {self.slews[row]:g} ns, "
                     f"load {loads[output]:.4g} pF")
            if found.rise is None or found.lowest_high_rail < self.droop_limit:
                raise CharacterizeError(f"{where}: {output} does not fall and rise again in full, or the other "
                                        f"rail droops to {found.lowest_high_rail:.4g} V")
            if abs(found.end_level - self.corner.vdd) > 0.05 * self.corner.vdd:
                raise CharacterizeError(f"{where}: {output} ends the precharge at {found.end_level:.4g} V")
            half = self.period / 2 * 1e-9
            figures_ = {"cell_fall": found.fall, "fall_transition": found.fall_transition, "cell_rise": found.rise,
                        "rise_transition": found.rise_transition,
                        "fall_power": found.fall_energy - high_leak * half * 1e12,
                        "rise_power": found.rise_energy - low_leak * half * 1e12}
            for key in keys:
                values[key][row][column] = figures_[key]
            if (row, column) == (0, 0):
                made["clock_charge"] = found.clock_charge
            if (row, column) == (shape[0] - 1, shape[1] - 1):
                made["low_by"], made["high_by"] = found.low_by, found.high_by
        made["tables"] = {key: Table(self.slews, load_index[output], value) for key, value in values.items()}
        return made

    # Data pins: capacitance and constraints
    def data_pins(self, results, load_index):
        spec = self.spec
        charges = self.data_charges()
        pins = []
        for pin in spec.inputs:
            setup = {edge: self.search("setup", pin, edge, results, load_index) for edge in ("rise", "fall")}
            hold = {edge: self.search("hold", pin, edge, results, load_index) for edge in ("rise", "fall")}
            for rail, inverted in [(pin, False)] + ([(spec.rails[pin], True)] if pin in spec.rails else []):
                rise, fall = ("fall", "rise") if inverted else ("rise", "fall")
                checks = [Constraint(spec.clock, "setup_rising", setup[rise], setup[fall]),
                          Constraint(spec.clock, "hold_rising", hold[rise], hold[fall]),
                          Constraint(spec.clock, "nochange_high_high", setup[rise], NOCHANGE_TRAILING),
                          Constraint(spec.clock, "nochange_low_high", NOCHANGE_TRAILING, setup[fall])]
                rising, falling = charges[rail]
                pins.append(Pin(name=rail, direction="input", capacitance=(rising + falling) / 2,
                                rise_capacitance=rising, fall_capacitance=falling, constraints=checks))
        return pins

    def data_charges(self):
        """Charge over swing of every data rail while CLK is low: one pair at a time rises and
        later falls, each edge in its own window, late in the precharge so that the inner nodes
        have settled."""
        spec = self.spec
        high = Vector({pin: 1 for pin in spec.inputs})
        low = Vector({pin: 0 for pin in spec.inputs})
        loads = {output: PROBE_LOAD for output in spec.outputs}
        start = 2 * self.period + DATA_EDGES_FROM
        count = len(spec.inputs)
        rises = {pin: start + DATA_EDGE_SPACING * k for k, pin in enumerate(spec.inputs)}
        falls = {pin: start + DATA_EDGE_SPACING * (count + k) for k, pin in enumerate(spec.inputs)}
        if max(falls.values()) + DATA_WINDOW[1] > 2.5 * self.period:
            raise CharacterizeError(f"{self.name}: {count} data pairs do not fit in the precharge for their "
                                    f"capacitance")
        windows = {}
        for pin in spec.inputs:
            edges = {"rise": rises[pin], "fall": falls[pin]}
            spans = {edge: (at - DATA_WINDOW[0], at + DATA_WINDOW[1]) for edge, at in edges.items()}
            windows[pin] = spans
            if pin in spec.rails:
                windows[spec.rails[pin]] = {"rise": spans["fall"], "fall": spans["rise"]}
        found = self.cycle(high, self.slews[0], loads, "data capacitance", data_slew=self.slews[0], before=low,
                           first=high, edges=rises, lates=low, late_at=falls, measure_charge=windows)
        return {rail: (charge["rise"], charge["fall"]) for rail, charge in found.data_charge.items()}

    def search(self, kind, pin, edge, results, load_index):
        """Scalar setup or hold of one data pin (and its complement) for one data edge."""
        point = constraint_point(kind, self.slews, load_index)
        loads_at = point["loads"]
        new_level = 1 if edge == "rise" else 0
        side = self.side_state(pin, results)
        old = Vector(dict(side.levels, **{pin: 1 - new_level}))
        new = Vector(dict(side.levels, **{pin: new_level}))
        clock_50 = 2.5 * self.period + point["clock_slew"] / 0.6 / 2
        data_ramp = point["data_slew"] / 0.6
        where = (f"{self.name} {kind} of {pin} {edge} at clock slew {point['clock_slew']:g} ns, data slew "
                 f"{point['data_slew']:g} ns, loads {', '.join(f'{load:.4g}' for load in loads_at.values())} pF")

        if kind == "setup":
            def run(value):
                return self.cycle(new, point["clock_slew"], loads_at, f"setup of {pin} {edge}",
                                  data_slew=point["data_slew"], before=old, edges={pin: clock_50 - value})
            settled_value, unsettled_value = data_ramp / 2 + SETUP_MARGIN, -(data_ramp / 2 + LATE_MARGIN)
        else:
            def run(value):
                return self.cycle(old, point["clock_slew"], loads_at, f"hold of {pin} {edge}",
                                  data_slew=point["data_slew"], lates=new, late_at=clock_50 + value)
            clock_ramp = point["clock_slew"] / 0.6
            settled_value = self.period / 2 - clock_ramp / 2 - HOLD_MARGIN
            unsettled_value = -HOLD_EARLY

        # The settled end runs first and is the reference of the push-out
        reference = run(settled_value)
        if not works(reference, self.droop_limit):
            raise CharacterizeError(f"{where}: the settled end {settled_value:.4g} ns fails")
        checked = {settled_value: True}

        def trial(value):
            if value not in checked:
                checked[value] = passes(run(value), reference, self.droop_limit)
            return checked[value]
        return bisect(trial, settled_value, unsettled_value, where)

    def side_state(self, pin, results):
        """The side state of the other data pins in which pin changes the result, with the slower
        evaluation of its two vectors."""
        spec = self.spec
        candidates = {}
        for name, (vector, _, found) in results.items():
            if vector.levels[pin] != 0:
                continue
            flipped = Vector(dict(vector.levels, **{pin: 1}))
            if evaluated(spec, vector) == evaluated(spec, flipped):
                continue
            other = results[flipped.name][2]
            candidates[name] = max(found.fall, other.fall)
        if not candidates:
            raise CharacterizeError(f"{self.name}: no state of the other inputs lets {pin} change the result")
        name = max(candidates, key=candidates.get)
        return results[name][0]
