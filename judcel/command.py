"""The run that signoff sets up for a bench given as a command: corner, folders, netlist and Liberty."""

import os
from dataclasses import dataclass
from pathlib import Path

from judcel.characterize.__main__ import corners
from judcel.characterize.model import CharacterizeError

ROOT = Path(__file__).resolve().parent.parent


@dataclass
class Run:
    corner: object
    folder: str
    header: str
    netlist: str
    liberty: Path


def signoff_run(environment=None):
    """The corner of the locked limits that signoff names, with its committed Liberty."""
    environment = os.environ if environment is None else environment
    try:
        name, vdd = environment["SIGNOFF_CORNER"], environment["SIGNOFF_VDD"]
        folder, header, netlist = (environment[key] for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        raise CharacterizeError(f"signoff did not set {missing}") from None
    known = corners()
    if name not in known:
        raise CharacterizeError(f"no corner {name!r} in the limits")
    corner = known[name]
    if abs(float(vdd) - corner.vdd) > 1e-9:
        raise CharacterizeError(f"signoff's VDD {vdd} V is not the corner's {corner.vdd} V")
    return Run(corner, folder, header, netlist, ROOT / "lib" / f"{corner.library}.lib")


def single(group, kind, *name):
    """The one subgroup of a kind (and name), or None where there is none or more than one."""
    found = group.get_groups(kind, *name) if group is not None else []
    return found[0] if len(found) == 1 else None


def output_timing(liberty, cell, outputs):
    """Each output's pin group and its one timing group, from a Liberty file."""
    from liberty.parser import parse_liberty
    try:
        library = parse_liberty(Path(liberty).read_text())
    except Exception as error:
        raise CharacterizeError(f"cannot read {liberty}: {error}") from None
    groups = {str(group.args[0]).strip('"'): group for group in library.get_groups("cell")}
    if cell not in groups:
        raise CharacterizeError(f"{liberty} has no cell {cell}")
    found = {}
    for output in outputs:
        pin = single(groups[cell], "pin", output)
        if pin is None:
            raise CharacterizeError(f"{cell} in {liberty} has no pin {output}")
        found[output] = (pin, single(pin, "timing"))
    return found
