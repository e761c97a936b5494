from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dogleg.characterise import fit as mismatch_fit
from dogleg.characterise.unit_check import bias_at_current
from dogleg.sizing import matching
from dogleg.sizing.kit import GRID_UM, MIN_LENGTH_UM, NMOS
from dogleg.sizing.tables import MeasurementError, along_length, at_current, characterised_table
from dogleg.sizing.unit import FINE_STEPS, Dac8, first_accepted, length_grid

DEFAULT_TABLES = Path("data/characterisation")


class StudyError(ValueError):
    pass


class NmosMismatch:
    def __init__(self, fit: dict):
        if NMOS not in fit:
            raise StudyError(f"the mismatch fit holds no {NMOS}")
        self.fit = fit
        self.a_beta = fit[NMOS]["a_beta_pair"] * 1e-6

    def a_vt(self, vov: float) -> float:
        return mismatch_fit.a_vt_at(self.fit, NMOS, vov) * 1e-6

    def a_term(self, vov: float) -> float:
        return matching.a_term_fit(self.a_beta, self.a_vt(vov), vov)

    def accepts(self, vov: float, sigma: float, width_um: float, length_um: float) -> bool:
        return matching.accepts(self.a_term(vov), sigma, width_um * 1e-6, length_um * 1e-6)


def lowest_vov(mismatch: NmosMismatch) -> float:
    return min(mismatch.fit[NMOS]["a_vt_pair"])


def table_search(design: Dac8, table: dict, mismatch: NmosMismatch, sigma: float):
    points = []
    for length in sorted(table):
        try:
            points.append(at_current(table, length, design.unit_current))
        except MeasurementError:
            continue
    if len(points) < 2:
        raise StudyError(f"the NMOS table reaches {design.unit_current * 1e6:g} uA at fewer than two lengths")

    # short lengths carry the unit current below the fit's lowest overdrive, where
    # the fit gives no A_vt, and are rejected rather than extrapolated
    lowest = lowest_vov(mismatch)
    below = []

    def accepted(length):
        vov = along_length(points, length, "vov")
        if vov < lowest:
            below.append(length)
            return False
        return mismatch.accepts(vov, sigma, design.unit_width_um, length)

    coarse = first_accepted(design, points, accepted)
    if below:
        print(f"  note: NMOS lengths {below[0]} to {below[-1]} um carry {design.unit_current * 1e6:g} uA below Vov {lowest:g} V and are rejected")
    if coarse is None:
        raise StudyError(f"no NMOS length up to {design.max_length_um} um at W = {design.unit_width_um} um reaches sigma_u {sigma * 100:.3f} %")
    return coarse, points


def exact_candidates(work_dir: Path, design: Dac8, lengths_um, guesses_v) -> list[dict]:
    def one(pair):
        length, guess = pair
        bias = bias_at_current(work_dir, NMOS, design.unit_width_um, length, design.unit_current, guess)
        # the bias deck holds the drain at 1 V, which meets max(Vov + 0.3 V, 1 V) only up to 0.7 V
        if bias["vov_v"] > 0.7:
            raise StudyError(f"NMOS at L = {length} um needs Vov {bias['vov_v']:.3f} V, past the 1 V drain of the bias deck")
        return {"length_um": length, **bias}

    with ThreadPoolExecutor(max_workers=len(lengths_um)) as pool:
        return list(pool.map(one, zip(lengths_um, guesses_v)))


def nmos_unit(design: Dac8, table: dict, mismatch: NmosMismatch, sigma: float, work_dir: Path, steps: int = FINE_STEPS) -> dict:
    coarse, points = table_search(design, table, mismatch, sigma)
    candidates = length_grid(max(MIN_LENGTH_UM, coarse - steps * GRID_UM), coarse + steps * GRID_UM)
    guesses = [along_length(points, length, "vsg") for length in candidates]
    exact = exact_candidates(work_dir, design, candidates, guesses)

    verdicts = [
        point["vov_v"] >= lowest_vov(mismatch) and mismatch.accepts(point["vov_v"], sigma, design.unit_width_um, point["length_um"])
        for point in exact
    ]
    if True not in verdicts:
        raise StudyError(f"no NMOS candidate from {candidates[0]} to {candidates[-1]} um is accepted, the table search is off")
    first = verdicts.index(True)
    if first == 0 and candidates[0] > MIN_LENGTH_UM:
        raise StudyError(f"every NMOS candidate from {candidates[0]} um is accepted, the table search is off")
    chosen = exact[first]
    width = design.unit_width_um * 1e-6
    length = chosen["length_um"] * 1e-6
    sigma_u = matching.unit_sigma_fit(mismatch.a_beta, mismatch.a_vt(chosen["vov_v"]), chosen["vov_v"], width, length)
    return {
        "w_um": design.unit_width_um,
        "l_um": chosen["length_um"],
        "table_length_um": coarse,
        "vov_v": chosen["vov_v"],
        "vgs_v": chosen["drive_v"],
        "sigma_u_pct": sigma_u * 100,
        "area_um2": round(design.unit_width_um * chosen["length_um"], 4),
    }


def study_line(nmos: dict, pmos: dict, units: int) -> tuple:
    for label, unit in (("NMOS", nmos), ("PMOS", pmos)):
        for key in ("w_um", "l_um", "vov_v"):
            if key not in unit:
                raise StudyError(f"the {label} unit has no {key}")
        if unit["w_um"] <= 0 or unit["l_um"] <= 0:
            raise StudyError(f"the {label} unit's W and L must be positive")
    nmos_area = nmos["w_um"] * nmos["l_um"]
    pmos_area = pmos["w_um"] * pmos["l_um"]
    return (
        "nmos_study",
        {
            "pmos": {"w_um": pmos["w_um"], "l_um": pmos["l_um"], "vov_v": pmos["vov_v"], "sigma_u_pct": pmos.get("sigma_u_pct")},
            "nmos": {key: nmos[key] for key in nmos},
            "array_units": units,
        },
        {
            "nmos_area_um2": nmos_area,
            "pmos_area_um2": pmos_area,
            "nmos_array_um2": nmos_area * units,
            "pmos_array_um2": pmos_area * units,
            "area_ratio": nmos_area / pmos_area,
            "nmos_smaller": nmos_area < pmos_area,
        },
    )


def nmos_study(sizing: dict, work_dir: Path, tables_dir: Path, design: Dac8, steps: int = FINE_STEPS) -> tuple:
    try:
        pmos = sizing["unit"]
        sigma = pmos["sigma_target_pct"] / 100
    except (KeyError, TypeError):
        raise StudyError("sizing has no unit/sigma_target_pct entry, run dogleg size first") from None
    tables_dir = Path(tables_dir)
    table_name = f"nfet_g5v0d10v5_{design.nominal_corner.table}"
    table = characterised_table(tables_dir / f"{table_name}.csv", design.unit_width_um)
    mismatch = NmosMismatch(mismatch_fit.read_fit(tables_dir / mismatch_fit.FIT_NAME))
    nmos = nmos_unit(design, table, mismatch, sigma, Path(work_dir), steps)
    # the array's sites hold the spare unit as well
    name, inputs, result = study_line(nmos, pmos, design.units + 1)
    inputs.update({"sigma_target_pct": sigma * 100, "current_ua": design.unit_current * 1e6, "table": table_name,
                   "fit": "NMOS pair constants"})
    return name, inputs, result
