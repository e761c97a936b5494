import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2

from dogleg import ngspice
from dogleg.netlist import logic, render
from dogleg.sizing import kit

CELLS = ("decoder_row_column", "lsb_delay", "switch_driver")
SELECTS = tuple(f"sel{k}" for k in range(15))
LSBS = ("l3", "l2", "l1", "l0")
OUTPUTS = SELECTS + LSBS
ALL_CODES = tuple(range(256))

# a valid level lies within 10 % of AVDD of its rail
LEVEL_FRACTION = 0.1

LINES = ("r1", "r2", "r3", "c1", "c2", "c3")

# 63 to 64 moves R1 against every column line, 31 to 32 moves C2 alone
SEQUENCE = (63, 64, 63, 31, 32, 31)
START_NS = 2.0
PERIOD_NS = 6.0
INPUT_EDGE_PS = 100.0
# against 5 ps, a 20 ps largest step moved the delays and the skew by about 1 ps at tt and ss_hot, and ran
# three times faster
STEP_PS = 20.0


class LogicError(RuntimeError):
    pass


def sizing_corners(sizing):
    try:
        return kit.corners_of(sizing), kit.nominal_of(sizing)
    except kit.KitError as error:
        raise LogicError(str(error)) from None


def sizing_corner(sizing, name):
    corners, _ = sizing_corners(sizing)
    try:
        return kit.find_corner(corners, name)
    except kit.KitError as error:
        raise LogicError(str(error)) from None


def logic_corners(corners, nominal):
    # the levels are checked at the nominal corner and at both supply extremes
    picks = (nominal, min(corners, key=lambda where: where.avdd), max(corners, key=lambda where: where.avdd))
    chosen = {}
    for pick in picks:
        chosen.setdefault(pick.name, pick)
    return tuple(chosen.values())


def expected_outputs(code):
    if not 0 <= code <= 255:
        raise LogicError(f"code {code} is outside 0 to 255")
    row, column = code >> 6, (code >> 4) & 3
    levels = {name: k < 4 * row + column for k, name in enumerate(SELECTS)}
    levels.update({f"l{bit}": bool(code >> bit & 1) for bit in (3, 2, 1, 0)})
    return levels


def level_failures(table, avdd):
    if not table:
        raise LogicError("the logic table is empty")
    failures = []
    for code, voltages in table.items():
        expected = expected_outputs(code)
        for name in OUTPUTS:
            if name not in voltages:
                raise LogicError(f"code {code}: {name.upper()} is missing from the table")
            volts = voltages[name]
            if not math.isfinite(volts):
                raise LogicError(f"code {code}: {name.upper()} = {volts} is not finite")
            wanted = "high" if expected[name] else "low"
            if volts >= (1 - LEVEL_FRACTION) * avdd:
                found = "high"
            elif volts <= LEVEL_FRACTION * avdd:
                found = "low"
            else:
                found = "no logic level"
            if found != wanted:
                failures.append(f"code {code}: {name.upper()} is {volts:.3f} V ({found}), expected {wanted}")
    return failures


def read_columns(path, names):
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"{path}: ngspice wrote no data file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise LogicError(f"{path}: no data rows")

    header = [name.lower().removeprefix("v(").removesuffix(")") for name in lines[0]]
    columns = {}
    for name in names:
        if name not in header:
            raise LogicError(f"{path}: column {name} is missing")
        columns[name] = header.index(name)

    data = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise LogicError(f"{path}: line {number} has {len(fields)} fields, the header has {len(header)}")
        for name, index in columns.items():
            try:
                value = float(fields[index])
            except ValueError:
                raise LogicError(f"{path}: line {number}, {name} = {fields[index]!r} is not a number") from None
            if not math.isfinite(value):
                raise LogicError(f"{path}: line {number}, {name} = {fields[index]} is not finite")
            data[name].append(value)
    return data


def read_table(path, codes):
    data = read_columns(path, ("index",) + OUTPUTS)
    if len(data["index"]) != len(codes):
        raise LogicError(f"{path}: {len(data['index'])} rows for {len(codes)} codes")
    table = {}
    for row, code in enumerate(codes):
        if round(data["index"][row]) != row:
            raise LogicError(f"{path}: row {row} holds index {data['index'][row]}")
        table[code] = {name: data[name][row] for name in OUTPUTS}
    return table


def netlists(generator="dogleg measure logic"):
    # only the logic cells are rendered, so the check needs no array or bias entries
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(render.TEMPLATES),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    values = {"generator": generator, **logic.values(None)}
    return {cell: environment.get_template(f"{cell}.spice.j2").render(**values) for cell in CELLS}


def _preamble(title, corner, cells):
    lines = [f"{title} at {corner.name}",
             f".lib {kit.model_library()} {corner.process}",
             f".temp {corner.temperature:g}",
             f"VAVDD avdd 0 {corner.avdd:g}"]
    return lines + [cells[cell] for cell in CELLS]


def _bit_pwl(values, per_line=16):
    pairs = [f"{index}, {value:g}" for index, value in enumerate(values)]
    lines = [", ".join(pairs[start:start + per_line]) for start in range(0, len(pairs), per_line)]
    return "pwl(v(index),\n+ " + ",\n+ ".join(lines) + ")"


def logic_deck(corner, codes, cells):
    if len(codes) < 2:
        raise LogicError("the logic deck needs at least two codes")
    lines = _preamble("* logic levels", corner, cells)
    lines.append("VINDEX index 0 0")
    for bit in range(8):
        levels = [corner.avdd if code >> bit & 1 else 0.0 for code in codes]
        lines.append(f"BD{bit} d{bit} 0 V = {_bit_pwl(levels)}")
    lines += [
        "XDEC avdd 0 d7 d6 d5 d4 " + " ".join(SELECTS) + " decoder_row_column",
        "XLSB avdd 0 d3 d2 d1 d0 l3 l2 l1 l0 lsb_delay",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"dc vindex 0 {len(codes) - 1} 1",
        "wrdata logic.dat v(index) " + " ".join(f"v({name})" for name in OUTPUTS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def check_logic(corner, folder, codes=ALL_CODES, cells=None):
    folder = Path(folder)
    ngspice.run(logic_deck(corner, codes, cells or netlists()), folder, "logic")
    table = read_table(folder / "logic.dat", codes)
    return {"corner": corner.name, "codes": len(codes), "failures": level_failures(table, corner.avdd)}


def _switch_load(sizing, name):
    try:
        fingers = int(sizing["switch"]["fingers"])
        finger = round(float(sizing["switch"]["w_um"]) / fingers, 2)
        length = float(sizing["switch"]["l_um"])
    except (KeyError, TypeError, ValueError, ZeroDivisionError) as error:
        raise LogicError(f"sizing entry 'switch' is incomplete or garbled ({error!r})") from error
    lines = []
    for gate in ("swp", "swn"):
        for index in range(fingers):
            lines.append(f"XLOAD{gate}_{name}_{index} out {gate}_{name} common avdd {kit.PMOS} "
                         f"W={finger:g} L={length:g} mult=1")
    return lines


def _edge_times(edges):
    return [(START_NS + PERIOD_NS * number) * 1e-9 for number in range(edges)]


def _stop(edges):
    return (START_NS + PERIOD_NS * edges) * 1e-9


def _pwl(levels, avdd):
    rise = INPUT_EDGE_PS * 1e-12
    points = [(0.0, levels[0])]
    for time, before, after in zip(_edge_times(len(levels) - 1), levels, levels[1:]):
        points += [(time, before), (time + rise, after)]
    return "PWL(" + " ".join(f"{time:g} {avdd if level else 0:g}" for time, level in points) + ")"


def _control(data_file, vectors, edges):
    return [
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"tran {STEP_PS:g}p {_stop(edges) * 1e9:g}n 0 {STEP_PS:g}p",
        f"wrdata {data_file} " + " ".join(f"v({vector})" for vector in vectors),
        ".endc",
        ".end",
    ]


def output_level(sizing):
    # the switch drain is held at mid-scale of the output swing
    try:
        full_scale = float(sizing["specification"]["full_scale_output_v"])
    except (KeyError, TypeError, ValueError) as error:
        raise LogicError(f"sizing entry specification.full_scale_output_v is missing or garbled ({error!r})") from None
    if not 0 < full_scale < math.inf:
        raise LogicError(f"sizing entry specification.full_scale_output_v = {full_scale} is not a positive voltage")
    return full_scale / 2


def _bench_supplies(sizing, corner):
    return [f"VCOMMON common 0 {_headroom(sizing, corner.name, 'switch_vsg_v'):g}",
            f"VOUT out 0 {output_level(sizing):g}"]


def timing_deck(corner, sizing, cells, sequence=SEQUENCE):
    lines = _preamble("* decoder timing", corner, cells) + _bench_supplies(sizing, corner)
    for bit in range(8):
        lines.append(f"VD{bit} d{bit} 0 {_pwl([code >> bit & 1 for code in sequence], corner.avdd)}")
    lines += [
        "XDEC avdd 0 d7 d6 d5 d4 " + " ".join(SELECTS) + " decoder_row_column",
        "XLSB avdd 0 d3 d2 d1 d0 l3 l2 l1 l0 lsb_delay",
    ]
    for name in OUTPUTS:
        lines.append(f"XDRV_{name} avdd 0 {name} swp_{name} swn_{name} switch_driver")
        lines += _switch_load(sizing, name)
    vectors = [*OUTPUTS, *(f"sw{side}_{name}" for name in OUTPUTS for side in "pn"),
               *(f"xdec.{line}" for line in LINES)]
    return "\n".join(lines + _control("timing.dat", vectors, len(sequence) - 1)) + "\n", vectors


def driver_deck(corner, sizing, cells):
    nmos, pmos = logic.INVERTER
    lines = _preamble("* switch driver", corner, cells) + _bench_supplies(sizing, corner)
    lines.append(f"VIN in 0 {_pwl([1, 0, 1], corner.avdd)}")

    # the select line comes from a decoder-sized inverter, not from an ideal edge
    lines += [f"XBENCHN sel in 0 0 {kit.NMOS} W={nmos:g} L={logic.LENGTH_UM:g} mult=1",
              f"XBENCHP sel in avdd avdd {kit.PMOS} W={pmos:g} L={logic.LENGTH_UM:g} mult=1"]
    lines.append("XDRV_sel avdd 0 sel swp_sel swn_sel switch_driver")
    lines += _switch_load(sizing, "sel")
    vectors = ["sel", "swp_sel", "swn_sel"]
    return "\n".join(lines + _control("driver.dat", vectors, 2)) + "\n", vectors


def _headroom(sizing, corner_name, key):
    try:
        return float(sizing["headroom"][corner_name][key])
    except (KeyError, TypeError, ValueError) as error:
        raise LogicError(f"sizing entry headroom.{corner_name}.{key} is missing or garbled ({error!r})") from error


def crossing_limit(sizing, corner_name):
    # Both gates at the crossing level lift the common node one V_SG above it, and the cell current
    # holds only while the cascode stays saturated. V_SG at the full cell current makes this conservative.
    avdd = _headroom(sizing, corner_name, "avdd_v")
    source = _headroom(sizing, corner_name, "source_vsd_v")
    cascode = _headroom(sizing, corner_name, "cascode_vdsat_v")
    switch = _headroom(sizing, corner_name, "switch_vsg_v")
    return avdd - source - cascode - switch


def crossing_time(times, values, level, start, stop, rising):
    for index in range(1, len(times)):
        if times[index] <= start or times[index - 1] >= stop:
            continue
        low, high = values[index - 1], values[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            return times[index - 1] + (level - low) / (high - low) * (times[index] - times[index - 1])
    direction = "rising" if rising else "falling"
    raise LogicError(f"no {direction} crossing of {level:.3f} V between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")


def _segments(times, start, stop):
    for index in range(1, len(times)):
        if times[index] > start and times[index - 1] < stop:
            yield index - 1, index


def wrong_side(times, values, level, start, stop, high):
    width = 0.0
    extreme = None
    for first, second in _segments(times, start, stop):
        before, after = (level - values[first], level - values[second]) if high else \
            (values[first] - level, values[second] - level)
        step = times[second] - times[first]
        if before > 0 and after > 0:
            width += step
        elif before > 0 or after > 0:
            width += step * max(before, after) / abs(after - before)
        pick = min if high else max
        extreme = pick(values[first], values[second], *([] if extreme is None else [extreme]))
    if extreme is None:
        raise LogicError(f"no samples between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return width, extreme


def switch_crossing(data, name, start, stop):
    times, plus, minus = data["time"], data[f"swp_{name}"], data[f"swn_{name}"]
    highest = None
    for first, second in _segments(times, start, stop):
        candidates = [min(plus[first], minus[first]), min(plus[second], minus[second])]
        gap_before, gap_after = plus[first] - minus[first], plus[second] - minus[second]
        if gap_before * gap_after < 0:
            fraction = gap_before / (gap_before - gap_after)
            candidates.append(plus[first] + fraction * (plus[second] - plus[first]))
        highest = max(candidates if highest is None else candidates + [highest])
    if highest is None:
        raise LogicError(f"no samples of {name} between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return highest


def _read_transient(path, vectors, edges):
    data = read_columns(path, ("time", *vectors))
    if data["time"][-1] < _stop(edges) * 0.999:
        raise LogicError(f"{path}: the transient stops at {data['time'][-1] * 1e9:.2f} ns")
    return data


def _windows(edges):
    times = _edge_times(edges) + [_stop(edges)]
    return list(zip(times, times[1:]))


def line_levels(code):
    row, column = code >> 6, (code >> 4) & 3
    levels = {f"r{i}": row >= i for i in (1, 2, 3)}
    levels.update({f"c{j}": column >= j for j in (1, 2, 3)})
    return levels


def measure_timing(sizing, corner_name, folder, sequence=SEQUENCE):
    corner = sizing_corner(sizing, corner_name)
    folder = Path(folder)
    deck, vectors = timing_deck(corner, sizing, netlists(), sequence)
    ngspice.run(deck, folder, "timing")
    edges = len(sequence) - 1
    data = _read_transient(folder / "timing.dat", vectors, edges)
    times = data["time"]
    half = corner.avdd / 2

    results = []
    for (start, stop), before_code, after_code in zip(_windows(edges), sequence, sequence[1:]):
        input_time = start + INPUT_EDGE_PS * 1e-12 / 2
        before, after = expected_outputs(before_code), expected_outputs(after_code)
        moving = [name for name in OUTPUTS if before[name] != after[name]]
        steady = [name for name in SELECTS if before[name] == after[name]]

        delays = {}
        for name in moving:
            delays[name] = (crossing_time(times, data[name], half, start, stop, after[name]) - input_time) * 1e9
        lines_before, lines_after = line_levels(before_code), line_levels(after_code)
        lines = {}
        for line in LINES:
            if lines_before[line] != lines_after[line]:
                edge = crossing_time(times, data[f"xdec.{line}"], half, start, stop, lines_after[line])
                lines[line] = (edge - input_time) * 1e9

        glitches = {}
        for name in steady:
            width, extreme = wrong_side(times, data[name], half, start, stop, before[name])
            switch_width, _ = wrong_side(times, data[f"swp_{name}"], half, start, stop, not before[name])
            depth = corner.avdd - extreme if before[name] else extreme
            glitches[name] = {"width_ns": width * 1e9, "extreme_v": extreme, "depth_v": depth,
                              "switch_width_ns": switch_width * 1e9}
        worst = max(glitches, key=lambda name: (glitches[name]["width_ns"], glitches[name]["depth_v"]))

        select_delays = [delays[name] for name in moving if name in SELECTS]
        lsb_delays = [delays[name] for name in moving if name in LSBS]
        skews = [lsb - select for lsb in lsb_delays for select in select_delays]
        results.append({
            "codes": [before_code, after_code],
            "delays_ns": delays,
            "line_delays_ns": lines,
            "decoder_delay_ns": max(select_delays, default=None),
            "lsb_delay_ns": max(lsb_delays, default=None),
            "skew_ns": max(skews, key=abs, default=None),
            "worst_glitch": {"line": worst.upper(), **glitches[worst]},
            "glitches": glitches,
            "crossing_v": max(switch_crossing(data, name, start, stop) for name in moving),
        })
    return {"corner": corner.name, "crossing_limit_v": crossing_limit(sizing, corner.name), "edges": results}


def measure_driver(sizing, corner_name, folder):
    corner = sizing_corner(sizing, corner_name)
    folder = Path(folder)
    deck, vectors = driver_deck(corner, sizing, netlists())
    ngspice.run(deck, folder, "driver")
    data = _read_transient(folder / "driver.dat", vectors, 2)
    times = data["time"]
    half = corner.avdd / 2
    crossings, falls, rises = [], [], []
    for (start, stop), rising in zip(_windows(2), (True, False)):
        select = crossing_time(times, data["sel"], half, start, stop, rising)
        plus = crossing_time(times, data["swp_sel"], half, start, stop, not rising)
        minus = crossing_time(times, data["swn_sel"], half, start, stop, rising)
        falls.append(((plus if rising else minus) - select) * 1e9)
        rises.append(((minus if rising else plus) - select) * 1e9)
        crossings.append(switch_crossing(data, "sel", start, stop))
    return {"corner": corner.name, "crossing_v": crossings, "crossing_limit_v": crossing_limit(sizing, corner.name),
            "fall_delay_ns": falls, "rise_delay_ns": rises}


def _number(value, digits=3):
    return "-" if value is None else f"{value:.{digits}f}"


def _report(logic_results, timing_results, driver_results):
    lines = [f"logic levels, {len(ALL_CODES)} codes"]
    for result in logic_results:
        verdict = "pass" if not result["failures"] else f"{len(result['failures'])} failures"
        lines.append(f"  {result['corner']:8s} {verdict}")
        lines += [f"    {failure}" for failure in result["failures"][:20]]

    lines.append("switch driver, select rising then falling, ns from the select edge")
    for result in driver_results:
        crossings = ", ".join(f"{value:.3f}" for value in result["crossing_v"])
        falls = ", ".join(f"{value:.3f}" for value in result["fall_delay_ns"])
        rises = ", ".join(f"{value:.3f}" for value in result["rise_delay_ns"])
        lines.append(f"  {result['corner']:8s} crossing {crossings} V (limit {result['crossing_limit_v']:.3f} V)  "
                     f"falling gate {falls}  rising gate {rises}")

    lines.append("timing in ns from the data edge")
    for result in timing_results:
        for edge in result["edges"]:
            glitch = edge["worst_glitch"]
            rows = " ".join(f"{line}={delay:.3f}" for line, delay in edge["line_delays_ns"].items())
            lines.append(
                f"  {result['corner']:8s} {edge['codes'][0]:3d}->{edge['codes'][1]:3d}  "
                f"decoder {_number(edge['decoder_delay_ns'])}  lsb {_number(edge['lsb_delay_ns'])}  "
                f"skew {_number(edge['skew_ns'])}  lines {rows}  "
                f"glitch {glitch['line']} {glitch['width_ns']:.3f} ns, {glitch['depth_v']:.2f} V deep "
                f"(switch {glitch['switch_width_ns']:.3f} ns)  "
                f"crossing {edge['crossing_v']:.3f} V (limit {result['crossing_limit_v']:.3f} V)")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dogleg.measure.logic")
    parser.add_argument("--sizing", default="build/dac8/sizing.json")
    parser.add_argument("--work", default="build/logic")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)

    try:
        sizing = render.load_sizing(args.sizing)
        corners, nominal = sizing_corners(sizing)
        output_level(sizing)
    except (render.SizingError, LogicError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        logic_runs = [pool.submit(check_logic, corner, work / f"levels_{corner.name}")
                      for corner in logic_corners(corners, nominal)]
        timing_runs = [pool.submit(measure_timing, sizing, corner.name, work / f"timing_{corner.name}")
                       for corner in corners]
        driver_runs = [pool.submit(measure_driver, sizing, corner.name, work / f"driver_{corner.name}")
                       for corner in corners]
        logic_results = [run.result() for run in logic_runs]
        timing_results = [run.result() for run in timing_runs]
        driver_results = [run.result() for run in driver_runs]

    results = {"levels": logic_results, "timing": timing_results, "driver": driver_results}
    (work / "logic.json").write_text(json.dumps(results, indent=2) + "\n")
    print(_report(logic_results, timing_results, driver_results))

    crossings = [(result["corner"], edge["crossing_v"], result["crossing_limit_v"])
                 for result in timing_results for edge in result["edges"]]
    crossings += [(result["corner"], value, result["crossing_limit_v"])
                  for result in driver_results for value in result["crossing_v"]]
    over = sorted({corner for corner, value, limit in crossings if value >= limit})
    failed = [result["corner"] for result in logic_results if result["failures"]]
    if failed or over:
        print(f"failed: logic levels at {failed or 'no corner'}, switch crossing at {over or 'no corner'}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
