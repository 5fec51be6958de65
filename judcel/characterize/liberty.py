"""Liberty view of one corner from the characterised cells."""

import hashlib
import itertools
import math
import os
import re
import tempfile

import jinja2

from judcel.characterize.model import CharacterizeError

TEMPLATES = os.path.join(os.path.dirname(__file__), "templates")
DIRECTIONS = ("input", "output")
CHECKS = ("setup_rising", "hold_rising", "nochange_high_high", "nochange_low_high")
SENSES = ("positive_unate", "negative_unate", "non_unate")
DELAYS = (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition"))
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")
LEVELS = ("L", "H", "-")
NEXT_STATES = ("L", "H", "N")
TIES = ("internal_node", "state_function")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def number(value):
    text = format(float(value), ".6g")
    return "0" if text == "-0" else text


def numbers(values):
    return ", ".join(number(value) for value in values)


def write_atomic(path, text):
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=f".{os.path.basename(path)}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        # mkstemp creates the file private; give it the mode of any other build output
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        os.remove(temporary)
        raise


def _finite(value, what):
    try:
        good = math.isfinite(float(value))
    except (TypeError, ValueError):
        good = False
    if not good:
        raise CharacterizeError(f"{what} is {value!r}, not a finite number")


def _check_table(table, what):
    if table.slews is None or table.loads is None or table.values is None:
        raise CharacterizeError(f"{what} has no index or no values")
    for name, index in (("slews", table.slews), ("loads", table.loads)):
        if not index:
            raise CharacterizeError(f"{what} has no {name}")
        for value in index:
            _finite(value, f"{what} {name}")
        if any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise CharacterizeError(f"{what} {name} do not increase")
    if len(table.values) != len(table.slews) or any(len(row) != len(table.loads) for row in table.values):
        shape = " + ".join(str(len(row)) for row in table.values)
        raise CharacterizeError(
            f"{what} values ({len(table.values)} rows: {shape}) do not fit {len(table.slews)} slews x {len(table.loads)} loads")
    for i, row in enumerate(table.values):
        for j, value in enumerate(row):
            _finite(value, f"{what} value at slew {i}, load {j}")


def _check_arc(arc, where):
    what = f"{where}, arc from {arc.related_pin}"
    if not arc.related_pin:
        raise CharacterizeError(f"{where}: arc has no related pin")
    if arc.timing_sense not in SENSES:
        raise CharacterizeError(f"{what}: timing sense {arc.timing_sense!r}")
    if all(getattr(arc, delay) is None for delay, _ in DELAYS):
        raise CharacterizeError(f"{what}: no cell_rise or cell_fall table")
    for delay, transition in DELAYS:
        if (getattr(arc, delay) is None) != (getattr(arc, transition) is None):
            missing, given = (delay, transition) if getattr(arc, delay) is None else (transition, delay)
            raise CharacterizeError(f"{what}: {missing} table missing beside {given}")
    for kind in TABLES:
        if getattr(arc, kind) is not None:
            _check_table(getattr(arc, kind), f"{what}: {kind}")


def _states(current):
    return ("L", "H") if current == "-" else (current,)


def check_statetable(table, directions, cell):
    """Refuse a statetable that is garbled or gives one input and state two next states."""
    what = f"{cell} statetable"
    if not table.inputs:
        raise CharacterizeError(f"{what}: no inputs")
    for name in table.inputs:
        if directions.get(name) != "input":
            raise CharacterizeError(f"{what}: {name!r} is not an input pin of the cell")
    if len(set(table.inputs)) != len(table.inputs):
        raise CharacterizeError(f"{what}: inputs {' '.join(table.inputs)} name a pin twice")
    if not isinstance(table.node, str) or not NAME.fullmatch(table.node) or table.node in directions:
        raise CharacterizeError(f"{what}: node {table.node!r} is not a free name")
    if not table.rows:
        raise CharacterizeError(f"{what}: no rows")

    for number, row in enumerate(table.rows, 1):
        if not isinstance(row, (tuple, list)) or len(row) != 3:
            raise CharacterizeError(f"{what}: row {number} is not input levels, current state and next state")
        levels, current, next_state = row
        if not isinstance(levels, (tuple, list)) or len(levels) != len(table.inputs):
            raise CharacterizeError(f"{what}: row {number} has input levels {levels!r} for "
                                    f"{len(table.inputs)} inputs")
        for level in levels:
            if level not in LEVELS:
                raise CharacterizeError(f"{what}: row {number} input level {level!r}")
        if current not in LEVELS:
            raise CharacterizeError(f"{what}: row {number} current state {current!r}")
        if next_state not in NEXT_STATES:
            raise CharacterizeError(f"{what}: row {number} next state {next_state!r}")

    for (first, one), (second, other) in itertools.combinations(enumerate(table.rows, 1), 2):
        if any(a != b and "-" not in (a, b) for a, b in zip(one[0], other[0])):
            continue
        for state in sorted(set(_states(one[1])) & set(_states(other[1]))):
            ends = [state if row[2] == "N" else row[2] for row in (one, other)]
            if ends[0] != ends[1]:
                raise CharacterizeError(f"{what}: rows {first} and {second} overlap, and from {state} one goes to "
                                        f"{ends[0]} and the other to {ends[1]}")


def check_ties(pin, node, names, where):
    """Refuse a tie to an internal node on the wrong pin, in the wrong cell or to the wrong node."""
    ties = [attribute for attribute in TIES if getattr(pin, attribute) is not None]
    if not ties:
        return
    if pin.direction != "output":
        raise CharacterizeError(f"{where}: {ties[0]} on an input pin")
    if node is None:
        raise CharacterizeError(f"{where}: {ties[0]} in a cell without a statetable")
    if pin.function is not None:
        raise CharacterizeError(f"{where}: function beside {ties[0]}")

    if pin.internal_node is not None and pin.internal_node != node:
        raise CharacterizeError(f"{where}: internal_node {pin.internal_node!r}, but the statetable node is {node}")
    if pin.state_function is not None:
        unknown = sorted(set(NAME.findall(pin.state_function)) - set(names) - {node})
        if unknown:
            raise CharacterizeError(f"{where}: state_function {pin.state_function!r} names {', '.join(unknown)}, "
                                    f"neither a pin nor the node")
        if pin.internal_node is not None and pin.state_function.strip() != node:
            raise CharacterizeError(f"{where}: state_function {pin.state_function!r} is not its internal_node {node}")


def _check(cell, voltages):
    _finite(cell.area, f"{cell.name}: area")
    for name, kind in cell.pg_pins.items():
        if name not in voltages or not kind:
            raise CharacterizeError(f"{cell.name} pin {name}: no voltage or no pg_type for this power pin")
    if cell.physical_only:
        if cell.pins:
            raise CharacterizeError(f"{cell.name} pin {cell.pins[0].name}: a physical-only cell has no signal pins")
        return

    if cell.cell_leakage is not None:
        _finite(cell.cell_leakage, f"{cell.name}: cell leakage")
    for leakage in cell.leakage:
        _finite(leakage.value, f"{cell.name}: leakage when {leakage.when}")
    if cell.statetable is not None:
        check_statetable(cell.statetable, {pin.name: pin.direction for pin in cell.pins}, cell.name)
    for pin in cell.pins:
        where = f"{cell.name} pin {pin.name}"
        if pin.direction not in DIRECTIONS:
            raise CharacterizeError(f"{where}: direction {pin.direction!r}")
        if pin.direction == "output" and (pin.constraints or pin.clock):
            raise CharacterizeError(f"{where}: an output with constraints or a clock")
        node = cell.statetable.node if cell.statetable is not None else None
        check_ties(pin, node, [other.name for other in cell.pins], where)
        if pin.direction == "input":
            if pin.arcs:
                raise CharacterizeError(f"{where}: arcs on an input pin")
            for attribute in ("capacitance", "rise_capacitance", "fall_capacitance", "min_pulse_width_high",
                              "min_pulse_width_low"):
                if getattr(pin, attribute) is not None:
                    _finite(getattr(pin, attribute), f"{where}: {attribute}")
            names = {other.name for other in cell.pins}
            for check in pin.constraints:
                if check.timing_type not in CHECKS:
                    raise CharacterizeError(f"{where}: timing type {check.timing_type!r}")
                if check.related_pin not in names:
                    raise CharacterizeError(f"{where}: {check.timing_type} against {check.related_pin!r}, "
                                            f"which the cell does not have")
                _finite(check.rise, f"{where}: {check.timing_type} rise")
                _finite(check.fall, f"{where}: {check.timing_type} fall")
        else:
            for attribute in ("max_capacitance", "min_capacitance", "max_transition"):
                if getattr(pin, attribute) is not None:
                    _finite(getattr(pin, attribute), f"{where}: {attribute}")
            if pin.min_capacitance is not None and pin.max_capacitance is not None and \
                    not pin.min_capacitance < pin.max_capacitance:
                raise CharacterizeError(f"{where}: min_capacitance {pin.min_capacitance} is not below "
                                        f"max_capacitance {pin.max_capacitance}")
        for arc in pin.arcs:
            _check_arc(arc, where)


def state_rows(table):
    return [f"{' '.join(levels)} : {current} : {next_state}" for levels, current, next_state in table.rows]


def _tables(cells):
    for cell in cells:
        if cell.physical_only:
            continue
        for pin in cell.pins:
            for arc in pin.arcs:
                for kind in TABLES:
                    if getattr(arc, kind) is not None:
                        yield getattr(arc, kind)


def _grid_name(table):
    slews, loads = numbers(table.slews), numbers(table.loads)
    digest = hashlib.sha1(f"{slews};{loads}".encode()).hexdigest()[:8]
    return f"{len(table.slews)}x{len(table.loads)}_{digest}"


def render(corner, cells, generator="judcel.characterize.liberty"):
    voltages = {"VPWR": corner.vdd, "VGND": 0.0, "VPB": corner.vdd, "VNB": 0.0}
    _finite(corner.vdd, f"corner {corner.name}: vdd")
    _finite(corner.temp, f"corner {corner.name}: temperature")
    for cell in cells:
        _check(cell, voltages)

    grids = {}
    for table in _tables(cells):
        grids[_grid_name(table)] = {"slews": numbers(table.slews), "loads": numbers(table.loads)}
    # Beyond the largest characterised slew the tables would only be extrapolated
    max_transition = max((max(table.slews) for table in _tables(cells)), default=1.5)

    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )
    environment.filters["number"] = number
    environment.filters["numbers"] = numbers
    environment.filters["state_rows"] = state_rows
    template = environment.get_template("library.lib.j2")
    try:
        return template.render(
            generator=generator,
            corner=corner,
            conditions=corner.library.removeprefix("judcel__"),
            voltages=voltages,
            max_transition=max_transition,
            grids=grids,
            grid_name=_grid_name,
            cells=cells,
        )
    except (jinja2.TemplateError, AttributeError, TypeError, ValueError) as error:
        raise CharacterizeError(f"{corner.library}: {error}") from error


def write(corner, cells, path, generator="judcel.characterize.liberty"):
    try:
        text = render(corner, cells, generator)
    except CharacterizeError:
        # A Liberty file from an earlier run would pass for this one; take it away
        if os.path.exists(path):
            os.remove(path)
        raise
    write_atomic(path, text)
    return path
