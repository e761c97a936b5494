from pathlib import Path

import numpy as np
import pytest

from dogleg import ngspice
from dogleg.characterise import mismatch
from dogleg.characterise.bins import BinError, check_point, read_bins
from dogleg.characterise.mismatch import (
    AREAS_UM2,
    OVERDRIVES_V,
    SEED,
    MismatchError,
    TableError,
    Task,
    check_draws,
    drain_rule,
    geometry,
    grid,
    pair_statistics,
    read_mismatch,
    run_tasks,
    write_table,
)
from dogleg.sizing.kit import NMOS, PMOS

CASES = Path(__file__).parent / "cases" / "characterise" / "mismatch"

GOOD_DECK = (Path(__file__).parent / "cases" / "divider.sp").read_text()

BROKEN_DECK = """* divider with an unknown subcircuit
v1 top 0 dc 3.3
x1 top 0 nothing_here
.control
op
.endc
.end
"""


def test_point_below_the_smallest_device_is_refused_with_the_limit_named():
    with pytest.raises(BinError) as caught:
        check_point(PMOS, 0.42, 0.2 / 0.42)
    assert str(caught.value) == "L = 0.476 um is below the kit's smallest length 0.5 um for pfet_g5v0d10v5"


@pytest.mark.parametrize(
    "device, width, length, message",
    [
        (NMOS, 0.42, 0.49, "below the kit's smallest length 0.5 um for nfet_g5v0d10v5"),
        (PMOS, 0.3, 1.0, "W = 0.3 um is below the kit's smallest width 0.42 um"),
        (NMOS, 0.42, 20.2, "L = 20.2 um is not below the kit's length limit 20.2 um"),
        (PMOS, 1010.0, 1.0, "W = 1010 um is not below the kit's width limit 1010 um"),
    ],
)
def test_points_outside_the_bins_name_their_limit(device, width, length, message):
    with pytest.raises(BinError, match=message):
        check_point(device, width, length)


@pytest.mark.parametrize("device", [PMOS, NMOS])
@pytest.mark.parametrize("width, length", [(0.42, 0.5), (0.42, 4.54), (7.07, 7.07), (0.75, 0.6)])
def test_points_inside_the_bins_are_accepted(device, width, length):
    found = check_point(device, width, length)
    assert found.holds(width, length)


def model_file(path, cards):
    lines = [".subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b mult=1", "Mdevice d g s b test_model l = {l} w = {w}", ".ends"]
    for k, (lmin, lmax) in enumerate(cards, start=1):
        lines += [f".model test_model.{k} pmos", f"+ lmin = {lmin}e-6 lmax = {lmax}e-6 wmin = 0.42e-6 wmax = 1e-3"]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("cards", [[(0.5, 0.6), (0.8, 1.0)], [(0.8, 1.0), (0.5, 0.6)]])
def test_limits_come_from_the_extreme_bins_in_either_order(tmp_path, cards):
    path = model_file(tmp_path / "models.spice", cards)
    with pytest.raises(BinError, match="smallest length 0.5 um"):
        check_point(PMOS, 0.42, 0.45, path)
    with pytest.raises(BinError, match="length limit 1 um"):
        check_point(PMOS, 0.42, 1.2, path)
    with pytest.raises(BinError, match="no bin of pfet_g5v0d10v5 holds W = 0.42 um, L = 0.7 um"):
        check_point(PMOS, 0.42, 0.7, path)
    assert check_point(PMOS, 0.42, 0.9, path).name == "test_model." + str(1 + cards.index((0.8, 1.0)))


def test_missing_model_file_names_the_file(tmp_path):
    missing = tmp_path / "models_fet.spice"
    with pytest.raises(BinError, match="not found") as caught:
        read_bins(PMOS, missing)
    assert str(missing) in str(caught.value)


def test_every_default_grid_point_is_inside_the_bins():
    points = grid((PMOS, NMOS), AREAS_UM2, OVERDRIVES_V, SEED)
    assert len(points) == 2 * len(AREAS_UM2) * len(OVERDRIVES_V)
    for point in points:
        check_point(point.device, point.w_um, point.l_um)
    assert AREAS_UM2[0] == pytest.approx(0.21)
    assert AREAS_UM2[-1] == pytest.approx(50.0)


def test_geometry_keeps_the_area_on_the_layout_grid():
    for area in AREAS_UM2:
        width, length = geometry(area)
        assert width >= 0.42 and length >= 0.5
        assert width * length == pytest.approx(area, rel=0.01)
    assert geometry(0.21) == (0.42, 0.5)
    assert geometry(50.0) == (7.07, 7.07)


def test_point_seeds_are_fixed_and_distinct():
    first = [point.seed for point in grid((PMOS, NMOS), AREAS_UM2, OVERDRIVES_V, SEED)]
    second = [point.seed for point in grid((PMOS, NMOS), AREAS_UM2, OVERDRIVES_V, SEED)]
    other = [point.seed for point in grid((PMOS, NMOS), AREAS_UM2, OVERDRIVES_V, SEED + 1)]
    assert first == second
    assert len(set(first)) == len(first)
    assert all(1 <= seed < 2**31 for seed in first)
    assert not set(first) & set(other)


def test_drain_rule():
    assert drain_rule(0.2) == 1.0
    assert drain_rule(0.7) == 1.0
    assert drain_rule(1.2) == pytest.approx(1.5)


def test_pair_statistics_hand_values():
    currents = np.array([1.1, 0.9, 1.0, 1.0]) * 1e-6
    statistics = pair_statistics(currents)
    # pair differences 0.2 and 0, sample standard deviation 0.2 / sqrt(2)
    assert statistics["sigma_pair_pct"] == pytest.approx(100 * 0.2 / np.sqrt(2), rel=1e-12)
    assert statistics["sigma_single_pct"] == pytest.approx(100 * np.sqrt(0.02 / 3), rel=1e-12)
    assert statistics["mean_id_a"] == pytest.approx(1e-6, rel=1e-12)


def test_draw_check_passes_only_on_the_expected_pattern():
    nominal = [1.0, 1.0, 2.0, 2.0]
    drawn = [1.1, 0.9, 2.1, 1.9]
    check_draws((nominal, drawn, list(drawn)))
    with pytest.raises(MismatchError, match="differ at tt"):
        check_draws(([1.0, 1.01, 2.0, 2.0], drawn, list(drawn)))
    with pytest.raises(MismatchError, match="no mismatch"):
        check_draws((nominal, [1.0, 1.0, 2.1, 1.9], [1.0, 1.0, 2.1, 1.9]))
    with pytest.raises(MismatchError, match="no mismatch"):
        check_draws((nominal, [1.1, 0.9, 2.0, 2.0], [1.1, 0.9, 2.0, 2.0]))
    with pytest.raises(MismatchError, match="same seed"):
        check_draws((nominal, drawn, [1.1, 0.9, 2.1, 1.8]))


def test_failed_run_stops_with_its_log_path(tmp_path):
    tasks = [
        Task("good", GOOD_DECK, 1, lambda log, origin: ngspice.read_values(log, ["middle"])),
        Task("broken", BROKEN_DECK, 1, lambda log, origin: None),
    ]
    with pytest.raises(ngspice.NgspiceError) as caught:
        run_tasks(tasks, tmp_path, 2)
    assert "broken.log" in str(caught.value)


def test_runs_share_worker_folders_and_keep_order(tmp_path):
    tasks = [Task(f"divider{k}", GOOD_DECK, k + 1, lambda log, origin: origin) for k in range(4)]
    origins = run_tasks(tasks, tmp_path, 2)
    assert [origin.name for origin in origins] == [f"divider{k}.log" for k in range(4)]
    assert {origin.parent.name for origin in origins} <= {"worker0", "worker1"}


def fake_run(failing: str):
    def run(deck, folder, name, seed=1, executable="ngspice"):
        if name.startswith("draws_tt_mm"):
            values = [1.1e-6, 0.9e-6, 2.1e-6, 1.9e-6]
        elif name.startswith("draws_tt"):
            values = [1e-6, 1e-6, 2e-6, 2e-6]
        elif name.startswith("bias_"):
            return "vth_0 = 0.9\ndrive_0 = 1.3\n"
        elif name == failing:
            raise ngspice.NgspiceError(f"ngspice reported 'error', see {folder / name}.log")
        else:
            device = PMOS if "pfet" in name else NMOS
            count = deck.count(f" {device} w=")
            return "\n".join(f"@m.x{k}.m{device}[id] = {1e-6 * (1 + 0.01 * (k % 3))}" for k in range(count))
        devices = (PMOS, PMOS, NMOS, NMOS)
        return "\n".join(f"@m.x{k}.m{device}[id] = {value}" for k, (device, value) in enumerate(zip(devices, values)))

    return run


def test_a_failed_point_leaves_no_table(tmp_path, monkeypatch):
    monkeypatch.setattr(mismatch.ngspice, "run", fake_run("nfet_g5v0d10v5_w0.42_l0.50_vov0.40"))
    out_dir = tmp_path / "out"
    with pytest.raises(ngspice.NgspiceError, match="vov0.40.log"):
        mismatch.run_mismatch(out_dir, tmp_path / "work", "test", areas_um2=(0.21,), overdrives_v=(0.4,), samples=3, jobs=2)
    assert not out_dir.exists() or not list(out_dir.iterdir())


def test_tables_are_written_whole(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(mismatch.ngspice, "run", fake_run("none"))
    out_dir = tmp_path / "out"
    written = mismatch.run_mismatch(
        out_dir, tmp_path / "work", "dogleg characterise --mismatch", areas_um2=(0.21, 1.3), overdrives_v=(0.4,), samples=3, jobs=2
    )
    assert sorted(path.name for path in out_dir.iterdir()) == [
        "mismatch_nfet_g5v0d10v5.csv",
        "mismatch_pfet_g5v0d10v5.csv",
    ]
    rows = read_mismatch(written[PMOS])
    assert [row["area_um2"] for row in rows] == [pytest.approx(0.21), pytest.approx(1.302)]
    assert written[PMOS].read_text().splitlines()[0] == "# generated by: dogleg characterise --mismatch"
    assert capsys.readouterr().out.count("mismatch 4/4") == 1


@pytest.mark.parametrize(
    "case, line, message",
    [
        ("mismatch_no_command.csv", "line 1", "generated by"),
        ("mismatch_wrong_header.csv", "line 2", "header should be"),
        ("mismatch_short_row.csv", "line 4", "7 fields, expected 11"),
        ("mismatch_bad_number.csv", "line 4", "sigma_pair_pct = '8.0l215' is not a number"),
    ],
)
def test_broken_tables_name_file_and_line(case, line, message):
    with pytest.raises(TableError, match=message) as caught:
        read_mismatch(CASES / case)
    assert f"{CASES / case} {line}" in str(caught.value)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="not found"):
        read_mismatch(tmp_path / "mismatch_pfet_g5v0d10v5.csv")


def test_table_round_trip_leaves_no_partial_file(tmp_path):
    row = {
        "device": PMOS,
        "w_um": 0.42,
        "l_um": 0.5,
        "area_um2": 0.21,
        "vov_v": 0.2,
        "vds_v": 1.0,
        "samples": 200,
        "seed": 7,
        "mean_id_a": 8.3e-7,
        "sigma_pair_pct": 35.5,
        "sigma_single_pct": 25.3,
    }
    path = write_table(tmp_path / "mismatch_pfet_g5v0d10v5.csv", "test", mismatch.MISMATCH_COLUMNS, [row])
    assert [item.name for item in tmp_path.iterdir()] == [path.name]
    assert read_mismatch(path) == [row]
