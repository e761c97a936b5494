import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dogleg import ngspice
from dogleg.measure import settling, weights_check
from dogleg.netlist import render
from dogleg.sizing import budget
from dogleg.sizing.kit import Corner, KitError, corners_of, find_corner, model_library, nominal_of

SIZING = Path("build/dac8/sizing.json")
CELL_NETLISTS = ("netlist/dac8_block.spice", "netlist/dac8_steer.spice", "netlist/switch_driver.spice")
STEP_BENCH = "benches/dac8_step.sp"
EDGES_S = (20e-9, 80e-9)
STOP_S = 140e-9
EDGE_S = 0.5e-9
# a factor of 2 either way lies far outside
TOLERANCE = 0.2


class KickError(ValueError):
    pass


def load_figures(sizing: dict) -> tuple[float, float, float]:
    try:
        load = sizing["specification"]["load"]
        return float(load["resistance_ohm"]), float(load["capacitance_pf"]) * 1e-12, float(sizing["unit_current_ua"]) * 1e-6
    except (KeyError, TypeError, ValueError) as error:
        raise KickError(f"sizing has no usable load or unit current ({error!r})") from None


def cell_deck(sizing: dict, where: Corner, root: Path) -> str:
    # one MSB cell driven by its own switch driver, VBP and VCP from the headroom check
    headroom = budget.entry(sizing, "headroom", where.name)
    avdd = where.avdd
    vbp = avdd - budget.entry(headroom, "source_vsg_v")
    vcp = avdd - budget.entry(headroom, "vcp_below_avdd_v")
    load_ohm, load_f, _ = load_figures(sizing)
    rise, fall = EDGES_S
    lines = [f"* one-cell kick at {where.name}", f".lib {model_library()} {where.process}", f".temp {where.temperature:g}"]
    lines += [f".include {root / path}" for path in CELL_NETLISTS]
    lines += [
        f"vdd avdd 0 {avdd:g}",
        f"vbp vbp 0 {vbp:.5f}",
        f"vcp vcp 0 {vcp:.5f}",
        f"vsel sel 0 pwl(0 0 {rise:.4g} 0 {rise + EDGE_S:.4g} {avdd:g} {fall:.4g} {avdd:g} {fall + EDGE_S:.4g} 0)",
        "xblock avdd vbp drain dac8_block",
        "xsteer avdd vcp drain swp swn ioutp ioutn dac8_steer",
        "xdriver avdd 0 sel swp swn switch_driver",
    ]
    for side in ("p", "n"):
        lines += [f"rl{side} iout{side} 0 {load_ohm:g}", f"cl{side} iout{side} 0 {load_f:g}"]
    lines += [".control", "set num_threads=1", f"tran 0.01n {STOP_S:.4g}", "wrdata cell.txt v(ioutp) v(ioutn)", ".endc",
              ".end", ""]
    return "\n".join(lines)


def step_deck(where: Corner, root: Path) -> str:
    return weights_check.bench_deck(root / STEP_BENCH, f"step bench for the kick check, {where.name}", where,
                                    where.process, None, root)


def measured_cell_kick(sizing: dict, where: Corner, folder: Path, root: Path) -> float:
    ngspice.run(cell_deck(sizing, where, root), folder, "cell", stale=("cell.txt",))
    time, waves = settling.read_waveforms(folder / "cell.txt")
    cell_units = int(budget.entry(sizing, "cell_units"))
    return settling.kick_lsb(time, waves, EDGES_S, steps=cell_units)["kick_lsb"]


def measured_step_kick(where: Corner, folder: Path, root: Path) -> float:
    ngspice.run(step_deck(where, root), folder, "step", stale=("step.txt", "edges.txt"))
    edges = ngspice.read_values((folder / "edges.txt").read_text(errors="replace"), ("rise_edge", "fall_edge"),
                                str(folder / "edges.txt"))
    time, waves = settling.read_waveforms(folder / "step.txt")
    return settling.kick_lsb(time, waves, (edges["rise_edge"], edges["fall_edge"]))["kick_lsb"]


def switch_points(sizing: dict, where: Corner, folder: Path) -> dict:
    cells, fingers_per_unit = budget.switch_cells(sizing)
    switch = budget.entry(sizing, "switch")
    finger_um = round(float(switch["w_um"]) / int(switch["fingers"]), 4)
    _, _, unit_current = load_figures(sizing)
    output_v = float(budget.entry(sizing, "specification", "full_scale_output_v"))
    return budget.measure_switches(folder, where, finger_um, float(switch["l_um"]), fingers_per_unit, cells, unit_current,
                                   1, output_v)


def modelled(sizing: dict, where: Corner, points: dict) -> dict:
    # the schematic has no wiring: one cell sees the load and its own switch's drain, a full-scale step every cell's
    load_ohm, load_f, unit_current = load_figures(sizing)
    counts = budget.cell_counts(sizing)
    cell = max(counts)
    cell_node = load_f + budget.drain_capacitance(points[f"on{cell}"])
    on = points[f"on{cell}"]
    cell_kick = budget.kick_lsb(budget.kick_charge(on["cgdo"], where.avdd, budget.overdrive(on)), cell_node, unit_current,
                                load_ohm)
    caps = {state: {size: budget.drain_capacitance(points[f"{state}{size}"]) for size in counts} for state in ("on", "off")}
    node = load_f + budget.output_capacitance(caps, counts, 0.0).result["c_out_worst_pf"] * 1e-12
    step = budget.kick_equation({where.name: points}, {where.name: where.avdd}, {where.name: node}, counts, unit_current,
                                load_ohm).result["full_scale_kick_lsb"][where.name]
    return {"cell_kick_lsb": cell_kick, "full_scale_kick_lsb": step}


def compare(model: float, measured: float, tolerance: float = TOLERANCE) -> dict:
    for label, value in (("model", model), ("measured", measured)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < float("inf"):
            raise KickError(f"the {label} kick must be a positive number of LSB, not {value!r}")
    ratio = model / measured
    return {"model_lsb": model, "measured_lsb": measured, "ratio": ratio,
            "verdict": "pass" if abs(ratio - 1) <= tolerance else "fail"}


def check(sizing: dict, work: Path, root: Path = Path("."), corners=None, step_corner: str | None = None) -> dict:
    root = Path(root).resolve()
    try:
        available = corners_of(sizing)
        chosen = [find_corner(available, name) for name in corners] if corners else list(available)
        step_where = find_corner(available, step_corner) if step_corner else nominal_of(sizing)
    except KitError as error:
        raise KickError(str(error)) from None

    def one_cell(where):
        folder = Path(work) / f"cell_{where.name}"
        points = switch_points(sizing, where, folder)
        return where.name, compare(modelled(sizing, where, points)["cell_kick_lsb"],
                                   measured_cell_kick(sizing, where, folder, root))

    def full_scale():
        folder = Path(work) / f"step_{step_where.name}"
        points = switch_points(sizing, step_where, folder)
        return compare(modelled(sizing, step_where, points)["full_scale_kick_lsb"],
                       measured_step_kick(step_where, folder, root))

    with ThreadPoolExecutor(max_workers=len(chosen) + 1) as pool:
        step = pool.submit(full_scale)
        cells = dict(pool.map(one_cell, chosen))
        report = {"cell": cells, "full_scale": {step_where.name: step.result()}}
    report["verdict"] = "pass" if all(entry["verdict"] == "pass" for part in ("cell", "full_scale")
                                      for entry in report[part].values()) else "fail"
    return report


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m dogleg.measure.kick",
                                     description="holds the sizer's switch kick against a one-cell transient and the step bench")
    parser.add_argument("--sizing", type=Path, default=SIZING)
    parser.add_argument("--work", type=Path, default=Path("build/kick"))
    parser.add_argument("--corner", action="append", help="one-cell corners, every corner of the sizing unless named")
    arguments = parser.parse_args(argv)
    try:
        report = check(render.load_sizing(arguments.sizing), arguments.work, corners=arguments.corner)
    except (KickError, render.SizingError, budget.BudgetError, settling.SettlingError, ngspice.NgspiceError,
            json.JSONDecodeError) as error:
        print(f"kick: {error}", file=sys.stderr)
        return 1
    for part, label in (("cell", "one cell"), ("full_scale", "full-scale step")):
        for name, entry in report[part].items():
            print(f"kick: {label:15s} {name:8s} model {entry['model_lsb']:.3f} LSB, transient {entry['measured_lsb']:.3f} LSB, "
                  f"ratio {entry['ratio']:.3f}, {entry['verdict']}")
    print(f"kick: {report['verdict']}, within {TOLERANCE:.0%}")
    return 0 if report["verdict"] == "pass" else 1


if __name__ == "__main__":
    sys.exit(main())
