import math
from pathlib import Path

import numpy as np
import pytest

from dogleg.characterise.fit import (
    FitError,
    a_vt_at,
    fit_device,
    fit_tables,
    largest_magnitude,
    model_sigma_pct,
    read_fit,
    write_fit,
)
from dogleg.characterise.mismatch import AREAS_UM2, OVERDRIVES_V, TableError, geometry
from dogleg.sizing.kit import NMOS, PMOS, mismatch_constant

CASES = Path(__file__).parent / "cases" / "characterise" / "mismatch"
COMMITTED_FIT = Path(__file__).parents[1] / "data" / "characterisation" / "mismatch_fit.csv"


def synthetic_rows(a_beta_pct_um, a_vt_mv_um, scatter=None):
    rows = []
    for area in AREAS_UM2:
        width, length = geometry(area)
        for vov in OVERDRIVES_V:
            a_vt = a_vt_mv_um(vov) if callable(a_vt_mv_um) else a_vt_mv_um
            sigma = float(model_sigma_pct(width * length, vov, a_beta_pct_um, a_vt))
            if scatter is not None:
                sigma *= 1 + scatter.normal(0, 0.03)
            rows.append({"device": PMOS, "area_um2": width * length, "vov_v": vov, "sigma_pair_pct": sigma})
    return rows


def test_fit_recovers_known_constants():
    fit = fit_device(synthetic_rows(0.5, 17.0))
    assert fit["a_beta_pair_pct_um"] == pytest.approx(0.5, rel=1e-6)
    for vov, entry in fit["per_vov"].items():
        assert entry["a_vt_pair_mv_um"] == pytest.approx(17.0, rel=1e-6)
        assert entry["points"] == len(AREAS_UM2)
        assert entry["max_residual_pct"] < 1e-6


def test_zero_a_beta_comes_back_at_zero_not_negative():
    fit = fit_device(synthetic_rows(0.0, 17.0))
    assert 0 <= fit["a_beta_pair_pct_um"] < 1e-4
    for entry in fit["per_vov"].values():
        assert entry["a_vt_pair_mv_um"] == pytest.approx(17.0, rel=1e-6)


def test_falling_gm_id_shows_in_a_vt_per_overdrive():
    def falling(vov):
        return 17.0 * (1 - 0.25 * vov)

    fit = fit_device(synthetic_rows(0.0, falling))
    assert 0 <= fit["a_beta_pair_pct_um"] < 1e-4
    for vov, entry in fit["per_vov"].items():
        assert entry["a_vt_pair_mv_um"] == pytest.approx(falling(vov), rel=1e-6)


def test_fit_through_sampling_scatter():
    fit = fit_device(synthetic_rows(0.5, 17.0, np.random.default_rng(1)))
    for entry in fit["per_vov"].values():
        assert entry["a_vt_pair_mv_um"] == pytest.approx(17.0, rel=0.05)
        assert 0 < entry["rms_residual_pct"] <= entry["max_residual_pct"] < 10


@pytest.mark.parametrize("values", [[0.5, -3.0, 1.0], [-3.0, 1.0, 0.5], [3.0, -0.5], [-0.5, 3.0]])
def test_largest_magnitude_in_either_order(values):
    assert largest_magnitude(values) == 3.0


def test_largest_magnitude_of_nothing_fails():
    with pytest.raises(FitError):
        largest_magnitude([])


def test_max_residual_is_the_largest_in_either_order():
    rows = synthetic_rows(0.0, 17.0)
    at_low = [row for row in rows if row["vov_v"] == 0.2]
    at_low[0]["sigma_pair_pct"] *= 1.10
    at_low[-1]["sigma_pair_pct"] *= 0.95
    forward = fit_device(rows)["per_vov"][0.2]["max_residual_pct"]
    backward = fit_device(list(reversed(rows)))["per_vov"][0.2]["max_residual_pct"]
    assert forward == pytest.approx(backward, rel=1e-9)
    assert 5 < forward < 10


def test_fit_file_round_trip_in_kit_units(tmp_path):
    fits = {PMOS: fit_device(synthetic_rows(0.5, 17.0))}
    path = write_fit(fits, tmp_path / "mismatch_fit.csv", "test")
    fit = read_fit(path)
    assert fit[PMOS]["a_beta_pair"] == pytest.approx(0.005, rel=1e-4)
    assert sorted(fit[PMOS]["a_vt_pair"]) == list(OVERDRIVES_V)
    assert fit[PMOS]["a_vt_pair"][0.8] == pytest.approx(0.017, rel=1e-4)


def test_a_vt_interpolates_and_refuses_outside():
    fit = {PMOS: {"a_beta_pair": 0.0, "a_vt_pair": {0.2: 0.016, 0.4: 0.012, 1.2: 0.010}}}
    assert a_vt_at(fit, PMOS, 0.3) == pytest.approx(0.014)
    assert a_vt_at(fit, PMOS, 0.2) == pytest.approx(0.016)
    assert a_vt_at(fit, PMOS, 1.2) == pytest.approx(0.010)
    with pytest.raises(FitError, match="outside the fitted range 0.2 to 1.2 V"):
        a_vt_at(fit, PMOS, 0.19)
    with pytest.raises(FitError, match="outside the fitted range"):
        a_vt_at(fit, PMOS, 1.21)
    with pytest.raises(FitError, match="not in the fit"):
        a_vt_at(fit, NMOS, 0.5)


@pytest.mark.parametrize(
    "case, line, message",
    [
        ("fit_wrong_header.csv", "line 2", "header should be"),
        ("fit_short_row.csv", "line 4", "3 fields, expected 7"),
        ("fit_bad_number.csv", "line 4", "a_vt_pair_mv_um = 'n/a' is not a number"),
        ("fit_beta_differs.csv", "line 4", "differs from its first row"),
        ("fit_vov_twice.csv", "line 4", "appears twice"),
    ],
)
def test_garbled_fit_names_file_and_line(case, line, message):
    with pytest.raises(TableError, match=message) as caught:
        read_fit(CASES / case)
    assert f"{CASES / case} {line}" in str(caught.value)


def test_empty_or_missing_fit_fails(tmp_path):
    with pytest.raises(TableError, match="no rows"):
        read_fit(CASES / "fit_no_rows.csv")
    with pytest.raises(TableError, match="not found"):
        read_fit(tmp_path / "mismatch_fit.csv")


def test_garbled_or_missing_mismatch_table_stops_the_fit(tmp_path):
    with pytest.raises(TableError, match="line 4"):
        fit_tables([CASES / "mismatch_bad_number.csv"])
    with pytest.raises(TableError, match="not found"):
        fit_tables([tmp_path / "mismatch_nfet_g5v0d10v5.csv"])


@pytest.mark.parametrize("device", [PMOS, NMOS])
def test_fitted_constants_against_the_kit(device):
    # tt operating points on the grid give gm/ID of 0.70 to 0.98 times 2/Vov at
    # Vov 0.2 V, so the fitted constant may sit up to 30 % below the kit's
    fit = read_fit(COMMITTED_FIT)
    lowest = min(fit[device]["a_vt_pair"])
    fitted_single = fit[device]["a_vt_pair"][lowest] / math.sqrt(2)
    kit = mismatch_constant(device)
    assert lowest == pytest.approx(0.2)
    assert 0.70 * kit <= fitted_single <= 1.05 * kit
