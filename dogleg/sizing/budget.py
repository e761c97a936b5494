import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from dogleg import ngspice
from dogleg.layout.templates import mos_geometry
from dogleg.sizing.kit import NMOS, PMOS, Corner, KitError, corners_of
from dogleg.sizing.tables import MeasurementError, at_current, characterised_table, control_start, preamble, printed

DEFAULT_TABLES = Path("data/characterisation")

SWITCH_FIELDS = ("id", "cgg", "vth", "qd", "qs", "capbd", "cgdo")
REQUIRED_KEYS = (
    ("cell_units",),
    ("unit_current_ua",),
    ("unit", "sigma_u_pct"),
    ("switch", "w_um"),
    ("switch", "l_um"),
    ("switch", "fingers"),
    ("design", "units"),
)


class BudgetError(ValueError):
    pass


@dataclass(frozen=True)
class Equation:
    name: str
    inputs: dict
    result: dict

    def __iter__(self):
        return iter((self.name, self.inputs, self.result))


@dataclass(frozen=True)
class Budget:
    """The budgets of a specification (budget_from_spec), with the method's own settings."""
    settle_limit_s: float
    settle_accuracy_lsb: float
    decoder_delay_s: float
    bias_recovery_s: float
    load_ohm: float
    load_f: float
    bits: int
    wiring_f: float
    full_scale_limit: float
    full_scale_sigmas: float
    systematic: tuple
    # the specification's bank, and twice it behind a 2x pre-mirror fed by the reference current
    reference_banks: tuple
    premirror_supply_a: float
    # the two-stage amplifier's branch current, one unit in each of its two tail fingers
    amplifier_current_a: float
    amplifier_margin_v: float
    device_margin_v: float
    full_scale_output_v: float
    amplifier_sink_um: tuple = (4.0, 1.0)
    amplifier_output_um: tuple = (4.0, 1.0)
    amplifier_input_um: tuple = (4.0, 1.0)
    sweep_fingers: int = 32


def budget_from_spec(spec) -> Budget:
    full_scale = spec.full_scale
    converter = spec.converter
    return Budget(
        settle_limit_s=spec.settling.limit_ns * 1e-9,
        settle_accuracy_lsb=spec.settling.accuracy_lsb,
        decoder_delay_s=spec.settling.decoder_delay_ns * 1e-9,
        bias_recovery_s=spec.settling.bias_recovery_ns * 1e-9,
        load_ohm=spec.load.resistance_ohm,
        load_f=spec.load.capacitance_pf * 1e-12,
        bits=converter.bits,
        wiring_f=spec.settling.wiring_allowance_pf * 1e-12,
        full_scale_limit=full_scale.limit_pct / 100,
        full_scale_sigmas=full_scale.mismatch_sigmas,
        systematic=(
            ("output_impedance", full_scale.output_impedance_pct / 100),
            ("avdd_drop", full_scale.avdd_drop_pct / 100),
            ("amplifier_offset", full_scale.amplifier_offset_pct / 100),
        ),
        reference_banks=(converter.reference_units, 2 * converter.reference_units),
        premirror_supply_a=converter.reference_current_ua * 1e-6,
        amplifier_current_a=2 * converter.unit_current_ua * 1e-6,
        amplifier_margin_v=spec.headroom.margin_per_device_v,
        device_margin_v=spec.headroom.margin_per_device_v,
        full_scale_output_v=spec.full_scale_output_v,
    )


def positive(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise BudgetError(f"{name} must be a finite number above zero, not {value!r}")
    return float(value)


def not_negative(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise BudgetError(f"{name} must be a finite number of zero or more, not {value!r}")
    return float(value)


def pick_highest(values: dict) -> str:
    if not values:
        raise BudgetError("nothing to pick from")
    return max(values, key=lambda key: values[key])


def pick_lowest(values: dict) -> str:
    if not values:
        raise BudgetError("nothing to pick from")
    return min(values, key=lambda key: values[key])


def design_corners(sizing: dict) -> tuple[Corner, ...]:
    try:
        return corners_of(sizing)
    except KitError as error:
        raise BudgetError(str(error)) from None


def entry(sizing: dict, *keys):
    value = sizing
    for depth, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            raise BudgetError(f"sizing has no entry {'/'.join(map(str, keys[: depth + 1]))}")
        value = value[key]
    return value


# switch kick

def lsb_charge(lsb_a: float, load_ohm: float, load_f: float) -> float:
    return positive("LSB current", lsb_a) * positive("load resistance", load_ohm) * positive("load capacitance", load_f)


def kick_charge(cgdo_f: float, swing_v: float, overdrive_v: float) -> float:
    # until the falling gate reaches the turn-on point, its swing couples through the gate-drain overlap alone;
    # the last overdrive of the swing and the channel's drain share arrive with the cell current
    not_negative("cgdo", cgdo_f)
    if not 0 <= overdrive_v < positive("gate swing", swing_v):
        raise BudgetError(f"an overdrive of {overdrive_v!r} V does not lie within the {swing_v:g} V gate swing")
    return cgdo_f * (swing_v - overdrive_v)


def injected_charge(cgdo_f: float, swing_v: float, drain_charge_c: float) -> float:
    # everything that the on-going switch puts on the output, the overlap over the whole swing and the channel's drain share
    return not_negative("cgdo", cgdo_f) * positive("gate swing", swing_v) + abs(drain_charge_c)


def kick_lsb(charge_c: float, node_f: float, lsb_a: float, load_ohm: float) -> float:
    # the charge lands on the output node faster than the load pole, so the kick is Q / C
    return not_negative("kick charge", charge_c) / positive("output node capacitance", node_f) \
        / (positive("LSB current", lsb_a) * positive("load resistance", load_ohm))


def glitch_area_lsb_ns(charge_c: float, lsb_a: float) -> float:
    # a charge Q into the load leaves Q R volt-seconds as it decays, which is Q / I_LSB in LSB seconds
    return not_negative("kick charge", charge_c) / positive("LSB current", lsb_a) * 1e9


def overdrive(point: dict) -> float:
    return point["vsg"] - abs(point["vth"])


def allowed_switch_vsg(avdd_v: float, source_vdsat_v: float, cascode_vdsat_v: float, margin_v: float) -> float:
    allowed = avdd_v - source_vdsat_v - cascode_vdsat_v - 3 * margin_v
    if allowed <= 0:
        raise BudgetError(f"AVDD {avdd_v} V leaves no V_SG for the switch after the source, cascode and margins")
    return allowed


def switch_window(widths_um, settle_s, vsg_v, vsg_allowed_v: float, limit_s: float, chosen_um: float) -> Equation:
    if not (len(widths_um) == len(settle_s) == len(vsg_v)) or not widths_um:
        raise BudgetError("widths, settling times and V_SG must be equally long and not empty")
    positive("settling limit", limit_s)
    positive("chosen width", chosen_um)
    for value in settle_s:
        positive("settling time", value)
    by_settling = [width for width, time in zip(widths_um, settle_s) if time <= limit_s]
    by_headroom = [width for width, vsg in zip(widths_um, vsg_v) if vsg <= vsg_allowed_v]
    widest = max(by_settling) if by_settling else None
    narrowest = min(by_headroom) if by_headroom else None
    open_window = widest is not None and narrowest is not None and narrowest <= widest
    inside = open_window and narrowest - 1e-9 <= chosen_um <= widest + 1e-9
    past = widest is not None and widest >= max(widths_um)
    # past the sweep, the last two widths give the slope to the limit
    extrapolated = None
    if past and len(widths_um) > 1 and settle_s[-1] > settle_s[-2]:
        slope = (settle_s[-1] - settle_s[-2]) / (widths_um[-1] - widths_um[-2])
        extrapolated = widths_um[-1] + (limit_s - settle_s[-1]) / slope
    return Equation(
        "switch_window",
        {
            "widths_um": list(widths_um),
            "settle_ns": [value * 1e9 for value in settle_s],
            "vsg_tightest_v": list(vsg_v),
            "vsg_allowed_v": vsg_allowed_v,
            "limit_ns": limit_s * 1e9,
            "chosen_w_um": chosen_um,
        },
        {
            "widest_by_settling_um": widest,
            "settling_bound_past_the_sweep": past,
            "widest_by_settling_extrapolated_um": extrapolated,
            "narrowest_by_headroom_um": narrowest,
            "window_open": open_window,
            "chosen_inside": inside,
            "passes": inside,
        },
    )


def drain_geometry(finger_um: float, length_um: float, fingers: int) -> dict:
    # the layout puts the output on the strips an odd count of strips from the common end
    plan = mos_geometry(round(finger_um * 1000), round(length_um * 1000), fingers)
    gates = plan["gates"]
    strips = [gates[0]] + [plan["pitch"] - plan["l"]] * (fingers - 1) + [plan["width"] - gates[-1] - plan["l"]]
    width = plan["w"]
    drain = [strip for index, strip in enumerate(strips) if (fingers - index) % 2 == 1]
    source = [strip for index, strip in enumerate(strips) if (fingers - index) % 2 == 0]

    # areas in um2 and perimeters in um, gate edges included as the kit's permod = 1 expects
    def area(chosen):
        return sum(strip * width for strip in chosen) * 1e-6

    def perimeter(chosen):
        return sum(2 * (strip + width) for strip in chosen) * 1e-3

    return {"ad": area(drain), "pd": perimeter(drain), "as": area(source), "ps": perimeter(source)}


def switch_instance(tag: str, drain: str, gate: str, source: str, finger_um: float, length_um: float, fingers: int) -> str:
    geometry = drain_geometry(finger_um, length_um, fingers)
    # W / nf of some finger counts (5, 10) lands a hair under the 0.42 um bin
    # edge in floating point and the kit finds no model, so 0.01 nm is added
    width = round(finger_um * fingers, 2) + 1e-5
    return (
        f"x{tag} {drain} {gate} {source} avdd {PMOS} w={width:.5f} l={length_um:.2f} nf={fingers} "
        f"ad={geometry['ad']:.5f} pd={geometry['pd']:.4f} as={geometry['as']:.5f} ps={geometry['ps']:.4f}"
    )


def switch_field(tag: str, field: str) -> str:
    return f"@m.x{tag}.m{PMOS}[{field}]"


def switch_tags(cells, sweep_fingers: int) -> list[str]:
    tags = [f"on{units}" for units in cells] + [f"off{units}" for units in cells]
    return tags + [f"sweep{count}" for count in range(1, sweep_fingers + 1)]


def switch_deck(where: Corner, finger_um: float, length_um: float, fingers_per_unit: int, cells, unit_current: float,
                sweep_fingers: int, output_v: float) -> str:
    lines = preamble(f"dac8 switch pairs and a width sweep at {where.name}", where)
    lines.append(f"vdd avdd 0 {where.avdd}")

    # one pair per cell size
    for units in cells:
        fingers = units * fingers_per_unit
        lines += [
            f"i{units} avdd c{units} {units * unit_current}",
            switch_instance(f"on{units}", f"p{units}", "0", f"c{units}", finger_um, length_um, fingers),
            f"vp{units} p{units} 0 {output_v:g}",
            switch_instance(f"off{units}", f"n{units}", "avdd", f"c{units}", finger_um, length_um, fingers),
            f"vn{units} n{units} 0 0",
        ]

    # width sweep at the largest cell current
    current = max(cells) * unit_current
    for count in range(1, sweep_fingers + 1):
        lines += [
            f"is{count} avdd s{count} {current}",
            switch_instance(f"sweep{count}", f"q{count}", "0", f"s{count}", finger_um, length_um, count),
            f"vq{count} q{count} 0 {output_v:g}",
        ]

    lines += control_start()
    lines.append("op")
    for tag in switch_tags(cells, sweep_fingers):
        for field in SWITCH_FIELDS:
            lines += printed(f"{field}_{tag}", switch_field(tag, field))
    for units in cells:
        lines += printed(f"vsg_on{units}", f"v(c{units})")
        lines += printed(f"vsg_off{units}", f"v(c{units}) - {where.avdd}")
    for count in range(1, sweep_fingers + 1):
        lines += printed(f"vsg_sweep{count}", f"v(s{count})")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure_switches(work_dir: Path, where: Corner, finger_um: float, length_um: float, fingers_per_unit: int, cells,
                     unit_current: float, sweep_fingers: int, output_v: float) -> dict:
    corner_name = where.name
    name = f"switches_{corner_name}"
    folder = Path(work_dir) / name
    sys.stdout.write(f"ngspice: {name}, {len(cells)} switch pairs and {sweep_fingers} widths in {folder}\n")
    deck = switch_deck(where, finger_um, length_um, fingers_per_unit, cells, unit_current, sweep_fingers, output_v)
    log = ngspice.run(deck, folder, name)
    tags = switch_tags(cells, sweep_fingers)
    names = [f"{field}_{tag}" for tag in tags for field in SWITCH_FIELDS + ("vsg",)]
    values = ngspice.read_values(log, names, origin=str(folder / f"{name}.log"))

    points = {tag: {field: values[f"{field}_{tag}"] for field in SWITCH_FIELDS + ("vsg",)} for tag in tags}
    expected = {f"on{units}": units * unit_current for units in cells}
    expected.update({f"sweep{count}": max(cells) * unit_current for count in range(1, sweep_fingers + 1)})
    for tag, current in expected.items():
        if abs(abs(points[tag]["id"]) / current - 1) > 1e-3:
            raise MeasurementError(f"{corner_name}: switch {tag} carries {abs(points[tag]['id']):.4g} A for {current:.4g} A, see {folder}")
    return points


def switch_cells(sizing: dict) -> tuple[list[int], int]:
    cell_units = int(entry(sizing, "cell_units"))
    if cell_units < 1 or cell_units & (cell_units - 1):
        raise BudgetError(f"cell_units {cell_units} is not a power of two, the binary LSB cells do not follow from it")
    fingers = int(entry(sizing, "switch", "fingers"))
    if fingers % cell_units:
        raise BudgetError(f"switch fingers {fingers} are not a whole number per unit of a {cell_units}-unit cell")
    cells = [cell_units >> shift for shift in range(cell_units.bit_length())]
    return cells, fingers // cell_units


def tightest_switch_corner(headroom: dict, margin_v: float) -> tuple[str, dict]:
    # the corner that leaves the switch the least V_SG after the source, the cascode and the margins
    allowed = {name: allowed_switch_vsg(entry(result, "avdd_v"), entry(result, "source_vdsat_v"),
                                        entry(result, "cascode_vdsat_v"), margin_v)
               for name, result in headroom.items()}
    tightest = pick_lowest(allowed)
    return tightest, {"corner": tightest, "vsg_allowed_v": allowed[tightest], "by_corner_v": allowed}


def switch_equations(sizing: dict, work_dir: Path, budget: Budget):
    cells, fingers_per_unit = switch_cells(sizing)
    width_um = positive("switch width", entry(sizing, "switch", "w_um"))
    length_um = positive("switch length", entry(sizing, "switch", "l_um"))
    finger_um = round(width_um / int(entry(sizing, "switch", "fingers")), 4)
    unit_current = positive("unit current", entry(sizing, "unit_current_ua")) * 1e-6
    corners = design_corners(sizing)

    def one(where):
        return measure_switches(work_dir, where, finger_um, length_um, fingers_per_unit, cells, unit_current,
                                budget.sweep_fingers, budget.full_scale_output_v)

    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        points = dict(zip([where.name for where in corners], pool.map(one, corners)))

    equations = []
    q_lsb = lsb_charge(unit_current, budget.load_ohm, budget.load_f)
    equations.append(
        Equation(
            "switch_lsb_charge",
            {"lsb_a": unit_current, "load_ohm": budget.load_ohm, "load_f": budget.load_f},
            {"q_lsb_fc": q_lsb * 1e15},
        )
    )

    return equations, points


# load pole

def settle_log(bits: int, accuracy_lsb: float, kick_lsb: float = 0.0) -> float:
    # time constants for a full-scale step of 2^bits - 1 LSB, with the kick against it, to come within the accuracy
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise BudgetError(f"bits must be a whole number of at least 1, not {bits!r}")
    steps = (2**bits - 1 + not_negative("kick", kick_lsb)) / positive("settling accuracy", accuracy_lsb)
    if steps <= 1:
        raise BudgetError(f"an accuracy of {accuracy_lsb:g} LSB is no tighter than the {2**bits - 1} LSB step")
    return math.log(steps)


def load_pole_limit(settle_s: float, decoder_s: float, bias_s: float, load_ohm: float, load_f: float, bits: int,
                    accuracy_lsb: float, kick_lsb: float) -> Equation:
    positive("settling limit", settle_s)
    not_negative("decoder delay", decoder_s)
    not_negative("bias recovery", bias_s)
    positive("load resistance", load_ohm)
    positive("load capacitance", load_f)
    steps = settle_log(bits, accuracy_lsb, kick_lsb)
    limit = (settle_s - decoder_s - bias_s) / (load_ohm * steps) - load_f
    return Equation(
        "load_pole_limit",
        {"settle_s": settle_s, "decoder_s": decoder_s, "bias_recovery_s": bias_s, "load_ohm": load_ohm, "load_f": load_f,
         "bits": bits, "accuracy_lsb": accuracy_lsb, "kick_lsb": kick_lsb},
        {"time_constants": steps, "c_out_max_pf": limit * 1e12},
    )


def output_capacitance(cell_caps_f: dict, cell_counts: dict, wiring_f: float) -> Equation:
    not_negative("wiring allowance", wiring_f)
    totals = {}
    for state, caps in cell_caps_f.items():
        total = wiring_f
        for units, cap in caps.items():
            not_negative(f"drain capacitance of the {units}-unit cell, {state}", cap)
            total += cell_counts[units] * cap
        totals[state] = total
    worst = pick_highest(totals)
    return Equation(
        "output_capacitance",
        {
            "drain_ff": {state: {str(units): cap * 1e15 for units, cap in caps.items()} for state, caps in cell_caps_f.items()},
            "cells": {str(units): count for units, count in cell_counts.items()},
            "wiring_pf": wiring_f * 1e12,
        },
        {"c_out_pf": {state: total * 1e12 for state, total in totals.items()}, "worst": worst, "c_out_worst_pf": totals[worst] * 1e12},
    )


def settling_time(decoder_s: float, bias_s: float, load_ohm: float, node_f: float, bits: int, accuracy_lsb: float,
                  kick_lsb: float) -> float:
    return decoder_s + bias_s + load_ohm * node_f * settle_log(bits, accuracy_lsb, kick_lsb)


def settling(decoder_s: float, bias_s: float, load_ohm: float, load_f: float, output_f: float, bits: int, settle_s: float,
             accuracy_lsb: float, injected_c: float, lsb_a: float, wiring_f: float) -> Equation:
    not_negative("decoder delay", decoder_s)
    not_negative("bias recovery", bias_s)
    positive("load resistance", load_ohm)
    positive("load capacitance", load_f)
    not_negative("output capacitance", output_f)
    positive("settling limit", settle_s)
    if not 0 <= wiring_f <= output_f:
        raise BudgetError(f"the wiring allowance {wiring_f!r} F is not part of the output capacitance {output_f!r} F")
    tau = load_ohm * (load_f + output_f)

    def predict(node_f):
        kick = kick_lsb(injected_c, node_f, lsb_a, load_ohm)
        return settling_time(decoder_s, bias_s, load_ohm, node_f, bits, accuracy_lsb, kick), kick

    predicted, kick = predict(load_f + output_f)
    # a schematic has no wiring, so its step bench is held against the prediction without the allowance
    schematic, schematic_kick = predict(load_f + output_f - wiring_f)
    return Equation(
        "settling",
        {"decoder_s": decoder_s, "bias_recovery_s": bias_s, "load_ohm": load_ohm, "load_f": load_f, "c_out_f": output_f,
         "wiring_f": wiring_f, "bits": bits, "accuracy_lsb": accuracy_lsb, "injected_fc": injected_c * 1e15,
         "limit_s": settle_s},
        {
            "tau_ns": tau * 1e9,
            "pole_mhz": 1 / (2 * math.pi * tau) / 1e6,
            "injected_lsb": kick,
            "predicted_ns": predicted * 1e9,
            "injected_without_wiring_lsb": schematic_kick,
            "predicted_without_wiring_ns": schematic * 1e9,
            "passes": predicted <= settle_s,
        },
    )


def drain_capacitance(point: dict) -> float:
    return point["capbd"] + point["cgdo"]


def cell_counts(sizing: dict) -> dict:
    cells, _ = switch_cells(sizing)
    units = int(entry(sizing, "design", "units"))
    msb_cells, spare = divmod(units - (cells[0] - 1), cells[0])
    if spare or msb_cells < 1:
        raise BudgetError(f"{units} units do not split into {cells[0]}-unit cells and binary LSB cells")
    return {size: (msb_cells if size == cells[0] else 1) for size in cells}


def kick_equation(points: dict, swings_v: dict, nodes_f: dict, counts: dict, lsb_a: float, load_ohm: float) -> Equation:
    # every on-going switch's gate falls at once on a full-scale step
    cell = max(counts)
    figures = {key: {} for key in ("cell_kick_lsb", "cell_glitch_lsb_ns", "full_scale_kick_lsb", "full_scale_glitch_lsb_ns",
                                   "full_scale_injected_lsb", "full_scale_injected_fc")}
    peaks, injected = {}, {}
    for name, point in points.items():
        peaks[name] = {units: kick_charge(point[f"on{units}"]["cgdo"], swings_v[name], overdrive(point[f"on{units}"]))
                       for units in counts}
        injected[name] = {units: injected_charge(point[f"on{units}"]["cgdo"], swings_v[name], point[f"on{units}"]["qd"])
                          for units in counts}
        full_peak = sum(count * peaks[name][units] for units, count in counts.items())
        full_injected = sum(count * injected[name][units] for units, count in counts.items())
        figures["cell_kick_lsb"][name] = kick_lsb(peaks[name][cell], nodes_f[name], lsb_a, load_ohm)
        figures["cell_glitch_lsb_ns"][name] = glitch_area_lsb_ns(injected[name][cell], lsb_a)
        figures["full_scale_kick_lsb"][name] = kick_lsb(full_peak, nodes_f[name], lsb_a, load_ohm)
        figures["full_scale_glitch_lsb_ns"][name] = glitch_area_lsb_ns(full_injected, lsb_a)
        figures["full_scale_injected_lsb"][name] = kick_lsb(full_injected, nodes_f[name], lsb_a, load_ohm)
        figures["full_scale_injected_fc"][name] = full_injected * 1e15
    worst = pick_highest(figures["full_scale_injected_lsb"])
    on = f"on{cell}"
    return Equation(
        "switch_kick",
        {
            "model": "cgdo times the gate swing down to the turn-on point for the kick; cgdo times the whole swing "
                     "plus the drain's share qd of the channel charge for the glitch area",
            "gate_swing_v": dict(swings_v),
            "overdrive_v": {name: overdrive(point[on]) for name, point in points.items()},
            "cgdo_ff": {name: point[on]["cgdo"] * 1e15 for name, point in points.items()},
            "drain_charge_fc": {name: abs(point[on]["qd"]) * 1e15 for name, point in points.items()},
            "channel_charge_fc": {name: abs(point[on]["qd"] + point[on]["qs"]) * 1e15 for name, point in points.items()},
            "node_pf": {name: value * 1e12 for name, value in nodes_f.items()},
            "cell_units": cell,
            "cells": {str(units): count for units, count in counts.items()},
        },
        {
            "cell_kick_charge_fc": {name: peaks[name][cell] * 1e15 for name in points},
            "cell_injected_fc": {name: injected[name][cell] * 1e15 for name in points},
            **figures,
            "worst_corner": worst,
            "full_scale_injected_worst_lsb": figures["full_scale_injected_lsb"][worst],
        },
    )


def sweep_settling(points: dict, swings_v: dict, counts: dict, budget: Budget, lsb_a: float, sweep: range) -> list[float]:
    # the whole array scaled from the MSB cell's switch at each sweep width, worst corner at each width
    cell = max(counts)
    scale = sum(units * count for units, count in counts.items()) / cell
    times = []
    for count in sweep:
        worst = 0.0
        for name, point in points.items():
            device = point[f"sweep{count}"]
            node = budget.load_f + budget.wiring_f + scale * drain_capacitance(device)
            charge = scale * injected_charge(device["cgdo"], swings_v[name], device["qd"])
            worst = max(worst, settling_time(budget.decoder_delay_s, budget.bias_recovery_s, budget.load_ohm, node,
                                             budget.bits, budget.settle_accuracy_lsb,
                                             kick_lsb(charge, node, lsb_a, budget.load_ohm)))
        times.append(worst)
    return times


def load_equations(sizing: dict, points: dict, budget: Budget) -> list[Equation]:
    counts = cell_counts(sizing)
    cells = sorted(counts, reverse=True)
    lsb_a = positive("unit current", entry(sizing, "unit_current_ua")) * 1e-6

    # worst state and corner
    per_corner = {}
    for name, point in points.items():
        caps = {state: {size: drain_capacitance(point[f"{state}{size}"]) for size in cells} for state in ("on", "off")}
        per_corner[name] = output_capacitance(caps, counts, budget.wiring_f)
    worst = pick_highest({name: equation.result["c_out_worst_pf"] for name, equation in per_corner.items()})
    capacitance = per_corner[worst]
    capacitance.inputs["drain"] = "capbd + cgdo of the switch at its bias, ad and pd from the layout's finger plan"
    capacitance.inputs["corner"] = worst
    capacitance.result["c_out_by_corner_pf"] = {name: equation.result["c_out_worst_pf"] for name, equation in per_corner.items()}

    # the driver swings each switch gate from rail to rail
    swings = {name: entry(sizing, "headroom", name, "avdd_v") for name in points}
    nodes = {name: budget.load_f + equation.result["c_out_worst_pf"] * 1e-12 for name, equation in per_corner.items()}
    kick = kick_equation(points, swings, nodes, counts, lsb_a, budget.load_ohm)
    # the step's exponential starts from the full scale plus all the charge injected against it
    worst_kick = kick.result["worst_corner"]
    kick_worst = kick.result["full_scale_injected_lsb"][worst_kick]
    injected = kick.result["full_scale_injected_fc"][worst_kick] * 1e-15

    limit = load_pole_limit(budget.settle_limit_s, budget.decoder_delay_s, budget.bias_recovery_s, budget.load_ohm,
                            budget.load_f, budget.bits, budget.settle_accuracy_lsb, kick_worst)
    c_out = capacitance.result["c_out_worst_pf"] * 1e-12
    settle = settling(budget.decoder_delay_s, budget.bias_recovery_s, budget.load_ohm, budget.load_f, c_out, budget.bits,
                      budget.settle_limit_s, budget.settle_accuracy_lsb, injected, lsb_a, budget.wiring_f)
    settle.result["below_c_out_max"] = c_out <= limit.result["c_out_max_pf"] * 1e-12
    return [capacitance, kick, limit, settle]


def window_equation(sizing: dict, points: dict, budget: Budget) -> Equation:
    counts = cell_counts(sizing)
    cell = max(counts)
    _, fingers_per_unit = switch_cells(sizing)
    finger_um = round(positive("switch width", entry(sizing, "switch", "w_um")) / int(entry(sizing, "switch", "fingers")), 4)
    lsb_a = positive("unit current", entry(sizing, "unit_current_ua")) * 1e-6
    tight_name, tight = tightest_switch_corner({name: entry(sizing, "headroom", name) for name in points},
                                               budget.device_margin_v)
    tightest = entry(sizing, "headroom", tight_name)
    swings = {name: entry(sizing, "headroom", name, "avdd_v") for name in points}

    sweep = range(1, budget.sweep_fingers + 1)
    widths = [round(count * finger_um, 4) for count in sweep]
    times = sweep_settling(points, swings, counts, budget, lsb_a, sweep)
    vsg_tightest = [points[tight_name][f"sweep{count}"]["vsg"] for count in sweep]
    window = switch_window(widths, times, vsg_tightest, tight["vsg_allowed_v"], budget.settle_limit_s,
                           finger_um * cell * fingers_per_unit)
    window.inputs.update(
        {
            "cell_current_a": cell * lsb_a,
            "fingers_of_um": finger_um,
            "settling": "every cell's switch scaled from the MSB cell's at each width, kick included, worst corner",
            "headroom_corner": tight_name,
            "vsg_allowed_by_corner_v": tight["by_corner_v"],
            "headroom_tightest": {
                "avdd_v": tightest["avdd_v"],
                "source_vdsat_v": tightest["source_vdsat_v"],
                "cascode_vdsat_v": tightest["cascode_vdsat_v"],
                "margin_per_device_v": budget.device_margin_v,
            },
        }
    )
    return window


# full scale

def full_scale_sigma(sigma_u: float, reference_units: int, array_units: int) -> float:
    positive("sigma_u", sigma_u)
    if reference_units < 1 or array_units < 1:
        raise BudgetError(f"reference bank {reference_units} and array {array_units} must hold at least one unit")
    return sigma_u * math.sqrt(1 / reference_units + 1 / array_units)


def full_scale_budget(sigma_u: float, limit: float, sigmas: float, systematic: dict, banks, array_units: int,
                      premirror_supply_a: float) -> Equation:
    positive("full-scale limit", limit)
    positive("sigmas", sigmas)
    for key, value in systematic.items():
        not_negative(f"allotment {key}", value)
    left = limit - sum(systematic.values())
    if left <= 0:
        raise BudgetError(f"the systematic allotments {sum(systematic.values()) * 100:.3g} % use the whole {limit * 100:g} %")

    options = {}
    for bank in banks:
        sigma_fs = full_scale_sigma(sigma_u, bank, array_units)
        options[str(bank)] = {
            "sigma_fs_pct": sigma_fs * 100,
            "mismatch_pct": sigmas * sigma_fs * 100,
            "total_pct": (sigmas * sigma_fs + sum(systematic.values())) * 100,
            "closes": sigmas * sigma_fs <= left,
        }
    closing = [bank for bank in banks if options[str(bank)]["closes"]]
    choice = min(closing) if closing else None
    extra = 0.0 if choice is None or choice == min(banks) else premirror_supply_a
    return Equation(
        "full_scale_budget",
        {
            "sigma_u_pct": sigma_u * 100,
            "array_units": array_units,
            "limit_pct": limit * 100,
            "sigmas": sigmas,
            "systematic_pct": {key: value * 100 for key, value in systematic.items()},
        },
        {
            "left_for_mismatch_pct": left * 100,
            "banks": options,
            "reference_units": choice,
            "extra_supply_ua": extra * 1e6,
            "passes": choice is not None,
        },
    )


# bias amplifier

def required_output(headroom: dict) -> Equation:
    if not headroom:
        raise BudgetError("no corner in the headroom entry")
    required = {}
    for name, result in headroom.items():
        for key in ("avdd_v", "vcp_below_avdd_v"):
            if key not in result:
                raise BudgetError(f"sizing has no entry headroom/{name}/{key}")
        required[name] = result["avdd_v"] - result["vcp_below_avdd_v"]
    lowest = pick_lowest(required)
    highest = pick_highest(required)
    return Equation(
        "amplifier_required_output",
        {"vcp_below_avdd_v": {name: result["vcp_below_avdd_v"] for name, result in headroom.items()}, "avdd_v": {name: result["avdd_v"] for name, result in headroom.items()}},
        {"required_v": required, "lowest_corner": lowest, "lowest_v": required[lowest], "highest_corner": highest, "highest_v": required[highest]},
    )


def output_range(avdd_v: float, sink_vdsat_v: float, output_vdsat_v: float, margin_v: float) -> tuple[float, float]:
    positive("AVDD", avdd_v)
    not_negative("sink vdsat", sink_vdsat_v)
    not_negative("output vdsat", output_vdsat_v)
    not_negative("margin", margin_v)
    return sink_vdsat_v + margin_v, avdd_v - output_vdsat_v - margin_v


def amplifier_fit(required_v: dict, ranges_v: dict) -> Equation:
    missing = sorted(set(required_v) - set(ranges_v))
    if missing:
        raise BudgetError(f"no amplifier range at {', '.join(missing)}")
    room = {}
    for name, target in required_v.items():
        low, high = ranges_v[name]
        room[name] = min(target - low, high - target)
    tightest = pick_lowest(room)
    return Equation(
        "amplifier_output_fit",
        {"required_v": required_v, "range_v": {name: list(ranges_v[name]) for name in required_v}},
        {"room_v": room, "tightest_corner": tightest, "tightest_room_v": room[tightest], "fits": room[tightest] >= 0},
    )


def single_stage_bottom(input_v: float, input_vgs_v: float, input_vdsat_v: float) -> float:
    positive("input voltage", input_v)
    positive("input V_GS", input_vgs_v)
    not_negative("input vdsat", input_vdsat_v)
    return input_v - input_vgs_v + input_vdsat_v


def table_point(tables_dir: Path, device: str, table_name: str, size_um: tuple, current: float):
    # table_name is the characterised corner whose tables serve the design's corner
    corner_name = table_name
    stem = device.removeprefix("sky130_fd_pr__")
    width, length = size_um
    try:
        table = characterised_table(Path(tables_dir) / f"{stem}_{corner_name}.csv", width)
        if length not in table:
            raise BudgetError(f"L = {length} um is not on the {stem} table's grid ({sorted(table)})")
        return at_current(table, length, current)
    except MeasurementError as error:
        raise BudgetError(f"{stem} {corner_name}: {error}") from None


def amplifier_equations(sizing: dict, tables_dir: Path, budget: Budget) -> list[Equation]:
    headroom = entry(sizing, "headroom")
    required = required_output(headroom)
    tables = {where.name: where.table for where in design_corners(sizing)}

    ranges = {}
    devices = {}
    for name in headroom:
        if name not in tables:
            raise BudgetError(f"headroom corner {name} is not a corner of the sizing")
        sink = table_point(tables_dir, NMOS, tables[name], budget.amplifier_sink_um, budget.amplifier_current_a)
        output = table_point(tables_dir, PMOS, tables[name], budget.amplifier_output_um, budget.amplifier_current_a)
        ranges[name] = output_range(headroom[name]["avdd_v"], sink.vdsat, output.vdsat, budget.amplifier_margin_v)
        devices[name] = {"sink_vdsat_v": sink.vdsat, "output_vdsat_v": output.vdsat}
    fit = amplifier_fit(required.result["required_v"], ranges)
    fit.inputs.update(
        {
            "stage": "two-stage, NMOS sink and PMOS common-source output",
            "current_a": budget.amplifier_current_a,
            "sink_um": list(budget.amplifier_sink_um),
            "output_um": list(budget.amplifier_output_um),
            "margin_v": budget.amplifier_margin_v,
            "devices": devices,
            "source": "characterised tables at each corner, vdsat at the current",
        }
    )

    return [required, fit]


def single_stage_deck(where: Corner, input_v: float, width_um: float, length_um: float, side_current: float) -> str:
    lines = preamble(f"single-stage amplifier input device at {where.name}", where)
    lines += [
        f"vdd avdd 0 {where.avdd}",
        f"vin in 0 {input_v:.6f}",
        f"x0 in in tail 0 {NMOS} w={width_um:.2f} l={length_um:.2f} nf=1",
        f"itail tail 0 {side_current}",
    ]
    lines += control_start()
    lines.append("op")
    lines += printed("tail_v", "v(tail)")
    lines += printed("input_vgs_v", "v(in) - v(tail)")
    lines += printed("input_vdsat_v", f"@m.x0.m{NMOS}[vdsat]")
    lines += printed("input_vth_v", f"@m.x0.m{NMOS}[vth]")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def single_stage_equation(sizing: dict, work_dir: Path, budget: Budget) -> Equation:
    # at the corner that needs the lowest cascode gate, where a single stage's output is least likely to reach
    where_name = required_output(entry(sizing, "headroom")).result["lowest_corner"]
    where = next(corner for corner in design_corners(sizing) if corner.name == where_name)
    lowest = entry(sizing, "headroom", where_name)
    array_drain = entry(lowest, "avdd_v") - entry(lowest, "source_vsd_v")
    required = entry(lowest, "avdd_v") - entry(lowest, "vcp_below_avdd_v")
    width, length = budget.amplifier_input_um
    side_current = budget.amplifier_current_a / 2

    name = f"single_stage_{where_name}"
    folder = Path(work_dir) / name
    sys.stdout.write(f"ngspice: {name}, input device at {side_current * 1e6:g} uA in {folder}\n")
    log = ngspice.run(single_stage_deck(where, array_drain, width, length, side_current), folder, name)
    values = ngspice.read_values(log, ["tail_v", "input_vgs_v", "input_vdsat_v", "input_vth_v"], origin=str(folder / f"{name}.log"))

    bottom = single_stage_bottom(array_drain, values["input_vgs_v"], values["input_vdsat_v"])
    return Equation(
        "amplifier_single_stage_bottom",
        {
            "stage": "single-stage, NMOS input pair, output at an input device's drain",
            "input_v": array_drain,
            "input_um": [width, length],
            "side_current_a": side_current,
            "input_vgs_v": values["input_vgs_v"],
            "input_vth_v": values["input_vth_v"],
            "input_vdsat_v": values["input_vdsat_v"],
            "source": f"ngspice operating point at {where_name}, body at AVSS",
            "corner": where_name,
        },
        {"bottom_v": bottom, "required_v": required, "reaches": bottom <= required},
    )


def check_sizing(sizing: dict):
    for keys in REQUIRED_KEYS:
        entry(sizing, *keys)
    for where in design_corners(sizing):
        for key in ("avdd_v", "vcp_below_avdd_v", "source_vdsat_v", "cascode_vdsat_v", "source_vsd_v"):
            entry(sizing, "headroom", where.name, key)


def budget_equations(sizing: dict, work_dir: Path, tables_dir: Path, budget: Budget) -> list[Equation]:
    check_sizing(sizing)
    with ThreadPoolExecutor(max_workers=1) as pool:
        single_stage = pool.submit(single_stage_equation, sizing, work_dir, budget)
        switch, points = switch_equations(sizing, work_dir, budget)
        load = load_equations(sizing, points, budget) + [window_equation(sizing, points, budget)]
        full_scale = full_scale_budget(
            entry(sizing, "unit", "sigma_u_pct") / 100,
            budget.full_scale_limit,
            budget.full_scale_sigmas,
            dict(budget.systematic),
            budget.reference_banks,
            int(entry(sizing, "design", "units")),
            budget.premirror_supply_a,
        )
        amplifier = amplifier_equations(sizing, tables_dir, budget)
        return switch + load + [full_scale] + amplifier + [single_stage.result()]
