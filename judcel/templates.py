"""laygo2 templates for the 12-track row: MOS rows, taps, poly contacts and rails."""

import numpy as np
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from judcel import tech as t

# MOS row placement, in the row's own y (0 at the bottom edge or at the well line)
NMOS_DIFF_BOTTOM = 290
PMOS_DIFF_TOP = t.WELL_LINE - 440


class TemplateError(Exception):
    pass


def rect(x0, y0, x1, y1, layer, netname=None):
    return Rect(xy=[[x0, y0], [x1, y1]], layer=list(layer), netname=netname)


def contacts_along(y0, y1, end_enclosure):
    """Bottom edges of the contacts that fit between y0 and y1, centred."""
    pitch = t.CONTACT + t.CONTACT_SPACE
    count = (y1 - y0 - 2 * end_enclosure + t.CONTACT_SPACE) // pitch
    if count < 1:
        raise TemplateError(f"{(y1 - y0) / 1000:.3f} um holds no contact")
    start = y0 + (y1 - y0 - (count * pitch - t.CONTACT_SPACE)) // 2
    return [start + i * pitch for i in range(count)]


def _instance(name, cellname, elements, pins, size, transform, params):
    return VirtualInstance(
        name=name,
        libname="judcel",
        cellname=cellname,
        xy=np.array([0, 0]),
        native_elements=elements,
        shape=np.array([1, 1]),
        pitch=np.array(size),
        unit_size=np.array(size),
        pins=pins,
        transform=transform,
        params=params,
    )


def _template(name, size_func, build_func):
    def bbox(params):
        return np.array([[0, 0], size_func(params)])

    def pins(params):
        return build_func(params)[1]

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        elements, pin_map = build_func(params)
        return _instance(name, name_of(params), elements, pin_map, size_func(params), transform, params)

    def name_of(params):
        return f"{name}_" + "_".join(f"{key}{value}" for key, value in sorted(params.items())).replace(" ", "")

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=name)


# MOS row. Each island keeps its diffusion half a diffusion space (0.135 um) inside its own box,
# so that islands and cells placed side by side keep the rule's break and no more.
MOS_MARGIN = t.EDGE_DIFF + t.DIFF_CONTACT_ENCLOSURE + t.CONTACT // 2


def pitches(fingers, pitch=t.GATE_PITCH):
    """Column to column distance of each finger: one pitch for all, or a list of them."""
    if isinstance(pitch, int):
        return [pitch] * fingers
    if len(pitch) != fingers:
        raise TemplateError(f"{len(pitch)} pitches for {fingers} fingers")
    return list(pitch)


def mos_width(fingers, pitch=t.GATE_PITCH):
    return sum(pitches(fingers, pitch)) + 2 * MOS_MARGIN


def _mos_size(params):
    return [mos_width(params["nf"], params.get("pitch", t.GATE_PITCH)), t.WELL_LINE]


def _mos_build(params):
    """One diffusion of nf fingers; columns listed in skip get no contact (series nodes)."""
    kind, width, fingers = params["type"], params["w"], params["nf"]
    least = t.NFET_MIN_W if kind == "n" else t.PFET_MIN_W
    if width < least or width % 5:
        raise TemplateError(f"{kind}fet W = {width / 1000:.3f} um is off the 5 nm grid or below {least / 1000:.2f} um")
    if fingers < 1:
        raise TemplateError("a MOS row needs at least one finger")
    if kind == "n":
        y0 = NMOS_DIFF_BOTTOM
    else:
        y0 = PMOS_DIFF_TOP - width
    y1 = y0 + width

    # Gates midway between columns
    steps = pitches(fingers, params.get("pitch", t.GATE_PITCH))
    if min(steps) < t.GATE_PITCH or any(step % 10 for step in steps):
        raise TemplateError(f"pitches {steps} go below {t.GATE_PITCH} nm or off the 10 nm grid")
    columns = [MOS_MARGIN + sum(steps[:k]) for k in range(fingers + 1)]
    gates = [(west + east) // 2 for west, east in zip(columns, columns[1:])]
    half = t.CONTACT // 2
    rows = contacts_along(y0, y1, t.DIFF_CONTACT_ENCLOSURE_END)

    elements = {}
    pins = {}
    elements["diff"] = rect(columns[0] - half - t.DIFF_CONTACT_ENCLOSURE, y0,
                            columns[-1] + half + t.DIFF_CONTACT_ENCLOSURE, y1, ("diff", "drawing"))
    for k, x in enumerate(gates):
        gate = rect(x - t.GATE_LENGTH // 2, y0 - t.POLY_ENDCAP, x + t.GATE_LENGTH // 2, y1 + t.POLY_ENDCAP,
                    ("poly", "drawing"))
        elements[f"gate{k}"] = gate
        pins[f"G{k}"] = Pin(xy=gate.xy, layer=["poly", "drawing"], netname=f"G{k}")
    skip = set(params.get("skip", ()))
    rail = set(params.get("rail", ()))
    up = set(params.get("up", ()))
    down = set(params.get("down", ()))
    high = set(params.get("high", ()))
    if (up | down | high) & skip:
        raise TemplateError("a column with no contact can neither rise nor keep its upper contacts")
    for k, x in enumerate(columns):
        if k in skip:
            continue

        # A column listed in high keeps only the contacts from the height high_from up, so that a
        # wire along a track below them passes under its strip
        kept = [y for y in rows if k not in high or y >= params["high_from"]]
        if not kept:
            raise TemplateError(f"column {k} keeps no contact from y = {params['high_from']} nm up")
        for i, y in enumerate(kept):
            elements[f"licon{k}_{i}"] = rect(x - half, y, x + half, y + t.CONTACT, ("licon1", "drawing"))
        bottom = kept[0] - t.LI_CONTACT_ENCLOSURE_END
        top = kept[-1] + t.CONTACT + t.LI_CONTACT_ENCLOSURE_END

        # A column listed in rail runs on to the row's rail: VGND below an nfet, VPWR above a pfet
        if k in rail:
            if kind == "n":
                bottom = -t.LI_RAIL_WIDTH // 2
            else:
                top = t.WELL_LINE + t.LI_RAIL_WIDTH // 2

        # A column listed in up runs on to the height up_to, where a wire along a track joins it
        if k in up:
            if params["up_to"] <= top:
                raise TemplateError(f"column {k} reaches {top} nm already, above up_to = {params['up_to']} nm")
            top = params["up_to"]

        # A column listed in down runs on to the height down_to, so that a pfet column meets a
        # wire or an nfet column below it
        if k in down:
            if params["down_to"] >= bottom:
                raise TemplateError(f"column {k} reaches {bottom} nm already, below down_to = {params['down_to']} nm")
            bottom = params["down_to"]
        strip = rect(x - half, bottom, x + half, top, ("li1", "drawing"))
        elements[f"li{k}"] = strip
        pins[f"C{k}"] = Pin(xy=strip.xy, layer=["li1", "drawing"], netname=f"C{k}")
    return elements, pins


mos = _template("mos", _mos_size, _mos_build)


# Well and substrate taps, one site wide: p+ below the well line, n+ above it. Each tap's
# opposite implant is an island that stops one implant width short of the row edge, so
# that taps in neighbouring rows never meet corner to corner.
TAP_ISLAND = (t.IMPLANT_WIDTH, 1100)


def _tap_size(params):
    return [t.SITE_WIDTH, t.ROW_HEIGHT]


def _tap_build(params):
    half = t.CONTACT // 2
    x = t.SITE_WIDTH // 2
    top = t.ROW_HEIGHT
    low, high = TAP_ISLAND
    elements = {}
    pins = {}
    islands = {"p": (low, high, "psdm", "nsdm"), "n": (top - high, top - low, "nsdm", "psdm")}
    for kind, (island0, island1, implant, logic) in islands.items():
        y0, y1 = island0 + t.IMPLANT_ENCLOSURE, island1 - t.IMPLANT_ENCLOSURE
        elements[f"{kind}tap"] = rect(x - half, y0, x + half, y1, ("tap", "drawing"))
        elements[f"{kind}island"] = rect(0, island0, t.SITE_WIDTH, island1, (implant, "drawing"))
        rows = contacts_along(y0, y1, t.TAP_CONTACT_ENCLOSURE_END)
        for i, y in enumerate(rows):
            elements[f"{kind}licon{i}"] = rect(x - half, y, x + half, y + t.CONTACT, ("licon1", "drawing"))

        # li1 runs on to the rail that the tap ties to; the logic implant fills the rest of the half row
        if kind == "p":
            strip = rect(x - half, -t.LI_RAIL_WIDTH // 2, x + half, rows[-1] + t.CONTACT + t.LI_CONTACT_ENCLOSURE_END,
                         ("li1", "drawing"))
            elements["nsdm_edge"] = rect(0, 0, t.SITE_WIDTH, island0, (logic, "drawing"))
            elements["nsdm_line"] = rect(0, island1, t.SITE_WIDTH, t.WELL_LINE, (logic, "drawing"))
        else:
            strip = rect(x - half, rows[0] - t.LI_CONTACT_ENCLOSURE_END, x + half, top + t.LI_RAIL_WIDTH // 2,
                         ("li1", "drawing"))
            elements["psdm_line"] = rect(0, t.WELL_LINE, t.SITE_WIDTH, island0, (logic, "drawing"))
            elements["psdm_edge"] = rect(0, island1, t.SITE_WIDTH, top, (logic, "drawing"))
        elements[f"{kind}li"] = strip
        pins[kind] = Pin(xy=strip.xy, layer=["li1", "drawing"], netname=kind)
    return elements, pins


tap = _template("tap", _tap_size, _tap_build)


# Poly contact centred on (x, y). The wide form takes the end enclosures left and right, the
# tall form above and below, for a contact that must stay clear of a gate beside it.
def _polycon_size(params):
    return [0, 0]


def polycon_pad(tall=False):
    """Half width and half height of a poly contact's li1 pad, kept 10 nm above the least area."""
    half = t.CONTACT // 2
    pad = [half + t.LI_CONTACT_ENCLOSURE_END, half]
    if tall:
        pad.reverse()
    pad[1] = max(pad[1], -(-t.LI_MIN_AREA // (4 * pad[0])) + 10)
    return pad


def _polycon_build(params):
    half = t.CONTACT // 2
    x, y = params["x"], params["y"]
    poly = [half + t.POLY_CONTACT_ENCLOSURE_END, half + t.POLY_CONTACT_ENCLOSURE]
    if params.get("tall"):
        poly.reverse()
    pad = polycon_pad(params.get("tall", False))
    npc = half + t.NPC_ENCLOSURE
    li = rect(x - pad[0], y - pad[1], x + pad[0], y + pad[1], ("li1", "drawing"))
    elements = {
        "licon": rect(x - half, y - half, x + half, y + half, ("licon1", "drawing")),
        "poly": rect(x - poly[0], y - poly[1], x + poly[0], y + poly[1], ("poly", "drawing")),
        "npc": rect(x - npc, y - npc, x + npc, y + npc, ("npc", "drawing")),
        "li": li,
    }
    return elements, {"pad": Pin(xy=li.xy, layer=["li1", "drawing"], netname="pad")}


polycon = _template("polycon", _polycon_size, _polycon_build)


# Rails: met1 over li1 with an mcon on every site
def _rails_size(params):
    return [params["width"], t.ROW_HEIGHT]


def _rails_build(params):
    width = params["width"]
    count = t.sites(width)
    half = t.CONTACT // 2
    elements = {}
    pins = {}
    for net, y in (("VGND", 0), ("VPWR", t.ROW_HEIGHT)):
        elements[f"{net}_li"] = rect(0, y - t.LI_RAIL_WIDTH // 2, width, y + t.LI_RAIL_WIDTH // 2, ("li1", "drawing"))
        rail = rect(0, y - t.RAIL_WIDTH // 2, width, y + t.RAIL_WIDTH // 2, ("met1", "drawing"))
        elements[f"{net}_met1"] = rail
        pins[net] = Pin(xy=rail.xy, layer=["met1", "pin"], netname=net)
        for i in range(count):
            x = i * t.SITE_WIDTH + t.SITE_WIDTH // 2
            elements[f"{net}_mcon{i}"] = rect(x - half, y - half, x + half, y + half, ("mcon", "drawing"))
    return elements, pins


rails = _template("rails", _rails_size, _rails_build)


# li1 to met1 contact centred on (x, y); the met1 over it is drawn by the route that lands on it
def _mcon_build(params):
    half = t.CONTACT // 2
    x, y = params["x"], params["y"]
    cut = rect(x - half, y - half, x + half, y + half, ("mcon", "drawing"))
    return {"cut": cut}, {"cut": Pin(xy=cut.xy, layer=["mcon", "drawing"], netname="cut")}


mcon = _template("mcon", _polycon_size, _mcon_build)
