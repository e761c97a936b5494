import math
from pathlib import Path

import pytest

from dogleg.characterise.fit import read_fit
from dogleg.sizing import slides
from dogleg.sizing.slides import Slides, SlidesError
from dogleg.sizing.tables import characterised_table

TABLES = Path(__file__).parent.parent / "data" / "characterisation"


@pytest.fixture(scope="module")
def rows():
    return slides.slides_example(TABLES)


def row(rows, quantity):
    matches = [entry for entry in rows if entry.quantity.startswith(quantity)]
    assert len(matches) == 1, quantity
    return matches[0]


def test_table_carries_the_slides_numbers(rows):
    ratio = row(rows, "unit W/L ratio")
    assert "1/80" in ratio.slides and "637 mV" in ratio.slides
    assert "0.5/40 um" in row(rows, "unit size").slides
    assert "100 nA" in row(rows, "LSB current").slides
    assert ">= 500 mV" in row(rows, "overdrive floor").slides
    assert "14.9 mV um" in row(rows, "A_vt").slides and "0.4 % um" in row(rows, "A_beta").slides
    assert "0.065 %" in row(rows, "matching bound").slides
    assert all(entry.reason for entry in rows)


def test_slides_sigma_hand_value():
    # sqrt(0.4^2 + (2 x 14.9 / 637 x 100)^2) % um over sqrt(20 um2)
    hand = math.sqrt(0.4**2 + (2 * 14.9 / 637 * 100) ** 2) / math.sqrt(20) / 100
    assert slides.slides_sigma(0.4, 14.9, 0.637, 0.5, 40) == pytest.approx(hand, rel=1e-12)
    assert hand == pytest.approx(0.0105, abs=5e-5)
    assert slides.slides_area(0.4, 14.9, 0.637, hand) == pytest.approx(20.0, rel=1e-9)


def test_implied_beta_hand_value():
    assert slides.implied_beta(100e-9, 1 / 80, 0.637) == pytest.approx(2 * 100e-9 * 80 / 0.637**2, rel=1e-12)
    assert slides.implied_beta(100e-9, 1 / 80, 0.637) == pytest.approx(39.4e-6, rel=2e-3)


def test_nine_bit_target_uses_the_dac8_method():
    dnl, inl, target = slides.nine_bit_target()
    assert dnl == pytest.approx(0.44 / (4 * math.sqrt(511)), rel=1e-12)
    assert inl > dnl
    assert target == dnl


def test_sky130_figures_sit_where_the_table_puts_them(rows):
    ratio = row(rows, "unit W/L ratio")
    assert "0.42/20 um" in ratio.reason
    own = row(rows, "dogleg's own 9-bit unit")
    assert own.dogleg == "none up to L = 20 um at W = 0.42 um"
    assert "past the table's L range" in own.reason


def test_nine_bit_unit_found_refused_and_out_of_reach():
    table = characterised_table(TABLES / "pfet_g5v0d10v5_tt.csv", 0.42)
    fit = read_fit(TABLES / "mismatch_fit.csv")
    found = slides.nine_bit_unit(table, fit, 0.05, 100e-9, 0.5)
    width, length, vov, sigma = found["chosen"]
    assert vov >= 0.5 and sigma <= 0.05 and length <= 20
    refused = slides.nine_bit_unit(table, fit, 0.00487, 100e-9, 0.5)
    assert refused["carries"] and refused["chosen"] is None and refused["best"][3] > 0.00487
    assert not slides.nine_bit_unit(table, fit, 0.05, 100e-9, 1.5)["carries"]


def test_size_must_match_the_ratio():
    with pytest.raises(SlidesError, match="does not have their ratio"):
        slides.slides_example(TABLES, Slides(size_um=(0.5, 30.0)))


def test_bad_inputs_raise():
    with pytest.raises(SlidesError):
        slides.slides_sigma(0.4, 14.9, 0.0, 0.5, 40)
    with pytest.raises(SlidesError):
        slides.implied_beta(100e-9, 0.0, 0.637)
    with pytest.raises(SlidesError):
        slides.slides_area(0.4, 14.9, 0.637, -0.01)


def test_printable_table(rows):
    text = slides.format_table(rows)
    lines = text.splitlines()
    assert lines[0].split()[:4] == ["quantity", "slides", "dogleg", "reason"]
    assert len(lines) == len(rows) + 1
    assert "1/80" in text and "637 mV" in text
