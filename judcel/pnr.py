"""Command line: place and route the eq4 block with OpenROAD and merge the cells' GDS into it."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db

from judcel.block import BlockError, masters

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
TECH_LEF = FLOW_HOME / "platforms/sky130hd/lef/sky130_fd_sc_hd.tlef"
LIBERTY = ["build/lib/judcel__tt_025C_1v80.lib"]

# DEF layers to GDS: routing, cuts, pins and their labels
ROUTING = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
CUTS = {"mcon": 67, "via": 68, "via2": 69, "via3": 70, "via4": 71}


class BlockBuildError(Exception):
    pass


def inputs(netlist, gds_dir, lef_dir):
    """The LEF and GDS of every master, and the tap and fill that the flow adds."""
    names = sorted(masters(netlist) | {"judcel_tap_1", "judcel_fill_1"})
    for name in names:
        for path in (Path(lef_dir) / f"{name}.lef", Path(gds_dir) / f"{name}.gds"):
            if not path.is_file():
                raise BlockBuildError(f"{name}: no {path.suffix[1:].upper()} at {path}")
    return names


def layer_map(path):
    lines = [f"{name} NET,SPNET,VIA,PIN {number} 20" for name, number in ROUTING.items()]
    lines += [f"{name} VIA {number} 44" for name, number in CUTS.items()]
    lines += [f"NAME {name}/PIN {number} 5" for name, number in ROUTING.items()]
    lines += ["DIEAREA ALL 235 4"]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def route(netlist, out, lefs):
    env = dict(os.environ, BLOCK_OUT=str(out), CELL_LEFS=" ".join(map(str, lefs)), CELL_LIBS=" ".join(LIBERTY))
    log = Path(out) / "pnr.log"
    with open(log, "w") as stream:
        run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "block/pnr.tcl")],
                             cwd=ROOT, env=env, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                             timeout=1800)
    text = log.read_text()
    if run.returncode or not (Path(out) / "eq4.odb").is_file():
        raise BlockBuildError(f"openroad failed (exit {run.returncode}), see {log}:\n" + "\n".join(text.splitlines()[-15:]))
    return text


def merge(out, names, gds_dir, lefs):
    """The routed DEF with our own GDS in place of every macro."""
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    # KLayout reads relative paths from the DEF's folder
    config.lef_files = [str(TECH_LEF), str(ROOT / "lef/judcel_12t.lef")] + [str(Path(path).resolve()) for path in lefs]
    config.map_file = str(layer_map(Path(out).resolve() / "eq4.map"))
    config.read_lef_with_def = False
    config.macro_resolution_mode = 2
    config.macro_layout_files = [str((Path(gds_dir) / f"{name}.gds").resolve()) for name in names]
    layout = db.Layout()
    layout.read(str(Path(out) / "eq4.def"), options)
    top = layout.top_cells()
    if len(top) != 1 or top[0].name != "eq4":
        raise BlockBuildError(f"the merged layout has top cells {[cell.name for cell in top]}")
    for name in names:
        cell = layout.cell(name)
        if cell is not None and cell.is_empty():
            raise BlockBuildError(f"{name}: its GDS was not merged, the cell is empty")
    path = Path(out) / "eq4.gds"
    layout.write(str(path))
    return path


def build(netlist="block/eq4.v", out="build/block", gds_dir="build/gds", lef_dir="build/lef"):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    names = inputs(netlist, gds_dir, lef_dir)
    lefs = [Path(lef_dir) / f"{name}.lef" for name in names]
    started = time.monotonic()
    log = route(netlist, out, lefs)
    path = merge(out, names, gds_dir, lefs)
    return path, log, time.monotonic() - started


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m judcel.pnr")
    parser.add_argument("--netlist", default="block/eq4.v")
    parser.add_argument("--out", default="build/block")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--lef", default="build/lef")
    args = parser.parse_args(argv)
    try:
        path, log, seconds = build(args.netlist, args.out, args.gds, args.lef)
    except (BlockBuildError, BlockError, OSError) as error:
        print(f"pnr: {error}", file=sys.stderr)
        return 1
    lines = log.splitlines()
    for number, line in enumerate(lines):
        if re.search(r"Design area|IFP-0102|GPL-0019", line):
            print(line.strip())
        if "Detailed route wire length" in line:
            print("\n".join(lines[number:number + 6]))
    print(f"{path} in {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
