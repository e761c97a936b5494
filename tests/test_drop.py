import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from dogleg.layout import drop
from dogleg.layout.drop import DropError, Sink, Stack, Strap

CASES = Path(__file__).parent / "cases"
EXAMPLE = CASES / "sizing" / "sizing_example.json"
ORDER = CASES / "layout" / "order_example.json"


def _two_straps():
    straps = [Strap("met3", (0, 0, 20000, 1000)), Strap("met1", (19885, 500, 20115, 10500))]
    stacks = [Stack(20000, 500, "met1", "met3", 5.0)]
    sinks = [Sink("far", 20000, 10500, "met1", 100e-6), Sink("near", 20000, 5500, "met1", 50e-6)]
    return straps, stacks, sinks, (0, 500, "met3")


def test_two_strap_network_matches_the_hand_value():
    met3 = 0.047 * 20000 / 1000
    met1 = 0.125 * 5000 / 230
    near = 150e-6 * (met3 + 5.0 + met1)
    far = near + 100e-6 * met1
    drops = drop.solve(*_two_straps())
    assert drops["near"] == pytest.approx(near, rel=1e-9)
    assert drops["far"] == pytest.approx(far, rel=1e-9)


def test_sinks_of_one_name_give_their_current_weighted_mean():
    straps, stacks, sinks, port = _two_straps()
    alone = drop.solve(straps, stacks, sinks, port)
    joined = drop.solve(straps, stacks, [replace(sink, name="block") for sink in sinks], port)
    assert joined["block"] == pytest.approx((2 * alone["far"] + alone["near"]) / 3, rel=1e-9)


def test_crossing_straps_of_one_layer_meet():
    straps = [Strap("met3", (0, 0, 10000, 1000)), Strap("met3", (9000, 0, 10000, 20000))]
    sinks = [Sink("top", 9500, 20000, "met3", 1e-3)]
    drops = drop.solve(straps, [], sinks, (0, 500, "met3"))
    assert drops["top"] == pytest.approx(1e-3 * 0.047 * (9500 / 1000 + 19500 / 1000), rel=1e-9)


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_worst_and_best_are_picked_in_either_order(first, second):
    drops = {first: 30e-6, second: 10e-6}
    result = drop.summary(dict(reversed(list(drops.items()))), 2.0)
    assert result["worst"] == first and result["best"] == second
    assert result["shift_pct"] == pytest.approx(20e-6 * 2.0 * 100)
    result = drop.summary(drops, 2.0)
    assert result["worst"] == first and result["best"] == second


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_sink_does_not_depend_on_the_listing(reverse):
    straps, stacks, sinks, port = _two_straps()
    result = drop.summary(drop.solve(straps, stacks, sinks[::-1] if reverse else sinks, port), 2.0)
    assert (result["worst"], result["best"]) == ("far", "near")


def test_sink_on_the_strap_end_is_taken_and_one_nanometre_past_it_is_refused():
    straps, stacks, sinks, port = _two_straps()
    drop.solve(straps, stacks, [replace(sinks[0], y=10500)], port)
    with pytest.raises(DropError, match="lies on no met1 strap"):
        drop.solve(straps, stacks, [replace(sinks[0], y=10501)], port)


def _garble(change):
    straps, stacks, sinks, port = _two_straps()
    parts = {"straps": straps, "stacks": stacks, "sinks": sinks, "port": port}
    change(parts)
    return parts


@pytest.mark.parametrize("change, message", [
    (lambda parts: parts["straps"].__setitem__(1, Strap("met1", (19885, 500, 19885, 10500))), "no area"),
    (lambda parts: parts["straps"].__setitem__(1, Strap("met9", (19885, 500, 20115, 10500))), "met9"),
    (lambda parts: parts["straps"].__setitem__(0, Strap("met3", (0, 0, math.nan, 1000))), "not finite"),
    (lambda parts: parts["straps"].__setitem__(0, Strap("met3", (0, 0, "20000", 1000))), "not a number"),
    (lambda parts: parts["straps"].__setitem__(0, Strap("met3", (0, 0, 20000))), "x0, y0, x1, y1"),
    (lambda parts: parts["stacks"].__setitem__(0, replace(parts["stacks"][0], ohms=0.0)), "not positive"),
    (lambda parts: parts["stacks"].clear(), "not joined to the port"),
    (lambda parts: parts["sinks"].__setitem__(0, replace(parts["sinks"][0], amps=0.0)), "not positive"),
    (lambda parts: parts["sinks"].__setitem__(0, replace(parts["sinks"][0], amps=-1e-6)), "not positive"),
    (lambda parts: parts["sinks"].clear(), "no sink"),
    (lambda parts: parts.update(port=(0, 500)), "x, y, layer"),
    (lambda parts: parts.update(port=(0, 5000, "met3")), "the port"),
], ids=["no_area", "layer", "nan", "text", "short_box", "stack_ohms", "unjoined", "zero_current",
        "negative_current", "no_sink", "port_tuple", "port_off_metal"])
def test_garbled_network_is_refused(change, message):
    parts = _garble(change)
    with pytest.raises(DropError, match=message):
        drop.solve(parts["straps"], parts["stacks"], parts["sinks"], parts["port"])


@pytest.mark.parametrize("unit", [{}, {"gm_id_per_v": "2.1"}, {"gm_id_per_v": 0.0}, {"gm_id_per_v": math.inf}])
def test_missing_or_garbled_gm_id_is_refused(unit):
    with pytest.raises(DropError, match="'unit'"):
        drop.gm_id({"unit": unit})


def test_empty_drops_are_refused():
    with pytest.raises(DropError):
        drop.summary({}, 2.0)


@pytest.fixture(scope="module")
def drawn():
    sizing = json.loads(EXAMPLE.read_text())
    sizing.update(json.loads(ORDER.read_text()))
    sizing["unit"] |= {"current_ua": 1.0, "gm_id_per_v": 2.07}
    return sizing, drop.network(sizing)


def test_drawn_mesh_feeds_every_block_within_the_array_budget(drawn):
    sizing, parts = drawn
    result = drop.summary(drop.solve(*parts), drop.gm_id(sizing))
    assert set(result["drops_uv"]) == {f"DRAIN{select}" for select in range(15)} | {"LSB", "REFERENCE"}
    assert all(0 < value < 100 for value in result["drops_uv"].values())
    assert 0 < result["shift_pct"] < 0.02


def test_reference_bank_sits_on_the_mesh_within_its_share(drawn):
    # the reference bank against the MSB cells' mean drop, held to the 0.25 % that full scale allots to it
    sizing, parts = drawn
    drops = drop.summary(drop.solve(*parts), drop.gm_id(sizing))["drops_uv"]
    mean = np.mean([drops[f"DRAIN{select}"] for select in range(15)])
    assert abs(drops["REFERENCE"] - mean) * 1e-6 * drop.gm_id(sizing) * 100 < 0.25
    # on a mesh row of its own, not fed from the ring's met1 alone
    straps, stacks, sinks, port = parts
    (reference_y,) = {sink.y for sink in sinks if sink.name == "REFERENCE"}
    assert any(stack.y == reference_y for stack in stacks)


def test_drawn_mesh_without_its_stacks_leaves_the_blocks_on_met1(drawn):
    sizing, (straps, stacks, sinks, port) = drawn
    meshed = drop.summary(drop.solve(straps, stacks, sinks, port), drop.gm_id(sizing))
    ring = [stack for stack in stacks if not any(abs(stack.y - sink.y) < 1 for sink in sinks)]
    bare = drop.summary(drop.solve(straps, ring, sinks, port), drop.gm_id(sizing))
    assert bare["shift_pct"] > 3 * meshed["shift_pct"]
