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


def edge(decoder_ns=0.5, lsb_ns=0.45, skew_ns=-0.05, crossing_v=0.1, glitch=("SEL2", 0.0, 0.01), switch_ns=None):
    line, width, depth = glitch
    switch_ns = switch_ns if switch_ns is not None else max(value for value in (decoder_ns, lsb_ns, 0.0)
                                                             if value is not None) + 0.4
    return {"codes": [63, 64], "delays_ns": {}, "line_delays_ns": {"r1": 0.3}, "decoder_delay_ns": decoder_ns,
            "switch_delay_ns": switch_ns,
            "lsb_delay_ns": lsb_ns, "skew_ns": skew_ns, "glitches": {}, "crossing_v": crossing_v,
            "worst_glitch": {"line": line, "width_ns": width, "extreme_v": depth, "depth_v": depth,
                             "switch_width_ns": 0.0}}


def fake_runs(monkeypatch, crossing_v=0.1, limit_v=0.5, extracted_delay_ns=0.5, fail=None):
    calls = {"levels": [], "timing": [], "driver": [], "cells": []}

    def record(kind, name, cells):
        calls.setdefault(kind if cells is None else f"extracted {kind}", []).append(name)
        if cells is not None:
            calls["cells"].append(cells)
        if (kind, name, cells is not None) == fail:
            raise measure.LogicError("no vector xdec.r1")

    def levels(where, folder, cells=None, sizing=None):
        record("levels", where.name, cells)
        return {"corner": where.name, "codes": 256, "failures": []}

    def timing(sizing, name, folder, cells=None):
        record("timing", name, cells)
        return {"corner": name, "crossing_limit_v": limit_v,
                "edges": [edge(0.4, switch_ns=0.4),
                          edge(0.5 if cells is None else extracted_delay_ns,
                               switch_ns=0.5 if cells is None else extracted_delay_ns)]}

    def driver(sizing, name, folder, cells=None):
        record("driver", name, cells)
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
    assert calls == {"levels": [], "timing": [], "driver": [], "cells": []}
    assert not (tmp_path / "work").exists()


def test_main_fails_without_a_sizing(tmp_path, capsys):
    assert measure.main(["--sizing", str(tmp_path / "none.json"), "--work", str(tmp_path / "work")]) == 1
    assert "no sizing file" in capsys.readouterr().err


EXTRACTED = CASES / "extracted"


def extracted_folder(tmp_path, cell=None, case=None):
    folder = tmp_path / "extracted"
    folder.mkdir()
    for path in EXTRACTED.iterdir():
        (folder / path.name).write_bytes(path.read_bytes())
    if case is not None:
        (folder / f"{cell}.spice").write_bytes((CASES / case).read_bytes())
    return folder


def test_extracted_netlists_are_read():
    cells = measure.read_extracted(EXTRACTED)
    assert list(cells) == list(measure.CELLS)
    assert cells["decoder_row_column"].startswith(".subckt decoder_row_column AVDD AVSS D7 D6 D5 D4\n+ SEL0")
    assert cells["lsb_delay"].splitlines()[-1] == ".ends lsb_delay"
    assert cells["switch_driver"].splitlines()[1] == "X0 SELB SEL AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5"

    deck = measure.logic_deck(measure.sizing_corner(SIZING, "tt"), (0, 255), cells)
    assert "Cw0 R1 AVSS 3.1e-15" in deck.splitlines()
    assert "XINN" not in deck and deck.splitlines().count(".end") == 1


def test_missing_extracted_netlist_fails(tmp_path):
    folder = extracted_folder(tmp_path)
    (folder / "lsb_delay.spice").unlink()
    with pytest.raises(measure.LogicError, match=r"lsb_delay.spice: no extracted netlist of lsb_delay"):
        measure.read_extracted(folder)


@pytest.mark.parametrize("case, message", [
    ("switch_driver_renamed.spice", r"line 2: the subcircuit is switch_drv, expected switch_driver"),
    ("switch_driver_swapped_ports.spice",
     r"ports AVDD AVSS SEL SWN SWP differ from the schematic's AVDD AVSS SEL SWP SWN"),
    ("switch_driver_truncated.spice", r"the subcircuit switch_driver from line 2 is not closed by exactly one .ends"),
    ("switch_driver_two_cells.spice", r"holds 2 .subckt statements \(line 2, line 6\), expected only switch_driver"),
])
def test_wrong_extracted_netlist_fails(tmp_path, case, message):
    folder = extracted_folder(tmp_path, "switch_driver", case)
    with pytest.raises(measure.LogicError, match=r"switch_driver.spice: " + message):
        measure.read_extracted(folder)


@pytest.mark.parametrize("content, message", [
    (b"\x89PNG\r\n\x1a\n\x00\xff\xfe", "not a text netlist"),
    (b"", "holds no .subckt"),
    (b"+ AVDD AVSS\n.subckt switch_driver AVDD AVSS SEL SWP SWN\n.ends\n", "line 1 continues no statement"),
    (b".subckt\nX0 a b c d m\n.ends\n", "line 1: the subcircuit is unnamed, expected switch_driver"),
    (b".subckt switch_driver AVDD AVSS SEL SWP SWN\n.ends switch_driver\n",
     "the subcircuit switch_driver holds no devices"),
    (b".subckt switch_driver AVDD AVSS SEL SWP SWN\nX0 a b c d m\n.ends lsb_delay\n",
     "line 3: .ends lsb_delay closes switch_driver"),
    (b".ends\n.subckt switch_driver AVDD AVSS SEL SWP SWN\nX0 a b c d m\n",
     "the subcircuit switch_driver from line 2 is not closed by exactly one .ends"),
    (b".subckt switch_driver AVDD AVSS SEL SWP SWN\nX0 a b c d m\n.ends\n.end\nX1 a b c d m\n",
     "line 4: .end lies outside"),
    (b".subckt switch_driver AVDD AVSS SEL SWP SWN\nX0 a b c d m\n.ends\nX1 a b c d m\n",
     "line 4: X1 lies outside"),
    (b".include other.spice\n.subckt switch_driver AVDD AVSS SEL SWP SWN\nX0 a b c d m\n.ends\n",
     "line 1: .include lies outside"),
])
def test_garbled_extracted_netlist_fails(tmp_path, content, message):
    folder = extracted_folder(tmp_path)
    (folder / "switch_driver.spice").write_bytes(content)
    with pytest.raises(measure.LogicError, match=re.escape(f"switch_driver.spice: {message}")):
        measure.read_extracted(folder)


def test_schematic_stand_ins_run_as_extracted_netlists(tmp_path):
    folder = tmp_path / "stand_ins"
    folder.mkdir()
    for cell, text in measure.netlists().items():
        (folder / f"{cell}.spice").write_text(text + ".end\n")
    cells = measure.read_extracted(folder)
    result = measure.check_logic(measure.sizing_corner(SIZING, "tt"), tmp_path / "levels", (0, 64, 149, 255), cells)
    assert result["failures"] == []


def test_unnamed_decoder_line_is_named(tmp_path, monkeypatch):
    def run(deck, folder, name):
        raise measure.ngspice.NgspiceError("ngspice reported 'Error: no such vector xdec.r1', see timing.log")

    monkeypatch.setattr(measure.ngspice, "run", run)
    with pytest.raises(measure.LogicError, match=r"at tt has no vector xdec\.r1, so the decoder netlist has no net "
                                                 r"named R1 \(ngspice reported"):
        measure.measure_timing(SIZING, "tt", tmp_path, cells=measure.netlists())


def test_other_ngspice_errors_pass_through(tmp_path, monkeypatch):
    def run(deck, folder, name):
        raise measure.ngspice.NgspiceError("ngspice reported 'timestep too small'")

    monkeypatch.setattr(measure.ngspice, "run", run)
    with pytest.raises(measure.ngspice.NgspiceError, match="timestep too small"):
        measure.measure_timing(SIZING, "tt", tmp_path)


def timing_result(name, *delays):
    return {"corner": name, "crossing_limit_v": 0.5, "edges": [edge(delay) for delay in delays]}


@pytest.mark.parametrize("delays", [(0.52, None, 0.71), (0.71, None, 0.52)])
def test_worst_decoder_delay_is_the_greatest(delays):
    assert measure.worst_decoder_delay(timing_result("tt", *delays)) == 0.71


def test_no_decoder_delay_fails():
    with pytest.raises(measure.LogicError, match="no decoder delay was measured at tt"):
        measure.worst_decoder_delay(timing_result("tt", None, None))
    with pytest.raises(measure.LogicError, match="no decoder delay was measured at tt"):
        measure.worst_decoder_delay(timing_result("tt"))


@pytest.mark.parametrize("delay, over", [(3.001, True), (3.0, False), (2.999, False)])
def test_decoder_delay_is_held_against_the_allotment(delay, over):
    found = measure.over_allotment([timing_result("ss_hot", 0.4, delay, 0.5)], 3.0)
    assert found == ([("ss_hot", delay)] if over else [])


@pytest.mark.parametrize("delay, over", [(3.001, True), (3.0, False)])
@pytest.mark.parametrize("reverse", [False, True])
def test_switch_gate_delay_is_held_against_the_allotment(delay, over, reverse):
    edges = [edge(0.4, switch_ns=delay), edge(0.5, switch_ns=1.0)]
    timing = {"corner": "ss_hot", "crossing_limit_v": 0.5, "edges": edges[::-1] if reverse else edges}
    found = measure.over_allotment([timing], 3.0, "switch_delay_ns")
    assert found == ([("ss_hot", delay)] if over else [])
    assert measure.over_allotment([timing], 3.0) == []


def test_every_corner_over_the_allotment_is_named():
    results = [timing_result("tt", 2.9), timing_result("ss_hot", 3.2), timing_result("ff_cold", 3.1)]
    assert measure.over_allotment(results, 3.0) == [("ss_hot", 3.2), ("ff_cold", 3.1)]
    assert measure.over_allotment(results[::-1], 3.0) == [("ff_cold", 3.1), ("ss_hot", 3.2)]


@pytest.mark.parametrize("settling, message", [
    (None, "missing or garbled"),
    ({}, "missing or garbled"),
    ({"decoder_delay_ns": "3 ns"}, "missing or garbled"),
    ({"decoder_delay_ns": -0.1}, "is not a delay"),
    ({"decoder_delay_ns": float("inf")}, "is not a delay"),
])
def test_missing_or_garbled_allotment_fails(settling, message):
    sizing = copy.deepcopy(SIZING)
    if settling is None:
        del sizing["specification"]["settling"]
    else:
        sizing["specification"]["settling"] = settling
    with pytest.raises(measure.LogicError, match=message):
        measure.decoder_allotment(sizing)
    assert measure.decoder_allotment(SIZING) == 3.0


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_figures_pick_across_edges_in_any_order(reverse):
    edges = [edge(0.6, lsb_ns=0.4, skew_ns=-0.08, crossing_v=0.25, glitch=("SEL3", 0.02, 0.3)),
             edge(0.5, lsb_ns=0.7, skew_ns=0.05, crossing_v=0.1, glitch=("SEL5", 0.01, 1.2))]
    timing = {"corner": "tt", "crossing_limit_v": 0.46, "edges": edges[::-1] if reverse else edges}
    driver = {"crossing_v": [0.3, 0.2][::-1] if reverse else [0.3, 0.2], "fall_delay_ns": [0.27, 0.18],
              "rise_delay_ns": [0.57, 0.62]}
    worst = measure.worst_figures(timing, driver)
    assert worst["decoder_delay_ns"] == 0.6 and worst["lsb_delay_ns"] == 0.7 and worst["skew_ns"] == -0.08
    assert worst["glitch"]["line"] == "SEL3"
    assert worst["crossing_v"] == 0.3 and worst["crossing_limit_v"] == 0.46
    assert worst["fall_delay_ns"] == 0.27 and worst["rise_delay_ns"] == 0.62

    driver["crossing_v"] = [0.2, 0.1]
    assert measure.worst_figures(timing, driver)["crossing_v"] == 0.25


def test_main_runs_the_extracted_cells_at_the_three_picks(tmp_path, monkeypatch, capsys):
    sizing = copy.deepcopy(SIZING)
    sizing["corners"].append({"name": "fs", "process": "fs", "avdd_v": 3.3, "temperature_c": 27.0, "table": "fs"})
    calls = fake_runs(monkeypatch, extracted_delay_ns=0.61)
    arguments = write_sizing(tmp_path / "sizing.json", sizing) + ["--extracted", str(EXTRACTED)]
    assert measure.main(arguments) == 0
    assert calls["timing"] == calls["driver"] == ["tt", "ss_hot", "ff_cold", "fs"]
    picks = ["tt", "ss_hot", "ff_cold"]
    assert calls["extracted levels"] == calls["extracted timing"] == calls["extracted driver"] == picks
    assert all(cells == measure.read_extracted(EXTRACTED) for cells in calls["cells"])

    results = json.loads((tmp_path / "work" / "logic.json").read_text())
    assert list(results) == ["levels", "timing", "driver", "extracted"]
    assert {kind: [result["corner"] for result in found] for kind, found in results["extracted"].items()} == \
        {"levels": picks, "timing": picks, "driver": picks}
    output = capsys.readouterr().out
    assert re.search(r"  ss_hot   decoder delay, ns +0\.500 +0\.610", output)
    assert "decoder delay against the decoder allotment of 3.000 ns: worst extracted 0.610 ns at tt" in output


@pytest.mark.parametrize("delay, code", [(2.999, 0), (3.001, 1)])
def test_main_fails_an_extracted_decoder_delay_over_the_allotment(tmp_path, monkeypatch, capsys, delay, code):
    fake_runs(monkeypatch, extracted_delay_ns=delay)
    arguments = write_sizing(tmp_path / "sizing.json", SIZING) + ["--extracted", str(EXTRACTED)]
    assert measure.main(arguments) == code
    output = capsys.readouterr().out
    assert [corner for corner in ("tt", "ss_hot", "ff_cold")
            if f"decoder delay {delay:.3f} ns over the 3.000 ns allotment at {corner}" in output] == \
        (["tt", "ss_hot", "ff_cold"] if code else [])


@pytest.mark.parametrize("crossing_v, code", [(0.499, 0), (0.5, 1)])
def test_main_fails_an_extracted_crossing_past_its_limit(tmp_path, monkeypatch, capsys, crossing_v, code):
    fake_runs(monkeypatch, crossing_v=crossing_v)
    arguments = write_sizing(tmp_path / "sizing.json", SIZING) + ["--extracted", str(EXTRACTED)]
    assert measure.main(arguments) == code
    assert ("extracted switch crossing at ff_cold, ss_hot, tt" in capsys.readouterr().out) == bool(code)


def test_main_fails_before_ngspice_on_a_bad_extracted_folder(tmp_path, monkeypatch, capsys):
    calls = fake_runs(monkeypatch)
    folder = extracted_folder(tmp_path, "switch_driver", "switch_driver_swapped_ports.spice")
    assert measure.main(write_sizing(tmp_path / "sizing.json", SIZING) + ["--extracted", str(folder)]) == 1
    assert "switch_driver.spice: ports AVDD AVSS SEL SWN SWP differ" in capsys.readouterr().err
    assert calls["timing"] == [] and not (tmp_path / "work").exists()

    sizing = copy.deepcopy(SIZING)
    del sizing["specification"]["settling"]
    assert measure.main(write_sizing(tmp_path / "sizing.json", sizing) + ["--extracted", str(EXTRACTED)]) == 1
    assert "decoder_delay_ns is missing" in capsys.readouterr().err
    assert calls["timing"] == []

    # the schematic run alone needs no allotment
    assert measure.main(write_sizing(tmp_path / "sizing.json", sizing)) == 0


def test_main_fails_when_an_extracted_run_fails(tmp_path, monkeypatch, capsys):
    fake_runs(monkeypatch, fail=("timing", "ss_hot", True))
    arguments = write_sizing(tmp_path / "sizing.json", SIZING) + ["--extracted", str(EXTRACTED)]
    assert measure.main(arguments) == 1
    assert "logic: extracted timing at ss_hot: no vector xdec.r1" in capsys.readouterr().err


def _ramp(times, before, after, at, avdd=3.3):
    # a 0.2 ns edge centred on at, in ns
    low, high = (avdd if before else 0.0), (avdd if after else 0.0)
    return [low if time <= at - 0.1 else high if time >= at + 0.1 else low + (high - low) * (time - at + 0.1) / 0.2
            for time in times]


def test_timing_figures_by_hand(tmp_path, monkeypatch):
    # 63 to 64: SEL3 rises 0.5 ns after the data edge, the LSB bits fall after 0.4 ns, SEL3's N gate rises last
    # at 1.0 ns and the LSB drivers' gates cross at 0.9 ns
    times = [index * 0.01 for index in range(801)]
    edge_ns = measure.START_NS + measure.INPUT_EDGE_PS * 1e-3 / 2
    before, after = measure.expected_outputs(63), measure.expected_outputs(64)
    waves = {}
    for name in measure.OUTPUTS:
        moving = before[name] != after[name]
        output = edge_ns + (0.5 if name in measure.SELECTS else 0.4)
        waves[name] = _ramp(times, before[name], after[name], output)
        gates = edge_ns + (1.0 if name in measure.SELECTS else 0.9)
        plus = _ramp(times, not before[name], not after[name], gates - 0.2 if moving else 0)
        minus = _ramp(times, before[name], after[name], gates if moving else 0)
        waves[f"swp_{name}"], waves[f"swn_{name}"] = plus, minus
    for line, level in measure.line_levels(63).items():
        waves[f"xdec.{line}"] = _ramp(times, level, measure.line_levels(64)[line], edge_ns + 0.25)

    def run(deck, folder, name):
        header = ["time"] + [f"v({vector})" for vector in waves]
        rows = [" ".join(f"{value:.6e}" for value in [time * 1e-9] + [waves[vector][index] for vector in waves])
                for index, time in enumerate(times)]
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "timing.dat").write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")

    monkeypatch.setattr(measure.ngspice, "run", run)
    result = measure.measure_timing(SIZING, "tt", tmp_path, sequence=(63, 64))
    (found,) = result["edges"]
    assert found["decoder_delay_ns"] == pytest.approx(0.5, abs=1e-6)
    assert found["lsb_delay_ns"] == pytest.approx(0.4, abs=1e-6)
    assert found["skew_ns"] == pytest.approx(-0.1, abs=1e-6)
    assert found["switch_delay_ns"] == pytest.approx(1.0, abs=1e-6)
    assert found["line_delays_ns"]["r1"] == pytest.approx(0.25, abs=1e-6)
