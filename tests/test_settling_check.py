import json
from pathlib import Path

import pytest

from dogleg.measure import settling_check

CASES = Path(__file__).parent / "cases" / "settling"
LOGIC = CASES / "logic.json"
ALLOTMENT_NS = 3.0
# the slowest edge of cases/settling/logic.json at each corner
DECODER_NS = {"tt": 0.478, "ss_hot": 0.680, "ff_cold": 0.366}


CORNERS = [{"name": name, "process": process, "avdd_v": avdd, "temperature_c": temperature, "table": name}
           for name, process, avdd, temperature in (("tt", "tt", 3.3, 27.0), ("ss_hot", "ss", 2.97, 125.0),
                                                    ("ff_cold", "ff", 3.63, -40.0))]


def sizing(predicted_ns, nominal="tt", without_wiring_ns=None, allotment_ns=ALLOTMENT_NS):
    # predicted_ns is the figure judged, after the nominal corner's measured switch delay replaces the allotment
    shift = allotment_ns - DECODER_NS[nominal]
    schematic = predicted_ns if without_wiring_ns is None else without_wiring_ns
    extracted = predicted_ns + 5.0 if without_wiring_ns is None else predicted_ns
    result = {"predicted_ns": extracted + shift, "predicted_without_wiring_ns": schematic + shift}
    return {"corners": CORNERS, "nominal_corner": nominal,
            "equations": [{"name": "settling", "inputs": {"decoder_s": allotment_ns * 1e-9}, "result": result}]}


def run(sizing_path, values="values.csv", logic=LOGIC):
    return settling_check.main(["--sizing", str(sizing_path), "--values", str(CASES / values), "--logic", str(logic)])


def test_the_nominal_corner_decides_and_every_corner_is_shown():
    report = settling_check.check(sizing(17.62), CASES / "values.csv", LOGIC)
    assert report["corner"] == "tt"
    assert report["corners"]["tt"]["ratio"] == pytest.approx(17.62 / 13.77)
    assert report["corners"]["tt"]["verdict"] == "pass"
    assert set(report["corners"]) == {"tt", "ss_hot", "ff_cold"}
    # ff_cold is past 30 % but only tt is judged
    assert report["corners"]["ff_cold"]["verdict"] == "fail"
    assert report["verdict"] == "pass"


@pytest.mark.parametrize("ratio, verdict", [(1.29, "pass"), (1.31, "fail"), (0.71, "pass"), (0.69, "fail")])
def test_just_inside_and_past_30_percent_both_ways(ratio, verdict):
    assert settling_check.check(sizing(13.77 * ratio), CASES / "values.csv", LOGIC)["verdict"] == verdict


def test_the_extracted_figure_wins_over_the_schematic():
    # the extracted step figure takes the extracted timing, 0.678 ns where the schematic's is 0.478 ns
    entry = settling_check.check(sizing(20.0, without_wiring_ns=1.0), CASES / "values_extracted.csv",
                                 CASES / "logic_extracted.json")["corners"]["tt"]
    assert (entry["netlist"], entry["measured_ns"], entry["verdict"]) == ("extracted", 20.0, "pass")
    assert entry["predicted_ns"] == pytest.approx(20.2)


def test_each_netlist_is_held_against_its_own_prediction():
    # 18.5 ns with the allowance against the schematic's 13.77 ns would fail, 15.0 ns without it passes
    report = settling_check.check(sizing(18.5, without_wiring_ns=15.0), CASES / "values.csv", LOGIC)
    assert report["corners"]["tt"]["predicted_ns"] == pytest.approx(15.0) and report["verdict"] == "pass"
    report = settling_check.check(sizing(15.0, without_wiring_ns=18.5), CASES / "values.csv", LOGIC)
    assert report["corners"]["tt"]["predicted_ns"] == pytest.approx(18.5) and report["verdict"] == "fail"


@pytest.mark.parametrize("case, message", [
    ("values_garbled.csv", "not a number"),
    ("values_no_settling.csv", "no settling row"),
    ("values_short_line.csv", "4 fields"),
    ("values_other_header.csv", "header"),
    ("values_no_tt.csv", "no settling figure at tt"),
    ("values_missing.csv", "no spec values"),
])
def test_missing_or_garbled_values_fail(case, message):
    with pytest.raises(settling_check.SettlingCheckError, match=message):
        settling_check.check(sizing(17.62), CASES / case, LOGIC)


def test_main_fails_without_a_sizing(tmp_path, capsys):
    assert run(tmp_path / "none.json") == 1
    assert "no sizing" in capsys.readouterr().err


def test_main_fails_on_a_miss(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing(13.77 * 1.5)))
    assert run(path) == 1
    path.write_text(json.dumps(sizing(17.62)))
    assert run(path) == 0


@pytest.mark.parametrize("nominal, verdict", [("tt", "pass"), ("ff_cold", "fail")])
def test_the_judged_corner_follows_the_sizing(nominal, verdict):
    # 17.62 ns is within 30 % of tt (13.77 ns) but not of ff_cold (12.0 ns)
    report = settling_check.check(sizing(17.62, nominal), CASES / "values.csv", LOGIC)
    assert (report["corner"], report["verdict"]) == (nominal, verdict)


def test_a_nominal_corner_without_a_figure_fails():
    with pytest.raises(settling_check.SettlingCheckError, match="no settling figure at ff_cold"):
        settling_check.check(sizing(17.62, "ff_cold"), CASES / "values_no_tt.csv", LOGIC)


@pytest.mark.parametrize("change, message", [
    (lambda entry: entry.pop("nominal_corner"), "no nominal_corner"),
    (lambda entry: entry.pop("corners"), "no corners"),
    (lambda entry: entry.update(nominal_corner="nokit"), "unknown corner 'nokit'"),
])
def test_a_sizing_without_its_nominal_corner_fails(change, message):
    entry = sizing(17.62)
    change(entry)
    with pytest.raises(settling_check.SettlingCheckError, match=message):
        settling_check.check(entry, CASES / "values.csv", LOGIC)


def test_main_names_the_judged_corner(tmp_path, capsys):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing(17.62, "ff_cold")))
    assert run(path) == 1
    output = capsys.readouterr().out
    assert "ff_cold  schematic  predicted 17.62 ns, measured 12.00 ns" in output and "fail (judged)" in output
    assert "settling check: fail at ff_cold" in output


def test_the_prediction_with_the_measured_delay_by_hand():
    # the sizer's settling equation from build/dac8/sizing.json
    inputs = {"decoder_s": 3e-9, "bias_recovery_s": 0.0, "load_ohm": 1000.0, "load_f": 2e-12, "c_out_f": 3.4523142077e-13,
              "wiring_f": 3e-13, "bits": 8, "accuracy_lsb": 0.5}
    result = {"predicted_ns": 17.96550028830935, "predicted_without_wiring_ns": 16.091690658057107,
              "injected_without_wiring_lsb": 46.247796160685425}
    entry = {"corners": CORNERS, "nominal_corner": "tt",
             "equations": [{"name": "settling", "inputs": inputs, "result": result}]}
    report = settling_check.check(entry, CASES / "values.csv", LOGIC)

    # 1 kOhm (2.0 + 0.345 - 0.3) pF = 2.045 ns, ln((255 + 46.25) / 0.5) = 6.401, plus the slowest tt edge, 0.478 ns
    assert report["sized_ns"]["schematic"] == pytest.approx(16.09, abs=0.01)
    assert report["corners"]["tt"]["predicted_ns"] == pytest.approx(2.045 * 6.401 + 0.478, abs=0.01)
    assert report["corners"]["tt"]["ratio"] == pytest.approx(13.568 / 13.77, abs=0.001)
    assert report["delay"] == {"netlist": "schematic", "corner": "tt", "codes": [64, 63], "delay_ns": 0.478,
                                 "allotment_ns": pytest.approx(3.0)}


@pytest.mark.parametrize("case, message", [
    ("logic_missing.json", "no logic timing"),
    ("logic_truncated.json", "not JSON"),
    ("logic_no_timing.json", "no list of timing results"),
    ("logic_text_delay.json", "edge 2: a switch delay of '0.47x' ns"),
    ("logic_no_select.json", "no edge moves a switch"),
    ("logic_extracted_garbled.json", "extracted: no list of timing results"),
])
def test_missing_or_garbled_logic_fails(case, message):
    with pytest.raises(settling_check.SettlingCheckError, match=message):
        settling_check.check(sizing(17.62), CASES / "values.csv", CASES / case)


def test_no_switch_timing_at_the_judged_corner_fails(tmp_path, capsys):
    with pytest.raises(settling_check.SettlingCheckError, match="no switch timing at tt"):
        settling_check.check(sizing(17.62), CASES / "values.csv", CASES / "logic_no_tt.json")
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing(17.62)))
    assert run(path, logic=CASES / "logic_no_tt.json") == 1
    assert "no switch timing at tt" in capsys.readouterr().err


@pytest.mark.parametrize("values, netlist, delay_ns", [("values.csv", "schematic", 0.478),
                                                       ("values_extracted.csv", "extracted", 0.678)])
def test_the_timing_of_the_step_figures_netlist_is_taken(values, netlist, delay_ns):
    delay = settling_check.check(sizing(17.62), CASES / values, CASES / "logic_extracted.json")["delay"]
    assert (delay["netlist"], delay["corner"], delay["delay_ns"]) == (netlist, "tt", delay_ns)


def test_an_extracted_step_figure_without_extracted_timing_fails():
    # the case's extracted timing covers tt and ss_hot only
    with pytest.raises(settling_check.SettlingCheckError, match="no extracted logic timing"):
        settling_check.check(sizing(17.62), CASES / "values_extracted.csv", LOGIC)
    with pytest.raises(settling_check.SettlingCheckError, match="extracted: no switch timing at ff_cold"):
        settling_check.check(sizing(17.62, "ff_cold"), CASES / "values_ff_cold_extracted.csv",
                             CASES / "logic_extracted.json")


@pytest.mark.parametrize("order", [1, -1])
def test_the_slowest_edge_sets_the_delay_in_either_order(order):
    tt = json.loads(LOGIC.read_text())["timing"][0]
    assert tt["corner"] == "tt"
    assert settling_check.worst_edge(tt["edges"][::order], "tt") == ([64, 63], 0.478)
    assert settling_check.worst_edge(tt["edges"][:2][::order], "tt") == ([64, 63], 0.478)


@pytest.mark.parametrize("allotment_ns, verdict", [(0.477, "fail"), (0.479, "pass")])
def test_a_switch_delay_just_past_its_allotment_fails(tmp_path, capsys, allotment_ns, verdict):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing(13.77, allotment_ns=allotment_ns)))
    assert run(path) == (1 if verdict == "fail" else 0)
    output = capsys.readouterr().out
    assert "tt       schematic  predicted 13.77 ns, measured 13.77 ns, ratio 1.000, pass (judged)" in output
    assert ("the switch delay of 0.478 ns at tt is over the decoder allotment of 0.48 ns" in output) == (verdict == "fail")
    assert f"settling check: {verdict} at tt" in output


def test_main_prints_both_predictions(tmp_path, capsys):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing(15.0)))
    assert run(path, logic=CASES / "logic_extracted.json") == 0
    output = capsys.readouterr().out
    assert "switch delay 0.478 ns at tt (code 64 to 63), from the schematic logic timing" in output
    # the sizer's figures carry the 3 ns allotment, 3 - 0.478 ns above the judged ones
    assert f"the sizer predicts {15.0 + 3 - 0.478:.2f} ns for a schematic, {20.0 + 3 - 0.478:.2f} ns" in output
    assert "predicted 15.00 ns for a schematic" in output
