"""Pin access: the met1 track crossings where a router can land on each signal pin of a cell."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from judcel import tech

POWER = {"VPWR", "VGND", "VPB", "VNB"}

# Rule values of the kit in nm, as its KLayout deck sky130A_mr.drc gives them
MCON = 170  # ct.1
MCON_SPACE = 190  # ct.2
LI1_MCON_ENCLOSURE = 0  # ct.4 asks only that li1 covers the mcon
MET1_SPACE = 140  # m1.2
MET1_MCON_ENCLOSURE = 30  # m1.4
MET1_MCON_ENCLOSURE_END = tech.MCON_ENCLOSURE_END  # m1.5

LI1 = [tech.LAYERS[("li1", "drawing")], tech.LAYERS[("li1", "pin")]]
MET1 = [tech.LAYERS[("met1", "drawing")], tech.LAYERS[("met1", "pin")]]


class LandingError(Exception):
    pass


def _read(gds_path, name):
    path = Path(gds_path)
    if not path.is_file():
        raise LandingError(f"{name}: no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LandingError(f"{name}: {path} cannot be read ({error})") from None
    cell = layout.cell(name)
    if cell is None:
        raise LandingError(f"{name}: no such cell in {path}")
    return layout, cell


def _units(layout, name):
    """A converter from nm to database units; a value off the file's grid is refused."""
    step = layout.dbu * 1000

    def units(value):
        count = round(value / step)
        if abs(count * step - value) > 1e-6:
            raise LandingError(f"{name}: {value} nm is off the {step:g} nm grid of its GDS")
        return count

    return units


def _region(layout, cell, layers):
    region = db.Region()
    for number, datatype in layers:
        index = layout.find_layer(number, datatype)
        if index is not None:
            region += db.Region(cell.begin_shapes_rec(index))
    return region.merged()


def _labels(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return [(text.string, db.Point(text.trans.disp.x, text.trans.disp.y))
            for text in db.Texts(cell.begin_shapes_rec(index)).each()]


def _clear(box, region, space):
    """Whether a box keeps at least space from every polygon of a Manhattan region, measured Euclidean."""
    for polygon in region.each():
        if polygon.inside(box.center()):
            return False
        for edge in polygon.each_edge():
            gap_x = max(0, min(edge.x1, edge.x2) - box.right, box.left - max(edge.x1, edge.x2))
            gap_y = max(0, min(edge.y1, edge.y2) - box.top, box.bottom - max(edge.y1, edge.y2))
            if gap_x * gap_x + gap_y * gap_y < space * space:
                return False
    return True


def _inside(box, region):
    return (db.Region(box) - region).is_empty()


def _tracks(low, high, offset, pitch):
    return range(-((offset - low) // pitch), (high - offset) // pitch + 1)


class _Cell:
    """The li1, mcon and met1 of one cell, flattened and merged, in database units."""

    def __init__(self, gds_path, name):
        layout, cell = _read(gds_path, name)
        self.units = _units(layout, name)
        self.step = layout.dbu * 1000
        self.li1 = _region(layout, cell, LI1)
        self.met1 = _region(layout, cell, MET1)
        self.mcon = _region(layout, cell, [tech.LAYERS[("mcon", "drawing")]])
        for layer, region in (("met1", self.met1), ("mcon", self.mcon)):
            if not region.non_rectilinear().is_empty():
                raise LandingError(f"{name}: {layer} has shapes that are not Manhattan")

        # Pins, one li1 region per label name
        self.pins = {}
        for text, point in _labels(layout, cell, tech.LAYERS[("li1", "label")]):
            if text in POWER:
                continue
            nets = [polygon for polygon in self.li1.each() if polygon.inside(point)]
            if not nets:
                at = f"({round(point.x * self.step)}, {round(point.y * self.step)}) nm"
                raise LandingError(f"{name}: label {text} at {at} has no li1 under it")
            self.pins.setdefault(text, db.Region()).insert(nets)
        for text, point in _labels(layout, cell, tech.LAYERS[("met1", "label")]):
            if text not in POWER:
                raise LandingError(f"{name}: signal label {text} is on met1, where pins are not checked")

        # Router pad and cut, in both orientations
        half = self.units(MCON // 2)
        end = half + self.units(MET1_MCON_ENCLOSURE_END)
        side = half + self.units(MET1_MCON_ENCLOSURE)
        self.cut = db.Box(-half, -half, half, half)
        self.pads = [db.Box(-end, -side, end, side), db.Box(-side, -end, side, end)]

    def own_met1(self, pin):
        """The met1 that an mcon ties to the pin's li1."""
        return self.met1.overlapping(self.mcon.overlapping(pin))

    def lands(self, x, y, pin, own):
        shift = db.Trans(x, y)
        pads = [pad.transformed(shift) for pad in self.pads]
        if any(_inside(pad, own) for pad in pads):
            return True

        # New mcon on the pin's li1
        cut = self.cut.transformed(shift)
        enclosure = self.units(LI1_MCON_ENCLOSURE)
        if not _inside(cut.enlarged(enclosure, enclosure), pin):
            return False
        if not _clear(cut, self.mcon, self.units(MCON_SPACE)):
            return False
        return any(_clear(pad, self.met1, self.units(MET1_SPACE)) for pad in pads)

    def crossings(self, pin):
        own = self.own_met1(pin)
        reach = (pin + own).bbox()
        offset, pitch = self.units(tech.MET1_OFFSET), self.units(tech.MET1_PITCH)
        found = []
        for i in _tracks(reach.left, reach.right, offset, pitch):
            for j in _tracks(reach.bottom, reach.top, offset, pitch):
                x, y = offset + i * pitch, offset + j * pitch
                if self.lands(x, y, pin, own):
                    found.append((x, y))
        return found


def landings(gds_path, cell):
    """{pin: [(x, y) of each landing crossing, in nm]} for every signal pin of the cell."""
    drawn = _Cell(gds_path, cell)
    return {name: [(round(x * drawn.step), round(y * drawn.step)) for x, y in drawn.crossings(pin)]
            for name, pin in sorted(drawn.pins.items())}


def count(gds_path, cell):
    return {name: len(found) for name, found in landings(gds_path, cell).items()}


def check(gds_path, cell, least=2):
    counts = count(gds_path, cell)
    short = [f"{name} has {number}" for name, number in counts.items() if number < least]
    if short:
        raise LandingError(f"{cell}: {', '.join(short)} landings, fewer than {least}")
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m judcel.landings")
    parser.add_argument("gds", nargs="+", help="build/gds/CELL.gds; the cell is named after the file")
    parser.add_argument("--least", type=int, default=2)
    args = parser.parse_args(argv)
    failed = False
    for path in args.gds:
        cell = Path(path).stem
        try:
            counts = count(path, cell)
        except LandingError as error:
            print(f"landings: {error}", file=sys.stderr)
            failed = True
            continue
        if not counts:
            print(f"{cell}: no signal pins")
        for name, number in counts.items():
            short = number < args.least
            failed |= short
            print(f"{cell} {name} {number}" + (f" (fewer than {args.least})" if short else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
