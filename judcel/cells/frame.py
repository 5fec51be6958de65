"""The row frame that every cell shares: outline, wells, implants, rails and power labels."""

from laygo2.object.database import Design
from laygo2.object.physical import Pin, Text

from judcel import tech as t
from judcel import templates
from judcel.templates import rect

BODY_LABEL_X = 100


def new(name, sites, implants=True):
    width = sites * t.SITE_WIDTH
    t.sites(width)
    design = Design(name=name, libname="judcel")
    design.cellname = name
    design.width = width
    design.directions = {}

    # Outline and markers
    design.append(rect(0, 0, width, t.ROW_HEIGHT, ("prBoundary", "drawing")))
    design.append(rect(0, 0, width, t.ROW_HEIGHT, ("areaid", "standardc")))

    # Well and implants meet on the well line
    design.append(rect(-t.NWELL_OVERHANG, t.WELL_LINE, width + t.NWELL_OVERHANG, t.ROW_HEIGHT + t.NWELL_OVERHANG,
                       ("nwell", "drawing")))
    if implants:
        design.append(rect(0, 0, width, t.WELL_LINE, ("nsdm", "drawing")))
        design.append(rect(0, t.WELL_LINE, width, t.ROW_HEIGHT, ("psdm", "drawing")))

    # Rails
    rails = templates.rails.generate(name="rails", params={"width": width})
    design.place(rails, t.placement, [0, 0])
    for net, pin in rails.pins.items():
        y = t.ROW_HEIGHT if net == "VPWR" else 0
        design.append(Pin(xy=pin.xy, layer=["met1", "pin"], name=net, netname=net,
                          params={"label": (width // 2, y)}))

    # Body labels: VPB on the nwell, VNB on the substrate, both clear of diffusion and poly
    design.append(Text(xy=[BODY_LABEL_X, (t.WELL_LINE + t.ROW_HEIGHT) // 2], layer=["nwell", "label"], text="VPB"))
    design.append(Text(xy=[BODY_LABEL_X, t.WELL_LINE // 2], layer=["pwell", "label"], text="VNB"))
    return design


def pin(design, net, box, at, direction):
    """An li1 pin; its label sits on the track crossing `at`, which the pin must cover."""
    x0, y0, x1, y1 = box
    x, y = at
    if not (x0 <= x <= x1 and y0 <= y <= y1):
        raise ValueError(f"{design.cellname}: pin {net} does not cover the li1 track crossing {at}")
    design.directions[net] = direction
    design.append(rect(x0, y0, x1, y1, ("li1", "drawing")))
    design.append(Pin(xy=[[x0, y0], [x1, y1]], layer=["li1", "pin"], name=net, netname=net, params={"label": (x, y)}))
