import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dogleg.characterise.fit import a_vt_at, read_fit, single_sigma
from dogleg.characterise.tables import read_table
from dogleg.sizing import matching
from dogleg.sizing.kit import MIN_LENGTH_UM, MIN_WIDTH_UM, PMOS
from dogleg.sizing.tables import MeasurementError, along_length, at_current, characterised_table
from dogleg.sizing.unit import length_grid

DEFAULT_TABLES = Path("data/characterisation")
SOURCE = "Przyborowski, Development of general purpose low-power small-area 10 bit CMOS DAC, 2009"
SLIDE_I = "Circuit Design - 9 bit Current Sources Array I"
SLIDE_II = "Circuit Design - 9 bit Current Sources Array II"


class SlidesError(ValueError):
    pass


@dataclass(frozen=True)
class Slides:
    bits: int = 9
    lsb_current_a: float = 100e-9
    min_vov_v: float = 0.5
    ratio: tuple = (1, 80)
    vov_v: float = 0.637
    size_um: tuple = (0.5, 40.0)
    a_beta_pct_um: float = 0.4
    a_vt_mv_um: float = 14.9
    msb_error: float = 2.0**-9 / 3
    technology: str = "0.35 um CMOS"


@dataclass(frozen=True)
class Row:
    quantity: str
    slides: str
    dogleg: str
    reason: str


@dataclass(frozen=True)
class NineBit:
    units: int = 511
    carry_units: int = 511
    dnl_budget_lsb: float = 0.44
    dnl_sigmas: float = 4.0
    inl_budget_lsb: float = 0.9
    inl_miss_per_sample: float = 0.005
    width_um: float = MIN_WIDTH_UM
    max_length_um: float = 20.0


def slides_sigma(a_beta_pct_um: float, a_vt_mv_um: float, vov_v: float, width_um: float, length_um: float) -> float:
    # the slides' expression as printed, constants taken as they stand
    if min(vov_v, width_um, length_um) <= 0 or min(a_beta_pct_um, a_vt_mv_um) < 0:
        raise SlidesError("overdrive, size and mismatch constants must be positive")
    term = a_beta_pct_um**2 + (2 * a_vt_mv_um / (vov_v * 1000) * 100) ** 2
    return math.sqrt(term / (width_um * length_um)) / 100


def slides_area(a_beta_pct_um: float, a_vt_mv_um: float, vov_v: float, sigma: float) -> float:
    if sigma <= 0:
        raise SlidesError(f"sigma must be above zero, not {sigma}")
    term = a_beta_pct_um**2 + (2 * a_vt_mv_um / (vov_v * 1000) * 100) ** 2
    return term / (sigma * 100) ** 2


def implied_beta(current_a: float, squares: float, vov_v: float) -> float:
    # square law of the slides, W/L = 2 I / (beta Vov^2)
    if min(current_a, squares, vov_v) <= 0:
        raise SlidesError("current, W/L and overdrive must be positive")
    return 2 * current_a / (squares * vov_v**2)


def nearest_grid(rows: np.ndarray, width_um: float, length_um: float) -> tuple[float, float]:
    widths = np.unique(rows["w_um"])
    lengths = np.unique(rows["l_um"])
    return float(widths[np.argmin(abs(widths - width_um))]), float(lengths[np.argmin(abs(lengths - length_um))])


def square_column(rows: np.ndarray, width_um: float, length_um: float) -> tuple[np.ndarray, np.ndarray]:
    chosen = rows[np.isclose(rows["w_um"], width_um, atol=1e-6) & np.isclose(rows["l_um"], length_um, atol=1e-6)]
    chosen = np.sort(chosen, order="vov_v")
    return chosen["vov_v"], chosen["id_per_square_a"]


def current_at(vov: np.ndarray, per_square: np.ndarray, squares: float, vov_v: float) -> float:
    if not vov[0] <= vov_v <= vov[-1]:
        raise SlidesError(f"Vov {vov_v} V is outside the table ({vov[0]} to {vov[-1]} V)")
    return float(np.exp(np.interp(vov_v, vov, np.log(per_square)))) * squares


def overdrive_at(vov: np.ndarray, per_square: np.ndarray, squares: float, current_a: float) -> float:
    target = np.log(current_a / squares)
    logs = np.log(per_square)
    if not np.all(np.diff(logs) > 0) or not logs[0] <= target <= logs[-1]:
        raise SlidesError(f"{current_a:g} A at W/L {squares:g} lies outside the table or the table is not monotonic")
    return float(np.interp(target, logs, vov))


def nine_bit_target(design: NineBit = NineBit()) -> tuple[float, float, float]:
    dnl = matching.dnl_bound(design.dnl_budget_lsb, design.dnl_sigmas, design.carry_units)
    inl = matching.inl_yield_bound(design.inl_budget_lsb, design.inl_miss_per_sample, design.units)
    return dnl, inl, matching.sigma_target(dnl, inl)


def nine_bit_unit(table: dict, fit: dict, sigma: float, current_a: float, min_vov_v: float, design: NineBit = NineBit()) -> dict:
    points = []
    for length in sorted(table):
        try:
            points.append(at_current(table, length, current_a))
        except MeasurementError:
            continue
    if len(points) < 2:
        raise SlidesError(f"the table reaches {current_a:g} A at fewer than two lengths")

    longest = min(design.max_length_um, max(point.length_um for point in points))
    lengths = [length for length in length_grid(MIN_LENGTH_UM, longest) if along_length(points, length, "vov") >= min_vov_v]
    if not lengths:
        return {"carries": False, "longest_um": longest, "chosen": None}

    def sigma_at(length):
        return single_sigma(fit, PMOS, design.width_um, length, along_length(points, length, "vov"))

    for length in lengths:
        if sigma_at(length) <= sigma:
            return {"carries": True, "shortest_um": lengths[0], "chosen": (design.width_um, length, along_length(points, length, "vov"), sigma_at(length))}

    last = lengths[-1]
    vov = along_length(points, last, "vov")
    needed = single_sigma(fit, PMOS, 1.0, 1.0, vov) ** 2 / sigma**2
    return {
        "carries": True,
        "shortest_um": lengths[0],
        "chosen": None,
        "best": (design.width_um, last, vov, sigma_at(last)),
        "needed_area_um2": needed,
    }


def slides_example(tables_dir: Path = DEFAULT_TABLES, slides: Slides = Slides(), design: NineBit = NineBit()) -> list[Row]:
    tables_dir = Path(tables_dir)
    table_path = tables_dir / "pfet_g5v0d10v5_tt.csv"
    fit = read_fit(tables_dir / "mismatch_fit.csv")
    rows = read_table(table_path)
    width, length = slides.size_um
    squares = slides.ratio[0] / slides.ratio[1]
    if not math.isclose(width / length, squares, rel_tol=1e-9):
        raise SlidesError(f"the slides' size {width}/{length} um does not have their ratio {slides.ratio[0]}/{slides.ratio[1]}")

    # slides' own figures
    unit_sigma = slides.msb_error * math.sqrt(2 ** (slides.bits - 1))
    their_sigma = slides_sigma(slides.a_beta_pct_um, slides.a_vt_mv_um, slides.vov_v, width, length)
    their_area = slides_area(slides.a_beta_pct_um, slides.a_vt_mv_um, slides.vov_v, unit_sigma)
    their_beta = implied_beta(slides.lsb_current_a, squares, slides.vov_v)

    # sky130 pmos, scaled by squares from the nearest grid point
    grid_w, grid_l = nearest_grid(rows, width, length)
    vov, per_square = square_column(rows, grid_w, grid_l)
    current_at_vov = current_at(vov, per_square, squares, slides.vov_v)
    vov_at_current = overdrive_at(vov, per_square, squares, slides.lsb_current_a)
    beta = implied_beta(slides.lsb_current_a, squares, vov_at_current)
    shorter = sorted(length for length in np.unique(rows["l_um"]) if length < grid_l)[-1]
    short_vov, short_per_square = square_column(rows, grid_w, shorter)
    spread = current_at(short_vov, short_per_square, 1.0, slides.vov_v) / current_at(vov, per_square, 1.0, slides.vov_v) - 1

    pair_beta = fit[PMOS]["a_beta_pair"] * 100
    pair_vt = a_vt_at(fit, PMOS, slides.vov_v) * 1000
    sigma_at_slides_vov = single_sigma(fit, PMOS, width, length, slides.vov_v)
    sigma_at_own_vov = single_sigma(fit, PMOS, width, length, vov_at_current)
    fit_area = single_sigma(fit, PMOS, 1.0, 1.0, slides.vov_v) ** 2 / unit_sigma**2

    dnl, inl, target = nine_bit_target(design)
    table = characterised_table(table_path, design.width_um)
    own = nine_bit_unit(table, fit, target, slides.lsb_current_a, slides.min_vov_v, design)

    grid_note = (
        f"{width:g}/{length:g} um is off the table's grid (W 0.42 and 4 um, L up to 20 um), so id per square is taken "
        f"at the nearest point, {grid_w:g}/{grid_l:g} um, and scaled by W/L; id per square at {shorter:g} um differs by {spread * 100:+.1f} %"
    )
    if own["chosen"]:
        w_own, l_own, vov_own, sigma_own = own["chosen"]
        own_text = f"{w_own:g}/{l_own:g} um, Vov {vov_own * 1000:.0f} mV, sigma_u {sigma_own * 100:.3f} %"
        own_reason = f"first length at W = {design.width_um} um meeting sigma_u {target * 100:.3f} % with Vov >= {slides.min_vov_v * 1000:.0f} mV"
    elif own["carries"]:
        w_best, l_best, vov_best, sigma_best = own["best"]
        kept_l = math.sqrt(own["needed_area_um2"] * l_best / w_best)
        own_text = f"none up to L = {l_best:g} um at W = {w_best:g} um"
        own_reason = (
            f"the PMOS carries {slides.lsb_current_a * 1e9:g} nA at Vov >= {slides.min_vov_v * 1000:.0f} mV from L = {own['shortest_um']:g} um, "
            f"but {w_best:g}/{l_best:g} um at {vov_best * 1000:.0f} mV gives sigma_u {sigma_best * 100:.2f} % against {target * 100:.3f} %. "
            f"The fit needs W*L = {own['needed_area_um2']:.0f} um2 there, which at the same W/L is "
            f"{own['needed_area_um2'] / kept_l:.2f}/{kept_l:.1f} um, past the table's L range"
        )
    else:
        own_text = f"none, Vov < {slides.min_vov_v * 1000:.0f} mV up to L = {own['longest_um']:g} um"
        own_reason = f"the PMOS cannot carry {slides.lsb_current_a * 1e9:g} nA at that overdrive within the table's L range at W = {design.width_um} um"

    return [
        Row("technology", f"{slides.technology} (comparison table, this work)", "SKY130 pfet_g5v0d10v5, tt, 27 C", "different process"),
        Row("resolution of the array", f"{slides.bits} bits ({SLIDE_I})", f"{slides.bits} bits", "same target"),
        Row("LSB current", f"{slides.lsb_current_a * 1e9:g} nA ({SLIDE_II})", f"{slides.lsb_current_a * 1e9:g} nA", "same target"),
        Row("overdrive floor", f">= {slides.min_vov_v * 1000:.0f} mV ({SLIDE_II})", f">= {slides.min_vov_v * 1000:.0f} mV", "same target"),
        Row(
            "matching bound",
            f"dI_MSB <= 1/3 2^-9 = {slides.msb_error * 100:.3f} % ({SLIDE_I})",
            f"sigma_u <= {target * 100:.3f} % (DNL {dnl * 100:.3f} %, INL yield {inl * 100:.3f} %)",
            f"binary array; dogleg holds the {design.carry_units}-unit midscale carry to {design.dnl_budget_lsb} LSB at {design.dnl_sigmas:g} sigma and INL to "
            f"{design.inl_budget_lsb} LSB at {design.inl_miss_per_sample * 100:g} % per sample; read as sigma_u the slides' bound is "
            f"{unit_sigma * 100:.3f} % (256-unit MSB, dogleg's reading)",
        ),
        Row(
            "A_beta, PMOS",
            f"{slides.a_beta_pct_um:g} % um ({SLIDE_I})",
            f"{pair_beta:.3f} % um pair, {pair_beta / math.sqrt(2):.3f} % um per device",
            "different process; the fit is on pairs, and the slides do not say whether theirs are pair or device constants",
        ),
        Row(
            "A_vt, PMOS",
            f"{slides.a_vt_mv_um:g} mV um ({SLIDE_I})",
            f"{pair_vt:.2f} mV um pair, {pair_vt / math.sqrt(2):.2f} mV um per device, at {slides.vov_v * 1000:.0f} mV",
            "different process; the fit gives A_vt at each overdrive",
        ),
        Row(
            "unit W/L ratio",
            f"{slides.ratio[0]}/{slides.ratio[1]} at Vov {slides.vov_v * 1000:.0f} mV ({SLIDE_II})",
            f"{slides.ratio[0]}/{slides.ratio[1]} carries {current_at_vov * 1e9:.1f} nA at {slides.vov_v * 1000:.0f} mV, "
            f"{slides.lsb_current_a * 1e9:g} nA needs Vov {vov_at_current * 1000:.0f} mV",
            grid_note,
        ),
        Row(
            "unit size",
            f"{width:g}/{length:g} um, W*L {width * length:g} um2 ({SLIDE_II})",
            f"off the table's grid, nearest {grid_w:g}/{grid_l:g} um",
            "1/80 is the ratio of the 0.5/40 um device, not a second size",
        ),
        Row(
            "beta = mu0 Cox",
            f"{their_beta * 1e6:.1f} uA/V2 (from their W/L, current and Vov)",
            f"{beta * 1e6:.1f} uA/V2 (square law at the table's Vov)",
            "different process; dogleg's value is the square-law beta that gives the table's current at that overdrive",
        ),
        Row(
            "sigma_u of the 0.5/40 um unit",
            f"{their_sigma * 100:.3f} % (their expression and constants at {slides.vov_v * 1000:.0f} mV)",
            f"{sigma_at_slides_vov * 100:.3f} % at {slides.vov_v * 1000:.0f} mV, {sigma_at_own_vov * 100:.3f} % at {vov_at_current * 1000:.0f} mV",
            f"the fit's constants, pair halved to one device. With the slides' constants as printed their unit lands at "
            f"{their_sigma * 100:.3f} %, next to the {unit_sigma * 100:.3f} % that the 256-unit reading of their bound gives",
        ),
        Row(
            f"W*L for sigma_u {unit_sigma * 100:.3f} %",
            f"{their_area:.1f} um2 (their expression at {slides.vov_v * 1000:.0f} mV)",
            f"{fit_area:.1f} um2 (fit at {slides.vov_v * 1000:.0f} mV)",
            "different mismatch constants",
        ),
        Row(f"dogleg's own {slides.bits}-bit unit", "-", own_text, own_reason),
    ]


def format_table(rows: list[Row]) -> str:
    headings = Row("quantity", "slides", "dogleg", "reason")
    widths = [max(len(getattr(row, field)) for row in [headings] + rows) for field in ("quantity", "slides", "dogleg")]
    lines = []
    for row in [headings] + rows:
        cells = [getattr(row, field).ljust(width) for field, width in zip(("quantity", "slides", "dogleg"), widths)]
        lines.append("  ".join(cells + [row.reason]).rstrip())
    return "\n".join(lines)


def main() -> int:
    print(f"{SOURCE}, slides {SLIDE_I} and {SLIDE_II}, rerun with the fitted SKY130 constants")
    print(format_table(slides_example()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
