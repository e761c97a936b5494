import copy
import json
import re
from pathlib import Path

import gdstk
import numpy as np
import pytest

from dogleg.layout import cells
from dogleg.layout.rules import LayoutRuleError
from dogleg.netlist.render import render

CASES = Path(__file__).parent / "cases"
EXAMPLE = CASES / "sizing" / "sizing_example.json"
SIZINGS = [EXAMPLE] + sorted((CASES / "layout").glob("sizing_*.json"))
METALS = {67: "li1", 68: "met1", 69: "met2", 70: "met3"}


def _ports(sizing):
    return {cell: re.search(r"^\.subckt \S+ (.*)$", text, re.M)[1].split()
            for cell, text in render(sizing, "test", only=("dac8_block", "dac8_steer")).items()}


def _on_metal(cell, label):
    point = np.array(label.origin)
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == (label.layer, 20):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if x0 <= point[0] <= x1 and y0 <= point[1] <= y1 and gdstk.inside([point], polygon)[0]:
                return True
    return False


@pytest.fixture(scope="module", params=SIZINGS, ids=lambda path: path.stem)
def drawn(request, tmp_path_factory):
    sizing = json.loads(request.param.read_text())
    out = tmp_path_factory.mktemp(request.param.stem)
    return sizing, cells.write_all(sizing, out)


def test_both_cells_are_written(drawn):
    _, report = drawn
    assert set(report) == set(cells.CELLS)
    for name, entry in report.items():
        library = gdstk.read_gds(entry["gds"])
        assert [cell.name for cell in library.top_level()] == [name]
        (x0, y0), (x1, y1) = library.top_level()[0].bounding_box()
        assert entry["width_um"] == pytest.approx(x1 - x0) and entry["height_um"] == pytest.approx(y1 - y0)
        assert entry["area_um2"] == pytest.approx(entry["width_um"] * entry["height_um"], rel=1e-3)


def test_every_port_is_labelled_on_metal(drawn):
    sizing, report = drawn
    for name, ports in _ports(sizing).items():
        (cell,) = gdstk.read_gds(report[name]["gds"]).top_level()
        labelled = {label.text for label in cell.labels
                    if label.layer in METALS and label.texttype == 5 and _on_metal(cell, label)}
        assert set(ports) <= labelled, f"{name} lacks labels on metal for {set(ports) - labelled}"


def test_everything_is_on_the_5nm_grid(drawn):
    _, report = drawn
    for entry in report.values():
        (cell,) = gdstk.read_gds(entry["gds"]).top_level()
        points = np.concatenate([polygon.points for polygon in cell.polygons])
        assert np.allclose(np.round(points / 0.005) * 0.005, points, atol=1e-6)


def test_example_steering_cell_keeps_its_area_aim(tmp_path):
    report = cells.write_all(json.loads(EXAMPLE.read_text()), tmp_path)
    assert report["dac8_steer"]["area_um2"] < 160


@pytest.mark.parametrize("change, key", [
    (lambda sizing: sizing.pop("cascode"), "cascode"),
    (lambda sizing: sizing.pop("cell_units"), "cell_units"),
    (lambda sizing: sizing.update(cell_units="sixteen"), "cell_units"),
    (lambda sizing: sizing["unit"].pop("l_um"), "unit"),
    (lambda sizing: sizing["unit"].update(w_um="wide"), "unit"),
    (lambda sizing: sizing["switch"].update(fingers=2.5), "switch"),
    (lambda sizing: sizing.update(switch=[6.72, 0.6]), "switch"),
])
def test_garbled_sizing_names_its_key(change, key):
    sizing = json.loads(EXAMPLE.read_text())
    change(sizing)
    with pytest.raises(cells.SizingError, match=f"'{key}'"):
        cells.parse_sizing(sizing)


def test_sizes_below_the_rules_name_key_and_limit():
    sizing = json.loads(EXAMPLE.read_text())
    narrow = copy.deepcopy(sizing)
    narrow["cascode"]["w_um"] = 1.6
    with pytest.raises(LayoutRuleError, match=r"'cascode'.*0\.4 um is below the 0\.42 um"):
        cells.parse_sizing(narrow)
    short = copy.deepcopy(sizing)
    short["switch"]["l_um"] = 0.4
    with pytest.raises(LayoutRuleError, match=r"'switch'.*below the 0\.5 um"):
        cells.parse_sizing(short)
