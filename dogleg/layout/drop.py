import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

from dogleg.layout import array, cells, templates

# Nominal resistances of the sky130A Magic technology file, extract section, ngspice style
# (the resist and contact lines), the figures that the rc extraction itself uses.
SHEET_OHMS = {"li1": 12.8, "met1": 0.125, "met2": 0.125, "met3": 0.047}
CUT_OHMS = {"mcon": 9.3, "via": 4.5, "via2": 3.41}
STACK_OHMS = CUT_OHMS["via"] + CUT_OHMS["via2"]


class DropError(ValueError):
    pass


@dataclass(frozen=True)
class Strap:
    layer: str
    box: tuple


@dataclass(frozen=True)
class Stack:
    x: float
    y: float
    lower: str
    upper: str
    ohms: float


@dataclass(frozen=True)
class Sink:
    name: str
    x: float
    y: float
    layer: str
    amps: float


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise DropError(f"{what} {value!r} is not a number")
    if not math.isfinite(value):
        raise DropError(f"{what} {value!r} is not finite")
    return float(value)


def _layer(layer, what):
    if layer not in SHEET_OHMS:
        raise DropError(f"{what} is on {layer!r}, which has no sheet resistance here")
    return layer


def _checked(straps, stacks, sinks, port):
    boxes = []
    for index, strap in enumerate(straps):
        _layer(strap.layer, f"strap {index}")
        if not isinstance(strap.box, (tuple, list)) or len(strap.box) != 4:
            raise DropError(f"strap {index} box {strap.box!r} is not x0, y0, x1, y1")
        x0, y0, x1, y1 = (_number(value, f"strap {index} box") for value in strap.box)
        if x1 <= x0 or y1 <= y0:
            raise DropError(f"strap {index} box {strap.box!r} has no area")
        boxes.append((strap.layer, (x0, y0, x1, y1)))
    for index, stack in enumerate(stacks):
        _layer(stack.lower, f"stack {index}")
        _layer(stack.upper, f"stack {index}")
        if _number(stack.ohms, f"stack {index} resistance") <= 0:
            raise DropError(f"stack {index} resistance {stack.ohms!r} is not positive")
        _number(stack.x, f"stack {index} x"), _number(stack.y, f"stack {index} y")
    if not sinks:
        raise DropError("the network has no sink")
    for sink in sinks:
        _layer(sink.layer, f"sink {sink.name}")
        _number(sink.x, f"sink {sink.name} x"), _number(sink.y, f"sink {sink.name} y")
        if _number(sink.amps, f"sink {sink.name} current") <= 0:
            raise DropError(f"sink {sink.name} current {sink.amps!r} is not positive")
    if not isinstance(port, (tuple, list)) or len(port) != 3:
        raise DropError(f"port {port!r} is not x, y, layer")
    _layer(port[2], "the port")
    _number(port[0], "port x"), _number(port[1], "port y")
    return boxes


def _inside(box, x, y):
    return box[0] <= x <= box[2] and box[1] <= y <= box[3]


def solve(straps, stacks, sinks, port):
    """Drop in volts from the port to each sink name, the mean over its sinks weighted by their currents.

    Each strap conducts along its longer side only, between the points that land on it.
    """
    boxes = _checked(straps, stacks, sinks, port)
    points = []

    def point(layer, x, y, what):
        if not any(layer == on and _inside(box, x, y) for on, box in boxes):
            raise DropError(f"{what} at ({x:g}, {y:g}) lies on no {layer} strap")
        points.append((layer, float(x), float(y)))
        return len(points) - 1

    resistors = []
    port_node = point(port[2], port[0], port[1], "the port")
    for stack in stacks:
        resistors.append((point(stack.lower, stack.x, stack.y, "a stack"),
                          point(stack.upper, stack.x, stack.y, "a stack"), stack.ohms))
    sink_nodes = [point(sink.layer, sink.x, sink.y, f"sink {sink.name}") for sink in sinks]

    # straps of one layer meet where they overlap
    for first in range(len(boxes)):
        for second in range(first + 1, len(boxes)):
            (layer, a), (other, b) = boxes[first], boxes[second]
            low, high = (max(a[0], b[0]), max(a[1], b[1])), (min(a[2], b[2]), min(a[3], b[3]))
            if layer == other and low[0] <= high[0] and low[1] <= high[1]:
                point(layer, (low[0] + high[0]) / 2, (low[1] + high[1]) / 2, "a crossing")

    # along each strap, a point joins the next
    shorts = []
    for layer, box in boxes:
        axis = 0 if box[2] - box[0] >= box[3] - box[1] else 1
        width = box[3] - box[1] if axis == 0 else box[2] - box[0]
        on = sorted((points[node][1 + axis], node) for node in range(len(points))
                    if points[node][0] == layer and _inside(box, *points[node][1:]))
        for (start, node), (stop, other) in zip(on, on[1:]):
            if stop == start:
                shorts.append((node, other))
            else:
                resistors.append((node, other, SHEET_OHMS[layer] * (stop - start) / width))

    # one node for points joined by shorts
    parent = list(range(len(points)))

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for node, other in shorts:
        parent[root(node)] = root(other)
    nodes = sorted({root(node) for node in range(len(points))})
    number = {node: index for index, node in enumerate(nodes)}
    count = len(nodes)
    rows, columns, values = [], [], []
    for node, other, ohms in resistors:
        a, b = number[root(node)], number[root(other)]
        if a == b:
            continue
        conductance = 1.0 / ohms
        rows += [a, b, a, b]
        columns += [a, b, b, a]
        values += [conductance, conductance, -conductance, -conductance]
    matrix = coo_matrix((values, (rows, columns)), shape=(count, count)).tocsr()

    # only the part joined to the port is solved
    _, label = connected_components(matrix != 0, directed=False)
    fed = number[root(port_node)]
    for sink, node in zip(sinks, sink_nodes):
        if label[number[root(node)]] != label[fed]:
            raise DropError(f"sink {sink.name} is not joined to the port")
    kept = [index for index in range(count) if label[index] == label[fed] and index != fed]
    current = np.zeros(count)
    for sink, node in zip(sinks, sink_nodes):
        current[number[root(node)]] += sink.amps
    drop = np.zeros(count)
    if kept:
        reduced = matrix[kept][:, kept]
        drop[kept] = np.atleast_1d(spsolve(reduced.tocsc(), current[kept]))

    totals = {}
    for sink, node in zip(sinks, sink_nodes):
        amps, weighted = totals.get(sink.name, (0.0, 0.0))
        totals[sink.name] = (amps + sink.amps, weighted + sink.amps * drop[number[root(node)]])
    return {name: weighted / amps for name, (amps, weighted) in totals.items()}


def gm_id(sizing):
    try:
        value = _number(sizing["unit"]["gm_id_per_v"], "gm/ID")
    except (KeyError, TypeError) as error:
        raise DropError(f"sizing entry 'unit' has no gm_id_per_v ({error!r})") from error
    except DropError as error:
        raise DropError(f"sizing entry 'unit': {error}") from error
    if value <= 0:
        raise DropError(f"sizing entry 'unit' gm_id_per_v {value!r} is not positive")
    return value


def summary(drops, gm_id_per_v):
    """The worst and best fed names and the largest unit current shift between them in %."""
    if not drops:
        raise DropError("no drops to compare")
    worst = max(drops, key=lambda name: (drops[name], name))
    best = min(drops, key=lambda name: (drops[name], name))
    return {"drops_uv": {name: drops[name] * 1e6 for name in sorted(drops)}, "worst": worst, "best": best,
            "shift_pct": (drops[worst] - drops[best]) * gm_id_per_v * 100}


def _source_columns(size, lsb):
    """(x, share) of each source column of a block, its share of the block's units."""
    unit, (rows, columns) = size["unit"], cells.arrangement(size["units"])
    plan = templates.mos_geometry(unit["w"], unit["l"], columns)
    first = 1 if lsb else 0
    shares = []
    for index in range(first, columns + 1, 2):
        fingers = [finger for finger in (index - 1, index) if 0 <= finger < columns]
        shares.append((cells.MARGIN + plan["columns"][index], len(fingers)))
    total = sum(share for _, share in shares)
    return [(x, share / total) for x, share in shares]


def network(sizing):
    """Straps, stacks, sinks and port of dac8_sources' AVDD as array.py draws it for sizing."""
    drawn = array.draw(sizing)
    order, size, avdd = drawn["order"], drawn["size"], drawn["avdd"]
    block = drawn["parts"]["dac8_block"]
    try:
        unit_amps = _number(sizing["unit"]["current_ua"], "unit current") * 1e-6
    except (KeyError, TypeError) as error:
        raise DropError(f"sizing entry 'unit' has no current_ua ({error!r})") from error

    straps = [Strap(layer, box) for layer, box in avdd["straps"]]
    stacks = [Stack(x, y, "met1", "met3", STACK_OHMS) for x, y in avdd["stacks"]]
    tap = array._pin_centre(block, "AVDD", 1)
    names = {place: f"DRAIN{select}" for select, place in enumerate(order["msb"])}
    names[order["lsb"]] = "LSB"
    sinks = []
    for place, (x0, y0) in avdd["blocks"].items():
        lsb = place == order["lsb"]
        # the LSB block's spare unit is off
        units = size["units"] - (1 if lsb else 0)
        for x, share in _source_columns(size, lsb):
            sinks.append(Sink(names[place], x0 + x, y0 + tap, "met1", units * unit_amps * share))
    # the reference bank's cells, each a row of a block's units
    row_units = cells.arrangement(size["units"])[1]
    tap = array._pin_centre(drawn["parts"]["dac8_reference_row"], "AVDD", 1)
    for x0, y0 in avdd["reference"]:
        for x, share in _source_columns(size, False):
            sinks.append(Sink("REFERENCE", x0 + x, y0 + tap, "met1", row_units * unit_amps * share))
    port = (avdd["port"][0], avdd["port"][1], "met3")
    return straps, stacks, sinks, port


def figures(sizing):
    straps, stacks, sinks, port = network(sizing)
    return summary(solve(straps, stacks, sinks, port), gm_id(sizing))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0] if argv else "build/dac8/sizing.json")
    try:
        result = figures(json.loads(path.read_text()))
    except (OSError, ValueError) as error:
        print(f"drop: {error}", file=sys.stderr)
        return 1
    for name, value in result["drops_uv"].items():
        print(f"{name} drop_uv = {value:.2f}")
    print(f"worst = {result['worst']}, best = {result['best']}, shift_pct = {result['shift_pct']:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
