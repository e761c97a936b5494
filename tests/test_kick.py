import json
import math
from pathlib import Path

import numpy as np
import pytest

from dogleg.measure import kick, settling

ROOT = Path(__file__).resolve().parents[1]
# renders the same netlists as the committed design
SIZING = json.loads((ROOT / "tests" / "cases" / "bias" / "sizing.json").read_text())


@pytest.mark.parametrize("ratio, verdict", [(1.19, "pass"), (1.21, "fail"), (0.81, "pass"), (0.79, "fail"),
                                            (2.0, "fail"), (0.5, "fail")])
def test_compare_just_inside_and_past_the_tolerance_both_ways(ratio, verdict):
    assert kick.compare(2.0 * ratio, 2.0)["verdict"] == verdict


@pytest.mark.parametrize("model, measured", [(0.0, 2.0), (2.0, -1.0), (math.nan, 2.0), (2.0, "2"), (True, 2.0)])
def test_compare_refuses_garbled_figures(model, measured):
    with pytest.raises(kick.KickError):
        kick.compare(model, measured)


def cell_waves(kick_mv, step_mv=16.0):
    # a 16-unit cell that steps 0.5 ns after each edge, at 20 and 80 ns, kicked against each step
    time = np.linspace(0, 140e-9, 14001)
    tau = 2e-9
    rise, fall = 20.5e-9, 80.5e-9
    ioutp = np.where(time < rise, 0.0, step_mv * (1 - np.exp(-(time - rise) / tau)) - kick_mv * np.exp(-(time - rise) / tau))
    back = time >= fall
    ioutp[back] = (step_mv + kick_mv) * np.exp(-(time[back] - fall) / tau)
    between = (time >= 80e-9) & (time < fall)
    ioutp[between] = step_mv
    return time, {"ioutp": ioutp * 1e-3, "ioutn": (step_mv - ioutp * 1e3) * 1e-3}


def test_kick_in_lsb_of_a_cell():
    time, waves = cell_waves(2.0)
    figures = settling.kick_lsb(time, waves, kick.EDGES_S, steps=16)
    assert figures["kick_ioutp_lsb"] == pytest.approx(2.0, rel=1e-3)
    # the same waveform read as a full-scale step of 255 LSB
    assert settling.kick_lsb(time, waves, kick.EDGES_S)["kick_ioutp_lsb"] == pytest.approx(2.0 * 255 / 16, rel=1e-3)
    with pytest.raises(settling.SettlingError, match="whole number"):
        settling.kick_lsb(time, waves, kick.EDGES_S, steps=0)


def test_sizing_without_a_load_fails():
    with pytest.raises(kick.KickError, match="load"):
        kick.load_figures({"unit_current_ua": 1.0})


def test_unknown_corner_fails_before_any_run(tmp_path):
    with pytest.raises(kick.KickError, match="nocorner"):
        kick.check(SIZING, tmp_path, ROOT, corners=["nocorner"])
    assert not any(tmp_path.iterdir())


def test_model_against_a_one_cell_transient_at_ss_hot_and_the_step_bench_at_tt(tmp_path):
    report = kick.check(SIZING, tmp_path, ROOT, corners=["ss_hot"], step_corner="tt")
    cell = report["cell"]["ss_hot"]
    step = report["full_scale"]["tt"]
    # about 2 LSB a cell, and 15 and 15/16 cells on a full-scale step
    assert 1.0 < cell["measured_lsb"] < 4.0
    assert 20.0 < step["measured_lsb"] < 60.0
    assert cell["verdict"] == "pass" and step["verdict"] == "pass", report
    assert 0.8 <= cell["ratio"] <= 1.2 and 0.8 <= step["ratio"] <= 1.2
