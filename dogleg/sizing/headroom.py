import sys
from dataclasses import dataclass
from pathlib import Path

from dogleg import ngspice
from dogleg.sizing.kit import PMOS, Corner
from dogleg.sizing.tables import SERVO_STEPS, MeasurementError, control_start, device, gate_servo, preamble, printed

START_VSD_V = 1.0


class HeadroomError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    width_um: float
    length_um: float
    fingers: int

    def instance(self, name: str, drain: str, gate: str, source: str) -> str:
        return (
            f"{name} {drain} {gate} {source} avdd {PMOS} "
            f"w={self.width_um:.2f} l={self.length_um:.2f} nf={self.fingers}"
        )

    def label(self) -> str:
        return f"{self.width_um:.2f}/{self.length_um:.2f} um ({self.fingers} fingers)"


def stack_outputs(avdd: float) -> dict:
    return {
        "source_current": "i(vd0)",
        "cascode_current": "i(vd1)",
        "stack_current": "i(vout)",
        "source_vsg": f"{avdd} - v(g0)",
        "source_vsd": f"{avdd} - v(d0)",
        "source_vdsat": f"abs({device(0, 'vdsat')})",
        "source_vth": f"abs({device(0, 'vth')})",
        "source_gm": device(0, "gm"),
        "cascode_vsg": "v(s1) - v(g1)",
        "cascode_gate_below_avdd": f"{avdd} - v(g1)",
        "cascode_vdsat": f"abs({device(1, 'vdsat')})",
        "switch_vsg": "v(s4)",
        "stack_array_drain": "v(n2)",
        "stack_cascode_vsd": "v(n2) - v(n3)",
        "stack_source_gds": device(2, "gds"),
        "stack_cascode_gm": device(3, "gm"),
        "stack_cascode_gmbs": device(3, "gmbs"),
        "stack_cascode_gds": device(3, "gds"),
    }


def stack_deck(where: Corner, source: Device, cascode: Device, switch: Device, cell_current: float, guesses,
               margin_v: float, output_v: float) -> str:
    avdd = where.avdd
    source_guess, cascode_guess = guesses
    lines = preamble(f"dac8 cell stack at {where.name}", where)
    lines.append(f"vdd avdd 0 {avdd}")

    # source alone, drain held, gate servoed to the cell current
    lines += [
        source.instance("x0", "d0", "g0", "avdd"),
        f"vg0 g0 0 dc {avdd - source_guess:.4f}",
        f"vd0 d0 0 dc {avdd - START_VSD_V}",
    ]

    # cascode alone, source held at the array drain, gate servoed
    lines += [
        cascode.instance("x1", "d1", "g1", "s1"),
        f"vs1 s1 0 dc {avdd - START_VSD_V}",
        f"vg1 g1 0 dc {avdd - START_VSD_V - cascode_guess:.4f}",
        f"vd1 d1 0 dc {avdd - START_VSD_V - 1}",
    ]

    # source and cascode in series, gates copied, output at the switch source
    lines += [
        source.instance("x2", "n2", "g2", "avdd"),
        cascode.instance("x3", "n3", "g3", "n2"),
        f"vg2 g2 0 dc {avdd - source_guess:.4f}",
        f"vg3 g3 0 dc {avdd - START_VSD_V - cascode_guess:.4f}",
        "vout n3 0 dc 1.5 ac 1",
    ]

    # on-switch at the cell current, gate at avss, body at avdd
    lines += [
        f"isw avdd s4 {cell_current}",
        switch.instance("x4", "d4", "0", "s4"),
        f"vd4 d4 0 dc {output_v:g}",
    ]

    def servo_steps():
        steps = []
        for _ in range(SERVO_STEPS):
            steps += gate_servo(0, cell_current) + gate_servo(1, cell_current)
            steps += [
                "alter vg2 dc = gate0",
                "alter vg3 dc = gate1",
                "let switch_node = v(s4)",
                "alter vout dc = switch_node",
                "op",
            ]
        return steps

    lines += control_start()
    lines.append("op")
    lines += servo_steps()

    # centre the array drain in its window; an empty window keeps the source
    # saturated at its low edge, so the refusal quotes sane numbers
    lines += [
        f"let low = abs({device(0, 'vdsat')}) + {margin_v:g}",
        f"let high = {avdd} - v(s4) - abs({device(1, 'vdsat')}) - {2 * margin_v:g}",
        "let middle = (low + high) / 2",
        "let centre = middle + (low - middle) * (low gt middle)",
        f"let array_drain = {avdd} - centre",
        "let cascode_drain = array_drain - 1",
        "alter vd0 dc = array_drain",
        "alter vs1 dc = array_drain",
        "alter vd1 dc = cascode_drain",
        "op",
    ]
    lines += servo_steps()

    outputs = stack_outputs(avdd)
    for name, expression in outputs.items():
        lines += printed(name, expression)
    lines += ["ac lin 1 1 1", "let stack_admittance = mag(i(vout))", "print stack_admittance"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def check_stack(
    work_dir: Path,
    where: Corner,
    source: Device,
    cascode: Device,
    switch: Device,
    cell_units: int,
    unit_current: float,
    guesses,
    margin_v: float,
    output_v: float,
) -> dict:
    """The cell's stack at one corner: saturation voltages, drain window and output resistance.

    margin_v is the specification's margin per device, output_v the output at full scale."""
    cell_current = cell_units * unit_current
    name = f"stack_{where.name}"
    folder = Path(work_dir) / name
    # one write, because the five corners run in threads
    sys.stdout.write(f"ngspice: {name}, {cell_units}-unit cell at {cell_current * 1e6:g} uA in {folder}\n")
    log = ngspice.run(stack_deck(where, source, cascode, switch, cell_current, guesses, margin_v, output_v), folder, name)
    names = list(stack_outputs(where.avdd)) + ["stack_admittance"]
    values = ngspice.read_values(log, names, origin=str(folder / f"{name}.log"))

    # stack sum first, because a stack that does not fit cannot carry the cell current in series
    stack = values["source_vdsat"] + values["cascode_vdsat"] + values["switch_vsg"] + 3 * margin_v
    margin = where.avdd - stack
    numbers = (
        f"source vdsat {values['source_vdsat']:.3f} V + cascode vdsat {values['cascode_vdsat']:.3f} V "
        f"+ switch vsg {values['switch_vsg']:.3f} V + 3 x {margin_v:g} V = {stack:.3f} V"
    )
    if margin <= 0:
        raise HeadroomError(
            f"{where.name}: {numbers} exceeds AVDD {where.avdd} V by {-margin:.3f} V "
            f"(switch {switch.label()}, cascode {cascode.label()}, source {source.label()})"
        )

    for label, key in (("source", "source_current"), ("cascode", "cascode_current")):
        if abs(abs(values[key]) / cell_current - 1) > 1e-4:
            raise MeasurementError(f"{where.name}: {label} servo ended at {abs(values[key]):.6g} A, see {folder}")
    if abs(abs(values["stack_current"]) / cell_current - 1) > 1e-2:
        raise MeasurementError(f"{where.name}: series stack carries {abs(values['stack_current']):.6g} A, see {folder}")

    low = values["source_vdsat"] + margin_v
    high = where.avdd - values["switch_vsg"] - values["cascode_vdsat"] - 2 * margin_v
    source_vsd = values["source_vsd"]
    ro_source = 1 / values["stack_source_gds"]
    ro_cascode = 1 / values["stack_cascode_gds"]
    gain = (values["stack_cascode_gm"] + values["stack_cascode_gmbs"]) * ro_cascode
    rout_formula = (ro_source + ro_cascode + gain * ro_source) * cell_units
    rout_ac = cell_units / values["stack_admittance"]
    result = {
        "process": where.process,
        "avdd_v": where.avdd,
        "temperature_c": where.temperature,
        "cell_current_ua": cell_current * 1e6,
        "source_vdsat_v": values["source_vdsat"],
        "cascode_vdsat_v": values["cascode_vdsat"],
        "switch_vsg_v": values["switch_vsg"],
        "stack_v": stack,
        "headroom_margin_v": margin,
        "drain_window_v": [low, high],
        "source_vsd_v": source_vsd,
        "stack_source_vsd_v": where.avdd - values["stack_array_drain"],
        "source_saturation_margin_v": source_vsd - values["source_vdsat"],
        "cascode_vsd_v": values["stack_cascode_vsd"],
        "cascode_saturation_margin_v": values["stack_cascode_vsd"] - values["cascode_vdsat"],
        "source_vsg_v": values["source_vsg"],
        "source_vov_v": values["source_vsg"] - values["source_vth"],
        "source_gm_id_per_v": values["source_gm"] / cell_current,
        "cascode_vsg_v": values["cascode_vsg"],
        "vcp_below_avdd_v": values["cascode_gate_below_avdd"],
        "rout_unit_mohm": rout_ac / 1e6,
        "rout_unit_formula_mohm": rout_formula / 1e6,
    }
    return result
