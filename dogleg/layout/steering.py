import numpy as np
from laygo2.object.physical import Instance

from dogleg.layout import array, cells, gds, rules, templates
from dogleg.sizing import order as order_study
from dogleg.sizing import reference
from dogleg.layout.cells import MARGIN, TAP_WIDTH
from dogleg.layout.rules import LayoutRuleError

CELLS = ("dac8_lsb_steer", "dac8_steering", "dac8_array")
SLOTS = 4
LSB_GROUPS = ((3, 8), (2, 4), (1, 2), (0, 1))

# met2 lines of a slot, each side of the slot's centre line
LINE_WIDTH = 200
LINE_PITCH = 400
AXIS_GAP = 270
EDGE_SPACE = 70
BAR_WIDTH = 260
BLOCK_SPACE = 300
MCON_REACH = rules.MCON // 2 + rules.MET1_ENCLOSE_MCON_ONE
VIA_REACH = rules.VIA // 2 + rules.MET1_ENCLOSE_VIA_ONE
# a cell is drawn downward from here and then moved onto the origin
TOP = 1_000_000

# bank and array plan
BANK_END = 2500
RAIL_INSET = 300
BUS_WIDTH = 1000
BUS_SPACE = 600
BUS_GAP = 800
BUS_OVERHANG = 1000
RING_GAP = 1000
SOURCES_GAP = 1200


# slot plan

def slot_width(pitch_x):
    return rules.snap(pitch_x / SLOTS)


def _axis(width):
    return rules.snap(width // 2)


def _left(width, index):
    return _axis(width) - AXIS_GAP - index * LINE_PITCH


def _right(width, index):
    return _axis(width) + AXIS_GAP + index * LINE_PITCH


def drain_offsets(width):
    """Where each drain line crosses the top edge of its slot: DRAIN in an MSB slot, DRAINLb in the LSB slot."""
    offsets = {"DRAIN": _right(width, 0)}
    for index, (bit, _) in enumerate(LSB_GROUPS):
        offsets[f"DRAINL{bit}"] = _right(width, index + 1)
    return offsets


def slot_x(row, column, pitch_x):
    """The left edge of a block's slot: column c holds four slots, the block in grid row r takes slot r."""
    return column * pitch_x + row * slot_width(pitch_x)


def drain_x(order, pitch_x):
    """The x of every drain track from the grid's left edge."""
    offsets = drain_offsets(slot_width(pitch_x))
    xs = {f"DRAIN{select}": slot_x(row, column, pitch_x) + offsets["DRAIN"]
          for select, (row, column) in enumerate(order["msb"])}
    for bit, _ in LSB_GROUPS:
        xs[f"DRAINL{bit}"] = slot_x(*order["lsb"], pitch_x) + offsets[f"DRAINL{bit}"]
    return xs


# drawing helpers

def _per_row(device, room, what):
    """The most fingers a row that divide the device's fingers and fit room."""
    for count in range(device["fingers"], 0, -1):
        if device["fingers"] % count == 0:
            if templates.mos_geometry(device["w"], device["l"], count)["width"] <= room:
                return count
    width = templates.mos_geometry(device["w"], device["l"], 1)["width"]
    raise LayoutRuleError(f"one finger of the {what} is {width / 1000:g} um wide, more than the "
                          f"{room / 1000:g} um that a {what} has in the slot")


def _offsets(device):
    """Offsets from a row's diffusion bottom: contact centre, li1 column bottom and top."""
    params = {"w": device["w"], "l": device["l"], "fingers": 1, "head": None}
    diff = cells._sorted_pin(templates.pmos, params, "diff")[0][1]
    (_, li_low), (_, li_high) = cells._sorted_pin(templates.pmos, params, "sd0")
    return cells._contact_centre(device["w"]), li_low - diff, li_high - diff


class _Steer(cells._Cell):

    def __init__(self, name, width):
        super().__init__(name)
        self.width = width

    def box(self, layer, x0, y0, x1, y1):
        self.rect(layer, int(x0), int(y0), int(x1), int(y1))

    def mcon(self, x, y):
        array._cut(self, templates.mcon, x, y)

    def via(self, x, y):
        array._cut(self, templates.via1, x, y, vertical=True)

    def bar(self, y, contacts, lines):
        """A met1 bar at y over its mcons, reaching the met2 lines that take it, with a via1 on each line."""
        for x in contacts:
            self.mcon(x, y)
        x0 = min([x - MCON_REACH for x in contacts] + [x - VIA_REACH for x in lines])
        x1 = max([x + MCON_REACH for x in contacts] + [x + VIA_REACH for x in lines])
        short = rules.snap_up(rules.MET1_AREA / BAR_WIDTH) - (x1 - x0)
        if short > 0:
            x0, x1 = x0 - rules.snap_up(short / 2), x1 + rules.snap_up(short / 2)
        self.box("met1", x0, y - BAR_WIDTH // 2, x1, y + BAR_WIDTH // 2)
        for x in lines:
            self.via(x, y)
        return x0, x1

    def line(self, x, y0, y1):
        low, high = sorted((y0, y1))
        self.box("met2", x - LINE_WIDTH // 2, low, x + LINE_WIDTH // 2, high)

    def li_column(self, x, y0, y1):
        low, high = sorted((y0, y1))
        self.box("li1", x - rules.LI_WIDTH // 2, low, x + rules.LI_WIDTH // 2, high)

    def devices(self, device, count, rows, x, top_y0, head, transform="R0", name="row"):
        """Rows of count fingers with their gates joined through the rows, returned bottom first."""
        shared = cells.row_plan(device)[2]
        pitch = device["w"] + rules.DIFF_SPACE_HV
        placed = []
        for index in range(rows):
            y0 = top_y0 - (rows - 1 - index) * pitch
            bottom = rules.POLY_ENDCAP if index == 0 else shared[1]
            top = rules.POLY_ENDCAP if index == rows - 1 else shared[0]
            params = {"w": device["w"], "l": device["l"], "fingers": count, "endcap": (bottom, top),
                      "head": head if index == (rows - 1 if head == "top" else 0) else None}
            placed.append(self.place(templates.pmos, params, "diff", (x, y0), transform, name=f"{name}{index}"))
        return placed


def _columns(instance, count):
    return [cells._centre(instance, f"sd{index}", 0) for index in range(count + 1)]


def _gates(instance, count):
    return [cells._centre(instance, f"g{index}", 0) for index in range(count)]


def _cascode_plan(device, width, top):
    """Heights of a cascode block whose highest shape, the npc over its VCP head, reaches top."""
    count = _per_row(device, width - 2 * MARGIN, "cascode")
    rows = device["fingers"] // count
    plan = templates.mos_geometry(device["w"], device["l"], count)
    pitch = device["w"] + rules.DIFF_SPACE_HV
    centre, li_low, _ = _offsets(device)
    head_top = top - rules.NPC_ENCLOSE_POLYCON
    top_y0 = head_top - (device["w"] + plan["polycon_space"] + rules.LICON)
    ys = [top_y0 - (rows - 1 - index) * pitch for index in range(rows)]
    track = rules.snap(min(ys[0] + li_low - rules.LI_SPACE - rules.LI_WIDTH // 2,
                           ys[0] + centre - BAR_WIDTH - rules.MET1_SPACE))
    return {"count": count, "ys": ys, "centres": [y + centre for y in ys], "track": track,
            "x0": _axis(width) - rules.snap(plan["width"] // 2), "rows": [(y, y + device["w"]) for y in ys],
            "bottom": min(track - BAR_WIDTH // 2, ys[0] - rules.POLY_ENDCAP)}


def _pair_plan(device, width, top):
    """Heights of a switch pair whose highest shape, the met1 bar of its COMMON track, reaches top."""
    count = _per_row(device, (width - 2 * MARGIN - rules.DIFF_SPACE_HV) // 2, "switch")
    rows = device["fingers"] // count
    plan = templates.mos_geometry(device["w"], device["l"], count)
    pitch = device["w"] + rules.DIFF_SPACE_HV
    centre, _, li_high = _offsets(device)
    track = top - BAR_WIDTH // 2
    top_y0 = rules.snap(min(track - rules.LI_WIDTH // 2 - rules.LI_SPACE - li_high,
                            track - BAR_WIDTH - rules.MET1_SPACE - centre))
    ys = [top_y0 - (rows - 1 - index) * pitch for index in range(rows)]
    head_low = ys[0] - plan["polycon_space"] - rules.LICON
    return {"count": count, "ys": ys, "centres": [y + centre for y in ys], "track": track,
            "width": plan["width"], "rows": [(y, y + device["w"]) for y in ys], "head_low": head_low,
            "head": head_low + rules.LICON // 2, "bottom": head_low - rules.NPC_ENCLOSE_POLYCON}


def _cascode(cell, device, plan, nets, lines):
    """The cascode rows, VCP head on top, DRAIN bars on the rows and the COMMON track below."""
    count, centres, track = plan["count"], plan["centres"], plan["track"]
    placed = cell.devices(device, count, len(plan["ys"]), plan["x0"], plan["ys"][-1], "top",
                          name=f"{nets['DRAIN'].lower()}_cascode")
    xs = _columns(placed[0], count)
    drains, commons = xs[0::2], xs[1::2]

    # columns through the rows, COMMON down to its track
    for x in xs:
        cell.li_column(x, centres[0], centres[-1])
    for x in commons:
        cell.li_column(x, track, centres[0])
    cell.box("li1", commons[0] - rules.LI_WIDTH // 2, track - rules.LI_WIDTH // 2,
             commons[-1] + rules.LI_WIDTH // 2, track + rules.LI_WIDTH // 2)

    # bars
    for y in centres:
        cell.bar(y, drains, [lines["DRAIN"]])
    cell.bar(track, commons, [lines["COMMON"]])
    top = placed[-1]
    head = cells._centre(top, "g", 1)
    vcp = cell.bar(head, _gates(top, count), [] if lines["VCP"] is None else [lines["VCP"]])
    return {"head": head, "vcp": vcp}


def _pair(cell, device, plan, nets, lines):
    """The switch pair, P left of the slot's centre line and N its mirror image, heads at the bottom."""
    axis = _axis(cell.width)
    half = rules.DIFF_SPACE_HV // 2
    count, centres, track, rows = plan["count"], plan["centres"], plan["track"], len(plan["ys"])
    prefix = nets["SWP"].lower()
    p_rows = cell.devices(device, count, rows, axis - half - plan["width"], plan["ys"][-1], "bottom",
                          name=f"{prefix}_p")
    n_rows = cell.devices(device, count, rows, axis + half + plan["width"], plan["ys"][-1], "bottom", "MY",
                          name=f"{prefix}_n")
    p_xs, n_xs = _columns(p_rows[0], count), _columns(n_rows[0], count)
    commons = sorted(p_xs[0::2] + n_xs[0::2])

    # columns through the rows, COMMON up to its track
    for x in p_xs + n_xs:
        cell.li_column(x, centres[0], centres[-1])
    for x in commons:
        cell.li_column(x, centres[-1], track)
    cell.box("li1", commons[0] - rules.LI_WIDTH // 2, track - rules.LI_WIDTH // 2,
             commons[-1] + rules.LI_WIDTH // 2, track + rules.LI_WIDTH // 2)

    # bars
    cell.bar(track, commons, [lines["COMMON"]])
    for y in centres:
        cell.bar(y, p_xs[1::2], [lines["IOUTP"]])
        cell.bar(y, n_xs[1::2], [lines["IOUTN"]])
    head = cells._centre(p_rows[0], "g", 1)
    if head != plan["head"]:
        raise LayoutRuleError(f"the switch heads sit at {head} nm, not at the planned {plan['head']} nm")
    cell.bar(head, _gates(p_rows[0], count), [lines["SWP"]])
    cell.bar(head, _gates(n_rows[0], count), [lines["SWN"]])


def _clearance():
    """Space between a gate head's contacts and an ntap row, with the wider bar on the head."""
    return cells._tap_clearance() + (BAR_WIDTH - rules.MCON - 2 * rules.MET1_ENCLOSE_MCON) // 2


def _farthest(rows, taps):
    """The farthest any p-diffusion row lies from its nearest ntap row."""
    taps = sorted(taps)
    middles = [(upper[0] + lower[1]) / 2 for lower, upper in zip(taps, taps[1:])]

    def reach(y):
        return min(tap[0] - y if y < tap[0] else y - tap[1] for tap in taps)

    return max(reach(y) for low, high in rows for y in [low, high] + [y for y in middles if low <= y <= high])


def _vertical_plan(groups, width):
    """Every block's heights from the top down, with an ntap row wherever LU.3 needs one."""
    reach = cells._latchup_reach()
    tap_y1 = TOP - MARGIN
    taps = [(tap_y1 - TAP_WIDTH, tap_y1)]
    blocks = [(_cascode_plan, group["cascode"]) for group in groups] + [(_pair_plan, group["switch"])
                                                                        for group in groups]
    plans = []
    for plan_of, device in blocks:
        if not plans:
            top = tap_y1 - TAP_WIDTH - _clearance() + rules.NPC_ENCLOSE_POLYCON
        else:
            top = plans[-1]["bottom"] - BLOCK_SPACE
        plan = plan_of(device, width, top)
        # an ntap row between this block and the last one when this block's lowest row is out of reach
        if plans and taps[-1][0] > plans[-1]["bottom"] and taps[-1][0] - plan["rows"][0][0] > reach:
            tap_y1 = plans[-1]["bottom"] - BLOCK_SPACE
            taps.append((tap_y1 - TAP_WIDTH, tap_y1))
            plan = plan_of(device, width, tap_y1 - TAP_WIDTH - BLOCK_SPACE)
        plans.append(plan)

    rows = [row for plan in plans for row in plan["rows"]]
    bottom = plans[-1]["bottom"] - BLOCK_SPACE // 2
    if _farthest(rows, taps) > reach:
        tap_y1 = plans[-1]["head_low"] - _clearance()
        taps.append((tap_y1 - TAP_WIDTH, tap_y1))
        bottom = tap_y1 - TAP_WIDTH - MARGIN
    if _farthest(rows, taps) > reach:
        raise LayoutRuleError(f"a p-diffusion row lies {_farthest(rows, taps) / 1000:g} um from the nearest ntap "
                              f"row, beyond LU.3's {reach / 1000:g} um")
    return plans[:len(groups)], plans[len(groups):], taps, bottom


def _steer_cell(name, groups, width, lines):
    """Cascode blocks in one tier over the switch pairs in another, met2 lines between and out of the slot."""
    _check_lines(width, lines)
    cascode_plans, pair_plans, taps, bottom = _vertical_plan(groups, width)
    cell = _Steer(name, width)

    # ntap rows, cascodes and pairs
    for index, (tap_y0, _) in enumerate(taps):
        cell.tap_row(MARGIN, width - MARGIN, tap_y0, f"ntap{index}")
    cascodes = [_cascode(cell, group["cascode"], plan, group["nets"], group["lines"])
                for group, plan in zip(groups, cascode_plans)]
    for group, plan in zip(groups, pair_plans):
        _pair(cell, group["switch"], plan, group["nets"], group["lines"])

    # met2 lines
    for group, cascode, pair in zip(groups, cascode_plans, pair_plans):
        nets, at = group["nets"], group["lines"]
        cell.line(at["DRAIN"], TOP, cascode["centres"][0] - VIA_REACH)
        array._pin(cell, "met2", nets["DRAIN"], (at["DRAIN"] - LINE_WIDTH // 2, TOP - array.PIN_LENGTH,
                                                 at["DRAIN"] + LINE_WIDTH // 2, TOP))
        cell.line(at["COMMON"], cascode["track"] + VIA_REACH, pair["track"] - VIA_REACH)
        for net in ("SWP", "SWN"):
            cell.line(at[net], pair["head"] + VIA_REACH, bottom)
            array._pin(cell, "met2", nets[net], (at[net] - LINE_WIDTH // 2, bottom,
                                                 at[net] + LINE_WIDTH // 2, bottom + array.PIN_LENGTH))
    for net in ("IOUTP", "IOUTN"):
        x = groups[0]["lines"][net]
        cell.line(x, pair_plans[0]["centres"][-1] + VIA_REACH, bottom)
        array._pin(cell, "met2", net, (x - LINE_WIDTH // 2, bottom, x + LINE_WIDTH // 2, bottom + array.PIN_LENGTH))
    if len(groups) > 1:
        cell.line(groups[0]["lines"]["VCP"], cascodes[0]["head"] + VIA_REACH, cascodes[-1]["head"] - VIA_REACH)
    x0, x1 = cascodes[0]["vcp"]
    array._pin(cell, "met1", "VCP", (x0, cascodes[0]["head"] - BAR_WIDTH // 2, x1, cascodes[0]["head"] + BAR_WIDTH // 2))

    # an implant over each block, one well and thick oxide over the slot
    enclose = rules.SDM_ENCLOSE_DIFF
    for plan in cascode_plans + pair_plans:
        low, high = plan["rows"][0][0], plan["rows"][-1][1]
        cell.box("psdm", MARGIN - enclose, low - enclose, width - MARGIN + enclose, high + enclose)
    for layer in ("nwell", "hvi"):
        cell.box(layer, 0, bottom, width, TOP)

    # lower left corner to the origin
    for element in cell.design.elements.values():
        element.xy = element.xy + np.array([0, -bottom])
    return cell.design


def _check_lines(width, lines):
    xs = sorted({x for group in lines for x in group.values() if x is not None})
    pad = rules.VIA // 2 + rules.MET2_ENCLOSE_VIA
    if xs[0] - pad < EDGE_SPACE or xs[-1] + pad > width - EDGE_SPACE:
        raise LayoutRuleError(f"the steering cell's {len(xs)} met2 lines do not fit a {width / 1000:g} um slot")


def _slot(size):
    block = cells.block(size)
    return slot_width(array._bbox(block)[2])


def _msb_lines(width):
    return {"DRAIN": _right(width, 0), "COMMON": _left(width, 0), "SWP": _left(width, 0), "SWN": _right(width, 0),
            "IOUTP": _left(width, 1), "IOUTN": _right(width, 1), "VCP": None}


def _lsb_lines(width, index):
    return {"DRAIN": _right(width, index), "COMMON": _left(width, index), "SWP": _left(width, index),
            "SWN": _right(width, index), "IOUTP": _left(width, 0), "IOUTN": _right(width, 0), "VCP": _left(width, 0)}


def steer(size, width=None):
    """dac8_steer in one slot: the cascode block over the switch pair, DRAIN in from the top, SWP, SWN,
    IOUTP and IOUTN out at the bottom."""
    width = _slot(size) if width is None else width
    lines = _msb_lines(width)
    group = {"cascode": size["cascode"], "switch": size["switch"], "lines": lines,
             "nets": {"DRAIN": "DRAIN", "SWP": "SWP", "SWN": "SWN"}}
    return _steer_cell("dac8_steer", [group], width, [lines])


def lsb_steer(size, width=None):
    """dac8_lsb_steer: the LSB groups' cascodes in one tier and their switch pairs in the next, each group's
    drain line coming down beside the cascodes only."""
    width = _slot(size) if width is None else width
    groups = []
    for index, (bit, fingers) in enumerate(LSB_GROUPS, start=1):
        lines = _lsb_lines(width, index)
        groups.append({"cascode": size["cascode"] | {"fingers": fingers},
                       "switch": size["switch"] | {"fingers": fingers}, "lines": lines,
                       "nets": {"DRAIN": f"DRAINL{bit}", "SWP": f"SWPL{bit}", "SWN": f"SWNL{bit}"}})
    return _steer_cell("dac8_lsb_steer", groups, width, [group["lines"] for group in groups])


def _pin_y(design, net):
    """The centre height of the highest pin of net."""
    return int(round(max(float(np.mean(pin.xy[:, 1])) for pin in design.pins.values() if pin.netname == net)))


def _slots(order, pitch_x):
    """Each slot of the bank from the left: its place on the grid, its cell and the x of its left edge."""
    slots = [{"row": row, "column": column, "select": select, "cell": "dac8_steer", "name": f"XT{select}"}
             for select, (row, column) in enumerate(order["msb"])]
    slots.append({"row": order["lsb"][0], "column": order["lsb"][1], "group": "LSB", "cell": "dac8_lsb_steer",
                  "name": "XTL"})
    for slot in slots:
        slot["x"] = slot_x(slot["row"], slot["column"], pitch_x)
    return sorted(slots, key=lambda slot: slot["x"])


def _slot_lines(slot, width):
    """The met2 lines that leave a slot at its bottom edge, net and x from the slot's left edge."""
    if slot["cell"] == "dac8_steer":
        at, k = _msb_lines(width), slot["select"]
        return {"IOUTP": at["IOUTP"], "IOUTN": at["IOUTN"], f"SWP{k}": at["SWP"], f"SWN{k}": at["SWN"]}
    lines = {}
    for index, (bit, _) in enumerate(LSB_GROUPS, start=1):
        at = _lsb_lines(width, index)
        lines |= {"IOUTP": at["IOUTP"], "IOUTN": at["IOUTN"], f"SWPL{bit}": at["SWP"], f"SWNL{bit}": at["SWN"]}
    return lines


def bank(order, parts, pitch_x):
    """dac8_steering: a steering cell in the slot under every block, IOUTP and IOUTN on a matched pair of met3
    buses below them, VCP and AVDD on met1 rails across the bank.

    Returns the design and the places that dac8_array joins to, in nm.
    """
    width = slot_width(pitch_x)
    cell = cells._Cell("dac8_steering")
    heights = {name: array._bbox(parts[name])[3] for name in ("dac8_steer", "dac8_lsb_steer")}
    top = max(heights.values()) + 2 * BUS_GAP + 2 * BUS_WIDTH + BUS_SPACE
    right = 2 * BANK_END + array.GRID * pitch_x
    slots = _slots(order, pitch_x)

    # rails at the height of the cells' top ntap straps and VCP bars
    rails = {}
    for net, half in (("AVDD", rules.MCON // 2 + rules.MET1_ENCLOSE_MCON), ("VCP", BAR_WIDTH // 2)):
        ys = {top - heights[name] + _pin_y(parts[name], net) for name in heights}
        if len(ys) != 1:
            raise LayoutRuleError(f"the steering cells' {net} straps are not at one height ({sorted(ys)})")
        (y,) = ys
        rails[net] = (RAIL_INSET, y - half, right - RAIL_INSET, y + half)
        array._rect(cell, "met1", rails[net])
    x0, y0, x1, y1 = rails["AVDD"]
    array._pin(cell, "met1", "AVDD", (x0, y0, x0 + 2000, y1))
    x0, y0, x1, y1 = rails["VCP"]
    array._pin(cell, "met1", "VCP", (x0, y0, x0 + 2000, y1))
    array._pin(cell, "met1", "VCP", (x1 - 2000, y0, x1, y1))

    # buses, equal in width and length
    bus_p = top - max(heights.values()) - BUS_GAP - BUS_WIDTH // 2
    bus_n = bus_p - BUS_WIDTH - BUS_SPACE
    low, high = BANK_END - BUS_OVERHANG, right - BANK_END + BUS_OVERHANG
    buses = {}
    for net, y in (("IOUTP", bus_p), ("IOUTN", bus_n)):
        buses[net] = (low, y - BUS_WIDTH // 2, high, y + BUS_WIDTH // 2)
        array._rect(cell, "met3", buses[net])
        array._pin(cell, "met3", net, (low, y - BUS_WIDTH // 2, low + 2000, y + BUS_WIDTH // 2))

    # slots, their lines down to the buses and the bottom edge, their drains labelled at the top
    half = LINE_WIDTH // 2
    for slot in slots:
        x = BANK_END + slot["x"]
        bottom = top - heights[slot["cell"]]
        cell.design.append(Instance(xy=np.array([x, bottom]), libname=cells.LIBRARY, cellname=slot["cell"],
                                    name=slot["name"], transform="R0"))
        for net, offset in _slot_lines(slot, width).items():
            if net in buses:
                y = bus_p if net == "IOUTP" else bus_n
                array._rect(cell, "met2", (x + offset - half, y, x + offset + half, bottom))
                array._cut(cell, templates.via2, x + offset, y, vertical=True)
            else:
                array._rect(cell, "met2", (x + offset - half, 0, x + offset + half, bottom))
                array._pin(cell, "met2", net, (x + offset - half, 0, x + offset + half, array.PIN_LENGTH))
        offsets = drain_offsets(width)
        drains = ([f"DRAINL{bit}" for bit, _ in LSB_GROUPS] if slot["cell"] == "dac8_lsb_steer"
                  else [f"DRAIN{slot['select']}"])
        for net in drains:
            offset = offsets[net if net.startswith("DRAINL") else "DRAIN"]
            array._pin(cell, "met2", net, (x + offset - half, top - array.PIN_LENGTH, x + offset + half, top))

    # one well and thick oxide over the slots, across the gaps that the slots leave between columns
    for layer in ("nwell", "hvi"):
        array._rect(cell, layer, (BANK_END, top - max(heights.values()), right - BANK_END, top))

    ties = [RAIL_INSET + array.RING_MESH_WIDTH // 2, right - RAIL_INSET - array.RING_MESH_WIDTH // 2]
    joins = {"top": top, "grid_x": BANK_END, "avdd_y": (rails["AVDD"][1] + rails["AVDD"][3]) // 2, "ties": ties,
             "vcp": rails["VCP"], "buses": buses, "slots": slots, "width": width}
    return cell.design, joins


def reference_study(drawn, places):
    """The full-scale error that each gradient gives the reference bank at its drawn units, in %."""
    pitch = drawn["pitch"]
    places = np.array(places)
    errors = reference.place_error(order_study.block_centres(array.GRID, pitch), places,
                                   array.GRID * max(pitch))
    worst = max(errors, key=lambda name: abs(errors[name]))
    return {"error_pct": {name: round(value * 100, 4) for name, value in errors.items()}, "worst": worst,
            "worst_pct": round(abs(errors[worst]) * 100, 4)}


def array_cell(drawn, bank_design, joins, pitch_x, extent):
    """dac8_array: the bank under dac8_sources, each drain track running on into its slot, a ptap ring round the
    bank that shares its top side with the sources' ptap ring, and AVDD tied to the sources' mesh on met3."""
    cell = cells._Cell("dac8_array")
    sources, avdd = drawn["sources"], drawn["avdd"]
    sources_width = extent[0]
    grid_x = avdd["blocks"][(0, 0)][0]
    bank_x = grid_x - joins["grid_x"]
    sources_y = joins["top"] + SOURCES_GAP

    # ptap ring, its top side exactly the sources' ring's bottom side, and thick oxide over it
    side = rules.HVI_ENCLOSE_DIFF + TAP_WIDTH
    inner = (side, -RING_GAP, sources_width - side, sources_y + rules.HVI_ENCLOSE_DIFF)
    outer, _ = array._ring(cell, inner, "AVSS")
    bottom = outer[1] - rules.HVI_ENCLOSE_DIFF
    array._rect(cell, "hvi", (0, bottom, sources_width, sources_y + side))

    # drain tracks from the bank's top edge up into the sources' tracks
    for net, x in drain_x(drawn["order"], pitch_x).items():
        array._rect(cell, "met2", (grid_x + x - array.MET2_WIDTH // 2, joins["top"],
                                   grid_x + x + array.MET2_WIDTH // 2, sources_y + array.PIN_LENGTH))

    # AVDD, met3 from the bank's rail up to the mesh over the sources' ntap ring
    ring_y = sources_y + avdd["frame"][1]
    half = array.RING_MESH_WIDTH // 2
    for x in joins["ties"]:
        x += bank_x
        array._stack(cell, x, joins["avdd_y"], True)
        array._rect(cell, "met3", (x - half, joins["avdd_y"] - half, x + half, ring_y + half))
    # the port on the mesh at the middle of the grid, as in dac8_sources, so that the units draw their
    # current from the centre and not from the bank's tie at one end
    x, y = avdd["port"]
    y += sources_y
    array._pin(cell, "met3", "AVDD", (x - array.MESH_WIDTH // 2, y - array.MESH_WIDTH // 2,
                                      x + array.MESH_WIDTH // 2, y + array.MESH_WIDTH // 2))

    # ports
    for net in ("VBP", "IREF", "REFDRAIN"):
        pin = next(pin for pin in sources.pins.values() if pin.netname == net)
        (x0, y0), (x1, y1) = np.sort(pin.xy, axis=0)
        array._pin(cell, pin.layer[0], net, (x0, y0 + sources_y, x1, y1 + sources_y))
    x0, y0, _, y1 = joins["vcp"]
    array._pin(cell, "met1", "VCP", (x0 + bank_x, y0, x0 + bank_x + 2000, y1))
    for net, (x0, y0, _, y1) in joins["buses"].items():
        array._pin(cell, "met3", net, (x0 + bank_x, y0, x0 + bank_x + 2000, y1))
    for slot in joins["slots"]:
        for net, offset in _slot_lines(slot, joins["width"]).items():
            if not net.startswith("IOUT"):
                x = bank_x + joins["grid_x"] + slot["x"] + offset
                array._rect(cell, "met2", (x - LINE_WIDTH // 2, bottom, x + LINE_WIDTH // 2, 0))
                array._pin(cell, "met2", net, (x - LINE_WIDTH // 2, bottom, x + LINE_WIDTH // 2,
                                                bottom + array.PIN_LENGTH))

    # lower left corner to the origin
    shift = np.array([0, -bottom])
    for element in cell.design.elements.values():
        element.xy = element.xy + shift
    for name, instance, x, y in (("dac8_sources", "XS", 0, sources_y), ("dac8_steering", "XT", bank_x, 0)):
        cell.design.append(Instance(xy=np.array([x, y]) + shift, libname=cells.LIBRARY, cellname=name,
                                    name=instance, transform="R0"))
    places = drawn["reference_centres"]
    plan = {"units": len(places), "centres_um": places,
            "above_grid_um": round(min(y for _, y in places) - array.GRID * drawn["pitch"][1] / 2, 3)}
    plan |= reference_study(drawn, places)
    return cell.design, plan


def draw(sizing):
    """Everything that write puts out, drawn before any file is written."""
    drawn = array.draw(sizing)
    pitch_x = array._bbox(drawn["parts"]["dac8_block"])[2]
    width = slot_width(pitch_x)
    parts = {"dac8_steer": steer(drawn["size"], width), "dac8_lsb_steer": lsb_steer(drawn["size"], width)}
    bank_design, joins = bank(drawn["order"], parts, pitch_x)

    # the sources' extent, its lower left corner on the origin, from the library that is written
    libraries = array.libraries(drawn)
    extent = [round(value * 1000) for value in libraries["dac8_sources"][drawn["sources"].cellname].bounding_box()[1]]
    top, plan = array_cell(drawn, bank_design, joins, pitch_x, extent)
    joins["reference_bank"] = plan
    steering_cells = [parts["dac8_steer"], parts["dac8_lsb_steer"], bank_design]
    libraries["dac8_lsb_steer"] = gds.library([parts["dac8_lsb_steer"]])
    libraries["dac8_steering"] = gds.library(steering_cells)
    libraries["dac8_array"] = gds.library(list(drawn["parts"].values()) + [drawn["sources"]] + steering_cells
                                          + [top])
    return drawn, joins, libraries


def write(sizing, out_dir):
    """Draw the source array, the steering bank and the cell that holds both, and write out_dir/CELL.gds for
    dac8_lsb_block, dac8_sources, dac8_lsb_steer, dac8_steering and dac8_array, each with its subcells."""
    drawn, joins, libraries = draw(sizing)
    report = array.save(libraries, out_dir)
    report["dac8_sources"] |= array.placed(drawn)
    report["dac8_steering"]["slot_width_um"] = joins["width"] / 1000
    report["dac8_steering"]["slots"] = [
        {"slot": index, "row": slot["row"], "column": slot["column"],
         **({"select": slot["select"]} if "select" in slot else {"group": slot["group"]}),
         "x_um": slot["x"] / 1000}
        for index, slot in enumerate(joins["slots"])]
    report["dac8_array"]["reference_bank"] = joins["reference_bank"]
    return report
