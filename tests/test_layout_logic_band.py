import copy
import json
import re
from pathlib import Path

import numpy as np
import pytest

from dogleg.layout import logic, logic_band, steering
from dogleg.layout.rules import LayoutRuleError

CASES = Path(__file__).parent / "cases"
SIZING = json.loads((CASES / "sizing" / "sizing_example.json").read_text())
SIZING.update(json.loads((CASES / "layout" / "order_example.json").read_text()))
# the LSB block in the far corner, so its slot is the bank's right end
CORNER = SIZING | json.loads((CASES / "layout" / "order_corner.json").read_text())
NETLISTS = Path(__file__).parent.parent / "netlist"


@pytest.fixture(scope="module", params=["left", "right"])
def band(request):
    return logic_band.band(SIZING if request.param == "left" else CORNER)


def _pins(design):
    found = {}
    for pin in design.pins.values():
        (x0, y0), (x1, y1) = np.sort(pin.xy, axis=0)
        found.setdefault(pin.netname, []).append(((x0 + x1) / 2, y0, y1))
    return found


def _ports(cell):
    text = (NETLISTS / f"{cell}.spice").read_text()
    return re.search(rf"^\.subckt {cell} (.*)$", text, re.M)[1].split()


@pytest.mark.parametrize("sizing", [SIZING, CORNER])
def test_switch_lines_meet_the_steering_bank(sizing):
    _, parts, places = logic_band.band(sizing)
    plan = logic_band.slot_plan(sizing)
    pins = _pins(parts["dac8_logic"])
    top = max(y1 for entries in pins.values() for _, _, y1 in entries)
    order = steering.array.parse_order(sizing)
    for slot in steering._slots(order, plan["pitch_x"]):
        for net, offset in steering._slot_lines(slot, plan["width"]).items():
            if net.startswith("IOUT"):
                continue
            (x, _, y1), = pins[net]
            assert x - places["grid_x"] == slot["x"] + offset, net
            assert y1 == top, net


def _offsets(design):
    return {item.cellname: np.asarray(item.xy) for item in design.elements.values() if item.__class__.__name__ == "Instance"}


def test_every_select_runs_straight_up_into_its_driver(band):
    _, parts, _ = band
    offsets = _offsets(parts["dac8_logic"])
    drivers = _pins(parts["dac8_drivers"])
    for row, nets in (("decoder_row_column", [f"SEL{k}" for k in range(15)]),
                      ("lsb_delay", [f"L{bit}" for bit in logic_band.LSB_BITS])):
        pins = _pins(parts[row])
        for net in nets:
            (x_up, _, y_top), = pins[net]
            (x_down, y_bottom, _), = drivers[net]
            assert x_up + offsets[row][0] == x_down + offsets["dac8_drivers"][0], net
            assert y_top + offsets[row][1] == y_bottom + offsets["dac8_drivers"][1], net


@pytest.mark.parametrize("sizing", [SIZING, CORNER])
def test_drivers_cover_every_select_and_lsb_bit_once(sizing):
    plan = logic_band.slot_plan(sizing)
    nets = [place["net"] for place in plan["places"]]
    assert sorted(nets) == sorted([f"SEL{k}" for k in range(15)] + [f"L{bit}" for bit in logic_band.LSB_BITS])
    xs = [place["x"] for place in plan["places"]]
    assert xs == sorted(xs) and all(right - left >= plan["width"] for left, right in zip(xs, xs[1:]))


@pytest.mark.parametrize("cell", ["dac8_drivers", "decoder_row_column", "lsb_delay", "dac8_logic", "switch_driver"])
def test_every_port_is_labelled(band, cell):
    _, parts, _ = band
    labelled = set(_pins(parts[cell]))
    assert set(_ports(cell)) <= labelled


def test_a_slot_too_narrow_for_the_driver_is_refused():
    nor2 = 2730
    assert logic_band.driver_plan(2 * nor2 + 10, nor2)[1] >= 0
    with pytest.raises(LayoutRuleError, match="more than"):
        logic_band.driver_plan(2 * nor2 - 10, nor2)


def test_an_lsb_block_away_from_the_left_end_is_refused():
    sizing = copy.deepcopy(SIZING)
    order = sizing["msb_order"]
    order["lsb_block"], order["msb_blocks"][0] = order["msb_blocks"][0], order["lsb_block"]
    with pytest.raises(LayoutRuleError, match="one end"):
        logic_band.slot_plan(sizing)


def test_track_heights_keep_clear_of_every_via_row():
    riser = 2055
    heights = logic_band.track_heights(0, True, riser)
    found = [next(heights) for _ in range(12)]
    blocked = [logic_band.row_y(0, True, y) for y in (logic.GATE_Y, riser, logic_band.rail_y("AVDD"),
                                                        logic_band.rail_y("AVSS"))]
    assert found == sorted(found, reverse=True)
    assert all(upper - lower >= logic_band.TRACK_PITCH for upper, lower in zip(found, found[1:]))
    assert all(abs(y - value) >= logic_band.PAD_CLEARANCE for y in found for value in blocked)
    assert found[-1] < 0


def test_spans_share_a_track_only_with_met3_space_between():
    space = logic_band.MET3_SPACE
    for spans in ({"a": (0, 1000), "b": (1000 + space, 2000)}, {"b": (1000 + space, 2000), "a": (0, 1000)}):
        tracks = logic_band._assign(spans, iter([10, 20, 30]))
        assert tracks == {"a": 10, "b": 10}
    for spans in ({"a": (0, 1000), "b": (1000 + space - 5, 2000)}, {"b": (1000 + space - 5, 2000), "a": (0, 1000)}):
        tracks = logic_band._assign(spans, iter([10, 20, 30]))
        assert tracks == {"a": 10, "b": 20}


def test_a_row_with_a_missing_pin_or_narrow_extent_is_refused(band):
    designs, _, _ = band
    instances = [("logic_inv", "XI", 0, False, {"A": "IN", "Y": "OUT", "B": "NONE"})]
    with pytest.raises(LayoutRuleError, match="no pin B"):
        logic_band.routed_row("test_row", designs, instances)
    instances = [("logic_inv", "XI", 0, False, {"A": "IN", "Y": "OUT"})]
    with pytest.raises(LayoutRuleError, match="extent"):
        logic_band.routed_row("test_row", designs, instances, extent=(100, 1000))
    with pytest.raises(LayoutRuleError, match="no pin on MISSING"):
        logic_band.routed_row("test_row", designs, instances, up=["MISSING"])


def test_the_drawn_widths_come_from_the_sizing():
    sizing = copy.deepcopy(SIZING)
    sizing["logic"]["cells"]["logic_inv"] = [0.84, 1.26]
    elements = logic_band._designs(sizing)["logic_inv"].elements
    assert (elements["nmos"].params["w"], elements["pmos"].params["w"]) == (840, 1260)
    elements = logic_band._designs(SIZING)["logic_inv"].elements
    assert (elements["nmos"].params["w"], elements["pmos"].params["w"]) == (420, 840)
    sizing["logic"]["l_um"] = 0.6
    with pytest.raises(LayoutRuleError, match="drawn for 0.5 um"):
        logic_band._designs(sizing)
