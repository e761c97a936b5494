import math
from pathlib import Path

import pytest

from dogleg.sizing import matching
from dogleg.sizing.headroom import Device, HeadroomError, check_stack
from dogleg.sizing.kit import KitError, NMOS, PMOS, mismatch_constant
from dogleg.sizing.tables import Point, at_current_exact
from dogleg.sizing.unit import Mismatch, Record, model_accepted, size_cascode, unit_accepted

CASES = Path(__file__).parent / "cases" / "sizing"
A_VT = 12e-3 * 1e-6


def test_dnl_bound_hand_value():
    assert matching.dnl_bound(0.44, 4, 31) == pytest.approx(0.44 / (4 * math.sqrt(31)), rel=1e-12)
    assert matching.dnl_bound(0.44, 4, 31) == pytest.approx(0.01976, abs=5e-6)


def test_inl_yield_bound_hand_value():
    # first term of the Kolmogorov series, 2 exp(-2 x^2) = 0.005; the rest is below 1e-10
    bridge_limit = math.sqrt(math.log(2 / 0.005) / 2)
    hand = 0.9 / (bridge_limit * math.sqrt(255))
    assert matching.inl_yield_bound(0.9, 0.005, 255) == pytest.approx(hand, rel=1e-6)
    assert matching.inl_yield_bound(0.9, 0.005, 255) == pytest.approx(0.0326, abs=5e-4)


def test_tighter_bound_wins_in_both_orders():
    assert matching.sigma_target(0.0198, 0.0326) == 0.0198
    assert matching.sigma_target(0.0326, 0.0198) == 0.0198


def test_unit_sigma_single_device_hand_value():
    sigma = matching.unit_sigma(2 / 0.83, A_VT, 0.42e-6, 5e-6)
    assert sigma == pytest.approx(2 / 0.83 * 12e-3 / math.sqrt(2.1), rel=1e-9)
    assert sigma == pytest.approx(0.01995, rel=2e-3)


def test_kit_constant_acceptance_just_inside_and_just_past():
    gm_id = 2.27
    sigma = 0.01976
    boundary_um = (gm_id * 12e-3 / sigma) ** 2 / 0.42
    assert model_accepted(gm_id, A_VT, sigma, 0.42, boundary_um * 1.001)
    assert not model_accepted(gm_id, A_VT, sigma, 0.42, boundary_um * 0.999)
    assert not model_accepted(9.0, A_VT, sigma, 0.42, 0.5)


FIT = {PMOS: {"a_beta_pair": 0.8848e-2, "a_vt_pair": {0.4: 16.0e-3, 0.8: 15.95e-3, 1.2: 15.3e-3}}}


def test_fit_sigma_hand_value():
    # pair: sqrt(0.8848^2 + (2 * 15.95 / 800 * 100)^2) % um over sqrt(1.995 um2), one device is 1/sqrt(2) of it
    mismatch = Mismatch(FIT, A_VT)
    pair_pct_um = math.sqrt(0.8848**2 + (2 * 15.95 / 800 * 100) ** 2)
    hand = pair_pct_um / math.sqrt(1.995) / math.sqrt(2) / 100
    sigma = matching.unit_sigma_fit(mismatch.a_beta, mismatch.a_vt(0.8), 0.8, 0.42e-6, 4.75e-6)
    assert sigma == pytest.approx(hand, rel=1e-9)
    assert sigma == pytest.approx(0.02045, rel=2e-3)


def test_fit_acceptance_just_inside_and_just_past():
    mismatch = Mismatch(FIT, A_VT)
    sigma = 0.01976
    boundary_um = mismatch.a_term(0.8) / sigma**2 / 0.42e-6 * 1e6
    assert unit_accepted(mismatch, 0.8, sigma, 0.42, boundary_um * 1.001)
    assert not unit_accepted(mismatch, 0.8, sigma, 0.42, boundary_um * 0.999)


def test_fit_outside_its_overdrives_refused():
    mismatch = Mismatch(FIT, A_VT)
    with pytest.raises(Exception, match="outside the fitted range"):
        mismatch.a_term(1.3)


def test_mismatch_constants_from_the_kit():
    assert mismatch_constant(PMOS) == pytest.approx(12e-3)
    assert mismatch_constant(NMOS) == pytest.approx(8.2e-3)


def test_missing_model_file_names_file_and_key(tmp_path):
    missing = tmp_path / "models_global.spice"
    with pytest.raises(KitError) as caught:
        mismatch_constant(PMOS, missing)
    assert str(missing) in str(caught.value)
    assert f"sw_mm_vth0_{PMOS}" in str(caught.value)


@pytest.mark.parametrize(
    "case, message",
    [
        ("models_global_garbled.spice", "is not a number"),
        ("models_global_empty_value.spice", "is not a number"),
        ("models_global_missing.spice", "is not defined"),
    ],
)
def test_broken_model_value_names_file_and_key(case, message):
    with pytest.raises(KitError, match=message) as caught:
        mismatch_constant(PMOS, CASES / case)
    assert case in str(caught.value)
    assert f"sw_mm_vth0_{PMOS}" in str(caught.value)


def test_unit_operating_point_at_one_microamp(tmp_path, dac8_corners):
    (point,) = at_current_exact(tmp_path, "unit", [5.0], 0.42, 1e-6, [1.8], dac8_corners["tt"])
    assert point.current == pytest.approx(1e-6, rel=1e-4)
    assert 0.75 < point.vov < 0.95
    assert 2.0 < point.gm_id < 2.4
    assert point.vsd == pytest.approx(max(point.vov + 0.3, 1.0), abs=5e-3)


def test_minimum_switch_refused_at_ss_hot(tmp_path, dac8_corners):
    source = Device(6.72, 4.54, 16)
    cascode = Device(6.72, 0.6, 16)
    switch = Device(0.42, 0.5, 1)
    with pytest.raises(HeadroomError, match=r"ss_hot: .*exceeds AVDD 2.97 V.*switch 0.42/0.50 um"):
        check_stack(tmp_path, dac8_corners["ss_hot"], source, cascode, switch, 16, 1e-6, (1.8, 1.6), 0.1, 0.255)


def test_cell_switch_fits_at_ss_hot(tmp_path, dac8_corners):
    source = Device(6.72, 4.54, 16)
    cascode = Device(6.72, 0.6, 16)
    switch = Device(6.72, 0.6, 16)
    result = check_stack(tmp_path, dac8_corners["ss_hot"], source, cascode, switch, 16, 1e-6, (1.8, 1.6), 0.1, 0.255)
    assert 0 < result["headroom_margin_v"] < 0.5
    low, high = result["drain_window_v"]
    assert low < result["source_vsd_v"] < high


def test_cascode_shortest_length_meeting_output_resistance(dac8_design):
    unit_point = Point(4.54, 1e-6, 1.74, 0.81, 1.11, 2.27, 2.6e-8, 0.67)
    points = [
        Point(0.5, 1e-6, 1.03, 0.22, 1.0, 9.06, 2.0e-7, 0.23),
        Point(0.6, 1e-6, 1.10, 0.23, 1.0, 7.49, 1.9e-7, 0.23),
        Point(1.0, 1e-6, 1.22, 0.34, 1.0, 5.66, 9.5e-8, 0.31),
    ]
    cascode, chosen = size_cascode(dac8_design, Record(), points, unit_point)
    assert chosen.length_um == 0.6
    assert cascode["rout_unit_mohm"] == pytest.approx(7.49 / 0.19 / 2.6e-8 / 1e6, rel=1e-2)
    assert cascode["w_um"] == 6.72 and cascode["fingers"] == 16
