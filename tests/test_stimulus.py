import subprocess
import sys
from pathlib import Path

import pytest

from dogleg import stimulus

ROOT = Path(__file__).resolve().parents[1]


def test_committed_sfdr_deck_is_what_the_generator_writes():
    assert (ROOT / stimulus.DECK).read_text() == stimulus.sfdr_deck()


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
