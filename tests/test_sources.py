import pytest

from dogleg.measure import sources


def currents(**changes):
    values = {name: sources.units(name) * 1e-6 for name in sources.names()}
    values[sources.REFERENCE] = 8e-6
    values.update(changes)
    return values


def test_equal_units_give_no_error():
    figures = sources.figures(currents())
    assert figures["unit_current_ua"] == pytest.approx(1.0)
    assert figures["cell_error_max_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["inl_max_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_one_cell_one_percent_high_hand_values():
    # 16.16 uA in the first select: the unit is 255.16 / 255 uA, the cell 0.14996 LSB high, and the
    # walk 0.14996 LSB over the endpoint line at code 16
    figures = sources.figures(currents(cell0=16.16e-6))
    unit = 255.16 / 255
    assert figures["unit_current_ua"] == pytest.approx(unit)
    assert figures["cell_error_max_lsb"] == pytest.approx(16.16 / unit - 16, rel=1e-9)
    assert figures["cell_error_worst"] == 0
    assert figures["inl_max_lsb"] == pytest.approx(16.16 / unit - 16, rel=1e-9)


def test_worst_cell_in_both_orders():
    # the larger error wins wherever it sits
    first = sources.figures(currents(cell3=16.3e-6, lsb3=8.1e-6))
    second = sources.figures(currents(cell3=16.1e-6, lsb3=8.3e-6))
    assert first["cell_error_worst"] == 3
    assert second["cell_error_worst"] == sources.names().index("lsb3")


def test_missing_current_fails():
    values = currents()
    del values["lsb0"]
    with pytest.raises(sources.SourcesError, match="lsb0"):
        sources.figures(values)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(sources.SourcesError, match="did not write"):
        sources.read_sources(tmp_path / "sources.txt")
    path = tmp_path / "sources.txt"
    every = sources.names() + [sources.REFERENCE]
    path.write_text("".join(f"{name} = 1e-06\n" for name in every if name != "lsb0"))
    with pytest.raises(sources.SourcesError, match="lsb0"):
        sources.read_sources(path)
    path.write_text("".join(f"{name} = {'-1e-06' if name == 'cell2' else '1e-06'}\n" for name in every))
    with pytest.raises(sources.SourcesError, match="cell2"):
        sources.read_sources(path)
    path.write_text("".join(f"{name} = 1e-06\n" for name in sources.names()))
    with pytest.raises(sources.SourcesError, match="reference is missing"):
        sources.read_sources(path)


def test_a_whole_file_is_read(tmp_path):
    path = tmp_path / "array.txt"
    path.write_text("* IOUTP current of each cell alone\nreference = 8.0e-06\n"
                    + "".join(f"{name} = {sources.units(name)}.0e-06\n" for name in sources.names()))
    assert sources.read_sources(path) == pytest.approx(currents())


def test_msb_spread_leaves_the_lsb_groups_out():
    # lsb0 0.15 % high moves the whole spread, not the MSB cells'; cell3 0.01 % high moves both
    figures = sources.figures(currents(lsb0=1.0015e-6, cell3=16.0016e-6))
    unit = (255 + 0.0015 + 0.0016) / 255
    assert figures["msb_spread_pct"] == pytest.approx(0.0001 / unit * 100, rel=1e-6)
    assert figures["per_unit_spread_pct"] == pytest.approx(0.0015 / unit * 100, rel=1e-6)


def test_per_unit_current_by_hand():
    # 16.16 uA over 16 units and 8.04 uA over 8 units
    figures = sources.per_unit(currents(cell0=16.16e-6, lsb3=8.04e-6))
    assert figures["cell0_per_unit_ua"] == pytest.approx(1.01)
    assert figures["lsb3_per_unit_ua"] == pytest.approx(1.005)
    assert figures["lsb0_per_unit_ua"] == pytest.approx(1.0)
    assert len(figures) == len(sources.names())


def test_per_unit_with_a_missing_cell_fails():
    values = currents()
    del values["cell14"]
    with pytest.raises(sources.SourcesError, match="cell14"):
        sources.per_unit(values)


def test_msb_mean_against_the_reference_by_hand():
    # cell0 2 % high lifts the MSB mean unit to 1.02 / 15 + 14 / 15 uA, against 8.08 / 8 uA in the bank
    figure = sources.against_reference(currents(cell0=16.32e-6, reference=8.08e-6))["msb_against_reference_pct"]
    assert figure == pytest.approx(((1 + 0.02 / 15) / 1.01 - 1) * 100, rel=1e-9)
    assert sources.against_reference(currents())["msb_against_reference_pct"] == pytest.approx(0.0, abs=1e-12)


def test_the_lsb_groups_stay_out_of_the_reference_figure():
    figure = sources.against_reference(currents(lsb3=8.8e-6, lsb0=0.5e-6))["msb_against_reference_pct"]
    assert figure == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("reference, says", [
    (None, "no current for reference"),
    (0.0, "not a positive current"),
    (-8e-6, "not a positive current"),
    (float("nan"), "not a positive current"),
])
def test_a_missing_or_garbled_reference_fails(reference, says):
    values = currents(reference=reference)
    if reference is None:
        del values[sources.REFERENCE]
    with pytest.raises(sources.SourcesError, match=says):
        sources.against_reference(values)


def test_the_reference_figure_needs_every_msb_cell():
    values = currents()
    del values["cell9"]
    with pytest.raises(sources.SourcesError, match="cell9"):
        sources.against_reference(values)
