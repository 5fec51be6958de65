"""GDS output of laygo2 designs.

laygo2's own GDS writer needs gdspy, which does not build here, so each design is flattened
and written with gdstk on the same nm grid.
"""

import gdstk
import numpy as np
from laygo2.object.physical import Rect

from judcel import tech


class GdsError(Exception):
    pass


def _layer(name, cell):
    try:
        return tech.LAYERS[tuple(name)]
    except KeyError:
        raise GdsError(f"{cell}: layer {name} is not in the technology setup") from None


def _box(xy, offset=(0, 0), extension=(0, 0)):
    """Corners in um; a routed wire's extensions widen its centre line."""
    grow = np.array([[-extension[0], -extension[1]], [extension[0], extension[1]]])
    corners = np.sort(np.asarray(xy), axis=0) + grow + np.asarray(offset)
    return (corners / 1000.0).tolist()


def _extension(rect):
    return (rect.hextension or 0, rect.vextension or 0)


def _shapes(design):
    """(layer, box) for every rectangle, flattened through virtual instances."""
    for item in design.rects.values():
        yield item.layer, _box(item.xy, extension=_extension(item))
    for instance in design.virtual_instances.values():
        if instance.transform != "R0":
            raise GdsError(f"{design.cellname}: instance {instance.name} has transform {instance.transform}")
        for element in instance.native_elements.values():
            if not isinstance(element, Rect):
                raise GdsError(f"{design.cellname}: {type(element).__name__} in {instance.name}")
            yield element.layer, _box(element.xy, instance.xy, _extension(element))


def write(design, path):
    name = design.cellname
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    for layer, (low, high) in _shapes(design):
        number, datatype = _layer(layer, name)
        cell.add(gdstk.rectangle(low, high, layer=number, datatype=datatype))

    # Pins: shape on the pin purpose, text on the label purpose
    for pin in design.pins.values():
        number, datatype = _layer(pin.layer, name)
        low, high = _box(pin.xy)
        cell.add(gdstk.rectangle(low, high, layer=number, datatype=datatype))
        label_layer = _layer([pin.layer[0], "label"], name)
        at = np.asarray(pin.params["label"]) / 1000.0
        cell.add(gdstk.Label(pin.netname, tuple(at), layer=label_layer[0], texttype=label_layer[1]))
    for text in design.texts.values():
        number, datatype = _layer(text.layer, name)
        at = np.asarray(text.xy) / 1000.0
        cell.add(gdstk.Label(text.text, tuple(at), layer=number, texttype=datatype))
    library.write_gds(path)
    return path

