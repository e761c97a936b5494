import math
from pathlib import Path

import pytest

from dogleg.characterise.tables import (
    COMPARE_TOLERANCE,
    FIRST_LINE,
    TableError,
    compare_tables,
    lookup,
    read_table,
    run_tables,
)
from dogleg.ngspice import NgspiceError
from dogleg.sizing.kit import PMOS

CASES = Path(__file__).parent / "cases" / "characterise" / "tables"


def changed(tmp_path, name, changes, drop_lines=()):
    lines = (CASES / "small.csv").read_text().splitlines()
    header = lines[1].split(",")
    for line_number, column, value in changes:
        fields = lines[line_number - 1].split(",")
        fields[header.index(column)] = repr(value)
        lines[line_number - 1] = ",".join(fields)
    lines = [line for number, line in enumerate(lines, start=1) if number not in drop_lines]
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def test_small_case_reads():
    table = read_table(CASES / "small.csv")
    assert len(table) == 6
    assert table["device"][0] == PMOS
    assert table["id_a"][1] == pytest.approx(9.8488e-07, rel=1e-12)


@pytest.mark.parametrize(
    "case, line, words",
    [
        ("garbled_number.csv", 4, "id_a = '9.84.88e-07' is not a number"),
        ("not_finite.csv", 4, "gds_s = nan is not finite"),
        ("wrong_header.csv", 2, "expected the header"),
        ("short_row.csv", 6, "14 fields, expected 15"),
        ("no_command.csv", 1, FIRST_LINE.strip()),
    ],
)
def test_bad_table_names_file_and_line(case, line, words):
    path = CASES / case
    with pytest.raises(TableError) as caught:
        read_table(path)
    assert f"{path}, line {line}:" in str(caught.value)
    assert words in str(caught.value)


def test_missing_table_names_file(tmp_path):
    path = tmp_path / "pfet_g5v0d10v5_tt.csv"
    with pytest.raises(TableError, match="no such table") as caught:
        read_table(path)
    assert str(path) in str(caught.value)


def test_lookup_refuses_size_off_the_grid():
    table = read_table(CASES / "small.csv")
    with pytest.raises(TableError, match="W/L 0.42/4.6 um is not on the table's grid"):
        lookup(table, 0.42, 4.6, 0.8, "id_a")
    with pytest.raises(TableError, match="not on the table's grid"):
        lookup(table, 4.0, 4.5, 0.8, "id_a")
    with pytest.raises(TableError, match="outside the table"):
        lookup(table, 0.42, 4.5, 0.9, "id_a")


def test_lookup_hand_points():
    table = read_table(CASES / "small.csv")

    # log interpolation, 0.6 of the way from 0.775 V to 0.8 V
    hand_current = 9.2836e-07 * (9.8488e-07 / 9.2836e-07) ** 0.6
    assert lookup(table, 0.42, 4.5, 0.79, "id_a") == pytest.approx(hand_current, rel=1e-9)
    assert hand_current == pytest.approx(9.6187e-07, rel=1e-4)

    # linear, midway from 0.8 V to 0.825 V
    assert lookup(table, 0.42, 4.5, 0.8125, "gm_id_per_v") == pytest.approx((2.303 + 2.2323) / 2, rel=1e-9)
    assert lookup(table, 0.42, 5.0, 0.8, "gds_s") == pytest.approx(2.2559e-08, rel=1e-12)


def test_identical_tables_pass():
    worst = compare_tables(CASES / "small.csv", CASES / "small.csv")
    assert set(worst) == {"vgs_v", "vds_v", "vth_v", "id_a", "id_per_square_a", "gm_s", "gm_id_per_v", "gds_s", "gm_gds", "vdsat_v"}
    assert all(difference.relative == 0 for difference in worst.values())


def test_tolerance_just_inside_and_just_past(tmp_path):
    assert COMPARE_TOLERANCE == 1e-3
    inside = changed(tmp_path, "inside.csv", [(4, "id_a", 9.8488e-07 * (1 + 0.9e-3))])
    past = changed(tmp_path, "past.csv", [(4, "id_a", 9.8488e-07 * (1 + 1.1e-3))])

    worst = compare_tables(CASES / "small.csv", inside)
    assert worst["id_a"].relative == pytest.approx(0.9e-3 / (1 + 0.9e-3), rel=1e-9)

    with pytest.raises(TableError, match="id_a: 0.0011 at W/L 0.42/4.5 um Vov 0.8 V"):
        compare_tables(CASES / "small.csv", past)


@pytest.mark.parametrize("fresh_first", [False, True])
def test_worst_difference_in_both_orders(tmp_path, fresh_first):
    # other is 0.04 % high at L = 4.5 um and 0.08 % low at L = 5 um
    other = changed(tmp_path, "other.csv", [(3, "id_a", 9.2836e-07 * 1.0004), (7, "id_a", 8.7776e-07 * (1 - 8e-4))])
    first, second = (other, CASES / "small.csv") if fresh_first else (CASES / "small.csv", other)

    worst = compare_tables(first, second)["id_a"]
    assert worst.relative == pytest.approx(8e-4, rel=1e-9)
    assert (worst.l_um, worst.vov_v) == (5.0, 0.8)
    assert max(worst.committed, worst.fresh) == 8.7776e-07


def test_point_missing_from_committed_fails(tmp_path):
    committed = changed(tmp_path, "committed.csv", [], drop_lines=(8,))
    with pytest.raises(TableError, match="1 point of .* missing from .*, the first at W/L 0.42/5 um Vov 0.825 V"):
        compare_tables(committed, CASES / "small.csv")

    # the other way round is the short run against the full table, which passes
    compare_tables(CASES / "small.csv", committed)


def test_length_below_the_kit_is_refused(tmp_path):
    with pytest.raises(TableError, match="L = 0.45 um is below the kit's shortest length of 0.5 um"):
        run_tables(tmp_path / "out", tmp_path / "runs", "pytest", corners=["tt"], lengths_um=(0.45,), devices=(PMOS,))
    assert not (tmp_path / "runs").exists()


def test_small_pmos_run(tmp_path, capsys):
    paths = run_tables(
        tmp_path / "out",
        tmp_path / "runs",
        "pytest small run",
        corners=["tt"],
        lengths_um=(4.5,),
        devices=(PMOS,),
        jobs=2,
        overdrives_v=(0.0, 0.8, 2.5, 3.1),
    )
    assert paths == [tmp_path / "out" / "pfet_g5v0d10v5_tt.csv"]
    assert paths[0].read_text().splitlines()[0] == "# generated by: pytest small run"
    table = read_table(paths[0])

    # 2.5 V needs |V_GS| near 3.4 V and 3.1 V needs |V_DS| = 3.4 V, past AVDD
    assert sorted(set(table["vov_v"])) == [0.0, 0.8]
    shown = capsys.readouterr().out
    assert "dropped Vov from 3.1 V" in shown
    assert "dropped 2 points beyond AVDD = 3.3 V" in shown

    # square law with k'p = 35 uA/V2, only loosely because of mobility loss
    current = lookup(table, 0.42, 4.5, 0.8, "id_a")
    square_law = 0.5 * 35e-6 * 0.42 / 4.5 * 0.8**2
    assert 0.5 < current / square_law < 2

    # weak-inversion ceiling q/(n kT) with n = 1 at 27 C
    assert all(0 < value < 1 / 0.02585 for value in table["gm_id_per_v"])
    assert lookup(table, 0.42, 4.5, 0.8, "gm_id_per_v") < 2 / 0.8
    assert lookup(table, 0.42, 4.5, 0.0, "gm_id_per_v") > 10
    assert lookup(table, 0.42, 4.5, 0.8, "vds_v") == pytest.approx(1.1, abs=1e-9)
    for row in table:
        assert row["vgs_v"] - row["vth_v"] == pytest.approx(row["vov_v"], abs=2e-4)
        assert row["id_per_square_a"] == pytest.approx(row["id_a"] * row["l_um"] / row["w_um"], rel=1e-4)
        assert row["gds_s"] > 0 and math.isfinite(row["gm_gds"])


def test_failed_run_leaves_no_table(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    old = out / "pfet_g5v0d10v5_tt.csv"
    old.write_text("# generated by: an earlier run\n")
    made_up = PMOS + "_made_up"

    with pytest.raises(NgspiceError) as caught:
        run_tables(
            out,
            tmp_path / "runs",
            "pytest failing run",
            corners=["tt"],
            lengths_um=(4.5,),
            devices=(PMOS, made_up),
            jobs=2,
            overdrives_v=(0.8,),
        )
    log = tmp_path / "runs" / "pfet_g5v0d10v5_made_up_tt_1" / "pfet_g5v0d10v5_made_up_tt_1.log"
    assert str(log) in str(caught.value)
    assert log.is_file()
    assert sorted(path.name for path in out.iterdir()) == ["pfet_g5v0d10v5_tt.csv"]
    assert old.read_text() == "# generated by: an earlier run\n"
