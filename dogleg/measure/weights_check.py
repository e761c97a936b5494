import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from dogleg import ngspice
from dogleg.measure import linearity
from dogleg.netlist import render
from dogleg.sizing.kit import Corner, KitError, model_library, nominal_of

SIZING = Path("build/dac8/sizing.json")
NETLISTS = ("netlist/dac8_block.spice", "netlist/dac8_steer.spice", "netlist/dac8_reference_row.spice",
            "netlist/bias_regulated.spice", "netlist/dac8.spice")
BENCHES = {"static": "benches/dac8_static.sp", "weights": "benches/dac8_weights.sp"}
# the nominal run and two fixed mismatch samples, at the nominal corner
RUNS = (("nominal", "", None), ("sample1", "_mm", 11), ("sample2", "_mm", 12))
TOLERANCE_LSB = 0.02


class WeightsCheckError(RuntimeError):
    pass


def bench_deck(path: Path, title: str, where: Corner, library: str, seed, root: Path) -> str:
    # a committed bench on the committed netlists, with the models and conditions that signoff would supply
    body = Path(path).read_text().splitlines()
    lines = [f"* {title}", f".lib {model_library()} {library}", f".param vdd={where.avdd:g}", f".temp {where.temperature:g}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".include {root / netlist}" for netlist in NETLISTS]
    return "\n".join(lines + body[1:]) + "\n"


def deck(bench: str, where: Corner, library: str, seed, root: Path) -> str:
    return bench_deck(root / BENCHES[bench], f"{bench} bench for the weights check, {library}", where, library, seed, root)


def curves(folder: Path, bench: str) -> tuple[np.ndarray, np.ndarray]:
    rows = linearity.read_currents(folder / "currents.txt")
    if bench == "static":
        return linearity.transfer(rows)
    weights_p, weights_n = linearity.cell_weights(rows)
    return linearity.superposed(rows[0][0], weights_p), rows[0][1] - linearity.superposed(0.0, weights_n)


def compare(full, superposed) -> dict:
    # the two curves on one endpoint line, code by code
    figures = {}
    for side, first, second in (("p", full[0], superposed[0]), ("n", full[1][::-1], superposed[1][::-1])):
        dnl_full, inl_full = linearity.endpoint_errors(first)
        dnl_super, inl_super = linearity.endpoint_errors(second)
        figures[f"dnl_{side}_difference_lsb"] = linearity.largest(dnl_full - dnl_super)
        figures[f"inl_{side}_difference_lsb"] = linearity.largest(inl_full - inl_super)
    figures["largest_difference_lsb"] = max(figures.values())
    return figures


def run(work_dir: Path, where: Corner, root: Path = Path("."), jobs: int = 6, tolerance: float = TOLERANCE_LSB) -> dict:
    work_dir, root = Path(work_dir), Path(root).resolve()

    def one(task):
        (name, suffix, seed), bench = task
        folder = work_dir / f"{name}_{bench}"
        ngspice.run(deck(bench, where, where.process + suffix, seed, root), folder, bench)
        print(f"weights check: {name} {bench} done", flush=True)
        return (name, bench), curves(folder, bench)

    tasks = [(entry, bench) for entry in RUNS for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(pool.map(one, tasks))

    report = {}
    for name, _, _ in RUNS:
        report[name] = compare(results[(name, "static")], results[(name, "weights")])
        print(f"weights check: {name}, largest DNL or INL difference {report[name]['largest_difference_lsb']:.4f} LSB")
    failing = [name for name, figures in report.items() if figures["largest_difference_lsb"] > tolerance]
    if failing:
        raise WeightsCheckError(f"weights bench differs from the full sweep by more than {tolerance} LSB in {', '.join(failing)}")
    return report


def main() -> int:
    try:
        try:
            where = nominal_of(render.load_sizing(SIZING))
        except (KitError, render.SizingError) as error:
            raise WeightsCheckError(f"{SIZING}: {error}") from None
        run(Path("build/weights_check"), where)
    except (WeightsCheckError, ngspice.NgspiceError, linearity.LinearityError) as error:
        print(f"weights check: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
