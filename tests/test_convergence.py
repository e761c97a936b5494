import json
import re
import shutil
from pathlib import Path

import pytest

from dogleg.measure import convergence

CASES = Path(__file__).parent / "cases" / "convergence"
SIZING = CASES / "sizing.json"
DESIGN = convergence.read_sizing(SIZING)
CORNERS = DESIGN.corners


def test_a_clean_log_passes():
    reading = convergence.read_log(CASES / "clean.log", 11)
    assert (reading.total, reading.points) == (0, 11)
    assert convergence.failures({"tt": {"bias sweep": reading}}) == []


def test_one_fallback_fails():
    reading = convergence.read_log(CASES / "one_fallback.log", 11)
    assert reading.fallbacks == {"dynamic gmin": 1, "true gmin": 0, "source": 0, "transient op": 0}
    assert convergence.failures({"tt": {"bias sweep": reading}}) == [
        "tt bias sweep: 1 fallbacks in 11 points (dynamic gmin 1)"]


def test_each_kind_is_counted():
    reading = convergence.read_log(CASES / "every_kind.log", 11)
    assert reading.fallbacks == {"dynamic gmin": 6, "true gmin": 2, "source": 3, "transient op": 1}
    assert reading.total == 12
    assert reading.kinds() == "dynamic gmin 6, true gmin 2, source 3, transient op 1"


@pytest.mark.parametrize("case, expected, message", [
    ("missing.log", 11, "no log"),
    ("empty.log", 11, "empty log"),
    ("garbled.log", 11, "no 'No. of Data Rows' line"),
    ("rows_garbled.log", 11, "'1l' data rows is not a count"),
    ("two_sweeps.log", 11, "2 analyses"),
    ("aborted.log", 11, "ngspice reported 'doAnalyses: iteration limit reached'"),
    ("ten_rows.log", 11, "10 points solved, expected 11"),
    ("twelve_rows.log", 11, "12 points solved, expected 11"),
    ("clean.log", 10, "11 points solved, expected 10"),
    ("static_clean.log", 257, "256 points solved, expected 257"),
])
def test_an_unreadable_log_fails(case, expected, message):
    with pytest.raises(convergence.ConvergenceError, match=re.escape(message)):
        convergence.read_log(CASES / case, expected)


def test_the_sweep_holds_eleven_points_around_each_supply():
    assert [where.name for where in CORNERS] == ["tt", "ss_hot", "ff_cold", "sf", "fs"]
    for where in CORNERS:
        deck = convergence.sweep_deck(where, CASES / "bias.spice", DESIGN.reference_ua, DESIGN.reference_rows)
        start, stop, step = (float(text) for text in re.search(r"^dc vavdd (\S+) (\S+) (\S+)$", deck, re.M).groups())
        assert round((stop - start) / step) + 1 == 11
        assert (start + stop) / 2 == pytest.approx(where.avdd)
        assert ".lib " in deck and f" {where.process}\n" in deck
        assert "IREF iref 0 8u" in deck


def test_the_bias_is_swept_with_its_reference_rows():
    assert DESIGN.reference_rows == 2
    deck = convergence.sweep_deck(CORNERS[0], CASES / "bias.spice", DESIGN.reference_ua, DESIGN.reference_rows)
    assert f".include {(CASES / 'dac8_reference_row.spice').resolve()}\n" in deck
    assert "XBIAS avdd 0 iref refdrain vbp vcp bias_regulated\n" in deck
    rows = [line for line in deck.splitlines() if line.startswith("XR")]
    assert rows == ["XR0 avdd iref refdrain dac8_reference_row", "XR1 avdd iref refdrain dac8_reference_row"]


def test_a_missing_netlist_fails_before_ngspice(tmp_path):
    with pytest.raises(convergence.ConvergenceError, match="no bias netlist"):
        convergence.bias_sweep(CORNERS[0], tmp_path / "none.spice", tmp_path, DESIGN.reference_ua, 2)
    (tmp_path / "bias_regulated.spice").write_text("")
    with pytest.raises(convergence.ConvergenceError, match="no reference row netlist"):
        convergence.bias_sweep(CORNERS[0], tmp_path / "bias_regulated.spice", tmp_path, DESIGN.reference_ua, 2)
    assert not (tmp_path / CORNERS[0].name).exists()


def test_the_pending_row_is_found_by_its_whole_key(tmp_path):
    assert convergence.pending_reason(CASES / "pending_with_row").startswith("every dc point")
    assert convergence.pending_reason(CASES / "pending_without_row") is None
    with pytest.raises(convergence.ConvergenceError, match="no pending list"):
        convergence.pending_reason(tmp_path / "pending")


@pytest.mark.parametrize("failures, reason, code, text", [
    (["tt bias sweep: 1 fallbacks"], "being redesigned", 0, "open"),
    (["tt bias sweep: 1 fallbacks"], None, 1, "FAIL, runs fell back"),
    ([], "being redesigned", 1, "remove the row"),
    ([], None, 0, "pass"),
])
def test_pending_decides(failures, reason, code, text):
    result, message = convergence.verdict(failures, reason)
    assert result == code and text in message


@pytest.fixture
def static(tmp_path):
    for where in CORNERS:
        (tmp_path / where.name).mkdir()
        shutil.copy(CASES / "static_clean.log", tmp_path / where.name / "run.log")
    return tmp_path


@pytest.fixture
def clean_sweeps(monkeypatch):
    monkeypatch.setattr(convergence, "bias_sweep",
                        lambda where, netlist, work, reference_ua, rows: convergence.read_log(CASES / "clean.log", 11))


def arguments(static, pending, sizing=SIZING):
    return ["--sizing", str(sizing), "--static", str(static), "--pending", str(CASES / pending)]


def test_main_passes_only_without_the_row(static, clean_sweeps, capsys):
    assert convergence.main(arguments(static, "pending_without_row")) == 0
    assert "ff_cold  0/11         0/256" in capsys.readouterr().out
    assert convergence.main(arguments(static, "pending_with_row")) == 1
    assert "remove the row" in capsys.readouterr().out


def test_main_fails_on_a_missing_static_log_unless_pending(static, clean_sweeps, capsys):
    (static / "fs" / "run.log").unlink()
    assert convergence.main(arguments(static, "pending_without_row")) == 1
    output = capsys.readouterr().out
    assert "fs       0/11         unreadable" in output
    assert "fs static bench:" in output and "no log" in output
    assert convergence.main(arguments(static, "pending_with_row")) == 0
    assert "open, " in capsys.readouterr().out


def test_the_reference_current_comes_from_the_sizing(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps({**json.loads(SIZING.read_text()), "reference_current_ua": 4.5}))
    bench = convergence.read_sizing(path)
    assert "IREF iref 0 4.5u" in convergence.sweep_deck(bench.corners[0], CASES / "bias.spice", bench.reference_ua,
                                                        bench.reference_rows)


@pytest.mark.parametrize("change, message", [
    (lambda sizing: sizing.pop("corners"), "no corners"),
    (lambda sizing: sizing["corners"][2].pop("temperature_c"), "corner 2 is garbled"),
    (lambda sizing: sizing["corners"][0].update(avdd_v="3.3 V"), "corner 0 is garbled"),
    (lambda sizing: sizing.pop("reference_current_ua"), "reference_current_ua is missing"),
    (lambda sizing: sizing.update(reference_current_ua="8u"), "reference_current_ua is missing or garbled"),
    (lambda sizing: sizing.update(reference_current_ua=0.0), "not a positive current"),
    (lambda sizing: sizing["bias"].pop("reference_units"), "'bias.reference_units' are missing or garbled"),
    (lambda sizing: sizing["bias"].update(reference_units=12), "do not fill an even number of block rows"),
])
def test_a_garbled_sizing_fails(tmp_path, change, message):
    sizing = json.loads(SIZING.read_text())
    change(sizing)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    with pytest.raises(convergence.ConvergenceError, match=message):
        convergence.read_sizing(path)


def test_a_missing_or_broken_sizing_file_fails(tmp_path):
    with pytest.raises(convergence.ConvergenceError, match="no sizing"):
        convergence.read_sizing(tmp_path / "none.json")
    (tmp_path / "broken.json").write_text('{"corners": [')
    with pytest.raises(convergence.ConvergenceError, match="not JSON"):
        convergence.read_sizing(tmp_path / "broken.json")


def test_main_sweeps_the_corners_of_the_sizing(tmp_path, static, clean_sweeps, capsys):
    sizing = json.loads(SIZING.read_text())
    sizing["corners"] = [corner for corner in sizing["corners"] if corner["name"] in ("ss_hot", "sf")]
    path = tmp_path / "two.json"
    path.write_text(json.dumps(sizing))
    assert convergence.main(arguments(static, "pending_without_row", path)) == 0
    rows = [line.split()[0] for line in capsys.readouterr().out.splitlines()[2:-1]]
    assert rows == ["ss_hot", "sf"]


def test_main_fails_without_a_sizing_before_any_sweep(tmp_path, static, monkeypatch, capsys):
    swept = []
    monkeypatch.setattr(convergence, "bias_sweep", lambda *task: swept.append(task))
    assert convergence.main(arguments(static, "pending_without_row", tmp_path / "none.json")) == 1
    assert "no sizing" in capsys.readouterr().err
    assert swept == []


@pytest.mark.parametrize("jobs", ["0", "-1", "two"])
def test_jobs_below_one_are_refused(static, jobs):
    with pytest.raises(SystemExit):
        convergence.main(arguments(static, "pending_without_row") + ["--jobs", jobs])
