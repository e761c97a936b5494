import json
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from dogleg.sizing import matching
from dogleg.sizing.headroom import Device, HeadroomError, check_stack
from dogleg.sizing.kit import GRID_UM, MIN_LENGTH_UM, MIN_WIDTH_UM, PMOS, Corner, corner_entry, find_corner, global_model_file, mismatch_constant
from dogleg.characterise import fit as mismatch_fit
from dogleg.sizing.tables import MeasurementError, along_length, at_current, at_current_exact, characterised_table

DEFAULT_TABLES = Path("data/characterisation")
FINE_STEPS = 5
WINDOW_MOVES = 6


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Dac8:
    """What the sizer takes from a specification (spec.design_from_spec), with the method's own settings."""
    name: str
    units: int
    cell_units: int
    unit_current: float
    dnl_budget_lsb: float
    dnl_sigmas: float
    inl_budget_lsb: float
    inl_miss_per_sample: float
    rout_unit_min_mohm: float
    corners: tuple
    nominal: str
    margin_per_device_v: float
    full_scale_output_v: float
    switch_length_um: float
    unit_width_um: float = MIN_WIDTH_UM
    # a unit too narrow for its current runs out of headroom, so the search widens it in steps of the narrowest
    max_unit_width_um: float = 10 * MIN_WIDTH_UM
    max_length_um: float = 20.0
    cascode_rout_factor: float = 2.0
    # past about 1 um the cascode's gm ro grows slowly while its vdsat keeps rising
    cascode_max_length_um: float = 2.0
    # the pfet model steps in current near its bin edges at L = 0.5 um, so the
    # switch and the cascode start at 0.6 um
    short_length_um: float = 0.6

    @property
    def nominal_corner(self) -> Corner:
        return find_corner(self.corners, self.nominal)


class Record:
    def __init__(self):
        self.equations = []

    def add(self, name: str, inputs: dict, result: dict):
        self.equations.append({"name": name, "inputs": inputs, "result": result})
        shown = ", ".join(f"{key} {format_value(value)}" for key, value in result.items())
        print(f"  {name:<28} {shown}")


def format_value(value) -> str:
    if isinstance(value, float):
        return f"{value:.4g}"
    if isinstance(value, list):
        return "[" + ", ".join(format_value(item) for item in value) + "]"
    return str(value)


def on_grid(value_um: float) -> float:
    return round(round(value_um / GRID_UM) * GRID_UM, 2)


def length_grid(start_um: float, stop_um: float) -> list[float]:
    first = round(start_um / GRID_UM)
    last = round(stop_um / GRID_UM)
    return [round(k * GRID_UM, 2) for k in range(first, last + 1)]


def check_fingers(label: str, block: dict):
    finger_width = block["w_um"] / block["fingers"]
    if finger_width < MIN_WIDTH_UM - 1e-9 or abs(finger_width - on_grid(finger_width)) > 1e-9:
        raise SizingError(
            f"{label} finger width {block['w_um']} / {block['fingers']} um is below {MIN_WIDTH_UM} um or off the {GRID_UM} um grid"
        )


class Mismatch:
    def __init__(self, fit: dict, a_vt_model: float):
        self.fit = fit
        self.a_beta = fit[PMOS]["a_beta_pair"] * 1e-6
        self.a_vt_model = a_vt_model

    def a_vt(self, vov: float) -> float:
        return mismatch_fit.a_vt_at(self.fit, PMOS, vov) * 1e-6

    def a_term(self, vov: float) -> float:
        return matching.a_term_fit(self.a_beta, self.a_vt(vov), vov)


def unit_accepted(mismatch: Mismatch, vov: float, sigma: float, width_um: float, length_um: float) -> bool:
    return matching.accepts(mismatch.a_term(vov), sigma, width_um * 1e-6, length_um * 1e-6)


def model_accepted(gm_id: float, a_vt: float, sigma: float, width_um: float, length_um: float) -> bool:
    return matching.accepts(matching.a_term(gm_id, a_vt), sigma, width_um * 1e-6, length_um * 1e-6)


def both_accepted(mismatch: Mismatch, vov: float, sigma: float, width_um: float, length_um: float) -> bool:
    # the fit's sigma came out 4 % under a 200-sample Monte Carlo of the unit and the square law's
    # 1 % under it, so a length must meet the target by both; outside its overdrives the fit vouches for nothing
    try:
        mismatch.a_vt(vov)
    except mismatch_fit.FitError:
        return False
    return unit_accepted(mismatch, vov, sigma, width_um, length_um) and \
        model_accepted(2 / vov, mismatch.a_vt_model, sigma, width_um, length_um)


def first_accepted(design: Dac8, points, accepted) -> float | None:
    longest = min(design.max_length_um, max(point.length_um for point in points))
    for length in length_grid(MIN_LENGTH_UM, longest):
        if accepted(length):
            return length
    return None


def size_unit(design: Dac8, record: Record, work_dir: Path, sigma: float, mismatch: Mismatch, table: dict):
    # the table holds the narrowest device, read at the unit's current density; lengths whose
    # overdrive sweep stops short of it drop out
    density_current = design.unit_current * MIN_WIDTH_UM / design.unit_width_um
    points = []
    for length in sorted(table):
        try:
            points.append(at_current(table, length, density_current))
        except MeasurementError as error:
            print(f"  note: {error}")
    if len(points) < 2:
        raise SizingError(f"the table reaches {design.unit_current * 1e6:g} uA at fewer than two lengths")

    def along(length, field):
        return along_length(points, length, field)

    # table search on the layout grid, by the fit and by the kit's constant
    coarse = first_accepted(
        design, points, lambda length: both_accepted(mismatch, along(length, "vov"), sigma, design.unit_width_um, length)
    )
    if coarse is None:
        raise SizingError(
            f"no length up to {design.max_length_um} um at W = {design.unit_width_um} um "
            f"reaches sigma_u {sigma * 100:.3f} %"
        )
    model_coarse = first_accepted(
        design,
        points,
        lambda length: model_accepted(along(length, "gm_id"), mismatch.a_vt_model, sigma, design.unit_width_um, length),
    )
    record.add(
        "unit_table_search",
        {"width_um": design.unit_width_um, "current_ua": design.unit_current * 1e6, "table_lengths_um": sorted(table)},
        {
            "length_um": coarse,
            "vov_v": along(coarse, "vov"),
            "gm_id_per_v": along(coarse, "gm_id"),
            "length_by_kit_constant_um": model_coarse,
        },
    )

    # exact operating points around the table result; the table holds the narrowest device alone, so a
    # wider unit's window may have to move along the grid to find the first accepted length
    nominal = design.nominal_corner
    moves = 0 if design.unit_width_um == MIN_WIDTH_UM else WINDOW_MOVES
    centre = coarse
    for move in range(moves + 1):
        candidates = length_grid(max(MIN_LENGTH_UM, centre - FINE_STEPS * GRID_UM), centre + FINE_STEPS * GRID_UM)
        guesses = [along(length, "vsg") for length in candidates]
        name = f"unit_candidates_{nominal.name}" + (f"_{move}" if move else "")
        exact = at_current_exact(work_dir, name, candidates, design.unit_width_um, design.unit_current, guesses, nominal)
        verdicts = [both_accepted(mismatch, point.vov, sigma, design.unit_width_um, point.length_um) for point in exact]
        step = (2 * FINE_STEPS + 1) * GRID_UM
        if True not in verdicts:
            if move < moves:
                centre = round(centre + step, 2)
                continue
            raise SizingError(f"no candidate from {candidates[0]} to {candidates[-1]} um is accepted, the table search is off")
        first = verdicts.index(True)
        if first == 0 and exact[0].length_um > MIN_LENGTH_UM:
            if move < moves:
                centre = round(centre - step, 2)
                continue
            raise SizingError(f"every candidate from {candidates[0]} um is accepted, the table search is off")
        break
    chosen = exact[first]
    clamped = chosen.length_um == MIN_LENGTH_UM
    if clamped:
        print(f"  note: the unit fits in the kit's smallest device and is clamped to {design.unit_width_um}/{MIN_LENGTH_UM} um")

    width = design.unit_width_um * 1e-6
    length = chosen.length_um * 1e-6
    record.add(
        "unit_acceptance",
        {
            "width_m": width,
            "length_m": length,
            "vov_v": chosen.vov,
            "a_beta_pair_m": mismatch.a_beta,
            "a_vt_pair_v_m": mismatch.a_vt(chosen.vov),
            "sigma_target": sigma,
            "rejected_length_um": exact[first - 1].length_um if first else None,
        },
        {
            "a_term_m2": mismatch.a_term(chosen.vov),
            "limit_m2": sigma**2 * width * length,
            "accepted": True,
            "clamped": clamped,
        },
    )

    sigma_u = matching.unit_sigma_fit(mismatch.a_beta, mismatch.a_vt(chosen.vov), chosen.vov, width, length)
    sigma_model = matching.unit_sigma(chosen.gm_id, mismatch.a_vt_model, width, length)
    sigma_square_law = matching.unit_sigma(2 / chosen.vov, mismatch.a_vt_model, width, length)
    record.add(
        "unit_sigma",
        {
            "vov_v": chosen.vov,
            "a_beta_pair_m": mismatch.a_beta,
            "a_vt_pair_v_m": mismatch.a_vt(chosen.vov),
            "width_m": width,
            "length_m": length,
        },
        {"sigma_u_pct": sigma_u * 100},
    )
    record.add(
        "unit_sigma_kit_constant",
        {"gm_id_per_v": chosen.gm_id, "a_vt_v_m": mismatch.a_vt_model, "width_m": width, "length_m": length},
        {"sigma_u_pct": sigma_model * 100},
    )
    record.add(
        "unit_sigma_square_law",
        {"gm_id_per_v": 2 / chosen.vov, "vov_v": chosen.vov, "a_vt_v_m": mismatch.a_vt_model, "width_m": width, "length_m": length},
        {"sigma_u_pct": sigma_square_law * 100},
    )

    unit = {
        "device": PMOS,
        "w_um": design.unit_width_um,
        "l_um": chosen.length_um,
        "fingers": 1,
        "current_ua": design.unit_current * 1e6,
        "vov_v": chosen.vov,
        "vsg_v": chosen.vsg,
        "vsd_v": chosen.vsd,
        "gm_id_per_v": chosen.gm_id,
        "gm_id_source": f"ngspice operating point of the unit at its current, {design.nominal}",
        "sigma_u_pct": sigma_u * 100,
        "sigma_source": "mismatch fit of the characterisation, one device",
        "sigma_u_kit_constant_pct": sigma_model * 100,
        "sigma_u_square_law_pct": sigma_square_law * 100,
        "sigma_target_pct": sigma * 100,
        "area_um2": round(design.unit_width_um * chosen.length_um, 4),
        "clamped": clamped,
    }
    return unit, chosen, points


def size_cascode(design: Dac8, record: Record, points, unit_point):
    required = design.rout_unit_min_mohm * design.cascode_rout_factor
    ro_source = 1 / unit_point.gds
    candidates = [point for point in points if design.short_length_um <= point.length_um <= design.cascode_max_length_um]
    estimates = {point.length_um: point.gm_id / (point.gds / point.current) * ro_source / 1e6 for point in candidates}
    meeting = [point for point in candidates if estimates[point.length_um] >= required]
    if meeting:
        chosen = meeting[0]
    else:
        chosen = max(candidates, key=lambda point: estimates[point.length_um])
        print(
            f"  warning: no cascode from {design.short_length_um} to {design.cascode_max_length_um} um reaches "
            f"{required:.0f} MOhm per unit, {chosen.length_um} um gives {estimates[chosen.length_um]:.0f} MOhm"
        )

    record.add(
        "cascode_length",
        {
            "estimate": f"gm ro of the cascode times ro of the unit source, per unit at {design.unit_current * 1e6:g} uA, "
                        f"{design.nominal} table",
            "ro_source_mohm": ro_source / 1e6,
            "required_mohm": required,
            "rout_factor": design.cascode_rout_factor,
            "estimates_mohm": {str(key): value for key, value in estimates.items()},
        },
        {"length_um": chosen.length_um, "rout_unit_mohm": estimates[chosen.length_um]},
    )
    cascode = {
        "device": PMOS,
        "w_um": on_grid(design.unit_width_um * design.cell_units),
        "l_um": chosen.length_um,
        "fingers": design.cell_units,
        "rout_unit_mohm": estimates[chosen.length_um],
        "rout_unit_source": f"gm ro of the cascode times ro of the unit source, {design.nominal} table at "
                            f"{design.unit_current * 1e6:g} uA",
    }
    return cascode, chosen


def size_switch(design: Dac8, record: Record):
    width = on_grid(design.unit_width_um * design.cell_units)
    record.add(
        "switch_size",
        {"unit_width_um": design.unit_width_um, "cell_units": design.cell_units, "minimum_length_um": design.short_length_um},
        {"w_um": width, "l_um": design.switch_length_um, "fingers": design.cell_units},
    )
    return {"device": PMOS, "w_um": width, "l_um": design.switch_length_um, "fingers": design.cell_units}


def check_corners(design: Dac8, record: Record, work_dir: Path, source, cascode, switch, guesses):
    def one(corner):
        try:
            return check_stack(work_dir, corner, source, cascode, switch, design.cell_units, design.unit_current,
                               guesses, design.margin_per_device_v, design.full_scale_output_v)
        except HeadroomError as error:
            return error

    with ThreadPoolExecutor(max_workers=len(design.corners)) as pool:
        outcomes = dict(zip([corner.name for corner in design.corners], pool.map(one, design.corners)))

    failures = [str(outcome) for outcome in outcomes.values() if isinstance(outcome, HeadroomError)]
    if failures:
        raise HeadroomError("; ".join(failures))

    for name, result in outcomes.items():
        result["rout_unit_meets_required"] = result["rout_unit_mohm"] >= design.rout_unit_min_mohm
        if not result["rout_unit_meets_required"]:
            print(
                f"  warning: {name}: one unit's output resistance is {result['rout_unit_mohm']:.0f} MOhm, "
                f"below {design.rout_unit_min_mohm:.0f} MOhm"
            )

    for name, result in outcomes.items():
        record.add(
            f"headroom_{name}",
            {
                "avdd_v": result["avdd_v"],
                "source_vdsat_v": result["source_vdsat_v"],
                "cascode_vdsat_v": result["cascode_vdsat_v"],
                "switch_vsg_v": result["switch_vsg_v"],
                "margin_per_device_v": design.margin_per_device_v,
                "saturation_voltage": "BSIM4 vdsat at the operating point",
            },
            {
                "headroom_margin_v": result["headroom_margin_v"],
                "drain_window_v": result["drain_window_v"],
                "vcp_below_avdd_v": result["vcp_below_avdd_v"],
                "rout_unit_mohm": result["rout_unit_mohm"],
            },
        )
    return outcomes


def unit_widths(design: Dac8) -> list[float]:
    count = int(round(design.max_unit_width_um / design.unit_width_um))
    return [on_grid(design.unit_width_um * step) for step in range(1, count + 1)]


def size_stack(design: Dac8, record: Record, work_dir: Path, sigma: float, mismatch: Mismatch, table: dict):
    print(f"unit source at W = {design.unit_width_um:g} um")
    unit, unit_point, points = size_unit(design, record, work_dir, sigma, mismatch, table)

    print("cascode and switch")
    cascode, cascode_point = size_cascode(design, record, points, unit_point)
    switch = size_switch(design, record)
    for label, block in (("unit", unit), ("cascode", cascode), ("switch", switch)):
        check_fingers(label, block)

    print("headroom")
    source_device = Device(on_grid(unit["w_um"] * design.cell_units), unit["l_um"], design.cell_units)
    cascode_device = Device(cascode["w_um"], cascode["l_um"], cascode["fingers"])
    switch_device = Device(switch["w_um"], switch["l_um"], switch["fingers"])
    # the cascode source sits one array drain below avdd, so its gate starts 0.3 V further down for body effect
    guesses = (unit_point.vsg, cascode_point.vsg + 0.3)
    headroom = check_corners(design, record, work_dir, source_device, cascode_device, switch_device, guesses)
    return unit, unit_point, cascode, switch, headroom


def run(
    out_path: Path,
    work_dir: Path,
    design: Dac8,
    budget,
    bias_design,
    generator: str = "dogleg size",
    tables_dir: Path = DEFAULT_TABLES,
    specification: dict | None = None,
) -> dict:
    record = Record()
    work_dir = Path(work_dir)

    # sigma target
    print("sigma target")
    carry_units = 2 * design.cell_units - 1
    dnl = matching.dnl_bound(design.dnl_budget_lsb, design.dnl_sigmas, carry_units)
    record.add(
        "dnl_bound",
        {"budget_lsb": design.dnl_budget_lsb, "sigmas": design.dnl_sigmas, "carry_units": carry_units},
        {"sigma_u_pct": dnl * 100},
    )
    inl = matching.inl_yield_bound(design.inl_budget_lsb, design.inl_miss_per_sample, design.units)
    record.add(
        "inl_yield_bound",
        {"budget_lsb": design.inl_budget_lsb, "miss_per_sample": design.inl_miss_per_sample, "units": design.units},
        {"sigma_u_pct": inl * 100},
    )
    sigma = matching.sigma_target(dnl, inl)
    record.add(
        "sigma_target",
        {"dnl_pct": dnl * 100, "inl_yield_pct": inl * 100},
        {"sigma_u_pct": sigma * 100, "binding": "dnl" if dnl <= inl else "inl_yield"},
    )

    # mismatch constant
    model_file = global_model_file()
    a_vt_um = mismatch_constant(PMOS, model_file)
    a_vt = a_vt_um * 1e-6
    record.add(
        "mismatch_constant",
        {"file": str(model_file), "key": f"sw_mm_vth0_{PMOS}", "scope": "per device"},
        {"a_vt_v_um": a_vt_um, "a_vt_v_m": a_vt},
    )

    # characterisation
    tables_dir = Path(tables_dir)
    table_path = tables_dir / f"pfet_g5v0d10v5_{design.nominal_corner.table}.csv"
    fit_path = tables_dir / mismatch_fit.FIT_NAME
    table = characterised_table(table_path, MIN_WIDTH_UM)
    mismatch = Mismatch(mismatch_fit.read_fit(fit_path), a_vt)
    record.add(
        "mismatch_fit",
        {"file": str(fit_path), "scope": "pair constants", "table": str(table_path)},
        {
            "a_beta_pair_pct_um": mismatch.a_beta * 1e8,
            "a_vt_pair_mv_um": {f"{vov:g}": value * 1e3 for vov, value in sorted(mismatch.fit[PMOS]["a_vt_pair"].items())},
        },
    )

    # unit, cascode and switch, widened until the stack fits at every corner
    refused = {}
    for width in unit_widths(design):
        trial = replace(design, unit_width_um=width)
        attempt = Record()
        try:
            unit, unit_point, cascode, switch, headroom = size_stack(trial, attempt, work_dir / f"unit_w{width:g}",
                                                                     sigma, mismatch, table)
        except (SizingError, HeadroomError) as error:
            refused[f"{width:g}"] = str(error)
            print(f"  unit at W = {width:g} um refused: {error}")
            continue
        design = trial
        record.equations += attempt.equations
        break
    else:
        raise HeadroomError("no unit width from {:g} to {:g} um gives a stack that fits: {}".format(
            design.unit_width_um, design.max_unit_width_um,
            "; ".join(f"W = {width} um: {reason}" for width, reason in refused.items())))
    record.add("unit_width", {"refused": refused, "step_um": MIN_WIDTH_UM},
               {"w_um": design.unit_width_um, "widths_tried": len(refused) + 1})
    cascode["rout_unit_corners_mohm"] = {name: result["rout_unit_mohm"] for name, result in headroom.items()}
    array_vov = headroom[design.nominal]["source_vov_v"]
    array_sigma = matching.unit_sigma_fit(
        mismatch.a_beta, mismatch.a_vt(array_vov), array_vov, unit["w_um"] * 1e-6, unit["l_um"] * 1e-6
    )
    record.add(
        "unit_sigma_at_array_drain",
        {"vov_v": array_vov, "source_vsd_v": headroom[design.nominal]["source_vsd_v"], "corner": design.nominal},
        {"sigma_u_pct": array_sigma * 100},
    )
    unit["sigma_u_at_array_drain_pct"] = array_sigma * 100
    cascode["rout_unit_required_mohm"] = design.rout_unit_min_mohm

    sizing = {
        "generator": generator,
        "name": design.name,
        "specification": specification,
        "corners": [corner_entry(corner) for corner in design.corners],
        "nominal_corner": design.nominal,
        "unit": unit,
        "cascode": cascode,
        "switch": switch,
        "cell_units": design.cell_units,
        "unit_current_ua": design.unit_current * 1e6,
        "design": asdict(design),
        "headroom": headroom,
        "equations": record.equations,
    }
    # order of the msb blocks on the drawn block pitch
    from dogleg.layout import array
    from dogleg.sizing import order

    pitch = array.block_pitch_um(sizing)
    sizing["msb_order"] = order.choose_order(design.cell_units, pitch=pitch)
    record.add(
        "msb_order",
        {"seed": sizing["msb_order"]["seed"], "gradient_edge_to_edge": order.GRADIENT, "block_pitch_um": list(pitch)},
        {key: sizing["msb_order"][key] for key in ("worst_gradient", "worst_inl_lsb", "sequential_worst_inl_lsb")},
    )

    # where the reference bank sits against the array's gradients
    from dogleg.sizing import reference

    place = reference.study(pitch, bias_design.reference_units(design.unit_current), design.cell_units, reference.GAP_UM)
    sizing["reference_place"] = place
    record.add("reference_place", {"pitch_um": list(pitch), "gap_um": reference.GAP_UM,
                                   "gradient_edge_to_edge": order.GRADIENT},
               {"chosen": place["chosen"], "chosen_worst_pct": place["chosen_worst_pct"],
                "worst_pct": {name: entry["worst_pct"] for name, entry in place["places"].items()}})

    # the logic cells' fixed widths, which the netlists and the layout read from here
    from dogleg.netlist import logic as netlist_logic

    sizing["logic"] = netlist_logic.sizing_entry()

    # budgets and the nmos study read the sizes above
    from dogleg.sizing import budget as budgets, nmos_study

    print("budgets")
    verdicts = {}
    for equation in budgets.budget_equations(sizing, work_dir / "budget", tables_dir, budget):
        record.add(*equation)
        if "passes" in equation.result:
            verdicts[equation.name] = equation.result["passes"]
    sizing["budget_verdicts"] = verdicts

    from dogleg.sizing import bias

    print("bias")
    sizing["reference_current_ua"] = bias_design.reference_current_a * 1e6
    equations, sizing["bias"] = bias.size_bias(sizing, work_dir / "bias", tables_dir, bias_design)
    for equation in equations:
        record.add(*equation)
        if "passes" in equation.result:
            verdicts[equation.name] = equation.result["passes"]
    print("nmos alternative")
    # the alternative is sized at the narrowest width, where its table lies
    record.add(*nmos_study.nmos_study(sizing, work_dir / "nmos_study", tables_dir,
                                      replace(design, unit_width_um=MIN_WIDTH_UM)))

    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(json.dumps(sizing, indent=2) + "\n")
    failing = [name for name, passes in verdicts.items() if not passes]
    if failing:
        print(f"  budgets not met: {', '.join(failing)}")
    print(f"wrote {out_path}")
    return sizing
