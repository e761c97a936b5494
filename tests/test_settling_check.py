import json
from pathlib import Path

import pytest

from dogleg.measure import settling_check

CASES = Path(__file__).parent / "cases" / "settling"


def sizing(predicted_ns):
    return {"equations": [{"name": "settling", "inputs": {}, "result": {"predicted_ns": predicted_ns}}]}


def test_tt_decides_and_every_corner_is_shown():
    report = settling_check.check(sizing(17.62), CASES / "values.csv")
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
    entry = settling_check.check(sizing(20.0), CASES / "values_extracted.csv")["corners"]["tt"]
    assert (entry["netlist"], entry["measured_ns"], entry["verdict"]) == ("extracted", 20.0, "pass")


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
