import json
from pathlib import Path

from dogleg.measure import logic as measure

SIZING = json.loads((Path(__file__).parent / "cases" / "logic" / "sizing_switch.json").read_text())
TT = measure.sizing_corner(SIZING, "tt")
CODES = (0, 1, 15, 16, 63, 64, 127, 128, 200, 255)


def test_decoder_levels_at_tt(tmp_path):
    result = measure.check_logic(TT, tmp_path / "levels", CODES)
    assert result == {"corner": "tt", "codes": len(CODES), "failures": []}


def test_swapped_row_lines_are_caught(tmp_path):
    cells = measure.netlists()
    lines = []
    for line in cells["decoder_row_column"].splitlines():
        fields = line.split()
        if line.startswith("XSB") and fields[2] in ("R1", "R2"):
            fields[2] = {"R1": "R2", "R2": "R1"}[fields[2]]
        lines.append(" ".join(fields))
    cells["decoder_row_column"] = "\n".join(lines) + "\n"

    # the swap shows only where R1 and R2 differ, at row index 1
    failures = measure.check_logic(TT, tmp_path / "swapped", (0, 64, 128), cells)["failures"]
    assert [failure.split(" is ")[0] for failure in failures] == [f"code 64: SEL{k}" for k in range(8)]
    assert all(failure.endswith("expected high") for failure in failures[:4])
    assert all(failure.endswith("expected low") for failure in failures[4:])


def test_switch_gates_cross_below_the_limit_at_tt(tmp_path):
    result = measure.measure_driver(SIZING, "tt", tmp_path / "driver")
    assert len(result["crossing_v"]) == 2
    assert all(0 <= crossing < result["crossing_limit_v"] for crossing in result["crossing_v"])
