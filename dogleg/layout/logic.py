import math

import numpy as np
from laygo2.object.physical import Instance, Pin

from dogleg.layout import array, cells, gds, rules, templates
from dogleg.layout.rules import LayoutRuleError
from dogleg.netlist import logic

LENGTH = rules.to_nm(logic.LENGTH_UM, "logic gate length")
SUPPLIES = ("AVDD", "AVSS")

# gates from left to right, then the nets of the nmos and the pmos diffusion columns
FUNCTIONS = {
    "inv": (("A",), ("AVSS", "Y"), ("AVDD", "Y")),
    "nand2": (("A", "B"), ("AVSS", "N", "Y"), ("AVDD", "Y", "AVDD")),
    "nor2": (("A", "B"), ("AVSS", "Y", "AVSS"), ("AVDD", "P", "Y")),
    "aoi21": (("A1", "A2", "B"), ("AVSS", "N", "Y", "AVSS"), ("P", "AVDD", "P", "Y")),
    "load": (("A",) * logic.LSB_LINE_LOADS, ("AVSS",) * (logic.LSB_LINE_LOADS + 1),
             ("AVDD",) * (logic.LSB_LINE_LOADS + 1)),
}

# (function, (nmos, pmos) widths in um)
SIZES = {
    "logic_inv": ("inv", logic.INVERTER),
    "logic_inv2": ("inv", logic.ROW_INVERTER),
    "logic_nand2": ("nand2", logic.NAND2),
    "logic_nor2": ("nor2", logic.NOR2),
    "logic_nor2_driver": ("nor2", logic.DRIVER_NOR2),
    "logic_aoi21": ("aoi21", logic.AOI21),
    # the LSB chain's gate load, drawn at the aoi21's widths as in the lsb_delay netlist
    "logic_load": ("load", logic.AOI21),
}
ROW = "logic_row"
ROW_CELLS = ("logic_inv", "logic_inv2", "logic_nand2", "logic_nor2", "logic_nor2_driver", "logic_aoi21")
CELLS = tuple(SIZES) + (ROW,)

TAP_WIDTH = cells.TAP_WIDTH
SINGLE = templates.mos_geometry(rules.GATE_WIDTH_MIN, LENGTH, 1)

# gates and diffusion columns alternate at half the gate pitch, and every pin lies on one of these tracks
TRACK = SINGLE["pitch"] // 2


def _edge():
    """Diffusion to cell edge: the nwell's enclosure at a row's ends, widened until the cell is whole tracks wide."""
    edge = max(rules.NWELL_ENCLOSE_HV_PDIFF, rules.snap_up(rules.DIFF_SPACE_HV / 2))
    while (SINGLE["width"] + 2 * edge) % TRACK:
        edge += rules.GRID
    return edge


EDGE = _edge()
TRACK_OFFSET = (EDGE + SINGLE["columns"][0]) % TRACK
TAP_INSET = rules.NWELL_ENCLOSE_HV_NTAP

# row plan, bottom to top
SLOT_N = max(rules.to_nm(widths[0], name) for name, (_, widths) in SIZES.items())
SLOT_P = max(rules.to_nm(widths[1], name) for name, (_, widths) in SIZES.items())
PTAP_Y = max(rules.SDM_ENCLOSE_DIFF, rules.HVI_ENCLOSE_DIFF)
RAIL = 2 * PTAP_Y + TAP_WIDTH
NMOS_Y = PTAP_Y + TAP_WIDTH + rules.NDIFF_PTAP_SPACE_HV
NWELL_Y = NMOS_Y + SLOT_N + rules.NWELL_SPACE_HV_NDIFF
PMOS_Y = NWELL_Y + rules.NWELL_ENCLOSE_HV_PDIFF
PMOS_TOP = PMOS_Y + SLOT_P
NTAP_Y = PMOS_TOP + rules.DIFF_TAP_SPACE
HEIGHT = NTAP_Y + TAP_WIDTH + rules.NWELL_ENCLOSE_HV_NTAP

# gate contacts on one line between the two rows
GATE_Y = rules.snap((NMOS_Y + SLOT_N + rules.POLYCON_DIFF_SPACE + PMOS_Y - rules.POLYCON_PDIFF_SPACE) / 2)
PAD_X = rules.MCON // 2 + rules.MET1_ENCLOSE_MCON
PAD_Y = rules.MCON // 2 + rules.MET1_ENCLOSE_MCON_ONE

# inputs and the output riser are wide enough for a via1 from above
VIA_X = rules.VIA // 2 + rules.MET1_ENCLOSE_VIA
VIA_Y = rules.VIA // 2 + rules.MET1_ENCLOSE_VIA_ONE
INPUT_Y = max(PAD_Y, VIA_Y, rules.snap_up(rules.MET1_AREA / (2 * VIA_X) / 2))
GATE_LI_Y = max(rules.LICON // 2 + rules.LI_ENCLOSE_LICON_ONE, rules.snap_up(rules.LI_AREA / rules.LI_WIDTH / 2))


def _check_plan():
    if GATE_Y - rules.LICON // 2 < NMOS_Y + SLOT_N + rules.POLYCON_DIFF_SPACE \
            or GATE_Y + rules.LICON // 2 > PMOS_Y - rules.POLYCON_PDIFF_SPACE:
        raise LayoutRuleError("the gate contacts do not fit between the nmos and the pmos rows")
    if PMOS_Y - (PTAP_Y + TAP_WIDTH) < rules.HV_NWELL_DIFF_PTAP_SPACE:
        raise LayoutRuleError("the pmos row is too close to the ptap row (difftap.20)")
    if NWELL_Y - (PTAP_Y + TAP_WIDTH) < rules.NWELL_SPACE_HV_PTAP:
        raise LayoutRuleError("the nwell is too close to the ptap row (difftap.20)")


_check_plan()


def widths_nm(name, widths):
    try:
        values = [float(value) for value in widths]
        if len(values) != 2:
            raise ValueError(f"{len(values)} values")
    except (TypeError, ValueError) as error:
        raise LayoutRuleError(f"{name}: widths must be (nmos, pmos) in um, not {widths!r} ({error})") from None
    result = []
    for value, device, slot in zip(values, ("nmos", "pmos"), (SLOT_N, SLOT_P)):
        if not math.isfinite(value):
            raise LayoutRuleError(f"{name}: {device} width {value} is not a number")
        try:
            width = rules.to_nm(value, f"{device} width")
            templates.check_device(width, LENGTH)
        except LayoutRuleError as error:
            raise LayoutRuleError(f"{name}: {error}") from None
        if width > slot:
            raise LayoutRuleError(f"{name}: {device} width {value:g} um does not fit the row's {slot / 1000:g} um")
        result.append(width)
    return tuple(result)


def _box(cell, layer, x0, y0, x1, y1):
    cell.rect(layer, x0, y0, x1, y1)
    return x0, y0, x1, y1


def _pin(cell, net, box):
    x0, y0, x1, y1 = box
    cell.design.append(Pin(xy=np.array([[x0, y0], [x1, y1]]), layer=["met1", "drawing"], name=net, netname=net))


def _cut(cell, layer, x, y):
    half = rules.LICON // 2 if layer == "licon1" else rules.MCON // 2
    cell.rect(layer, x - half, y - half, x + half, y + half)


def draw_cell(name, function, widths):
    """One logic cell on the row: nmos and pmos share their gate columns, and the rails sit over the taps."""
    gates, nets_n, nets_p = FUNCTIONS[function]
    if "AVDD" in nets_n or "AVSS" in nets_p:
        raise LayoutRuleError(f"{name}: a supply column on the wrong row")
    width_n, width_p = widths
    fingers = len(gates)
    plan = templates.mos_geometry(width_n, LENGTH, fingers, "n")
    width = plan["width"] + 2 * EDGE
    cell = cells._Cell(name)

    # devices, the nmos gates reaching up into the pmos
    nmos_top, pmos_y = NMOS_Y + width_n, PMOS_TOP - width_p
    nmos = cell.place(templates.nmos, {"w": width_n, "l": LENGTH, "fingers": fingers, "head": None,
                                       "endcap": (rules.POLY_ENDCAP, pmos_y - nmos_top)},
                      "diff", (EDGE, NMOS_Y), name="nmos")
    pmos = cell.place(templates.pmos, {"w": width_p, "l": LENGTH, "fingers": fingers, "head": None},
                      "diff", (EDGE, pmos_y), name="pmos")

    # taps and rails
    taps = {}
    for net, template, y in (("AVSS", templates.ptap, PTAP_Y), ("AVDD", templates.ntap, NTAP_Y)):
        tap = cell.place(template, {"length": width - 2 * TAP_INSET, "width": TAP_WIDTH}, "area", (TAP_INSET, y),
                         name=net.lower())
        (li_x0, li_y0), (li_x1, li_y1) = cells._pin_box(tap, "tap")
        taps[net] = (li_y0, li_y1)
        centre = (li_y0 + li_y1) // 2
        for x in range(TRACK_OFFSET, width, TRACK):
            if li_x0 <= x - rules.MCON // 2 and x + rules.MCON // 2 <= li_x1:
                _cut(cell, "mcon", x, centre)
        _pin(cell, net, _box(cell, "met1", 0, centre - RAIL // 2, width, centre + RAIL // 2))

    # wells, implants and thick oxide across the whole cell, because a neighbour's own shapes would sit closer
    # than hvntm.2, hvi.2a or nsd.1 allow
    enclose = rules.SDM_ENCLOSE_DIFF
    cell.rect("hvi", 0, 0, width, HEIGHT)
    cell.rect("nwell", 0, NWELL_Y, width, HEIGHT)
    cell.rect("psdm", 0, PTAP_Y - enclose, width, PTAP_Y + TAP_WIDTH + enclose)
    cell.rect("nsdm", 0, NMOS_Y - enclose, width, NMOS_Y + SLOT_N + enclose)
    cell.rect("hvntm", 0, NMOS_Y - rules.HVNTM_ENCLOSE_NDIFF, width, NMOS_Y + SLOT_N + rules.HVNTM_ENCLOSE_NDIFF)
    cell.rect("psdm", 0, PMOS_Y - enclose, width, PMOS_TOP + enclose)
    cell.rect("nsdm", 0, NTAP_Y - enclose, width, NTAP_Y + TAP_WIDTH + enclose)

    # supply columns to their taps in li1
    columns = [EDGE + x for x in plan["columns"]]
    for device, nets in ((nmos, nets_n), (pmos, nets_p)):
        for index, net in enumerate(nets):
            (x0, y0), (x1, y1) = cells._pin_box(device, f"sd{index}")
            if net == "AVSS":
                cell.rect("li1", x0, taps["AVSS"][0], x1, y1)
            elif net == "AVDD":
                cell.rect("li1", x0, y0, x1, taps["AVDD"][1])

    # signal columns joined on met1, across a row at its contact line and between rows on the highest column
    rows = {"n": NMOS_Y + cells._contact_centre(width_n), "p": pmos_y + cells._contact_centre(width_p)}
    taken = {"n": [], "p": []}
    for net in dict.fromkeys(nets_n + nets_p):
        if net in SUPPLIES:
            continue
        places = {row: [columns[index] for index, each in enumerate(nets) if each == net]
                  for row, nets in (("n", nets_n), ("p", nets_p))}
        both = places["n"] and places["p"]
        riser = max(places["n"] + places["p"])
        for row, xs in places.items():
            if both:
                xs = sorted(set(xs + [riser]))
            if len(xs) < 2 and not both:
                continue
            for x in xs:
                if x in places[row]:
                    _cut(cell, "mcon", x, rows[row])
            span = (xs[0] - PAD_X, xs[-1] + PAD_X)
            if any(span[0] < other[1] + rules.MET1_SPACE and other[0] < span[1] + rules.MET1_SPACE
                   for other in taken[row]):
                raise LayoutRuleError(f"{name}: net {net} crosses another on the {row}mos row")
            taken[row].append(span)
            cell.rect("met1", span[0], rows[row] - PAD_Y, span[1], rows[row] + PAD_Y)
        if both:
            # the riser narrows beside the input pads to keep m1.2 from them
            bottom, top = rows["n"] - PAD_Y, rows["p"] + PAD_Y
            low, high = GATE_Y - INPUT_Y - rules.MET1_SPACE, GATE_Y + INPUT_Y + rules.MET1_SPACE
            if low - bottom < 2 * VIA_Y or top - high < 2 * VIA_Y:
                raise LayoutRuleError(f"{name}: the riser of {net} holds no via1 beside the input pads")
            cell.rect("met1", riser - VIA_X, bottom, riser + VIA_X, low)
            cell.rect("met1", riser - VIA_X, high, riser + VIA_X, top)
            _pin(cell, net, _box(cell, "met1", riser - PAD_X, bottom, riser + PAD_X, top))

    # gate contacts in the gap, each input on a met1 pad, one pad across the gates of a repeated input
    pads = {}
    for index, net in enumerate(gates):
        x = EDGE + plan["gates"][index] + LENGTH // 2
        _cut(cell, "licon1", x, GATE_Y)
        cell.rect("li1", x - rules.LI_WIDTH // 2, GATE_Y - GATE_LI_Y, x + rules.LI_WIDTH // 2, GATE_Y + GATE_LI_Y)
        _cut(cell, "mcon", x, GATE_Y)
        pads.setdefault(net, []).append(x)
    for net, xs in pads.items():
        _pin(cell, net, _box(cell, "met1", xs[0] - VIA_X, GATE_Y - INPUT_Y, xs[-1] + VIA_X, GATE_Y + INPUT_Y))
    npc = rules.LICON // 2 + rules.NPC_ENCLOSE_POLYCON
    cell.rect("npc", 0, GATE_Y - npc, width, GATE_Y + npc)
    return cell.design, width


def ports(name):
    if name == ROW:
        return [port for port, _ in row_ports()]
    gates = list(dict.fromkeys(FUNCTIONS[SIZES[name][0]][0]))
    outputs = ["Y"] if any(net not in SUPPLIES for net in FUNCTIONS[SIZES[name][0]][1]) else []
    return ["AVDD", "AVSS", *gates, *outputs]


def row_ports():
    """(port, net inside its cell) for logic_row: the rails, then each placed cell's own pins."""
    found = [("AVDD", "AVDD"), ("AVSS", "AVSS")]
    for index, (name, _) in enumerate(row_order()):
        found += [(f"U{index}_{pin}", pin) for pin in ports(name) if pin not in SUPPLIES]
    return found


def row_order():
    return [(name, transform) for transform in ("R0", "MY") for name in ROW_CELLS]


def draw_row(drawn):
    """Every cell once as drawn and once mirrored, abutting, with each cell's pins labelled again on top."""
    cell = cells._Cell(ROW)
    x = 0
    for index, (name, transform) in enumerate(row_order()):
        design, width = drawn[name]
        origin = x + width if transform == "MY" else x
        cell.design.append(Instance(xy=np.array([origin, 0]), libname=cells.LIBRARY, cellname=name,
                                    name=f"U{index}", transform=transform))
        for pin in design.pins.values():
            if pin.netname in SUPPLIES:
                continue
            (x0, y0), (x1, y1) = np.sort(pin.xy, axis=0)
            if transform == "MY":
                x0, x1 = origin - x1, origin - x0
            else:
                x0, x1 = origin + x0, origin + x1
            net = f"U{index}_{pin.netname}"
            _pin(cell, net, _box(cell, "met1", x0, y0, x1, y1))
        x += width
    for net, tap_y in (("AVSS", PTAP_Y), ("AVDD", NTAP_Y)):
        centre = tap_y + TAP_WIDTH // 2
        _pin(cell, net, _box(cell, "met1", 0, centre - RAIL // 2, x, centre + RAIL // 2))
    return cell.design


def sized(sizing):
    """The widths of every logic cell from sizing.json, whose gate length must be the one the row is drawn for."""
    widths, length = logic.sizes(sizing)
    if rules.to_nm(length, "logic gate length") != LENGTH:
        raise LayoutRuleError(f"sizing entry logic.l_um = {length:g} um, but the logic row is drawn for "
                              f"{LENGTH / 1000:g} um")
    return widths


def draw(sizes=None):
    """Every logic cell and logic_row, drawn before anything is written; sizes overrides SIZES widths by cell."""
    chosen = {name: widths for name, (_, widths) in SIZES.items()}
    unknown = sorted(set(sizes or {}) - set(chosen))
    if unknown:
        raise LayoutRuleError(f"no logic cell named {', '.join(unknown)}")
    chosen.update(sizes or {})
    drawn = {name: draw_cell(name, SIZES[name][0], widths_nm(name, widths)) for name, widths in chosen.items()}
    designs = {name: design for name, (design, _) in drawn.items()}
    designs[ROW] = draw_row({name: drawn[name] for name in ROW_CELLS})
    return designs


def libraries(designs):
    found = {name: gds.library([designs[name]]) for name in SIZES}
    found[ROW] = gds.library([designs[name] for name in ROW_CELLS] + [designs[ROW]])
    return found


def write(out_dir, sizes=None):
    """Write out_dir/CELL.gds for every logic cell and for logic_row with its subcells."""
    return array.save(libraries(draw(sizes)), out_dir)
