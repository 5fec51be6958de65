"""SPICE netlists of the Judcel schematics, written by xschem in batch and checked."""

import argparse
import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCHEMATICS = ROOT / "schematics"
HOME = ROOT / "build" / "home"

PORTS = {
    "judcel_inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "judcel_tap_1": ["VGND", "VNB", "VPB", "VPWR"],
    "judcel_fill_1": ["VGND", "VNB", "VPB", "VPWR"],
    "judcel_conb_1": ["HI", "LO", "VGND", "VNB", "VPB", "VPWR"],
    "judcel_buf_4": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
    "judcel_dcvsl_and4_1": [
        "A", "B", "C", "D", "A_N", "B_N", "C_N", "D_N", "CLK", "OUT", "OUTB",
        "VPWR", "VGND", "VPB", "VNB",
    ],
    "judcel_edcvsl2_and4_1": ["A", "B", "C", "D", "CLK", "OUT", "OUTB", "VPWR", "VGND", "VPB", "VNB"],
    "judcel_th22_1": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"],
}
# The EDCVSL paper's own Type II form, drawn for the study and sized, but no library cell
PORTS["judcel_edcvsl2_and4_paper"] = PORTS["judcel_edcvsl2_and4_1"]

DEVICE = re.compile(
    r"(X\S+)((?:\s+[^\s=]+)+)\s+(sky130_fd_pr__\w+)((?:\s+\w+=(?:'[^']*'|[^\s']+))*)\s*",
    re.IGNORECASE,
)
PARAMETER = re.compile(r"(\w+)=('[^']*'|\S+)")
NUMBER = re.compile(r"[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?")

Device = namedtuple("Device", "name nodes model W L")


class SchematicError(Exception):
    pass


def xschem_command(cell, out_dir):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    # Parallel runs sharing HOME clash on the undo folder, so undo stays in memory.
    # The kit's xschemrc also opens a bespice TCP server on port 2022, which batch runs skip.
    setup = [
        "set undo_type memory",
        "set bespice_listen_port {}",
        "set top_is_subckt 1",
        f"append XSCHEM_LIBRARY_PATH {{:{SCHEMATICS}}}",
    ]
    return [
        "xschem", "-n", "-s", "-q", "-x", "--pipe",
        "--rcfile", f"{pdk_root}/sky130A/libs.tech/xschem/xschemrc",
        "--tcl", "; ".join(setup),
        "-o", str(out_dir), "-N", f"{cell}.spice",
        str(SCHEMATICS / f"{cell}.sch"),
    ]


def netlist(cell, out_dir="build/schematic"):
    if not (SCHEMATICS / f"{cell}.sch").is_file():
        raise SchematicError(f"{cell}: no schematic {SCHEMATICS / cell}.sch")

    # Private HOME with its .xschem folder
    (HOME / ".xschem").mkdir(parents=True, exist_ok=True)

    # Output file
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{cell}.spice"
    path.unlink(missing_ok=True)

    # Run xschem
    try:
        run = subprocess.run(
            xschem_command(cell, out_dir), env={**os.environ, "HOME": str(HOME)},
            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300,
        )
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SchematicError(f"{cell}: xschem did not run: {error}") from error
    if run.returncode != 0:
        errors = [line for line in (run.stdout + run.stderr).splitlines() if "Error" in line]
        raise SchematicError(f"{cell}: xschem exited with {run.returncode}: {'; '.join(errors)}")

    check(cell, path)
    return path


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def device(line):
    match = DEVICE.fullmatch(line)
    if not match:
        return None
    name, nodes, model, parameters = match.groups()
    values = dict(PARAMETER.findall(parameters))
    if not all(NUMBER.fullmatch(values.get(key, "")) for key in ("W", "L")):
        return None
    return Device(name, nodes.split(), model, float(values["W"]), float(values["L"]))


def check(cell, path):
    """Check the netlist of cell at path and return its devices."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SchematicError(f"{cell}: netlist {path} missing or empty")
    if cell not in PORTS:
        raise SchematicError(f"{cell}: no expected ports in PORTS")
    lines = logical_lines(path.read_text())

    # Subckt header
    start = next((i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]), None)
    if start is None:
        raise SchematicError(f"{cell}: no .subckt {cell} line in {path}")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].split()[:1] == [".ends"]), None)
    if end is None:
        raise SchematicError(f"{cell}: no .ends after .subckt {cell} in {path}")

    # Port list
    ports = lines[start].split()[2:]
    if ports != PORTS[cell]:
        raise SchematicError(f"{cell}: ports {' '.join(ports)}, expected {' '.join(PORTS[cell])}")

    # Device lines
    devices = []
    for line in lines[start + 1:end]:
        # xschem writes an unresolved symbol as a comment and still exits 0.
        if "IS MISSING" in line:
            raise SchematicError(f"{cell}: missing symbol in {path}: {line}")
        if not line or line[0] in ".*":
            continue
        found = device(line)
        if found is None:
            raise SchematicError(f"{cell}: not a sky130_fd_pr device line with L and W in {path}: {line}")
        devices.append(found)
    return devices


def main():
    parser = argparse.ArgumentParser(prog="python -m judcel.schematic")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out-dir", default="build/schematic")
    arguments = parser.parse_args()
    try:
        for cell in arguments.cells:
            print(netlist(cell, arguments.out_dir))
    except SchematicError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
