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
