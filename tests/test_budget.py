import copy
import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from dogleg.sizing import budget
from dogleg.sizing.budget import BudgetError

CASES = Path(__file__).parent / "cases" / "budget"
TABLES = Path(__file__).parent.parent / "data" / "characterisation"
SIZING = json.loads((CASES / "sizing_current.json").read_text())
SYSTEMATIC = {"output_impedance": 0.0008, "avdd_drop": 0.0025, "amplifier_offset": 0.002}
BANKS = dict(banks=(8, 16), array_units=255, premirror_supply_a=8e-6)
LN_510 = math.log(510)


def test_pickers_in_both_orders():
    assert budget.pick_highest({"tt": 1.3, "ss_hot": 1.7}) == "ss_hot"
    assert budget.pick_highest({"ss_hot": 1.7, "tt": 1.3}) == "ss_hot"
    assert budget.pick_lowest({"tt": 0.86, "ss_hot": 0.67}) == "ss_hot"
    assert budget.pick_lowest({"ss_hot": 0.67, "tt": 0.86}) == "ss_hot"
    with pytest.raises(BudgetError, match="nothing to pick"):
        budget.pick_highest({})


def test_full_scale_sigma_hand_value():
    sigma = budget.full_scale_sigma(0.02, 8, 255)
    assert sigma * 100 == pytest.approx(0.718, rel=1e-3)
    assert sigma == pytest.approx(0.02 * math.sqrt(1 / 8 + 1 / 255), rel=1e-12)


def test_full_scale_closes_with_eight_at_two_percent():
    name, inputs, result = budget.full_scale_budget(0.02, 0.03, 3.4, SYSTEMATIC, **BANKS)
    assert name == "full_scale_budget"
    assert result["left_for_mismatch_pct"] == pytest.approx(2.47, abs=1e-9)
    assert result["banks"]["8"]["mismatch_pct"] == pytest.approx(3.4 * 0.71812, rel=1e-4)
    assert result["reference_units"] == 8
    assert result["extra_supply_ua"] == 0
    assert result["passes"]


def test_full_scale_just_past_three_percent_takes_sixteen():
    # 3.4 x 2.03 % x sqrt(1/8 + 1/255) = 2.478 % against 2.47 % left
    result = budget.full_scale_budget(0.0203, 0.03, 3.4, SYSTEMATIC, **BANKS).result
    assert result["banks"]["8"]["total_pct"] > 3.0
    assert not result["banks"]["8"]["closes"]
    assert result["banks"]["16"]["closes"]
    assert result["reference_units"] == 16
    assert result["extra_supply_ua"] == pytest.approx(8.0)
    assert result["passes"]


def test_full_scale_fails_even_with_sixteen():
    # 3.4 x 2.85 % x sqrt(1/16 + 1/255) = 2.497 %
    result = budget.full_scale_budget(0.0285, 0.03, 3.4, SYSTEMATIC, **BANKS).result
    assert not result["banks"]["8"]["closes"]
    assert not result["banks"]["16"]["closes"]
    assert result["reference_units"] is None
    assert not result["passes"]


def test_load_pole_limit_hand_values():
    with_decoder = budget.load_pole_limit(40e-9, 3e-9, 0.0, 1e3, 2e-12, 8, 0.5, 0.0).result
    assert with_decoder["time_constants"] == pytest.approx(LN_510, rel=1e-12)
    assert with_decoder["c_out_max_pf"] == pytest.approx(37e-9 / (1e3 * LN_510) * 1e12 - 2, rel=1e-9)
    # the exact values are 3.935 and 4.416 pF, which the design review rounds to 3.94 and 4.41
    assert with_decoder["c_out_max_pf"] == pytest.approx(3.94, abs=0.01)
    without = budget.load_pole_limit(40e-9, 0.0, 0.0, 1e3, 2e-12, 8, 0.5, 0.0).result
    assert without["c_out_max_pf"] == pytest.approx(40e-9 / (1e3 * LN_510) * 1e12 - 2, rel=1e-9)
    assert without["c_out_max_pf"] == pytest.approx(4.41, abs=0.01)
    # a 35 LSB kick against the step adds ln(580 / 510) time constants
    kicked = budget.load_pole_limit(40e-9, 3e-9, 0.0, 1e3, 2e-12, 8, 0.5, 35.0).result
    assert kicked["time_constants"] == pytest.approx(math.log(580), rel=1e-12)


def test_settling_just_past_forty_nanoseconds_fails():
    boundary = 37e-9 / (1e3 * LN_510) - 2e-12
    past = budget.settling(3e-9, 0.0, 1e3, 2e-12, boundary * 1.001, 8, 40e-9, 0.5, 0.0, 1e-6, 0.0).result
    inside = budget.settling(3e-9, 0.0, 1e3, 2e-12, boundary * 0.999, 8, 40e-9, 0.5, 0.0, 1e-6, 0.0).result
    assert past["predicted_ns"] > 40 and not past["passes"]
    assert inside["predicted_ns"] < 40 and inside["passes"]
    assert inside["pole_mhz"] == pytest.approx(1 / (2 * math.pi * 1e3 * (2e-12 + boundary * 0.999)) / 1e6, rel=1e-9)


def test_output_capacitance_takes_the_larger_state():
    counts = {16: 15, 1: 1}
    on_larger = budget.output_capacitance({"on": {16: 3e-15, 1: 0.3e-15}, "off": {16: 2e-15, 1: 0.2e-15}}, counts, 0.3e-12)
    off_larger = budget.output_capacitance({"off": {16: 3e-15, 1: 0.3e-15}, "on": {16: 2e-15, 1: 0.2e-15}}, counts, 0.3e-12)
    assert on_larger.result["worst"] == "on"
    assert off_larger.result["worst"] == "off"
    assert on_larger.result["c_out_worst_pf"] == pytest.approx(0.3 + (15 * 3 + 0.3) * 1e-3, rel=1e-12)


def test_settling_with_the_kick_and_without_the_wiring():
    # 82.05 fC on 2.345 pF is 35 LSB against the step: 3 ns + 2.345 ns ln(580); on 2.045 pF without
    # the 0.3 pF allowance it is 40.12 LSB
    charge = 35 * 2.345e-12 * 1e-3
    result = budget.settling(3e-9, 0.0, 1e3, 2e-12, 0.345e-12, 8, 40e-9, 0.5, charge, 1e-6, 0.3e-12).result
    assert result["injected_lsb"] == pytest.approx(35.0, rel=1e-9)
    assert result["predicted_ns"] == pytest.approx(3 + 2.345 * math.log(580), rel=1e-9)
    without = 35 * 2.345 / 2.045
    assert result["injected_without_wiring_lsb"] == pytest.approx(without, rel=1e-9)
    assert result["predicted_without_wiring_ns"] == pytest.approx(3 + 2.045 * math.log((255 + without) / 0.5), rel=1e-9)
    with pytest.raises(BudgetError, match="wiring allowance"):
        budget.settling(3e-9, 0.0, 1e3, 2e-12, 0.2e-12, 8, 40e-9, 0.5, charge, 1e-6, 0.3e-12)
    with pytest.raises(BudgetError, match="kick"):
        budget.settle_log(8, 0.5, -1.0)


def test_lsb_charge_hand_value():
    assert budget.lsb_charge(1e-6, 1e3, 2e-12) == pytest.approx(2e-15, rel=1e-12)


def test_kick_hand_values():
    # 1.45 fF through 3.3 V less 0.225 V of overdrive is 4.459 fC, on 2.003 pF 2.226 mV, 2.226 LSB of 1 mV
    charge = budget.kick_charge(1.45e-15, 3.3, 0.225)
    assert charge == pytest.approx(1.45e-15 * 3.075, rel=1e-12)
    assert budget.kick_lsb(charge, 2.003e-12, 1e-6, 1e3) == pytest.approx(2.2261, rel=1e-4)
    # the whole swing and 0.566 fC of drain share is 5.351 fC, and its area Q / I_LSB whatever the capacitance
    injected = budget.injected_charge(1.45e-15, 3.3, -0.566e-15)
    assert injected == pytest.approx(5.351e-15, rel=1e-9)
    assert budget.glitch_area_lsb_ns(injected, 1e-6) == pytest.approx(5.351, rel=1e-9)
    with pytest.raises(BudgetError, match="gate swing"):
        budget.kick_charge(1.45e-15, 0.0, 0.0)
    with pytest.raises(BudgetError, match="overdrive"):
        budget.kick_charge(1.45e-15, 3.3, 3.3)
    with pytest.raises(BudgetError, match="cgdo"):
        budget.injected_charge(-1e-15, 3.3, 0.0)
    with pytest.raises(BudgetError, match="output node"):
        budget.kick_lsb(charge, 0.0, 1e-6, 1e3)


def point(cgdo, qd, vsg=1.503, vth=-1.278, capbd=1.2e-15):
    return {"cgdo": cgdo, "qd": qd, "qs": 1.5 * qd, "capbd": capbd, "vsg": vsg, "vth": vth}


def test_kick_equation_sums_the_cells_and_takes_the_worst_corner_in_both_orders():
    counts = {16: 15, 8: 1, 4: 1, 2: 1, 1: 1}
    cells = {units: point(1.45e-15 * units / 16, -0.566e-15 * units / 16) for units in counts}
    strong = {f"on{units}": value for units, value in cells.items()}
    weak = {f"on{units}": dict(value, cgdo=value["cgdo"] * 0.9) for units, value in cells.items()}
    nodes = {"strong": 2.003e-12, "weak": 2.003e-12}
    swings = {"strong": 3.3, "weak": 3.3}
    for order in (("strong", "weak"), ("weak", "strong")):
        points = {name: strong if name == "strong" else weak for name in order}
        result = budget.kick_equation(points, swings, nodes, counts, 1e-6, 1e3).result
        assert result["worst_corner"] == "strong"
        assert result["cell_kick_lsb"]["strong"] == pytest.approx(2.2261, rel=1e-4)
        # 15 cells of 16 units and one each of 8, 4, 2 and 1 is 255/16 of a cell
        assert result["full_scale_kick_lsb"]["strong"] == pytest.approx(2.2261 * 255 / 16, rel=1e-4)
        assert result["full_scale_glitch_lsb_ns"]["strong"] == pytest.approx(5.351 * 255 / 16, rel=1e-4)
        assert result["full_scale_injected_lsb"]["strong"] == pytest.approx(5.351 / 2.003 * 255 / 16, rel=1e-4)


def test_switch_window_open_closed_and_chosen():
    widths = [1.0, 2.0, 3.0, 4.0]
    settle = [20e-9, 30e-9, 39.9e-9, 40.1e-9]
    vsg = [1.9, 1.5, 1.4, 1.3]
    result = budget.switch_window(widths, settle, vsg, 1.5, 40e-9, 2.5).result
    assert (result["narrowest_by_headroom_um"], result["widest_by_settling_um"]) == (2.0, 3.0)
    assert result["window_open"] and result["chosen_inside"] and not result["settling_bound_past_the_sweep"]
    assert not budget.switch_window(widths, settle, vsg, 1.5, 40e-9, 4.0).result["passes"]
    closed = budget.switch_window(widths, settle, vsg, 1.35, 40e-9, 2.0).result
    assert closed["narrowest_by_headroom_um"] == 4.0 and not closed["window_open"] and not closed["passes"]
    beyond = budget.switch_window(widths, [20e-9, 21e-9, 22e-9, 24e-9], vsg, 1.5, 40e-9, 2.0).result
    assert beyond["widest_by_settling_um"] == 4.0 and beyond["settling_bound_past_the_sweep"]
    # 2 ns a micron from 24 ns at 4 um reaches 40 ns at 12 um
    assert beyond["widest_by_settling_extrapolated_um"] == pytest.approx(12.0)
    assert result["widest_by_settling_extrapolated_um"] is None
    with pytest.raises(BudgetError, match="equally long"):
        budget.switch_window(widths, settle[:3], vsg, 1.5, 40e-9, 2.0)


def test_allowed_switch_vsg_from_the_headroom():
    ss_hot = SIZING["headroom"]["ss_hot"]
    allowed = budget.allowed_switch_vsg(ss_hot["avdd_v"], ss_hot["source_vdsat_v"], ss_hot["cascode_vdsat_v"], 0.1)
    assert allowed == pytest.approx(2.97 - 0.8611693 - 0.3056371 - 0.3, rel=1e-9)
    assert allowed > ss_hot["switch_vsg_v"]


def test_drain_geometry_follows_the_finger_plan():
    # 16 fingers drain on 8 inner strips of 0.28 um, 1 finger on one end strip of 0.265 um
    many = budget.drain_geometry(0.42, 0.6, 16)
    assert many["ad"] == pytest.approx(8 * 0.28 * 0.42, rel=1e-9)
    assert many["pd"] == pytest.approx(8 * 2 * (0.28 + 0.42), rel=1e-9)
    one = budget.drain_geometry(0.42, 0.6, 1)
    assert one["ad"] == pytest.approx(0.265 * 0.42, rel=1e-9)
    assert one["pd"] == pytest.approx(2 * (0.265 + 0.42), rel=1e-9)


def test_amplifier_range_fits_and_does_not():
    required = {"tt": 0.86, "ss_hot": 0.67}
    fits = budget.amplifier_fit(required, {"ss_hot": (0.21, 2.69), "tt": (0.19, 3.05)}).result
    assert fits["fits"] and fits["tightest_corner"] == "ss_hot"
    assert fits["tightest_room_v"] == pytest.approx(0.46)
    short = budget.amplifier_fit(required, {"tt": (0.19, 3.05), "ss_hot": (0.82, 2.69)}).result
    assert not short["fits"] and short["tightest_room_v"] == pytest.approx(-0.15)
    with pytest.raises(BudgetError, match="no amplifier range at ss_hot"):
        budget.amplifier_fit(required, {"tt": (0.19, 3.05)})


def test_amplifier_from_the_tables(dac8_budget):
    required, fit = budget.amplifier_equations(SIZING, TABLES, dac8_budget)
    assert required.result["lowest_corner"] == "ss_hot"
    assert required.result["lowest_v"] == pytest.approx(2.97 - 2.299254, rel=1e-9)
    assert required.result["highest_corner"] == "ff_cold"
    low, high = fit.inputs["range_v"]["ss_hot"]
    assert 0.1 < low < 0.4 and 2.4 < high < 2.97
    assert fit.result["fits"]


def test_single_stage_bottom_hand_value():
    assert budget.single_stage_bottom(1.957, 1.032, 0.099) == pytest.approx(1.024, abs=1e-9)


def test_bad_inputs_raise():
    with pytest.raises(BudgetError, match="load capacitance"):
        budget.load_pole_limit(40e-9, 3e-9, 0.0, 1e3, -2e-12, 8, 0.5, 0.0)
    with pytest.raises(BudgetError, match="load resistance"):
        budget.settling(3e-9, 0.0, 0.0, 2e-12, 0.3e-12, 8, 40e-9, 0.5, 0.0, 1e-6, 0.0)
    with pytest.raises(BudgetError, match="output capacitance"):
        budget.settling(3e-9, 0.0, 1e3, 2e-12, -0.3e-12, 8, 40e-9, 0.5, 0.0, 1e-6, 0.0)
    with pytest.raises(BudgetError, match="load resistance"):
        budget.lsb_charge(1e-6, 0.0, 2e-12)
    with pytest.raises(BudgetError, match="sigma_u"):
        budget.full_scale_sigma(float("nan"), 8, 255)
    with pytest.raises(BudgetError, match="bits"):
        budget.settle_log(0, 0.5)
    with pytest.raises(BudgetError, match="no tighter"):
        budget.settle_log(8, 255.0)


@pytest.mark.parametrize(
    "path",
    [("switch",), ("switch", "fingers"), ("unit", "sigma_u_pct"), ("headroom", "ss_hot", "source_vsd_v"), ("headroom", "ff_cold")],
)
def test_missing_sizing_key_raises(path, tmp_path, dac8_budget):
    sizing = copy.deepcopy(SIZING)
    parent = sizing
    for key in path[:-1]:
        parent = parent[key]
    del parent[path[-1]]
    with pytest.raises(BudgetError, match="sizing has no entry " + "/".join(path)):
        budget.budget_equations(sizing, tmp_path, TABLES, dac8_budget)
    assert not any(tmp_path.iterdir())


def test_cell_units_must_split_into_binary_cells():
    sizing = copy.deepcopy(SIZING)
    sizing["cell_units"] = 12
    with pytest.raises(BudgetError, match="power of two"):
        budget.switch_cells(sizing)


def test_switch_and_single_stage_decks_at_tt_and_ss_hot(tmp_path, dac8_budget, dac8_corners):
    # one switch pair per end of the cell range and a two-width sweep, to keep the run short
    with ThreadPoolExecutor(max_workers=2) as pool:
        switches = pool.submit(budget.measure_switches, tmp_path, dac8_corners["tt"], 0.42, 0.6, 1, [16, 1], 1e-6, 2,
                               0.255)
        alternative = pool.submit(budget.single_stage_equation, SIZING, tmp_path, dac8_budget)
        points = switches.result()
        single_stage = alternative.result()

    msb = points["on16"]
    assert msb["vsg"] == pytest.approx(SIZING["headroom"]["tt"]["switch_vsg_v"], abs=2e-3)
    # saturated, the drain holds about 40 % of the channel charge in the kit's charge partition
    channel = abs(msb["qd"] + msb["qs"])
    assert 0.5e-15 < channel < 4e-15
    assert abs(msb["qd"]) / channel == pytest.approx(0.4, abs=0.05)
    assert 1e-15 < msb["cgdo"] < 2e-15
    lsb = points["on1"]
    assert abs(lsb["qd"] + lsb["qs"]) < channel / 8
    assert points["off16"]["vsg"] < 0
    assert 0 < budget.drain_capacitance(points["off16"]) < 10e-15
    assert points["sweep2"]["vsg"] < points["sweep1"]["vsg"]

    result = single_stage.result
    assert single_stage.inputs["input_vgs_v"] > single_stage.inputs["input_vth_v"] > 0.8
    assert result["bottom_v"] == pytest.approx(
        single_stage.inputs["input_v"] - single_stage.inputs["input_vgs_v"] + single_stage.inputs["input_vdsat_v"], rel=1e-12
    )
    assert single_stage.inputs["corner"] == "ss_hot"
    assert result["bottom_v"] > result["required_v"]
    assert not result["reaches"]


def test_settle_log_from_the_accuracy():
    assert budget.settle_log(8, 0.5) == pytest.approx(LN_510, rel=1e-12)
    assert budget.settle_log(8, 0.25) == pytest.approx(math.log(1020), rel=1e-12)


def test_budget_from_the_specification_hand_values(dac8_budget):
    assert dac8_budget.settle_accuracy_lsb == 0.5
    assert (dac8_budget.load_ohm, dac8_budget.load_f, dac8_budget.wiring_f) == (1e3, 2e-12, pytest.approx(0.3e-12))
    assert (dac8_budget.settle_limit_s, dac8_budget.decoder_delay_s) == (pytest.approx(40e-9), pytest.approx(3e-9))
    assert dac8_budget.reference_banks == (8, 16)
    assert dac8_budget.premirror_supply_a == pytest.approx(8e-6)
    assert dac8_budget.amplifier_current_a == pytest.approx(2e-6)
    assert dac8_budget.full_scale_output_v == pytest.approx(0.255)
    assert dict(dac8_budget.systematic) == pytest.approx(SYSTEMATIC)
    assert (dac8_budget.device_margin_v, dac8_budget.bits) == (0.1, 8)


HEADROOM = {"avdd_v": 2.97, "source_vdsat_v": 0.25, "cascode_vdsat_v": 0.3}


def test_tightest_switch_corner_in_both_orders():
    # 2.97 - 0.25 - 0.3 - 0.3 = 2.12 V against 3.3 - 0.25 - 0.3 - 0.3 = 2.45 V
    slow = dict(HEADROOM)
    typical = dict(HEADROOM, avdd_v=3.3)
    for order in ((("slow", slow), ("typical", typical)), (("typical", typical), ("slow", slow))):
        name, found = budget.tightest_switch_corner(dict(order), 0.1)
        assert name == "slow"
        assert found["vsg_allowed_v"] == pytest.approx(2.12)


def test_tightest_switch_corner_by_a_millivolt():
    near = dict(HEADROOM, cascode_vdsat_v=0.299)
    name, _ = budget.tightest_switch_corner({"near": near, "far": HEADROOM}, 0.1)
    assert name == "far"


def test_tightest_switch_corner_missing_figure_fails():
    with pytest.raises(BudgetError, match="cascode_vdsat_v"):
        budget.tightest_switch_corner({"tt": {"avdd_v": 3.3, "source_vdsat_v": 0.25}}, 0.1)


def test_budget_without_corners_fails(tmp_path, dac8_budget):
    sizing = copy.deepcopy(SIZING)
    del sizing["corners"]
    with pytest.raises(BudgetError, match="no corners"):
        budget.budget_equations(sizing, tmp_path, TABLES, dac8_budget)
