import json
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from scipy.special import kolmogi

from dogleg import cli
from dogleg.characterise import fit as mismatch_fit
from dogleg.sizing.kit import MIN_WIDTH_UM, PMOS, mismatch_constant
from dogleg.sizing.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "spec"
LOCKS = ROOT / "signoff"
FIT = ROOT / "data" / "characterisation" / mismatch_fit.FIT_NAME
OTHERS = ("dac_half", "dac_double")
GRID_UM = 0.01


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    # both specifications at once, each into a build folder of its own
    folder = tmp_path_factory.mktemp("designs")

    def one(name):
        out = folder / name
        done = subprocess.run([sys.executable, "-m", "dogleg.cli", "build", str(CASES / f"{name}.toml"), "--out", str(out)],
                              cwd=ROOT, text=True, capture_output=True)
        return name, done, out

    with ThreadPoolExecutor(max_workers=len(OTHERS)) as pool:
        return {name: (done, out) for name, done, out in pool.map(one, OTHERS)}


def finished(built, name):
    done, out = built[name]
    assert done.returncode == 0, f"dogleg build {name} failed:\n{done.stdout[-3000:]}{done.stderr[-3000:]}"
    return done, out, json.loads((out / "sizing.json").read_text()), load_spec(CASES / f"{name}.toml", LOCKS)


def equation(sizing, name):
    found = [entry for entry in sizing["equations"] if entry["name"] == name]
    assert len(found) == 1, f"{len(found)} equations named {name}"
    return found[0]


@pytest.mark.parametrize("name", OTHERS)
def test_another_specification_sizes_renders_and_draws(built, name):
    done, out, sizing, spec = finished(built, name)
    assert f"design {name}: no lock applies" in done.stdout
    assert sizing["name"] == name and sizing["specification"]["lock"] is None
    assert sizing["unit_current_ua"] == spec.converter.unit_current_ua
    assert sizing["reference_current_ua"] == pytest.approx(spec.converter.reference_current_ua)
    assert sizing["bias"]["reference_units"] == spec.converter.reference_units
    assert set(sizing["headroom"]) == {corner.name for corner in spec.corners}
    for cell in ("dac8", "dac8_block", "dac8_steer", "dac8_reference_row", "bias_regulated", "array"):
        assert (out / "netlist" / f"{cell}.spice").is_file(), cell
    block = (out / "netlist" / "dac8_block.spice").read_text()
    assert f"W={sizing['unit']['w_um']:g} L={sizing['unit']['l_um']:g}" in block
    layout = json.loads((out / "layout.json").read_text())
    for cell in ("dac8_block", "dac8_steer"):
        assert (out / f"{cell}.gds").stat().st_size > 0
        assert layout[cell]["area_um2"] > 0


def test_a_slot_too_narrow_for_a_driver_is_named(built):
    # twice the unit current gives a narrower block, whose quarter holds no switch driver
    done, out, _, _ = finished(built, "dac_double")
    layout = json.loads((out / "layout.json").read_text())
    assert "more than the 4.195 um slot" in layout["not_drawn"]["reason"]
    assert "dac8_logic" in layout["not_drawn"]["cells"] and not (out / "dac8_logic.gds").exists()
    assert "not drawn: a switch driver needs" in done.stdout
    _, half, _, _ = finished(built, "dac_half")
    assert "not_drawn" not in json.loads((half / "layout.json").read_text())
    assert (half / "dac8_logic.gds").stat().st_size > 0


@pytest.mark.parametrize("name", OTHERS)
def test_unit_against_a_hand_calculation(built, name):
    _, _, sizing, spec = finished(built, name)
    unit = sizing["unit"]
    width, length, vov = unit["w_um"], unit["l_um"], unit["vov_v"]

    # sigma target: DNL over a carry of 2 x 16 - 1 units, INL as a Brownian bridge over 255
    dnl = spec.dnl.budget_lsb / (spec.dnl.sigmas * math.sqrt(2 * 16 - 1))
    inl = spec.inl.budget_lsb / (kolmogi(spec.inl.miss_per_sample) * math.sqrt(255))
    sigma = min(dnl, inl)
    assert unit["sigma_target_pct"] == pytest.approx(sigma * 100, rel=1e-9)

    # shortest length by the fit and by the square law with the kit's constant, both in um
    fit = mismatch_fit.read_fit(FIT)
    a_beta = fit[PMOS]["a_beta_pair"]
    a_vt = mismatch_fit.a_vt_at(fit, PMOS, vov)
    by_fit = (a_beta**2 + (2 * a_vt / vov) ** 2) / 2 / (sigma**2 * width)
    by_square_law = (2 / vov * mismatch_constant(PMOS)) ** 2 / (sigma**2 * width)
    needed = max(by_fit, by_square_law)
    # the overdrive moves a little from one grid length to the next
    assert needed <= length + 1e-9
    assert length <= needed + 2 * GRID_UM
    assert width / MIN_WIDTH_UM == pytest.approx(round(width / MIN_WIDTH_UM), abs=1e-9)


@pytest.mark.parametrize("name", OTHERS)
def test_cascode_and_switch_against_a_hand_calculation(built, name):
    _, _, sizing, spec = finished(built, name)
    width = sizing["unit"]["w_um"]

    # a bow of N^2 R_L / (4 R_out) LSB held to the allotment, twice over for the cascode
    required = 255**2 * spec.load.resistance_ohm / (4 * spec.output_impedance.allotment_lsb) / 1e6
    cascode_length = equation(sizing, "cascode_length")
    assert cascode_length["inputs"]["required_mohm"] == pytest.approx(2 * required, rel=1e-9)
    cascode = sizing["cascode"]
    assert cascode["rout_unit_mohm"] >= 2 * required
    assert (cascode["w_um"], cascode["fingers"]) == (pytest.approx(16 * width), 16)
    assert 0.6 <= cascode["l_um"] <= 2.0

    switch = sizing["switch"]
    assert (switch["w_um"], switch["l_um"], switch["fingers"]) == (pytest.approx(16 * width), spec.switch.min_length_um, 16)


def test_wider_unit_for_twice_the_current(built):
    # a 0.42 um unit at 2 uA leaves no headroom at ss_hot, so the search widens it
    _, _, sizing, _ = finished(built, "dac_double")
    widths = equation(sizing, "unit_width")
    assert sizing["unit"]["w_um"] > MIN_WIDTH_UM
    assert "0.42" in widths["inputs"]["refused"]
    assert "exceeds AVDD" in widths["inputs"]["refused"]["0.42"]


def test_headroom_holds_at_the_specification_corners(built):
    _, _, sizing, spec = finished(built, "dac_half")
    assert list(sizing["headroom"]) == ["typical", "slow_hot", "fast_cold"]
    slow = sizing["headroom"]["slow_hot"]
    assert slow["avdd_v"] == 2.97 and slow["headroom_margin_v"] > 0
    # the stack's switch sits at the full-scale output of this load
    assert sizing["specification"]["full_scale_output_v"] == pytest.approx(127.5e-6 * 1500)
    assert equation(sizing, "switch_window")["inputs"]["headroom_corner"] == "slow_hot"


# refusals write nothing

@pytest.mark.parametrize(
    "case, key",
    [
        ("dac8_double_current.toml", "converter.full_scale_ua"),
        ("garbled.toml", "not valid TOML"),
        ("missing_key.toml", "converter.cell_units"),
        ("wrong_type.toml", "converter.bits"),
    ],
)
def test_refused_build_writes_nothing(tmp_path, capsys, case, key):
    out = tmp_path / "out"
    assert cli.main(["build", str(CASES / case), "--out", str(out), "--lock-dir", str(LOCKS)]) == 1
    assert key in capsys.readouterr().err
    assert not out.exists()


def test_architecture_not_built_yet_writes_nothing(tmp_path, capsys):
    text = (CASES / "dac_half.toml").read_text().replace("bits = 8\n", "bits = 10\n", 1)
    path = tmp_path / "ten_bits.toml"
    path.write_text(text)
    out = tmp_path / "out"
    assert cli.main(["build", str(path), "--out", str(out), "--lock-dir", str(LOCKS)]) == 1
    assert "converter.bits: 10 bits cannot be built yet" in capsys.readouterr().err
    assert not out.exists()
