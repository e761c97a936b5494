import copy
import json
import re
from pathlib import Path

import pytest

from dogleg.measure import logic as measure
from dogleg.netlist import logic
from dogleg.sizing.kit import Corner

CASES = Path(__file__).parent / "cases" / "logic"
SIZING = json.loads((CASES / "sizing_switch.json").read_text())

# code: (selects high, LSB bits high), from r = code // 64 and c = (code // 16) % 4
HAND = {
    0: ((), ()),
    15: ((), (3, 2, 1, 0)),
    16: ((0,), ()),
    47: ((0, 1), (3, 2, 1, 0)),
    63: ((0, 1, 2), (3, 2, 1, 0)),
    64: ((0, 1, 2, 3), ()),
    149: (tuple(range(9)), (2, 0)),
    192: (tuple(range(12)), ()),
    255: (tuple(range(15)), (3, 2, 1, 0)),
}


def levels_for(code, avdd=3.3):
    return {name: avdd if high else 0.0 for name, high in measure.expected_outputs(code).items()}


def write_table(path, codes, header=None, rows=None):
    header = header or ["v-sweep", "v(index)"] + [f"v({name})" for name in measure.OUTPUTS]
    if rows is None:
        rows = []
        for index, code in enumerate(codes):
            levels = levels_for(code)
            rows.append([f"{index:e}", f"{index:e}"] + [f"{levels[name]:e}" for name in measure.OUTPUTS])
    path.write_text("\n".join(" ".join(row) for row in [header] + rows) + "\n")
    return path


def test_hand_table():
    for code, (selects, bits) in HAND.items():
        expected = measure.expected_outputs(code)
        assert {k for k in range(15) if expected[f"sel{k}"]} == set(selects), code
        assert {bit for bit in (3, 2, 1, 0) if expected[f"l{bit}"]} == set(bits), code


def test_code_outside_range_refused():
    with pytest.raises(measure.LogicError, match="256"):
        measure.expected_outputs(256)


def test_select_gates_follow_the_row_column_rule():
    gates = logic.select_gates()
    assert [gate["index"] for gate in gates] == list(range(15))
    assert gates[0] == {"index": 0, "row": "AVDD", "column": "C1", "row_above": "R1"}
    assert gates[3] == {"index": 3, "row": "AVDD", "column": "AVSS", "row_above": "R1"}
    assert gates[14] == {"index": 14, "row": "R3", "column": "C3", "row_above": "AVSS"}

    # every code through the gate list as drawn
    for code in range(256):
        lines = {name.upper(): high for name, high in measure.line_levels(code).items()}
        lines.update({"AVDD": True, "AVSS": False})
        expected = measure.expected_outputs(code)
        for gate in gates:
            selected = lines[gate["row_above"]] or (lines[gate["row"]] and lines[gate["column"]])
            assert selected == expected[f"sel{gate['index']}"], (code, gate)


def test_correct_table_passes():
    table = {code: levels_for(code) for code in range(256)}
    assert measure.level_failures(table, 3.3) == []


def test_wrong_select_is_named():
    table = {code: levels_for(code) for code in HAND}
    table[64]["sel3"] = 0.02
    failures = measure.level_failures(table, 3.3)
    assert failures == ["code 64: SEL3 is 0.020 V (low), expected high"]


def test_wrong_lsb_and_middle_level_are_named():
    table = {code: levels_for(code) for code in HAND}
    table[149]["l1"] = 3.29
    table[0]["sel0"] = 1.6
    failures = measure.level_failures(table, 3.3)
    assert "code 149: L1 is 3.290 V (high), expected low" in failures
    assert "code 0: SEL0 is 1.600 V (no logic level), expected low" in failures
    assert len(failures) == 2


def test_missing_output_and_empty_table_fail():
    table = {code: levels_for(code) for code in HAND}
    del table[63]["sel7"]
    with pytest.raises(measure.LogicError, match="code 63: SEL7 is missing"):
        measure.level_failures(table, 3.3)
    with pytest.raises(measure.LogicError, match="empty"):
        measure.level_failures({}, 3.3)


def test_table_is_read_back(tmp_path):
    codes = (0, 63, 64, 255)
    table = measure.read_table(write_table(tmp_path / "logic.dat", codes), codes)
    assert list(table) == list(codes)
    assert table[64]["sel3"] == 3.3 and table[63]["sel3"] == 0.0
    assert measure.level_failures(table, 3.3) == []


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(measure.LogicError, match="no data file"):
        measure.read_table(tmp_path / "logic.dat", (0, 1))


def test_missing_column_fails(tmp_path):
    header = ["v-sweep", "v(index)"] + [f"v({name})" for name in measure.OUTPUTS if name != "sel9"]
    path = write_table(tmp_path / "logic.dat", (0, 1), header=header, rows=[["0"] * len(header)])
    with pytest.raises(measure.LogicError, match="column sel9 is missing"):
        measure.read_table(path, (0, 1))


def test_garbled_and_short_data_fail(tmp_path):
    path = write_table(tmp_path / "logic.dat", (0, 1))
    text = path.read_text().splitlines()
    fields = text[2].split()
    fields[5] = "3.3.0"
    path.write_text("\n".join(text[:2] + [" ".join(fields)]) + "\n")
    with pytest.raises(measure.LogicError, match="not a number"):
        measure.read_table(path, (0, 1))

    path.write_text("\n".join(text[:2]) + "\n")
    with pytest.raises(measure.LogicError, match="1 rows for 2 codes"):
        measure.read_table(path, (0, 1))

    fields[5] = "nan"
    path.write_text("\n".join(text[:2] + [" ".join(fields)]) + "\n")
    with pytest.raises(measure.LogicError, match="not finite"):
        measure.read_table(path, (0, 1))

    path.write_text(text[0] + "\n")
    with pytest.raises(measure.LogicError, match="no data rows"):
        measure.read_table(path, (0, 1))


def test_crossing_limit_hand_value():
    assert measure.crossing_limit(SIZING, "tt") == pytest.approx(3.3 - 1.072796 - 0.2402488 - 1.502989)
    with pytest.raises(measure.LogicError, match="headroom.sf.avdd_v"):
        measure.crossing_limit(SIZING, "sf")


def test_switch_crossing_takes_the_lower_gate():
    data = {"time": [0.0, 1.0, 2.0, 3.0], "swp_x": [3.3, 0.4, 0.1, 0.0], "swn_x": [0.0, 0.2, 0.3, 3.3]}
    assert measure.switch_crossing(data, "x", 0.0, 4.0) == pytest.approx(0.25)
    with pytest.raises(measure.LogicError, match="no samples"):
        measure.switch_crossing(data, "x", 5.0, 6.0)


def test_glitch_width_and_depth():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [3.3, 3.3, 1.0, 1.2, 3.3]
    width, extreme = measure.wrong_side(times, values, 1.65, 0.0, 4.0, True)
    assert width == pytest.approx((1.65 - 1.0) / 2.3 + 1 + (1.65 - 1.2) / 2.1)
    assert extreme == pytest.approx(1.0)


def test_missing_crossing_fails():
    with pytest.raises(measure.LogicError, match="no rising crossing"):
        measure.crossing_time([0.0, 1.0], [0.0, 1.0], 1.65, 0.0, 1.0, True)


NETLIST_LINE = re.compile(r"^X\S+ (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet_g5v0d10v5) "
                          r"W=([\d.]+) L=([\d.]+) mult=1$")


def devices(text):
    body = text.splitlines()[2:-1]
    matches = [NETLIST_LINE.match(line) for line in body]
    assert all(matches), [line for line, match in zip(body, matches) if not match]
    return [match.groups() for match in matches]


def test_netlists_use_only_kit_devices_with_rail_bodies():
    netlists = measure.netlists("generated by test")
    counts = {"decoder_row_column": 152, "lsb_delay": 72, "switch_driver": 12}
    for cell, text in netlists.items():
        assert text.splitlines()[0] == "* generated by test"
        assert text.splitlines()[-1] == f".ends {cell}"
        found = devices(text)
        assert len(found) == counts[cell]
        for drain, gate, source, body, model, width, length in found:
            assert float(width) >= 0.42 and float(length) >= 0.5
            assert body == ("AVSS" if "nfet" in model else "AVDD")


def test_ports():
    netlists = measure.netlists("g")
    selects = " ".join(f"SEL{k}" for k in range(15))
    assert netlists["decoder_row_column"].splitlines()[1] == f".subckt decoder_row_column AVDD AVSS D7 D6 D5 D4 {selects}"
    assert netlists["lsb_delay"].splitlines()[1] == ".subckt lsb_delay AVDD AVSS D3 D2 D1 D0 L3 L2 L1 L0"
    assert netlists["switch_driver"].splitlines()[1] == ".subckt switch_driver AVDD AVSS SEL SWP SWN"


def test_row_and_column_lines_are_named_nets():
    found = devices(measure.netlists("g")["decoder_row_column"])
    drains = {drain for drain, *_ in found}
    gates = {gate for _, gate, *_ in found}
    for line in ("R1", "R2", "R3", "C1", "C2", "C3"):
        assert line in drains and line in gates


def corner(name, avdd):
    return Corner(name, "tt", avdd, 27.0)


def names(corners):
    return [where.name for where in corners]


def test_levels_run_at_the_nominal_corner_and_both_supply_extremes():
    # the corners of designs/dac8.toml
    corners = (Corner("tt", "tt", 3.3, 27.0), Corner("ss_hot", "ss", 2.97, 125.0), Corner("ff_cold", "ff", 3.63, -40.0),
               Corner("sf", "sf", 3.3, 27.0), Corner("fs", "fs", 3.3, 27.0))
    assert names(measure.logic_corners(corners, corners[0])) == ["tt", "ss_hot", "ff_cold"]
    assert names(measure.logic_corners(corners[::-1], corners[0])) == ["tt", "ss_hot", "ff_cold"]


@pytest.mark.parametrize("order", [("low", "high", "middle"), ("high", "low", "middle"), ("middle", "high", "low")])
def test_supply_extremes_are_found_in_any_order(order):
    supplies = {"low": 3.0, "middle": 3.3, "high": 3.6}
    corners = tuple(corner(name, supplies[name]) for name in order)
    picked = measure.logic_corners(corners, corners[order.index("middle")])
    assert names(picked) == ["middle", "low", "high"]


def test_a_pick_that_coincides_leaves_fewer_corners():
    low, high = corner("low", 2.97), corner("high", 3.63)
    assert names(measure.logic_corners((low, high), low)) == ["low", "high"]
    assert names(measure.logic_corners((high, low), high)) == ["high", "low"]
    assert names(measure.logic_corners((low,), low)) == ["low"]


def test_corners_come_from_the_sizing():
    assert measure.sizing_corner(SIZING, "ss_hot") == Corner("ss_hot", "ss", 2.97, 125.0)
    with pytest.raises(measure.LogicError, match="unknown corner 'nokit'"):
        measure.sizing_corner(SIZING, "nokit")


@pytest.mark.parametrize("change, message", [
    (lambda sizing: sizing.pop("corners"), "no corners"),
    (lambda sizing: sizing["corners"][1].pop("avdd_v"), "corner 1 is garbled"),
    (lambda sizing: sizing.pop("nominal_corner"), "no nominal_corner"),
    (lambda sizing: sizing.update(nominal_corner="fs"), "unknown corner 'fs'"),
])
def test_missing_or_garbled_corners_fail(change, message):
    sizing = copy.deepcopy(SIZING)
    change(sizing)
    with pytest.raises(measure.LogicError, match=message):
        measure.sizing_corners(sizing)


def test_output_is_held_at_half_the_full_scale_output():
    assert measure.output_level(SIZING) == pytest.approx(0.1275)
    deck, _ = measure.driver_deck(measure.sizing_corner(SIZING, "tt"), SIZING, measure.netlists())
    assert "VOUT out 0 0.1275" in deck.splitlines()


@pytest.mark.parametrize("specification, message", [
    (None, "missing or garbled"),
    ({}, "missing or garbled"),
    ({"full_scale_output_v": "0.255 V"}, "missing or garbled"),
    ({"full_scale_output_v": 0.0}, "not a positive voltage"),
    ({"full_scale_output_v": -0.255}, "not a positive voltage"),
    ({"full_scale_output_v": float("nan")}, "not a positive voltage"),
])
def test_missing_or_garbled_full_scale_output_fails(specification, message):
    sizing = copy.deepcopy(SIZING)
    if specification is None:
        del sizing["specification"]
    else:
        sizing["specification"] = specification
    with pytest.raises(measure.LogicError, match=message):
        measure.output_level(sizing)


def fake_runs(monkeypatch, crossing_v=0.1, limit_v=0.5):
    calls = {"levels": [], "timing": [], "driver": []}

    def levels(where, folder):
        calls["levels"].append(where.name)
        return {"corner": where.name, "codes": 256, "failures": []}

    def timing(sizing, name, folder):
        calls["timing"].append(name)
        return {"corner": name, "crossing_limit_v": limit_v, "edges": []}

    def driver(sizing, name, folder):
        calls["driver"].append(name)
        return {"corner": name, "crossing_v": [crossing_v], "crossing_limit_v": limit_v,
                "fall_delay_ns": [0.2], "rise_delay_ns": [0.5]}

    monkeypatch.setattr(measure, "check_logic", levels)
    monkeypatch.setattr(measure, "measure_timing", timing)
    monkeypatch.setattr(measure, "measure_driver", driver)
    return calls


def write_sizing(path, sizing):
    path.write_text(json.dumps(sizing))
    return ["--sizing", str(path), "--work", str(path.parent / "work"), "--jobs", "1"]


def test_main_runs_levels_at_the_picks_and_timing_at_every_corner(tmp_path, monkeypatch):
    sizing = copy.deepcopy(SIZING)
    sizing["corners"].append({"name": "fs", "process": "fs", "avdd_v": 3.3, "temperature_c": 27.0, "table": "fs"})
    calls = fake_runs(monkeypatch)
    assert measure.main(write_sizing(tmp_path / "sizing.json", sizing)) == 0
    assert calls["levels"] == ["tt", "ss_hot", "ff_cold"]
    assert calls["timing"] == calls["driver"] == ["tt", "ss_hot", "ff_cold", "fs"]


@pytest.mark.parametrize("crossing_v, code", [(0.499, 0), (0.5, 1), (0.501, 1)])
def test_main_fails_a_crossing_at_or_past_its_limit(tmp_path, monkeypatch, crossing_v, code):
    fake_runs(monkeypatch, crossing_v=crossing_v)
    assert measure.main(write_sizing(tmp_path / "sizing.json", SIZING)) == code


@pytest.mark.parametrize("key, message", [("corners", "no corners"), ("specification", "full_scale_output_v")])
def test_main_fails_before_ngspice_without_corners_or_full_scale(tmp_path, monkeypatch, capsys, key, message):
    calls = fake_runs(monkeypatch)
    sizing = copy.deepcopy(SIZING)
    del sizing[key]
    assert measure.main(write_sizing(tmp_path / "sizing.json", sizing)) == 1
    assert message in capsys.readouterr().err
    assert calls == {"levels": [], "timing": [], "driver": []}
    assert not (tmp_path / "work").exists()


def test_main_fails_without_a_sizing(tmp_path, capsys):
    assert measure.main(["--sizing", str(tmp_path / "none.json"), "--work", str(tmp_path / "work")]) == 1
    assert "no sizing file" in capsys.readouterr().err
