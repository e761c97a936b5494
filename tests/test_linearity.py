import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dogleg.measure import linearity

ROOT = Path(__file__).resolve().parents[1]
LSB = 1e-6


def ideal():
    return np.arange(256) * LSB


def table(path, positive, negative, codes=range(256)):
    lines = ["Index   code   ioutp   ioutn", "-" * 40]
    lines += [f"{index}\t{code:e}\t{p:e}\t{n:e}" for index, (code, p, n) in enumerate(zip(codes, positive, negative))]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_dnl_at_the_midscale_carry():
    # codes 128 to 254 sit 0.4 LSB high, so the carry steps +0.4 and the last step -0.4
    curve = ideal()
    curve[128:255] += 0.4 * LSB
    dnl, inl = linearity.endpoint_errors(curve)
    assert dnl[127] == pytest.approx(0.4, abs=1e-9)
    assert dnl[254] == pytest.approx(-0.4, abs=1e-9)
    assert linearity.largest(dnl) == pytest.approx(0.4, abs=1e-9)
    assert linearity.largest(inl) == pytest.approx(0.4, abs=1e-9)


def test_known_inl_bow():
    codes = np.arange(256)
    bow = 0.8 * 4 * codes * (255 - codes) / 255**2
    dnl, inl = linearity.endpoint_errors((codes + bow) * LSB)
    assert linearity.largest(inl) == pytest.approx(0.8, abs=1e-4)
    assert linearity.largest(dnl) < 0.02


@pytest.mark.parametrize("step, passes", [(0.499, True), (0.501, False)])
def test_dnl_just_inside_and_just_past_half_an_lsb(step, passes):
    curve = ideal()
    curve[100:255] += step * LSB
    figures = linearity.both_outputs(curve, curve[::-1])
    assert figures["dnl_max_lsb"] == pytest.approx(step, abs=1e-9)
    assert (figures["dnl_max_lsb"] <= 0.5) is passes


@pytest.mark.parametrize("worse_on", ["positive", "negative"])
def test_worse_output_is_reported_whichever_it_is(worse_on):
    good = ideal()
    bad = ideal()
    bad[16:] += 2 * LSB
    positive, negative = (bad, good[::-1]) if worse_on == "positive" else (good, bad[::-1])
    figures = linearity.both_outputs(positive, negative)
    assert figures["dnl_max_lsb"] == pytest.approx(max(figures["dnl_p_lsb"], figures["dnl_n_lsb"]))
    assert figures["dnl_max_lsb"] > 1.5
    other = figures["dnl_n_lsb"] if worse_on == "positive" else figures["dnl_p_lsb"]
    assert other < 1e-9


def test_stuck_complementary_output_is_caught(tmp_path):
    # second review case S1: IOUTN does not move from code 0 to 15
    positive = ideal()
    negative = (255 - np.arange(256)) * LSB
    negative[:16] = negative[15]
    figures = linearity.static_figures(linearity.read_currents(table(tmp_path / "c.txt", positive, negative)))
    assert figures["dnl_p_lsb"] < 1e-9
    assert figures["dnl_max_lsb"] > 0.9


@pytest.mark.parametrize("positive_ua, negative_ua, expected", [(250.0, 262.0, 262.0), (262.0, 250.0, 262.0), (256.0, 254.5, 256.0)])
def test_full_scale_takes_the_output_further_from_255(positive_ua, negative_ua, expected):
    assert linearity.further(positive_ua, negative_ua, 255.0) == expected


def test_weight_codes_follow_the_segmentation():
    assert linearity.WEIGHT_CODES == (0, 1, 2, 4, 8, 15) + tuple(16 * step for step in range(1, 16)) + (255,)
    assert linearity.MSB_CELLS == 15


@pytest.mark.parametrize("positive_ua, negative_ua, nominal_ua, expected", [
    (250.0, 262.0, 255.0, 262.0),
    (262.0, 250.0, 255.0, 262.0),
    (250.0, 262.0, 260.0, 250.0),
    (262.0, 250.0, 260.0, 250.0),
])
def test_full_scale_is_picked_against_the_nominal_given(positive_ua, negative_ua, nominal_ua, expected):
    curve = ideal()
    curve[1:] += (positive_ua - 255.0) / 255 * np.arange(1, 256) * LSB
    negative = ideal()[::-1].copy()
    negative[0] = negative_ua * 1e-6
    rows = {code: (curve[code], negative[code]) for code in range(256)}
    assert linearity.static_figures(rows, nominal_ua)["full_scale_ua"] == pytest.approx(expected)
    weights = linearity.weights_figures({code: rows[code] for code in linearity.WEIGHT_CODES}, nominal_ua)
    assert weights["full_scale_ua"] == pytest.approx(expected)


def test_full_scale_needs_a_nominal():
    curve = ideal()
    rows = {code: (curve[code], curve[255 - code]) for code in range(256)}
    figures = linearity.static_figures(rows)
    assert "full_scale_ua" not in figures
    assert figures["full_scale_p_ua"] == pytest.approx(255.0)
    for nominal_ua in (0.0, -255.0, float("nan")):
        with pytest.raises(linearity.LinearityError, match="not a positive current"):
            linearity.static_figures(rows, nominal_ua)


def test_superposition_rebuilds_an_ideal_curve(tmp_path):
    curve = ideal() + 3e-9
    rows = {code: (curve[code], curve[255 - code]) for code in linearity.WEIGHT_CODES}
    figures = linearity.weights_figures(rows, 255.0)
    assert figures["full_scale_ua"] == pytest.approx(255.003)
    assert figures["dnl_max_lsb"] < 1e-6 and figures["inl_max_lsb"] < 1e-6
    assert figures["inl_within_1lsb"] == 1.0
    assert figures["cell_msb7_ua"] == pytest.approx(16.0)
    assert figures["cell_lsb3_ua"] == pytest.approx(8.0)
    assert figures["superposition_error_lsb"] < 1e-9


def test_superposition_against_the_full_curve_with_one_heavy_cell():
    curve = ideal()
    curve[5 * 16:] += 0.7 * LSB
    rows = {code: (curve[code], curve[255 - code]) for code in range(256)}
    full = linearity.static_figures(rows)
    weights = linearity.weights_figures({code: rows[code] for code in linearity.WEIGHT_CODES})
    assert weights["dnl_p_lsb"] == pytest.approx(full["dnl_p_lsb"], abs=1e-9)
    assert weights["inl_p_lsb"] == pytest.approx(full["inl_p_lsb"], abs=1e-9)


def test_inl_yield_figure_just_past_one_lsb():
    codes = np.arange(256)
    for height, within in ((0.99, 1.0), (1.01, 0.0)):
        curve = (codes + height * 4 * codes * (255 - codes) / 255**2) * LSB
        rows = {code: (curve[code], curve[255 - code]) for code in linearity.WEIGHT_CODES}
        assert linearity.weights_figures(rows)["inl_within_1lsb"] == within


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(linearity.LinearityError, match="no current table"):
        linearity.read_currents(tmp_path / "absent.txt")
    short = table(tmp_path / "short.txt", ideal()[:200], ideal()[:200], codes=range(200))
    with pytest.raises(linearity.LinearityError, match="56 codes missing"):
        linearity.static_figures(linearity.read_currents(short))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0\t0.0\t1e-6\tnan\n")
    with pytest.raises(linearity.LinearityError, match="not finite"):
        linearity.read_currents(garbled)
    empty = tmp_path / "empty.txt"
    empty.write_text("Index code ioutp ioutn\n")
    with pytest.raises(linearity.LinearityError, match="no rows"):
        linearity.read_currents(empty)
    twice = tmp_path / "twice.txt"
    twice.write_text("0\t1.0\t1e-6\t1e-6\n1\t1.0\t2e-6\t1e-6\n")
    with pytest.raises(linearity.LinearityError, match="appears twice"):
        linearity.read_currents(twice)


def test_falling_curve_refused():
    with pytest.raises(linearity.LinearityError, match="does not rise"):
        linearity.endpoint_errors(ideal()[::-1])


def test_weights_check_compares_code_by_code():
    from dogleg.measure import weights_check

    curve = ideal()
    same = weights_check.compare((curve, curve[::-1]), (curve.copy(), curve[::-1].copy()))
    assert same["largest_difference_lsb"] < 1e-12

    # a bow that superposition would miss shows on the positive side only
    bowed = curve + 0.03 * LSB * 4 * np.arange(256) * (255 - np.arange(256)) / 255**2
    differs = weights_check.compare((bowed, curve[::-1]), (curve, curve[::-1]))
    assert differs["inl_p_difference_lsb"] == pytest.approx(0.03, abs=1e-4)
    assert differs["inl_n_difference_lsb"] < 1e-12
    assert differs["largest_difference_lsb"] > weights_check.TOLERANCE_LSB


def run_bench(folder, kind):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "linearity.py"), kind], cwd=ROOT, text=True,
                          capture_output=True, env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin",
                                                    "PYTHONPATH": str(ROOT)})


def test_bench_reports_the_full_scale_against_255_ua(tmp_path):
    positive = ideal() * 250.0 / 255
    negative = (255 - np.arange(256)) * LSB * 262.0 / 255
    table(tmp_path / "currents.txt", positive, negative)
    completed = run_bench(tmp_path, "static")
    assert completed.returncode == 0, completed.stderr
    assert "full_scale_ua = 262" in completed.stdout.splitlines()


def test_bench_fails_without_its_table(tmp_path):
    completed = run_bench(tmp_path, "weights")
    assert completed.returncode == 1
    assert "no current table" in completed.stderr


def test_weights_check_deck_at_the_nominal_corner():
    from dogleg.measure import weights_check
    from dogleg.sizing.kit import Corner

    deck = weights_check.deck("static", Corner("typical", "tt", 3.0, 40.0), "tt_mm", 11, Path(__file__).parents[1])
    assert " tt_mm\n" in deck and ".param vdd=3\n" in deck and ".temp 40\n" in deck and ".option seed=11\n" in deck


def test_weights_check_without_a_sizing_fails(tmp_path, monkeypatch):
    from dogleg.measure import weights_check

    monkeypatch.setattr(weights_check, "SIZING", tmp_path / "absent.json")
    assert weights_check.main() == 1
