import os
import re
from dataclasses import dataclass
from pathlib import Path

PMOS = "sky130_fd_pr__pfet_g5v0d10v5"
NMOS = "sky130_fd_pr__nfet_g5v0d10v5"

MIN_WIDTH_UM = 0.42
MIN_LENGTH_UM = 0.5
GRID_UM = 0.01


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    avdd: float
    temperature: float
    # the characterised corner whose device tables serve this one
    table: str = ""

    def __post_init__(self):
        if not self.table:
            object.__setattr__(self, "table", self.name)


# the corners of the committed device tables under data/characterisation; a design's own
# corners come from its specification and read the table of the same process and temperature
CHARACTERISED_CORNERS = (
    Corner("tt", "tt", 3.3, 27.0),
    Corner("ss_hot", "ss", 2.97, 125.0),
    Corner("ff_cold", "ff", 3.63, -40.0),
    Corner("sf", "sf", 3.3, 27.0),
    Corner("fs", "fs", 3.3, 27.0),
)


def characterised_corner(name: str) -> Corner:
    return find_corner(CHARACTERISED_CORNERS, name)


def find_corner(corners, name: str) -> Corner:
    for candidate in corners:
        if candidate.name == name:
            return candidate
    raise KitError(f"unknown corner {name!r}, expected one of {[c.name for c in corners]}")


def corners_of(sizing: dict) -> tuple[Corner, ...]:
    """The design's corners as sizing.json carries them."""
    entries = sizing.get("corners") if isinstance(sizing, dict) else None
    if not isinstance(entries, list) or not entries:
        raise KitError("sizing has no corners; run `dogleg size` on a specification")
    corners = []
    for index, entry in enumerate(entries):
        try:
            corners.append(Corner(str(entry["name"]), str(entry["process"]), float(entry["avdd_v"]),
                                  float(entry["temperature_c"]), str(entry["table"])))
        except (KeyError, TypeError, ValueError) as error:
            raise KitError(f"sizing corner {index} is garbled ({error!r})") from None
    return tuple(corners)


def nominal_of(sizing: dict) -> Corner:
    try:
        name = sizing["nominal_corner"]
    except (KeyError, TypeError):
        raise KitError("sizing has no nominal_corner; run `dogleg size` on a specification") from None
    return find_corner(corners_of(sizing), name)


def corner_entry(where: Corner) -> dict:
    return {"name": where.name, "process": where.process, "avdd_v": where.avdd,
            "temperature_c": where.temperature, "table": where.table}


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"


def model_library() -> Path:
    return pdk_root() / "libs.tech/combined/sky130.lib.spice"


def global_model_file() -> Path:
    return pdk_root() / "libs.tech/combined/continuous/models_global.spice"


def mismatch_constant(device: str, model_file: Path | None = None) -> float:
    # per device, in V*um
    model_file = Path(model_file) if model_file else global_model_file()
    key = f"sw_mm_vth0_{device}"
    if not model_file.is_file():
        raise KitError(f"model file {model_file} not found, it should define {key}")

    pattern = re.compile(rf"(?<![\w]){re.escape(key)}\s*=\s*([^\s;]*)")
    texts = []
    for line in model_file.read_text(errors="replace").splitlines():
        if line.lstrip().startswith("*"):
            continue
        texts += pattern.findall(line.split(";", 1)[0])

    if not texts:
        raise KitError(f"{key} is not defined in {model_file}")
    if len(set(texts)) > 1:
        raise KitError(f"{key} has conflicting values {texts} in {model_file}")
    try:
        value = float(texts[0])
    except ValueError:
        raise KitError(f"{key} = {texts[0]!r} in {model_file} is not a number") from None
    if not 0 < value < 1:
        raise KitError(f"{key} = {value} in {model_file} is outside 0 to 1 V*um")
    return value
