import argparse
import json
import math
import re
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


def netlists(generator="dogleg measure logic", sizing=None):
    # only the logic cells are rendered, so the check needs no array or bias entries
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(render.TEMPLATES),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    values = {"generator": generator, **logic.values(sizing)}
    return {cell: environment.get_template(f"{cell}.spice.j2").render(**values) for cell in CELLS}


def _statements(text, origin):
    statements = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise LogicError(f"{origin}: line {number} continues no statement")
            statements[-1][2] += " " + stripped[1:]
        else:
            statements.append([number, number, stripped])
        statements[-1][1] = number
    return statements


def subcircuit(text, cell, origin):
    statements = _statements(text, origin)
    keywords = [statement.split()[0].lower() for _, _, statement in statements]
    heads = [index for index, keyword in enumerate(keywords) if keyword == ".subckt"]
    if not heads:
        raise LogicError(f"{origin}: holds no .subckt")
    if len(heads) > 1:
        found = ", ".join(f"line {statements[index][0]}" for index in heads)
        raise LogicError(f"{origin}: holds {len(heads)} .subckt statements ({found}), expected only {cell}")
    head = heads[0]
    first, _, statement = statements[head]
    fields = statement.split()
    if len(fields) < 2 or fields[1].lower() != cell.lower():
        found = fields[1] if len(fields) > 1 else "unnamed"
        raise LogicError(f"{origin}: line {first}: the subcircuit is {found}, expected {cell}")

    ends = [index for index, keyword in enumerate(keywords) if keyword == ".ends"]
    if len(ends) != 1 or ends[0] < head:
        raise LogicError(f"{origin}: the subcircuit {cell} from line {first} is not closed by exactly one .ends")
    end = ends[0]
    closing = statements[end][2].split()
    if len(closing) > 1 and closing[1].lower() != cell.lower():
        raise LogicError(f"{origin}: line {statements[end][0]}: .ends {closing[1]} closes {cell}")
    if end == head + 1:
        raise LogicError(f"{origin}: the subcircuit {cell} holds no devices")

    # a trailing .end is the one statement allowed outside the subcircuit
    outside = statements[:head] + statements[end + 1:]
    if outside and keywords[-1] == ".end" and end < len(statements) - 1:
        outside = outside[:-1]
    if outside:
        number, _, statement = outside[0]
        raise LogicError(f"{origin}: line {number}: {statement.split()[0]} lies outside the subcircuit {cell}")

    lines = text.splitlines()[first - 1:statements[end][1]]
    return fields[2:], "\n".join(lines) + "\n"


def read_extracted(folder):
    schematic = netlists()
    folder = Path(folder)
    cells = {}
    for cell in CELLS:
        path = folder / f"{cell}.spice"
        if not path.is_file():
            raise LogicError(f"{path}: no extracted netlist of {cell}")
        try:
            text = path.read_text()
        except UnicodeDecodeError as error:
            raise LogicError(f"{path}: not a text netlist ({error})") from None
        ports, block = subcircuit(text, cell, path)
        expected, _ = subcircuit(schematic[cell], cell, f"the schematic {cell}")
        if [port.lower() for port in ports] != [port.lower() for port in expected]:
            raise LogicError(f"{path}: ports {' '.join(ports)} differ from the schematic's {' '.join(expected)}")
        cells[cell] = block
    return cells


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


def check_logic(corner, folder, codes=ALL_CODES, cells=None, sizing=None):
    folder = Path(folder)
    ngspice.run(logic_deck(corner, codes, cells or netlists(sizing=sizing)), folder, "logic")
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


def measure_timing(sizing, corner_name, folder, sequence=SEQUENCE, cells=None):
    corner = sizing_corner(sizing, corner_name)
    folder = Path(folder)
    deck, vectors = timing_deck(corner, sizing, cells or netlists(sizing=sizing), sequence)
    try:
        ngspice.run(deck, folder, "timing")
    except ngspice.NgspiceError as error:
        missing = re.search(r"no such vector (xdec\.(\w+))", str(error), re.IGNORECASE)
        if missing is None:
            raise
        raise LogicError(f"the timing bench at {corner.name} has no vector {missing.group(1)}, so the decoder "
                         f"netlist has no net named {missing.group(2).upper()} ({error})") from None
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

        delays, switches = {}, {}
        for name in moving:
            delays[name] = (crossing_time(times, data[name], half, start, stop, after[name]) - input_time) * 1e9
            # a select that rises turns its P switch on and its N switch off; the later gate sets the delay
            plus = crossing_time(times, data[f"swp_{name}"], half, start, stop, not after[name])
            minus = crossing_time(times, data[f"swn_{name}"], half, start, stop, after[name])
            switches[name] = (max(plus, minus) - input_time) * 1e9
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
            "switch_delay_ns": max(switches.values()),
            "skew_ns": max(skews, key=abs, default=None),
            "worst_glitch": {"line": worst.upper(), **glitches[worst]},
            "glitches": glitches,
            "crossing_v": max(switch_crossing(data, name, start, stop) for name in moving),
        })
    return {"corner": corner.name, "crossing_limit_v": crossing_limit(sizing, corner.name), "edges": results}


def measure_driver(sizing, corner_name, folder, cells=None):
    corner = sizing_corner(sizing, corner_name)
    folder = Path(folder)
    deck, vectors = driver_deck(corner, sizing, cells or netlists(sizing=sizing))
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


def decoder_allotment(sizing):
    try:
        allotment = float(sizing["specification"]["settling"]["decoder_delay_ns"])
    except (KeyError, TypeError, ValueError) as error:
        raise LogicError(f"sizing entry specification.settling.decoder_delay_ns is missing or garbled "
                         f"({error!r})") from None
    if not 0 <= allotment < math.inf:
        raise LogicError(f"sizing entry specification.settling.decoder_delay_ns = {allotment} is not a delay")
    return allotment


DELAYS = {"decoder_delay_ns": "decoder delay", "switch_delay_ns": "delay to the switch gates"}


def worst_delay(timing, key):
    delays = [edge[key] for edge in timing["edges"] if edge.get(key) is not None]
    if not delays:
        raise LogicError(f"no {DELAYS[key]} was measured at {timing['corner']}")
    return max(delays)


def worst_decoder_delay(timing):
    return worst_delay(timing, "decoder_delay_ns")


def over_allotment(timing_results, allotment, key="decoder_delay_ns"):
    worst = [(result["corner"], worst_delay(result, key)) for result in timing_results]
    return [(corner, delay) for corner, delay in worst if delay > allotment]


def worst_figures(timing, driver):
    decoder_delay = worst_decoder_delay(timing)
    edges = timing["edges"]
    lsb_delays = [edge["lsb_delay_ns"] for edge in edges if edge["lsb_delay_ns"] is not None]
    skews = [edge["skew_ns"] for edge in edges if edge["skew_ns"] is not None]
    glitch = max((edge["worst_glitch"] for edge in edges), key=lambda found: (found["width_ns"], found["depth_v"]))
    return {
        "decoder_delay_ns": decoder_delay,
        "switch_delay_ns": worst_delay(timing, "switch_delay_ns"),
        "lsb_delay_ns": max(lsb_delays, default=None),
        "skew_ns": max(skews, key=abs, default=None),
        "glitch": glitch,
        "crossing_v": max([edge["crossing_v"] for edge in edges] + list(driver["crossing_v"])),
        "crossing_limit_v": timing["crossing_limit_v"],
        "fall_delay_ns": max(driver["fall_delay_ns"]),
        "rise_delay_ns": max(driver["rise_delay_ns"]),
    }


def _by_corner(results, name):
    for result in results:
        if result["corner"] == name:
            return result
    raise LogicError(f"no result at {name}")


def _number(value, digits=3):
    return "-" if value is None else f"{value:.{digits}f}"


def _levels_report(title, logic_results):
    lines = [f"{title}, {len(ALL_CODES)} codes"]
    for result in logic_results:
        verdict = "pass" if not result["failures"] else f"{len(result['failures'])} failures"
        lines.append(f"  {result['corner']:8s} {verdict}")
        lines += [f"    {failure}" for failure in result["failures"][:20]]
    return lines


def _report(logic_results, timing_results, driver_results):
    lines = _levels_report("logic levels", logic_results)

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
                f"switch gates {_number(edge['switch_delay_ns'])}  "
                f"skew {_number(edge['skew_ns'])}  lines {rows}  "
                f"glitch {glitch['line']} {glitch['width_ns']:.3f} ns, {glitch['depth_v']:.2f} V deep "
                f"(switch {glitch['switch_width_ns']:.3f} ns)  "
                f"crossing {edge['crossing_v']:.3f} V (limit {result['crossing_limit_v']:.3f} V)")
    return "\n".join(lines)


def _comparison_report(schematic, extracted, allotment):
    lines = _levels_report("extracted logic levels", extracted["levels"])
    lines.append("extracted beside schematic, worst over the edges")
    lines.append(f"  {'corner':8s} {'figure':22s} {'schematic':>22s} {'extracted':>22s}")
    rows = (
        ("decoder delay, ns", lambda worst: _number(worst["decoder_delay_ns"])),
        ("to the switch gates, ns", lambda worst: _number(worst["switch_delay_ns"])),
        ("lsb delay, ns", lambda worst: _number(worst["lsb_delay_ns"])),
        ("skew, ns", lambda worst: _number(worst["skew_ns"])),
        ("glitch, ns and V", lambda worst: f"{worst['glitch']['line']} {worst['glitch']['width_ns']:.3f} "
                                           f"{worst['glitch']['depth_v']:.2f}"),
        ("crossing (limit), V", lambda worst: f"{worst['crossing_v']:.3f} ({worst['crossing_limit_v']:.3f})"),
        ("driver fall delay, ns", lambda worst: _number(worst["fall_delay_ns"])),
        ("driver rise delay, ns", lambda worst: _number(worst["rise_delay_ns"])),
    )
    for timing in extracted["timing"]:
        name = timing["corner"]
        pair = [worst_figures(_by_corner(results["timing"], name), _by_corner(results["driver"], name))
                for results in (schematic, extracted)]
        for index, (figure, show) in enumerate(rows):
            lines.append(f"  {name if index == 0 else '':8s} {figure:22s} {show(pair[0]):>22s} {show(pair[1]):>22s}")

    for key, what in DELAYS.items():
        worst = max(((result["corner"], worst_delay(result, key)) for result in extracted["timing"]),
                    key=lambda found: found[1])
        lines.append(f"{what} against the decoder allotment of {allotment:.3f} ns: worst extracted "
                     f"{worst[1]:.3f} ns at {worst[0]}")
    return "\n".join(lines)


def _submit(pool, sizing, level_corners, timing_corners, cells, work):
    # the timing runs take longest, so they go to the pool ahead of the others
    runs = [("timing", corner.name, pool.submit(measure_timing, sizing, corner.name, work / f"timing_{corner.name}",
                                                cells=cells))
            for corner in timing_corners]
    runs += [("levels", corner.name, pool.submit(check_logic, corner, work / f"levels_{corner.name}", cells=cells,
                                                 sizing=sizing))
             for corner in level_corners]
    runs += [("driver", corner.name, pool.submit(measure_driver, sizing, corner.name, work / f"driver_{corner.name}",
                                                 cells=cells))
             for corner in timing_corners]
    return runs


def _collect(runs, label, errors):
    results = {"levels": [], "timing": [], "driver": []}
    for kind, name, run in runs:
        try:
            results[kind].append(run.result())
        except (LogicError, ngspice.NgspiceError) as error:
            errors.append(f"{label}{kind} at {name}: {error}")
    return results


def _failures(results, label=""):
    crossings = [(result["corner"], edge["crossing_v"], result["crossing_limit_v"])
                 for result in results["timing"] for edge in result["edges"]]
    crossings += [(result["corner"], value, result["crossing_limit_v"])
                  for result in results["driver"] for value in result["crossing_v"]]
    over = sorted({corner for corner, value, limit in crossings if value >= limit})
    failed = [result["corner"] for result in results["levels"] if result["failures"]]
    found = []
    if failed:
        found.append(f"{label}logic levels at {', '.join(failed)}")
    if over:
        found.append(f"{label}switch crossing at {', '.join(over)}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dogleg.measure.logic")
    parser.add_argument("--sizing", default="build/dac8/sizing.json")
    parser.add_argument("--work", default="build/logic")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--extracted", metavar="DIR",
                        help="also run the checks on DIR/CELL.spice, the extracted netlists of the three cells")
    args = parser.parse_args(argv)

    try:
        sizing = render.load_sizing(args.sizing)
        corners, nominal = sizing_corners(sizing)
        output_level(sizing)
        netlists(sizing=sizing)
        if args.extracted:
            allotment = decoder_allotment(sizing)
            extracted_cells = read_extracted(args.extracted)
    except (render.SizingError, LogicError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    picks = logic_corners(corners, nominal)
    errors = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = _submit(pool, sizing, picks, corners, None, work)
        if args.extracted:
            extracted_runs = _submit(pool, sizing, picks, picks, extracted_cells, work / "extracted")
        results = _collect(runs, "", errors)
        if args.extracted:
            results["extracted"] = _collect(extracted_runs, "extracted ", errors)
    if errors:
        for error in errors:
            print(f"logic: {error}", file=sys.stderr)
        return 1

    (work / "logic.json").write_text(json.dumps(results, indent=2) + "\n")
    print(_report(results["levels"], results["timing"], results["driver"]))
    failures = _failures(results)
    if args.extracted:
        try:
            print(_comparison_report(results, results["extracted"], allotment))
            over = [(key, found) for key in DELAYS
                    for found in over_allotment(results["extracted"]["timing"], allotment, key)]
        except LogicError as error:
            print(f"logic: {error}", file=sys.stderr)
            return 1
        failures += _failures(results["extracted"], "extracted ")
        failures += [f"extracted {DELAYS[key]} {delay:.3f} ns over the {allotment:.3f} ns allotment at {corner}"
                     for key, (corner, delay) in over]

    if failures:
        print(f"failed: {'; '.join(failures)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
