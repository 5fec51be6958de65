"""Our laygo2 technology setup for SKY130: layers, rule values and grids, in nm."""

import os

import numpy as np
from laygo2.object.grid import CircularMapping, OneDimGrid, PlacementGrid, RoutingGrid

KIT = "sky130"


class TechError(Exception):
    pass


def check_kit(kit):
    if kit != KIT:
        raise TechError(f"unknown kit {kit!r}: Judcel is drawn for {KIT} only")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not os.path.isdir(os.path.join(pdk_root, "sky130A")):
        raise TechError(f"sky130A not found under PDK_ROOT={pdk_root}")
    return kit


# GDS layers of the kit
LAYERS = {
    ("nwell", "drawing"): (64, 20),
    ("nwell", "label"): (64, 5),
    ("pwell", "label"): (64, 59),
    ("diff", "drawing"): (65, 20),
    ("tap", "drawing"): (65, 44),
    ("poly", "drawing"): (66, 20),
    ("licon1", "drawing"): (66, 44),
    ("npc", "drawing"): (95, 20),
    ("nsdm", "drawing"): (93, 44),
    ("psdm", "drawing"): (94, 20),
    ("li1", "drawing"): (67, 20),
    ("li1", "pin"): (67, 16),
    ("li1", "label"): (67, 5),
    ("mcon", "drawing"): (67, 44),
    ("met1", "drawing"): (68, 20),
    ("met1", "pin"): (68, 16),
    ("met1", "label"): (68, 5),
    ("areaid", "standardc"): (81, 4),
    ("prBoundary", "drawing"): (235, 4),
}

# Template
SITE_WIDTH = 460
ROW_HEIGHT = 4080
WELL_LINE = 2040
RAIL_WIDTH = 480
LI_RAIL_WIDTH = 170
NWELL_OVERHANG = 190
EDGE_DIFF = 135

# Tracks of the sky130hd platform, as make_tracks.tcl gives them
LI1_X_OFFSET, LI1_X_PITCH = 230, 460
LI1_Y_OFFSET, LI1_Y_PITCH = 170, 340
MET1_OFFSET, MET1_PITCH = 170, 340
MET1_WIDTH = 140

# Rule values (um x 1000)
GATE_LENGTH = 150
# Contacted pitch: a gate, a contact and the two contact-to-gate spaces (licon.11)
GATE_PITCH = 430
NFET_MIN_W = 360
PFET_MIN_W = 420
NFET_REGULAR_W = 420  # below this Magic extracts special_nfet_01v8
CONTACT = 170
CONTACT_SPACE = 170
DIFF_CONTACT_ENCLOSURE = 40
DIFF_CONTACT_ENCLOSURE_END = 60
TAP_CONTACT_ENCLOSURE_END = 120
CONTACT_TO_GATE = 55
POLY_ENDCAP = 130
POLY_SPACE = 210
POLY_CONTACT_ENCLOSURE = 50
POLY_CONTACT_ENCLOSURE_END = 80
POLY_CONTACT_TO_DIFF = 190
POLY_CONTACT_TO_PDIFF = 235
NPC_ENCLOSURE = 100
LI_WIDTH = 170
LI_SPACE = 170
LI_CONTACT_ENCLOSURE_END = 80
LI_MIN_AREA = 56100
MCON_ENCLOSURE_END = 60
IMPLANT_ENCLOSURE = 125
IMPLANT_WIDTH = 380
NWELL_PDIFF_ENCLOSURE = 180
NWELL_NDIFF_SPACE = 340
DIFF_SPACE = 270


def _grid(name, pitch, offset):
    return OneDimGrid(name=name, scope=[0, pitch], elements=[offset])


def _union(name, grids):
    """One grid holding the points of several regular ones, over their common period."""
    period = int(np.lcm.reduce([pitch for pitch, _ in grids]))
    points = sorted({offset + k * pitch for pitch, offset in grids for k in range(period // pitch)})
    return OneDimGrid(name=name, scope=[0, period], elements=points)


# Placement grid: one site by one row
placement = PlacementGrid(
    name="judcel_12t",
    vgrid=_grid("site_x", SITE_WIDTH, 0),
    hgrid=_grid("site_y", ROW_HEIGHT, 0),
)

# Device grid: islands at any 5 nm step, the two device rows at the bottom edge and the well line.
# An island's template holds its own diffusion edge, so islands placed side by side keep the break.
DEVICE_STEP = 5
device = PlacementGrid(
    name="device",
    vgrid=_grid("device_x", DEVICE_STEP, 0),
    hgrid=_grid("device_y", WELL_LINE, 0),
)

def _routing(name, x, y, width):
    """A laygo2 routing grid on one layer; the cells place vias themselves, so it has no via map."""
    def one(value):
        return CircularMapping(np.array([value], dtype=object), dtype=object)

    return RoutingGrid(
        name=name, vgrid=x, hgrid=y,
        vwidth=CircularMapping([width]), hwidth=CircularMapping([width]),
        vextension=CircularMapping([width // 2]), hextension=CircularMapping([width // 2]),
        vlayer=one([name, "drawing"]), hlayer=one([name, "drawing"]),
        pin_vlayer=one([name, "pin"]), pin_hlayer=one([name, "pin"]),
        viamap=CircularMapping(np.array([[None]], dtype=object), dtype=object),
    )


# Routing grids on the sky130hd tracks. Vertical li1 runs only on the li1 tracks; horizontal li1
# may also end on a met1 track, so that a wire covers the mcon of a landing there.
li1 = _routing("li1", _union("li1_x", [(LI1_X_PITCH, LI1_X_OFFSET), (MET1_PITCH, MET1_OFFSET)]),
               _grid("li1_y", LI1_Y_PITCH, LI1_Y_OFFSET), LI_WIDTH)
met1 = _routing("met1", _grid("met1_x", MET1_PITCH, MET1_OFFSET), _grid("met1_y", MET1_PITCH, MET1_OFFSET), MET1_WIDTH)


def sites(width):
    """Number of sites in a cell width; a width off the site grid is refused."""
    if width <= 0 or width % SITE_WIDTH:
        raise TechError(f"cell width {width / 1000:.3f} um is not a whole number of {SITE_WIDTH / 1000:.2f} um sites")
    return width // SITE_WIDTH


def track(i, j):
    """The li1 track crossing (i, j), in nm: x on the i-th li1 track, y on the j-th."""
    return np.array([LI1_X_OFFSET + i * LI1_X_PITCH, LI1_Y_OFFSET + j * LI1_Y_PITCH])


def landing(i, j):
    """The met1 track crossing (i, j), in nm, where an mcon lands."""
    return np.array([MET1_OFFSET + i * MET1_PITCH, MET1_OFFSET + j * MET1_PITCH])
