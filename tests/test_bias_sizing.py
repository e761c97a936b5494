import dataclasses
import math

import pytest

from dogleg.sizing import bias
from dogleg.sizing.budget import BudgetError


def test_offset_sigma_hand_value():
    # pair constants sqrt(2) * 8.2 and sqrt(2) * 12 mV um, load referred by half
    sigma = bias.offset_sigma(8.2e-3, 12e-3, 1.0, 1.0, 0.5)
    assert sigma == pytest.approx(math.sqrt(11.597e-3**2 + (0.5 * 16.971e-3) ** 2), rel=1e-3)
    assert sigma == pytest.approx(14.37e-3, rel=1e-3)


def test_offset_sigma_falls_with_area():
    assert bias.offset_sigma(8.2e-3, 12e-3, 4.0, 4.0, 0.5) == pytest.approx(bias.offset_sigma(8.2e-3, 12e-3, 1.0, 1.0, 0.5) / 2)


def test_offset_limit_and_gain_hand_values():
    # half of 0.2 % at 3.4 sigma, gds/ID of 0.026 per volt
    assert bias.offset_limit(0.002, 0.5, 3.4, 0.026) == pytest.approx(0.001 / (3.4 * 0.026))
    assert bias.offset_limit(0.002, 0.5, 3.4, 0.026) == pytest.approx(11.31e-3, rel=1e-3)
    assert bias.gain_required(1.485, 0.002, 0.5, 0.026) == pytest.approx(38.61, rel=1e-3)


@pytest.mark.parametrize("arguments", [(0, 0.5, 3.4, 0.026), (0.002, 0.5, 3.4, -0.026), (0.002, 0.5, float("nan"), 0.026)])
def test_offset_limit_refuses_garbled_input(arguments):
    with pytest.raises(BudgetError):
        bias.offset_limit(*arguments)


def test_phase_margin_one_pole_at_unity_is_45_degrees():
    assert bias.phase_margin(1e6, [1e6]) == pytest.approx(45.0)


def test_unity_for_margin_one_and_two_poles():
    assert bias.unity_for_margin(60.0, [1e8]) == pytest.approx(1e8 * math.tan(math.radians(30)), rel=1e-6)
    unity = bias.unity_for_margin(60.0, [1e8, 3e8])
    assert bias.phase_margin(unity, [1e8, 3e8]) == pytest.approx(60.0, abs=1e-6)
    # a second pole can only lower the crossover, in either order
    assert unity < bias.unity_for_margin(60.0, [1e8])
    assert unity == pytest.approx(bias.unity_for_margin(60.0, [3e8, 1e8]))


def test_unity_for_margin_refuses_a_margin_past_90_degrees():
    with pytest.raises(BudgetError):
        bias.unity_for_margin(95.0, [1e8])


def test_line_capacitance_hand_value():
    # 1 fC on a line worth 500 LSB per volt, held to 0.1 LSB
    assert bias.line_capacitance(1e-15, 500, 0.1) == pytest.approx(5e-12)
    assert bias.line_capacitance(-1e-15, 500, 0.1) == pytest.approx(5e-12)
    with pytest.raises(BudgetError):
        bias.line_capacitance(1e-15, 0, 0.1)


def test_fingers_just_at_and_just_past_a_whole_count():
    assert bias.fingers_for(2 * 47e-15, 47e-15) == 2
    assert bias.fingers_for(2 * 47e-15 * 1.001, 47e-15) == 3
    assert bias.fingers_for(0.0, 47e-15) == 1
    with pytest.raises(BudgetError):
        bias.fingers_for(1e-15, 0.0)


def test_output_mismatch_hand_value():
    # gm/ID 10 and 12 per volt, 12 and 8.2 mV um on 1 um2 fingers, four fingers each
    value = bias.output_mismatch(12e-3, 8.2e-3, (1.0, 1.0), (1.0, 1.0), 10.0, 12.0, 4, 4)
    assert value == pytest.approx(math.hypot(10 * 12e-3 / 2, 12 * 8.2e-3 / 2))


def test_bias_design_from_the_specification(dac8_bias):
    assert dac8_bias.reference_current_a == pytest.approx(8e-6)
    assert dac8_bias.supply_allotment_a == pytest.approx(24e-6)
    assert dac8_bias.amplifier_allotment == pytest.approx(0.002)
    assert dac8_bias.offset_sigmas == 3.4


def test_branches_at_and_just_past_the_allotment(dac8_bias):
    design = dataclasses.replace(dac8_bias, supply_allotment_a=12e-6)
    assert bias.branches(design, 1e-6).result["passes"]
    design = dataclasses.replace(dac8_bias, supply_allotment_a=11.99e-6)
    assert not bias.branches(design, 1e-6).result["passes"]


def test_branches_refuse_a_reference_of_no_whole_units(dac8_bias):
    with pytest.raises(BudgetError, match="whole number"):
        bias.branches(dataclasses.replace(dac8_bias, reference_current_a=7.5e-6), 1e-6)
    with pytest.raises(BudgetError, match="even"):
        bias.branches(dataclasses.replace(dac8_bias, tail_units=3), 1e-6)


WINDOWS = {"tt": (0.8, 1.3), "ss_hot": (0.96, 1.06)}


def test_drop_choice_takes_the_centre_of_the_narrowest_window_in_either_order():
    near = {"tt": 1.05, "ss_hot": 1.01}
    off = {"tt": 1.05, "ss_hot": 1.03}
    for candidates in ({(0.42, 1.0): near, (0.84, 0.5): off}, {(0.84, 0.5): off, (0.42, 1.0): near}):
        equation = bias.drop_choice(candidates, WINDOWS, 0.02)
        assert (equation.result["w_um"], equation.result["l_um"]) == (0.42, 1.0)
        assert equation.result["passes"]


def test_drop_choice_takes_the_smaller_of_two_equal_fits():
    same = {"tt": 1.05, "ss_hot": 1.01}
    equation = bias.drop_choice({(0.84, 1.0): same, (0.42, 1.0): same}, WINDOWS, 0.02)
    assert (equation.result["w_um"], equation.result["l_um"]) == (0.42, 1.0)


def test_drop_choice_just_inside_and_just_past_the_margin():
    inside = {"tt": 1.05, "ss_hot": 1.0399}
    past = {"tt": 1.05, "ss_hot": 1.0401}
    assert bias.drop_choice({(0.42, 1.0): inside}, WINDOWS, 0.02).result["passes"]
    assert not bias.drop_choice({(0.42, 1.0): past}, WINDOWS, 0.02).result["passes"]


def test_drop_choice_refuses_a_missing_corner_and_no_candidates():
    with pytest.raises(BudgetError, match="ss_hot"):
        bias.drop_choice({(0.42, 1.0): {"tt": 1.05}}, WINDOWS, 0.02)
    with pytest.raises(BudgetError):
        bias.drop_choice({}, WINDOWS, 0.02)


def test_output_capacitance_hand_value():
    # one pole at 10 uS / 40 fF, 39.79 MHz, and the other far away: the crossover for 60 degrees is
    # 39.79 MHz tan 30 = 22.97 MHz, and 0.8 x 4 x 5 uS over 2 pi 22.97 MHz is 110.9 fF
    design = dataclasses.replace(bias.BiasDesign(8e-6, 24e-6, 0.002, 3.4), phase_margin_deg=60.0, follower_gain=0.8)
    needed = bias.output_capacitance(design, 4.0, 10e-6, (10e-6, 40e-15), (1.0, 1e-15))
    assert needed == pytest.approx(110.9e-15, rel=2e-3)
    # the follower gain scales it, and the nodes may come in either order
    whole = dataclasses.replace(design, follower_gain=1.0)
    assert bias.output_capacitance(whole, 4.0, 10e-6, (1.0, 1e-15), (10e-6, 40e-15)) == pytest.approx(needed / 0.8)
    # wiring on a node lowers its pole and asks for more
    assert bias.output_capacitance(design, 4.0, 10e-6, (10e-6, 53e-15), (1.0, 1e-15)) > needed


@pytest.mark.parametrize("width, fingers", [(0.84, 2), (1.68, 4), (4.2, 10), (0.42, 0), (1.26, 0), (0.5, 0), (0.0, 0)])
def test_common_centroid_fingers_take_even_counts_of_two_or_more(width, fingers):
    assert bias.common_centroid_fingers(width) == fingers


def _area_sizing():
    pmos, nmos = "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5"

    def device(kind, w, l, fingers=1):
        return {"device": kind, "w_um": w, "l_um": l, "fingers": fingers}

    sizing = {"unit": device(pmos, 0.42, 5.35), "cascode": device(pmos, 6.72, 0.6, 16),
              "switch": device(pmos, 6.72, 0.6, 16)}
    entry = {"reference_units": 8, "generator_units": 2, "replica_units": 4, "tail_units": 2, "output_units": 4,
             "drop": device(pmos, 0.84, 1.0, 2), "sink": device(nmos, 0.42, 4.0), "input": device(nmos, 0.84, 4.0, 2),
             "load": device(pmos, 0.42, 4.0), "output": device(pmos, 1.68, 4.0, 4), "link": device(nmos, 0.84, 0.5),
             "compensation": device(pmos, 36.0, 2.0, 18), "decap_vbp": device(pmos, 4.0, 4.0),
             "decap_vcp": device(pmos, 4.0, 4.0)}
    return entry, sizing


def test_area_estimate_hand_value_of_one_row():
    # the link, one nmos finger of 0.84/0.5 um: 0.265 um of diffusion beyond the gate on each side
    # (licon.11 0.055 + licon.1 0.17 + licon.5a 0.04), so 1.03 um wide; 0.84 um of finger, 0.41 um to the top of
    # its gate contact (licon.14 0.19 + 0.17 + licon.8 0.05) and 0.3 um to the next row, so 1.55 um high
    entry, sizing = _area_sizing()
    result = bias.area_estimate(entry, sizing).result
    assert result["rows_um2"]["link"] == pytest.approx(1.03 * 1.55, abs=0.01)
    assert result["devices_um2"] == pytest.approx(sum(result["rows_um2"].values()), abs=0.1)
    # no compensation fingers, no compensation row
    entry["compensation"] = {**entry["compensation"], "w_um": 0.0, "fingers": 0}
    assert "compensation" not in bias.area_estimate(entry, sizing).result["rows_um2"]


@pytest.mark.parametrize("garble", ["missing", "text"])
def test_area_estimate_refuses_a_missing_or_garbled_entry(garble):
    entry, sizing = _area_sizing()
    if garble == "missing":
        del entry["sink"]
    else:
        entry["output"]["fingers"] = "four"
    with pytest.raises(BudgetError, match="missing or garbled"):
        bias.area_estimate(entry, sizing)
