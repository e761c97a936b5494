import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from dogleg.sizing.kit import pdk_root

RELATIVE_EDGE = 1e-9

MODEL_LIMITS = ("lmin", "lmax", "wmin", "wmax")


class BinError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bin:
    name: str
    length_min_um: float
    length_max_um: float
    width_min_um: float
    width_max_um: float

    def holds(self, width_um: float, length_um: float) -> bool:
        return inside(length_um, self.length_min_um, self.length_max_um) and inside(
            width_um, self.width_min_um, self.width_max_um
        )


def fet_model_file() -> Path:
    return pdk_root() / "libs.tech/combined/continuous/models_fet.spice"


def short_name(device: str) -> str:
    return device.split("__")[-1]


def close(value: float, edge: float) -> bool:
    return abs(value - edge) <= RELATIVE_EDGE * abs(edge)


def inside(value: float, low: float, high: float) -> bool:
    # the installed ngspice bins on low <= value < high, so a device exactly
    # on the top edge of the last bin finds no model at all
    return (value > low or close(value, low)) and value < high and not close(value, high)


def model_name(text: str, device: str, path: Path) -> str:
    section = re.search(rf"^\.subckt\s+{re.escape(device)}\b(.*?)^\.ends\b", text, re.M | re.S | re.I)
    if section is None:
        raise BinError(f"{device} has no subcircuit in {path}")
    instance = re.search(r"^M\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", section.group(1), re.M | re.I)
    if instance is None:
        raise BinError(f"the {device} subcircuit in {path} has no transistor line")
    return instance.group(1)


@lru_cache(maxsize=None)
def read_bins(device: str, path: Path | None = None) -> tuple[Bin, ...]:
    path = Path(path) if path else fet_model_file()
    if not path.is_file():
        raise BinError(f"model file {path} not found, it should hold the bins of {device}")
    text = path.read_text(errors="replace")
    model = model_name(text, device, path)

    found = []
    card = re.compile(rf"^\.model\s+({re.escape(model)}\.\d+)\s+\w+[^\n]*\n((?:\+[^\n]*\n?)+)", re.M | re.I)
    for match in card.finditer(text):
        limits = {}
        for key in MODEL_LIMITS:
            value = re.search(rf"\b{key}\s*=\s*([^\s]+)", match.group(2), re.I)
            if value is None:
                raise BinError(f"{match.group(1)} in {path} has no {key}")
            try:
                limits[key] = float(value.group(1)) * 1e6
            except ValueError:
                raise BinError(f"{key} = {value.group(1)!r} of {match.group(1)} in {path} is not a number") from None
        found.append(Bin(match.group(1), limits["lmin"], limits["lmax"], limits["wmin"], limits["wmax"]))

    if not found:
        raise BinError(f"no bins of {model} for {device} in {path}")
    return tuple(found)


def shown(value: float, limit: float) -> str:
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    if float(text) == round(limit, 3):
        text = f"{value:.6g}"
    return text


def check_point(device: str, w_um: float, l_um: float, path: Path | None = None) -> Bin:
    found = read_bins(device, path)
    name = short_name(device)
    length_low = min(item.length_min_um for item in found)
    length_high = max(item.length_max_um for item in found)
    width_low = min(item.width_min_um for item in found)
    width_high = max(item.width_max_um for item in found)

    if l_um < length_low and not close(l_um, length_low):
        raise BinError(
            f"L = {shown(l_um, length_low)} um is below the kit's smallest length {length_low:g} um for {name}"
        )
    if l_um > length_high or close(l_um, length_high):
        raise BinError(
            f"L = {shown(l_um, length_high)} um is not below the kit's length limit {length_high:g} um for {name}"
        )
    if w_um < width_low and not close(w_um, width_low):
        raise BinError(f"W = {shown(w_um, width_low)} um is below the kit's smallest width {width_low:g} um for {name}")
    if w_um > width_high or close(w_um, width_high):
        raise BinError(
            f"W = {shown(w_um, width_high)} um is not below the kit's width limit {width_high:g} um for {name}"
        )

    for item in found:
        if item.holds(w_um, l_um):
            return item
    raise BinError(f"no bin of {name} holds W = {w_um:g} um, L = {l_um:g} um")
