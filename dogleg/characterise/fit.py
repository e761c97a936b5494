import math
import os
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from dogleg.characterise.mismatch import (
    COMMAND,
    TableError,
    read_mismatch,
    read_table,
    run_mismatch,
    write_table,
)

FIT_NAME = "mismatch_fit.csv"
VOV_EDGE_V = 1e-9

FIT_COLUMNS = (
    ("device", str, "{}"),
    ("vov_v", float, "{:.3f}"),
    ("a_vt_pair_mv_um", float, "{:.4f}"),
    ("a_beta_pair_pct_um", float, "{:.4f}"),
    ("points", int, "{:d}"),
    ("rms_residual_pct", float, "{:.3f}"),
    ("max_residual_pct", float, "{:.3f}"),
)


class FitError(RuntimeError):
    pass


def model_sigma_pct(area_um2, vov_v, a_beta_pct_um, a_vt_mv_um):
    # 2 A_vt / Vov in % um when A_vt is in mV um
    threshold_term = 0.2 * np.asarray(a_vt_mv_um) / np.asarray(vov_v)
    return np.sqrt(a_beta_pct_um**2 + threshold_term**2) / np.sqrt(area_um2)


def largest_magnitude(values) -> float:
    values = list(values)
    if not values:
        raise FitError("no residuals to pick the largest from")
    return max(abs(value) for value in values)


def fit_device(rows: list[dict]) -> dict:
    area = np.array([row["area_um2"] for row in rows])
    vov = np.array([row["vov_v"] for row in rows])
    sigma = np.array([row["sigma_pair_pct"] for row in rows])
    if np.any(sigma <= 0) or np.any(area <= 0) or np.any(vov <= 0):
        raise FitError("every area, overdrive and sigma must be positive")
    if len(set(vov)) < 2:
        raise FitError("A_beta needs at least two overdrives")

    # A_beta is not separable from an A_vt free at every Vov, so it is fitted
    # with one A_vt over the whole grid and then held while A_vt is refitted
    # per Vov; both are linear in sigma^2 * W * L, weighted to relative error
    weight = 1 / (area * sigma**2)
    columns = np.column_stack([weight, weight * 0.04 / vov**2])
    (beta_square, _), _ = nnls(columns, np.ones(len(rows)))
    a_beta = math.sqrt(beta_square)

    per_vov = {}
    for level in sorted(set(vov)):
        chosen = vov == level
        target = 1 - beta_square * weight[chosen]
        column = (weight[chosen] * 0.04 / level**2)[:, None]
        (vt_square,), _ = nnls(column, target)
        a_vt = math.sqrt(vt_square)
        residual = (model_sigma_pct(area[chosen], level, a_beta, a_vt) / sigma[chosen] - 1) * 100
        per_vov[float(level)] = {
            "a_vt_pair_mv_um": a_vt,
            "points": int(np.sum(chosen)),
            "rms_residual_pct": float(np.sqrt(np.mean(residual**2))),
            "max_residual_pct": largest_magnitude(residual),
        }
    return {"a_beta_pair_pct_um": a_beta, "per_vov": per_vov}


def fit_tables(table_paths) -> dict[str, dict]:
    fits = {}
    for path in table_paths:
        rows = read_mismatch(path)
        devices = sorted({row["device"] for row in rows})
        for device in devices:
            if device in fits:
                raise FitError(f"{device} appears in more than one table, the second in {path}")
            fits[device] = fit_device([row for row in rows if row["device"] == device])
    return fits


def fit_rows(fits: dict) -> list[dict]:
    rows = []
    for device, fit in fits.items():
        for vov, entry in sorted(fit["per_vov"].items()):
            rows.append({"device": device, "vov_v": vov, "a_beta_pair_pct_um": fit["a_beta_pair_pct_um"], **entry})
    return rows


def write_fit(fits: dict, path: Path, command: str = COMMAND) -> Path:
    return write_table(path, command, FIT_COLUMNS, fit_rows(fits))


def read_fit(path: Path) -> dict:
    path = Path(path)
    rows = read_table(path, FIT_COLUMNS)
    fits = {}
    for number, row in enumerate(rows, start=3):
        device = row["device"]
        a_beta = row["a_beta_pair_pct_um"] / 100
        a_vt = row["a_vt_pair_mv_um"] / 1000
        if a_beta < 0 or a_vt <= 0:
            raise TableError(f"{path} line {number}: A_beta below zero or A_vt not above zero")
        entry = fits.setdefault(device, {"a_beta_pair": a_beta, "a_vt_pair": {}})
        if entry["a_beta_pair"] != a_beta:
            raise TableError(f"{path} line {number}: A_beta of {device} differs from its first row")
        if row["vov_v"] in entry["a_vt_pair"]:
            raise TableError(f"{path} line {number}: Vov {row['vov_v']} V of {device} appears twice")
        entry["a_vt_pair"][row["vov_v"]] = a_vt
    return fits


def a_vt_at(fit: dict, device: str, vov: float) -> float:
    if device not in fit:
        raise FitError(f"{device} is not in the fit, which holds {sorted(fit)}")
    levels = sorted(fit[device]["a_vt_pair"])
    if vov < levels[0] - VOV_EDGE_V or vov > levels[-1] + VOV_EDGE_V:
        raise FitError(f"Vov {vov:.4g} V is outside the fitted range {levels[0]:g} to {levels[-1]:g} V for {device}")
    return float(np.interp(vov, levels, [fit[device]["a_vt_pair"][level] for level in levels]))


def pair_sigma(fit: dict, device: str, w_um: float, l_um: float, vov: float) -> float:
    a_beta = fit[device]["a_beta_pair"]
    a_vt = a_vt_at(fit, device, vov)
    return math.sqrt(a_beta**2 + (2 * a_vt / vov) ** 2) / math.sqrt(w_um * l_um)


def single_sigma(fit: dict, device: str, w_um: float, l_um: float, vov: float) -> float:
    return pair_sigma(fit, device, w_um, l_um, vov) / math.sqrt(2)


def characterise_mismatch(out_dir, work_dir, command: str = COMMAND, jobs: int | None = None, **grid) -> Path:
    tables = run_mismatch(out_dir, work_dir, command, jobs=jobs or os.cpu_count(), **grid)
    fits = fit_tables(tables.values())
    path = write_fit(fits, Path(out_dir) / FIT_NAME, command)
    for device, fit in fits.items():
        levels = ", ".join(
            f"{vov:g} V {entry['a_vt_pair_mv_um']:.2f}" for vov, entry in sorted(fit["per_vov"].items())
        )
        print(f"fit {device}: A_beta {fit['a_beta_pair_pct_um']:.3f} % um, A_vt (mV um) at {levels}")
    return path
