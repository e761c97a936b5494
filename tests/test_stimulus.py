import subprocess
import sys
from pathlib import Path

import pytest

from dogleg import stimulus
from dogleg.sizing.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
SPECS = ROOT / "tests" / "cases" / "spec"


def spec(path):
    return load_spec(path, ROOT / "signoff")


def test_committed_sfdr_deck_is_what_the_generator_writes():
    assert (ROOT / stimulus.DECK).read_text() == stimulus.sfdr_deck(spec(ROOT / "designs" / "dac8.toml"))


@pytest.mark.parametrize("name, reference, load, capacitance, title", [
    ("dac_half.toml", "4u", "1.5k", "2.5p", "into 1.5 kOhm and 2.5 pF"),
    ("dac_double.toml", "16u", "600", "3p", "into 600 Ohm and 3 pF"),
])
def test_reference_and_load_come_from_the_specification(name, reference, load, capacitance, title):
    lines = stimulus.sfdr_deck(spec(SPECS / name)).splitlines()
    assert lines[0].endswith(title)
    assert f"IREF iref 0 {reference}" in lines
    assert [f"RLP ioutp 0 {load}", f"CLP ioutp 0 {capacitance}", f"RLN ioutn 0 {load}",
            f"CLN ioutn 0 {capacitance}"] == lines[7:11]
    assert f"let ioutp = v(ioutp) / {load}" in lines and f"let ioutn = v(ioutn) / {load}" in lines


@pytest.mark.parametrize("ohm, value, text", [(999.0, "999", "999 Ohm"), (1000.0, "1k", "1 kOhm"),
                                              (1001.0, "1.001k", "1.001 kOhm")])
def test_load_is_written_in_ohms_below_1k_and_kilohms_from_it(ohm, value, text):
    assert stimulus.ohms(ohm) == (value, text)


def test_main_writes_the_deck_of_the_given_specification(tmp_path, capsys):
    out = tmp_path / "sfdr.sp"
    assert stimulus.main(["--spec", str(SPECS / "dac_double.toml"), "--out", str(out)]) == 0
    assert out.read_text() == stimulus.sfdr_deck(spec(SPECS / "dac_double.toml"))


@pytest.mark.parametrize("name, message", [("none.toml", "file not found"), ("garbled.toml", "not valid TOML"),
                                           ("missing_key.toml", "key missing")])
def test_main_fails_on_a_missing_or_garbled_specification(tmp_path, capsys, name, message):
    out = tmp_path / "sfdr.sp"
    assert stimulus.main(["--spec", str(SPECS / name), "--out", str(out)]) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_codes_span_the_full_range():
    codes = stimulus.sine_codes()
    assert len(codes) == stimulus.SAMPLES
    assert min(codes) == 0 and max(codes) == 255
    # a sine takes most values twice in one record
    assert len(set(codes)) == 33


def test_bit_edges_follow_the_codes():
    codes = [0, 255, 0, 1]
    text = stimulus.bit_pwl(codes, 7, 4).replace("\n+", "")
    assert text.split() == ["0n", "0", "50n", "0", "50.5n", "{vdd}", "100n", "{vdd}", "100.5n", "0"]
    assert stimulus.bit_pwl(codes, 0, 4).replace("\n+", "").split()[-2:] == ["150.5n", "{vdd}"]


@pytest.mark.parametrize("samples, cycles", [(64, 8), (64, 0), (64, 32), (4, 1)])
def test_incoherent_records_are_refused(samples, cycles):
    with pytest.raises(ValueError):
        stimulus.sine_codes(samples, cycles)


@pytest.mark.parametrize("script", ["step.py", "sfdr.py"])
def test_post_scripts_fail_without_their_waveforms(tmp_path, script):
    completed = subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT, text=True,
                               capture_output=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin",
                                                         "PYTHONPATH": str(ROOT)})
    assert completed.returncode == 1
    assert "no " in completed.stderr
