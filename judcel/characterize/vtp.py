"""Threshold of the kit's 1.8 V pfet at a corner, by constant current and by maximum-gm extrapolation."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from judcel.characterize.__main__ import corners
from judcel.characterize.measure import MeasureError, read_wrdata
from judcel.characterize.model import CharacterizeError
from judcel.characterize.ngspice import Ngspice
from judcel.characterize.session import model_deck

DEVICE = "sky130_fd_pr__pfet_01v8"
WIDTH = 1.0
LENGTH = 0.15
DRAIN = 0.05
CURRENT_PER_SQUARE = 100e-9
TARGET = CURRENT_PER_SQUARE * WIDTH / LENGTH
STEP = 0.005
AGREEMENT = 0.050
MIN_POINTS = 5
SWEEP_SECONDS = 60


@dataclass
class Threshold:
    constant_current: float
    max_gm: float


# Extraction
def curve(vgs, current):
    """Both arrays as floats, after checking that they form one finite, rising Id(Vgs) sweep."""
    try:
        vgs = np.asarray(vgs, dtype=float)
        current = np.asarray(current, dtype=float)
    except (TypeError, ValueError):
        raise CharacterizeError("Vgs and Id are not arrays of numbers") from None
    if vgs.ndim != 1 or current.shape != vgs.shape:
        raise CharacterizeError(f"Vgs of shape {vgs.shape} and Id of shape {current.shape} are not one sweep")
    if len(vgs) < MIN_POINTS:
        raise CharacterizeError(f"{len(vgs)} points in the sweep, at least {MIN_POINTS} are needed")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(current))):
        raise CharacterizeError("a Vgs or Id value of the sweep is not finite")
    if np.any(np.diff(vgs) <= 0):
        raise CharacterizeError("Vgs does not rise through the sweep")
    if np.any(np.diff(current) < 0):
        fall = int(np.argmin(np.diff(current)))
        raise CharacterizeError(f"Id falls from {current[fall]:.4g} A to {current[fall + 1]:.4g} A "
                                f"at Vgs = {vgs[fall]:.4g} V")
    return vgs, current


def constant_current(vgs, current, target=TARGET):
    """Vgs at which Id first reaches target, interpolated between the two samples around it."""
    vgs, current = curve(vgs, current)
    if not target > 0:
        raise CharacterizeError(f"target current {target!r} A is not positive")
    if current[0] >= target:
        raise CharacterizeError(f"Id is {current[0]:.4g} A at the start of the sweep, already past "
                                f"the target {target:.4g} A")
    reached = np.nonzero(current >= target)[0]
    if not len(reached):
        raise CharacterizeError(f"Id reaches only {current[-1]:.4g} A by Vgs = {vgs[-1]:.4g} V, "
                                f"short of the target {target:.4g} A")
    k = int(reached[0])
    return float(vgs[k - 1] + (target - current[k - 1]) * (vgs[k] - vgs[k - 1]) / (current[k] - current[k - 1]))


def max_gm(vgs, current, vds=DRAIN):
    """Intercept on Vgs of the tangent to Id(Vgs) where gm peaks, less half of Vds."""
    vgs, current = curve(vgs, current)
    gm = np.gradient(current, vgs)
    k = int(np.argmax(gm))
    if k in (0, len(vgs) - 1) or not gm[k] > 0:
        raise CharacterizeError(f"gm peaks at Vgs = {vgs[k]:.4g} V, at an end of the sweep from "
                                f"{vgs[0]:.4g} V to {vgs[-1]:.4g} V")
    value = float(vgs[k] - current[k] / gm[k] - vds / 2)
    if not value > 0:
        raise CharacterizeError(f"the maximum-gm tangent meets Id = 0 at {value + vds / 2:.4g} V, "
                                f"which gives no positive threshold")
    return value


def agree(found, limit=AGREEMENT):
    """The two thresholds lie within limit of each other."""
    gap = abs(found.constant_current - found.max_gm)
    if not gap <= limit:
        raise CharacterizeError(f"Vtp is {found.constant_current:.4f} V by constant current and "
                                f"{found.max_gm:.4f} V by maximum-gm extrapolation, {gap * 1e3:.1f} mV apart "
                                f"where at most {limit * 1e3:.0f} mV is allowed")
    return found


# Bench
def deck(corner, models):
    # Source and body sit on ground, so the swept source voltage is abs(Vgs)
    return "\n".join([
        f"* {DEVICE} threshold bench, corner {corner.name}",
        f'.include "{Path(models).resolve()}"',
        f".temp {corner.temp}",
        "",
        "Vsg 0 g 0",
        f"Vsd 0 d {DRAIN}",
        f"Xp d g 0 0 {DEVICE} w={WIDTH} l={LENGTH}",
        ".end",
    ]) + "\n"


def threshold(spice, corner, folder, models):
    folder = Path(folder)
    where = f"{corner.name} {DEVICE} threshold"
    bench = folder / f"vtp_{corner.name}.cir"
    path = (folder / f"vtp_{corner.name}.dat").resolve()
    bench.write_text(deck(corner, models))
    path.unlink(missing_ok=True)

    # Sweep and write
    spice.run([f"source {bench.resolve()}"], f"{where}, loading")
    spice.run([f"dc vsg 0 {corner.vdd} {STEP}", f"wrdata {path} i(vsd)", "destroy", "remcirc"], f"{where}, sweep",
              seconds=SWEEP_SECONDS)

    try:
        vgs, waves = read_wrdata(path, ["drain"])
    except MeasureError as error:
        raise CharacterizeError(f"{where}: {error}") from None
    if not abs(vgs[-1] - corner.vdd) < STEP / 2:
        raise CharacterizeError(f"{where}: the sweep stops at {vgs[-1]:.4g} V, short of {corner.vdd} V")

    # ngspice counts the current of Vsd from its + node through the source to the drain, so the channel
    # current reads negative
    current = -waves["drain"]
    try:
        return Threshold(constant_current(vgs, current), max_gm(vgs, current))
    except CharacterizeError as error:
        raise CharacterizeError(f"{where}: {error}") from None


def measure(corner, folder="build/vtp"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models = model_deck(corner.process, folder)
    with Ngspice(folder, log=folder / f"vtp_{corner.name}.log", seconds=SWEEP_SECONDS) as spice:
        return threshold(spice, corner, folder, models)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m judcel.characterize.vtp")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--work", default="build/vtp")
    args = parser.parse_args(argv)
    try:
        known = corners()
        if args.corner not in known:
            raise CharacterizeError(f"no corner {args.corner!r} in the limits; known: {', '.join(known)}")
        found = agree(measure(known[args.corner], args.work))
    except (CharacterizeError, OSError) as error:
        print(f"vtp: {error}", file=sys.stderr)
        return 1
    print(f"{args.corner}: Vtp {found.constant_current:.3f} V by constant current, "
          f"{found.max_gm:.3f} V by maximum-gm extrapolation")
    return 0


if __name__ == "__main__":
    sys.exit(main())
