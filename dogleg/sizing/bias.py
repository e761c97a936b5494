import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2

from dogleg import ngspice
from dogleg.sizing.budget import (BudgetError, Equation, amplifier_fit, design_corners, entry, output_range, pick_highest,
                                  pick_lowest, positive)
from dogleg.sizing.kit import NMOS, PMOS, Corner, KitError, mismatch_constant, nominal_of
from dogleg.sizing.tables import MeasurementError, along_length, at_current, characterised_table, control_start, preamble, printed

TABLE_WIDTH_UM = 0.42
TABLE_LENGTHS_UM = (0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 4.5, 5.0, 6.0, 8.0, 10.0, 14.0, 20.0)
EPSILON_OX = 3.9 * 8.854e-12
# toxe of both 5 V devices in the kit's models
OXIDE_M = 1.175e-8
COX_F_PER_UM2 = EPSILON_OX / OXIDE_M * 1e-12
# a saturated device's gate sees about two thirds of its channel
SATURATED_SHARE = 2 / 3


@dataclass(frozen=True)
class BiasDesign:
    """The bias's share of a specification (bias_design_from_spec), with the method's own settings."""
    reference_current_a: float
    supply_allotment_a: float
    amplifier_allotment: float
    offset_sigmas: float
    # branch currents in units of the unit current, one unit in each finger
    generator_units: int = 2
    replica_units: int = 4
    tail_units: int = 2
    output_units: int = 4
    # the amplifier's allotment is split between its offset and its finite gain
    offset_share: float = 0.5
    phase_margin_deg: float = 60.0
    # each decap holds the output within this error after one full-scale event
    line_error_lsb: float = 0.1
    line_time_s: float = 20e-9
    # the link's resistance against the reference bank's 1/gm
    link_fraction: float = 0.2
    # the table's V_SG of the drop finger came within 3 mV of the bias bench's array V_SD
    window_margin_v: float = 0.01
    output_margin_v: float = 0.1
    lengths_um: tuple = (0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0)
    candidate_widths_um: tuple = (0.42, 0.84, 1.26, 1.68, 2.1, 4.2)
    # shortest lengths of the input pair and sinks and of the loads: with shorter devices most
    # points of the whole converter's code sweep fell back to gmin stepping (the dc convergence study)
    input_sink_lengths_um: tuple = (4.0, 8.0)
    load_lengths_um: tuple = (2.0, 4.0, 8.0)
    link_widths_um: tuple = (0.42, 0.84, 1.26, 1.68, 2.1, 2.52, 3.36, 4.2, 5.04, 6.72)
    link_length_um: float = 0.5
    drop_fingers: tuple = (1, 2, 3, 4)
    decap_um: tuple = (4.0, 4.0)
    compensation_um: tuple = (2.0, 2.0)
    # wiring capacitance that the drawn bias adds to the loop's nodes, from the extraction of its first layout
    # (the reference drain's with the two reference rows); sized on gate capacitance alone, the extracted loop
    # kept 57 degrees at ff_cold
    layout_stage1_f: float = 13e-15
    layout_reference_drain_f: float = 25e-15
    layout_output_f: float = 23e-15
    # the reference cascode passes its gate's swing to REFDRAIN at about this gain, its body effect included
    follower_gain: float = 0.8
    edge_s: float = 0.5e-9

    def reference_units(self, unit_current: float) -> int:
        return int(round(self.reference_current_a / unit_current))


def bias_design_from_spec(spec) -> BiasDesign:
    return BiasDesign(
        reference_current_a=spec.converter.reference_current_ua * 1e-6,
        supply_allotment_a=spec.supply.bias_allotment_ua * 1e-6,
        amplifier_allotment=spec.full_scale.amplifier_offset_pct / 100,
        offset_sigmas=spec.full_scale.mismatch_sigmas,
    )


def device(kind: str, width_um: float, length_um: float, fingers: int = 1) -> dict:
    return {"device": kind, "w_um": round(width_um * fingers, 2), "l_um": length_um, "fingers": fingers}


_TABLES = {}


def table_at(tables_dir: Path, kind: str, corner_name: str, length_um: float, current: float, width_um: float = 0.42):
    # a finger of width_um at current, read from the W = 0.42 um table at the same current density;
    # corner_name is the characterised corner whose tables serve the design's corner
    key = (str(tables_dir), kind, corner_name)
    if key not in _TABLES:
        stem = kind.removeprefix("sky130_fd_pr__")
        try:
            _TABLES[key] = characterised_table(Path(tables_dir) / f"{stem}_{corner_name}.csv", TABLE_WIDTH_UM)
        except MeasurementError as error:
            raise BudgetError(f"{stem} {corner_name}: {error}") from None
    table = _TABLES[key]
    if length_um not in table:
        raise BudgetError(f"L = {length_um} um is not on the {kind} table's grid")
    try:
        return at_current(table, length_um, current * TABLE_WIDTH_UM / width_um)
    except MeasurementError as error:
        raise BudgetError(f"{kind} {corner_name}: {error}") from None


def corners(sizing: dict) -> tuple[Corner, ...]:
    return design_corners(sizing)


def nominal(sizing: dict) -> Corner:
    try:
        return nominal_of(sizing)
    except KitError as error:
        raise BudgetError(str(error)) from None


def per_volt(point, field: str) -> float:
    # gm/ID or gds/ID of a table point, independent of the finger's width
    return point.gm_id if field == "gm" else point.gds / point.current


# branch currents

def branches(design: BiasDesign, unit_current: float) -> Equation:
    positive("unit current", unit_current)
    reference_units = design.reference_current_a / unit_current
    if reference_units < 1 or abs(reference_units - round(reference_units)) > 1e-9:
        raise BudgetError(f"the {design.reference_current_a * 1e6:g} uA reference is not a whole number of "
                          f"{unit_current * 1e6:g} uA units")
    if design.tail_units < 2 or design.tail_units % 2:
        raise BudgetError(f"the tail takes an even number of units, not {design.tail_units}")
    units = {"generator": design.generator_units, "replica": design.replica_units,
             "tail": design.tail_units, "output": design.output_units}
    total = sum(units.values()) * unit_current
    return Equation(
        "bias_branches",
        {"unit_current_a": unit_current, "units": units, "allotment_ua": design.supply_allotment_a * 1e6},
        {
            "reference_units": int(round(reference_units)),
            "bias_current_ua": total * 1e6,
            "output_ratio": design.output_units / (design.tail_units // 2),
            "passes": total <= design.supply_allotment_a,
        },
    )


# replica drop device

def drop_choice(vsg_by_size: dict, windows: dict, margin_v: float) -> Equation:
    if not vsg_by_size:
        raise BudgetError("no drop device candidates")
    centre = {name: (low + high) / 2 for name, (low, high) in windows.items()}
    narrowest = pick_lowest({name: high - low for name, (low, high) in windows.items()})
    inside = {}
    for size, vsg in vsg_by_size.items():
        missing = sorted(set(windows) - set(vsg))
        if missing:
            raise BudgetError(f"drop {size}: no V_SG at {', '.join(missing)}")
        room = min(min(vsg[name] - low, high - vsg[name]) for name, (low, high) in windows.items())
        if room >= margin_v:
            inside[size] = abs(vsg[narrowest] - centre[narrowest])
    if inside:
        # least area among those closest to the narrowest window's centre, within a millivolt
        best = min(inside.values())
        near = [size for size, distance in inside.items() if distance <= best + 1e-3]
        chosen = min(near, key=lambda size: (size[0] * size[1], size))
    else:
        # none fits: the one with the most room, kept so that the netlist exists, and the equation fails
        chosen = max(vsg_by_size, key=lambda size: (min(min(vsg_by_size[size][name] - low, high - vsg_by_size[size][name])
                                                        for name, (low, high) in windows.items()), -size[0] * size[1]))
    return Equation(
        "bias_drop",
        {"windows_v": {name: list(window) for name, window in windows.items()}, "margin_v": margin_v,
         "candidates": len(vsg_by_size), "narrowest_corner": narrowest},
        {
            "w_um": chosen[0],
            "l_um": chosen[1],
            "vsg_v": vsg_by_size[chosen],
            "inside_every_window": len(inside),
            "passes": bool(inside),
        },
    )


# amplifier

def common_centroid_fingers(width_um: float) -> int:
    """The fingers of the tables' width that make width_um, when they are an even count of at least 2, else 0."""
    fingers = width_um / TABLE_WIDTH_UM
    whole = int(round(fingers))
    return whole if abs(fingers - whole) < 1e-6 and whole >= 2 and whole % 2 == 0 else 0


def offset_sigma(a_vt_in: float, a_vt_load: float, input_um2: float, load_um2: float, gm_ratio: float) -> float:
    # pair constants from per-device ones, load mismatch referred to the input by gm_load / gm_in
    positive("input area", input_um2)
    positive("load area", load_um2)
    pair_in = math.sqrt(2) * a_vt_in / math.sqrt(input_um2)
    pair_load = math.sqrt(2) * a_vt_load / math.sqrt(load_um2)
    return math.sqrt(pair_in**2 + (gm_ratio * pair_load) ** 2)


def offset_limit(allotment: float, share: float, sigmas: float, unit_lambda: float) -> float:
    # a drain difference dV moves the mirror by dV * gds/ID of the unit
    positive("allotment", allotment)
    positive("share", share)
    positive("sigmas", sigmas)
    positive("unit gds/ID", unit_lambda)
    return allotment * share / (sigmas * unit_lambda)


def gain_required(swing_v: float, allotment: float, share: float, unit_lambda: float) -> float:
    positive("swing", swing_v)
    return swing_v * unit_lambda / (allotment * (1 - share))


def phase_margin(unity_hz: float, poles_hz) -> float:
    return 90.0 - sum(math.degrees(math.atan(unity_hz / pole)) for pole in poles_hz)


def unity_for_margin(target_deg: float, poles_hz) -> float:
    # phase margin falls with the unity-gain frequency, so bisect on a log scale
    low, high = 1.0, min(poles_hz) * 10
    if phase_margin(low, poles_hz) < target_deg:
        raise BudgetError(f"no unity-gain frequency gives {target_deg} degrees with poles at {poles_hz} Hz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if phase_margin(middle, poles_hz) >= target_deg:
            low = middle
        else:
            high = middle
    return low


# decaps

def line_capacitance(charge_c: float, lsb_per_v: float, error_lsb: float) -> float:
    # no credit for recovery within the window: the line holds the charge for the whole 20 ns
    positive("LSB per volt", lsb_per_v)
    positive("error", error_lsb)
    return abs(charge_c) * lsb_per_v / error_lsb


def fingers_for(capacitance_f: float, finger_f: float) -> int:
    positive("finger capacitance", finger_f)
    return max(1, math.ceil(capacitance_f / finger_f - 1e-9))


# ngspice decks

def _instance(tag, drain, gate, source, body, kind, width_um, length_um):
    return f"x{tag} {drain} {gate} {source} {body} {kind} w={width_um:.2f} l={length_um:.2f} nf=1"


def _field(tag, kind, field):
    return f"@m.x{tag}.m{kind}[{field}]"


def line_voltages(sizing: dict, corner_name: str) -> tuple[float, float, float]:
    headroom = entry(sizing, "headroom", corner_name)
    avdd = entry(headroom, "avdd_v")
    return avdd, avdd - entry(headroom, "source_vsg_v"), avdd - entry(headroom, "vcp_below_avdd_v")


def op_deck(sizing: dict, where: Corner, design: BiasDesign) -> str:
    avdd, vbp, vcp = line_voltages(sizing, where.name)
    lines = preamble(f"dac8 bias link and decap fingers at {where.name}", where)
    lines += [f"vdd avdd 0 {avdd}", f"vbp vbp 0 {vbp:.5f}", f"vcp vcp 0 {vcp:.5f}", f"vref iref 0 {vbp - 1e-3:.5f}"]

    # link candidates, 1 mV across, gate on avdd
    for index, width in enumerate(design.link_widths_um):
        lines += [f"vl{index} vbp l{index} 0", _instance(f"link{index}", "l" + str(index), "avdd", "iref", "0", NMOS,
                                                          width, design.link_length_um)]

    # one decap finger on each line
    width, length = design.decap_um
    lines += [_instance("dbp", "avdd", "vbp", "avdd", "avdd", PMOS, width, length),
              _instance("dcp", "avdd", "vcp", "avdd", "avdd", PMOS, width, length)]
    # a compensation finger on AVDD, its gate near the amplifier's output
    width, length = design.compensation_um
    lines.append(_instance("comp", "avdd", "vcp", "avdd", "avdd", PMOS, width, length))

    lines += control_start()
    lines.append("op")
    for index in range(len(design.link_widths_um)):
        lines += printed(f"link_ohm_{index}", f"1e-3 / i(vl{index})")
    lines += printed("decap_vbp_f", _field("dbp", PMOS, "cgg"))
    lines += printed("decap_vcp_f", _field("dcp", PMOS, "cgg"))
    lines += printed("compensation_f", _field("comp", PMOS, "cgg"))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def switch_driver_netlist(sizing: dict) -> str:
    from dogleg.netlist import logic, render

    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(render.TEMPLATES),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template("switch_driver.spice.j2").render(generator="from dogleg size", **logic.values(sizing))


def switching_deck(sizing: dict, where: Corner, design: BiasDesign, cells: str) -> str:
    avdd, vbp, vcp = line_voltages(sizing, where.name)
    load_ohm = positive("load resistance", entry(sizing, "specification", "load", "resistance_ohm"))
    load_pf = positive("load capacitance", entry(sizing, "specification", "load", "capacitance_pf"))
    rise, fall, stop = 10e-9, 10e-9 + 2 * design.line_time_s, 10e-9 + 4 * design.line_time_s
    edge = design.edge_s
    lines = preamble(f"dac8 one-cell switching charge on VBP and VCP at {where.name}", where)
    lines.append(cells)
    lines += [
        f"vdd avdd 0 {avdd}",
        f"vbp vbp 0 {vbp:.5f}",
        f"vcp vcp 0 {vcp:.5f}",
        f"vsel sel 0 pwl(0 0 {rise:.4g} 0 {rise + edge:.4g} {avdd} {fall:.4g} {avdd} {fall + edge:.4g} 0)",
        "xblock avdd vbp drain dac8_block",
        "xsteer avdd vcp drain swp swn ioutp ioutn dac8_steer",
        "xdriver avdd 0 sel swp swn switch_driver",
        f"rlp ioutp 0 {load_ohm:g}", f"clp ioutp 0 {load_pf:g}p", f"rln ioutn 0 {load_ohm:g}", f"cln ioutn 0 {load_pf:g}p",
    ]
    lines += control_start()
    lines.append(f"tran 0.02n {stop:.4g}")
    for line_name in ("vbp", "vcp"):
        for label, start in (("rise", rise), ("fall", fall)):
            name = f"q_{line_name}_{label}"
            lines.append(f"meas tran {name}_c integ i({line_name}) from={start:.4g} to={start + design.line_time_s:.4g}")
            lines += printed(name, f"{name}_c")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_decks(sizing: dict, work_dir: Path, design: BiasDesign) -> dict:
    from dogleg.netlist import render

    drawn = render.render(sizing, "from dogleg size", only=("dac8_block", "dac8_steer"))
    cells = "\n".join([drawn["dac8_block"], drawn["dac8_steer"], switch_driver_netlist(sizing)])
    names_op = [f"link_ohm_{index}" for index in range(len(design.link_widths_um))] + ["decap_vbp_f", "decap_vcp_f",
                                                                                    "compensation_f"]
    names_switch = [f"q_{line}_{label}" for line in ("vbp", "vcp") for label in ("rise", "fall")]

    def one(where):
        folder = Path(work_dir) / f"bias_{where.name}"
        sys.stdout.write(f"ngspice: bias_{where.name}, link, decap fingers and one-cell switching charge in {folder}\n")
        op_log = ngspice.run(op_deck(sizing, where, design), folder, "op")
        switch_log = ngspice.run(switching_deck(sizing, where, design, cells), folder, "switching")
        values = ngspice.read_values(op_log, names_op, origin=str(folder / "op.log"))
        values.update(ngspice.read_values(switch_log, names_switch, origin=str(folder / "switching.log")))
        return values

    where_all = corners(sizing)
    with ThreadPoolExecutor(max_workers=len(where_all)) as pool:
        return dict(zip([where.name for where in where_all], pool.map(one, where_all)))


# sizing

def unit_lambda(tables_dir: Path, sizing: dict, where: Corner | None = None) -> float:
    # at the nominal corner unless one is named
    corner_name = (where or nominal(sizing)).table
    unit = entry(sizing, "unit")
    current = entry(sizing, "unit_current_ua") * 1e-6
    length = float(unit["l_um"])
    grid = TABLE_LENGTHS_UM
    lower = max(value for value in grid if value <= length)
    upper = min(value for value in grid if value >= length)
    points = [table_at(tables_dir, PMOS, corner_name, value, current) for value in sorted({lower, upper})]
    if len(points) == 1:
        return per_volt(points[0], "gds")
    return along_length(points, length, "gds") / current


def size_drop(sizing: dict, tables_dir: Path, design: BiasDesign, unit_current: float) -> Equation:
    # fingers of the table's own width, so that no width scaling enters V_SG
    where_all = corners(sizing)
    windows = {where.name: tuple(entry(sizing, "headroom", where.name, "drain_window_v")) for where in where_all}
    candidates = {}
    for fingers in design.drop_fingers:
        for length in design.lengths_um:
            vsg = {}
            try:
                for where in where_all:
                    vsg[where.name] = table_at(tables_dir, PMOS, where.table, length, unit_current / fingers).vsg
            except BudgetError:
                continue
            candidates[(round(TABLE_WIDTH_UM * fingers, 2), length)] = vsg
    equation = drop_choice(candidates, windows, design.window_margin_v)
    equation.inputs["current_per_unit_a"] = unit_current
    equation.inputs["source"] = "characterised tables at each corner, fingers of 0.42 um sharing a unit's current"
    return equation


def amplifier_points(tables_dir: Path, where_all, size_in, size_load, size_sink, current: float) -> dict:
    points = {}
    for where in where_all:
        points[where.name] = {
            "input": table_at(tables_dir, NMOS, where.table, size_in[1], current, size_in[0]),
            "load": table_at(tables_dir, PMOS, where.table, size_load[1], current, size_load[0]),
            "sink": table_at(tables_dir, NMOS, where.table, size_sink[1], current, size_sink[0]),
        }
    return points


def amplifier_candidates(sizing: dict, tables_dir: Path, design: BiasDesign, unit_current: float,
                         ratio: float) -> tuple[list, dict]:
    # input pair, loads and sink of the candidate grid within the offset share, least total area first
    lam = unit_lambda(tables_dir, sizing)
    a_vt_n = mismatch_constant(NMOS)
    a_vt_p = mismatch_constant(PMOS)
    limit_v = offset_limit(design.amplifier_allotment, design.offset_share, design.offset_sigmas, lam)
    nmos_sizes = [(width, length) for width in design.candidate_widths_um for length in design.input_sink_lengths_um]
    # the input pair is drawn in common centroid, so each side is an even number of fingers of the tables' width
    input_sizes = [(width, length) for width, length in nmos_sizes if common_centroid_fingers(width)]
    pmos_sizes = [(width, length) for width in design.candidate_widths_um for length in design.load_lengths_um]
    points = {}
    for kind, sizes in ((NMOS, nmos_sizes), (PMOS, pmos_sizes)):
        for size in sizes:
            try:
                points[kind, size] = table_at(tables_dir, kind, nominal(sizing).table, size[1], unit_current, size[0])
            except BudgetError:
                continue
    sinks = design.generator_units + design.replica_units + design.tail_units + design.output_units
    candidates = []
    for size_in in input_sizes:
        for size_load in pmos_sizes:
            for size_sink in nmos_sizes:
                if (NMOS, size_in) not in points or (PMOS, size_load) not in points or (NMOS, size_sink) not in points:
                    continue
                gm_in = points[NMOS, size_in].gm_id
                ratio_gm = points[PMOS, size_load].gm_id / gm_in
                sigma = offset_sigma(a_vt_n, a_vt_p, size_in[0] * size_in[1], size_load[0] * size_load[1], ratio_gm)
                second = output_mismatch(a_vt_p, a_vt_n, size_load, size_sink, points[PMOS, size_load].gm_id,
                                         points[NMOS, size_sink].gm_id, int(round(ratio)), design.output_units)
                # the output current's error over gm_in / 2 of one side, times the ratio it is carried at
                total = math.hypot(sigma, second * 2 / gm_in)
                area = (2 * size_in[0] * size_in[1] + (2 + ratio) * size_load[0] * size_load[1]
                        + sinks * size_sink[0] * size_sink[1])
                candidates.append((area, size_in, size_load, size_sink, total, ratio_gm, sigma, second * 2 / gm_in))
    if not candidates:
        raise BudgetError("no amplifier candidate lies on the characterised tables")
    # within the offset bound least area first, then the rest by offset, so that a failing design still has a netlist
    candidates.sort(key=lambda candidate: (candidate[4] > limit_v, candidate[0] if candidate[4] <= limit_v else candidate[4],
                                           candidate[1:4]))
    constants = {"unit_gds_per_id": lam, "a_vt_n": a_vt_n, "a_vt_p": a_vt_p, "limit_v": limit_v}
    return candidates, constants


def output_mismatch(a_vt_output: float, a_vt_sink: float, size_output, size_sink, gm_id_output: float,
                    gm_id_sink: float, output_fingers: int, sink_fingers: int) -> float:
    # relative error between the output device and its sink, each a parallel set of fingers
    output = gm_id_output * a_vt_output / math.sqrt(size_output[0] * size_output[1] * output_fingers)
    sink = gm_id_sink * a_vt_sink / math.sqrt(size_sink[0] * size_sink[1] * sink_fingers)
    return math.hypot(output, sink)


def output_capacitance(design: BiasDesign, ratio: float, gm_in: float, *nodes) -> float:
    """The capacitance on the amplifier output that puts the loop's crossover where the poles of nodes, each
    (gm, capacitance), leave the design's phase margin. The output stage carries ratio times half the tail."""
    poles = [gm / (2 * math.pi * capacitance) for gm, capacitance in nodes]
    unity = unity_for_margin(design.phase_margin_deg, poles)
    return design.follower_gain * ratio * gm_in / 2 / (2 * math.pi * unity)


def size_amplifier(sizing: dict, tables_dir: Path, design: BiasDesign, unit_current: float, ratio: float,
                   finger_f: float, candidate: tuple, constants: dict, strict: bool = True):
    equations = []
    lam = constants["unit_gds_per_id"]
    _, size_in, size_load, size_sink, total, ratio_gm, sigma, second = candidate
    limit_v = constants["limit_v"]
    equations.append(Equation(
        "amplifier_offset",
        {"a_vt_per_device_mv_um": {"nmos": constants["a_vt_n"] * 1e3, "pmos": constants["a_vt_p"] * 1e3},
         "unit_gds_per_id": lam, "allotment_pct": design.amplifier_allotment * 100, "share": design.offset_share,
         "sigmas": design.offset_sigmas, "branch_current_a": unit_current, "gm_load_over_gm_input": ratio_gm},
        {"input_um": list(size_in), "load_um": list(size_load), "sink_um": list(size_sink),
         "first_stage_sigma_mv": sigma * 1e3, "second_stage_sigma_mv": second * 1e3, "offset_sigma_mv": total * 1e3,
         "offset_limit_mv": limit_v * 1e3, "full_scale_share_pct": design.offset_sigmas * total * lam * 100,
         "passes": total <= limit_v},
    ))

    # the finite-gain share, the output device copies the load
    where_all = corners(sizing)
    tables = {where.name: where.table for where in where_all}
    swing = min(entry(sizing, "headroom", where.name, "avdd_v") for where in where_all) / 2
    required = gain_required(swing, design.amplifier_allotment, design.offset_share, lam)
    points = amplifier_points(tables_dir, where_all, size_in, size_load, size_sink, unit_current)
    gains = {}
    for name, point in points.items():
        # the output copies the load at ratio times its current, the sink carries the same
        g_out = ratio * unit_current * (per_volt(point["load"], "gds") + per_volt(point["sink"], "gds"))
        gains[name] = ratio * per_volt(point["input"], "gm") * unit_current / (2 * g_out)
    worst = pick_lowest(gains)
    if strict and gains[worst] < required:
        raise BudgetError(f"gain {gains[worst]:.3g} at {worst}, {required:.3g} needed")
    equations.append(Equation(
        "amplifier_gain",
        {"swing_v": swing, "unit_gds_per_id": lam, "share": 1 - design.offset_share, "output_ratio": ratio,
         "stage": "NMOS pair on diode loads, PMOS common-source output copying the load, NMOS sink"},
        {"sink_um": list(size_sink), "gain_by_corner": gains, "worst_corner": worst, "gain": gains[worst],
         "required": required, "passes": gains[worst] >= required},
    ))

    # output range of the chosen devices against the cascode gate each corner asks for
    required_v = {name: entry(sizing, "headroom", name, "avdd_v") - entry(sizing, "headroom", name, "vcp_below_avdd_v")
                  for name in points}
    ranges = {name: output_range(entry(sizing, "headroom", name, "avdd_v"), point["sink"].vdsat, point["load"].vdsat,
                                 design.output_margin_v)
              for name, point in points.items()}
    fit = amplifier_fit(required_v, ranges)
    equations.append(Equation("bias_output_range",
                              {**fit.inputs, "devices": "the sized sink and output, vdsat at one unit of current a finger"},
                              {**fit.result, "passes": fit.result["fits"]}))

    # compensation on the amplifier output from the phase margin at the worst corner
    cascode = entry(sizing, "cascode")
    reference_units = int(round(design.reference_current_a / unit_current))
    cascode_finger = (float(cascode["w_um"]) / int(cascode["fingers"]), float(cascode["l_um"]))
    gate = COX_F_PER_UM2 * SATURATED_SHARE
    c_stage1 = gate * size_load[0] * size_load[1] * (1 + ratio) + design.layout_stage1_f
    c_refdrain = (gate * (reference_units * cascode_finger[0] * cascode_finger[1] + size_in[0] * size_in[1])
                  + design.layout_reference_drain_f)
    c_output = gate * reference_units * cascode_finger[0] * cascode_finger[1] + design.layout_output_f
    needed = {}
    for name, point in points.items():
        gm_in = point["input"].gm_id * unit_current
        gm_load = point["load"].gm_id * unit_current
        cascode_point = table_at(tables_dir, PMOS, tables[name], cascode_finger[1], unit_current, cascode_finger[0])
        gm_cascode = cascode_point.gm_id * unit_current * reference_units
        needed[name] = output_capacitance(design, ratio, gm_in, (gm_load, c_stage1), (gm_cascode, c_refdrain))
    worst = pick_highest(needed)
    extra = max(0.0, needed[worst] - c_output)
    fingers = math.ceil(extra / finger_f - 1e-9) if extra > 0 else 0
    equations.append(Equation(
        "amplifier_compensation",
        {"phase_margin_deg": design.phase_margin_deg, "follower_gain": design.follower_gain,
         "cox_ff_per_um2": COX_F_PER_UM2 * 1e15,
         "stage1_ff": c_stage1 * 1e15, "reference_drain_ff": c_refdrain * 1e15, "output_gates_ff": c_output * 1e15,
         "finger_um": list(design.compensation_um), "finger_ff": finger_f * 1e15,
         "layout_ff": {"stage1": design.layout_stage1_f * 1e15, "reference_drain": design.layout_reference_drain_f * 1e15,
                       "output": design.layout_output_f * 1e15},
         "model": "dominant pole at the output, stage 1 and reference drain poles, each node with the drawn "
                  "bias's wiring and junctions"},
        {"output_needed_ff": {key: value * 1e15 for key, value in needed.items()}, "worst_corner": worst,
         "added_ff": extra * 1e15, "fingers": fingers},
    ))
    return equations, {"input": size_in, "load": size_load, "sink": size_sink, "compensation_fingers": fingers}


def size_link(runs: dict, sizing: dict, tables_dir: Path, design: BiasDesign, unit_current: float) -> Equation:
    reference_units = int(round(design.reference_current_a / unit_current))
    limits = {}
    for where in corners(sizing):
        gm_unit = entry(sizing, "headroom", where.name, "source_gm_id_per_v") * unit_current
        limits[where.name] = design.link_fraction / (reference_units * gm_unit)
    chosen = None
    for index, width in enumerate(design.link_widths_um):
        resistances = {name: abs(values[f"link_ohm_{index}"]) for name, values in runs.items()}
        if all(resistances[name] <= limits[name] for name in limits):
            chosen = (width, resistances, True)
            break
    if chosen is None:
        chosen = (design.link_widths_um[-1], resistances, False)
    return Equation(
        "bias_link",
        {"fraction": design.link_fraction, "limit_kohm": {key: value / 1e3 for key, value in limits.items()},
         "length_um": design.link_length_um, "source": "ngspice, 1 mV across the link at VBP"},
        {"w_um": chosen[0], "resistance_kohm": {key: value / 1e3 for key, value in chosen[1].items()},
         "passes": chosen[2]},
    )


def size_decaps(runs: dict, sizing: dict, tables_dir: Path, design: BiasDesign, unit_current: float) -> list[Equation]:
    units = int(entry(sizing, "design", "units"))
    equations = []
    for line in ("vbp", "vcp"):
        needed = {}
        charges = {}
        for where in corners(sizing):
            values = runs[where.name]
            charge = max(abs(values[f"q_{line}_rise"]), abs(values[f"q_{line}_fall"]))
            charges[where.name] = charge * units / entry(sizing, "cell_units")
            if line == "vbp":
                lsb_per_v = units * entry(sizing, "headroom", where.name, "source_gm_id_per_v")
            else:
                # the cascode follows its gate, so the unit's drain moves with VCP
                lsb_per_v = units * unit_lambda(tables_dir, sizing, where)
            needed[where.name] = line_capacitance(charges[where.name], lsb_per_v, design.line_error_lsb)
        worst = pick_highest(needed)
        finger = min(values[f"decap_{line}_f"] for values in runs.values())
        fingers = fingers_for(needed[worst], finger)
        equations.append(Equation(
            f"decap_{line}",
            {"full_scale_charge_fc": {key: value * 1e15 for key, value in charges.items()},
             "error_lsb": design.line_error_lsb, "after_ns": design.line_time_s * 1e9,
             "finger_um": list(design.decap_um), "finger_pf": finger * 1e12,
             "source": f"one {entry(sizing, 'cell_units')}-unit cell with its switch driver, charge in "
                       f"{design.line_time_s * 1e9:g} ns after each edge, scaled to full scale"},
            {"needed_pf": {key: value * 1e12 for key, value in needed.items()}, "worst_corner": worst,
             "fingers": fingers, "drawn_pf": fingers * finger * 1e12},
        ))
    return equations


def bias_entry(design: BiasDesign, branch: Equation, drop: Equation, link: Equation, decaps: list, sizes: dict,
               ratio: float) -> dict:
    input_size, load_size, sink_size = sizes["input"], sizes["load"], sizes["sink"]
    return {
        "reference_units": branch.result["reference_units"],
        "generator_units": design.generator_units,
        "replica_units": design.replica_units,
        "tail_units": design.tail_units,
        "output_units": design.output_units,
        "drop": device(PMOS, TABLE_WIDTH_UM, drop.result["l_um"], int(round(drop.result["w_um"] / TABLE_WIDTH_UM))),
        "sink": device(NMOS, *sink_size),
        # one device a side, which the layout draws in common centroid as fingers of the tables' width
        "input": device(NMOS, *input_size),
        "load": device(PMOS, *load_size),
        "output": device(PMOS, load_size[0], load_size[1], int(round(ratio))),
        "link": device(NMOS, link.result["w_um"], design.link_length_um),
        "compensation": device(PMOS, design.compensation_um[0], design.compensation_um[1], sizes["compensation_fingers"]),
        "decap_vbp": device(PMOS, design.decap_um[0], design.decap_um[1], decaps[0].result["fingers"]),
        "decap_vcp": device(PMOS, design.decap_um[0], design.decap_um[1], decaps[1].result["fingers"]),
        "bias_current_ua": branch.result["bias_current_ua"],
    }


def _groups(bias: dict, sizing: dict) -> dict:
    # (polarity, finger width, length, fingers) of each device group that the bias netlist draws
    def finger(entry):
        polarity = "n" if entry["device"] == NMOS else "p"
        count = int(entry["fingers"])
        # a part that its equation leaves out has no fingers and no row
        width = float(entry["w_um"]) / count if count else 0.0
        return polarity, width, float(entry["l_um"]), count

    def times(entry, count):
        return (*finger(entry)[:3], int(count))

    try:
        sink = bias["sink"]
        groups = {
            "reference cascodes": times(sizing["cascode"], bias["reference_units"]),
            "replica drop": times(bias["drop"], bias["replica_units"] * bias["drop"]["fingers"]),
            "replica cascodes": times(sizing["cascode"], bias["replica_units"]),
            "replica switches": times(sizing["switch"], bias["replica_units"]),
            "generator": times(sizing["unit"], bias["generator_units"]),
            "sinks": times(sink, bias["replica_units"] + bias["generator_units"] + bias["tail_units"]
                           + bias["output_units"]),
            "input pair": times(bias["input"], 2 * bias["input"]["fingers"]),
            "loads": times(bias["load"], 2 * bias["load"]["fingers"]),
            **{name: finger(bias[name]) for name in ("output", "link", "compensation", "decap_vbp", "decap_vcp")},
        }
    except (KeyError, TypeError, ValueError, ZeroDivisionError) as error:
        raise BudgetError(f"the bias entry or the unit, cascode and switch entries are missing or garbled ({error!r})") from None
    return {name: group for name, group in groups.items() if group[3] > 0}


def area_estimate(bias: dict, sizing: dict) -> Equation:
    """The bias's device rows alone: each group one row of shared-diffusion fingers, as wide as the rules make it
    and as high as its fingers, their gate contacts and the space to the next row."""
    from dogleg.layout import rules, templates

    rows = {}
    for name, (polarity, width, length, fingers) in _groups(bias, sizing).items():
        plan = templates.mos_geometry(rules.to_nm(width, name), rules.to_nm(length, name), fingers, polarity)
        rows[name] = plan["width"] * (plan["w"] + plan["head"] + rules.DIFF_SPACE_HV) / 1e6
    return Equation(
        "bias_area",
        {"rows": "one row of shared-diffusion fingers a group, each row's width from the periphery rules' "
                 "contact and gate spaces, its height the finger, the gate contacts and the diffusion space",
         "left_out": "wells, taps, the guard ring and the wiring"},
        {"rows_um2": {name: round(value, 2) for name, value in rows.items()},
         "devices_um2": round(sum(rows.values()), 1)},
    )


def size_bias(sizing: dict, work_dir: Path, tables_dir: Path, design: BiasDesign):
    unit_current = entry(sizing, "unit_current_ua") * 1e-6
    equations = []

    branch = branches(design, unit_current)
    equations.append(branch)
    ratio = branch.result["output_ratio"]

    drop = size_drop(sizing, tables_dir, design, unit_current)
    equations.append(drop)

    runs = run_decks(sizing, work_dir, design)
    link = size_link(runs, sizing, tables_dir, design, unit_current)
    decaps = size_decaps(runs, sizing, tables_dir, design, unit_current)
    finger = min(values["compensation_f"] for values in runs.values())

    # the least-area candidate that also meets the gain and the output range
    candidates, constants = amplifier_candidates(sizing, tables_dir, design, unit_current, ratio)
    chosen = None
    refused = 0
    for candidate in candidates:
        try:
            amplifier, sizes = size_amplifier(sizing, tables_dir, design, unit_current, ratio, finger, candidate, constants)
        except BudgetError:
            refused += 1
            continue
        if all(equation.result.get("passes", True) for equation in amplifier):
            chosen = (amplifier, sizes)
            break
        refused += 1
    if chosen is None:
        # nothing meets every equation: the first candidate that has a gain at all, with its failures recorded
        for candidate in candidates:
            try:
                chosen = size_amplifier(sizing, tables_dir, design, unit_current, ratio, finger, candidate, constants,
                                        strict=False)
                break
            except BudgetError:
                continue
    if chosen is None:
        raise BudgetError(f"none of {len(candidates)} amplifier candidates can be evaluated")
    amplifier, sizes = chosen
    amplifier[0].result["candidates_refused"] = refused
    bias = bias_entry(design, branch, drop, link, decaps, sizes, ratio)
    equations += amplifier + [link] + decaps + [area_estimate(bias, sizing)]

    # the generator feeds NBIAS from VBP alone, so the bias holds no state without current
    equations.append(Equation(
        "bias_startup",
        {"generator": "units on VBP into the NBIAS diode, no cascode on VCP",
         "loop": "a collapsed reference pulls IREF and VBP low, which turns the generator on"},
        {"devices": 0},
    ))

    return equations, bias

