import json
from pathlib import Path

import pytest

from dogleg.measure import settling_check

CASES = Path(__file__).parent / "cases" / "settling"


CORNERS = [{"name": name, "process": process, "avdd_v": avdd, "temperature_c": temperature, "table": name}
           for name, process, avdd, temperature in (("tt", "tt", 3.3, 27.0), ("ss_hot", "ss", 2.97, 125.0),
                                                    ("ff_cold", "ff", 3.63, -40.0))]


def sizing(predicted_ns, nominal="tt", without_wiring_ns=None):
    # the schematic is held against the prediction without the wiring allowance
    result = {"predicted_ns": predicted_ns + 5.0 if without_wiring_ns is None else predicted_ns,
              "predicted_without_wiring_ns": predicted_ns if without_wiring_ns is None else without_wiring_ns}
    return {"corners": CORNERS, "nominal_corner": nominal, "equations": [{"name": "settling", "inputs": {}, "result": result}]}


def test_the_nominal_corner_decides_and_every_corner_is_shown():
    report = settling_check.check(sizing(17.62), CASES / "values.csv")
    assert report["corner"] == "tt"
    assert report["corners"]["tt"]["ratio"] == pytest.approx(17.62 / 13.77)
    assert report["corners"]["tt"]["verdict"] == "pass"
    assert set(report["corners"]) == {"tt", "ss_hot", "ff_cold"}
    # ff_cold is past 30 % but only tt is judged
    assert report["corners"]["ff_cold"]["verdict"] == "fail"
    assert report["verdict"] == "pass"


@pytest.mark.parametrize("ratio, verdict", [(1.29, "pass"), (1.31, "fail"), (0.71, "pass"), (0.69, "fail")])
def test_just_inside_and_past_30_percent_both_ways(ratio, verdict):
    assert settling_check.check(sizing(13.77 * ratio), CASES / "values.csv")["verdict"] == verdict


def test_the_extracted_figure_wins_over_the_schematic():
    entry = settling_check.check(sizing(20.0, without_wiring_ns=1.0), CASES / "values_extracted.csv")["corners"]["tt"]
    assert (entry["netlist"], entry["measured_ns"], entry["verdict"]) == ("extracted", 20.0, "pass")
    assert entry["predicted_ns"] == 20.0


def test_each_netlist_is_held_against_its_own_prediction():
    # 18.5 ns with the allowance against the schematic's 13.77 ns would fail, 15.0 ns without it passes
    report = settling_check.check(sizing(18.5, without_wiring_ns=15.0), CASES / "values.csv")
    assert report["corners"]["tt"]["predicted_ns"] == 15.0 and report["verdict"] == "pass"
    report = settling_check.check(sizing(15.0, without_wiring_ns=18.5), CASES / "values.csv")
    assert report["corners"]["tt"]["predicted_ns"] == 18.5 and report["verdict"] == "fail"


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
        settling_check.check(sizing(17.62), CASES / case)


def test_main_fails_without_a_sizing(tmp_path, capsys):
    assert settling_check.main(["--sizing", str(tmp_path / "none.json"), "--values", str(CASES / "values.csv")]) == 1
    assert "no sizing" in capsys.readouterr().err


def test_main_fails_on_a_miss(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing(13.77 * 1.5)))
    assert settling_check.main(["--sizing", str(path), "--values", str(CASES / "values.csv")]) == 1
    path.write_text(json.dumps(sizing(17.62)))
    assert settling_check.main(["--sizing", str(path), "--values", str(CASES / "values.csv")]) == 0


@pytest.mark.parametrize("nominal, verdict", [("tt", "pass"), ("ff_cold", "fail")])
def test_the_judged_corner_follows_the_sizing(nominal, verdict):
    # 17.62 ns is within 30 % of tt (13.77 ns) but not of ff_cold (12.0 ns)
    report = settling_check.check(sizing(17.62, nominal), CASES / "values.csv")
    assert (report["corner"], report["verdict"]) == (nominal, verdict)


def test_a_nominal_corner_without_a_figure_fails():
    with pytest.raises(settling_check.SettlingCheckError, match="no settling figure at ff_cold"):
        settling_check.check(sizing(17.62, "ff_cold"), CASES / "values_no_tt.csv")


@pytest.mark.parametrize("change, message", [
    (lambda entry: entry.pop("nominal_corner"), "no nominal_corner"),
    (lambda entry: entry.pop("corners"), "no corners"),
    (lambda entry: entry.update(nominal_corner="nokit"), "unknown corner 'nokit'"),
])
def test_a_sizing_without_its_nominal_corner_fails(change, message):
    entry = sizing(17.62)
    change(entry)
    with pytest.raises(settling_check.SettlingCheckError, match=message):
        settling_check.check(entry, CASES / "values.csv")


def test_main_names_the_judged_corner(tmp_path, capsys):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing(17.62, "ff_cold")))
    assert settling_check.main(["--sizing", str(path), "--values", str(CASES / "values.csv")]) == 1
    output = capsys.readouterr().out
    assert "ff_cold  schematic  predicted 17.62 ns, measured 12.00 ns" in output and "fail (judged)" in output
    assert "settling check: fail at ff_cold" in output
