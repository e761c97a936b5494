import copy
import json
import re
from pathlib import Path

import gdstk
import jinja2
import numpy as np
import pytest

from dogleg import cli
from dogleg.layout import array, cells, steering
from dogleg.layout.rules import LayoutRuleError
from dogleg.netlist import array as netlist_array
from dogleg.netlist import render

CASES = Path(__file__).parent / "cases"
EXAMPLE = CASES / "sizing" / "sizing_example.json"
SIXTEEN = CASES / "layout" / "sizing_sixteen.json"
METALS = (67, 68, 69, 70)
STEERING = ("dac8_steer", "dac8_lsb_steer")
SOURCES = ("dac8_block", "dac8_lsb_block", "dac8_reference_row", *array.DUMMIES)


def _sizing(name):
    if name == "sixteen":
        return json.loads(SIXTEEN.read_text())
    sizing = json.loads(EXAMPLE.read_text())
    sizing.update(json.loads((CASES / "layout" / "order_corner.json").read_text()))
    return sizing


@pytest.fixture(scope="module", params=["sixteen", "example_corner"])
def drawn(request, tmp_path_factory):
    sizing = _sizing(request.param)
    return sizing, steering.write(sizing, tmp_path_factory.mktemp(request.param))


def _ports(sizing):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(render.TEMPLATES),
                                     undefined=jinja2.StrictUndefined)
    values = {"generator": "test", "cascode": render.device_entry(sizing, "cascode"),
              "switch": render.device_entry(sizing, "switch")} | netlist_array.values(sizing)
    texts = {cell: environment.get_template(f"{cell}.spice.j2").render(**values) for cell in steering.CELLS}
    return {cell: re.search(r"^\.subckt \S+ (.*)$", text, re.M)[1].split() for cell, text in texts.items()}


def _top(path):
    (cell,) = gdstk.read_gds(path).top_level()
    return cell


def _shapes(cell, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def _merged(cell, layer):
    return gdstk.boolean(_shapes(cell, layer), [], "or")


def _holding(polygons, point):
    found = [polygon for polygon in polygons if gdstk.inside([point], polygon)[0]]
    assert len(found) == 1, f"{len(found)} shapes hold {point}"
    return found[0]


def _flat(path):
    cell = _top(path)
    return cell.copy(f"{cell.name}_flat").flatten()


def _switch_channels(flat):
    """Channels whose poly is contacted below the diffusion, which only the switches are."""
    poly = gdstk.boolean(_shapes(flat, (66, 20)), [], "or")
    diff = _shapes(flat, (65, 20))
    contacts = np.array([np.mean(polygon.points, axis=0) for polygon in _shapes(flat, (66, 44))])
    switches, others = [], []
    for stripe in poly:
        channels = gdstk.boolean([stripe], diff, "and")
        if not channels:
            continue
        low = min(channel.bounding_box()[0][1] for channel in channels)
        heads = contacts[np.array(gdstk.inside(contacts, stripe))]
        below = len(heads) > 0 and max(heads[:, 1]) < low
        (switches if below else others).extend(channels)
    return switches, others


def test_every_cell_is_written_with_its_subcells(drawn):
    _, report = drawn
    assert set(report) == set(array.CELLS) | set(steering.CELLS)
    for name, entry in report.items():
        library = gdstk.read_gds(entry["gds"])
        assert [cell.name for cell in library.top_level()] == [name]
        (x0, y0), (x1, y1) = library.top_level()[0].bounding_box()
        assert entry["width_um"] == pytest.approx(x1 - x0) and entry["height_um"] == pytest.approx(y1 - y0)
    names = {name: {cell.name for cell in gdstk.read_gds(report[name]["gds"]).cells} for name in steering.CELLS}
    assert names["dac8_lsb_steer"] == {"dac8_lsb_steer"}
    assert names["dac8_steering"] == {"dac8_steering", *STEERING}
    assert names["dac8_array"] == {"dac8_array", "dac8_sources", "dac8_steering", *STEERING, *SOURCES}


def test_every_port_is_labelled_on_metal(drawn):
    sizing, report = drawn
    for name, ports in _ports(sizing).items():
        cell = _top(report[name]["gds"])
        labelled = {label.text for label in cell.labels if label.layer in METALS and label.texttype == 5 and
                    any(gdstk.inside([label.origin], polygon)[0] for polygon in _shapes(cell, (label.layer, 20)))}
        assert set(ports) <= labelled, f"{name} lacks labels on metal for {set(ports) - labelled}"


def test_each_slot_sits_under_its_block_and_its_drain_runs_straight_down(drawn):
    sizing, report = drawn
    order = array.parse_order(sizing)
    pitch = report["dac8_sources"]["pitch_um"]
    width = report["dac8_steering"]["slot_width_um"]
    top = _top(report["dac8_array"]["gds"])
    (sources,) = [reference for reference in top.references if reference.cell.name == "dac8_sources"]
    (bank,) = [reference for reference in top.references if reference.cell.name == "dac8_steering"]
    blocks = [np.array(reference.origin) + sources.origin for reference in sources.cell.references
              if reference.cell.name in ("dac8_block", "dac8_lsb_block")]
    grid = np.min(blocks, axis=0)
    slots = []
    for reference in bank.cell.references:
        (x0, _), (_, y1) = reference.bounding_box()
        slots.append((x0 + bank.origin[0] - grid[0], reference.cell.name, y1 + bank.origin[1]))
    assert len(slots) == 16

    # a block in grid row r and column c takes slot r of column c, slot 0 on the left
    places = {f"DRAIN{select}": (place, "dac8_steer") for select, place in enumerate(order["msb"])}
    places |= {f"DRAINL{bit}": (order["lsb"], "dac8_lsb_steer") for bit in array.LSB_BITS}
    recorded = {entry.get("select", "LSB"): entry["x_um"] for entry in report["dac8_steering"]["slots"]}
    flat = _flat(report["dac8_array"]["gds"])
    met2 = _merged(flat, (69, 20))
    labels = {label.text: np.array(label.origin) for label in sources.cell.labels if label.text.startswith("DRAIN")}
    for net, ((row, column), name) in places.items():
        x0 = column * pitch[0] + row * width
        (held,) = [slot for slot in slots if abs(slot[0] - x0) < 1e-3]
        assert held[1] == name, f"{net}: the slot at {x0:g} um holds {held[1]}"
        key = int(net[5:]) if name == "dac8_steer" else "LSB"
        assert recorded[key] == pytest.approx(x0)

        # the track holds one x from the block's drain bar down into the slot, below its top edge
        x = labels[net][0] + sources.origin[0]
        assert x0 < x - grid[0] < x0 + width
        drain_y = grid[1] + row * pitch[1]
        track = _holding(met2, (x, held[2] - 0.3))
        (low, _), (high, y1) = track.bounding_box()
        assert high - low < 0.3, f"{net} leaves its x"
        assert drain_y < y1 < drain_y + pitch[1]


def test_no_drain_track_passes_over_a_switch(drawn):
    sizing, report = drawn
    flat = _flat(report["dac8_steering"]["gds"])
    switches, others = _switch_channels(flat)
    lsb = sum(size for _, size in steering.LSB_GROUPS)
    assert len(switches) == 2 * (15 * sizing["switch"]["fingers"] + lsb)
    assert len(others) == 15 * sizing["cascode"]["fingers"] + lsb
    met2 = _merged(flat, (69, 20))
    bank = _top(report["dac8_steering"]["gds"])
    drains = [label for label in bank.labels if label.text.startswith("DRAIN")]
    assert len(drains) == 19
    for label in drains:
        track = _holding(met2, label.origin)
        assert not gdstk.boolean([track], switches, "and"), f"{label.text} passes over a switch"


def test_output_buses_are_a_matched_pair_joined_to_every_cell(drawn):
    _, report = drawn
    bank = _top(report["dac8_steering"]["gds"])
    labels = {label.text: label.origin for label in bank.labels if label.layer == 70}
    buses = {net: np.array(_holding(_merged(bank, (70, 20)), labels[net]).bounding_box()) for net in ("IOUTP", "IOUTN")}
    (p0, p1), (n0, n1) = buses["IOUTP"], buses["IOUTN"]
    assert p1[1] - p0[1] == pytest.approx(n1[1] - n0[1])
    assert (p0[0], p1[0]) == pytest.approx((n0[0], n1[0]))
    cells_x = [reference.bounding_box() for reference in bank.references]
    assert p0[0] < min(box[0][0] for box in cells_x) + 1 and p1[0] > max(box[1][0] for box in cells_x) - 1
    assert p1[1] < min(box[0][1] for box in cells_x) and n1[1] < p0[1]

    # one via2 from each slot's output line onto each bus
    via2 = [np.mean(polygon.points, axis=0) for polygon in _shapes(bank, (69, 44))]
    for net, ((x0, y0), (x1, y1)) in buses.items():
        on_bus = [point for point in via2 if x0 < point[0] < x1 and y0 < point[1] < y1]
        assert len(on_bus) == 16, f"{net} has {len(on_bus)} via2"


def test_switch_lines_leave_the_bank_at_its_bottom_edge(drawn):
    sizing, report = drawn
    bank = _top(report["dac8_steering"]["gds"])
    met2 = _merged(bank, (69, 20))
    lines = [label for label in bank.labels if label.text.startswith("SW")]
    assert len(lines) == 38
    for label in lines:
        assert label.origin[1] < 1
        low = _holding(met2, label.origin).bounding_box()[0][1]
        assert low == pytest.approx(0)


def test_slot_plan():
    assert steering.slot_width(23430) == 5855
    assert steering.slot_width(23440) == 5860
    offsets = steering.drain_offsets(5855)
    assert offsets["DRAIN"] == 2925 + steering.AXIS_GAP
    assert [offsets[f"DRAINL{bit}"] for bit in (3, 2, 1, 0)] == [3595, 3995, 4395, 4795]


def test_lsb_cell_needs_room_for_its_lines():
    size = cells.parse_sizing(_sizing("sixteen"))
    steering.lsb_steer(size, 4140)
    with pytest.raises(LayoutRuleError, match="met2 lines"):
        steering.lsb_steer(size, 4135)


@pytest.mark.parametrize("rows", [[(0, 420), (20000, 20420)], [(20000, 20420), (0, 420)]], ids=["up", "down"])
def test_farthest_row_from_an_ntap_row(rows):
    taps = [(30000, 30290), (-5000, -4710)]
    assert steering._farthest(rows, taps) == 10000
    assert steering._farthest(rows, taps[::-1]) == 10000


def test_ntap_row_added_just_past_the_latchup_reach():
    reach = cells._latchup_reach()
    taps = [(-290, 0)]
    assert steering._farthest([(reach - 420, reach)], taps) == reach
    assert steering._farthest([(reach - 415, reach + 5)], taps) == reach + 5


def test_finger_rows_take_the_most_fingers_that_fit():
    device = {"w": 420, "l": 600, "fingers": 16}
    assert steering._per_row(device, 3770, "cascode") == 4
    assert steering._per_row(device, 3765, "cascode") == 2
    assert steering._per_row(device | {"fingers": 5}, 3770, "cascode") == 1
    with pytest.raises(LayoutRuleError, match="cascode"):
        steering._per_row(device, 1125, "cascode")


@pytest.mark.parametrize("change, key", [
    (lambda sizing: sizing.pop("switch"), "switch"),
    (lambda sizing: sizing["cascode"].update(fingers="sixteen"), "cascode"),
    (lambda sizing: sizing["cascode"].pop("w_um"), "cascode"),
    (lambda sizing: sizing.update(cell_units=None), "cell_units"),
    (lambda sizing: sizing.pop("msb_order"), "msb_order"),
    (lambda sizing: sizing["msb_order"]["msb_blocks"].pop(), "msb_order"),
])
def test_garbled_or_missing_sizing_is_refused_and_nothing_written(tmp_path, change, key):
    sizing = copy.deepcopy(_sizing("sixteen"))
    change(sizing)
    with pytest.raises(cells.SizingError, match=f"'{key}'"):
        steering.write(sizing, tmp_path / "out")
    assert not (tmp_path / "out").exists()
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    assert cli.main(["layout", "--sizing", str(path), "--out", str(tmp_path / "built")]) == 1
    assert not (tmp_path / "built").exists()


def test_reference_bank_is_weighed_where_it_is_drawn(drawn):
    _, report = drawn
    plan = report["dac8_array"]["reference_bank"]
    centres = np.array(plan["centres_um"])
    assert plan["units"] == len(centres) == 8
    # centred on the grid's vertical centre line, in one row just over the grid
    assert np.sort(centres[:, 0]) == pytest.approx(-np.sort(centres[:, 0])[::-1], abs=1e-3)
    assert np.ptp(centres[:, 1]) == pytest.approx(0.0) and 0 < plan["above_grid_um"] < 2
    assert plan["error_pct"] == pytest.approx(steering.reference_study({"pitch": report["dac8_sources"]["pitch_um"]}, centres)["error_pct"], abs=1e-3)
    assert plan["worst_pct"] < 0.25

    # its drain and gate leave dac8_array at the top edge
    cell = gdstk.read_gds(report["dac8_array"]["gds"]).top_level()[0]
    (_, _), (_, top) = cell.bounding_box()
    labels = {label.text: label.origin for label in cell.labels if label.texttype == 5}
    assert all(top - 0.5 <= labels[net][1] <= top for net in ("IREF", "REFDRAIN"))


def test_reference_study_by_hand():
    # halves 10 um above and 30 um below the grid's centre on a 20 x 5 um pitch: the centroid sits 10 um low,
    # so a gradient of 1 % over the 80 um grid across it leaves the array 10 / 80 % above the reference
    drawn = {"pitch": [20.0, 5.0]}
    study = steering.reference_study(drawn, [[0.0, 10.0], [0.0, -30.0]])
    assert study["error_pct"]["linear_0"] == pytest.approx(0.0, abs=1e-9)
    assert abs(study["error_pct"]["linear_90"]) == pytest.approx(10 / 80, rel=1e-3)
    balanced = steering.reference_study(drawn, [[0.0, 20.0], [0.0, -20.0]])
    assert balanced["error_pct"]["linear_90"] == pytest.approx(0.0, abs=1e-9)
    assert balanced["worst"] == "quadratic"
