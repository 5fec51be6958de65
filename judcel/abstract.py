"""Command line: LEF abstracts of named cells from their built GDS, by Magic's lef write."""

import argparse
import os
import subprocess
import sys

from judcel.cells import CELLS

MAGIC_RC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")
SCRIPT = os.path.join(os.path.dirname(__file__), os.pardir, "magic", "lef.tcl")


class AbstractError(Exception):
    pass


def write(name, gds_dir="build/gds", out="build/lef"):
    design = CELLS[name]()
    gds = os.path.join(gds_dir, f"{name}.gds")
    lef = os.path.join(out, f"{name}.lef")
    if not os.path.exists(gds):
        raise AbstractError(f"{name}: no GDS at {gds}")
    os.makedirs(out, exist_ok=True)
    if os.path.exists(lef):
        os.remove(lef)
    env = dict(os.environ, CELL=name, WIDTH=f"{design.width / 1000:.3f}", GDS=gds, LEF=lef,
               SIGNALS=" ".join(f"{net} {direction}" for net, direction in design.directions.items()))
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGIC_RC, os.path.abspath(SCRIPT)],
                         env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
    if run.returncode or not os.path.exists(lef):
        raise AbstractError(f"{name}: magic lef write failed\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    size = f"SIZE {design.width / 1000:.3f} BY 4.080 ;"
    if size not in open(lef).read():
        raise AbstractError(f"{name}: LEF size differs from the cell box, expected {size}")
    return lef


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m judcel.abstract")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/lef")
    args = parser.parse_args(argv)
    try:
        for name in args.cells or list(CELLS):
            print(write(name, args.gds, args.out))
    except AbstractError as error:
        print(f"abstract: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
