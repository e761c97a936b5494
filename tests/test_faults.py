import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from dogleg import ngspice
from dogleg.characterise import fit as mismatch_fit
from dogleg.measure import linearity, weights_check
from dogleg.sizing import matching
from dogleg.sizing.kit import PMOS

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
# renders the same netlists as the committed design
SIZING = ROOT / "tests" / "cases" / "bias" / "sizing.json"


def project_copy(destination: Path) -> Path:
    copy = destination / "project"
    for folder in ("dogleg", "data", "designs", "signoff"):
        if (ROOT / folder).exists():
            shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    return copy


def apply(patch: Path, copy: Path):
    if shutil.which("patch") is None:
        pytest.fail("the patch command is not installed")
    text = patch.read_text()
    assert text.splitlines()[0].startswith("Deliberate test bug"), f"{patch} must say what it is in its first line"
    completed = subprocess.run(["patch", "-p1", "--forward", "--batch"], cwd=copy, input=text,
                               text=True, capture_output=True)
    assert completed.returncode == 0, f"{patch} does not apply:\n{completed.stdout}{completed.stderr}"


def size_copy(copy: Path) -> dict:
    environment = dict(os.environ, PYTHONPATH=str(copy))
    out = copy / "build" / "sizing.json"
    completed = subprocess.run(
        [sys.executable, "-m", "dogleg.cli", "size", "designs/dac8.toml", "--out", str(out),
         "--work", str(copy / "build" / "runs"), "--tables", str(copy / "data" / "characterisation")],
        cwd=copy, env=environment, text=True, capture_output=True,
    )
    assert completed.returncode == 0, f"dogleg size failed on the copy:\n{completed.stdout[-3000:]}{completed.stderr[-3000:]}"
    return json.loads(out.read_text())


def test_sizer_divides_gives_a_unit_far_past_the_yield_bound(tmp_path):
    copy = project_copy(tmp_path)
    apply(FAULTS / "sizer_divides.patch", copy)
    sizing = size_copy(copy)

    # judged by the unpatched equations of this checkout
    unit = sizing["unit"]
    fit = mismatch_fit.read_fit(ROOT / "data" / "characterisation" / mismatch_fit.FIT_NAME)
    sigma = matching.unit_sigma_fit(
        fit[PMOS]["a_beta_pair"] * 1e-6,
        mismatch_fit.a_vt_at(fit, PMOS, unit["vov_v"]) * 1e-6,
        unit["vov_v"],
        unit["w_um"] * 1e-6,
        unit["l_um"] * 1e-6,
    )
    assert (unit["w_um"], unit["l_um"]) == (0.42, 0.5)
    assert sigma >= 0.06, f"the faulty sizer's unit has sigma_u {sigma * 100:.2f} %, expected at least 6 %"


def test_patch_leaves_the_checkout_alone():
    assert "sigma_target**2 * width * length" in (ROOT / "dogleg" / "sizing" / "matching.py").read_text()


def dogleg_on_copy(copy: Path, command: str, out: Path):
    environment = dict(os.environ, PYTHONPATH=str(copy))
    completed = subprocess.run(
        [sys.executable, "-m", "dogleg.cli", command, "--sizing", str(SIZING), "--out", str(out)],
        cwd=copy, env=environment, text=True, capture_output=True,
    )
    assert completed.returncode == 0, f"dogleg {command} failed on the copy:\n{completed.stdout[-3000:]}{completed.stderr[-3000:]}"


def render_copy(copy: Path):
    dogleg_on_copy(copy, "netlist", copy / "netlist")


def static_figures(copy: Path, run: Path, corner, library: str) -> dict:
    """The static bench at one corner on the copy's schematic, with the models of library."""
    (copy / "benches").mkdir(exist_ok=True)
    shutil.copy(ROOT / "benches" / "dac8_static.sp", copy / "benches")
    ngspice.run(weights_check.deck("static", corner, library, None, copy), run, "static")
    return linearity.static_figures(linearity.read_currents(run / "currents.txt"))


def lvs_on_copy(copy):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    environment = dict(os.environ, PATH=f"{Path(sys.executable).parent}:{os.environ['PATH']}")
    completed = subprocess.run(["signoff", "run", "signoff/dac8.toml", "--only", "lvs"], cwd=copy, env=environment,
                               text=True, capture_output=True)
    report = completed.stdout + completed.stderr
    assert completed.returncode == 0 and "PASS  lvs" in report, f"LVS of the patched copy did not pass:\n{report[-3000:]}"


def test_thermometer_swap_passes_lvs_and_fails_dnl(tmp_path, dac8_corners):
    copy = project_copy(tmp_path)
    apply(FAULTS / "thermometer_swap.patch", copy)
    render_copy(copy)
    decoder = (copy / "netlist" / "decoder_row_column.spice").read_text()
    assert "XR1N R2 R1B" in decoder and "XR2N R1 R2B" in decoder, "the patch did not swap the row lines"

    # the decoder is drawn with the same swap, so LVS of every cell still matches
    dogleg_on_copy(copy, "layout", copy / "build" / "dac8")
    lvs_on_copy(copy)

    figures = static_figures(copy, tmp_path / "static", dac8_corners["tt"], "tt")
    assert figures["dnl_max_lsb"] > 0.5, f"the swapped row lines gave max |DNL| {figures['dnl_max_lsb']:.3f} LSB"


def test_thermometer_patch_leaves_the_checkout_alone():
    template = (ROOT / "dogleg" / "netlist" / "templates" / "decoder_row_column.spice.j2").read_text()
    assert '{{ inverter(line ~ "1", line ~ "1B", line ~ "1", size) -}}' in template
    layout = (ROOT / "dogleg" / "layout" / "logic_band.py").read_text()
    assert '("logic_inv2", "XR1", {"A": "R1B", "Y": "R1"})' in layout


def test_msb_half_width_passes_lvs_and_fails_dnl(tmp_path, dac8_corners):
    copy = project_copy(tmp_path)
    apply(FAULTS / "msb_half_width.patch", copy)
    render_copy(copy)
    dogleg_on_copy(copy, "layout", copy / "build" / "dac8")
    sources = (copy / "netlist" / "dac8_sources.spice").read_text()
    assert "DRAIN7 dac8_block_half" in sources, "the patch did not halve select 7's block"

    # every device keeps a width that the kit has a model bin for
    widths = [float(width) for path in (copy / "netlist").glob("*.spice")
              for width in re.findall(r"\bW=([0-9.]+)", path.read_text())]
    assert widths and min(widths) >= 0.42, f"the patched netlists hold a device {min(widths)} um wide"

    # the halved block is drawn as it is netlisted, so LVS of every cell still matches
    lvs_on_copy(copy)

    figures = static_figures(copy, tmp_path / "static", dac8_corners["tt"], "tt")
    assert figures["dnl_max_lsb"] > 0.5, f"the halved cell gave max |DNL| {figures['dnl_max_lsb']:.3f} LSB"


def test_msb_half_width_patch_leaves_the_checkout_alone():
    assert "dac8_block_half" not in (ROOT / "dogleg" / "layout" / "array.py").read_text()
    assert "dac8_block_half" not in (ROOT / "dogleg" / "netlist" / "templates" / "dac8_sources.spice.j2").read_text()
