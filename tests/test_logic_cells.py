import itertools
import json
import re
from pathlib import Path

import gdstk
import jinja2
import numpy as np
import pytest

from dogleg import ngspice
from dogleg.layout import logic as layout
from dogleg.layout import rules
from dogleg.layout.rules import LayoutRuleError
from dogleg.measure import logic as measure
from dogleg.netlist import logic, render
from dogleg.sizing import kit

SIZING = json.loads((Path(__file__).parent / "cases" / "logic" / "sizing_switch.json").read_text())
TT = measure.sizing_corner(SIZING, "tt")
NM = 1000
MET1 = (68, 20)

FUNCTIONS = {
    "logic_inv": lambda a: not a,
    "logic_inv2": lambda a: not a,
    "logic_nand2": lambda a, b: not (a and b),
    "logic_nor2": lambda a, b: not (a or b),
    "logic_nor2_driver": lambda a, b: not (a or b),
    "logic_aoi21": lambda a1, a2, b: not ((a1 and a2) or b),
}


def _schematics():
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(render.TEMPLATES),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    values = {"generator": "test", **logic.values(None)}
    return {cell: environment.get_template(f"{cell}.spice.j2").render(**values) for cell in layout.CELLS}


SCHEMATICS = _schematics()


def _ports(cell):
    return re.search(r"^\.subckt \S+ (.*)$", SCHEMATICS[cell], re.M)[1].split()


def level_failures(rows, expected, avdd):
    """Rows of (inputs, volts) judged against expected(inputs); a level must lie within 10 % of AVDD of its rail."""
    if not rows:
        raise ValueError("no rows to judge")
    failures = []
    for inputs, volts in rows:
        if not np.isfinite(volts):
            raise ValueError(f"{inputs}: Y = {volts} is not finite")
        wanted = "high" if expected(*inputs) else "low"
        if volts >= (1 - measure.LEVEL_FRACTION) * avdd:
            found = "high"
        elif volts <= measure.LEVEL_FRACTION * avdd:
            found = "low"
        else:
            found = "no level"
        if found != wanted:
            failures.append(f"{inputs}: Y is {volts:.3f} V ({found}), expected {wanted}")
    return failures


def _tables():
    return {cell: list(itertools.product((False, True), repeat=len(_ports(cell)) - 3)) for cell in FUNCTIONS}


def _truth_deck(tables, corner):
    """All cells in one deck, each stepping through its own table, repeated where it is shorter than the longest."""
    steps = max(len(table) for table in tables.values())
    lines = [f"* logic cells' truth tables at {corner.name}", f".lib {kit.model_library()} {corner.process}",
             f".temp {corner.temperature:g}", f"VAVDD avdd 0 {corner.avdd:g}", "VINDEX index 0 0"]
    for cell, table in tables.items():
        lines.append(SCHEMATICS[cell])
        nodes = []
        for position, name in enumerate(_ports(cell)[2:-1]):
            node = f"{cell}_{name.lower()}"
            levels = [table[step % len(table)][position] for step in range(steps)]
            points = ", ".join(f"{step}, {corner.avdd if level else 0:g}" for step, level in enumerate(levels))
            lines.append(f"B{node} {node} 0 V = pwl(v(index), {points})")
            nodes.append(node)
        lines.append(f"X{cell} avdd 0 {' '.join(nodes)} {cell}_y {cell}")
    lines += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
              f"dc vindex 0 {steps - 1} 1",
              "wrdata truth.dat v(index) " + " ".join(f"v({cell}_y)" for cell in tables), ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def truth(tmp_path_factory):
    folder = tmp_path_factory.mktemp("truth")
    tables = _tables()
    ngspice.run(_truth_deck(tables, TT), folder, "truth")
    return tables, measure.read_columns(folder / "truth.dat", ("index",) + tuple(f"{cell}_y" for cell in tables))


@pytest.mark.parametrize("cell", list(FUNCTIONS))
def test_truth_table_at_tt(truth, cell):
    tables, data = truth
    table = tables[cell]
    assert [round(index) for index in data["index"]] == list(range(len(data["index"])))
    rows = [(table[step % len(table)], volts) for step, volts in enumerate(data[f"{cell}_y"])]
    assert len(rows) >= len(table)
    assert level_failures(rows, FUNCTIONS[cell], TT.avdd) == []


def test_levels_just_past_the_limits_fail():
    avdd = 3.3
    invert = FUNCTIONS["logic_inv"]
    assert level_failures([((True,), 0.09 * avdd), ((False,), 0.91 * avdd)], invert, avdd) == []
    assert len(level_failures([((True,), 0.11 * avdd), ((False,), 0.89 * avdd)], invert, avdd)) == 2
    assert len(level_failures([((True,), 0.91 * avdd), ((False,), 0.09 * avdd)], invert, avdd)) == 2
    with pytest.raises(ValueError, match="not finite"):
        level_failures([((True,), float("nan"))], invert, avdd)
    with pytest.raises(ValueError, match="no rows"):
        level_failures([], invert, avdd)


def test_garbled_ngspice_output_is_refused(tmp_path):
    path = tmp_path / "truth.dat"
    path.write_text("index v(y)\n0 3.3\n1 oops\n")
    with pytest.raises(measure.LogicError, match="not a number"):
        measure.read_columns(path, ("index", "y"))
    with pytest.raises(measure.LogicError, match="no data file"):
        measure.read_columns(tmp_path / "missing.dat", ("index", "y"))


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    out = tmp_path_factory.mktemp("logic")
    report = layout.write(out)
    return {name: gdstk.read_gds(entry["gds"]) for name, entry in report.items()}, report


def _top(library):
    (cell,) = library.top_level()
    return cell


def _on_met1(cell, label):
    point = np.array(label.origin)
    return any((polygon.layer, polygon.datatype) == MET1 and gdstk.inside([point], polygon)[0]
               for polygon in cell.polygons)


def test_every_cell_has_the_row_height_and_whole_tracks(written):
    libraries, report = written
    assert set(report) == set(layout.CELLS)
    for name, library in libraries.items():
        (x0, y0), (x1, y1) = _top(library).bounding_box()
        assert (x0, y0) == (0, 0)
        assert y1 == pytest.approx(layout.HEIGHT / NM)
        assert round(x1 * NM) % layout.TRACK == 0
        assert report[name]["height_um"] == pytest.approx(layout.HEIGHT / NM)


def test_every_port_is_labelled_on_met1_on_a_track(written):
    libraries, _ = written
    for name, library in libraries.items():
        cell = _top(library)
        labels = {label.text: label for label in cell.labels if (label.layer, label.texttype) == (68, 5)}
        assert set(labels) == set(_ports(name)), name
        for text, label in labels.items():
            assert _on_met1(cell, label), f"{name}: {text} is not on met1"
            if text not in layout.SUPPLIES:
                x = round(label.origin[0] * NM)
                assert (x - layout.TRACK_OFFSET) % layout.TRACK == 0, f"{name}: {text} at {x} nm is off the tracks"


def test_abutted_row_merges_wells_implants_and_rails(written):
    libraries, report = written
    flat = _top(libraries["logic_row"]).copy("flat").flatten()
    width = report["logic_row"]["width_um"]
    for layer in ((64, 20), (75, 20), (125, 20), (93, 44), (94, 20), (95, 20)):
        shapes = [polygon for polygon in flat.polygons if (polygon.layer, polygon.datatype) == layer]
        merged = gdstk.boolean(shapes, [], "or")
        spans = sorted(tuple(np.round(polygon.bounding_box(), 3).ravel()) for polygon in merged)
        assert all(span[0] == 0 and span[2] == pytest.approx(width) for span in spans), (layer, spans)
    rails = gdstk.boolean([polygon for polygon in flat.polygons if (polygon.layer, polygon.datatype) == MET1], [], "or")
    full = [polygon for polygon in rails if polygon.bounding_box()[1][0] - polygon.bounding_box()[0][0]
            == pytest.approx(width)]
    assert len(full) == 2


def test_row_places_every_cell_twice_with_its_own_ports(written):
    libraries, _ = written
    row = _top(libraries["logic_row"])
    references = [(reference.cell.name, reference.x_reflection) for reference in row.references]
    assert sorted(references) == sorted([(name, False) for name in layout.ROW_CELLS] + [(name, True) for name in layout.ROW_CELLS])
    assert _ports("logic_row") == [port for port, _ in layout.row_ports()]


@pytest.mark.parametrize("sizes, match", [
    ({"logic_nand2": ("wide", 0.84)}, r"logic_nand2: widths must be"),
    ({"logic_nand2": (0.84,)}, r"logic_nand2: widths must be"),
    ({"logic_nand2": None}, r"logic_nand2: widths must be"),
    ({"logic_nor2": (float("nan"), 1.68)}, r"logic_nor2: nmos width nan"),
    ({"logic_inv": (0.415, 0.84)}, r"logic_inv: .*below the 0\.42 um"),
    ({"logic_inv": (0.42, 0.843)}, r"logic_inv: pmos width .*off the 5 nm grid"),
    ({"logic_inv": (0.42, 1.685)}, r"logic_inv: pmos width 1\.685 um does not fit the row's 1\.68 um"),
    ({"logic_aoi21": (1.685, 1.68)}, r"logic_aoi21: nmos width 1\.685 um does not fit"),
    ({"logic_nand3": (0.84, 0.84)}, r"no logic cell named logic_nand3"),
])
def test_garbled_size_is_refused_and_nothing_written(tmp_path, sizes, match):
    with pytest.raises(LayoutRuleError, match=match):
        layout.write(tmp_path / "out", sizes)
    assert not (tmp_path / "out").exists()


def test_widest_sizes_fit_exactly():
    assert layout.widths_nm("logic_inv", (0.42, 1.68)) == (420, 1680)
    assert layout.widths_nm("logic_inv", (1.68, 0.42)) == (1680, 420)


def test_nand2_judged_as_nor2_fails(truth):
    tables, data = truth
    table = tables["logic_nand2"]
    rows = [(table[step % len(table)], volts) for step, volts in enumerate(data["logic_nand2_y"])]
    assert len(level_failures(rows[:len(table)], FUNCTIONS["logic_nor2"], TT.avdd)) == 2


def test_every_signal_pin_takes_a_via1_on_its_track(written):
    libraries, _ = written
    via = (rules.VIA // 2 + rules.MET1_ENCLOSE_VIA, rules.VIA // 2 + rules.MET1_ENCLOSE_VIA_ONE)
    for name, library in libraries.items():
        cell = _top(library).copy("flat").flatten()
        metal = gdstk.boolean([polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == MET1],
                              [], "or")
        for label in cell.labels:
            if (label.layer, label.texttype) != (68, 5) or label.text in layout.SUPPLIES:
                continue
            x = round(label.origin[0] * NM)
            (holder,) = [polygon for polygon in metal if gdstk.inside([label.origin], polygon)[0]]
            (_, y0), (_, y1) = np.round(np.array(holder.bounding_box()) * NM)
            fits = [y for y in range(int(y0) + via[1], int(y1) - via[1] + 1, rules.GRID)
                    if not gdstk.boolean(gdstk.rectangle(((x - via[0]) / NM, (y - via[1]) / NM),
                                                         ((x + via[0]) / NM, (y + via[1]) / NM)), metal, "not")]
            assert fits, f"{name}: {label.text} holds no via1 on its track"
