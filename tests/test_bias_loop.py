import importlib.util
import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from dogleg import ngspice
from dogleg.sizing.kit import model_library

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "bias_loop"
spec = importlib.util.spec_from_file_location("bias_loop", ROOT / "benches" / "bias_loop.py")
bias_loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bias_loop)


def two_pole(frequency, gain, first, second):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def sweep(magnitude_db, phase_deg, start=1e3):
    frequency = start * 10.0 ** np.arange(len(magnitude_db))
    return frequency, 10 ** (np.asarray(magnitude_db) / 20) * np.exp(1j * np.radians(phase_deg))


# figures

def test_two_pole_margin_and_crossover():
    # |T| = 1 exactly at the second pole, 10 MHz, where the phase is -atan(100) - 45 degrees
    gain = math.sqrt(2 * (1 + 100**2))
    frequency = np.logspace(1, 10, 1801)
    figures = bias_loop.loop_figures(frequency, two_pole(frequency, gain, 1e5, 1e7))
    assert figures["unity_gain_mhz"] == pytest.approx(10.0, rel=1e-3)
    assert figures["phase_margin_deg"] == pytest.approx(45.5730, abs=0.02)
    assert figures["loop_gain_db"] == pytest.approx(43.0106, abs=1e-3)


@pytest.mark.parametrize("gain, says", [(1e6, "still"), (0.5, "never above")])
def test_a_loop_that_never_crosses_0_db_fails(gain, says):
    frequency = np.logspace(1, 6, 101)
    with pytest.raises(bias_loop.LoopError, match=says):
        bias_loop.loop_figures(frequency, two_pole(frequency, gain, 1e3, 1e9))


@pytest.mark.parametrize("phases, margin, unity", [
    ([0, -140, -140, -125, -110, -120], 40.0, math.sqrt(1e4 * 1e5)),
    ([0, -110, -110, -125, -140, -150], 47.5, math.sqrt(1e6 * 1e7)),
])
def test_the_least_margin_of_three_crossings_is_taken(phases, margin, unity):
    # down, up and down again through 0 dB, each crossing halfway between two points
    frequency, gain = sweep([20, 10, -10, 10, -10, -20], phases)
    figures = bias_loop.loop_figures(frequency, gain)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=1e-9)
    assert figures["unity_gain_mhz"] == pytest.approx(unity / 1e6, rel=1e-9)


@pytest.mark.parametrize("last_db, passes", [(-0.01, True), (0.01, False)])
def test_the_sweep_must_end_below_0_db(last_db, passes):
    frequency, gain = sweep([10, -10, last_db], [-60, -100, -120])
    if passes:
        assert bias_loop.loop_figures(frequency, gain)["phase_margin_deg"] == pytest.approx(100.0, abs=1e-9)
    else:
        with pytest.raises(bias_loop.LoopError, match="still"):
            bias_loop.loop_figures(frequency, gain)


@pytest.mark.parametrize("phase, passes", [(-89.0, True), (-91.0, False), (89.0, True), (91.0, False)])
def test_the_low_frequency_phase_must_be_within_90_degrees(phase, passes):
    frequency, gain = sweep([20, 10, -10], [phase, -100, -120])
    if passes:
        bias_loop.loop_figures(frequency, gain)
    else:
        with pytest.raises(bias_loop.LoopError, match="not negative"):
            bias_loop.loop_figures(frequency, gain)


def test_positive_feedback_fails():
    frequency = np.logspace(1, 9, 81)
    with pytest.raises(bias_loop.LoopError, match="not negative"):
        bias_loop.loop_figures(frequency, -two_pole(frequency, 100, 1e4, 1e7))


@pytest.mark.parametrize("frequency, gain", [
    ([1e3, 1e4], [10, 0.1]),
    ([1e3, 1e4, 1e4], [10, 1, 0.1]),
    ([1e3, 1e4, 1e5], [10, np.nan, 0.1]),
    ([1e3, 1e4, 1e5], [10, 0, 0.1]),
])
def test_short_repeated_or_broken_sweeps_fail(frequency, gain):
    with pytest.raises(bias_loop.LoopError):
        bias_loop.loop_figures(np.array(frequency), np.array(gain, dtype=complex))


# injection

def test_double_injection_of_a_loaded_loop():
    # E1 of gain -100 through 10 kOhm and 1 pF into 10 kOhm and 2 pF, run by linear_loop.sp
    frequency, gain = bias_loop.loop_gain(CASES)
    s = 2j * np.pi * frequency
    load = 1 / (1 / 10e3 + s * 2e-12)
    output = 1 / (s * 1e-12)
    driver = 10e3 * output / (10e3 + output)
    expected = 100 * output / (10e3 + output) * load / (load + driver)
    assert np.max(np.abs(gain / expected - 1)) < 1e-6
    assert abs(gain[0]) == pytest.approx(50, rel=1e-6)


def test_a_garbled_sweep_fails(tmp_path):
    shutil.copy(CASES / "voltage_injection.txt", tmp_path)
    shutil.copy(CASES / "current_garbled.txt", tmp_path / "current_injection.txt")
    with pytest.raises(bias_loop.LoopError, match="line 5"):
        bias_loop.loop_gain(tmp_path)


def test_a_missing_sweep_fails(tmp_path):
    shutil.copy(CASES / "voltage_injection.txt", tmp_path)
    with pytest.raises(bias_loop.LoopError, match="no sweep"):
        bias_loop.loop_gain(tmp_path)


def test_sweeps_on_different_frequencies_fail(tmp_path):
    shutil.copy(CASES / "voltage_injection.txt", tmp_path)
    lines = (CASES / "current_injection.txt").read_text().splitlines()
    (tmp_path / "current_injection.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(bias_loop.LoopError, match="different frequencies"):
        bias_loop.loop_gain(tmp_path)


def test_a_sweep_with_columns_missing_fails(tmp_path):
    lines = (CASES / "voltage_injection.txt").read_text().splitlines()
    (tmp_path / "voltage_injection.txt").write_text("\n".join(line.rsplit(maxsplit=1)[0] for line in lines) + "\n")
    shutil.copy(CASES / "current_injection.txt", tmp_path)
    with pytest.raises(bias_loop.LoopError, match="5 columns, not 6"):
        bias_loop.loop_gain(tmp_path)


# netlist

def test_the_committed_cell_opens_at_its_eight_cascodes():
    text, cascodes = bias_loop.open_loop_cell((ROOT / "netlist" / "bias_regulated.spice").read_text())
    assert cascodes == [f"XREFC{index}" for index in range(8)]
    lines = text.splitlines()
    assert lines[0] == ".subckt bias_regulated_loop AVDD AVSS IREF REFDRAIN VBP VCP AMPOUT AMPOUT_LOOP"
    assert sum(" AMPOUT_LOOP " in line for line in lines) == 8
    # the compensation stays on the amplifier's side of the break
    assert all(line.split()[2] == "AMPOUT" for line in lines if line.startswith("XCOMP"))


def test_a_flat_netlist_opens_at_either_terminal_on_refdrain():
    text, cascodes = bias_loop.open_loop_cell((CASES / "flat.spice").read_text())
    assert cascodes == ["X1", "X2"]
    moved = {line.split()[0]: line.split()[2] for line in text.splitlines() if line.startswith("X")}
    assert moved == {"X0": "AVDD", "X1": "AMPOUT_LOOP", "X2": "AMPOUT_LOOP", "X3": "AMPOUT", "X4": "STAGE1", "X5": "REFDRAIN"}
    assert "C0 AMPOUT AVSS 1.5f" in text and "l=0.6" in text


@pytest.mark.parametrize("case, says", [
    ("no_ampout.spice", "no net AMPOUT"),
    ("no_cascode.spice", "no transistor"),
    ("linear_loop.sp", "0 definitions"),
])
def test_a_cell_without_the_loop_fails(case, says):
    with pytest.raises(bias_loop.LoopError, match=says):
        bias_loop.open_loop_cell((CASES / case).read_text())


def test_the_deck_follows_the_ports_of_both_cells():
    # both cells with their ports in another order than the committed ones
    netlist = "\n".join([
        ".subckt bias_regulated VCP REFDRAIN IREF AVSS VBP AVDD",
        "X1 IREF AMPOUT REFDRAIN AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.6",
        ".ends",
        ".subckt dac8_reference_row REFDRAIN AVDD IREF",
        "XU REFDRAIN IREF AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5.35 m=4",
        ".ends",
    ])
    cell, _ = bias_loop.open_loop_cell(netlist)
    deck = bias_loop.loop_deck(Path("header.spice"), Path("cells.spice"), Path("open.spice"), "tt",
                               bias_loop.cell_ports(cell, bias_loop.OPEN_CELL),
                               bias_loop.cell_ports(netlist, bias_loop.ROW_CELL)).splitlines()
    assert '.include "cells.spice"' in deck and '.include "open.spice"' in deck
    assert "XBIAS vcp refdrain iref 0 vbp avdd ampout gates bias_regulated_loop" in deck
    assert [line for line in deck if line.startswith("XR")] == [f"XR{index} refdrain avdd iref dac8_reference_row"
                                                               for index in range(2)]


def test_a_port_that_the_bench_does_not_drive_fails():
    with pytest.raises(bias_loop.LoopError, match="port TRIM of dac8_reference_row"):
        bias_loop.instance("XR0", bias_loop.ROW_CELL, ["AVDD", "IREF", "REFDRAIN", "TRIM"])


def test_a_netlist_without_the_reference_row_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "header.spice").write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(ROOT / "netlist" / "bias_regulated.spice"))
    assert bias_loop.main() == 1
    assert "0 definitions of dac8_reference_row" in capsys.readouterr().err


def kit_section(name: str) -> list[str]:
    # the section's cards with whole paths, as signoff writes its header; ngspice takes over 10 s on the .lib line
    library = model_library()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)[1]
    cards = [line for line in body.splitlines() if line.startswith((".param", ".include"))]
    return [f".include {library.parent / card.split()[1]}" if card.startswith(".include") else card for card in cards]


def test_the_bench_runs_at_tt(tmp_path, monkeypatch, capsys):
    (tmp_path / "header.spice").write_text("\n".join(kit_section("tt") + [".temp 27", ".param vdd=3.3", ""]))
    (tmp_path / ".spiceinit").write_text(ngspice.SPICEINIT.format(seed=1))
    # both cells in one file, as signoff gives them
    cells = "\n".join((ROOT / "netlist" / f"{cell}.spice").read_text() for cell in ("bias_regulated", "dac8_reference_row"))
    (tmp_path / "cells.spice").write_text(cells)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert bias_loop.main() == 0
    figures = ngspice.read_values(capsys.readouterr().out, ("loop_gain_db", "unity_gain_mhz", "phase_margin_deg"))
    assert 20 < figures["loop_gain_db"] < 50
    assert 5 < figures["unity_gain_mhz"] < 100
    assert 45 < figures["phase_margin_deg"] < 90


def test_the_bench_fails_without_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bias_loop.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_an_rc_extraction_opens_at_the_piece_that_the_first_cascode_left():
    text, cascodes = bias_loop.open_loop_cell((CASES / "pieces.spice").read_text())
    assert cascodes == ["X1", "X2"]
    header = text.splitlines()[0].split()
    # the amplifier's side of the break is the first cascode's gate piece, still wired to the rest of its net
    assert header[-2:] == ["ampout__a_14_31t13", bias_loop.GATE_NET]
    gates = {line.split()[0]: line.split()[2] for line in text.splitlines() if line.startswith("X")}
    assert gates["X1"] == gates["X2"] == bias_loop.GATE_NET and gates["X3"] == "ampout__a_14_31t27"
    assert "Rw2 ampout__a_14_31t13 ampout__a_14_31t14 133.4" in text
    # the bench drives that port as AMPOUT
    line = bias_loop.instance("XBIAS", bias_loop.OPEN_CELL, bias_loop.header_ports(text.splitlines()[0]))
    assert line.split()[-3:-1] == ["ampout", "gates"]
