import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from dogleg import ngspice
from dogleg.netlist import array
from dogleg.sizing import kit
from dogleg.sizing.kit import Corner
from dogleg.sizing.tables import control_start, preamble

KEY = "dogleg:check:convergence"
SIZING = Path("build/dac8/sizing.json")
NETLIST = Path("build/dac8/netlist/bias_regulated.spice")
ROW_CELL = "dac8_reference_row"
WORK = Path("build/convergence")
STATIC = Path("build/signoff/dac8/spec/static")
PENDING = Path("signoff/pending")

STEP_V = 0.005
SIDE_STEPS = 5
SWEEP_POINTS = 2 * SIDE_STEPS + 1
STATIC_POINTS = 256

# ngspice's notes as each dc point gives up on plain newton, in the order it tries them
FALLBACKS = {
    "dynamic gmin": re.compile(r"^\s*Note: Starting dynamic gmin stepping", re.IGNORECASE),
    "true gmin": re.compile(r"^\s*Note: Starting true gmin stepping", re.IGNORECASE),
    "source": re.compile(r"^\s*Note: Starting source stepping", re.IGNORECASE),
    "transient op": re.compile(r"^\s*Note: Transient op started", re.IGNORECASE),
}
ROWS = re.compile(r"^\s*No\. of Data Rows\s*:\s*(.*?)\s*$", re.IGNORECASE)
PARTS = ("bias sweep", "static bench")


class ConvergenceError(RuntimeError):
    pass


@dataclass
class Reading:
    fallbacks: dict[str, int]
    points: int

    @property
    def total(self) -> int:
        return sum(self.fallbacks.values())

    def kinds(self) -> str:
        return ", ".join(f"{kind} {count}" for kind, count in self.fallbacks.items() if count)


def read_log(path, expected: int) -> Reading:
    path = Path(path)
    if not path.is_file():
        raise ConvergenceError(f"{path}: no log")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ConvergenceError(f"{path}: empty log")

    fallbacks = dict.fromkeys(FALLBACKS, 0)
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if any(pattern.search(line) for pattern in ngspice.FAILURE_PATTERNS):
            raise ConvergenceError(f"{path} line {number}: ngspice reported {line.strip()!r}")
        for kind, pattern in FALLBACKS.items():
            if pattern.match(line):
                fallbacks[kind] += 1
        match = ROWS.match(line)
        if match:
            rows.append((number, match.group(1)))

    if not rows:
        raise ConvergenceError(f"{path}: no 'No. of Data Rows' line, the sweep did not finish")
    if len(rows) > 1:
        raise ConvergenceError(f"{path}: {len(rows)} analyses, expected the one sweep")
    number, count = rows[0]
    if not count.isdigit():
        raise ConvergenceError(f"{path} line {number}: {count!r} data rows is not a count")
    if int(count) != expected:
        raise ConvergenceError(f"{path}: {count} points solved, expected {expected}")
    return Reading(fallbacks, int(count))


@dataclass(frozen=True)
class Sizing:
    corners: tuple[Corner, ...]
    reference_ua: float
    reference_rows: int


def read_sizing(path) -> Sizing:
    path = Path(path)
    if not path.is_file():
        raise ConvergenceError(f"{path}: no sizing; run make dac8 first")
    try:
        sizing = json.loads(path.read_text())
        corners = kit.corners_of(sizing)
    except json.JSONDecodeError as error:
        raise ConvergenceError(f"{path}: not JSON ({error})") from None
    except kit.KitError as error:
        raise ConvergenceError(f"{path}: {error}") from None
    try:
        reference = float(sizing["reference_current_ua"])
    except (KeyError, TypeError, ValueError) as error:
        raise ConvergenceError(f"{path}: reference_current_ua is missing or garbled ({error!r})") from None
    if not 0 < reference < math.inf:
        raise ConvergenceError(f"{path}: reference_current_ua = {reference} is not a positive current")
    try:
        rows, _ = array.reference_rows(sizing)
    except array.OrderError as error:
        raise ConvergenceError(f"{path}: {error}") from None
    return Sizing(corners, reference, rows)


def row_netlist(netlist) -> Path:
    # dogleg netlist writes every cell into one folder
    return Path(netlist).with_name(f"{ROW_CELL}.spice")


def sweep_deck(where: Corner, netlist: Path, reference_ua: float, rows: int) -> str:
    # write the bounds in their shortest form: the fallback count follows the last bit of
    # the swept value, and 2.9450 against 2.945 gave 3 against 6 fallbacks at ss_hot
    start = round(where.avdd - SIDE_STEPS * STEP_V, 6)
    stop = round(where.avdd + SIDE_STEPS * STEP_V, 6)
    lines = preamble(f"bias_regulated with its reference rows, AVDD swept around {where.avdd} V at {where.name}", where)
    lines += [
        f".include {Path(netlist).resolve()}",
        f".include {row_netlist(netlist).resolve()}",
        f"VAVDD avdd 0 {where.avdd}",
        f"IREF iref 0 {reference_ua:g}u",
        "XBIAS avdd 0 iref refdrain vbp vcp bias_regulated",
        *(f"XR{index} avdd iref refdrain {ROW_CELL}" for index in range(rows)),
        *control_start(),
        f"dc vavdd {start:g} {stop:g} {STEP_V:g}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bias_sweep(where: Corner, netlist: Path, work: Path, reference_ua: float, rows: int) -> Reading:
    if not Path(netlist).is_file():
        raise ConvergenceError(f"{netlist}: no bias netlist; run make dac8 first")
    if not row_netlist(netlist).is_file():
        raise ConvergenceError(f"{row_netlist(netlist)}: no reference row netlist; run make dac8 first")
    folder = Path(work) / where.name
    try:
        ngspice.run(sweep_deck(where, netlist, reference_ua, rows), folder, "bias")
    except ngspice.NgspiceError as error:
        raise ConvergenceError(str(error)) from None
    return read_log(folder / "bias.log", SWEEP_POINTS)


def pending_reason(path, key: str = KEY) -> str | None:
    path = Path(path)
    if not path.is_file():
        raise ConvergenceError(f"{path}: no pending list")
    for line in path.read_text().splitlines():
        fields = line.split(None, 1)
        if fields and fields[0] == key:
            return fields[1].strip() if len(fields) > 1 else ""
    return None


def verdict(failures: list[str], reason: str | None, pending: Path = PENDING) -> tuple[int, str]:
    if failures and reason is not None:
        return 0, f"open, {pending} holds {KEY}: {reason}"
    if failures:
        return 1, "FAIL, runs fell back or could not be read"
    if reason is not None:
        return 1, f"FAIL, nothing fell back but {pending} still holds {KEY}; remove the row"
    return 0, "pass, no point of any run fell back"


def collect(sizing: Sizing, netlist: Path, work: Path, static: Path, jobs: int | None = None) -> dict:
    def attempt(task):
        try:
            return task()
        except ConvergenceError as error:
            return error

    workers = min(jobs or len(sizing.corners), len(sizing.corners))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        sweeps = list(pool.map(lambda where: attempt(lambda: bias_sweep(where, netlist, work, sizing.reference_ua,
                                                                        sizing.reference_rows)),
                               sizing.corners))
    results = {}
    for where, sweep in zip(sizing.corners, sweeps):
        bench = attempt(lambda: read_log(Path(static) / where.name / "run.log", STATIC_POINTS))
        results[where.name] = {"bias sweep": sweep, "static bench": bench}
    return results


def failures(results: dict) -> list[str]:
    found = []
    for corner, parts in results.items():
        for part, outcome in parts.items():
            if isinstance(outcome, ConvergenceError):
                found.append(f"{corner} {part}: {outcome}")
            elif outcome.total:
                found.append(f"{corner} {part}: {outcome.total} fallbacks in {outcome.points} points ({outcome.kinds()})")
    return found


def cell(outcome) -> str:
    if isinstance(outcome, ConvergenceError):
        return "unreadable"
    return f"{outcome.total}/{outcome.points}"


def positive(text: str) -> int:
    if not text.isdigit() or int(text) < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of at least 1")
    return int(text)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m dogleg.measure.convergence",
                                     description="counts the dc points that fell back from plain newton "
                                                 "in the bias sweep and the static bench")
    parser.add_argument("--sizing", type=Path, default=SIZING)
    parser.add_argument("--netlist", type=Path, default=NETLIST, help=f"the bias, with {ROW_CELL}.spice beside it")
    parser.add_argument("--work", type=Path, default=WORK)
    parser.add_argument("--static", type=Path, default=STATIC, help="signoff's static bench folder, a folder per corner")
    parser.add_argument("--pending", type=Path, default=PENDING)
    parser.add_argument("--jobs", type=positive, help="runs at once, one for each corner unless given")
    arguments = parser.parse_args(argv)

    try:
        reason = pending_reason(arguments.pending)
        sizing = read_sizing(arguments.sizing)
    except ConvergenceError as error:
        print(f"convergence: {error}", file=sys.stderr)
        return 1
    results = collect(sizing, arguments.netlist, arguments.work, arguments.static, arguments.jobs)

    print("convergence: fallbacks/points")
    print(f"  {'corner':8s} {PARTS[0]:12s} {PARTS[1]}")
    for corner, parts in results.items():
        print(f"  {corner:8s} {cell(parts[PARTS[0]]):12s} {cell(parts[PARTS[1]])}")
    found = failures(results)
    for line in found:
        print(f"  {line}")
    code, text = verdict(found, reason, arguments.pending)
    print(f"convergence: {text}")
    return code


if __name__ == "__main__":
    sys.exit(main())
