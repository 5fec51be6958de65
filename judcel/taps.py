"""Command line: how far the diffusion of a layout lies from a tap of its own well."""

import argparse
import heapq
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

NWELL = (64, 20)
DIFFUSION = (65, 20)
TAP = (65, 44)
LIMIT_UM = 15.0
TOLERANCE_UM = 0.0005
PLACES = {"nwell": "an nwell", "substrate": "a part of the substrate"}


class TapError(Exception):
    pass


@dataclass
class Reach:
    distance: float
    point: tuple
    well: str
    cell: str
    tap: tuple

    def __str__(self):
        x, y = self.point
        left, bottom, right, top = self.tap
        rule = "LU.3" if self.well == "nwell" else "LU.2"
        return (f"{self.distance:.3f} um from diffusion of {self.cell} at ({x:.3f}, {y:.3f}) in the {self.well} "
                f"to the tap at ({left:.3f}, {bottom:.3f}; {right:.3f}, {top:.3f}) ({rule})")


def top_cell(path, name=None):
    path = Path(path)
    if not path.is_file():
        raise TapError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise TapError(f"{path}: cannot read it: {error}") from None
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise TapError(f"{path}: no cell {name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise TapError(f"{path}: {len(tops)} top cells ({', '.join(cell.name for cell in tops)}), name one with --cell")
    return layout, tops[0]


def polygons(layout, cell, layer):
    """(polygon, name of the cell that draws it) for every shape of a layer, in the top cell's coordinates."""
    index = layout.find_layer(*layer)
    if index is None:
        return []
    found = []
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        polygon = shapes.shape().polygon
        if polygon is not None:
            found.append((polygon.transformed(shapes.trans()), shapes.cell().name))
        shapes.next()
    return found


def boxes(region, dbu, where):
    found = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids():
            if not piece.is_box():
                box = piece.bbox()
                raise TapError(f"{where}: a shape that is not Manhattan near ({box.left * dbu:.3f}, {box.bottom * dbu:.3f})")
            box = piece.bbox()
            found.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return found


def wells(nwell, window):
    """Each connected nwell, and each piece of substrate between them.

    The substrate is cut where an nwell spans the layout, as between full rows, since the way
    round the row ends is too long to count.
    """
    found = [("nwell", db.Region(polygon)) for polygon in nwell.each()]
    substrate = (db.Region(window) - nwell).merged()
    return found + [("substrate", db.Region(polygon)) for polygon in substrate.each()]


def farthest(diffusions, taps):
    """(um, x, y, diffusion, tap): the point of the diffusion boxes farthest from the nearest tap box.

    The distance is the straight line to the nearest point of a tap's diffusion. The only
    statement of LU.2 and LU.3 on this machine is the check in Magic's sky130A.tech, which instead
    grows each tap contact by 15 um as a square inside its well.

    Boxes are halved across their longer side, largest bound first, until no part can lie farther
    than the best point found by TOLERANCE_UM.
    """
    taps = np.asarray(taps, dtype=float)

    def distance(xs, ys):
        dx = np.maximum(np.maximum(taps[:, 0] - xs[:, None], xs[:, None] - taps[:, 2]), 0.0)
        dy = np.maximum(np.maximum(taps[:, 1] - ys[:, None], ys[:, None] - taps[:, 3]), 0.0)
        return np.hypot(dx, dy)

    best = (-1.0, 0.0, 0.0, 0, 0)
    queue = []

    def search(box, owner):
        nonlocal best
        left, bottom, right, top = box
        xs = np.array([left, right, right, left, (left + right) / 2])
        ys = np.array([bottom, bottom, top, top, (bottom + top) / 2])
        reach = distance(xs, ys)
        nearest = reach.min(axis=1)
        point = int(nearest.argmax())
        if nearest[point] > best[0]:
            best = (float(nearest[point]), float(xs[point]), float(ys[point]), owner, int(reach[point].argmin()))

        # A tap's distance peaks at a corner, and no point lies over half a diagonal from the centre
        bound = min(reach[:4].max(axis=0).min(), nearest[4] + np.hypot(right - left, top - bottom) / 2)
        if bound > best[0] + TOLERANCE_UM:
            heapq.heappush(queue, (-bound, box, owner))

    for owner, box in enumerate(diffusions):
        search(box, owner)
    while queue:
        bound, box, owner = heapq.heappop(queue)
        if -bound <= best[0] + TOLERANCE_UM:
            break
        left, bottom, right, top = box
        if right - left >= top - bottom:
            middle = (left + right) / 2
            parts = (left, bottom, middle, top), (middle, bottom, right, top)
        else:
            middle = (bottom + top) / 2
            parts = (left, bottom, right, middle), (left, middle, right, top)
        for part in parts:
            search(part, owner)
    return best


def measure(path, cell=None):
    """The Reach of the diffusion that lies farthest from a tap of its own well."""
    layout, top = top_cell(path, cell)
    dbu = layout.dbu
    diffusion = polygons(layout, top, DIFFUSION)
    if not diffusion:
        raise TapError(f"{path}: {top.name} holds no diffusion ({DIFFUSION[0]}/{DIFFUSION[1]})")
    taps = db.Region([polygon for polygon, _ in polygons(layout, top, TAP)])
    nwell = db.Region([polygon for polygon, _ in polygons(layout, top, NWELL)]).merged()

    window = db.Region([polygon for polygon, _ in diffusion]) + taps + nwell
    worst = None
    for well, region in wells(nwell, window.bbox()):
        extent = region.bbox()
        pieces, owners = [], []
        for polygon, owner in diffusion:
            if polygon.bbox().overlaps(extent):
                found = boxes(db.Region(polygon) & region, dbu, path)
                pieces += found
                owners += [owner] * len(found)
        if not pieces:
            continue
        ties = boxes(taps & region, dbu, path)
        if not ties:
            x, y = pieces[0][:2]
            raise TapError(f"{path}: diffusion of {owners[0]} at ({x:.3f}, {y:.3f}) lies in {PLACES[well]} with no tap")
        distance, x, y, owner, tap = farthest(pieces, ties)
        if worst is None or distance > worst.distance:
            worst = Reach(distance, (x, y), well, owners[owner], ties[tap])
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m judcel.taps")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--limit", type=float, default=LIMIT_UM)
    args = parser.parse_args(argv)
    try:
        worst = measure(args.gds, args.cell)
    except TapError as error:
        print(f"taps: {error}", file=sys.stderr)
        return 2
    over = worst.distance > args.limit
    print(f"{args.gds}: worst {worst}, {'over' if over else 'within'} the limit of {args.limit:g} um")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
