"""Command line: characterise the built cells at one corner and write its Liberty file."""

import argparse
import sys
import tomllib
from pathlib import Path

from judcel.characterize import liberty
from judcel.characterize.model import CharacterizeError, Corner
from judcel.characterize.session import Session

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "judcel.limits.toml"


def corners(path=LIMITS):
    """The corners of the locked limits, by name."""
    with open(path, "rb") as stream:
        table = tomllib.load(stream)
    return {entry["name"]: Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
            for entry in table.get("corner", [])}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m judcel.characterize")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cells", nargs="*")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--work", default="build/characterize")
    parser.add_argument("--out", default="build/lib")
    args = parser.parse_args(argv)
    try:
        known = corners()
        if args.corner not in known:
            raise CharacterizeError(f"no corner {args.corner!r} in the limits; known: {', '.join(known)}")
        corner = known[args.corner]
        session = Session(corner, args.netlists, args.work, args.cells)
        session.run()
        path = Path(args.out) / f"{corner.library}.lib"
        liberty.write(corner, session.cells(), path)
    except CharacterizeError as error:
        print(f"characterize: {error}", file=sys.stderr)
        return 1
    print(f"{session.summary()}, written to {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
