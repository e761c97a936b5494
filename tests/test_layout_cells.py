import copy
import json
import re
from pathlib import Path

import gdstk
import numpy as np
import pytest

from dogleg.layout import array, cells, gds, rules, steering, templates
from dogleg.layout.rules import LayoutRuleError
from dogleg.netlist.render import render

CASES = Path(__file__).parent / "cases"
EXAMPLE = CASES / "sizing" / "sizing_example.json"
# a slot of the minimum and the tall sizing holds no switch pair side by side
NARROW = [CASES / "layout" / "sizing_minimum.json", CASES / "layout" / "sizing_tall.json"]
SIZINGS = [EXAMPLE] + [path for path in sorted((CASES / "layout").glob("sizing_*.json")) if path not in NARROW]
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


def _merged(cell, layer):
    shapes = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (layer, 20)]
    return gdstk.boolean(shapes, [], "or")


def _holding(polygons, point):
    (found,) = [polygon for polygon in polygons if gdstk.inside([point], polygon)[0]]
    return np.array(found.bounding_box())


def test_steering_cell_fills_one_slot_under_its_block(drawn):
    sizing, report = drawn
    size = cells.parse_sizing(sizing)
    slot = steering.slot_width(array._bbox(cells.block(size))[2])
    (cell,) = gdstk.read_gds(report["dac8_steer"]["gds"]).top_level()
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert (x0, y0) == (0, 0) and x1 == pytest.approx(slot / 1000)

    # DRAIN comes in at the top edge at the slot's drain x, SWP and SWN leave side by side at the bottom
    labels = {label.text: np.array(label.origin) for label in cell.labels if label.layer == 69}
    met2 = _merged(cell, 69)
    drain = _holding(met2, labels["DRAIN"])
    assert drain[1][1] == pytest.approx(y1)
    assert labels["DRAIN"][0] == pytest.approx(steering.drain_offsets(slot)["DRAIN"] / 1000)
    swp, swn = _holding(met2, labels["SWP"]), _holding(met2, labels["SWN"])
    assert swp[0][1] == swn[0][1] == pytest.approx(0)
    assert swp[1][1] - swp[0][1] == pytest.approx(swn[1][1] - swn[0][1])
    between = [x for text, (x, _) in labels.items() if text != "DRAIN" and labels["SWP"][0] < x < labels["SWN"][0]]
    assert not between
    assert labels["SWP"][0] + labels["SWN"][0] == pytest.approx(2 * labels["DRAIN"][0] - 2 * steering.AXIS_GAP / 1000)


def test_steering_cell_takes_its_finger_counts_from_sizing(tmp_path):
    sizing = json.loads(EXAMPLE.read_text())
    report = cells.write_all(sizing, tmp_path)
    (cell,) = gdstk.read_gds(report["dac8_steer"]["gds"]).top_level()
    flat = cell.copy("flat").flatten()
    poly = [polygon for polygon in flat.polygons if (polygon.layer, polygon.datatype) == (66, 20)]
    diff = [polygon for polygon in flat.polygons if (polygon.layer, polygon.datatype) == (65, 20)]
    channels = gdstk.boolean(poly, diff, "and")
    assert len(channels) == sizing["cascode"]["fingers"] + 2 * sizing["switch"]["fingers"]


@pytest.mark.parametrize("path", NARROW, ids=lambda path: path.stem)
def test_slot_too_narrow_for_the_switch_pair_is_refused(tmp_path, path):
    with pytest.raises(LayoutRuleError, match="switch .* slot"):
        cells.write_all(json.loads(path.read_text()), tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_pair_fits_the_slot_exactly_and_not_5nm_less():
    size = cells.parse_sizing(json.loads((CASES / "layout" / "sizing_sixteen.json").read_text()))
    fingers = 2 * templates.mos_geometry(size["switch"]["w"], size["switch"]["l"], 1)["width"]
    least = fingers + rules.DIFF_SPACE_HV + 2 * cells.MARGIN
    design = steering.steer(size, least)
    assert gds.library([design]).cells[0].bounding_box()[1][0] == pytest.approx(least / 1000)
    with pytest.raises(LayoutRuleError, match="switch"):
        steering.steer(size, least - rules.GRID)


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
