"""Command line: build the GDS of named cells (all library cells by default) under build/gds."""

import argparse
import os
import sys

from judcel import gds, tech
from judcel.cells import CELLS
from judcel.cells.edcvsl import STUDY

# Study forms build by name only
GENERATORS = {**CELLS, **STUDY}


def build(names, out, kit=tech.KIT):
    tech.check_kit(kit)
    unknown = [name for name in names if name not in GENERATORS]
    if unknown:
        raise tech.TechError(f"no generator for {', '.join(unknown)}")
    os.makedirs(out, exist_ok=True)
    paths = []
    for name in names:
        design = GENERATORS[name]()
        paths.append(gds.write(design, os.path.join(out, f"{name}.gds")))
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m judcel.layout")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--kit", default=tech.KIT)
    args = parser.parse_args(argv)
    try:
        for path in build(args.cells or list(CELLS), args.out, args.kit):
            print(path)
    except (tech.TechError, gds.GdsError, ValueError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
