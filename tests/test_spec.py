import re
from pathlib import Path

import pytest

from dogleg.sizing.kit import CHARACTERISED_CORNERS
from dogleg.sizing.spec import SpecError, design_from_spec, load_spec

ROOT = Path(__file__).parents[1]
DESIGN = ROOT / "designs" / "dac8.toml"
LOCKS = ROOT / "signoff"
LIMITS = LOCKS / "dac8.limits.toml"
CASES = Path(__file__).parent / "cases" / "spec"


def refused(path, key, *phrases, locks=LOCKS):
    with pytest.raises(SpecError) as caught:
        load_spec(path, locks)
    message = str(caught.value)
    assert caught.value.key == key
    assert str(path) in message
    if key is not None:
        assert key in message
    for phrase in phrases:
        assert phrase in message, message
    return message


def edited(tmp_path, old, new, name="dac8.toml", source=DESIGN):
    # the copy keeps its lock by naming it from the temporary folder
    text = source.read_text().replace('limits = "../signoff/dac8.limits.toml"', f'limits = "{LIMITS}"')
    assert text.count(old) == 1, f"{old!r} is not exactly once in {source}"
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def test_design_spec_maps_onto_todays_dac8():
    spec = load_spec(DESIGN, LOCKS)
    design = design_from_spec(spec)
    assert spec.lock == LIMITS.relative_to(ROOT) or spec.lock.resolve() == LIMITS
    assert (design.name, design.nominal) == ("dac8", "tt")
    assert (design.units, design.cell_units, design.unit_current) == (255, 16, 1e-6)
    assert (design.dnl_budget_lsb, design.dnl_sigmas) == (0.44, 4.4)
    assert (design.inl_budget_lsb, design.inl_miss_per_sample) == (0.9, 0.005)
    assert design.rout_unit_min_mohm == pytest.approx(325.125)
    assert (design.margin_per_device_v, design.switch_length_um) == (0.1, 0.6)
    assert design.full_scale_output_v == pytest.approx(0.255)
    assert [corner.table for corner in design.corners] == ["tt", "ss_hot", "ff_cold", "sf", "fs"]


def test_design_spec_figures():
    spec = load_spec(DESIGN, LOCKS)
    assert spec.kit.name == "sky130"
    assert spec.converter.reference_current_ua == 8.0
    assert (spec.load.resistance_ohm, spec.load.capacitance_pf) == (1000.0, 2.0)
    assert spec.lsb_charge_c == pytest.approx(2e-15)
    assert spec.rout_unit_min_ohm / 1e6 == pytest.approx(255**2 * 1000 / (4 * 0.05) / 1e6, rel=1e-12)
    assert (spec.supply.bias_allotment_ua, spec.settling.wiring_allowance_pf) == (24.0, 0.3)


def test_design_corners_match_the_characterised_corners():
    spec = load_spec(DESIGN, LOCKS)
    ours = [(corner.name, corner.process, corner.avdd_v, corner.temperature_c) for corner in spec.corners]
    assert ours == [(corner.name, corner.process, corner.avdd, corner.temperature) for corner in CHARACTERISED_CORNERS]


def test_missing_file(tmp_path):
    refused(tmp_path / "absent.toml", None, "file not found")


def test_garbled_toml_gives_the_parser_line():
    message = refused(CASES / "garbled.toml", None, "not valid TOML")
    assert re.search(r"line 7\b", message), message


def test_missing_key():
    refused(CASES / "missing_key.toml", "converter.cell_units", "missing")


def test_missing_section(tmp_path):
    refused(edited(tmp_path, "[headroom]\nmargin_per_device_v = 0.1\n", ""), "headroom", "missing")


def test_unknown_key():
    refused(CASES / "unknown_key.toml", "load.capacitence_pf", "unknown key", "capacitance_pf")


def test_unknown_section(tmp_path):
    refused(edited(tmp_path, "[headroom]", "[headrom]"), "headrom", "unknown section")


def test_wrong_type():
    refused(CASES / "wrong_type.toml", "converter.bits", "must be an integer", "string '8'")


def test_out_of_range():
    refused(CASES / "out_of_range.toml", "load.capacitance_pf", "out of range", "above 0")


@pytest.mark.parametrize(
    "old, new, key, phrase",
    [
        ("bits = 8", "bits = 9", "converter.bits", "cannot be built yet"),
        ("lsb_bits = 4", "lsb_bits = 3", "converter.bits", "msb_bits + lsb_bits"),
        ("unit_current_ua = 1.0", "unit_current_ua = -1.0", "converter.unit_current_ua", "above 0"),
        ("full_scale_ua = 255.0", "full_scale_ua = 256.0", "converter.full_scale_ua", "255 units"),
        ("reference_units = 8", "reference_units = 16", "converter.reference_current_ua", "16 units"),
        ("cell_units = 16", "cell_units = 15", "converter.cell_units", "2^lsb_bits"),
        ('msb_coding = "unary"', 'msb_coding = "binary"', "converter.msb_coding", "not one of unary"),
        ("resistance_ohm = 1000.0", "resistance_ohm = 0", "load.resistance_ohm", "above 0"),
        ("temperature_c = 125.0", "temperature_c = 151.0", "corner.ss_hot.temperature_c", "at most 150"),
        ("temperature_c = -40.0", "temperature_c = -56.0", "corner.ff_cold.temperature_c", "at least -55"),
        ("avdd_v = 3.63", "avdd_v = 5.6", "corner.ff_cold.avdd_v", "at most 5.5"),
        ('process = "ss"', 'process = "xx"', "corner.ss_hot.process", "not one of tt, ss, ff, sf, fs"),
        ("[supply]\navdd_v = 3.3", "[supply]\navdd_v = 0.9", "supply.avdd_v", "at least 1"),
        ("miss_per_sample = 0.005", "miss_per_sample = 1.5", "inl.miss_per_sample", "below 1"),
        ("sigmas = 4.4", "sigmas = true", "dnl.sigmas", "must be a number, got boolean True"),
        ("samples = 30", "samples = 30.0", "mismatch.samples", "must be an integer"),
        ("min_length_um = 0.6", "min_length_um = 0.4", "switch.min_length_um", "shortest device"),
        ("decoder_delay_ns = 3.0", "decoder_delay_ns = 40.0", "settling.limit_ns", "nothing for the load pole"),
        ("amplifier_offset_pct = 0.2", "amplifier_offset_pct = 3.0", "full_scale.limit_pct", "nothing for mismatch"),
        ("limit_um2 = 30000.0", "limit_um2 = inf", "area.limit_um2", "must be finite"),
    ],
)
def test_values_out_of_range(tmp_path, old, new, key, phrase):
    refused(edited(tmp_path, old, new), key, phrase)


def test_nokit_refused():
    refused(CASES / "nokit.toml", "kit.name", "'nokit'", "not a kit dogleg supports")


def test_wrong_device_refused(tmp_path):
    path = edited(tmp_path, 'nmos = "sky130_fd_pr__nfet_g5v0d10v5"', 'nmos = "sky130_fd_pr__nfet_01v8"')
    refused(path, "kit.nmos", "sky130_fd_pr__nfet_01v8")


def test_kit_without_models_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nopdk"))
    refused(DESIGN, "kit.name", "not installed on this machine", "sky130.lib.spice")


def test_corner_disagreeing_with_the_lock_refused():
    refused(CASES / "corner_disagrees.toml", "corner.ss_hot.avdd_v", "3", "2.97", str(LIMITS))


@pytest.mark.parametrize(
    "old, new, key, locked",
    [
        ("limit_ns = 40.0", "limit_ns = 45.0", "settling.limit_ns", "spec settling max = 40"),
        ("current_limit_ua = 320.0", "current_limit_ua = 330.0", "supply.current_limit_ua", "spec supply max = 320"),
        ("limit_um2 = 30000.0", "limit_um2 = 32000.0", "area.limit_um2", "spec area max = 30000"),
        ("limit_pct = 3.0", "limit_pct = 4.0", "full_scale.limit_pct", "247.35 to 262.65 uA"),
        ("samples = 30", "samples = 20", "mismatch.samples", "samples = 30"),
        ("budget_lsb = 0.44", "budget_lsb = 0.6", "dnl.budget_lsb", "spec dnl_mismatch max = 0.5"),
        ('name = "sf"', 'name = "sf_cold"', "corner.sf_cold", "not a corner of"),
    ],
)
def test_looser_than_the_lock_refused(tmp_path, old, new, key, locked):
    refused(edited(tmp_path, old, new), key, locked, str(LIMITS))


def test_corner_dropped_from_the_lock_refused(tmp_path):
    corner = '[[corner]]\nname = "fs"\nprocess = "fs"\navdd_v = 3.3\ntemperature_c = 27.0\n'
    refused(edited(tmp_path, corner, ""), "corner.fs", "missing", "locks this corner")


def test_missing_lock_fails(tmp_path):
    path = edited(tmp_path, f'limits = "{LIMITS}"', 'limits = "absent.limits.toml"')
    message = refused(path, "design.limits", "not found")
    assert str(tmp_path / "absent.limits.toml") in message


# designs other than dac8

HALF = CASES / "dac_half.toml"


def test_another_design_has_no_lock():
    spec = load_spec(HALF, LOCKS)
    assert spec.lock is None
    assert spec.design.name == "dac_half"
    assert spec.nominal.name == "typical"
    assert spec.full_scale_output_v == pytest.approx(127.5e-6 * 1500)


def test_dac8_named_with_another_unit_current_is_held_to_the_lock():
    refused(CASES / "dac8_double_current.toml", "converter.full_scale_ua", "510 uA", "centred on 255 uA", str(LIMITS))


def test_dac8_held_to_its_lock_without_naming_it(tmp_path):
    path = edited(tmp_path, f'limits = "{LIMITS}"\n', "")
    path = edited(tmp_path, "limit_ns = 40.0", "limit_ns = 45.0", name="unnamed.toml", source=path)
    refused(path, "settling.limit_ns", "spec settling max = 40", str(LIMITS))


def test_dac8_naming_another_limits_file_refused(tmp_path):
    other = tmp_path / "other.limits.toml"
    other.write_text(LIMITS.read_text())
    path = edited(tmp_path, f'limits = "{LIMITS}"', 'limits = "other.limits.toml"')
    refused(path, "design.limits", "which locks design dac8")


def test_another_design_held_to_the_limits_it_names(tmp_path):
    path = edited(tmp_path, 'name = "dac_double"', f'name = "dac_double"\nlimits = "{LIMITS}"',
                  source=CASES / "dac_double.toml")
    refused(path, "converter.full_scale_ua", "510 uA", str(LIMITS))


@pytest.mark.parametrize("name", ["Dac8", "8dac", "dac 8", "", "d" * 33])
def test_design_name_refused(tmp_path, name):
    refused(edited(tmp_path, 'name = "dac_half"', f'name = "{name}"', source=HALF), "design.name", "lower-case name")


@pytest.mark.parametrize(
    "old, new, key, phrase",
    [
        ("bits = 8\nmsb_bits = 4", "bits = 10\nmsb_bits = 4", "converter.bits", "10 bits cannot be built yet"),
        ("msb_bits = 4\nmsb_coding = \"unary\"\nlsb_bits = 4", "msb_bits = 5\nmsb_coding = \"unary\"\nlsb_bits = 3",
         "converter.msb_bits", "5 unary MSBs cannot be built yet"),
    ],
)
def test_architecture_dogleg_cannot_build_yet_refused(tmp_path, old, new, key, phrase):
    refused(edited(tmp_path, old, new, source=HALF), key, phrase)


def test_bias_allotment_at_and_just_past_the_supply_limit(tmp_path):
    # 127.5 uA at +3 % is 131.325 uA, with 4 uA of reference 170 uA leaves 34.675 uA
    at = edited(tmp_path, "bias_allotment_ua = 12.0", "bias_allotment_ua = 34.675", source=HALF)
    assert load_spec(at, LOCKS).supply.bias_allotment_ua == 34.675
    past = edited(tmp_path, "bias_allotment_ua = 12.0", "bias_allotment_ua = 34.685", name="past.toml", source=HALF)
    refused(past, "supply.bias_allotment_ua", "above the 170 uA limit")


def test_no_typical_corner_at_the_nominal_supply_refused(tmp_path):
    path = edited(tmp_path, 'name = "typical"\nprocess = "tt"\navdd_v = 3.3',
                  'name = "typical"\nprocess = "tt"\navdd_v = 3.0', source=HALF)
    refused(path, "corner", "no tt corner at the nominal AVDD 3.3 V")


def test_corner_without_a_characterised_table_refused(tmp_path):
    path = edited(tmp_path, "temperature_c = 125.0", "temperature_c = 100.0", source=HALF)
    refused(path, "corner.slow_hot.temperature_c", "ss at 100 C has no characterised device table")


def test_missing_design_section_refused(tmp_path):
    refused(edited(tmp_path, '[design]\nname = "dac_half"\n', "", source=HALF), "design", "section missing")
