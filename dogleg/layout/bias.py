import itertools
import re

import jinja2
import numpy as np
from laygo2.object.physical import Pin

from dogleg.layout import array, cells, gds, rules, templates
from dogleg.layout.cells import TAP_WIDTH
from dogleg.netlist import bias as netlist_bias
from dogleg.netlist import render
from dogleg.netlist.render import SizingError

CELL = "bias_regulated"
PORTS = ("AVDD", "AVSS", "IREF", "REFDRAIN", "VBP", "VCP")
BODY = {"p": "AVDD", "n": "AVSS"}
PAIR = ("INR", "INP")
DUMMY = "dummy"

# device groups by row from the bottom, the nmos inside the ptap ring and the pmos in one nwell over it.
# The tuple is the input pair, drawn A B B A on one diffusion.
NMOS_ROWS = (("GENN", "TAIL", "OUTN", "LINK"), ("REPN", PAIR))
PMOS_ROWS = (("LOADR", "LOADP", "OUT", "GEN"), ("REFC", "REPC", "REPS", "DROP"), ("DBP", "COMP", "DCP"))

# plan, in nm
GAP = 600
SIDE = 800
TRACK = 260
PITCH = 400
FIRST = 300
ROW_SPACE = 300
EDGE_TRACK = 400
TRACK_INSET = 200
PIN_LENGTH = 500
ROW_X0 = rules.HVI_ENCLOSE_DIFF + TAP_WIDTH + SIDE
HALF = TRACK // 2
LI_HALF = rules.LI_WIDTH // 2
MCON_REACH = rules.MCON // 2 + rules.MET1_ENCLOSE_MCON_ONE
VIA_REACH = rules.VIA // 2 + rules.MET1_ENCLOSE_VIA_ONE
TRACK_LENGTH = rules.snap_up(rules.MET1_AREA / TRACK)
LI_CLEAR = rules.LI_SPACE + rules.LI_WIDTH
# the pair's second gate strap sits one li1 space over the first
PAIR_HEAD = rules.POLYCON_DIFF_SPACE + 2 * rules.LICON + rules.LI_SPACE + rules.LICON_POLY_ENCLOSE


# netlist

def netlist(sizing):
    """The bias_regulated netlist that `dogleg netlist` writes for this sizing table."""
    if not isinstance(sizing, dict):
        raise SizingError(f"sizing must be a table, not {type(sizing).__name__}")
    values = {"generator": "dogleg layout", **netlist_bias.values(sizing)}
    values |= {key: render.device_entry(sizing, key) for key in ("unit", "cascode", "switch")}
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(render.TEMPLATES),
                                     undefined=jinja2.StrictUndefined)
    return environment.get_template(f"{CELL}.spice.j2").render(**values)


def groups(sizing):
    """The netlist's devices, parallel fingers of one name counted together."""
    found = {}
    for line in netlist(sizing).splitlines():
        if not line.startswith("X"):
            continue
        name, drain, gate, source, body, model, *params = line.split()
        match = re.fullmatch(r"X([A-Z]+)\d+", name)
        if match is None:
            raise SizingError(f"{name}: the bias netlist names its fingers GROUP and a number")
        group = match[1]
        values = dict(param.split("=", 1) for param in params)
        polarity = "p" if "pfet" in model else "n"
        entry = {"drain": drain, "gate": gate, "source": source, "polarity": polarity,
                 "w": rules.to_nm(float(values["W"]), f"{name} width"),
                 "l": rules.to_nm(float(values["L"]), f"{name} length")}
        if body != BODY[polarity]:
            raise SizingError(f"{name}: the layout ties every {polarity}mos body to {BODY[polarity]}, not {body}")
        if values.get("mult", "1") != "1":
            raise SizingError(f"{name}: the layout draws each finger once, not mult={values['mult']}")
        templates.check_device(entry["w"], entry["l"])
        if group not in found:
            found[group] = entry | {"fingers": 0}
        elif {key: found[group][key] for key in entry} != entry:
            raise SizingError(f"{name} differs from the other {group} fingers")
        found[group]["fingers"] += 1
    return found


# instances

def _start(group, after):
    """The net of a group's first column, chosen so that its last one is shared with the group after it."""
    nets = (group["source"], group["drain"])
    if after is None or after["gate"] != group["gate"] or (after["w"], after["l"]) != (group["w"], group["l"]):
        return nets[0]
    for start in nets:
        end = start if group["fingers"] % 2 == 0 else _other(group, start)
        if end in (after["source"], after["drain"]):
            return start
    return nets[0]


def _other(group, net):
    return group["drain"] if net == group["source"] else group["source"]


def _pair(found):
    a, b = (found[name] for name in PAIR)
    for key in ("source", "polarity", "w", "l", "fingers"):
        if a[key] != b[key]:
            raise SizingError(f"the input pair's sides differ in {key} ({a[key]} and {b[key]})")
    # each side's device is drawn as fingers of the narrowest width that divides it, which LVS merges again
    split = a["w"] // rules.GATE_WIDTH_MIN if a["w"] % rules.GATE_WIDTH_MIN == 0 else 1
    count = a["fingers"] * split
    if count % 2:
        raise SizingError(f"bias.input: {count} finger(s) a side, but the pair is drawn A B B A and needs "
                          "an even number of fingers a side")
    sides = [PAIR[index % 4 in (1, 2)] for index in range(2 * count)]
    columns = [a["drain"]]
    for side in sides:
        columns.append(a["source"] if columns[-1] != a["source"] else found[side]["drain"])
    # a dummy at each end, shorted to the end drains, gives the end fingers the same neighbours as the inner ones
    gates = [a["drain"]] + [found[side]["gate"] for side in sides] + [a["drain"]]
    return {"groups": list(PAIR), "polarity": a["polarity"], "w": a["w"] // split, "l": a["l"],
            "columns": [a["drain"]] + columns + [a["drain"]], "gates": gates,
            "sides": [DUMMY] + sides + [DUMMY], "pair": True}


def instances(row, found):
    """A row's diffusions from left to right: groups with one gate net and size share a column where they meet."""
    drawn = []
    names = [name for name in row if isinstance(name, tuple) or name in found]
    for index, name in enumerate(names):
        if isinstance(name, tuple):
            drawn.append(_pair(found))
            continue
        group = found[name]
        last = drawn[-1] if drawn else None
        if last and not last["pair"] and last["gates"][0] == group["gate"] and \
                (last["w"], last["l"]) == (group["w"], group["l"]) and \
                last["columns"][-1] in (group["source"], group["drain"]):
            instance = last
        else:
            after = names[index + 1] if index + 1 < len(names) else None
            start = _start(group, found.get(after) if isinstance(after, str) else None)
            instance = {"groups": [], "polarity": group["polarity"], "w": group["w"], "l": group["l"],
                        "columns": [start], "gates": [], "sides": [], "pair": False}
            drawn.append(instance)
        for _ in range(group["fingers"]):
            instance["columns"].append(_other(group, instance["columns"][-1]))
            instance["gates"].append(group["gate"])
            instance["sides"].append(name)
        instance["groups"].append(name)
    return drawn


def fingers(rows):
    """The drawn fingers of each group: their (gate, one side, other side) nets and count, dummies left out."""
    found = {}
    for row in rows:
        for instance in row["instances"]:
            for index, (name, gate) in enumerate(zip(instance["sides"], instance["gates"])):
                if name == DUMMY:
                    continue
                left, right = instance["columns"][index:index + 2]
                entry = found.setdefault(name, {"nets": set(), "fingers": 0, "w": instance["w"], "l": instance["l"],
                                                "polarity": instance["polarity"]})
                entry["nets"].add((gate, *sorted((left, right))))
                entry["fingers"] += 1
    return found


def floorplan(found):
    placed = {name for row in NMOS_ROWS + PMOS_ROWS for entry in row
              for name in (entry if isinstance(entry, tuple) else (entry,))}
    missing = sorted(set(found) - placed)
    if missing:
        raise SizingError(f"the bias layout has no place for {', '.join(missing)}")
    absent = sorted(name for name in PAIR if name not in found)
    if absent:
        raise SizingError(f"the netlist has no {', '.join(absent)} for the input pair")
    rows = []
    for polarity, plan in (("n", NMOS_ROWS), ("p", PMOS_ROWS)):
        for row in plan:
            drawn = instances(row, found)
            wrong = [name for instance in drawn for name in instance["groups"] if found[name]["polarity"] != polarity]
            if wrong:
                raise SizingError(f"{', '.join(wrong)} cannot go on a {polarity}mos row")
            if drawn:
                rows.append({"polarity": polarity, "instances": drawn})
    return rows


# plan

def _plan(instance):
    return templates.mos_geometry(instance["w"], instance["l"], len(instance["gates"]), instance["polarity"])


def _head(instance):
    """Height of an instance's top strap over its diffusion's bottom edge."""
    if instance["pair"]:
        return instance["w"] + PAIR_HEAD - rules.LICON_POLY_ENCLOSE
    return instance["w"] + _plan(instance)["polycon_space"] + rules.LICON


def _place_rows(rows):
    """Each row centred over the widest. Returns the rows' common width."""
    widths = []
    for row in rows:
        plans = [_plan(instance) for instance in row["instances"]]
        widths.append(sum(plan["width"] for plan in plans) + GAP * (len(plans) - 1))
    inner = max(widths)
    for row, width in zip(rows, widths):
        x = ROW_X0 + rules.snap((inner - width) / 2)
        for instance in row["instances"]:
            instance["x"] = x
            x += _plan(instance)["width"] + GAP
    return inner


def _stubs(rows):
    """Each row's li1 stubs: every source and drain column down to the channel under the row, and each gate
    strap that no diode column reaches up to the channel over it, as (net, x, instance)."""
    for row in rows:
        row["down"], row["up"] = [], []
        for number, instance in enumerate(row["instances"]):
            plan = _plan(instance)
            gates = [rules.snap(instance["x"] + gate + instance["l"] / 2) for gate in plan["gates"]]
            for net, x in zip(instance["columns"], plan["columns"]):
                row["down"].append((net, instance["x"] + x, number))
            if instance["pair"]:
                for side in PAIR:
                    first = instance["sides"].index(side)
                    row["up"].append((instance["gates"][first], gates[first], number))
            elif instance["gates"][0] not in instance["columns"]:
                row["up"].append((instance["gates"][0], gates[len(gates) // 2], number))


def _levels(rows):
    """Levels from the bottom: the ring, the nmos rows with a channel under and over each, the ring again, an
    ntap, the pmos rows with their channels, and the top ntap. A channel holds the gate nets of the row under
    it and the source and drain nets of the row over it."""
    levels = [{"kind": "edge", "net": "AVSS"}]
    for index, row in enumerate(rows):
        if index and rows[index - 1]["polarity"] != row["polarity"]:
            levels += [{"kind": "edge", "net": "AVSS"}, {"kind": "edge", "net": "AVDD"}]
        if levels[-1]["kind"] != "channel":
            levels.append({"kind": "channel", "nets": {}})
        for net, x, _ in row["down"]:
            levels[-1]["nets"].setdefault(net, {"down": [], "up": []})["down"].append(x)
        levels.append({"kind": "row", "row": row})
        levels.append({"kind": "channel", "nets": {}})
        for net, x, _ in row["up"]:
            levels[-1]["nets"].setdefault(net, {"down": [], "up": []})["up"].append(x)
    levels.append({"kind": "edge", "net": "AVDD"})
    return levels


def _points(level, net):
    return [x for side in level["nets"][net].values() for x in side]


def _trunks(levels, low, high):
    """A met2 trunk for every net on more than one level and for every port, which runs on to the cell's top
    edge (AVSS to the bottom). Each takes the free x that needs the least met1 reach, no two on one x over
    the same levels."""
    channels = {net for level in levels if level["kind"] == "channel" for net in level["nets"]}
    wanted = []
    for net in sorted(channels | set(PORTS)):
        found = [index for index, level in enumerate(levels)
                 if level["kind"] == "channel" and net in level["nets"] or level.get("net") == net]
        if net == "AVSS":
            # the ring joins its two sides, so the trunk needs only the bottom one
            found = [index for index in found if index == 0 or levels[index]["kind"] == "channel"]
        if not found:
            raise SizingError(f"port {net} meets no device of the bias")
        first, last = min(found), max(found)
        if net in PORTS:
            first, last = (-1, last) if net == "AVSS" else (first, len(levels))
        elif first == last:
            continue
        wanted.append((net, first, last, [index for index in found if levels[index]["kind"] == "channel"]))

    candidates = list(range(low, high + 1, PITCH))
    taken = {x: [] for x in candidates}
    trunks = {}
    for net, first, last, channel in sorted(wanted, key=lambda item: item[1] - item[2]):
        points = [x for index in channel for x in _points(levels[index], net)]
        centre = sum(points) / len(points) if points else (low + high) / 2

        def cost(x):
            reach = sum(max(0, min(_points(levels[index], net)) - x) + max(0, x - max(_points(levels[index], net)))
                        for index in channel)
            return reach, abs(x - centre)

        free = [x for x in candidates if all(last < start or end < first for start, end in taken[x])]
        if not free:
            raise rules.LayoutRuleError(f"no room for the {net} trunk")
        x = min(free, key=cost)
        taken[x].append((first, last))
        trunks[net] = {"x": x, "first": first, "last": last}
    return trunks


def _order(level):
    """Tracks of a channel from the bottom: nets with gate stubs alone, nets with both, then nets with source and
    drain stubs alone. The mixed nets get a track each, ordered so that no gate stub climbs past a stub that
    comes down beside it."""
    nets = level["nets"]
    up = [net for net in nets if not nets[net]["down"]]
    mixed = [net for net in nets if nets[net]["down"] and nets[net]["up"]]
    down = [net for net in nets if not nets[net]["up"]]

    def clear(order):
        return not any(abs(x - other) < LI_CLEAR for low, high in itertools.combinations(order, 2)
                       for x in nets[high]["up"] for other in nets[low]["down"])

    order = next((list(order) for order in itertools.permutations(mixed) if clear(order)), None)
    if order is None:
        raise rules.LayoutRuleError(f"the li1 stubs of {', '.join(mixed)} cross in one channel")
    return up, order, down


def _tracks(level, index, trunks, low, high):
    """Each net's met1 span in a channel, and the track rows, in which spans of one kind share a row if met1
    space allows."""
    spans = {}
    for net in level["nets"]:
        reach = [(x, MCON_REACH) for x in _points(level, net)]
        trunk = trunks.get(net)
        if trunk and trunk["first"] <= index <= trunk["last"]:
            reach.append((trunk["x"], VIA_REACH))
        x0, x1 = min(x - each for x, each in reach), max(x + each for x, each in reach)
        short = TRACK_LENGTH - (x1 - x0)
        if short > 0:
            x0, x1 = x0 - rules.snap_up(short / 2), x1 + rules.snap_up(short / 2)
        if x0 < low or x1 > high:
            raise rules.LayoutRuleError(f"the {net} track runs out of the ring")
        spans[net] = (x0, x1)

    up, mixed, down = _order(level)
    rows = []
    for part, nearest in ((up, -1), (down, 1)):
        packed = []
        for net in sorted(part, key=lambda net: spans[net]):
            for row in packed:
                if all(spans[net][0] >= spans[other][1] + rules.MET1_SPACE or
                       spans[other][0] >= spans[net][1] + rules.MET1_SPACE for other in row):
                    row.append(net)
                    break
            else:
                packed.append([net])
        # the rows with the most stubs nearest their devices, to keep the li1 short
        rows.append(sorted(packed, key=lambda row: nearest * sum(len(_points(level, net)) for net in row)))
    level["spans"] = spans
    level["rows"] = rows[0] + [[net] for net in mixed] + rows[1]


def _heights(levels):
    """y of every level from the ring's bottom strap up. Returns the cell's height. An empty channel counts as
    one track under its floor."""
    y = rules.HVI_ENCLOSE_DIFF + TAP_WIDTH // 2
    levels[0]["y"] = y
    floor = y + EDGE_TRACK
    last = None
    for index, level in enumerate(levels[1:], 1):
        kind, below = level["kind"], levels[index - 1]["kind"]
        if kind == "channel":
            level["ys"] = {}
            for track, nets in enumerate(level["rows"]):
                level["ys"] |= {net: floor + track * PITCH for net in nets}
            last = floor + (len(level["rows"]) - 1) * PITCH
        elif kind == "row":
            row = level["row"]
            row["y"] = last + ROW_SPACE
            row["top"] = row["y"] + max(_head(instance) for instance in row["instances"])
            floor = row["top"] + FIRST
        elif below == "channel":
            level["y"] = last + EDGE_TRACK
            floor = level["y"] + EDGE_TRACK
        else:
            # ptap ring, then the nwell and the ntap in it
            level["y"] = levels[index - 1]["y"] + TAP_WIDTH + rules.NWELL_SPACE_HV_PTAP + rules.NWELL_ENCLOSE_HV_NTAP
            floor = level["y"] + EDGE_TRACK
    return levels[-1]["y"] + TAP_WIDTH // 2 + rules.NWELL_ENCLOSE_HV_NTAP


# drawing

def _box(cell, layer, x0, y0, x1, y1):
    cell.rect(layer, int(min(x0, x1)), int(min(y0, y1)), int(max(x0, x1)), int(max(y0, y1)))


def _pin(cell, layer, net, box):
    _box(cell, layer, *box)
    x0, y0, x1, y1 = (int(value) for value in box)
    cell.design.append(Pin(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "pin"], name=net, netname=net))


def _mcon(cell, x, y):
    half = rules.MCON // 2
    _box(cell, "mcon", x - half, y - half, x + half, y + half)


def _via(cell, x, y):
    half = rules.VIA // 2
    _box(cell, "via", x - half, y - half, x + half, y + half)
    _box(cell, "met1", x - VIA_REACH, y - HALF, x + VIA_REACH, y + HALF)
    _box(cell, "met2", x - HALF, y - VIA_REACH, x + HALF, y + VIA_REACH)


def _tap(cell, x0, x1, centre):
    """An ntap from x0 to x1 centred on centre, strapped on met1."""
    y = centre - TAP_WIDTH // 2
    tap = cell.place(templates.ntap, {"length": x1 - x0, "width": TAP_WIDTH}, "area", (x0, y), name=f"ntap{y}")
    (li_x0, li_y0), (li_x1, li_y1) = cells._pin_box(tap, "tap")
    xs = range(li_x0 + rules.MCON // 2, li_x1 - rules.MCON // 2 + 1, cells.TAP_STRAP_PITCH)
    for x in xs:
        _mcon(cell, x, (li_y0 + li_y1) // 2)
    _box(cell, "met1", xs[0] - MCON_REACH, centre - HALF, xs[-1] + MCON_REACH, centre + HALF)


def _device(cell, instance, y):
    """One diffusion with its gate straps. Returns the column boxes and the strap of each gate net."""
    plan = _plan(instance)
    x = instance["x"]
    template = templates.pmos if instance["polarity"] == "p" else templates.nmos
    params = {"w": instance["w"], "l": instance["l"], "fingers": len(instance["gates"]), "head": "top"}
    if instance["pair"]:
        params |= {"head": None, "endcap": (rules.POLY_ENDCAP, PAIR_HEAD)}
    placed = cell.place(template, params, "diff", (x, y), name="_".join(instance["groups"]).lower())
    columns = [cells._pin_box(placed, f"sd{index}") for index in range(len(instance["columns"]))]
    straps = {}

    if instance["pair"]:
        # side A on a strap across the whole pair, side B on one over it between A's ends
        cuts = rules.contact_row(instance["l"], rules.LICON_POLY_ENCLOSE_ONE)
        head = y + instance["w"] + plan["polycon_space"]
        for level, side in enumerate(PAIR):
            y0 = head + level * (rules.LICON + rules.LI_SPACE)
            gates = [x + gate for gate, each in zip(plan["gates"], instance["sides"]) if each == side]
            for gate in gates:
                for cut in cuts:
                    _box(cell, "licon1", gate + cut, y0, gate + cut + rules.LICON, y0 + rules.LICON)
            strap = (gates[0] + cuts[0] - rules.LI_ENCLOSE_LICON_ONE, y0,
                     gates[-1] + cuts[-1] + rules.LICON + rules.LI_ENCLOSE_LICON_ONE, y0 + rules.LICON)
            _box(cell, "li1", *strap)
            straps[instance["gates"][instance["sides"].index(side)]] = strap

        # each dummy's gate to the end column beside it, on the lower strap's line
        for gate, ((cx0, _), (cx1, cy1)) in ((plan["gates"][0], columns[0]), (plan["gates"][-1], columns[-1])):
            for cut in cuts:
                _box(cell, "licon1", x + gate + cut, head, x + gate + cut + rules.LICON, head + rules.LICON)
            _box(cell, "li1", cx0, cy1, cx1, head + rules.LICON)
            _box(cell, "li1", min(cx0, x + gate + cuts[0] - rules.LI_ENCLOSE_LICON_ONE), head,
                 max(cx1, x + gate + cuts[-1] + rules.LICON + rules.LI_ENCLOSE_LICON_ONE), head + rules.LICON)
        top = head + 2 * rules.LICON + rules.LI_SPACE
        _box(cell, "npc", x, head - rules.NPC_ENCLOSE_POLYCON, x + plan["width"], top + rules.NPC_ENCLOSE_POLYCON)
        return columns, straps

    (x0, y0), (x1, y1) = cells._pin_box(placed, "g")
    gate = instance["gates"][0]
    # a diode's drain columns climb to its gate strap
    for net, ((cx0, _), (cx1, cy1)) in zip(instance["columns"], columns):
        if net == gate:
            _box(cell, "li1", cx0, cy1, cx1, y1)
            x0, x1 = min(x0, cx0), max(x1, cx1)
    _box(cell, "li1", x0, y0, x1, y1)
    straps[gate] = (x0, y0, x1, y1)
    return columns, straps


def _implants(cell, row):
    """One implant (and for nmos one hvntm) along a row, so that no gap between its diffusions is too narrow."""
    instances = row["instances"]
    x0 = instances[0]["x"]
    x1 = instances[-1]["x"] + _plan(instances[-1])["width"]
    y0, y1 = row["y"], row["y"] + min(instance["w"] for instance in instances)
    enclose = rules.SDM_ENCLOSE_DIFF
    _box(cell, "psdm" if row["polarity"] == "p" else "nsdm", x0 - enclose, y0 - enclose, x1 + enclose, y1 + enclose)
    if row["polarity"] == "n":
        enclose = rules.HVNTM_ENCLOSE_NDIFF
        _box(cell, "hvntm", x0 - enclose, y0 - enclose, x1 + enclose, y1 + enclose)


def _channel_y(levels, net, index):
    level = levels[index]
    return level["ys"][net] if level["kind"] == "channel" else level["y"]


def draw(sizing):
    """bias_regulated for a sizing table."""
    return drawn(sizing)["design"]


def drawn(sizing):
    """bias_regulated for a sizing table with its device groups, rows and ports."""
    found = groups(sizing)
    rows = floorplan(found)
    inner = _place_rows(rows)
    _stubs(rows)
    levels = _levels(rows)
    ring_x0 = rules.HVI_ENCLOSE_DIFF + TAP_WIDTH
    ring_x1 = ROW_X0 + inner + SIDE
    width = ring_x1 + TAP_WIDTH + rules.HVI_ENCLOSE_DIFF
    low, high = ring_x0 + TRACK_INSET, ring_x1 - TRACK_INSET
    trunks = _trunks(levels, low + TRACK_INSET, high - TRACK_INSET)
    for index, level in enumerate(levels):
        if level["kind"] == "channel":
            _tracks(level, index, trunks, low, high)
    height = _heights(levels)
    cell = cells._Cell(CELL)

    # devices, their stubs and the tracks
    for index, level in enumerate(levels):
        if level["kind"] != "row":
            continue
        row = level["row"]
        devices = [_device(cell, instance, row["y"]) for instance in row["instances"]]
        _implants(cell, row)
        columns = iter(box for boxes, _ in devices for box in boxes)
        for (net, x, _), ((_, column_y0), _) in zip(row["down"], columns):
            y = levels[index - 1]["ys"][net]
            _box(cell, "li1", x - LI_HALF, y - LI_HALF, x + LI_HALF, column_y0)
            _mcon(cell, x, y)
        for net, x, number in row["up"]:
            y = levels[index + 1]["ys"][net]
            _box(cell, "li1", x - LI_HALF, devices[number][1][net][1], x + LI_HALF, y + LI_HALF)
            _mcon(cell, x, y)
    for level in levels:
        if level["kind"] == "channel":
            for net, (x0, x1) in level["spans"].items():
                y = level["ys"][net]
                _box(cell, "met1", x0, y - HALF, x1, y + HALF)

    # trunks, with a via on every level of their net that they pass
    ports = {}
    for net, trunk in trunks.items():
        x, first, last = trunk["x"], trunk["first"], trunk["last"]
        ys = [_channel_y(levels, net, index) for index in range(max(first, 0), min(last, len(levels) - 1) + 1)
              if levels[index]["kind"] == "channel" and net in levels[index]["nets"] or levels[index].get("net") == net]
        for y in ys:
            _via(cell, x, y)
        y0 = 0 if first < 0 else min(ys) - VIA_REACH
        y1 = height if last >= len(levels) else max(ys) + VIA_REACH
        _box(cell, "met2", x - HALF, y0, x + HALF, y1)
        if net in PORTS:
            y = y0 if first < 0 else y1 - PIN_LENGTH
            _pin(cell, "met2", net, (x - HALF, y, x + HALF, y + PIN_LENGTH))
            ports[net] = (x, y0 if first < 0 else y1)

    # ptap ring round the nmos, nwell and ntaps over the pmos, thick oxide over all
    edges = [level for level in levels if level["kind"] == "edge"]
    ring_top = next(level for level in edges[1:] if level["net"] == "AVSS")
    array._ring(cell, (ring_x0, edges[0]["y"] + TAP_WIDTH // 2, ring_x1, ring_top["y"] - TAP_WIDTH // 2),
                "AVSS", label=False)
    well_x0, well_x1 = ring_x0 - TAP_WIDTH, ring_x1 + TAP_WIDTH
    taps = [level for level in edges if level["net"] == "AVDD"]
    for level in taps:
        _tap(cell, well_x0 + rules.NWELL_ENCLOSE_HV_NTAP, well_x1 - rules.NWELL_ENCLOSE_HV_NTAP, level["y"])
    _box(cell, "nwell", well_x0, taps[0]["y"] - TAP_WIDTH // 2 - rules.NWELL_ENCLOSE_HV_NTAP, well_x1, height)
    _box(cell, "hvi", 0, 0, width, height)
    return {"design": cell.design, "groups": found, "rows": rows, "ports": ports}


def _summary(plan):
    """The device groups, the rows from the bottom as their diffusions' groups, and the ports' places in um."""
    found = plan["groups"]
    return {"groups": {name: {"polarity": group["polarity"], "drain": group["drain"], "gate": group["gate"],
                              "source": group["source"], "w_um": group["w"] / 1000, "l_um": group["l"] / 1000,
                              "fingers": group["fingers"]} for name, group in found.items()},
            "rows": [[instance["groups"] for instance in row["instances"]] for row in plan["rows"]],
            "ports_um": {net: [x / 1000, y / 1000] for net, (x, y) in sorted(plan["ports"].items())}}


def write(sizing, out_dir):
    """Draw bias_regulated and write out_dir/bias_regulated.gds."""
    plan = drawn(sizing)
    report = array.save({CELL: gds.library([plan["design"]])}, out_dir)
    report[CELL] |= _summary(plan)
    return report
