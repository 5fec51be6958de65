"""Wires on the li1 and met1 routing grids, and the mcons between them."""

import numpy as np

from judcel import tech as t
from judcel import templates


class WireError(ValueError):
    pass


def _mn(grid, x, y, where):
    mn = grid.mn([x, y])
    if not np.array_equal(np.asarray(grid[mn[0], mn[1]]), [x, y]):
        raise WireError(f"{where}: ({x / 1000:.3f}, {y / 1000:.3f}) um is off the {grid.name} grid")
    return mn


def _route(design, grid, start, end):
    where = f"{design.cellname} {grid.name} wire"
    design.route(grid=grid, mn=[_mn(grid, *start, where), _mn(grid, *end, where)])


def li_h(design, y, x0, x1):
    """Horizontal li1 on the track at y, from x0 to x1 (each an li1 or a met1 track)."""
    _route(design, t.li1, (x0, y), (x1, y))


def li_v(design, x, y0, y1):
    """Vertical li1 on the li1 track at x, between two y tracks."""
    if (x - t.LI1_X_OFFSET) % t.LI1_X_PITCH:
        raise WireError(f"{design.cellname}: vertical li1 at x = {x / 1000:.3f} um is off the li1 tracks")
    _route(design, t.li1, (x, y0), (x, y1))


def m1(design, start, end):
    """met1 on its tracks, horizontal or vertical."""
    _route(design, t.met1, start, end)


def mcon(design, x, y):
    """An mcon on the met1 track crossing (x, y); the li1 under it and the met1 over it are the wires'."""
    _mn(t.met1, x, y, f"{design.cellname} mcon")
    design.place(templates.mcon.generate(name=f"mcon_{x}_{y}", params={"x": x, "y": y}), t.placement, [0, 0])


def ty(j):
    """y of the j-th horizontal track, shared by li1 and met1."""
    return t.LI1_Y_OFFSET + j * t.LI1_Y_PITCH


def tx(i):
    """x of the i-th li1 track."""
    return t.LI1_X_OFFSET + i * t.LI1_X_PITCH


def mx(i):
    """x of the i-th met1 track."""
    return t.MET1_OFFSET + i * t.MET1_PITCH
