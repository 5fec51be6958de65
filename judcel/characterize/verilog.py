"""Command line: timed Verilog models of the cells in a Liberty file."""

import argparse
import math
import os
import re
import sys

from liberty.parser import parse_liberty
from liberty.tokenized import ParserError

from judcel.characterize.liberty import check_statetable, check_ties, write_atomic
from judcel.characterize.model import CharacterizeError, Pin, Statetable

GENERATOR = "judcel.characterize.verilog"
CONSTANTS = {"1": "1'b1", "0": "1'b0"}
EDGES = {"combinational": "", "rising_edge": "posedge ", "falling_edge": "negedge "}
SETUP_HOLD = ("setup_rising", "hold_rising")
NOCHANGE = ("nochange_high_high", "nochange_low_high")
SPOILED = "spoiled"
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*|[01])|([!'&*|+^()]))")
CONTINUATION = re.compile(r"\\[ \t]*\r?\n")
BITS = {"L": "0", "H": "1"}


def _text(value):
    return str(getattr(value, "value", value))


class _Function:
    """Liberty function to a Verilog expression, keeping its parentheses."""

    def __init__(self, function, cell):
        self.function = function
        self.cell = cell
        self.tokens = []
        position = 0
        while position < len(function.rstrip()):
            match = TOKEN.match(function, position)
            if not match:
                self.fail(f"at {function[position:]!r}")
            self.tokens.append(match.group(1) or match.group(2))
            position = match.end()
        self.tokens.append(None)

    def fail(self, reason):
        raise CharacterizeError(f"{self.cell}: cannot translate function {self.function!r}, {reason}")

    def take(self, *symbols):
        if self.tokens[0] in symbols:
            return self.tokens.pop(0)
        return None

    def translate(self):
        expression = self.any_of()
        if self.tokens[0] is not None:
            self.fail(f"unexpected {self.tokens[0]!r}")
        return expression

    def any_of(self):
        terms = [self.all_of()]
        while self.take("|", "+"):
            terms.append(self.all_of())
        return " | ".join(terms)

    # Liberty binds XOR tighter than AND and Verilog the other way round, so an XOR
    # inside an AND is put in parentheses
    def all_of(self):
        factors = [self.either()]
        while self.take("&", "*") or self.starts_operand():
            factors.append(self.either())
        if len(factors) > 1:
            factors = [f"({factor})" if isinstance(factor, _Xor) else factor for factor in factors]
        return " & ".join(factors)

    def either(self):
        terms = [self.inverse()]
        while self.take("^"):
            terms.append(self.inverse())
        return _Xor(" ^ ".join(terms)) if len(terms) > 1 else terms[0]

    def inverse(self):
        if self.take("!"):
            return f"~{self.inverse()}"
        operand = self.operand()
        while self.take("'"):
            operand = f"~{operand}"
        return operand

    def operand(self):
        token = self.tokens.pop(0)
        if token == "(":
            inner = self.any_of()
            if not self.take(")"):
                self.fail("unbalanced parentheses")
            return f"({inner})"
        if token in CONSTANTS:
            return CONSTANTS[token]
        if token is None or not (token[0].isalpha() or token[0] == "_"):
            self.fail(f"operand expected, found {token!r}")
        return token

    def starts_operand(self):
        token = self.tokens[0]
        return token is not None and token not in ("|", "+", "&", "*", "^", ")", "'")


class _Xor(str):
    pass


def translate(function, cell):
    return _Function(function, cell).translate()


def _delay(timing, kind, cell, pin, slew_index, load_index):
    where = f"{cell} pin {pin}, arc from {_text(timing['related_pin'])}"
    tables = timing.get_groups(kind)
    if len(tables) != 1:
        raise CharacterizeError(f"{where}: {len(tables)} {kind} tables")
    values = tables[0].get_array("values")
    rows, columns = values.shape
    if not (0 <= slew_index < rows and 0 <= load_index < columns):
        raise CharacterizeError(
            f"{where}: {kind} is {rows} x {columns}, without slew index {slew_index}, load index {load_index}")
    return values[slew_index][load_index]


def _path(timing, cell, pin, slew_index, load_index):
    related = _text(timing["related_pin"])
    timing_type = _text(timing.get("timing_type", "combinational"))
    if timing_type not in EDGES:
        raise CharacterizeError(f"{cell} pin {pin}, arc from {related}: no Verilog path for {timing_type}")
    rise = _delay(timing, "cell_rise", cell, pin, slew_index, load_index)
    fall = _delay(timing, "cell_fall", cell, pin, slew_index, load_index)

    # A 1ps timescale resolves no finer than three decimals of a ns
    path = f"({EDGES[timing_type]}{related} => {pin}) = ({rise:.3f}, {fall:.3f});"
    when = timing.get("when")
    if when is not None:
        path = f"if ({translate(_text(when), cell)}) {path}"
    return path


def _limit(timing, kind, where, floor=False):
    groups = timing.get_groups(kind)
    if len(groups) != 1:
        raise CharacterizeError(f"{where}: {len(groups)} {kind} groups")
    group = groups[0]
    template = _text(group.args[0]) if group.args else None
    if template != "scalar" or group.get("values") is None:
        raise CharacterizeError(f"{where}: {kind} is not a scalar value")
    try:
        values = group.get_array("values")
    except (TypeError, ValueError) as error:
        raise CharacterizeError(f"{where}: {kind} values unreadable, {error}") from error
    if values.shape != (1, 1):
        raise CharacterizeError(f"{where}: {kind} holds {values.size} values, not one")

    # $setup and $hold cannot take a negative limit. A negative setup, where the data may still
    # arrive after CLK rises, is written as 0 where floor is set: the model's no-change watch
    # refuses a data edge while CLK is high anyway, and a no-change group writes no line. A
    # negative hold is refused.
    limit = float(values[0][0])
    if not math.isfinite(limit) or (limit < 0 and not floor):
        raise CharacterizeError(f"{where}: {kind} is {limit}, which $setup and $hold cannot take")
    limit = max(limit, 0.0)
    return limit


def _checks(timing, cell, pin, clocks):
    related = timing.get("related_pin")
    timing_type = _text(timing.get("timing_type", "combinational"))
    where = f"{cell} pin {pin}, {timing_type} against {_text(related)}"
    if timing_type not in SETUP_HOLD + NOCHANGE:
        raise CharacterizeError(f"{where}: no Verilog check for {timing_type}")
    if related is None or _text(related) not in clocks:
        raise CharacterizeError(f"{where}: the related pin is not a clock input of the cell")
    clock = _text(related)
    watched = timing_type == "setup_rising" or timing_type in NOCHANGE
    rise = _limit(timing, "rise_constraint", where, floor=watched)
    fall = _limit(timing, "fall_constraint", where, floor=watched)

    # Rise limits belong to the rising data edge. $hold names the clock event first.
    if timing_type == "setup_rising":
        return [f"$setup(posedge {pin}, posedge {clock}, {rise:.3f});",
                f"$setup(negedge {pin}, posedge {clock}, {fall:.3f});"]
    if timing_type == "hold_rising":
        return [f"$hold(posedge {clock}, posedge {pin}, {rise:.3f});",
                f"$hold(posedge {clock}, negedge {pin}, {fall:.3f});"]
    return []


def _watch(clock, watched):
    lines = [
        "",
        f"  // A data edge while {clock} is high spoils the evaluation, and the cell does not",
        f"  // recover before the precharge, so every output stays x until {clock} falls",
        f"  always @(negedge {clock})",
        f"    {SPOILED} = 1'b0;",
    ]
    for pin in watched:
        lines += [
            "",
            f"  always @({pin})",
            f"    if ({clock} === 1'b1) begin",
            f'      $display("%m: nochange violation, {pin} changed while {clock} high at time %0t", $time);',
            f"      {SPOILED} = 1'b1;",
            "    end",
        ]
    return lines


def _statetable(cell, name, directions):
    groups = cell.get_groups("statetable")
    if not groups:
        return None
    if len(groups) > 1:
        raise CharacterizeError(f"{name}: {len(groups)} statetables, where the model takes one")
    group = groups[0]
    if len(group.args) != 2:
        raise CharacterizeError(f"{name} statetable: {len(group.args)} arguments, not inputs and nodes")
    inputs = _text(group.args[0]).split()
    nodes = _text(group.args[1]).split()
    if len(nodes) != 1:
        raise CharacterizeError(f"{name} statetable: nodes {_text(group.args[1])!r}, where the model takes one")
    table = group.get("table")
    if table is None:
        raise CharacterizeError(f"{name} statetable: no table")

    rows = []
    for number, row in enumerate(CONTINUATION.sub(" ", _text(table)).split(","), 1):
        parts = [part.split() for part in row.split(":")]
        if len(parts) != 3 or len(parts[1]) != 1 or len(parts[2]) != 1:
            raise CharacterizeError(f"{name} statetable: row {number} {row.strip()!r} is not input levels, "
                                    f"current state and next state")
        rows.append((tuple(parts[0]), parts[1][0], parts[2][0]))
    statetable = Statetable(inputs, nodes[0], rows)
    check_statetable(statetable, directions, name)
    return statetable


def _match(pins, levels):
    bits = "".join(BITS[level] for level in levels)
    if len(pins) == 1:
        return f"{pins[0]} === 1'b{bits}"
    return f"{{{', '.join(pins)}}} === {len(pins)}'b{bits}"


def _always(statetable):
    node = statetable.node

    # No initial value, so the node stays x until the inputs first set or reset it, as the cell does at power-up
    lines = [
        f"  reg {node};",
        "",
        "  // Inputs at x or z match no row, and the node goes to x rather than keeping a level it may not have",
        f"  always @({' or '.join(statetable.inputs)})",
    ]
    for number, (levels, current, next_state) in enumerate(statetable.rows):
        cared = [(pin, level) for pin, level in zip(statetable.inputs, levels) if level != "-"]
        terms = [_match([pin for pin, _ in cared], [level for _, level in cared])] if cared else []
        if current != "-":
            terms.append(_match([node], [current]))
        condition = " && ".join(terms) or "1'b1"
        value = node if next_state == "N" else f"1'b{BITS[next_state]}"
        lines += [f"    {'else if' if number else 'if'} ({condition})", f"      {node} = {value};"]
    lines += ["    else", f"      {node} = 1'bx;", ""]
    return lines


def render(library, cell, slew_index=2, load_index=2):
    name = _text(cell.args[0])
    pins = cell.get_groups("pin")
    directions = {_text(pin.args[0]): _text(pin["direction"]) for pin in pins}
    for pin, direction in directions.items():
        if direction not in ("input", "output"):
            raise CharacterizeError(f"{name} pin {pin}: direction {direction!r} has no Verilog port")
    inputs = [pin for pin, direction in directions.items() if direction == "input"]
    outputs = [pin for pin, direction in directions.items() if direction == "output"]
    clocks = {_text(pin.args[0]) for pin in pins
              if directions[_text(pin.args[0])] == "input" and _text(pin.get("clock", "false")) == "true"}
    statetable = _statetable(cell, name, directions)

    checks = []
    watched = {}
    for pin in pins:
        data = _text(pin.args[0])
        if directions[data] != "input":
            continue
        for timing in pin.get_groups("timing"):
            checks += [f"    {line}" for line in _checks(timing, name, data, clocks)]
            if _text(timing["timing_type"]) in NOCHANGE:
                watched[data] = _text(timing["related_pin"])
    if len(set(watched.values())) > 1:
        raise CharacterizeError(f"{name}: nochange checks against {', '.join(sorted(set(watched.values())))}, "
                                f"more than one clock")
    if watched and SPOILED in directions:
        raise CharacterizeError(f"{name} pin {SPOILED}: the name of the model's own violation flag")

    assigns = []
    paths = []
    for pin in pins:
        if directions[_text(pin.args[0])] != "output":
            continue
        output = _text(pin.args[0])
        function, internal_node, state_function = (
            None if pin.get(attribute) is None else _text(pin.get(attribute))
            for attribute in ("function", "internal_node", "state_function"))
        check_ties(Pin(output, "output", function=function, internal_node=internal_node,
                       state_function=state_function),
                   statetable.node if statetable is not None else None, list(directions), f"{name} pin {output}")
        if function is not None:
            expression = translate(function, name)
        elif state_function is not None:
            expression = translate(state_function, name)
        elif internal_node is not None:
            expression = internal_node
        else:
            raise CharacterizeError(f"{name} pin {output}: output without a function")
        if watched:
            expression = f"{SPOILED} ? 1'bx : {expression}"
        assigns.append(f"  assign {output} = {expression};")
        for timing in pin.get_groups("timing"):
            paths.append(f"    {_path(timing, name, output, slew_index, load_index)}")

    ports = [f"  input {pin}" for pin in inputs] + [f"  output {pin}" for pin in outputs]
    lines = [
        f"// Generated by {GENERATOR} from {_text(library.args[0])}"
        f" at slew index {slew_index}, load index {load_index}",
        "`timescale 1ns/1ps",
        "",
        f"module {name} (",
        ",\n".join(ports),
        ");",
        "",
    ]
    if watched:
        lines += [f"  reg {SPOILED} = 1'b0;", ""]
    if statetable is not None:
        lines += _always(statetable)
    lines += assigns
    if watched:
        lines += _watch(next(iter(watched.values())), watched)
    if paths or checks:
        lines += ["", "  specify", *paths, *checks, "  endspecify"]
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def write(lib_path, out_dir, slew_index=2, load_index=2):
    with open(lib_path) as stream:
        text = stream.read()
    try:
        library = parse_liberty(text)
    except ParserError as error:
        raise CharacterizeError(f"{lib_path}: {error}") from error

    models = {}
    for cell in library.get_groups("cell"):
        if cell.get_groups("pin"):
            models[_text(cell.args[0])] = render(library, cell, slew_index, load_index)

    written = []
    for name, text in models.items():
        path = os.path.join(out_dir, f"{name}.v")
        write_atomic(path, text)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}")
    parser.add_argument("lib")
    parser.add_argument("out_dir")
    parser.add_argument("--slew-index", type=int, default=2)
    parser.add_argument("--load-index", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        for path in write(args.lib, args.out_dir, args.slew_index, args.load_index):
            print(path)
    except CharacterizeError as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
