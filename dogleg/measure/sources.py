import math
from pathlib import Path

import numpy as np

from dogleg.measure import linearity
from dogleg.ngspice import NgspiceError, read_values

MSB_CELLS = linearity.MSB_CELLS
LSB_BITS = tuple(reversed(range(linearity.LSB_BITS)))
CELL_UNITS = linearity.MSB_STEP
# the reference bank of 8 units, whose current the benches print as reference
REFERENCE = "reference"
REFERENCE_UNITS = 8


class SourcesError(ValueError):
    pass


def names() -> list[str]:
    return [f"cell{index}" for index in range(MSB_CELLS)] + [f"lsb{bit}" for bit in LSB_BITS]


def units(name: str) -> int:
    return CELL_UNITS if name.startswith("cell") else 2 ** int(name.removeprefix("lsb"))


def require(currents: dict[str, float], wanted: list[str]) -> None:
    missing = [name for name in wanted if name not in currents]
    if missing:
        raise SourcesError(f"no current for {', '.join(missing)}")


def read_sources(path) -> dict[str, float]:
    # the bench's `print cell0 .. lsb0 > sources.txt` and the reference bank's current, in amperes
    path = Path(path)
    if not path.is_file():
        raise SourcesError(f"{path}: no source currents; the bench did not write them")
    try:
        values = read_values(path.read_text(errors="replace"), names() + [REFERENCE], str(path))
    except NgspiceError as error:
        raise SourcesError(str(error)) from None
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise SourcesError(f"{path}: {name} = {value!r} is not a positive current")
    return values


def per_unit(currents: dict[str, float]) -> dict[str, float]:
    """Each cell's current over its unit count, in uA."""
    require(currents, names())
    return {f"{name}_per_unit_ua": currents[name] / units(name) * 1e6 for name in names()}


def figures(currents: dict[str, float]) -> dict[str, float]:
    require(currents, names())
    total_units = linearity.TOP_CODE
    unit = sum(currents[name] for name in names()) / total_units
    errors = {name: currents[name] / unit - units(name) for name in names()}
    worst = max(errors, key=lambda name: abs(errors[name]))

    # the transfer curve with the MSB cells taken in select order
    msb = np.concatenate([[0.0], np.cumsum([currents[f"cell{index}"] for index in range(MSB_CELLS)])])
    curve = np.array([msb[code >> linearity.LSB_BITS] + sum(currents[f"lsb{bit}"] for bit in LSB_BITS if code >> bit & 1)
                      for code in range(linearity.CODES)])
    dnl, inl = linearity.endpoint_errors(curve)
    def spread(chosen):
        per_unit = [currents[name] / units(name) for name in chosen]
        return (max(per_unit) - min(per_unit)) / unit * 100

    return {
        "unit_current_ua": unit * 1e6,
        "per_unit_spread_pct": spread(names()),
        "msb_spread_pct": spread([name for name in names() if name.startswith("cell")]),
        "cell_error_max_lsb": abs(errors[worst]),
        "cell_error_worst": names().index(worst),
        "inl_max_lsb": linearity.largest(inl),
        "dnl_max_lsb": linearity.largest(dnl),
    }


def against_reference(currents: dict[str, float]) -> dict[str, float]:
    """The MSB cells' mean unit current against the reference bank's unit current, in %."""
    msb = [f"cell{index}" for index in range(MSB_CELLS)]
    require(currents, msb + [REFERENCE])
    reference = currents[REFERENCE]
    if not (math.isfinite(reference) and reference > 0):
        raise SourcesError(f"{REFERENCE} = {reference!r} is not a positive current")
    mean = sum(currents[name] for name in msb) / (len(msb) * CELL_UNITS)
    return {"msb_against_reference_pct": (mean / (reference / REFERENCE_UNITS) - 1) * 100}
