import math
import os
import operator
import re
import tomllib
from dataclasses import asdict, dataclass, field, fields, replace
from pathlib import Path

from dogleg.sizing.kit import CHARACTERISED_CORNERS, MIN_LENGTH_UM, NMOS, PMOS, Corner, model_library

# a design whose name has a limits file here is held to it
LOCK_DIR = Path("signoff")
# the one architecture dogleg builds today: 8 bits, 4 unary MSBs over 4 binary LSBs
BITS = 8
MSB_BITS = 4
DESIGN_NAME = re.compile(r"[a-z][a-z0-9_]{0,31}")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
KITS = {"sky130": {"pmos": PMOS, "nmos": NMOS, "models": model_library}}
BOUNDS = (
    ("above", operator.gt),
    ("at_least", operator.ge),
    ("below", operator.lt),
    ("at_most", operator.le),
)
TOML_TYPES = {bool: "boolean", int: "integer", float: "float", str: "string", dict: "table", list: "array"}


class SpecError(ValueError):
    def __init__(self, path, key: str | None, message: str):
        self.path = Path(path)
        self.key = key
        where = f"{path}: {key}" if key else str(path)
        super().__init__(f"{where}: {message}")


def ranged(**bounds):
    return field(metadata=bounds)


def choice(*values):
    return field(metadata={"choices": values})


def optional():
    return field(default=None, metadata={"optional": True})


@dataclass(frozen=True)
class DesignSpec:
    name: str
    # a limits file, relative to the specification's folder
    limits: str | None = optional()


@dataclass(frozen=True)
class KitSpec:
    name: str
    pmos: str
    nmos: str


@dataclass(frozen=True)
class Converter:
    bits: int
    msb_bits: int = ranged(at_least=1)
    msb_coding: str = choice("unary")
    lsb_bits: int = ranged(at_least=1)
    lsb_coding: str = choice("binary")
    unit_current_ua: float = ranged(above=0)
    full_scale_ua: float = ranged(above=0)
    reference_current_ua: float = ranged(above=0)
    reference_units: int = ranged(at_least=1)
    cell_units: int = ranged(at_least=1)

    @property
    def units(self) -> int:
        return 2**self.bits - 1


@dataclass(frozen=True)
class Load:
    resistance_ohm: float = ranged(above=0)
    capacitance_pf: float = ranged(above=0)


@dataclass(frozen=True)
class Supply:
    avdd_v: float = ranged(at_least=1.0, at_most=5.5)
    current_limit_ua: float = ranged(above=0)
    # the bias branches and the amplifier, above the reference current
    bias_allotment_ua: float = ranged(above=0)


@dataclass(frozen=True)
class CornerSpec:
    name: str
    process: str = choice(*PROCESSES)
    avdd_v: float = ranged(at_least=1.0, at_most=5.5)
    temperature_c: float = ranged(at_least=-55.0, at_most=150.0)


@dataclass(frozen=True)
class Mismatch:
    samples: int = ranged(at_least=1)


@dataclass(frozen=True)
class Dnl:
    budget_lsb: float = ranged(above=0)
    sigmas: float = ranged(above=0)


@dataclass(frozen=True)
class Inl:
    budget_lsb: float = ranged(above=0)
    miss_per_sample: float = ranged(above=0, below=1)


@dataclass(frozen=True)
class FullScale:
    limit_pct: float = ranged(above=0, below=100)
    mismatch_sigmas: float = ranged(above=0)
    output_impedance_pct: float = ranged(at_least=0)
    avdd_drop_pct: float = ranged(at_least=0)
    amplifier_offset_pct: float = ranged(at_least=0)


@dataclass(frozen=True)
class OutputImpedance:
    allotment_lsb: float = ranged(above=0)


@dataclass(frozen=True)
class Settling:
    limit_ns: float = ranged(above=0)
    accuracy_lsb: float = ranged(above=0)
    decoder_delay_ns: float = ranged(at_least=0)
    bias_recovery_ns: float = ranged(at_least=0)
    # wiring on each output, above the cells' drains
    wiring_allowance_pf: float = ranged(at_least=0)


@dataclass(frozen=True)
class Area:
    limit_um2: float = ranged(above=0)


@dataclass(frozen=True)
class Switch:
    min_length_um: float = ranged(above=0)


@dataclass(frozen=True)
class Headroom:
    margin_per_device_v: float = ranged(at_least=0)


SECTIONS = {
    "design": DesignSpec,
    "kit": KitSpec,
    "converter": Converter,
    "load": Load,
    "supply": Supply,
    "mismatch": Mismatch,
    "dnl": Dnl,
    "inl": Inl,
    "full_scale": FullScale,
    "output_impedance": OutputImpedance,
    "settling": Settling,
    "area": Area,
    "switch": Switch,
    "headroom": Headroom,
}


@dataclass(frozen=True)
class Spec:
    path: Path
    design: DesignSpec
    kit: KitSpec
    converter: Converter
    load: Load
    supply: Supply
    corners: tuple[CornerSpec, ...]
    mismatch: Mismatch
    dnl: Dnl
    inl: Inl
    full_scale: FullScale
    output_impedance: OutputImpedance
    settling: Settling
    area: Area
    switch: Switch
    headroom: Headroom
    # the locked limits that the specification was held to, None where no lock applies
    lock: Path | None = None

    @property
    def lsb_charge_c(self) -> float:
        return self.converter.unit_current_ua * 1e-6 * self.load.resistance_ohm * self.load.capacitance_pf * 1e-12

    @property
    def rout_unit_min_ohm(self) -> float:
        # bow of N^2 R_L / (4 R_out) LSB for N units, held to the allotment
        units = self.converter.units
        return units**2 * self.load.resistance_ohm / (4 * self.output_impedance.allotment_lsb)


    @property
    def full_scale_output_v(self) -> float:
        return self.converter.full_scale_ua * 1e-6 * self.load.resistance_ohm

    @property
    def nominal(self) -> CornerSpec:
        return nominal_corner(self)


def load_spec(path, lock_dir=LOCK_DIR) -> Spec:
    """Read, check and, where a lock applies, hold a specification to its locked limits."""
    path = Path(path)
    spec = build_spec(path, read_toml(path))
    check_design(spec)
    check_kit(spec)
    check_corners(spec)
    lock = lock_path(spec, Path(lock_dir))
    if lock is not None:
        check_lock(spec, lock)
    return replace(spec, lock=lock)


def lock_path(spec: Spec, lock_dir: Path) -> Path | None:
    # the design's own lock applies whether or not the specification names it
    name = spec.design.name
    by_name = lock_dir / f"{name}.limits.toml"
    if spec.design.limits is None:
        return by_name if by_name.is_file() else None
    named = Path(os.path.normpath(spec.path.parent / spec.design.limits))
    if not named.is_file():
        raise SpecError(spec.path, "design.limits", f"locked limits {named} not found, the specification cannot be checked")
    if by_name.is_file() and named.resolve() != by_name.resolve():
        raise SpecError(spec.path, "design.limits", f"{named} is not {by_name}, which locks design {name}")
    return named


def nominal_corner(spec: Spec) -> CornerSpec:
    # the unit is sized at the typical process and the nominal supply
    for corner in spec.corners:
        if corner.process == "tt" and same(corner.avdd_v, spec.supply.avdd_v):
            return corner
    raise SpecError(spec.path, "corner", f"no tt corner at the nominal AVDD {spec.supply.avdd_v:g} V, "
                                         "the unit is sized at the typical corner")


def table_corner(corner: CornerSpec) -> Corner | None:
    for known in CHARACTERISED_CORNERS:
        if known.process == corner.process and same(known.temperature, corner.temperature_c):
            return known
    return None


def check_corners(spec: Spec):
    nominal_corner(spec)
    for corner in spec.corners:
        if table_corner(corner) is None:
            known = ", ".join(f"{where.process} at {where.temperature:g} C" for where in CHARACTERISED_CORNERS)
            raise SpecError(spec.path, f"corner.{corner.name}.temperature_c",
                            f"{corner.process} at {corner.temperature_c:g} C has no characterised device table "
                            f"(there are {known}); dogleg cannot size at this corner yet")


def kit_corners(spec: Spec) -> tuple[Corner, ...]:
    return tuple(Corner(corner.name, corner.process, corner.avdd_v, corner.temperature_c, table_corner(corner).name)
                 for corner in spec.corners)


def spec_entry(spec: Spec) -> dict:
    """The specification as sizing.json carries it, for the netlists, layouts and checks that follow."""
    entry = {name: asdict(getattr(spec, name)) for name in SECTIONS}
    entry["corners"] = [asdict(corner) for corner in spec.corners]
    entry["nominal_corner"] = spec.nominal.name
    entry["full_scale_output_v"] = spec.full_scale_output_v
    entry["file"] = str(spec.path)
    entry["lock"] = str(spec.lock) if spec.lock is not None else None
    return entry


def design_from_spec(spec: Spec):
    from dogleg.sizing.unit import Dac8

    return Dac8(
        name=spec.design.name,
        units=spec.converter.units,
        cell_units=2**spec.converter.lsb_bits,
        unit_current=spec.converter.unit_current_ua * 1e-6,
        dnl_budget_lsb=spec.dnl.budget_lsb,
        dnl_sigmas=spec.dnl.sigmas,
        inl_budget_lsb=spec.inl.budget_lsb,
        inl_miss_per_sample=spec.inl.miss_per_sample,
        rout_unit_min_mohm=spec.rout_unit_min_ohm / 1e6,
        corners=kit_corners(spec),
        nominal=spec.nominal.name,
        margin_per_device_v=spec.headroom.margin_per_device_v,
        full_scale_output_v=spec.full_scale_output_v,
        switch_length_um=spec.switch.min_length_um,
    )


def read_toml(path: Path) -> dict:
    try:
        text = path.read_bytes().decode("utf-8")
    except FileNotFoundError:
        raise SpecError(path, None, "file not found") from None
    except OSError as error:
        raise SpecError(path, None, f"cannot be read ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise SpecError(path, None, f"is not UTF-8 text ({error.reason} at byte {error.start})") from None

    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(path, None, f"is not valid TOML, {error}") from None


def build_spec(path: Path, document: dict) -> Spec:
    for name in document:
        if name not in SECTIONS and name != "corner":
            raise SpecError(path, name, f"unknown section, expected {', '.join([*SECTIONS, 'corner'])}")

    sections = {}
    for name, kind in SECTIONS.items():
        if name not in document:
            raise SpecError(path, name, "section missing")
        sections[name] = read_table(path, document[name], kind, name)
    return Spec(path=path, corners=read_corners(path, document), **sections)


def read_corners(path: Path, document: dict) -> tuple[CornerSpec, ...]:
    tables = document.get("corner")
    if tables is None:
        raise SpecError(path, "corner", "missing, at least one [[corner]] table is needed")
    if not isinstance(tables, list) or not tables:
        raise SpecError(path, "corner", "must be one or more [[corner]] tables")

    corners = []
    for index, table in enumerate(tables, 1):
        name = table.get("name") if isinstance(table, dict) else None
        key = f"corner.{name}" if isinstance(name, str) and name else f"corner[{index}]"
        corner = read_table(path, table, CornerSpec, key)
        if not corner.name:
            raise SpecError(path, f"{key}.name", "must not be empty")
        if corner.name in [earlier.name for earlier in corners]:
            raise SpecError(path, key, "corner named twice")
        corners.append(corner)
    return tuple(corners)


def read_table(path: Path, table, kind, key: str):
    if not isinstance(table, dict):
        raise SpecError(path, key, f"must be a table, got {describe(table)}")

    names = [item.name for item in fields(kind)]
    for name in table:
        if name not in names:
            raise SpecError(path, f"{key}.{name}", f"unknown key, {key} takes {', '.join(names)}")

    values = {}
    for item in fields(kind):
        if item.name not in table and item.metadata.get("optional"):
            continue
        if item.name not in table:
            raise SpecError(path, f"{key}.{item.name}", "key missing")
        values[item.name] = read_value(path, f"{key}.{item.name}", table[item.name], item)
    return kind(**values)


def read_value(path: Path, key: str, value, item):
    # TOML booleans are Python ints, so they are turned away before the number checks
    kind = str if item.metadata.get("optional") else item.type
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SpecError(path, key, f"must be a number, got {describe(value)}")
        value = float(value)
        if not math.isfinite(value):
            raise SpecError(path, key, f"must be finite, got {value}")
    elif kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise SpecError(path, key, f"must be an integer, got {describe(value)}")
    elif kind is str:
        if not isinstance(value, str):
            raise SpecError(path, key, f"must be a string, got {describe(value)}")
    else:
        raise TypeError(f"{key} has no reader for {item.type}")

    choices = item.metadata.get("choices")
    if choices is not None and value not in choices:
        raise SpecError(path, key, f"{value!r} is not one of {', '.join(choices)}")

    bounds = [(word, compare, item.metadata[word]) for word, compare in BOUNDS if word in item.metadata]
    if not all(compare(value, limit) for _, compare, limit in bounds):
        wanted = " and ".join(f"{word.replace('_', ' ')} {limit:g}" for word, _, limit in bounds)
        raise SpecError(path, key, f"{value:g} is out of range, it must be {wanted}")
    return value


def describe(value) -> str:
    kind = TOML_TYPES.get(type(value), type(value).__name__)
    shown = repr(value)
    if len(shown) > 40:
        shown = shown[:37] + "..."
    return f"{kind} {shown}"


def same(first: float, second: float) -> bool:
    return math.isclose(first, second, rel_tol=1e-9, abs_tol=1e-12)


def check_design(spec: Spec):
    path = spec.path
    converter = spec.converter

    # design
    if not DESIGN_NAME.fullmatch(spec.design.name):
        raise SpecError(path, "design.name", f"{spec.design.name!r} must be a lower-case name of letters, digits and "
                                             "underscores, up to 32 long, that starts with a letter")

    # converter: the keys of an architecture that dogleg cannot build yet
    if converter.bits != BITS:
        raise SpecError(path, "converter.bits", f"{converter.bits} bits cannot be built yet, dogleg builds {BITS} bits")
    if converter.msb_bits + converter.lsb_bits != converter.bits:
        raise SpecError(
            path,
            "converter.bits",
            f"{converter.bits} is not msb_bits + lsb_bits = {converter.msb_bits} + {converter.lsb_bits}",
        )
    if converter.msb_bits != MSB_BITS:
        raise SpecError(path, "converter.msb_bits", f"{converter.msb_bits} unary MSBs cannot be built yet, dogleg "
                                                     f"builds {MSB_BITS} unary MSBs over {BITS - MSB_BITS} binary LSBs")
    if converter.cell_units != 2**converter.lsb_bits:
        raise SpecError(
            path,
            "converter.cell_units",
            f"{converter.cell_units} is not 2^lsb_bits = {2**converter.lsb_bits}",
        )
    full_scale = converter.units * converter.unit_current_ua
    if not same(converter.full_scale_ua, full_scale):
        raise SpecError(
            path,
            "converter.full_scale_ua",
            f"{converter.full_scale_ua:g} is not {converter.units} units of "
            f"{converter.unit_current_ua:g} uA = {full_scale:g} uA",
        )
    reference = converter.reference_units * converter.unit_current_ua
    if not same(converter.reference_current_ua, reference):
        raise SpecError(
            path,
            "converter.reference_current_ua",
            f"{converter.reference_current_ua:g} is not {converter.reference_units} units of "
            f"{converter.unit_current_ua:g} uA = {reference:g} uA",
        )

    # supply: the output at the top of its window, the reference and the bias
    drawn = converter.full_scale_ua * (1 + spec.full_scale.limit_pct / 100) + converter.reference_current_ua \
        + spec.supply.bias_allotment_ua
    if drawn > spec.supply.current_limit_ua:
        raise SpecError(
            path,
            "supply.bias_allotment_ua",
            f"{spec.supply.bias_allotment_ua:g} uA with the reference and the output at +{spec.full_scale.limit_pct:g} % "
            f"makes {drawn:g} uA, above the {spec.supply.current_limit_ua:g} uA limit",
        )

    # budgets
    fixed = spec.full_scale.output_impedance_pct + spec.full_scale.avdd_drop_pct + spec.full_scale.amplifier_offset_pct
    if fixed >= spec.full_scale.limit_pct:
        raise SpecError(
            path,
            "full_scale.limit_pct",
            f"{spec.full_scale.limit_pct:g} leaves nothing for mismatch after {fixed:g} % of named allotments",
        )
    delays = spec.settling.decoder_delay_ns + spec.settling.bias_recovery_ns
    if delays >= spec.settling.limit_ns:
        raise SpecError(
            path,
            "settling.limit_ns",
            f"{spec.settling.limit_ns:g} leaves nothing for the load pole after "
            f"{delays:g} ns of decoder and bias delay",
        )
    if spec.switch.min_length_um < MIN_LENGTH_UM:
        raise SpecError(
            path,
            "switch.min_length_um",
            f"{spec.switch.min_length_um:g} is below the kit's shortest device, {MIN_LENGTH_UM} um",
        )


def check_kit(spec: Spec):
    path = spec.path
    kit = spec.kit
    if kit.name not in KITS:
        raise SpecError(
            path,
            "kit.name",
            f"{kit.name!r} is not a kit dogleg supports, expected one of {', '.join(KITS)}",
        )

    supported = KITS[kit.name]
    for role in ("pmos", "nmos"):
        device = getattr(kit, role)
        if device != supported[role]:
            raise SpecError(path, f"kit.{role}", f"{device!r} is not the {kit.name} device {supported[role]}")

    models = supported["models"]()
    if not models.is_file():
        raise SpecError(
            path,
            "kit.name",
            f"{kit.name!r} is not installed on this machine, {models} was not found (check PDK_ROOT)",
        )

    sections = set(re.findall(r"(?im)^\s*\.lib\s+(\S+)\s*$", models.read_text(errors="replace")))
    for corner in spec.corners:
        if corner.process not in sections:
            raise SpecError(
                path,
                f"corner.{corner.name}.process",
                f"{corner.process!r} has no .lib section in {models}",
            )


def read_lock(limits_path: Path) -> dict:
    try:
        text = limits_path.read_bytes().decode("utf-8")
    except FileNotFoundError:
        raise SpecError(limits_path, None, "locked limits not found, the specification cannot be checked") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SpecError(limits_path, None, f"locked limits cannot be read ({error})") from None

    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(limits_path, None, f"is not valid TOML, {error}") from None


def locked_row(lock: dict, limits_path: Path, name: str, unit: str | None = None) -> dict:
    rows = [row for row in lock.get("spec", []) if isinstance(row, dict) and row.get("name") == name]
    if len(rows) != 1:
        raise SpecError(limits_path, f"spec {name}", f"expected one locked row, found {len(rows)}")
    row = rows[0]
    if unit is not None and row.get("unit") != unit:
        raise SpecError(limits_path, f"spec {name}.unit", f"expected {unit!r}, found {row.get('unit')!r}")
    return row


def locked_number(row: dict, limits_path: Path, key: str) -> float:
    value = row.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(limits_path, f"spec {row['name']}.{key}", f"must be a number, got {describe(value)}")
    return float(value)


def check_lock(spec: Spec, limits_path: Path):
    path = spec.path
    lock = read_lock(limits_path)

    def disagree(key: str, ours, locked_key: str, locked):
        return SpecError(
            path,
            key,
            f"{ours} disagrees with {limits_path} {locked_key} = {locked}, "
            "the specification must carry the locked value",
        )

    # kit
    if lock.get("kit") != spec.kit.name:
        raise disagree("kit.name", repr(spec.kit.name), "kit", repr(lock.get("kit")))

    # corners
    locked_corners = lock.get("corner")
    if not isinstance(locked_corners, list) or not locked_corners:
        raise SpecError(limits_path, "corner", "no locked corners, the specification cannot be checked")
    ours = {corner.name: corner for corner in spec.corners}
    locked_names = [entry.get("name") for entry in locked_corners if isinstance(entry, dict)]
    for name in ours:
        if name not in locked_names:
            raise SpecError(
                path,
                f"corner.{name}",
                f"is not a corner of {limits_path}, which locks {', '.join(map(str, locked_names))}",
            )
    for entry in locked_corners:
        if not isinstance(entry, dict):
            raise SpecError(limits_path, "corner", f"must be a table, got {describe(entry)}")
        name = entry.get("name")
        if name not in ours:
            raise SpecError(path, f"corner.{name}", f"missing, {limits_path} locks this corner")
        corner = ours[name]
        locked = entry.get("process")
        if corner.process != locked:
            raise disagree(f"corner.{name}.process", repr(corner.process), f"corner {name} process", repr(locked))
        for key, locked_key in (("avdd_v", "vdd"), ("temperature_c", "temp")):
            locked = entry.get(locked_key)
            if isinstance(locked, bool) or not isinstance(locked, (int, float)):
                raise SpecError(limits_path, f"corner {name} {locked_key}", f"must be a number, got {describe(locked)}")
            if not same(getattr(corner, key), locked):
                ours_value = f"{getattr(corner, key):g}"
                raise disagree(f"corner.{name}.{key}", ours_value, f"corner {name} {locked_key}", f"{locked:g}")

    # full scale window
    nominal = spec.converter.full_scale_ua
    low = nominal * (1 - spec.full_scale.limit_pct / 100)
    high = nominal * (1 + spec.full_scale.limit_pct / 100)
    for name in ("full_scale", "full_scale_mismatch"):
        row = locked_row(lock, limits_path, name, "uA")
        locked_low = locked_number(row, limits_path, "min")
        locked_high = locked_number(row, limits_path, "max")
        # the window's centre is the full scale, so a different unit current is named as such
        centre = (locked_low + locked_high) / 2
        if not same(nominal, centre):
            raise disagree("converter.full_scale_ua", f"{nominal:g} uA", f"spec {name} min and max",
                           f"{locked_low:g} to {locked_high:g} uA, centred on {centre:g} uA")
        if not (same(low, locked_low) and same(high, locked_high)):
            raise disagree(
                "full_scale.limit_pct",
                f"{spec.full_scale.limit_pct:g} % of {nominal:g} uA ({low:g} to {high:g} uA)",
                f"spec {name} min and max",
                f"{locked_low:g} to {locked_high:g} uA",
            )

    # single limits
    for key, ours_value, name, unit in (
        ("settling.limit_ns", spec.settling.limit_ns, "settling", "ns"),
        ("supply.current_limit_ua", spec.supply.current_limit_ua, "supply", "uA"),
        ("area.limit_um2", spec.area.limit_um2, "area", "um2"),
    ):
        locked = locked_number(locked_row(lock, limits_path, name, unit), limits_path, "max")
        if not same(ours_value, locked):
            raise disagree(key, f"{ours_value:g}", f"spec {name} max", f"{locked:g}")

    # mismatch samples
    for row in lock.get("spec", []):
        if isinstance(row, dict) and "samples" in row and row["samples"] != spec.mismatch.samples:
            raise disagree("mismatch.samples", spec.mismatch.samples, f"spec {row.get('name')} samples", row["samples"])

    # budgets inside their rows
    for key, budget, name in (
        ("dnl.budget_lsb", spec.dnl.budget_lsb, "dnl_mismatch"),
        ("inl.budget_lsb", spec.inl.budget_lsb, "inl"),
    ):
        locked = locked_number(locked_row(lock, limits_path, name, "LSB"), limits_path, "max")
        if budget > locked:
            raise SpecError(path, key, f"{budget:g} is above {limits_path} spec {name} max = {locked:g}")
