"""Command line: check that a hand-written block netlist uses every row cell of the library and no other."""

import argparse
import re
import sys
from pathlib import Path

from judcel.cells import CELLS

PLACED_BY_FLOW = {"judcel_tap_1", "judcel_fill_1"}

IDENTIFIER = r"[A-Za-z_][A-Za-z0-9_$]*"
RANGE = r"\[\s*\d+\s*:\s*\d+\s*\]"
NET = rf"(?:{IDENTIFIER}(?:\s*\[\s*\d+\s*\])?|\d+'[bdhBDH][0-9a-fA-F_xzXZ]+)"
PORT = rf"\.{IDENTIFIER}\s*\(\s*(?:{NET})?\s*\)"

HEADER = re.compile(rf"module\s+({IDENTIFIER})\s*(?:\((.*?)\))?\s*;", re.S)
HEADER_PORT = re.compile(rf"(?:(?:input|output|inout)\s+(?:wire\s+)?(?:{RANGE}\s*)?)?{IDENTIFIER}", re.S)
DECLARATION = re.compile(rf"(?:input|output|inout|wire)\s+(?:{RANGE}\s*)?{IDENTIFIER}(?:\s*,\s*{IDENTIFIER})*", re.S)
ASSIGN = re.compile(rf"assign\s+{NET}\s*=\s*\S.*", re.S)
INSTANCE = re.compile(rf"({IDENTIFIER})\s+{IDENTIFIER}\s*\(\s*(?:{PORT}(?:\s*,\s*{PORT})*)?\s*\)", re.S)
COMMENT = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)
KEYWORDS = {"input", "output", "inout", "wire", "assign", "module", "endmodule"}


class BlockError(Exception):
    pass


def line_of(text, offset):
    return text.count("\n", 0, offset) + 1


def blank(match):
    return re.sub(r"[^\n]", " ", match.group(0))


def read_netlist(path):
    """The module's name and the masters of its instances."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no such netlist")
    text = COMMENT.sub(blank, path.read_text())

    # Module header
    start = re.search(r"\S", text)
    if not start or not text.startswith("module", start.start()):
        raise BlockError(f"{path}:{line_of(text, start.start() if start else 0)}: expected a module")
    header = HEADER.match(text, start.start())
    if not header:
        raise BlockError(f"{path}:{line_of(text, start.start())}: malformed module header")
    ports = header.group(2)
    for port in ports.split(",") if ports is not None else []:
        if not HEADER_PORT.fullmatch(port.strip()):
            raise BlockError(f"{path}:{line_of(text, start.start())}: malformed port {port.strip()!r}")

    # Body up to endmodule
    end = re.search(r"\bendmodule\b", text[header.end():])
    if not end:
        raise BlockError(f"{path}: no endmodule")
    body_start, body_end = header.end(), header.end() + end.start()
    trailing = re.search(r"\S", text[body_end + len("endmodule"):])
    if trailing:
        raise BlockError(f"{path}:{line_of(text, body_end + len('endmodule') + trailing.start())}: text after endmodule")

    # Statements
    found = set()
    offset = body_start
    statements = text[body_start:body_end].split(";")
    for number, statement in enumerate(statements):
        leading = len(statement) - len(statement.lstrip())
        line = line_of(text, offset + leading)
        offset += len(statement) + 1
        statement = statement.strip()
        if not statement:
            continue
        if number == len(statements) - 1:
            raise BlockError(f"{path}:{line}: statement without a semicolon: {statement.splitlines()[0]}")
        if DECLARATION.fullmatch(statement) or ASSIGN.fullmatch(statement):
            continue
        instance = INSTANCE.fullmatch(statement)
        if not instance or instance.group(1) in KEYWORDS:
            raise BlockError(f"{path}:{line}: not a declaration, assign or named-port instance: {statement.splitlines()[0]}")
        found.add(instance.group(1))
    return header.group(1), found


def masters(path):
    return read_netlist(path)[1]


def top(path):
    return read_netlist(path)[0]


def check_masters(path, library):
    used = masters(path)
    unknown = sorted(used - set(library))
    if unknown:
        raise BlockError(f"{path}: not in the library: {', '.join(unknown)}")
    placed = sorted(used & PLACED_BY_FLOW)
    if placed:
        raise BlockError(f"{path}: placed by the flow, not the netlist: {', '.join(placed)}")
    unused = sorted(set(library) - PLACED_BY_FLOW - used)
    if unused:
        raise BlockError(f"{path}: library cells not used: {', '.join(unused)}")
    return used


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m judcel.block")
    parser.add_argument("netlist")
    args = parser.parse_args(argv)
    try:
        used = check_masters(args.netlist, CELLS)
    except BlockError as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    print(f"{args.netlist}: {len(used)} masters, every row cell used")
    return 0


if __name__ == "__main__":
    sys.exit(main())
