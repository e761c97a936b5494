from pathlib import Path

import pytest

from dogleg import ngspice

DIVIDER = (Path(__file__).parent / "cases" / "divider.sp").read_text()


def test_divider_value(tmp_path):
    log = ngspice.run(DIVIDER, tmp_path / "divider", "divider")
    values = ngspice.read_values(log, ["middle"])
    assert values["middle"] == pytest.approx(2.2, rel=1e-6)
    assert (tmp_path / "divider" / "divider.sp").is_file()
    assert (tmp_path / "divider" / "divider.log").is_file()


def test_missing_output_name_fails(tmp_path):
    log = ngspice.run(DIVIDER, tmp_path / "divider", "divider")
    with pytest.raises(ngspice.NgspiceError, match="bottom is missing"):
        ngspice.read_values(log, ["middle", "bottom"])


def test_unparsable_and_conflicting_values_fail():
    with pytest.raises(ngspice.NgspiceError, match="not a number"):
        ngspice.read_values("gain = 1.2.3\n", ["gain"])
    with pytest.raises(ngspice.NgspiceError, match="not finite"):
        ngspice.read_values("gain = nan\n", ["gain"])
    with pytest.raises(ngspice.NgspiceError, match="different values"):
        ngspice.read_values("gain = 1\ngain = 2\n", ["gain"])


def test_unknown_model_fails(tmp_path):
    deck = "* unknown model\nv1 d 0 1\nm1 d d 0 0 no_such_model w=1u l=1u\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    with pytest.raises(ngspice.NgspiceError, match="model.log"):
        ngspice.run(deck, tmp_path, "model")


def test_missing_vector_fails(tmp_path):
    deck = DIVIDER.replace("let middle = v(mid)", "let middle = v(nowhere)")
    with pytest.raises(ngspice.NgspiceError, match="divider.log"):
        ngspice.run(deck, tmp_path, "divider")


def test_missing_executable_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="not found"):
        ngspice.run(DIVIDER, tmp_path, "divider", executable=str(tmp_path / "no_ngspice"))
