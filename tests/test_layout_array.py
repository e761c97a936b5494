import copy
import json
import re
from pathlib import Path

import gdstk
import jinja2
import numpy as np
import pytest

from dogleg import cli
from dogleg.layout import array, cells, gds, steering
from dogleg.netlist import array as netlist_array
from dogleg.netlist import render

CASES = Path(__file__).parent / "cases"
EXAMPLE = CASES / "sizing" / "sizing_example.json"
ORDERS = [CASES / "layout" / "order_example.json", CASES / "layout" / "order_corner.json"]
METALS = {67: "li1", 68: "met1", 69: "met2", 70: "met3"}
BLOCKS = ("dac8_block", "dac8_lsb_block")


def _sizing(order=ORDERS[0]):
    sizing = json.loads(EXAMPLE.read_text())
    sizing.update(json.loads(order.read_text()))
    return sizing


def _ports(sizing):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(render.TEMPLATES),
                                     undefined=jinja2.StrictUndefined)
    values = {"generator": "test", "unit": render.device_entry(sizing, "unit")} | netlist_array.values(sizing)
    texts = {cell: environment.get_template(f"{cell}.spice.j2").render(**values) for cell in array.CELLS}
    return {cell: re.search(r"^\.subckt \S+ (.*)$", text, re.M)[1].split() for cell, text in texts.items()}


def _polygon_at(cell, layer, point):
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == (layer, 20) and gdstk.inside([point], polygon)[0]:
            return polygon
    return None


def _top(path):
    (cell,) = gdstk.read_gds(path).top_level()
    return cell


def _boxes(cell, layer):
    return [np.array(polygon.bounding_box()) for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def _channels(cell):
    flat = cell.copy(f"{cell.name}_flat").flatten()
    poly = [polygon for polygon in flat.polygons if (polygon.layer, polygon.datatype) == (66, 20)]
    diff = [polygon for polygon in flat.polygons if (polygon.layer, polygon.datatype) == (65, 20)]
    return gdstk.boolean(poly, diff, "and")


@pytest.fixture(scope="module", params=ORDERS, ids=lambda path: path.stem)
def drawn(request, tmp_path_factory):
    sizing = _sizing(request.param)
    return sizing, array.write(sizing, tmp_path_factory.mktemp(request.param.stem))


def test_both_cells_are_written_with_their_subcells(drawn):
    _, report = drawn
    assert set(report) == set(array.CELLS)
    for name, entry in report.items():
        library = gdstk.read_gds(entry["gds"])
        assert [cell.name for cell in library.top_level()] == [name]
        (x0, y0), (x1, y1) = library.top_level()[0].bounding_box()
        assert entry["width_um"] == pytest.approx(x1 - x0) and entry["height_um"] == pytest.approx(y1 - y0)
        assert entry["area_um2"] == pytest.approx(entry["width_um"] * entry["height_um"], rel=1e-3)
    names = {cell.name for cell in gdstk.read_gds(report["dac8_sources"]["gds"]).cells}
    assert names == {"dac8_sources", "dac8_reference_row", *BLOCKS, *array.DUMMIES}


def test_every_port_is_labelled_on_metal(drawn):
    sizing, report = drawn
    for name, ports in _ports(sizing).items():
        cell = _top(report[name]["gds"])
        labelled = {label.text for label in cell.labels
                    if label.layer in METALS and label.texttype == 5 and _polygon_at(cell, label.layer, label.origin)}
        assert set(ports) <= labelled, f"{name} lacks labels on metal for {set(ports) - labelled}"


def test_each_block_sits_at_its_place_and_drives_its_drain(drawn):
    sizing, report = drawn
    entry = report["dac8_sources"]
    pitch = np.array(entry["pitch_um"])
    cell = _top(entry["gds"])
    placed = [(reference.cell.name, np.array(reference.origin)) for reference in cell.references
              if reference.cell.name in BLOCKS]
    origin = np.min([at for _, at in placed], axis=0)
    grid = {tuple(np.round((at - origin) / pitch).astype(int)[::-1]): name for name, at in placed}
    order = sizing["msb_order"]
    wanted = {tuple(place): "dac8_block" for place in order["msb_blocks"]}
    assert grid == wanted | {tuple(order["lsb_block"]): "dac8_lsb_block"}

    drains = {label.text: label.origin for label in cell.labels if label.text.startswith("DRAIN")}
    lsb_row, lsb_column = order["lsb_block"]
    lines = {f"DRAIN{select}": place for select, place in enumerate(order["msb_blocks"])}
    lines |= {f"DRAINL{bit}": (lsb_row, lsb_column) for bit in array.LSB_BITS}
    for net, (row, column) in lines.items():
        (x0, _), (x1, top) = _polygon_at(cell, 69, drains[net]).bounding_box()
        low = origin + pitch * (column, row)
        assert low[0] <= x0 and x1 <= low[0] + pitch[0], f"{net} leaves the array outside column {column}"
        assert low[1] <= top <= low[1] + pitch[1], f"{net} does not end in row {row}"

    for select, block in enumerate(entry["blocks"]):
        assert [block["row"], block["column"]] == order["msb_blocks"][select] and block["select"] == select
        centre = origin + pitch * (np.array(order["msb_blocks"][select])[::-1] + 0.5)
        assert block["centre_um"] == pytest.approx(centre.tolist(), abs=1e-3)
    assert [entry["lsb_block"]["row"], entry["lsb_block"]["column"]] == order["lsb_block"]


def test_dummies_and_rings_surround_the_blocks(drawn):
    _, report = drawn
    entry = report["dac8_sources"]
    cell = _top(entry["gds"])
    count = {name: 0 for name in array.DUMMIES}
    dummies = []
    for reference in cell.references:
        if reference.cell.name in count:
            count[reference.cell.name] += 1
            dummies.append(reference.bounding_box())
    assert count == {"dac8_dummy_column": 8, "dac8_dummy_row": 10, "dac8_dummy_corner": 6}
    low = np.min([reference.origin for reference in cell.references if reference.cell.name in BLOCKS], axis=0)
    high = low + array.GRID * np.array(entry["pitch_um"])
    for (x0, y0), (x1, y1) in dummies:
        assert x1 <= low[0] + 1e-6 or x0 >= high[0] - 1e-6 or y1 <= low[1] + 1e-6 or y0 >= high[1] - 1e-6
    core = np.min([box[0] for box in dummies], axis=0), np.max([box[1] for box in dummies], axis=0)
    assert np.all(core[0] < low) and np.all(high < core[1])

    # every unit of the grid, the reference row and the ring of dummies has a channel
    assert len(_channels(cell)) == 16 * 16 + 16 + 2 * 16 + 2 * 16 + 6

    # ntap ring inside the nwell around the dummies, ptap ring outside it
    taps = _boxes(cell, (65, 44))
    nsdm, psdm, nwell = _boxes(cell, (93, 44)), _boxes(cell, (94, 20)), _boxes(cell, (64, 20))

    def under(box, implants):
        return any(np.all(implant[0] <= box[0]) and np.all(box[1] <= implant[1]) for implant in implants)

    ntap = [box for box in taps if under(box, nsdm)]
    ptap = [box for box in taps if under(box, psdm)]
    assert len(ntap) == 4 and len(ptap) == 4
    ntap_box = np.min([box[0] for box in ntap], axis=0), np.max([box[1] for box in ntap], axis=0)
    ptap_box = np.min([box[0] for box in ptap], axis=0), np.max([box[1] for box in ptap], axis=0)
    assert np.all(ntap_box[0] < core[0]) and np.all(core[1] < ntap_box[1])
    assert np.all(ptap_box[0] < ntap_box[0]) and np.all(ntap_box[1] < ptap_box[1])
    assert under(ntap_box, nwell) and not any(under(box, nwell) for box in ptap)

    labels = {label.text: label for label in cell.labels if label.texttype == 5}
    x, y = labels["AVSS"].origin
    assert ptap_box[0][1] <= y <= ptap_box[0][1] + cells.TAP_WIDTH / 1000 and ptap_box[0][0] < x < ptap_box[1][0]


def test_avdd_mesh_feeds_every_block_on_met3(drawn):
    _, report = drawn
    entry = report["dac8_sources"]
    cell = _top(entry["gds"])
    pitch = np.array(entry["pitch_um"])
    blocks = [np.array(reference.origin) for reference in cell.references if reference.cell.name in BLOCKS]
    low, high = np.min(blocks, axis=0), np.max(blocks, axis=0) + pitch

    # the port is on the mesh, in the middle of the blocks
    (label,) = [label for label in cell.labels if label.text == "AVDD" and label.texttype == 5]
    assert label.layer == 70 and _polygon_at(cell, 70, label.origin) is not None
    assert np.all(low + pitch < label.origin) and np.all(label.origin < high - pitch)

    # every block's tap strap is under met3 and tied to it at many places
    tap = (cells.MARGIN + cells.TAP_WIDTH / 2) / 1000
    via2 = [np.mean(polygon.points, axis=0) for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (69, 44)]
    for origin in blocks:
        y = origin[1] + tap
        assert _polygon_at(cell, 70, (origin[0] + pitch[0] / 2, y)) is not None
        stacks = [point for point in via2 if origin[0] <= point[0] <= origin[0] + pitch[0] and abs(point[1] - y) < 0.01]
        assert len(stacks) >= 8, f"the block at {origin.tolist()} has {len(stacks)} via stacks"

    # no stack's met2 comes near a drain or VBP track
    tracks = [box for box in _boxes(cell, (69, 20)) if box[1][1] - box[0][1] > 2]
    pads = [box for box in _boxes(cell, (69, 20)) if box[1][1] - box[0][1] <= 0.4 and
            any(np.all(box[0] < point) and np.all(point < box[1]) for point in via2)]
    assert pads
    for pad in pads:
        for track in tracks:
            apart = np.maximum(track[0] - pad[1], pad[0] - track[1])
            assert np.max(apart) >= array.MET2_SPACE / 1000 - 1e-6


def test_lsb_block_keeps_the_block_plan_below_its_top_row(drawn):
    _, report = drawn
    sizing = _sizing()
    lsb = _top(report["dac8_lsb_block"]["gds"])
    block = gds.library([cells.block(cells.parse_sizing(sizing))]).cells[0]
    assert lsb.bounding_box()[1][0] == pytest.approx(block.bounding_box()[1][0])
    assert len(_channels(lsb)) == len(_channels(block)) == 16

    def rows(cell):
        return sorted({(round(y0, 3), round(y1, 3)) for (_, y0), (_, y1) in _boxes(cell, (65, 20))})

    below, top = rows(lsb)[:-1], rows(lsb)[-1]
    assert below == rows(block)[:-1]
    assert top[0] - rows(block)[-1][0] == pytest.approx(0.17)


@pytest.mark.parametrize("change", [
    lambda sizing: sizing.pop("msb_order"),
    lambda sizing: sizing.update(msb_order="0,0"),
    lambda sizing: sizing["msb_order"].pop("lsb_block"),
    lambda sizing: sizing["msb_order"]["msb_blocks"].pop(),
    lambda sizing: sizing["msb_order"]["msb_blocks"].__setitem__(-1, [2, 1]),
    lambda sizing: sizing["msb_order"].update(lsb_block=[4, 0]),
    lambda sizing: sizing["msb_order"].update(lsb_block=["0", 0]),
    lambda sizing: sizing["msb_order"].update(lsb_block=[0, 0, 0]),
    lambda sizing: sizing["msb_order"].update(grid=5),
    lambda sizing: sizing["msb_order"].update(pitch_um=[22.03]),
    lambda sizing: sizing["msb_order"].update(pitch_um=[22.03, 3.976]),
    lambda sizing: sizing["msb_order"].update(pitch_um=[22.029, 3.975]),
], ids=["missing", "not_a_table", "no_lsb", "fourteen", "twice", "off_grid", "text", "triple", "grid",
        "pitch_short", "pitch_high", "pitch_low"])
def test_garbled_or_missing_order_is_refused_and_nothing_written(tmp_path, change):
    sizing = copy.deepcopy(_sizing())
    change(sizing)
    with pytest.raises(array.OrderError, match="'msb_order'"):
        array.write(sizing, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_pitch_within_half_a_nanometre_is_taken():
    sizing = _sizing()
    order = array.parse_order(sizing)
    block = cells.block(cells.parse_sizing(sizing))
    order["pitch_um"] = [22.0304, 3.9746]
    assert array._checked_pitch(order, block) == pytest.approx([22.03, 3.975])


def test_layout_command_writes_nothing_without_an_order(tmp_path, capsys):
    sizing = json.loads(EXAMPLE.read_text())
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    assert cli.main(["layout", "--sizing", str(path), "--out", str(tmp_path / "out")]) == 1
    assert "msb_order" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_other_cell_sizes_are_refused(tmp_path):
    sizing = json.loads((CASES / "layout" / "sizing_odd.json").read_text())
    sizing.update(json.loads(ORDERS[0].read_text()))
    with pytest.raises(cells.SizingError, match="'cell_units'"):
        array.write(sizing, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_drain_tracks_sit_at_their_steering_slots(drawn):
    sizing, report = drawn
    entry = report["dac8_sources"]
    cell = _top(entry["gds"])
    origin = np.min([reference.origin for reference in cell.references if reference.cell.name in BLOCKS], axis=0)
    wanted = steering.drain_x(array.parse_order(sizing), round(entry["pitch_um"][0] * 1000))
    drains = {label.text: label.origin for label in cell.labels if label.text.startswith("DRAIN")}
    assert set(drains) == set(wanted)
    for net, x in wanted.items():
        assert drains[net][0] == pytest.approx(origin[0] + x / 1000, abs=1e-6), net
    assert min(np.diff(sorted(wanted.values()))) >= array.MET2_WIDTH + array.MET2_SPACE


def test_reference_bank_stands_over_the_grid_centre_inside_the_ring(drawn):
    _, report = drawn
    cell = _top(report["dac8_sources"]["gds"])
    pitch = np.array(report["dac8_sources"]["pitch_um"])
    blocks = [np.array(reference.origin) for reference in cell.references if reference.cell.name in BLOCKS]
    low = np.min(blocks, axis=0)
    high = low + array.GRID * pitch
    rows = sorted((reference.bounding_box() for reference in cell.references
                   if reference.cell.name == "dac8_reference_row"), key=lambda box: box[0][0])
    assert len(rows) == 2
    # side by side on the grid's top edge, over the two middle block columns
    assert rows[0][0] == pytest.approx((low[0] + pitch[0], high[1])) and rows[1][0] == pytest.approx((low[0] + 2 * pitch[0], high[1]))
    # dummies over and beside it
    dummies = [reference.bounding_box() for reference in cell.references if reference.cell.name in array.DUMMIES]
    assert any(box[0][1] == pytest.approx(rows[0][1][1]) and box[0][0] == pytest.approx(rows[0][0][0]) for box in dummies)
    assert any(box[1][0] == pytest.approx(rows[0][0][0]) and box[0][1] == pytest.approx(high[1]) for box in dummies)

    # drain and gate on met2 risers to the top edge, one each
    (_, _), (_, top) = cell.bounding_box()
    labels = {label.text: label.origin for label in cell.labels if label.texttype == 5}
    for net in ("REFDRAIN", "IREF"):
        (_, _), (_, riser_top) = _polygon_at(cell, 69, labels[net]).bounding_box()
        assert riser_top == pytest.approx(top)


@pytest.mark.parametrize("count", [0, 3, 5])
def test_reference_cells_that_cannot_be_centred_are_refused(count):
    with pytest.raises(array.LayoutRuleError, match="centred"):
        array.reference_columns(count)
    assert array.reference_columns(2) == [1, 2] and array.reference_columns(4) == [0, 1, 2, 3]
