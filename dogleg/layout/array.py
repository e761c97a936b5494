from pathlib import Path

import numpy as np
from laygo2.object.physical import Instance, Pin, Rect, VirtualInstance

from dogleg.layout import cells, gds, grids, rules, templates
from dogleg.layout.cells import MARGIN, TAP_WIDTH, SizingError
from dogleg.layout.rules import LayoutRuleError
from dogleg.netlist import array as netlist_array

GRID = 4
CELLS = ("dac8_lsb_block", "dac8_reference_row", "dac8_sources")
DUMMIES = ("dac8_dummy_column", "dac8_dummy_row", "dac8_dummy_corner")
LSB_BITS = (3, 2, 1, 0)

# rules not in rules.py
POLY_WIDTH = 150  # poly.1a
POLY_DIFF_SPACE = 75  # poly.4
MET2_SPACE = 140  # m2.2
NTAP_PTAP_SPACE = 760  # difftap.20 with difftap.19
MET2_WIDTH = rules.VIA + 2 * rules.MET2_ENCLOSE_VIA

# array plan
TRUNK_GAP = 700
RING_SIDE_GAP = 1400
RING_END_GAP = 1000
PIN_LENGTH = 500

# AVDD mesh on met3
MESH_WIDTH = 2000
RING_MESH_WIDTH = 1500
STACK_PITCH = 2 * cells.TAP_STRAP_PITCH
REFERENCE_RISER_OFFSET = 1500


class OrderError(SizingError):
    pass


def block_pitch_um(sizing) -> tuple[float, float]:
    """The pitch of the array's block grid, the drawn dac8_block's extent, since the blocks abut."""
    design = cells.block(cells.parse_sizing(sizing))
    width, height = cells._extent(gds.library([design]).cells[0])
    return float(width), float(height)


def _place(item, what):
    if not isinstance(item, (list, tuple)) or len(item) != 2:
        raise TypeError(f"{what} {item!r} is not a [row, column] pair")
    if any(isinstance(value, bool) or not isinstance(value, int) for value in item):
        raise TypeError(f"{what} {item!r} holds a row or column that is not a whole number")
    return int(item[0]), int(item[1])


def parse_order(sizing):
    """The MSB places in select order and the LSB place, each (row, column) with row 0 at the bottom."""
    try:
        order = sizing["msb_order"]
        if not isinstance(order, dict):
            raise TypeError(f"expected a table, got {type(order).__name__}")
        grid = order.get("grid", GRID)
        msb = [_place(item, f"msb_blocks[{index}]") for index, item in enumerate(order["msb_blocks"])]
        lsb = _place(order["lsb_block"], "lsb_block")
        pitch = order.get("pitch_um")
        if pitch is not None:
            pitch = [float(value) for value in pitch]
            if len(pitch) != 2:
                raise ValueError(f"pitch_um {order['pitch_um']!r} is not a width and a height")
    except (KeyError, TypeError, ValueError) as error:
        raise OrderError(f"sizing entry 'msb_order' is missing or garbled ({error!r}); run `dogleg size`") from error
    if grid != GRID:
        raise OrderError(f"sizing entry 'msb_order' is for a {grid!r} x {grid!r} grid, the array is {GRID} x {GRID}")
    if sorted(msb + [lsb]) != [(row, column) for row in range(GRID) for column in range(GRID)]:
        raise OrderError(f"sizing entry 'msb_order' does not place {GRID * GRID - 1} MSB blocks and the LSB block "
                         f"on the {GRID} x {GRID} grid once each")
    return {"msb": msb, "lsb": lsb, "pitch_um": pitch}


def _checked_plan(size):
    rows, columns = cells.arrangement(size["units"])
    if (rows, columns) != (4, 4):
        raise SizingError(f"the LSB block splits 16 units into 8, 4, 2, 1 and a spare, "
                          f"not the {size['units']} of sizing entry 'cell_units'")
    return rows, columns


def _rect(cell, layer, box):
    cell.rect(layer, *[int(value) for value in box])


def _cut(cell, template, x, y, vertical=False):
    instance = template.generate(params={"vertical": vertical})
    instance.xy = np.array([int(x), int(y)])
    cell.design.append(instance)


def _pin(cell, layer, net, box):
    x0, y0, x1, y1 = (int(value) for value in box)
    _rect(cell, layer, box)
    name = net if net not in cell.design.pins else f"{net}_{len(cell.design.pins)}"
    cell.design.append(Pin(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "pin"], name=name, netname=net))


def _bbox(design):
    (x0, y0), (x1, y1) = gds.library([design]).cells[0].bounding_box()
    return [round(value * 1000) for value in (x0, y0, x1, y1)]


def _pin_centre(design, name, axis):
    return int(round(float(np.mean(design.pins[name].xy[:, axis]))))


def _wells(cell, x0, x1, diff_top):
    enclose = rules.SDM_ENCLOSE_DIFF
    _rect(cell, "psdm", (x0 - enclose, MARGIN + TAP_WIDTH + enclose, x1 + enclose, diff_top + enclose))
    for layer in ("nwell", "hvi"):
        _rect(cell, layer, (x0 - MARGIN, 0, x1 + MARGIN, diff_top + MARGIN))


def _split_tap(cell, x0, x1, gap):
    """An ntap row with no tap over gap, its li1 unbroken and strapped on met1 as AVDD."""
    params = {"width": TAP_WIDTH}
    left = cell.place(templates.ntap, params | {"length": gap[0] - x0}, "area", (x0, MARGIN), name="ntap_left")
    right = cell.place(templates.ntap, params | {"length": x1 - gap[1]}, "area", (gap[1], MARGIN), name="ntap_right")
    (li_x0, li_y0), _ = cells._pin_box(left, "tap")
    _, (li_x1, li_y1) = cells._pin_box(right, "tap")
    _rect(cell, "li1", (li_x0, li_y0, li_x1, li_y1))

    columns = grids.uniform(li_x0 + rules.MCON // 2, li_x1 - rules.MCON // 2, cells.TAP_STRAP_PITCH)
    metal = grids.li1_met1(columns, [(li_y0 + li_y1) // 2])
    cell.vias(metal, [(index, 0) for index in range(len(columns))])
    cell.wire(metal, (0, 0), (len(columns) - 1, 0), rules.MET1_AREA)
    cell.label(metal, "AVDD", (0, 0), (len(columns) - 1, 0))
    return (li_y0 + li_y1) // 2


def _head_cuts(gate, length, limit=None):
    """Gate contacts along one finger, kept far enough from li1 that starts at limit."""
    cuts = [gate + cut for cut in rules.contact_row(length, rules.LICON_POLY_ENCLOSE_ONE)]
    if limit is None:
        return cuts
    kept = [x for x in cuts if x + rules.LICON + rules.LI_ENCLOSE_LICON_ONE + rules.LI_SPACE <= limit]
    return kept or [gate + rules.LICON_POLY_ENCLOSE_ONE]


def lsb_block(size):
    """dac8_lsb_block: dac8_block's units with the drains split 8, 4, 2 and 1, and a spare on AVDD."""
    unit = size["unit"]
    rows, columns = _checked_plan(size)
    w, l = unit["w"], unit["l"]
    plan = templates.mos_geometry(w, l, columns)
    cell = cells._Cell("dac8_lsb_block")
    x0 = MARGIN
    x1 = x0 + plan["width"]
    gates = [x0 + gate for gate in plan["gates"]]
    xs = [x0 + x for x in plan["columns"]]
    first_row, row_pitch, shared = cells.row_plan(unit)

    # The spare (top row, last finger) needs a gate of its own, so the top row's poly is cut from the rows
    # below. The wider gap lifts the top row and its head 0.17 um above the block pitch, into the empty
    # well margin of the block above.
    cut_gap = 2 * rules.POLY_ENDCAP + rules.POLY_SPACE
    ys = [first_row + row * row_pitch for row in range(rows - 1)]
    ys.append(ys[-1] + w + cut_gap)
    diff_top = ys[-1] + w
    if diff_top - (MARGIN + TAP_WIDTH) > cells._latchup_reach():
        raise LayoutRuleError(f"the LSB block's rows reach {diff_top / 1000:g} um, too far from one ntap row (LU.3)")

    # rows, the top one headed by hand
    endcaps = [(rules.POLY_ENDCAP if row == 0 else shared[1], shared[0]) for row in range(rows - 1)]
    endcaps[-1] = (endcaps[-1][0], rules.POLY_ENDCAP)
    endcaps.append((rules.POLY_ENDCAP, plan["head"]))
    for row, (y, endcap) in enumerate(zip(ys, endcaps)):
        params = {"w": w, "l": l, "fingers": columns, "head": None, "endcap": endcap}
        cell.place(templates.pmos, params, "diff", (x0, y), name=f"row{row}")
    for gate in gates[:-1]:
        _rect(cell, "poly", (gate, ys[-2] + w, gate + l, ys[-1]))

    # The three units under the spare lose the head, so a poly bridge under row 0 ties them to the next
    # finger. The bridge is 10 nm short of fitting over the ntap, which is opened under it.
    bridge = (gates[-2] + l - POLY_WIDTH, ys[0] - POLY_DIFF_SPACE - POLY_WIDTH, gates[-1] + POLY_WIDTH,
              ys[0] - POLY_DIFF_SPACE)
    _rect(cell, "poly", bridge)
    tap_track = _split_tap(cell, x0, x1, (bridge[0] - rules.POLY_TAP_SPACE, bridge[2] + rules.POLY_TAP_SPACE))

    # gate heads, VBP on three fingers and the spare's on its source and drain
    head_y0 = diff_top + plan["polycon_space"]
    head_y1 = head_y0 + rules.LICON
    spare_x0 = xs[-2] - rules.LI_WIDTH // 2
    heads = [_head_cuts(gate, l) for gate in gates]
    heads[-2] = _head_cuts(gates[-2], l, spare_x0)
    for cuts in heads:
        for x in cuts:
            _rect(cell, "licon1", (x, head_y0, x + rules.LICON, head_y1))
    _rect(cell, "li1", (heads[0][0] - rules.LI_ENCLOSE_LICON_ONE, head_y0,
                        heads[-2][-1] + rules.LICON + rules.LI_ENCLOSE_LICON_ONE, head_y1))
    _rect(cell, "li1", (spare_x0, head_y0, xs[-1] + rules.LI_WIDTH // 2, head_y1))
    _rect(cell, "npc", (x0, head_y0 - rules.NPC_ENCLOSE_POLYCON, x1, head_y1 + rules.NPC_ENCLOSE_POLYCON))

    # tracks
    centres = [y + cells._contact_centre(w) for y in ys]
    gate_track = (head_y0 + head_y1) // 2
    gate_columns = [rules.snap((cuts[0] + cuts[-1] + rules.LICON) // 2) for cuts in heads[:-1]]
    metal = grids.li1_met1(xs + gate_columns, [tap_track, gate_track] + centres)

    def at(x, y):
        return cells._index(metal, x=x), cells._index(metal, y=y)

    # li1 columns
    first, last = xs[0], xs[-1]
    cell.wire(metal, at(xs[1], tap_track), at(xs[1], centres[-1]))
    cell.wire(metal, at(xs[3], tap_track), at(xs[3], gate_track))
    cell.wire(metal, at(xs[2], centres[0]), at(xs[2], centres[-1]))
    for x in (first, last):
        cell.wire(metal, at(x, centres[1]), at(x, centres[2]))
    cell.wire(metal, at(last, centres[-1]), at(last, gate_track))

    # a met1 bar for each group and for VBP
    groups = {"DRAINL3": (centres[2], [xs[2]]), "DRAINL2": (centres[1], [first, last]),
              "DRAINL1": (centres[0], [first, last]), "DRAINL0": (centres[3], [first])}
    for net, (track, points) in groups.items():
        cell.vias(metal, [at(x, track) for x in points])
        cell.wire(metal, at(first, track), at(last, track), rules.MET1_AREA)
        cell.label(metal, net, at(first, track), at(last, track))
    cell.vias(metal, [at(x, gate_track) for x in gate_columns])
    cell.wire(metal, at(first, gate_track), at(last, gate_track), rules.MET1_AREA)
    cell.label(metal, "VBP", at(first, gate_track), at(last, gate_track))

    _wells(cell, x0, x1, diff_top)
    return cell.design


def dummy(size, rows, fingers, name):
    """Unit rows as in dac8_block with every source, drain and gate on the ntap's AVDD."""
    unit = size["unit"]
    plan = templates.mos_geometry(unit["w"], unit["l"], fingers)
    cell = cells._Cell(name)
    x0 = MARGIN
    x1 = x0 + plan["width"]
    first_row, row_pitch, shared = cells.row_plan(unit)

    devices = []
    for row in range(rows):
        params = {"w": unit["w"], "l": unit["l"], "fingers": fingers,
                  "head": "top" if row == rows - 1 else None,
                  "endcap": (rules.POLY_ENDCAP if row == 0 else shared[1], shared[0])}
        devices.append(cell.place(templates.pmos, params, "diff", (x0, first_row + row * row_pitch), name=f"row{row}"))
    top = devices[-1]
    diff_top = cells._pin_box(top, "diff")[1][1]
    if diff_top - (MARGIN + TAP_WIDTH) > cells._latchup_reach():
        raise LayoutRuleError(f"{name} rows reach {diff_top / 1000:g} um, too far from one ntap row (LU.3)")
    ntap = cell.tap_row(x0, x1, MARGIN, "ntap")

    # every column down to the ntap, the first up to the gate head too
    centres = [cells._pin_box(device, "diff")[0][1] + cells._contact_centre(unit["w"]) for device in devices]
    tap_track = cells._centre(ntap, "tap", 1)
    gate_track = cells._centre(top, "g", 1)
    xs = [x0 + x for x in plan["columns"]]
    metal = grids.li1_met1(xs, [tap_track, gate_track] + centres)

    def at(x, y):
        return cells._index(metal, x=x), cells._index(metal, y=y)

    for x in xs:
        cell.wire(metal, at(x, tap_track), at(x, centres[-1]))
    cell.wire(metal, at(xs[0], centres[-1]), at(xs[0], gate_track))
    (_, head_y0), (head_x0, head_y1) = cells._pin_box(top, "g")
    _rect(cell, "li1", (xs[0] - rules.LI_WIDTH // 2, head_y0, head_x0 + rules.LI_WIDTH, head_y1))

    _wells(cell, x0, x1, diff_top)
    return cell.design


def _row_of(cell, instance, x, y, count, pitch, vertical=False):
    """An instance repeated count times from (x, y), pitch apart along x, or along y when vertical."""
    instance.shape = np.array([1, count] if vertical else [count, 1])
    instance.pitch = np.array([0, pitch] if vertical else [pitch, 0])
    instance.xy = np.array([int(x), int(y)])
    cell.design.append(instance)


def _licon():
    half = rules.LICON // 2
    cut = Rect(xy=[[-half, -half], [half, half]], layer=["licon1", "drawing"])
    return VirtualInstance(xy=np.array([0, 0]), libname=cells.LIBRARY, cellname="licon", native_elements={"cut": cut},
                           unit_size=np.array([0, 0]), pins={})


def _ring(cell, inner, net, label=True):
    """A tap ring around inner, contacted and strapped on li1 and met1 all round, labelled net at the bottom if label.

    Returns the ring's outer box and the box of its strap's centre line.

    It is drawn from rectangles and rows of cuts, since a tap template a side takes seconds at this length.
    """
    ix0, iy0, ix1, iy1 = inner
    width = TAP_WIDTH
    implant = "nsdm" if net == "AVDD" else "psdm"
    half = rules.LI_WIDTH // 2
    strap = rules.MCON // 2 + rules.MET1_ENCLOSE_MCON
    inset = rules.contact_row(width, rules.LICON_DIFF_ENCLOSE_ONE)[0] + half
    low, high = ix0 - width + inset, ix1 + width - inset
    bottom, top = iy0 - width + inset, iy1 + width - inset

    # tap and implant, the sides between the bottom and the top
    enclose = rules.SDM_ENCLOSE_DIFF
    for x0, y0, x1, y1 in ((ix0 - width, iy0 - width, ix1 + width, iy0), (ix0 - width, iy1, ix1 + width, iy1 + width),
                           (ix0 - width, iy0, ix0, iy1), (ix1, iy0, ix1 + width, iy1)):
        _rect(cell, "tap", (x0, y0, x1, y1))
        _rect(cell, implant, (x0 - enclose, y0 - enclose, x1 + enclose, y1 + enclose))
        vertical = x1 - x0 == width
        length = (y1 - y0) if vertical else (x1 - x0)
        cuts = rules.contact_row(length, rules.LICON_TAP_ENCLOSE_ONE)
        pitch = rules.LICON + rules.LICON_SPACE
        ends = (cuts[0] - rules.LI_ENCLOSE_LICON_ONE, cuts[-1] + rules.LICON + rules.LI_ENCLOSE_LICON_ONE)
        if vertical:
            _row_of(cell, _licon(), x0 + inset, y0 + cuts[0] + half, len(cuts), pitch, True)
            _rect(cell, "li1", (x0 + inset - half, y0 + ends[0], x0 + inset + half, y0 + ends[1]))
        else:
            _row_of(cell, _licon(), x0 + cuts[0] + half, y0 + inset, len(cuts), pitch)
            _rect(cell, "li1", (x0 + ends[0], y0 + inset - half, x0 + ends[1], y0 + inset + half))

    # li1 and met1 on the centre line
    for x0, y0, x1, y1 in ((low, bottom, high, bottom), (low, top, high, top), (low, bottom, low, top),
                           (high, bottom, high, top)):
        _rect(cell, "li1", (x0 - half, y0 - half, x1 + half, y1 + half))
        _rect(cell, "met1", (x0 - strap, y0 - strap, x1 + strap, y1 + strap))
    pitch = cells.TAP_STRAP_PITCH
    along = grids.uniform(low + pitch // 2, high - pitch // 2, pitch)
    up = grids.uniform(bottom + pitch, top - pitch, pitch)
    for y in (bottom, top):
        _row_of(cell, templates.mcon.generate(), along[0], y, len(along), pitch)
    for x in (low, high):
        _row_of(cell, templates.mcon.generate(params={"vertical": True}), x, up[0], len(up), pitch, True)
    if label:
        middle = rules.snap((low + high) // 2)
        _pin(cell, "met1", net, (middle - 1000, bottom - strap, middle + 1000, bottom + strap))
    return (ix0 - width, iy0 - width, ix1 + width, iy1 + width), (low, bottom, high, top)


def _stack_pads(x, y, vertical):
    """The met2 box that a via1 and via2 stacked at (x, y) need."""
    via1 = (rules.VIA // 2 + rules.MET2_ENCLOSE_VIA, rules.VIA // 2 + rules.MET2_ENCLOSE_VIA_ONE)
    via2 = (rules.VIA2 // 2 + rules.MET2_ENCLOSE_VIA2_ONE, rules.VIA2 // 2 + rules.MET2_ENCLOSE_VIA2)
    half_x, half_y = max(via1[0], via2[0]), max(via1[1], via2[1])
    if not vertical:
        half_x, half_y = half_y, half_x
    return x - half_x, y - half_y, x + half_x, y + half_y


def _stack_fits(x, y, vertical, met2):
    x0, y0, x1, y1 = _stack_pads(x, y, vertical)
    return all(x1 + MET2_SPACE <= box[0] or box[2] + MET2_SPACE <= x0 or
               y1 + MET2_SPACE <= box[1] or box[3] + MET2_SPACE <= y0 for box in met2)


def _stack(cell, x, y, vertical):
    """met1 to met3 at (x, y), the met1 pad long along a horizontal strap when vertical."""
    _cut(cell, templates.via1, x, y, vertical=vertical)
    _cut(cell, templates.via2, x, y, vertical=not vertical)
    _rect(cell, "met2", _stack_pads(x, y, vertical))


def reference_columns(count):
    """The block columns under the reference bank's cells, centred on the grid."""
    if count < 1 or count > GRID or (GRID - count) % 2:
        raise LayoutRuleError(f"{count} reference cells do not stand centred over {GRID} block columns")
    first = (GRID - count) // 2
    return list(range(first, first + count))


def sources(order, parts, reference_cells, unit_centres):
    """dac8_sources: the blocks on their grid places in a ring of dummies, an ntap ring and a ptap ring, with the
    reference bank's cells in the row above the grid, centred, and a row of dummies over them.

    Returns the design, each block's centre in um and the AVDD metal that drop.py reads, in nm.
    """
    block, lsb = parts["dac8_block"], parts["dac8_lsb_block"]
    dummy_column, dummy_row = parts["dac8_dummy_column"], parts["dac8_dummy_row"]
    reference = parts["dac8_reference_row"]
    _, _, pitch_x, pitch_y = _bbox(block)
    column_width = _bbox(dummy_column)[2]
    row_height = _bbox(dummy_row)[3]
    if _bbox(reference)[2:] != _bbox(dummy_row)[2:]:
        raise LayoutRuleError("dac8_reference_row is not drawn to dac8_dummy_row's extent, so it cannot take its place")
    span_x, span_y = GRID * pitch_x, GRID * pitch_y
    top_y = span_y + row_height
    cell = cells._Cell("dac8_sources")

    # grid at the origin until the end
    places = {place: ("dac8_block", f"XB{place[0]}_{place[1]}") for place in order["msb"]}
    places[order["lsb"]] = ("dac8_lsb_block", f"XL{order['lsb'][0]}_{order['lsb'][1]}")
    children = [(name, instance, column * pitch_x, row * pitch_y)
                for (row, column), (name, instance) in sorted(places.items())]
    columns = reference_columns(reference_cells)
    for index in range(GRID):
        children += [("dac8_dummy_column", f"DL{index}", -column_width, index * pitch_y),
                     ("dac8_dummy_column", f"DR{index}", span_x, index * pitch_y),
                     ("dac8_dummy_row", f"DB{index}", index * pitch_x, -row_height),
                     ("dac8_dummy_row", f"DT{index}", index * pitch_x, top_y)]
        if index in columns:
            children.append(("dac8_reference_row", f"XR{columns.index(index)}", index * pitch_x, span_y))
        else:
            children.append(("dac8_dummy_row", f"DM{index}", index * pitch_x, span_y))
    for name, x, y in (("DBL", -column_width, -row_height), ("DBR", span_x, -row_height),
                       ("DML", -column_width, span_y), ("DMR", span_x, span_y),
                       ("DTL", -column_width, top_y), ("DTR", span_x, top_y)):
        children.append(("dac8_dummy_corner", name, x, y))
    core = (-column_width, -row_height, span_x + column_width, top_y + row_height)

    # rings and wells
    ntap_inner = (core[0] - RING_SIDE_GAP, core[1] - RING_END_GAP, core[2] + RING_SIDE_GAP, core[3] + RING_END_GAP)
    ntap_outer, frame = _ring(cell, ntap_inner, "AVDD", label=False)
    ptap_inner = tuple(value + sign * NTAP_PTAP_SPACE for value, sign in zip(ntap_outer, (-1, -1, 1, 1)))
    ptap_outer, _ = _ring(cell, ptap_inner, "AVSS")
    outer = tuple(value + sign * rules.HVI_ENCLOSE_DIFF for value, sign in zip(ptap_outer, (-1, -1, 1, 1)))
    _rect(cell, "nwell", tuple(value + sign * MARGIN for value, sign in zip(ntap_outer, (-1, -1, 1, 1))))
    _rect(cell, "hvi", outer)
    strap = rules.MCON // 2 + rules.MET1_ENCLOSE_MCON
    avdd = {"straps": [], "stacks": []}

    # AVDD, each ntap row out to the ring on met1
    tracks = {row * pitch_y + _pin_centre(design, "AVDD", 1) for row in range(GRID)
              for design in (block, lsb, dummy_column)}
    tracks |= {-row_height + _pin_centre(dummy_row, "AVDD", 1), span_y + _pin_centre(dummy_row, "AVDD", 1),
               top_y + _pin_centre(dummy_row, "AVDD", 1)}
    for y in sorted(tracks):
        _rect(cell, "met1", (frame[0], y - strap, frame[2], y + strap))
        avdd["straps"].append(("met1", (frame[0], y - strap, frame[2], y + strap)))
    for x0, y0, x1, y1 in ((frame[0], frame[1], frame[2], frame[1]), (frame[0], frame[3], frame[2], frame[3]),
                           (frame[0], frame[1], frame[0], frame[3]), (frame[2], frame[1], frame[2], frame[3])):
        avdd["straps"].append(("met1", (x0 - strap, y0 - strap, x1 + strap, y1 + strap)))

    # VBP, a bar over each grid row from trunk to trunk
    trunks = (core[0] - TRUNK_GAP, core[2] + TRUNK_GAP)
    vbp = {"dac8_block": _pin_centre(block, "VBP", 1), "dac8_lsb_block": _pin_centre(lsb, "VBP", 1)}
    via_pad = rules.VIA // 2 + rules.MET1_ENCLOSE_VIA_ONE
    edges = [trunks[0] - via_pad] + [column * pitch_x for column in range(1, GRID)] + [trunks[1] + via_pad]
    joins = []
    for row in range(GRID):
        base = row * pitch_y
        names = [places[(row, column)][0] for column in range(GRID)]
        low = base + min(vbp[name] for name in names) - strap
        high = base + max(vbp[name] for name in names) + strap
        for column, name in enumerate(names):
            # over the LSB block the bar keeps to its head, clear of the DRAINL0 bar below
            bottom = base + vbp[name] - strap if name == "dac8_lsb_block" else low
            _rect(cell, "met1", (edges[column], bottom, edges[column + 1], high))
        joins.append(rules.snap((low + high) // 2))
        for x in trunks:
            _cut(cell, templates.via1, x, joins[-1], vertical=True)
    met2 = []
    for x in trunks:
        met2.append((x - MET2_WIDTH // 2, joins[0] - via_pad, x + MET2_WIDTH // 2, joins[-1] + via_pad))
        _rect(cell, "met2", met2[-1])
    _pin(cell, "met2", "VBP", (trunks[0] - MET2_WIDTH // 2, joins[0], trunks[0] + MET2_WIDTH // 2, joins[-1]))

    # drains, each on a met2 track of its own down to the bottom edge, at the x of its steering slot below
    from dogleg.layout import steering

    xs = steering.drain_x(order, pitch_x)
    wanted = [(f"DRAIN{select}", place, block, "DRAIN") for select, place in enumerate(order["msb"])]
    wanted += [(f"DRAINL{bit}", order["lsb"], lsb, f"DRAINL{bit}") for bit in LSB_BITS]
    pad = rules.VIA // 2 + rules.MET2_ENCLOSE_VIA_ONE
    reach = rules.VIA // 2 + rules.MET1_ENCLOSE_VIA_ONE
    for net, (row, column), design, pin in wanted:
        x, y = xs[net], row * pitch_y + _pin_centre(design, pin, 1)
        low, high = (column * pitch_x + int(value) for value in sorted(design.pins[pin].xy[:, 0]))
        if not low <= x <= high:
            _rect(cell, "met1", (min(low, x - reach), y - strap, max(high, x + reach), y + strap))
        _cut(cell, templates.via1, x, y, vertical=True)
        met2.append((x - MET2_WIDTH // 2, outer[1], x + MET2_WIDTH // 2, y + pad))
        _rect(cell, "met2", met2[-1])
        _pin(cell, "met2", net, (x - MET2_WIDTH // 2, outer[1], x + MET2_WIDTH // 2, outer[1] + PIN_LENGTH))

    # reference bank, its drain and gate bars joined across its cells and each taken up to the top edge on met2
    for net in ("REFDRAIN", "IREF"):
        (x0, y0), (x1, y1) = np.sort(reference.pins[net].xy, axis=0)
        y = span_y + (y0 + y1) // 2
        _rect(cell, "met1", (columns[0] * pitch_x + x0, span_y + y0, columns[-1] * pitch_x + x1, span_y + y1))
        # the two risers stand either side of the grid's centre line
        x = rules.snap(span_x // 2 + (-1 if net == "REFDRAIN" else 1) * REFERENCE_RISER_OFFSET)
        _cut(cell, templates.via1, x, y, vertical=True)
        met2.append((x - MET2_WIDTH // 2, y - pad, x + MET2_WIDTH // 2, outer[3]))
        _rect(cell, "met2", met2[-1])
        _pin(cell, "met2", net, (x - MET2_WIDTH // 2, outer[3] - PIN_LENGTH, x + MET2_WIDTH // 2, outer[3]))

    # AVDD mesh, met3 over every block row's and the reference bank's tap strap, every block column edge and the ring
    rows = sorted(row * pitch_y + _pin_centre(block, "AVDD", 1) for row in range(GRID))
    rows.append(span_y + _pin_centre(reference, "AVDD", 1))
    meshes = [(frame[0], y - MESH_WIDTH // 2, frame[2], y + MESH_WIDTH // 2) for y in rows]
    meshes += [(column * pitch_x - MESH_WIDTH // 2, frame[1], column * pitch_x + MESH_WIDTH // 2, frame[3])
               for column in range(GRID + 1)]
    half = RING_MESH_WIDTH // 2
    meshes += [(frame[0] - half, frame[1] - half, frame[2] + half, frame[1] + half),
               (frame[0] - half, frame[3] - half, frame[2] + half, frame[3] + half),
               (frame[0] - half, frame[1] - half, frame[0] + half, frame[3] + half),
               (frame[2] - half, frame[1] - half, frame[2] + half, frame[3] + half)]
    for box in meshes:
        _rect(cell, "met3", box)
        avdd["straps"].append(("met3", box))

    # via stacks down to met1 wherever met2 leaves room
    along = grids.uniform(frame[0] + STACK_PITCH // 2, frame[2] - STACK_PITCH // 2, STACK_PITCH)
    up = grids.uniform(frame[1] + STACK_PITCH // 2, frame[3] - STACK_PITCH // 2, STACK_PITCH)
    points = [(x, y, True) for y in rows + [frame[1], frame[3]] for x in along]
    points += [(x, y, False) for x in (frame[0], frame[2]) for y in up]
    for x, y, vertical in points:
        if _stack_fits(x, y, vertical, met2):
            _stack(cell, x, y, vertical)
            avdd["stacks"].append((x, y))

    # the port on the mesh, at the middle of the array
    middle = (GRID // 2 * pitch_x, GRID // 2 * pitch_y)
    _pin(cell, "met3", "AVDD", (middle[0] - MESH_WIDTH // 2, middle[1] - MESH_WIDTH // 2,
                                middle[0] + MESH_WIDTH // 2, middle[1] + MESH_WIDTH // 2))
    avdd["port"] = middle

    # lower left corner to the origin; pins are elements as well, so each moves once
    shift = np.array([-outer[0], -outer[1]])
    for element in cell.design.elements.values():
        element.xy = element.xy + shift
    for name, instance, x, y in children:
        cell.design.append(Instance(xy=np.array([x, y]) + shift, libname=cells.LIBRARY, cellname=name,
                                    name=instance, transform="R0"))
    centres = {place: [round(float(shift[0] + (place[1] + 0.5) * pitch_x) / 1000, 3),
                       round(float(shift[1] + (place[0] + 0.5) * pitch_y) / 1000, 3)] for place in places}
    # each reference unit's gate centre, from the grid's centre, in um
    reference_centres = [[round((column * pitch_x + x - span_x / 2) / 1000, 4), round((span_y + y - span_y / 2) / 1000, 4)]
                         for column in columns for x, y in unit_centres]
    dx, dy = (int(value) for value in shift)
    avdd = {"straps": [(layer, (x0 + dx, y0 + dy, x1 + dx, y1 + dy)) for layer, (x0, y0, x1, y1) in avdd["straps"]],
            "stacks": [(x + dx, y + dy) for x, y in avdd["stacks"]],
            "port": (avdd["port"][0] + dx, avdd["port"][1] + dy),
            "frame": (frame[0] + dx, frame[1] + dy, frame[2] + dx, frame[3] + dy),
            "blocks": {place: (place[1] * pitch_x + dx, place[0] * pitch_y + dy) for place in places},
            "reference": [(column * pitch_x + dx, span_y + dy) for column in columns]}
    return cell.design, centres, avdd, reference_centres


def _checked_pitch(order, block):
    pitch = [value / 1000 for value in _bbox(block)[2:]]
    if order["pitch_um"] is not None and not np.allclose(order["pitch_um"], pitch, rtol=0, atol=5e-4):
        raise OrderError(f"sizing entry 'msb_order' was chosen on a {order['pitch_um'][0]:g} x "
                         f"{order['pitch_um'][1]:g} um pitch, but dac8_block is drawn {pitch[0]:g} x {pitch[1]:g} um; "
                         "run `dogleg size`")
    return pitch


def draw(sizing):
    """dac8_sources and its parts for a sizing table, with the order, the sizes, the pitch and the AVDD metal."""
    order = parse_order(sizing)
    size = cells.parse_sizing(sizing)
    rows, columns = _checked_plan(size)
    block = cells.block(size)
    pitch = _checked_pitch(order, block)
    parts = {"dac8_block": block, "dac8_lsb_block": lsb_block(size),
             "dac8_dummy_column": dummy(size, rows, 1, "dac8_dummy_column"),
             "dac8_dummy_row": dummy(size, 1, columns, "dac8_dummy_row"),
             "dac8_dummy_corner": dummy(size, 1, 1, "dac8_dummy_corner"),
             "dac8_reference_row": cells.reference_row(size)}
    reference_cells, _ = netlist_array.reference_rows(sizing)
    top, centres, avdd, reference_centres = sources(order, parts, reference_cells, cells.row_centres(size))
    return {"order": order, "size": size, "parts": parts, "sources": top, "centres": centres, "avdd": avdd,
            "pitch": pitch, "reference_centres": reference_centres}


def libraries(drawn):
    return {"dac8_lsb_block": gds.library([drawn["parts"]["dac8_lsb_block"]]),
            "dac8_reference_row": gds.library([drawn["parts"]["dac8_reference_row"]]),
            "dac8_sources": gds.library(list(drawn["parts"].values()) + [drawn["sources"]])}


def save(libraries, out_dir):
    """Write out_dir/CELL.gds for each library, whose one top cell is CELL, and give their sizes."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    report = {}
    for name, library in libraries.items():
        path = out_dir / f"{name}.gds"
        library.write_gds(path)
        (cell,) = library.top_level()
        (x0, y0), (x1, y1) = cell.bounding_box()
        width, height = round(x1 - x0, 3), round(y1 - y0, 3)
        report[name] = {"gds": str(path), "width_um": width, "height_um": height, "area_um2": round(width * height, 3)}
    return report


def placed(drawn):
    """The order and each block's centre, for layout.json."""
    order, centres = drawn["order"], drawn["centres"]
    return {"pitch_um": drawn["pitch"],
            "blocks": [{"select": select, "row": row, "column": column, "centre_um": centres[row, column]}
                       for select, (row, column) in enumerate(order["msb"])],
            "lsb_block": {"row": order["lsb"][0], "column": order["lsb"][1], "centre_um": centres[order["lsb"]]}}


def write(sizing, out_dir):
    """Draw dac8_lsb_block and dac8_sources and write out_dir/CELL.gds for each, with its subcells."""
    drawn = draw(sizing)
    report = save(libraries(drawn), out_dir)
    report["dac8_sources"] |= placed(drawn)
    return report
