import json
import math

import pytest

from dogleg.characterise.fit import single_sigma
from dogleg.characterise.mismatch import MISMATCH_COLUMNS, write_table
from dogleg.characterise.unit_check import (
    CI_SAMPLES,
    CI_TOLERANCE,
    TOLERANCE,
    MismatchCheckError,
    UnitCheckError,
    compare_mismatch,
    judge,
    read_unit,
)
from dogleg.sizing.kit import NMOS, PMOS


@pytest.mark.parametrize(
    "predicted, measured, verdict",
    [
        (1.2499, 1.0, "pass"),
        (1.2501, 1.0, "fail"),
        (0.7501, 1.0, "pass"),
        (0.7499, 1.0, "fail"),
        (2.0, 2.0 / 1.2499, "pass"),
        (2.0, 2.0 / 1.2501, "fail"),
        (1.0, 1.0, "pass"),
    ],
)
def test_verdict_just_inside_and_just_past_in_both_directions(predicted, measured, verdict):
    result = judge(predicted, measured)
    assert result["verdict"] == verdict
    assert result["ratio"] == pytest.approx(predicted / measured, rel=1e-12)
    assert TOLERANCE == 0.25


@pytest.mark.parametrize("predicted, measured", [(0.0, 1.0), (1.0, 0.0), (-1.0, 1.0), (float("nan"), 1.0)])
def test_verdict_refuses_values_that_are_not_sigmas(predicted, measured):
    with pytest.raises(UnitCheckError):
        judge(predicted, measured)


def test_predicted_unit_sigma_hand_value():
    fit = {PMOS: {"a_beta_pair": 0.005, "a_vt_pair": {0.4: 0.018, 1.2: 0.014}}}
    # A_vt at 0.8 V is halfway, 16 mV um
    hand = math.sqrt(0.005**2 + (2 * 0.016 / 0.8) ** 2) / math.sqrt(0.42 * 4.54) / math.sqrt(2)
    assert single_sigma(fit, PMOS, 0.42, 4.54, 0.8) == pytest.approx(hand, rel=1e-12)


def test_unit_entry_must_be_complete(tmp_path):
    with pytest.raises(UnitCheckError, match="not found"):
        read_unit(tmp_path / "sizing.json")
    partial = tmp_path / "partial.json"
    partial.write_text(json.dumps({"unit": {"device": PMOS, "w_um": 0.42, "l_um": 4.54, "vov_v": 0.81}}))
    with pytest.raises(UnitCheckError, match="lacks vsg_v"):
        read_unit(partial)


def table(path, points):
    rows = [
        {
            "device": device,
            "w_um": 0.42,
            "l_um": 3.1,
            "area_um2": 1.302,
            "vov_v": vov,
            "vds_v": max(vov + 0.3, 1.0),
            "samples": 200,
            "seed": 1,
            "mean_id_a": 1e-6,
            "sigma_pair_pct": sigma,
        }
        for device, vov, sigma in points
    ]
    for row in rows:
        row["sigma_single_pct"] = row["sigma_pair_pct"] / math.sqrt(2)
    return write_table(path, "test", MISMATCH_COLUMNS, rows)


def test_ci_tolerance_covers_three_sigma_of_the_sampling_spread():
    spread = math.sqrt(1 / (2 * (CI_SAMPLES - 1)) + 1 / (2 * 199))
    assert 3 * spread <= CI_TOLERANCE < 4 * spread


@pytest.mark.parametrize("fresh", [3.0 * 1.54, 3.0 * 0.46, 3.0])
def test_ci_inside_tolerance_passes_in_both_directions(tmp_path, fresh):
    committed = table(tmp_path / "committed.csv", [(PMOS, 0.8, 3.0), (PMOS, 0.4, 5.0)])
    current = table(tmp_path / "fresh.csv", [(PMOS, 0.8, fresh)])
    (entry,) = compare_mismatch(committed, current)
    assert entry["deviation"] == pytest.approx(fresh / 3.0 - 1, rel=1e-9)


@pytest.mark.parametrize("fresh", [3.0 * 1.56, 3.0 * 0.44])
def test_ci_past_tolerance_fails_in_both_directions(tmp_path, fresh):
    committed = table(tmp_path / "committed.csv", [(PMOS, 0.8, 3.0)])
    current = table(tmp_path / "fresh.csv", [(PMOS, 0.8, fresh)])
    with pytest.raises(MismatchCheckError, match="past 55 %"):
        compare_mismatch(committed, current)


@pytest.mark.parametrize("order", [0, 1])
def test_ci_one_bad_point_fails_whatever_its_place(tmp_path, order):
    committed = table(tmp_path / "committed.csv", [(PMOS, 0.4, 5.0), (PMOS, 0.8, 3.0)])
    points = [(PMOS, 0.4, 5.1), (PMOS, 0.8, 6.0)]
    if order:
        points.reverse()
    current = table(tmp_path / "fresh.csv", points)
    with pytest.raises(MismatchCheckError, match="Vov 0.8 V"):
        compare_mismatch(committed, current)


def test_ci_missing_point_fails(tmp_path):
    committed = table(tmp_path / "committed.csv", [(PMOS, 0.8, 3.0)])
    current = table(tmp_path / "fresh.csv", [(PMOS, 0.8, 3.0), (NMOS, 0.8, 2.0)])
    with pytest.raises(MismatchCheckError, match="nfet_g5v0d10v5 .* is missing from"):
        compare_mismatch(committed, current)


def test_ci_missing_committed_table_fails(tmp_path):
    current = table(tmp_path / "fresh.csv", [(PMOS, 0.8, 3.0)])
    with pytest.raises(RuntimeError, match="not found"):
        compare_mismatch(tmp_path / "committed.csv", current)
