from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dogleg import ngspice
from dogleg.sizing.kit import PMOS, Corner, model_library

OPERATING_FIELDS = ("id", "gm", "gds", "gmbs", "vth", "vdsat")
SERVO_STEPS = 10


class MeasurementError(RuntimeError):
    pass


@dataclass
class Point:
    length_um: float
    current: float
    vsg: float
    vov: float
    vsd: float
    gm_id: float
    gds: float
    vdsat: float


def device(index: int, parameter: str) -> str:
    return f"@m.x{index}.m{PMOS}[{parameter}]"


def preamble(title: str, where: Corner) -> list[str]:
    return [
        f"* {title}",
        f".lib {model_library()} {where.process}",
        f".temp {where.temperature}",
    ]


def control_start() -> list[str]:
    return [".control", "set num_threads=1"]


def printed(name: str, expression: str) -> list[str]:
    return [f"let {name} = {expression}", f"print {name}"]


def drain_rule(index: int, avdd: float, vsg: str) -> list[str]:
    # vsd = max(vov + 0.3 V, 1 V)
    excess = f"excess{index}"
    return [
        f"let {excess} = {vsg} - abs({device(index, 'vth')}) - 0.7",
        f"let drain{index} = {avdd} - 1 - {excess} * ({excess} gt 0)",
        f"alter vd{index} dc = drain{index}",
    ]


def characterised_table(path, width_um: float = 0.42) -> dict:
    # one column of operating points per length, from a committed characterisation table
    from dogleg.characterise.tables import read_table

    rows = read_table(path)
    rows = rows[np.isclose(rows["w_um"], width_um, rtol=0, atol=1e-6)]
    if len(rows) == 0:
        raise MeasurementError(f"{path} holds no rows at W = {width_um} um")

    table = {}
    for length in sorted(set(rows["l_um"].tolist())):
        column = np.sort(rows[np.isclose(rows["l_um"], length, rtol=0, atol=1e-6)], order="vov_v")
        table[round(float(length), 2)] = {
            "id": column["id_a"],
            "gm": column["gm_s"],
            "gds": column["gds_s"],
            "vth": column["vth_v"],
            "vdsat": column["vdsat_v"],
            "vsd": column["vds_v"],
            "vsg": column["vgs_v"],
            "vov": column["vov_v"],
        }
    return table


def at_current(table, length_um: float, current: float) -> Point:
    column = table[length_um]
    log_current = np.log(column["id"])
    if not np.all(np.diff(log_current) > 0):
        raise MeasurementError(f"id is not monotonic in vsg at L = {length_um} um")
    target = np.log(current)
    if not log_current[0] <= target <= log_current[-1]:
        raise MeasurementError(
            f"{current * 1e6:g} uA lies outside the table at L = {length_um} um "
            f"({column['id'][0]:.3g} to {column['id'][-1]:.3g} A)"
        )

    def pick(values):
        return float(np.interp(target, log_current, values))

    return Point(
        length_um=length_um,
        current=current,
        vsg=pick(column["vsg"]),
        vov=pick(column["vov"]),
        vsd=pick(column["vsd"]),
        gm_id=pick(column["gm"] / column["id"]),
        gds=pick(column["gds"] / column["id"]) * current,
        vdsat=pick(column["vdsat"]),
    )


def along_length(points: list[Point], length_um: float, field: str) -> float:
    lengths = np.log([point.length_um for point in points])
    return float(np.interp(np.log(length_um), lengths, [getattr(point, field) for point in points]))


def gate_servo(index: int, current: float) -> list[str]:
    # newton step on ln(id), which stays well behaved from weak to strong inversion
    step = f"step{index}"
    return [
        f"let {step} = ln(i(vd{index}) / {current}) / ({device(index, 'gm')} / i(vd{index}))",
        f"let gate{index} = v(g{index}) + {step} * (abs({step}) le 0.3) + 0.3 * (({step} gt 0.3) - ({step} lt -0.3))",
        f"alter vg{index} dc = gate{index}",
    ]


def candidates_deck(lengths_um, width_um: float, current: float, guesses_vsg, where: Corner) -> str:
    avdd = where.avdd
    lines = preamble(f"{PMOS} at {current * 1e6:g} uA, W = {width_um} um, {where.name}", where)
    lines.append(f"vdd avdd 0 {avdd}")
    for i, (length, vsg) in enumerate(zip(lengths_um, guesses_vsg)):
        lines += [
            f"x{i} d{i} g{i} avdd avdd {PMOS} w={width_um:.2f} l={length:.2f} nf=1",
            f"vg{i} g{i} 0 dc {avdd - vsg:.4f}",
            f"vd{i} d{i} 0 dc {avdd - 1}",
        ]

    lines += control_start()
    lines.append("op")
    for _ in range(SERVO_STEPS):
        for i in range(len(lengths_um)):
            lines += gate_servo(i, current)
            lines += drain_rule(i, avdd, f"({avdd} - gate{i})")
        lines.append("op")
    for i in range(len(lengths_um)):
        for field in OPERATING_FIELDS:
            lines += printed(f"{field}_{i}", device(i, field))
        lines += printed(f"vsg_{i}", f"{avdd} - v(g{i})")
        lines += printed(f"vsd_{i}", f"{avdd} - v(d{i})")
        lines += printed(f"terminal_{i}", f"i(vd{i})")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def at_current_exact(work_dir: Path, name: str, lengths_um, width_um: float, current: float, guesses_vsg, where: Corner):
    folder = Path(work_dir) / name
    print(f"ngspice: {name}, {len(lengths_um)} lengths at {current * 1e6:g} uA in {folder}")
    log = ngspice.run(candidates_deck(lengths_um, width_um, current, guesses_vsg, where), folder, name)

    fields = OPERATING_FIELDS + ("vsg", "vsd", "terminal")
    names = [f"{field}_{i}" for i in range(len(lengths_um)) for field in fields]
    values = ngspice.read_values(log, names, origin=str(folder / f"{name}.log"))

    points = []
    for i, length in enumerate(lengths_um):
        # the servo holds the drain terminal's current; at high overdrive the impact-ionisation current to the
        # body (isub) parts it from the channel's id by about 1e-4
        drain_current = abs(values[f"id_{i}"])
        terminal = abs(values[f"terminal_{i}"])
        if abs(terminal / current - 1) > 1e-4:
            raise MeasurementError(
                f"gate servo at L = {length} um ended at {terminal:.6g} A for {current:.6g} A, see {folder}"
            )
        vov = values[f"vsg_{i}"] - abs(values[f"vth_{i}"])
        vsd_rule = max(vov + 0.3, 1.0)
        if abs(values[f"vsd_{i}"] - vsd_rule) > 5e-3:
            raise MeasurementError(f"drain at L = {length} um is {values[f'vsd_{i}']:.4f} V, rule gives {vsd_rule:.4f} V")
        points.append(
            Point(
                length_um=length,
                current=drain_current,
                vsg=values[f"vsg_{i}"],
                vov=vov,
                vsd=values[f"vsd_{i}"],
                gm_id=values[f"gm_{i}"] / drain_current,
                gds=values[f"gds_{i}"],
                vdsat=values[f"vdsat_{i}"],
            )
        )
    return points
