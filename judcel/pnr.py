"""Command line: place and route a block netlist with OpenROAD and merge the cells' GDS into it."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db

from judcel.block import BlockError, masters, top

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = ROOT / "platform/judcel"

# What block/pnr.tcl reads from the platform, and which of it names files
SETTINGS = ["TECH_LEF", "SC_LEF", "ADDITIONAL_LEFS", "LIB_FILES", "PLACE_SITE", "MAKE_TRACKS", "LAYER_PARASITICS_FILE",
            "IO_PLACER_H", "IO_PLACER_V", "TAP_CELL_NAME", "TAPCELL_TCL", "PDN_TCL", "FILL_CELLS", "MIN_ROUTING_LAYER",
            "MAX_ROUTING_LAYER", "RCX_RULES"]
FILES = ["TECH_LEF", "SC_LEF", "ADDITIONAL_LEFS", "LIB_FILES", "MAKE_TRACKS", "LAYER_PARASITICS_FILE", "TAPCELL_TCL",
         "PDN_TCL", "RCX_RULES"]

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


def platform(gds_dir, lef_dir, config=PLATFORM / "config.mk"):
    """The platform's settings as make expands them, with our views in these folders."""
    probe = "".join(f"$(info {name}=$({name}))\n" for name in SETTINGS) + "settings: ;\n"
    env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    run = subprocess.run(["make", "--no-print-directory", "-s", "-f", str(config), "-f", "-", f"FLOW_HOME={FLOW_HOME}",
                          f"JUDCEL_GDS_DIR={Path(gds_dir).resolve()}", f"JUDCEL_LEF_DIR={Path(lef_dir).resolve()}"],
                         input=probe, capture_output=True, text=True, cwd=ROOT, env=env, timeout=60)
    if run.returncode:
        raise BlockBuildError(f"{config}: make could not read it:\n{run.stderr.strip()}")
    settings = dict(line.split("=", 1) for line in run.stdout.splitlines() if "=" in line)
    for name in SETTINGS:
        if not settings.get(name, "").strip():
            raise BlockBuildError(f"{config}: no {name}")
        settings[name] = " ".join(settings[name].split())
    for name in FILES:
        for path in settings[name].split():
            if not Path(path).is_file():
                raise BlockBuildError(f"{config}: {name} names {path}, which does not exist")
    return settings


def layer_map(path):
    lines = [f"{name} NET,SPNET,VIA,PIN {number} 20" for name, number in ROUTING.items()]
    lines += [f"{name} VIA {number} 44" for name, number in CUTS.items()]
    lines += [f"NAME {name}/PIN {number} 5" for name, number in ROUTING.items()]
    lines += ["DIEAREA ALL 235 4"]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def route(netlist, sdc, design, out, settings):
    env = dict(os.environ, **settings, DESIGN_NAME=design, VERILOG_FILES=str(Path(netlist).resolve()),
               SDC_FILE=str(Path(sdc).resolve()), BLOCK_OUT=str(Path(out).resolve()))
    log = Path(out) / "pnr.log"
    with open(log, "w") as stream:
        run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "block/pnr.tcl")],
                             cwd=ROOT, env=env, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                             timeout=1800)
    text = log.read_text()
    if run.returncode or not (Path(out) / f"{design}.odb").is_file():
        raise BlockBuildError(f"openroad failed (exit {run.returncode}), see {log}:\n" + "\n".join(text.splitlines()[-15:]))
    return text


def merge(design, out, names, gds_dir, lefs, settings):
    """The routed DEF with our own GDS in place of every macro."""
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    # KLayout reads relative paths from the DEF's folder
    config.lef_files = [settings["TECH_LEF"], settings["SC_LEF"]] + [str(Path(path).resolve()) for path in lefs]
    config.map_file = str(layer_map(Path(out).resolve() / f"{design}.map"))
    config.read_lef_with_def = False
    config.macro_resolution_mode = 2
    config.macro_layout_files = [str((Path(gds_dir) / f"{name}.gds").resolve()) for name in names]
    layout = db.Layout()
    layout.read(str(Path(out) / f"{design}.def"), options)
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != design:
        raise BlockBuildError(f"the merged layout has top cells {[cell.name for cell in tops]}, not {design}")
    for name in names:
        cell = layout.cell(name)
        if cell is not None and cell.is_empty():
            raise BlockBuildError(f"{name}: its GDS was not merged, the cell is empty")
    path = Path(out) / f"{design}.gds"
    layout.write(str(path))
    return path


def build(netlist="block/eq4.v", sdc=None, out="build/block", gds_dir="build/gds", lef_dir="build/lef"):
    sdc = Path(sdc) if sdc else Path(netlist).with_suffix(".sdc")
    if not sdc.is_file():
        raise BlockBuildError(f"no SDC at {sdc}")
    design = top(netlist)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    names = inputs(netlist, gds_dir, lef_dir)
    lefs = [Path(lef_dir) / f"{name}.lef" for name in names]
    settings = platform(gds_dir, lef_dir)
    started = time.monotonic()
    log = route(netlist, sdc, design, out, settings)
    path = merge(design, out, names, gds_dir, lefs, settings)
    return path, log, time.monotonic() - started


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m judcel.pnr")
    parser.add_argument("--netlist", default="block/eq4.v")
    parser.add_argument("--sdc", help="default: the netlist's name with .sdc")
    parser.add_argument("--out", default="build/block")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--lef", default="build/lef")
    args = parser.parse_args(argv)
    try:
        path, log, seconds = build(args.netlist, args.sdc, args.out, args.gds, args.lef)
    except (BlockBuildError, BlockError, OSError) as error:
        print(f"pnr: {error}", file=sys.stderr)
        return 1
    lines = log.splitlines()
    for number, line in enumerate(lines):
        if re.search(r"IFP-0102|GPL-0019", line):
            print(line.strip())
        if line.startswith("Design area"):
            print(f"Before fillers: {line.strip()}")
        if "Detailed route wire length" in line:
            print("\n".join(lines[number:number + 6]))
    print(f"{path} in {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
