import math
import re
from pathlib import Path

import numpy as np

BITS = 8
LSB_BITS = 4
CODES = 2**BITS
TOP_CODE = CODES - 1
MSB_STEP = 2**LSB_BITS
MSB_CELLS = CODES // MSB_STEP - 1
# each LSB alone, all LSBs, then each MSB cell added in turn
WEIGHT_CODES = ((0,) + tuple(1 << bit for bit in range(LSB_BITS)) + (MSB_STEP - 1,)
                + tuple(MSB_STEP * step for step in range(1, MSB_CELLS + 1)) + (TOP_CODE,))
# index, then code, IOUTP and IOUTN, with the sweep value first in a dc plot
ROW = re.compile(r"^\s*(\d+)(?:\s+\S+)?\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


class LinearityError(ValueError):
    pass


def read_currents(path) -> dict[int, tuple[float, float]]:
    # an ngspice `print code ioutp ioutn > file` table
    path = Path(path)
    if not path.is_file():
        raise LinearityError(f"{path}: no current table; the bench did not write it")
    rows = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = ROW.match(line)
        if not match:
            continue
        try:
            code, positive, negative = (float(text) for text in match.groups()[1:])
        except ValueError:
            raise LinearityError(f"{path} line {number}: {line.strip()!r} is not three numbers") from None
        if not all(math.isfinite(value) for value in (code, positive, negative)):
            raise LinearityError(f"{path} line {number}: a value is not finite")
        if code != round(code) or not 0 <= code < CODES:
            raise LinearityError(f"{path} line {number}: code {code} is not a whole number from 0 to {CODES - 1}")
        if int(code) in rows:
            raise LinearityError(f"{path} line {number}: code {int(code)} appears twice")
        rows[int(code)] = (positive, negative)
    if not rows:
        raise LinearityError(f"{path}: no rows of code, IOUTP and IOUTN")
    return rows


def transfer(rows: dict, codes=range(CODES)) -> tuple[np.ndarray, np.ndarray]:
    missing = [code for code in codes if code not in rows]
    if missing:
        raise LinearityError(f"{len(missing)} codes missing, the first {missing[0]}")
    positive = np.array([rows[code][0] for code in codes])
    negative = np.array([rows[code][1] for code in codes])
    return positive, negative


def endpoint_errors(curve) -> tuple[np.ndarray, np.ndarray]:
    # DNL and INL in LSB against the line through the first and last code
    curve = np.asarray(curve, dtype=float)
    if curve.ndim != 1 or len(curve) < 3:
        raise LinearityError("a transfer curve needs at least three codes")
    lsb = (curve[-1] - curve[0]) / (len(curve) - 1)
    if not lsb > 0:
        raise LinearityError(f"the curve does not rise from its first to its last code (LSB {lsb:.4g})")
    dnl = np.diff(curve) / lsb - 1
    inl = (curve - curve[0]) / lsb - np.arange(len(curve))
    return dnl, inl


def largest(values) -> float:
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise LinearityError("nothing to take the largest of")
    return float(np.max(np.abs(values)))


def both_outputs(positive, negative) -> dict:
    # IOUTN carries the top code minus the code, so its curve is read backwards
    dnl_p, inl_p = endpoint_errors(positive)
    dnl_n, inl_n = endpoint_errors(np.asarray(negative, dtype=float)[::-1])
    figures = {
        "dnl_p_lsb": largest(dnl_p),
        "inl_p_lsb": largest(inl_p),
        "dnl_n_lsb": largest(dnl_n),
        "inl_n_lsb": largest(inl_n),
    }
    figures["dnl_max_lsb"] = max(figures["dnl_p_lsb"], figures["dnl_n_lsb"])
    figures["inl_max_lsb"] = max(figures["inl_p_lsb"], figures["inl_n_lsb"])
    return figures


def cell_weights(rows: dict) -> tuple[dict, dict]:
    positive, negative = transfer(rows, WEIGHT_CODES)
    at = dict(zip(WEIGHT_CODES, zip(positive, negative)))

    weights_p, weights_n = {}, {}
    for bit in range(LSB_BITS):
        code = 1 << bit
        weights_p[f"lsb{bit}"] = at[code][0] - at[0][0]
        weights_n[f"lsb{bit}"] = at[0][1] - at[code][1]
    for step in range(1, MSB_CELLS + 1):
        weights_p[f"msb{step - 1}"] = at[MSB_STEP * step][0] - at[MSB_STEP * (step - 1)][0]
        weights_n[f"msb{step - 1}"] = at[MSB_STEP * (step - 1)][1] - at[MSB_STEP * step][1]
    return weights_p, weights_n


def superposed(offset: float, weights: dict) -> np.ndarray:
    curve = np.empty(CODES)
    for code in range(CODES):
        total = offset + sum(weights[f"lsb{bit}"] for bit in range(LSB_BITS) if code >> bit & 1)
        total += sum(weights[f"msb{step}"] for step in range(code >> LSB_BITS))
        curve[code] = total
    return curve


def weights_figures(rows: dict, nominal_full_scale_ua: float | None = None) -> dict:
    weights_p, weights_n = cell_weights(rows)
    positive = superposed(rows[0][0], weights_p)
    negative = rows[0][1] - (superposed(0.0, weights_n))
    figures = both_outputs(positive, negative)
    figures["inl_within_1lsb"] = 1.0 if figures["inl_max_lsb"] <= 1.0 else 0.0
    figures["full_scale_p_ua"] = rows[TOP_CODE][0] * 1e6
    figures["full_scale_n_ua"] = rows[0][1] * 1e6
    full_scale(figures, nominal_full_scale_ua)
    # the measured codes 15 and 255 against their superposition, a check on the method
    figures["superposition_error_lsb"] = max(
        abs(positive[code] - rows[code][0]) / ((positive[-1] - positive[0]) / TOP_CODE)
        for code in (MSB_STEP - 1, TOP_CODE)
    )
    for name, value in weights_p.items():
        figures[f"cell_{name}_ua"] = value * 1e6
    return figures


def further(first: float, second: float, centre: float) -> float:
    return first if abs(first - centre) >= abs(second - centre) else second


def full_scale(figures: dict, nominal_ua: float | None):
    # full_scale_ua, the output further from nominal, is given only against a nominal
    if nominal_ua is None:
        return
    if not 0 < nominal_ua < math.inf:
        raise LinearityError(f"nominal full scale of {nominal_ua} uA is not a positive current")
    figures["full_scale_ua"] = further(figures["full_scale_p_ua"], figures["full_scale_n_ua"], nominal_ua)


def static_figures(rows: dict, nominal_full_scale_ua: float | None = None) -> dict:
    positive, negative = transfer(rows)
    figures = both_outputs(positive, negative)
    figures["full_scale_p_ua"] = positive[-1] * 1e6
    figures["full_scale_n_ua"] = negative[0] * 1e6
    full_scale(figures, nominal_full_scale_ua)
    return figures
