import math
from pathlib import Path

import gdstk
import numpy as np
from laygo2.object.database import Library
from laygo2.object.physical import Instance, Pin, Rect, Text, VirtualInstance
from laygo2.util import transform

from dogleg.layout.rules import LAYERS

NM = 1e-3
REFERENCES = {"R0": (0, False), "R90": (90, False), "R180": (180, False), "R270": (270, False),
              "MX": (0, True), "MY": (180, True), "MXY": (90, True)}


class ExportError(ValueError):
    pass


def _layer(layer, purpose=None):
    name, drawn = str(layer[0]), str(layer[1])
    purpose = purpose or drawn
    try:
        return LAYERS[name][purpose]
    except KeyError:
        raise ExportError(f"no GDS layer for {name}/{purpose}") from None


def _placements(instance):
    """(origin, matrix) of every element of a possibly arrayed instance."""
    matrix = transform.Mt(instance.transform)
    if instance.shape is None:
        return [(np.asarray(instance.xy), matrix)]
    pitch = np.asarray(instance.pitch)
    return [(np.asarray(instance.xy) + matrix @ (pitch * np.array(index)), matrix)
            for index in np.ndindex(*[int(count) for count in instance.shape])]


def _box(points):
    points = np.asarray(points)
    return points.min(axis=0), points.max(axis=0)


def _rect(rect, origin, matrix):
    (x0, y0), (x1, y1) = np.sort(rect.xy, axis=0)
    x0, x1 = x0 - rect.hextension, x1 + rect.hextension
    y0, y1 = y0 - rect.vextension, y1 + rect.vextension
    low, high = _box([origin + matrix @ np.array(corner) for corner in ((x0, y0), (x1, y1))])
    number, datatype = _layer(rect.layer)
    return gdstk.rectangle(tuple(low * NM), tuple(high * NM), layer=number, datatype=datatype)


def _pin(pin, origin, matrix):
    low, high = _box([origin + matrix @ np.array(corner) for corner in np.sort(pin.xy, axis=0)])
    number, datatype = _layer(pin.layer, "pin")
    label_number, label_type = _layer(pin.layer, "label")
    centre = (low + high) / 2 * NM
    return [gdstk.rectangle(tuple(low * NM), tuple(high * NM), layer=number, datatype=datatype),
            gdstk.Label(str(pin.netname), tuple(centre), layer=label_number, texttype=label_type)]


def _text(text, origin, matrix):
    number, datatype = _layer(text.layer)
    point = origin + matrix @ np.asarray(text.xy)
    return gdstk.Label(str(text.text), tuple(point * NM), layer=number, texttype=datatype)


def _shapes(item, origin, matrix):
    if item.__class__ is Rect:
        return [_rect(item, origin, matrix)]
    if item.__class__ is Pin:
        return _pin(item, origin, matrix)
    if item.__class__ is Text:
        return [_text(item, origin, matrix)]
    if item.__class__ is VirtualInstance:
        shapes = []
        for place, inner in _placements(item):
            for element in item.native_elements.values():
                # template pins are access points for routing, not drawn shapes
                if element.__class__ is not Pin:
                    shapes += _shapes(element, origin + matrix @ place, matrix @ inner)
        return shapes
    raise ExportError(f"cannot write {item.__class__.__name__} objects to GDS")


def _references(instance, cells):
    if instance.cellname not in cells:
        raise ExportError(f"instance {instance.name} places {instance.cellname}, which the library does not hold")
    rotation, reflection = REFERENCES[instance.transform]
    return [gdstk.Reference(cells[instance.cellname], origin=tuple(place * NM), rotation=math.radians(rotation),
                            x_reflection=reflection)
            for place, _ in _placements(instance)]


def library(designs, name="dogleg"):
    """A gdstk library of a laygo2 Library or a list of Designs, with nm coordinates written in um."""
    if isinstance(designs, Library):
        name, designs = designs.name, [designs[cellname] for cellname in designs.keys()]
    result = gdstk.Library(name=name, unit=1e-6, precision=1e-9)
    cells = {design.cellname: gdstk.Cell(design.cellname) for design in designs}
    for design in designs:
        cell = cells[design.cellname]
        for item in design.elements.values():
            if item.__class__ is Instance:
                cell.add(*_references(item, cells))
            else:
                shapes = _shapes(item, np.array([0, 0]), np.eye(2, dtype=int))
                cell.add(*[shape for shape in shapes if not isinstance(shape, gdstk.Label)])
                cell.add(*[shape for shape in shapes if isinstance(shape, gdstk.Label)])
    for cell in cells.values():
        result.add(cell)
    return result


def export(designs, path, name="dogleg"):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library(designs, name).write_gds(path)
    return path
