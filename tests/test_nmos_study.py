import copy
import json
from pathlib import Path

import pytest

from dogleg.characterise.fit import read_fit
from dogleg.sizing import nmos_study
from dogleg.sizing.nmos_study import NmosMismatch, StudyError
from dogleg.sizing.tables import along_length, characterised_table

TABLES = Path(__file__).parent.parent / "data" / "characterisation"
SIZING = json.loads((Path(__file__).parent / "cases" / "budget" / "sizing_current.json").read_text())
PMOS_UNIT = {"w_um": 0.42, "l_um": 4.75, "vov_v": 0.833}


def test_study_line_says_which_is_smaller_in_both_orders():
    _, _, larger = nmos_study.study_line({"w_um": 0.42, "l_um": 5.01, "vov_v": 0.525}, PMOS_UNIT, 256)
    assert not larger["nmos_smaller"]
    assert larger["nmos_area_um2"] == pytest.approx(0.42 * 5.01)
    assert larger["pmos_array_um2"] == pytest.approx(256 * 0.42 * 4.75)
    assert larger["area_ratio"] == pytest.approx(5.01 / 4.75)
    _, _, smaller = nmos_study.study_line({"w_um": 0.42, "l_um": 4.5, "vov_v": 0.5}, PMOS_UNIT, 256)
    assert smaller["nmos_smaller"]
    assert smaller["nmos_array_um2"] < smaller["pmos_array_um2"]


def test_table_search_lands_on_a_matching_length(dac8_design):
    design = dac8_design
    table = characterised_table(TABLES / "nfet_g5v0d10v5_tt.csv", design.unit_width_um)
    mismatch = NmosMismatch(read_fit(TABLES / "mismatch_fit.csv"))
    sigma = SIZING["unit"]["sigma_target_pct"] / 100
    length, points = nmos_study.table_search(design, table, mismatch, sigma)
    assert 0.5 < length < 20
    assert mismatch.accepts(along_length(points, length, "vov"), sigma, design.unit_width_um, length)
    shorter = round(length - 0.01, 2)
    assert not mismatch.accepts(along_length(points, shorter, "vov"), sigma, design.unit_width_um, shorter)


def test_bad_inputs_raise():
    with pytest.raises(StudyError, match="sigma_target_pct"):
        nmos_study.nmos_study({"unit": {}}, Path("unused"), TABLES, None)
    with pytest.raises(StudyError, match="no l_um"):
        nmos_study.study_line({"w_um": 0.42, "vov_v": 0.5}, PMOS_UNIT, 256)
    with pytest.raises(StudyError, match="positive"):
        nmos_study.study_line({"w_um": 0.42, "l_um": -1.0, "vov_v": 0.5}, PMOS_UNIT, 256)
    with pytest.raises(StudyError, match="holds no"):
        NmosMismatch({})


def test_study_line_with_ngspice(tmp_path, dac8_design):
    sizing = copy.deepcopy(SIZING)
    name, inputs, result = nmos_study.nmos_study(sizing, tmp_path, TABLES, dac8_design, steps=1)
    nmos = inputs["nmos"]
    assert name == "nmos_study"
    assert nmos["sigma_u_pct"] <= inputs["sigma_target_pct"]
    assert nmos["vov_v"] < inputs["pmos"]["vov_v"]
    assert result["nmos_area_um2"] == pytest.approx(nmos["w_um"] * nmos["l_um"])
    assert result["nmos_array_um2"] == pytest.approx(256 * result["nmos_area_um2"])
    assert result["nmos_smaller"] == (result["nmos_area_um2"] < result["pmos_area_um2"])
