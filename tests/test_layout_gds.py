import gdstk
import numpy as np
import pytest
from laygo2.object.database import Design, Library
from laygo2.object.physical import Instance, Pin, Rect, Text

from dogleg.layout import gds, templates


def _boxes(cell, layer):
    return sorted(tuple(np.round(polygon.bounding_box(), 4).ravel().tolist())
                  for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer)


def _read(path):
    library = gdstk.read_gds(str(path))
    return library, {cell.name: cell for cell in library.cells}


def test_rects_pins_and_texts_come_back(tmp_path):
    design = Design(name="tiny", libname="test")
    design.append(Rect(xy=[[0, 0], [1000, 230]], layer=["met1", "drawing"]))
    design.append(Rect(xy=[[2000, 500], [0, 500]], layer=["met2", "drawing"], hextension=100, vextension=70))
    design.append(Pin(xy=[[0, 0], [1000, 230]], layer=["met1", "pin"], name="A", netname="A"))
    design.append(Text(xy=[500, 500], layer=["met2", "label"], text="B"))
    library, cells = _read(gds.export([design], tmp_path / "tiny.gds"))
    cell = cells["tiny"]

    assert library.unit == pytest.approx(1e-6) and library.precision == pytest.approx(1e-9)
    assert _boxes(cell, (68, 20)) == [(0.0, 0.0, 1.0, 0.23)]
    assert _boxes(cell, (69, 20)) == [(-0.1, 0.43, 2.1, 0.57)]
    assert _boxes(cell, (68, 16)) == [(0.0, 0.0, 1.0, 0.23)]
    labels = {(label.text, label.layer, label.texttype, tuple(np.round(label.origin, 4))) for label in cell.labels}
    assert labels == {("A", 68, 5, (0.5, 0.115)), ("B", 69, 5, (0.5, 0.5))}


def test_virtual_instances_are_flattened_with_their_transform(tmp_path):
    params = {"w": 420, "l": 500}
    width = int(templates.pmos_unit.bbox(params)[1][0])
    design = Design(name="flat", libname="test")
    instance = templates.pmos_unit.generate(name="unit", params=params, transform="MY")
    instance.xy = np.array([5000, 1000])
    design.append(instance)
    _, cells = _read(gds.export([design], tmp_path / "flat.gds"))
    cell = cells["flat"]

    x0, y0, x1, y1 = _boxes(cell, (65, 20))[0]
    assert (x0, x1) == (pytest.approx((5000 - width) / 1000), pytest.approx(5.0))
    assert y1 - y0 == pytest.approx(0.42)
    assert not cell.references
    # template pins are routing access points and are not drawn
    assert not cell.labels and not _boxes(cell, (67, 16))


def test_arrayed_virtual_instances_repeat_at_their_pitch(tmp_path):
    design = Design(name="array", libname="test")
    design.append(templates.mcon.generate(name="cuts", shape=[3, 1], pitch=[400, 0]))
    _, cells = _read(gds.export([design], tmp_path / "array.gds"))
    assert [box[0] for box in _boxes(cells["array"], (67, 44))] == pytest.approx([-0.085, 0.315, 0.715])


def test_instances_become_references(tmp_path):
    leaf = Design(name="leaf", libname="test")
    leaf.append(Rect(xy=[[0, 0], [300, 300]], layer=["met3", "drawing"]))
    top = Design(name="top", libname="test")
    top.append(Instance(xy=[1000, 2000], libname="test", cellname="leaf", transform="MX", name="I0"))
    library = Library(name="test")
    library.append([leaf, top])
    _, cells = _read(gds.export(library, tmp_path / "two.gds"))

    (reference,) = cells["top"].references
    assert reference.cell.name == "leaf"
    assert tuple(reference.origin) == pytest.approx((1.0, 2.0))
    assert reference.x_reflection and reference.rotation == pytest.approx(0)


def test_unknown_cells_and_layers_are_refused(tmp_path):
    top = Design(name="top", libname="test")
    top.append(Instance(xy=[0, 0], libname="test", cellname="missing", name="I0"))
    with pytest.raises(gds.ExportError, match="missing"):
        gds.export([top], tmp_path / "missing.gds")

    odd = Design(name="odd", libname="test")
    odd.append(Rect(xy=[[0, 0], [100, 100]], layer=["met9", "drawing"]))
    with pytest.raises(gds.ExportError, match="met9"):
        gds.export([odd], tmp_path / "odd.gds")
