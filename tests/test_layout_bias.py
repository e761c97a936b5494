import copy
import json
import re
from collections import Counter
from pathlib import Path

import gdstk
import numpy as np
import pytest

from dogleg.layout import bias, templates
from dogleg.netlist.render import SizingError

CASES = Path(__file__).parent / "cases"
# the bias case, its pair one 0.84 um device a side as the sizer writes it
SIZING = json.loads((CASES / "bias" / "sizing.json").read_text())
POLY, DIFF, NWELL = (66, 20), (65, 20), (64, 20)
MET2_PIN, MET2_LABEL = (69, 16), (69, 5)


def _changed(**entries):
    sizing = copy.deepcopy(SIZING)
    for key, value in entries.items():
        sizing["bias"][key] = value
    return sizing


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    report = bias.write(SIZING, tmp_path_factory.mktemp("bias"))
    entry = report["bias_regulated"]
    (cell,) = gdstk.read_gds(entry["gds"]).top_level()
    return entry, cell


def _netlist_devices(sizing):
    # the pair's devices as the fingers of 0.42 um that the layout draws them in
    devices = Counter()
    for line in bias.netlist(sizing).splitlines():
        if line.startswith("X"):
            name, _, _, _, _, model, width, length, _ = line.split()
            width = float(width[2:])
            split = round(width / 0.42) if name[1:4] in ("INR", "INP") else 1
            devices["p" if "pfet" in model else "n", round(width / split, 3), float(length[2:])] += split
    return devices


def _drawn_devices(cell):
    flat = cell.copy("flat").flatten()
    shapes = {layer: [polygon for polygon in flat.polygons if (polygon.layer, polygon.datatype) == layer]
              for layer in (POLY, DIFF, NWELL)}
    devices = Counter()
    for channel in gdstk.boolean(shapes[POLY], shapes[DIFF], "and"):
        (x0, y0), (x1, y1) = channel.bounding_box()
        inside = any(gdstk.inside([((x0 + x1) / 2, (y0 + y1) / 2)], well)[0] for well in shapes[NWELL])
        devices["p" if inside else "n", round(y1 - y0, 3), round(x1 - x0, 3)] += 1
    return devices


def test_the_cell_is_written_with_its_extent(written):
    entry, cell = written
    assert cell.name == "bias_regulated"
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert (x0, y0) == pytest.approx((0, 0))
    assert (entry["width_um"], entry["height_um"]) == pytest.approx((x1, y1), abs=1e-3)
    assert entry["area_um2"] == pytest.approx(entry["width_um"] * entry["height_um"], abs=1e-2)
    assert entry["groups"]["REFC"] == {"polarity": "p", "drain": "IREF", "gate": "AMPOUT", "source": "REFDRAIN",
                                       "w_um": 0.42, "l_um": 0.6, "fingers": 8}


def test_every_port_is_labelled_once_on_met2_at_an_edge(written):
    entry, cell = written
    ports = re.search(r"^\.subckt bias_regulated (.*)$", bias.netlist(SIZING), re.M)[1].split()
    labels = [label.text for label in cell.labels if (label.layer, label.texttype) == MET2_LABEL]
    assert sorted(labels) == sorted(ports) == sorted(bias.PORTS)
    height = entry["height_um"]
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == MET2_PIN:
            (_, y0), (_, y1) = polygon.bounding_box()
            assert y0 == pytest.approx(0) or y1 == pytest.approx(height)


def test_drawn_gates_agree_with_the_netlist(written):
    _, cell = written
    wanted = _netlist_devices(SIZING)
    # the pair's two dummies
    wanted["n", 0.42, 4.0] += 2
    assert _drawn_devices(cell) == wanted


def test_every_group_is_drawn_on_its_own_nets():
    found = bias.groups(SIZING)
    drawn = bias.fingers(bias.floorplan(found))
    assert set(drawn) == set(found)
    for name, group in found.items():
        # the same gate width in all, the pair's in fingers of the narrowest width
        assert drawn[name]["fingers"] * drawn[name]["w"] == group["fingers"] * group["w"], name
        assert drawn[name]["nets"] == {(group["gate"], *sorted((group["drain"], group["source"])))}, name
        assert drawn[name]["l"] == group["l"], name
        if name not in bias.PAIR:
            assert (drawn[name]["fingers"], drawn[name]["w"]) == (group["fingers"], group["w"]), name


@pytest.mark.parametrize("fingers", [2, 4])
def test_the_pair_shares_one_centroid_between_dummies(fingers):
    sizing = _changed(input=SIZING["bias"]["input"] | {"w_um": 0.42 * fingers, "fingers": fingers})
    rows = bias.floorplan(bias.groups(sizing))
    (pair,) = [instance for row in rows for instance in row["instances"] if instance["pair"]]
    gates = templates.mos_geometry(pair["w"], pair["l"], len(pair["gates"]))["gates"]
    centres = {side: np.mean([gate for gate, each in zip(gates, pair["sides"]) if each == side])
               for side in bias.PAIR}
    assert centres["INR"] == centres["INP"]
    assert pair["sides"][0] == pair["sides"][-1] == bias.DUMMY
    assert Counter(pair["sides"]) == {"INR": fingers, "INP": fingers, bias.DUMMY: 2}


@pytest.mark.parametrize("fingers", [1, 3])
def test_a_pair_with_an_odd_side_is_refused(fingers):
    sizing = _changed(input=SIZING["bias"]["input"] | {"w_um": 0.42 * fingers, "fingers": fingers})
    with pytest.raises(SizingError, match="even number of fingers"):
        bias.draw(sizing)


def test_other_counts_and_sizes_follow_the_sizing():
    sizing = _changed(generator_units=3, sink=SIZING["bias"]["sink"] | {"l_um": 2.0},
                      compensation=SIZING["bias"]["compensation"] | {"fingers": 0})
    drawn = bias.drawn(sizing)
    assert drawn["design"].cellname == "bias_regulated"
    assert "COMP" not in drawn["groups"]
    assert drawn["groups"]["GENN"]["fingers"] == 3 and drawn["groups"]["REPN"]["l"] == 2000
    assert sorted(drawn["ports"]) == sorted(bias.PORTS)


def _without(key):
    sizing = copy.deepcopy(SIZING)
    del sizing[key]
    return sizing


@pytest.mark.parametrize("sizing, message", [
    (_without("bias"), "'bias'"),
    (_without("cascode"), "'cascode'"),
    (_changed(sink="wide"), "'sink'"),
    (_changed(replica_units=0), "at least one"),
    (_changed(link=SIZING["bias"]["link"] | {"l_um": "short"}), "'link'"),
    (_changed(input=SIZING["bias"]["input"] | {"device": "sky130_fd_pr__pfet_g5v0d10v5"}), "bias.input"),
    ([], "table"),
])
def test_a_garbled_or_missing_entry_is_refused(sizing, message):
    with pytest.raises(SizingError, match=message):
        bias.draw(sizing)


def test_a_group_with_no_place_in_the_floorplan_is_refused():
    found = bias.groups(SIZING)
    found["SPARE"] = found["LINK"]
    with pytest.raises(SizingError, match="no place for SPARE"):
        bias.floorplan(found)


def test_a_wide_side_is_drawn_as_fingers_of_the_narrowest_width():
    # one 0.84 um device a side, as the sizer writes it, is drawn as two 0.42 um fingers a side
    sizing = _changed(input=SIZING["bias"]["input"] | {"w_um": 0.84, "fingers": 1})
    found = bias.groups(sizing)
    rows = bias.floorplan(found)
    pair = next(instance for row in rows for instance in row["instances"] if instance["pair"])
    assert pair["w"] == 420 and Counter(pair["sides"]) == {"INR": 2, "INP": 2, bias.DUMMY: 2}
    drawn = bias.fingers(rows)
    for side in bias.PAIR:
        assert drawn[side]["fingers"] * drawn[side]["w"] == found[side]["fingers"] * found[side]["w"] == 840
