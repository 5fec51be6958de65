"""Threshold gates that hold state: arcs measured in a set, hold and reset sequence."""

import itertools
from pathlib import Path

from judcel.characterize import measure
from judcel.characterize import session as base
from judcel.characterize.cells import MAX_TRANSITION
from judcel.characterize.model import Arc, Cell, CharacterizeError, Leakage, Pin, Table, threshold_statetable
from judcel.characterize.ngspice import figures

T0 = 100e-12


def rising_states(spec, pin):
    """Side states in which pin rising sets the output: exactly one input short of the threshold."""
    others = [other for other in spec.inputs if other != pin]
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        if sum(levels) == spec.threshold - 1:
            states.append(dict(zip(others, levels)))
    if not states:
        raise CharacterizeError(f"no state of the other inputs lets {pin} set the output")
    return states


def holds(spec, levels):
    """True where the input levels neither set nor reset the output."""
    count = sum(levels.values())
    return 0 < count < spec.threshold


def settles_to(spec, levels):
    count = sum(levels.values())
    return 1 if count >= spec.threshold else 0 if count == 0 else None


class ThresholdCell:
    def __init__(self, session, spice, name, models):
        self.session = session
        self.spice = spice
        self.name = name
        self.spec = session.specs[name]
        self.corner = session.corner
        self.models = models
        self.slews = list(self.spec.slews or session.slews)
        self.output = next(iter(self.spec.outputs))
        self.drive = self.spec.drive_ohm

    # Bench
    def bench(self):
        spec = self.spec
        netlist = self.session.netlists / f"{self.name}.spice"
        if not netlist.is_file():
            raise CharacterizeError(f"{self.name}: no extracted netlist {netlist}; run signoff extract first")
        nodes = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
        nodes.update({pin: pin.lower() for pin in spec.inputs + list(spec.outputs)})
        text = base.TEMPLATES.get_template("threshold.cir.j2").render(
            cell=self.name, corner=self.corner, models=Path(self.models).resolve(), netlist=netlist.resolve(),
            inputs=spec.inputs, outputs=list(spec.outputs), ports=self.session.ports[self.name], nodes=nodes)
        path = self.session.folder / f"{self.name}.cir"
        path.write_text(text)
        return path

    # Run
    def characterize(self):
        spec = self.spec
        self.spice.run([f"source {self.bench().resolve()}"], f"{self.name} at its start")
        devices = base.netlist_devices(self.session.netlists / f"{self.name}.spice")
        leakage = self.leakage(devices)
        leak = dict(leakage)

        # Capacitance limit of the output over every pin and every state that lets it set the output
        combos = [(pin, state) for pin in spec.inputs for state in rising_states(spec, pin)]
        limit = self.capacitance_limit(combos)
        loads = base.load_index(limit, self.session.load_points)

        # The slowest setting state of each pin at the middle point, then its grid
        middle_slew, middle_load = self.slews[len(self.slews) // 2], loads[len(loads) // 2]
        node = spec.outputs[self.output]
        output = Pin(name=self.output, direction="output", internal_node=node, state_function=node,
                     max_capacitance=limit, max_transition=MAX_TRANSITION)
        pins = []
        for pin in spec.inputs:
            states = rising_states(spec, pin)
            if len(states) > 1:
                delays = [(self.edges(pin, state, middle_slew, middle_load, leak)["cell_rise"], k)
                          for k, state in enumerate(states)]
                state = states[max(delays)[1]]
            else:
                state = states[0]
            tables, charge = self.grid(pin, state, loads, leak)
            output.arcs.append(Arc(related_pin=pin, timing_sense="positive_unate", **tables))
            pins.append(Pin(name=pin, direction="input", rise_capacitance=charge[0], fall_capacitance=charge[1],
                            capacitance=(charge[0] + charge[1]) / 2))
        top = max(max(arc.rise_transition.values[-1][-1], arc.fall_transition.values[-1][-1]) for arc in output.arcs)
        base.check_limit(top, f"{self.name} pin {self.output} at max_capacitance")
        self.spice.run(["remcirc"], f"{self.name} at its end")
        values = [value for _, value in leakage]
        return Cell(name=self.name, area=self.session.area(self.name), pins=pins + [output],
                    cell_leakage=sum(values) / len(values),
                    leakage=[Leakage(when, value) for when, value in leakage],
                    statetable=threshold_statetable(spec.inputs, spec.threshold, node))

    # Leakage of every input state, the two held levels averaged where the state holds
    def leakage(self, devices):
        spec = self.spec
        states = []
        for levels in itertools.product((0, 1), repeat=len(spec.inputs)):
            state = dict(zip(spec.inputs, levels))
            where = f"{self.name} leakage when {base.when(state)}"
            held = (0, 1) if holds(spec, state) else (settles_to(spec, state),)
            values = []
            for level in held:
                lines = [f"alterparam level0_{pin.lower()}={value}" for pin, value in state.items()]
                lines += [f"alterparam guess_{self.output.lower()}={level}", "reset", f"option gmin={base.GMIN:g}",
                          "op", "let jc_leak = -i(vdd)", "print jc_leak", f"let jc_level = v({self.output.lower()})",
                          "print jc_level"]
                found = figures(self.spice.run(lines, where), ["jc_leak", "jc_level"], where)
                if abs(found["jc_level"] - level * self.corner.vdd) > 0.1 * self.corner.vdd:
                    raise CharacterizeError(f"{where}: {self.output} settles at {found['jc_level']:.4g} V, "
                                            f"not at the held {level}")
                values.append(base.leakage_nw(found["jc_leak"], devices, self.corner.vdd, where))
            states.append((base.when(state), sum(values) / len(values)))
        return states

    # One set, hold and reset sequence
    def transient(self, pin, state, slew, load, half):
        spec = self.spec
        zero = {other: 0 for other in spec.inputs}
        phases = [zero, dict(zero, **state), dict(zero, **state, **{pin: 1}), dict(zero, **{pin: 1}), zero]
        lines = [f"alterparam level{phase}_{other.lower()}={levels[other]}"
                 for phase, levels in enumerate(phases) for other in spec.inputs]
        lines += [f"alterparam load_{self.output.lower()}={load * 1e-12:.6g}",
                  f"alterparam guess_{self.output.lower()}=0", f"alterparam slew={slew * 1e-9:.6g}",
                  f"alterparam half={half:.6g}", "reset"]
        step = base.largest_step(slew, load, self.drive)
        stop = T0 + 4 * half
        path = (self.session.folder / "wave.dat").resolve()
        lines += [f"tran {step / 4:.4g} {stop:.6g} 0 {step:.4g}",
                  f"wrdata {path} v({pin.lower()}) v({self.output.lower()}) i(vdd) i(v_{pin.lower()})", "destroy all"]
        label = (f"{self.name} arc {pin} to {self.output} with {base.when(state) or 'no side input'} at slew "
                 f"{slew:g} ns, load {load:.4g} pF")
        path.unlink(missing_ok=True)
        self.spice.run(lines, label, seconds=base.TRANSIENT_SECONDS)
        self.session.transients[self.name] += 1
        try:
            return measure.read_wrdata(path, ["in", "out", "supply", "source"]), label
        except measure.MeasureError as error:
            raise CharacterizeError(f"{label}: {error}") from None

    def edges(self, pin, state, slew, load, leak):
        """Delay, slew and energy of the set (rise) and the reset (fall), and the pin's charges."""
        spec = self.spec
        vdd = self.corner.vdd
        half = base.window(slew, load, self.drive)
        (time_, waves), label = self.transient(pin, state, slew, load, half)
        zero = {other: 0 for other in spec.inputs}
        found = {}
        try:
            for sense, start, before, after in (
                    ("rise", T0 + half, dict(zero, **state), dict(zero, **state, **{pin: 1})),
                    ("fall", T0 + 3 * half, dict(zero, **{pin: 1}), zero)):
                stop = start + half
                rising = sense == "rise"
                found[f"cell_{sense}"] = measure.delay(time_, waves["in"], waves["out"], vdd, rising, rising,
                                                       start, stop) * 1e9
                found[f"{sense}_transition"] = measure.slew(time_, waves["out"], 0.0, vdd, rising, start,
                                                            stop) * 1e9
                measure.settled(time_, waves["out"], vdd * rising, base.SETTLE * vdd, stop,
                                f"{self.output} at the end of the {sense}")
                leak_watts = (leak.get(base.when(before), 0) + leak.get(base.when(after), 0)) / 2 * 1e-9
                energy = -vdd * measure.integral(time_, waves["supply"], start, stop) - leak_watts * half
                if rising:
                    energy -= load * 1e-12 * vdd ** 2
                found[f"{sense}_power"] = energy * 1e12
                found[f"{sense}_charge"] = abs(measure.integral(time_, waves["source"], start, stop)) / vdd * 1e12

            # The output must hold through the phases that change only the side inputs
            for phase, level in ((1, 0), (3, 1)):
                measure.settled(time_, waves["out"], vdd * level, base.SETTLE * vdd, T0 + phase * half,
                                f"{self.output} held through phase {phase}")
        except measure.MeasureError as error:
            raise CharacterizeError(f"{label}: {error}") from None
        return found

    # Capacitance limit over every setting state
    def capacitance_limit(self, combos):
        slew = self.slews[-1]
        guess = MAX_TRANSITION * 1e-9 / (base.RC_TO_SLEW * self.spec.drive_ohm) * 1e12
        points = []
        for _ in range(base.SEARCH_STEPS):
            load = base.next_search_load(points, [], guess)
            transitions = []
            for pin, state in combos:
                found = self.edges(pin, state, slew, load, {})
                transitions += [found["rise_transition"], found["fall_transition"]]
            points.append((load, transitions))
            self.drive = max(self.drive, max(transitions) * 1e-9 / (base.RC_TO_SLEW * load * 1e-12))
        limit, _ = base.search_limit(points, [])
        return base.round_down(limit)

    def grid(self, pin, state, loads, leak):
        keys = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")
        values = {key: [[None] * len(loads) for _ in self.slews] for key in keys}
        charge = None
        for row, column in itertools.product(range(len(self.slews)), range(len(loads))):
            found = self.edges(pin, state, self.slews[row], loads[column], leak)
            for key in keys:
                values[key][row][column] = found[key]
            if (row, column) == (0, 0):
                charge = (found["rise_charge"], found["fall_charge"])
        return {key: Table(self.slews, loads, value) for key, value in values.items()}, charge
