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
COLUMNS = ["row", "where", "value", "unit", "netlist"]
ROW = "settling"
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


def check(sizing: dict, values_path, corner: str | None = None, tolerance: float = settling.TOLERANCE) -> dict:
    # only the nominal corner is judged unless another is named
    corner = corner or nominal_corner(sizing)
    measured = read_settling(values_path)
    if corner not in measured:
        raise SettlingCheckError(f"no {ROW} figure at {corner}, only at {', '.join(sorted(measured))}")
    predictions = {netlist: settling.predicted_settling_ns(sizing, netlist) for netlist in settling.PREDICTIONS}
    report = {"predicted_ns": predictions, "corner": corner, "corners": {}}
    for name, figures in measured.items():
        netlist, value = chosen(figures)
        predicted = predictions[netlist]
        report["corners"][name] = {"netlist": netlist, "predicted_ns": predicted, "measured_ns": value,
                                   **settling.compare_prediction(predicted, value, tolerance)}
    report["verdict"] = report["corners"][corner]["verdict"]
    return report


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m dogleg.measure.settling_check",
                                     description="holds the sizer's predicted settling time against the step bench")
    parser.add_argument("--sizing", type=Path, default=SIZING)
    parser.add_argument("--values", type=Path, default=VALUES)
    arguments = parser.parse_args(argv)
    try:
        if not arguments.sizing.is_file():
            raise SettlingCheckError(f"{arguments.sizing}: no sizing; run make dac8 first")
        report = check(json.loads(arguments.sizing.read_text()), arguments.values)
    except (SettlingCheckError, settling.SettlingError, json.JSONDecodeError) as error:
        print(f"settling check: {error}", file=sys.stderr)
        return 1
    print("settling check: predicted {:.2f} ns for a schematic, {:.2f} ns with the wiring allowance".format(
        report["predicted_ns"]["schematic"], report["predicted_ns"]["extracted"]))
    for name, entry in report["corners"].items():
        judged = "judged" if name == report["corner"] else "shown"
        print(f"  {name:8s} {entry['netlist']:10s} predicted {entry['predicted_ns']:.2f} ns, measured {entry['measured_ns']:.2f} ns, "
              f"ratio {entry['ratio']:.3f}, {entry['verdict']} ({judged})")
    print(f"settling check: {report['verdict']} at {report['corner']}, within {settling.TOLERANCE:.0%}")
    return 0 if report["verdict"] == "pass" else 1


if __name__ == "__main__":
    sys.exit(main())
