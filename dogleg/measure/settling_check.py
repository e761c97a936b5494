import argparse
import csv
import json
import math
import sys
from pathlib import Path

from dogleg.measure import settling
from dogleg.sizing import kit

VALUES = Path("build/signoff/dac8/spec/values.csv")
SIZING = Path("build/dac8/sizing.json")
LOGIC = Path("build/logic/logic.json")
COLUMNS = ["row", "where", "value", "unit", "netlist"]
ROW = "settling"
# the output moves once the switch gates cross, so the prediction takes the delay from the data edge to them
DELAY = "switch_delay_ns"
# the extracted figure stands in for the schematic one once it exists
PREFERENCE = ("extracted", "schematic")


class SettlingCheckError(ValueError):
    pass


def read_settling(path) -> dict[str, dict[str, float]]:
    # the settling row of signoff's spec/values.csv, as {corner: {netlist: ns}}
    path = Path(path)
    if not path.is_file():
        raise SettlingCheckError(f"{path}: no spec values; signoff run did not write them")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != COLUMNS:
        raise SettlingCheckError(f"{path}: the header is {rows[0] if rows else 'missing'}, not {COLUMNS}")
    found: dict[str, dict[str, float]] = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise SettlingCheckError(f"{path} line {number}: {len(row)} fields, not {len(COLUMNS)}")
        if row[0] != ROW:
            continue
        corner, text, unit, netlist = row[1], row[2], row[3], row[4]
        if unit != "ns":
            raise SettlingCheckError(f"{path} line {number}: settling in {unit!r}, not ns")
        try:
            value = float(text)
        except ValueError:
            raise SettlingCheckError(f"{path} line {number}: {text!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise SettlingCheckError(f"{path} line {number}: settling of {text} ns")
        if netlist in found.get(corner, {}):
            raise SettlingCheckError(f"{path} line {number}: a second {netlist} figure at {corner}")
        found.setdefault(corner, {})[netlist] = value
    if not found:
        raise SettlingCheckError(f"{path}: no {ROW} row; the step bench did not run")
    return found


def chosen(figures: dict[str, float]) -> tuple[str, float]:
    for netlist in PREFERENCE:
        if netlist in figures:
            return netlist, figures[netlist]
    raise SettlingCheckError(f"no figure from the {' or '.join(PREFERENCE)} netlist, only {sorted(figures)}")


def nominal_corner(sizing: dict) -> str:
    try:
        return kit.nominal_of(sizing).name
    except kit.KitError as error:
        raise SettlingCheckError(str(error)) from None


def read_logic(path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise SettlingCheckError(f"{path}: no logic timing; python -m dogleg.measure.logic did not write it")
    try:
        logic = json.loads(path.read_text())
    except ValueError as error:
        raise SettlingCheckError(f"{path}: not JSON, {error}") from None
    if not isinstance(logic, dict):
        raise SettlingCheckError(f"{path}: a {type(logic).__name__}, not an object of logic results")
    return logic


def timing_edges(results, corner: str, where: str) -> list | None:
    # None where the corner was not measured
    timing = results.get("timing") if isinstance(results, dict) else None
    if not isinstance(timing, list):
        raise SettlingCheckError(f"{where}: no list of timing results")
    if not all(isinstance(entry, dict) and isinstance(entry.get("corner"), str) for entry in timing):
        raise SettlingCheckError(f"{where}: a timing result without its corner")
    found = [entry for entry in timing if entry["corner"] == corner]
    if len(found) > 1:
        raise SettlingCheckError(f"{where}: {len(found)} timing results at {corner}")
    if not found:
        return None
    edges = found[0].get("edges")
    if not isinstance(edges, list) or not edges:
        raise SettlingCheckError(f"{where}: no edges at {corner}")
    return edges


def worst_edge(edges: list, where: str) -> tuple[list, float]:
    worst = None
    for number, edge in enumerate(edges, start=1):
        if not isinstance(edge, dict) or DELAY not in edge:
            raise SettlingCheckError(f"{where}, edge {number}: no {DELAY}")
        codes, delay = edge.get("codes"), edge[DELAY]
        if not (isinstance(codes, list) and len(codes) == 2 and all(type(code) is int for code in codes)):
            raise SettlingCheckError(f"{where}, edge {number}: codes {codes!r}, not a pair of codes")
        if delay is None:
            continue
        if not settling.positive_ns(delay):
            raise SettlingCheckError(f"{where}, edge {number}: a switch delay of {delay!r} ns")
        if worst is None or delay > worst[1]:
            worst = (codes, float(delay))
    if worst is None:
        raise SettlingCheckError(f"{where}: no edge moves a switch, so there is no switch delay")
    return worst


def switch_delay(path, corner: str, netlist: str) -> dict:
    # the logic timing of the same netlist as the step figure that is judged
    logic = read_logic(path)
    # an extracted block is read whichever netlist is judged, so a garbled one never passes unseen
    if "extracted" in logic:
        timing_edges(logic["extracted"], corner, f"{path} extracted")
    results, where = (logic, str(path)) if netlist == "schematic" else (logic.get("extracted"), f"{path} extracted")
    if results is None:
        raise SettlingCheckError(f"{path}: no {netlist} logic timing for the {netlist} step figure")
    edges = timing_edges(results, corner, where)
    if edges is None:
        raise SettlingCheckError(f"{where}: no switch timing at {corner}")
    codes, delay = worst_edge(edges, f"{where} at {corner}")
    return {"netlist": netlist, "corner": corner, "codes": codes, "delay_ns": delay}


def check(sizing: dict, values_path, logic_path, corner: str | None = None, tolerance: float = settling.TOLERANCE) -> dict:
    # only the nominal corner is judged unless another is named
    corner = corner or nominal_corner(sizing)
    measured = read_settling(values_path)
    if corner not in measured:
        raise SettlingCheckError(f"no {ROW} figure at {corner}, only at {', '.join(sorted(measured))}")
    delay = switch_delay(logic_path, corner, chosen(measured[corner])[0])
    delay["allotment_ns"] = settling.decoder_allotment_ns(sizing)

    # every corner is shown against the prediction with the judged corner's switch delay
    sized = {netlist: settling.predicted_settling_ns(sizing, netlist) for netlist in settling.PREDICTIONS}
    predictions = {netlist: settling.predicted_settling_ns(sizing, netlist, delay["delay_ns"])
                   for netlist in settling.PREDICTIONS}
    report = {"sized_ns": sized, "predicted_ns": predictions, "delay": delay, "corner": corner, "corners": {}}
    for name, figures in measured.items():
        netlist, value = chosen(figures)
        predicted = predictions[netlist]
        report["corners"][name] = {"netlist": netlist, "predicted_ns": predicted, "measured_ns": value,
                                   **settling.compare_prediction(predicted, value, tolerance)}

    judged = report["corners"][corner]
    failures = []
    if judged["verdict"] != "pass":
        failures.append(f"predicted {judged['predicted_ns']:.2f} ns against {judged['measured_ns']:.2f} ns measured at {corner}, "
                        f"a ratio of {judged['ratio']:.3f}, outside {tolerance:.0%}")
    if delay["delay_ns"] > delay["allotment_ns"]:
        failures.append(f"the switch delay of {delay['delay_ns']:.3f} ns at {corner} is over the decoder allotment of "
                        f"{delay['allotment_ns']:.2f} ns")
    report["failures"] = failures
    report["verdict"] = "fail" if failures else "pass"
    return report


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m dogleg.measure.settling_check",
                                     description="holds the sizer's predicted settling time against the step bench")
    parser.add_argument("--sizing", type=Path, default=SIZING)
    parser.add_argument("--values", type=Path, default=VALUES)
    parser.add_argument("--logic", type=Path, default=LOGIC)
    arguments = parser.parse_args(argv)
    try:
        if not arguments.sizing.is_file():
            raise SettlingCheckError(f"{arguments.sizing}: no sizing; run make dac8 first")
        report = check(json.loads(arguments.sizing.read_text()), arguments.values, arguments.logic)
    except (SettlingCheckError, settling.SettlingError, json.JSONDecodeError) as error:
        print(f"settling check: {error}", file=sys.stderr)
        return 1

    delay, sized, predicted = report["delay"], report["sized_ns"], report["predicted_ns"]
    codes = " to ".join(str(code) for code in delay["codes"])
    print(f"settling check: switch delay {delay['delay_ns']:.3f} ns at {delay['corner']} (code {codes}), "
          f"from the {delay['netlist']} logic timing in {arguments.logic}, allotment {delay['allotment_ns']:.2f} ns")
    print(f"settling check: the sizer predicts {sized['schematic']:.2f} ns for a schematic, {sized['extracted']:.2f} ns "
          f"with the wiring allowance, with the decoder allotment")
    print(f"settling check: predicted {predicted['schematic']:.2f} ns for a schematic, {predicted['extracted']:.2f} ns "
          f"with the wiring allowance, with the measured switch delay")
    for name, entry in report["corners"].items():
        judged = "judged" if name == report["corner"] else "shown"
        print(f"  {name:8s} {entry['netlist']:10s} predicted {entry['predicted_ns']:.2f} ns, measured {entry['measured_ns']:.2f} ns, "
              f"ratio {entry['ratio']:.3f}, {entry['verdict']} ({judged})")
    for failure in report["failures"]:
        print(f"settling check: {failure}")
    print(f"settling check: {report['verdict']} at {report['corner']}, against {settling.TOLERANCE:.0%} on the prediction "
          f"and the decoder allotment on the switch delay")
    return 0 if report["verdict"] == "pass" else 1


if __name__ == "__main__":
    sys.exit(main())
