import json
from pathlib import Path

import numpy as np

from dogleg import ngspice
from dogleg.characterise.bins import check_point, short_name
from dogleg.characterise.fit import read_fit, single_sigma
from dogleg.characterise.mismatch import (
    AREAS_UM2,
    COMMAND,
    SEED,
    drive_expression,
    instance,
    node_expression,
    node_voltage,
    operating,
    preamble,
    read_currents,
    read_mismatch,
    run_mismatch,
    table_path,
)
from dogleg.sizing.kit import MIN_WIDTH_UM, NMOS, PMOS

TOLERANCE = 0.25
UNIT_SAMPLES = 200
UNIT_SEED = SEED
UNIT_DRAIN_V = 1.0
SERVO_STEPS = 12
SERVO_LIMIT_V = 0.3

# a 20-pair sigma scatters by 1/sqrt(38) = 16 % and a 200-pair one by 5 %, so 55 % is 3.2 standard deviations of their ratio
CI_TOLERANCE = 0.55
CI_SAMPLES = 20
CI_AREAS_UM2 = (AREAS_UM2[2],)
CI_OVERDRIVES_V = (0.8,)


class UnitCheckError(RuntimeError):
    pass


class MismatchCheckError(RuntimeError):
    pass


def judge(predicted: float, measured: float, tolerance: float = TOLERANCE) -> dict:
    if not (predicted > 0 and measured > 0):
        raise UnitCheckError(f"predicted {predicted} and measured {measured} must both be above zero")
    ratio = predicted / measured
    return {"ratio": ratio, "tolerance": tolerance, "verdict": "pass" if abs(ratio - 1) <= tolerance else "fail"}


def read_unit(sizing_path: Path) -> dict:
    sizing_path = Path(sizing_path)
    if not sizing_path.is_file():
        raise UnitCheckError(f"{sizing_path} not found, run dogleg size first")
    try:
        unit = json.loads(sizing_path.read_text())["unit"]
    except (ValueError, KeyError) as error:
        raise UnitCheckError(f"{sizing_path} has no readable unit entry ({error})") from None
    for key in ("device", "w_um", "l_um", "vov_v", "vsg_v", "current_ua"):
        if key not in unit:
            raise UnitCheckError(f"{sizing_path} unit entry lacks {key}")
    return unit


def unit_deck(device: str, w_um: float, l_um: float, drive: float, drain: float, samples: int, seed: int) -> str:
    title = (
        f"{short_name(device)} unit cells, W/L = {w_um:.2f}/{l_um:.2f} um, drive {drive:.4f} V, "
        f"drain {drain} V, {samples} instances, tt_mm, seed {seed}"
    )
    lines = preamble(title, "tt_mm", seed)
    lines += [
        f"vg g 0 dc {node_voltage(device, drive):.6f}",
        f"vd d 0 dc {node_voltage(device, drain):.6f}",
    ]
    lines += [instance(device, k, "d", "g", w_um, l_um) for k in range(samples)]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print {operating(device, k, 'id')}" for k in range(samples)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure_unit(work_dir: Path, device: str, w_um: float, l_um: float, drive: float, samples: int, seed: int) -> dict:
    check_point(device, w_um, l_um)
    name = f"unit_{short_name(device)}_w{w_um:.2f}_l{l_um:.2f}"
    folder = Path(work_dir) / name
    deck = unit_deck(device, w_um, l_um, drive, UNIT_DRAIN_V, samples, seed)
    log = ngspice.run(deck, folder, name, seed=seed)
    currents = read_currents(log, folder / f"{name}.log", device, samples)
    return {
        "measured_pct": float(np.std(currents / np.mean(currents), ddof=1) * 100),
        "mean_id_a": float(np.mean(currents)),
    }


def bias_deck(device: str, w_um: float, l_um: float, current: float, guess: float) -> str:
    lines = preamble(f"{short_name(device)} at {current * 1e6:g} uA, W/L = {w_um:.2f}/{l_um:.2f} um, tt", "tt")
    lines += [
        instance(device, 0, "d", "g", w_um, l_um),
        f"vg g 0 dc {node_voltage(device, guess):.4f}",
        f"vd d 0 dc {node_voltage(device, UNIT_DRAIN_V):.4f}",
        ".control",
        "set num_threads=1",
        "op",
    ]
    drain_current = f"abs({operating(device, 0, 'id')})"
    drive = drive_expression(device, "g")

    # newton step on ln(id), clamped for the first steps from a rough guess
    for _ in range(SERVO_STEPS):
        lines += [
            f"let step = ln({drain_current} / {current}) / ({operating(device, 0, 'gm')} / {drain_current})",
            f"let clamped = step * (abs(step) le {SERVO_LIMIT_V}) + {SERVO_LIMIT_V} * ((step gt {SERVO_LIMIT_V}) - (step lt -{SERVO_LIMIT_V}))",
            f"let gate = {node_expression(device, f'{drive} - clamped')}",
            "alter vg dc = gate",
            "op",
        ]
    lines += [
        f"let id_0 = {drain_current}",
        "print id_0",
        f"let vth_0 = abs({operating(device, 0, 'vth')})",
        "print vth_0",
        f"let drive_0 = {drive}",
        "print drive_0",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def bias_at_current(work_dir: Path, device: str, w_um: float, l_um: float, current: float, guess: float = 1.3) -> dict:
    name = f"bias_{short_name(device)}_w{w_um:.2f}_l{l_um:.2f}"
    folder = Path(work_dir) / name
    log = ngspice.run(bias_deck(device, w_um, l_um, current, guess), folder, name)
    values = ngspice.read_values(log, ["id_0", "vth_0", "drive_0"], origin=str(folder / f"{name}.log"))
    if abs(values["id_0"] / current - 1) > 1e-4:
        raise UnitCheckError(f"gate servo ended at {values['id_0']:.6g} A for {current:.6g} A, see {folder}")
    return {"drive_v": values["drive_0"], "vov_v": values["drive_0"] - values["vth_0"]}


def compare(fit, work_dir, device, w_um, l_um, vov, drive, samples, seed) -> dict:
    predicted = single_sigma(fit, device, w_um, l_um, vov) * 100
    measured = measure_unit(work_dir, device, w_um, l_um, drive, samples, seed)
    return {
        "device": device,
        "w_um": w_um,
        "l_um": l_um,
        "vov_v": vov,
        "drive_v": drive,
        "drain_v": UNIT_DRAIN_V,
        "predicted_pct": predicted,
        **measured,
        "samples": samples,
        "seed": seed,
        **judge(predicted, measured["measured_pct"]),
    }


def shown(result: dict, label: str) -> str:
    return (
        f"{label}: {short_name(result['device'])} {result['w_um']:.2f}/{result['l_um']:.2f} um at Vov "
        f"{result['vov_v']:.3f} V, predicted {result['predicted_pct']:.3f} %, measured {result['measured_pct']:.3f} % "
        f"({result['samples']} samples, seed {result['seed']}), ratio {result['ratio']:.3f}, {result['verdict']}"
    )


def compare_unit(sizing_path, fit_path, work_dir, samples: int = UNIT_SAMPLES, seed: int = UNIT_SEED) -> dict:
    unit = read_unit(sizing_path)
    fit = read_fit(fit_path)
    result = compare(
        fit, work_dir, unit["device"], unit["w_um"], unit["l_um"], unit["vov_v"], unit["vsg_v"], samples, seed
    )
    print(shown(result, "unit"), flush=True)
    if result["verdict"] != "pass":
        raise UnitCheckError(f"{shown(result, 'unit')}, outside {TOLERANCE * 100:g} %")
    return result


def compare_nmos_unit(sizing_path, fit_path, work_dir, samples: int = UNIT_SAMPLES, seed: int = UNIT_SEED) -> dict:
    unit = read_unit(sizing_path)
    fit = read_fit(fit_path)
    bias = bias_at_current(work_dir, NMOS, MIN_WIDTH_UM, unit["l_um"], unit["current_ua"] * 1e-6)
    result = compare(fit, work_dir, NMOS, MIN_WIDTH_UM, unit["l_um"], bias["vov_v"], bias["drive_v"], samples, seed)
    print(shown(result, "nmos study"), flush=True)
    return result


def point_key(row: dict) -> tuple:
    return (row["device"], round(row["w_um"], 2), round(row["l_um"], 2), round(row["vov_v"], 3))


def compare_mismatch(committed_csv, fresh_csv, tolerance: float = CI_TOLERANCE) -> list[dict]:
    committed = {point_key(row): row for row in read_mismatch(committed_csv)}
    fresh = read_mismatch(fresh_csv)
    comparisons = []
    failures = []
    for row in fresh:
        key = point_key(row)
        label = f"{short_name(row['device'])} W/L {row['w_um']:.2f}/{row['l_um']:.2f} um Vov {row['vov_v']:g} V"
        if key not in committed:
            failures.append(f"{label} is missing from {committed_csv}")
            continue
        reference = committed[key]["sigma_pair_pct"]
        deviation = row["sigma_pair_pct"] / reference - 1
        comparisons.append(
            {"point": label, "committed_pct": reference, "fresh_pct": row["sigma_pair_pct"], "deviation": deviation}
        )
        if abs(deviation) > tolerance:
            failures.append(
                f"{label}: fresh {row['sigma_pair_pct']:.3f} % against committed {reference:.3f} %, "
                f"{deviation * 100:+.1f} % past {tolerance * 100:g} %"
            )
    if failures:
        raise MismatchCheckError("; ".join(failures))
    return comparisons


def ci_mismatch(work_dir, committed_dir="data/characterisation", jobs: int = 2) -> list[dict]:
    fresh_dir = Path(work_dir) / "fresh"
    tables = run_mismatch(
        fresh_dir,
        Path(work_dir) / "runs",
        f"{COMMAND} --ci",
        devices=(PMOS, NMOS),
        areas_um2=CI_AREAS_UM2,
        overdrives_v=CI_OVERDRIVES_V,
        samples=CI_SAMPLES,
        jobs=jobs,
    )
    comparisons = []
    for device, fresh in tables.items():
        comparisons += compare_mismatch(table_path(committed_dir, device), fresh)
    for entry in comparisons:
        print(
            f"ci mismatch: {entry['point']}, fresh {entry['fresh_pct']:.3f} %, committed {entry['committed_pct']:.3f} %, "
            f"{entry['deviation'] * 100:+.1f} %"
        )
    return comparisons
