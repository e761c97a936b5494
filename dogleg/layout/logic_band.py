import numpy as np
from laygo2.object.physical import Instance

from dogleg.layout import array, cells, gds, logic, rules, steering
from dogleg.layout.rules import LayoutRuleError
from dogleg.netlist import logic as netlist_logic

CELLS = ("switch_driver", "dac8_drivers", "decoder_row_column", "lsb_delay", "dac8_logic")
HEIGHT = logic.HEIGHT
LSB_BITS = (3, 2, 1, 0)

# cut pads, half sizes (x, y) in nm
VIA1_PAD = (rules.VIA // 2 + rules.MET1_ENCLOSE_VIA, rules.VIA // 2 + rules.MET1_ENCLOSE_VIA_ONE)
VIA2_PAD = (rules.VIA2 // 2 + rules.MET2_ENCLOSE_VIA2, rules.VIA2 // 2 + rules.MET2_ENCLOSE_VIA2_ONE)
VIA2_TOP = rules.VIA2 // 2 + rules.MET3_ENCLOSE_VIA2
MET2_WIDTH = 140  # m2.1
MET2_SPACE = 140  # m2.2
# a track as wide as its via2 pads, so that no pad leaves a notch
MET3_WIDTH = 2 * (rules.VIA2 // 2 + rules.MET3_ENCLOSE_VIA2)
MET3_SPACE = 300  # m3.2
MET3_AREA = 240000  # m3.6
TRACK_PITCH = 2 * VIA2_TOP + MET3_SPACE
# a met3 track this far from a via1 row keeps the via2 pads clear of via1 pads on the next pin track
PAD_CLEARANCE = VIA1_PAD[1] + MET2_SPACE + VIA2_PAD[1]
PIN_LENGTH = array.PIN_LENGTH


class _Band(cells._Cell):
    """A cell of logic rows with the wiring helpers that every cell of the band shares."""

    def box(self, layer, x0, y0, x1, y1):
        self.rect(layer, int(min(x0, x1)), int(min(y0, y1)), int(max(x0, x1)), int(max(y0, y1)))

    def via1(self, x, y):
        half = rules.VIA // 2
        self.box("via", x - half, y - half, x + half, y + half)
        for layer in ("met1", "met2"):
            self.box(layer, x - VIA1_PAD[0], y - VIA1_PAD[1], x + VIA1_PAD[0], y + VIA1_PAD[1])

    def via2(self, x, y):
        half = rules.VIA2 // 2
        self.box("via2", x - half, y - half, x + half, y + half)
        self.box("met2", x - VIA2_PAD[0], y - VIA2_PAD[1], x + VIA2_PAD[0], y + VIA2_PAD[1])
        self.box("met3", x - VIA2_TOP, y - VIA2_TOP, x + VIA2_TOP, y + VIA2_TOP)

    def met2(self, x, y0, y1, width=MET2_WIDTH):
        self.box("met2", x - width // 2, y0, x + width // 2, y1)

    def track(self, y, xs):
        """A met3 track at y, long enough for m3.6, over one via2 for each group of met2 lines at xs; lines too
        close for two via2s are joined on met2 under one."""
        xs = sorted(set(xs))
        groups = [[xs[0]]]
        for x in xs[1:]:
            if x - groups[-1][-1] < TRACK_PITCH:
                groups[-1].append(x)
            else:
                groups.append([x])
        for group in groups:
            self.via2(group[0], y)
            if len(group) > 1:
                self.box("met2", group[0], y - VIA2_PAD[1], group[-1] + MET2_WIDTH // 2, y + VIA2_PAD[1])
        x0, x1 = _span(xs)
        self.box("met3", x0, y - MET3_WIDTH // 2, x1, y + MET3_WIDTH // 2)
        return x0, x1

    def label(self, layer, net, box):
        array._pin(self, layer, net, box)

    def edge_pin(self, net, x, y, upward, width=MET2_WIDTH):
        """A met2 pin of PIN_LENGTH that ends at the cell edge y."""
        low, high = (y - PIN_LENGTH, y) if upward else (y, y + PIN_LENGTH)
        self.label("met2", net, (x - width // 2, low, x + width // 2, high))


def _span(xs):
    x0, x1 = min(xs) - VIA2_TOP, max(xs) + VIA2_TOP
    short = rules.snap_up(MET3_AREA / MET3_WIDTH) - (x1 - x0)
    if short > 0:
        x0, x1 = x0 - rules.snap_up(short / 2), x1 + rules.snap_up(short / 2)
    return x0, x1


# rows

def row_fill(cell, x0, x1, y0, flipped):
    """The layers that every logic cell draws across its width, drawn from x0 to x1 so that cells placed apart
    still share one well, implant and rail; the tap implants run to the row's edges to merge with the next row."""
    enclose = rules.SDM_ENCLOSE_DIFF
    npc = rules.LICON // 2 + rules.NPC_ENCLOSE_POLYCON
    hvntm = rules.HVNTM_ENCLOSE_NDIFF
    rail = logic.RAIL // 2
    avdd = logic.NTAP_Y + cells.TAP_WIDTH // 2
    bands = [("hvi", 0, HEIGHT), ("nwell", logic.NWELL_Y, HEIGHT),
             ("psdm", 0, logic.PTAP_Y + cells.TAP_WIDTH + enclose),
             ("nsdm", logic.NMOS_Y - enclose, logic.NMOS_Y + logic.SLOT_N + enclose),
             ("hvntm", logic.NMOS_Y - hvntm, logic.NMOS_Y + logic.SLOT_N + hvntm),
             ("psdm", logic.PMOS_Y - enclose, logic.PMOS_TOP + enclose),
             ("nsdm", logic.NTAP_Y - enclose, HEIGHT),
             ("npc", logic.GATE_Y - npc, logic.GATE_Y + npc),
             ("met1", 0, logic.RAIL), ("met1", avdd - rail, HEIGHT)]
    for layer, low, high in bands:
        if flipped:
            low, high = HEIGHT - high, HEIGHT - low
        cell.box(layer, x0, y0 + low, x1, y0 + high)


def row_y(y0, flipped, y):
    """A height inside a logic cell, in a row whose bottom edge is y0."""
    return y0 + (HEIGHT - y if flipped else y)


def rail_y(net):
    return {"AVSS": logic.RAIL // 2, "AVDD": logic.NTAP_Y + cells.TAP_WIDTH // 2}[net]


def riser_via_y(designs):
    """The height of a via1 on every output riser, below the narrowing beside the input pads."""
    low = max(int(np.sort(design.pins["Y"].xy, axis=0)[0][1]) for name, design in designs.items()
              if "Y" in design.pins) + VIA1_PAD[1]
    high = logic.GATE_Y - logic.INPUT_Y - rules.MET1_SPACE - VIA1_PAD[1]
    if low > high:
        raise LayoutRuleError("no output riser holds a via1 below its input pads")
    return rules.snap((low + high) // 2)


class _Placer:
    """Places logic cells on rows and gives their pins' via places in the parent's coordinates."""

    def __init__(self, cell, designs):
        self.cell = cell
        self.designs = designs
        self.widths = {name: int(np.sort(design.pins["AVSS"].xy, axis=0)[1][0]) for name, design in designs.items()}
        self.riser = riser_via_y(designs)

    def place(self, name, instance, x, y0, mirror=False, flipped=False):
        """The cell with its left edge at x; returns {pin: (x, via y)} for every signal pin."""
        width = self.widths[name]
        transform = {(False, False): "R0", (True, False): "MY", (False, True): "MX", (True, True): "R180"}
        origin = (x + width if mirror else x, y0 + HEIGHT if flipped else y0)
        self.cell.design.append(Instance(xy=np.array(origin), libname=cells.LIBRARY, cellname=name,
                                         name=instance, transform=transform[mirror, flipped]))
        places = {}
        for pin in self.designs[name].pins.values():
            if pin.netname in logic.SUPPLIES:
                continue
            (px0, _), (px1, _) = np.sort(pin.xy, axis=0)
            # a pad across repeated gates takes its via on the middle gate
            centre = int(px0 + px1) // 2
            height = self.riser if pin.netname == "Y" else logic.GATE_Y
            places[pin.netname] = (origin[0] - centre if mirror else origin[0] + centre, row_y(y0, flipped, height))
        return places


def _designs(sizing=None):
    widths = None if sizing is None else logic.sized(sizing)
    return {name: design for name, design in logic.draw(widths).items() if name != logic.ROW}


# switch driver

def unfit(sizing):
    """Why the band cannot be drawn for this sizing, or None: a driver must fit its steering cell's slot."""
    nor2 = _Placer(_Band("widths"), _designs(sizing)).widths["logic_nor2_driver"]
    try:
        driver_plan(slot_plan(sizing)["width"], nor2)
    except LayoutRuleError as error:
        return str(error)
    return None


def driver_plan(width, nor2):
    """The slot's axis and the left edge of the driver's cells, which stand nor2 wide each side of the axis."""
    axis = steering._axis(width)
    left = axis - nor2
    if left < 0 or axis + nor2 > width:
        raise LayoutRuleError(f"a switch driver needs {2 * nor2 / 1000:g} um, more than the {width / 1000:g} um slot")
    return axis, left


def switch_driver(designs, width):
    """switch_driver in one slot: the inverters on a row over AVSS, the two nor2 cells on a mirrored row above,
    back to back on the slot's axis so that SWP and SWN leave the top edge at the steering cell's lines."""
    cell = _Band("switch_driver")
    placer = _Placer(cell, designs)
    nor2 = placer.widths["logic_nor2_driver"]
    inverter = placer.widths["logic_inv"]
    axis, left = driver_plan(width, nor2)
    if inverter > nor2:
        raise LayoutRuleError("the switch driver's inverters are wider than its nor2 cells")
    row_fill(cell, 0, width, 0, False)
    row_fill(cell, 0, width, HEIGHT, True)
    delay = placer.place("logic_inv", "XDEL", left, 0)
    inverse = placer.place("logic_inv", "XIN", axis + nor2 - inverter, 0, mirror=True)
    plus = placer.place("logic_nor2_driver", "XP", left, HEIGHT, flipped=True)
    minus = placer.place("logic_nor2_driver", "XN", axis, HEIGHT, mirror=True, flipped=True)
    top = 2 * HEIGHT
    lines = steering._msb_lines(width)

    # tracks, each clear of the input pads and the risers' vias
    sel_track = rules.snap(delay["Y"][1] - PAD_CLEARANCE)
    selb_track = rules.snap_up(max(delay["A"][1], delay["Y"][1]) + PAD_CLEARANCE)
    seld_track = selb_track + TRACK_PITCH
    swp_track = rules.snap_up(plus["Y"][1] + PAD_CLEARANCE)
    swn_track = swp_track + TRACK_PITCH
    if seld_track + PAD_CLEARANCE > plus["A"][1] or swn_track + VIA2_TOP > top:
        raise LayoutRuleError("the switch driver's tracks do not fit between its rows")

    # SEL from the bottom edge to the input inverter
    sel_x = delay["Y"][0]
    cell.met2(sel_x, 0, sel_track)
    cell.via1(*inverse["A"])
    cell.met2(inverse["A"][0], sel_track, inverse["A"][1])
    cell.track(sel_track, [sel_x, inverse["A"][0]])
    cell.edge_pin("SEL", sel_x, 0, False)

    # SELB to the delay inverter and the SWN gate, SELD to the SWP gate
    for places, track in (([inverse["Y"], delay["A"], minus["A"]], selb_track), ([delay["Y"], plus["A"]], seld_track)):
        for x, y in places:
            cell.via1(x, y)
            cell.met2(x, y, track)
        cell.track(track, [x for x, _ in places])

    # the cross-coupled outputs and their lines to the steering cell
    for net, output, gate, track in (("SWP", plus, minus, swp_track), ("SWN", minus, plus, swn_track)):
        x = lines[net]
        for place in (output["Y"], gate["B"]):
            cell.via1(*place)
            cell.met2(place[0], place[1], track)
        cell.met2(x, track, top, steering.LINE_WIDTH)
        cell.track(track, [output["Y"][0], gate["B"][0], x])
        cell.edge_pin(net, x, top, True, steering.LINE_WIDTH)

    # the two AVSS rails joined on met2 outside the pin tracks
    strap = left + placer.widths["logic_inv"] - logic.TRACK_OFFSET - 3 * logic.TRACK
    for y in (rail_y("AVSS"), top - rail_y("AVSS")):
        cell.via1(strap, y)
    cell.met2(strap, rail_y("AVSS"), top - rail_y("AVSS"))

    for net in logic.SUPPLIES:
        y = rail_y(net)
        cell.label("met1", net, (0, y - logic.RAIL // 2, 2000, y + logic.RAIL // 2))
    return cell.design, {"sel": sel_x, "swp": lines["SWP"], "swn": lines["SWN"], "height": top}


# the driver bank

def slot_plan(sizing):
    """Every driver's slot from the grid's left edge: the bank's slots, with the LSB cells' drivers at the LSB
    slot and in three more slots beyond it, at the end of the bank where the LSB block's slot stands."""
    size = cells.parse_sizing(sizing)
    order = array.parse_order(sizing)
    pitch_x = array._bbox(cells.block(size))[2]
    width = steering.slot_width(pitch_x)
    slots = steering._slots(order, pitch_x)
    if slots[0].get("group") == "LSB":
        side, lsb_slot = -1, slots[0]
    elif slots[-1].get("group") == "LSB":
        side, lsb_slot = 1, slots[-1]
    else:
        raise LayoutRuleError("the LSB drivers need the LSB block's slot at one end of the bank")
    places = [{"net": f"SEL{slot['select']}", "x": slot["x"], "select": slot["select"]}
              for slot in slots if "select" in slot]
    for index, bit in enumerate(LSB_BITS):
        places.append({"net": f"L{bit}", "x": lsb_slot["x"] + side * index * width, "bit": bit})
    return {"width": width, "pitch_x": pitch_x, "places": sorted(places, key=lambda place: place["x"]),
            "lsb_slot": lsb_slot["x"], "side": side}


def _outputs(place):
    if "bit" in place:
        return f"SWPL{place['bit']}", f"SWNL{place['bit']}"
    return f"SWP{place['select']}", f"SWN{place['select']}"


def lsb_targets(width):
    """Where each LSB switch line leaves the LSB slot's bottom edge, from the slot's left edge."""
    lines = steering._slot_lines({"cell": "dac8_lsb_steer"}, width)
    return {net: x for net, x in lines.items() if net.startswith("SW")}


def drivers(plan, driver):
    """dac8_drivers: a switch driver under every slot, and over them a channel that brings the LSB drivers' lines
    to the LSB slot's lines."""
    _, info = driver
    width, places = plan["width"], plan["places"]
    cell = _Band("dac8_drivers")
    x0, x1 = places[0]["x"], places[-1]["x"] + width
    row_fill(cell, x0, x1, 0, False)
    row_fill(cell, x0, x1, HEIGHT, True)
    bottom = info["height"]

    # the channel, one track for each LSB line
    targets = {net: plan["lsb_slot"] + x for net, x in lsb_targets(width).items()}
    lsb = [place for place in places if "bit" in place]
    first = bottom + rules.snap_up(MET2_SPACE + VIA2_TOP)
    routes = []
    for place in sorted(lsb, key=lambda place: place["bit"], reverse=True):
        for net, offset in zip(_outputs(place), (info["swp"], info["swn"])):
            routes.append((net, place["x"] + offset, targets[net]))
    top = first + len(routes) * TRACK_PITCH
    for index, (net, start, end) in enumerate(routes):
        y = first + index * TRACK_PITCH
        cell.met2(start, bottom, y, steering.LINE_WIDTH)
        cell.met2(end, y, top, steering.LINE_WIDTH)
        cell.track(y, [start, end])
        cell.edge_pin(net, end, top, True, steering.LINE_WIDTH)

    # drivers, the MSB lines straight up through the channel
    for index, place in enumerate(places):
        x = place["x"]
        cell.design.append(Instance(xy=np.array([x, 0]), libname=cells.LIBRARY, cellname="switch_driver",
                                    name=f"XD{index}", transform="R0"))
        cell.edge_pin(place["net"], x + info["sel"], 0, False)
        if "select" in place:
            for net, offset in zip(_outputs(place), (info["swp"], info["swn"])):
                cell.met2(x + offset, bottom, top, steering.LINE_WIDTH)
                cell.edge_pin(net, x + offset, top, True, steering.LINE_WIDTH)
    for net in logic.SUPPLIES:
        y = rail_y(net)
        cell.label("met1", net, (x0, y - logic.RAIL // 2, x0 + 2000, y + logic.RAIL // 2))

    # lower left corner to the origin
    for element in cell.design.elements.values():
        element.xy = element.xy - np.array([x0, 0])
    return cell.design, {"grid_x": -x0, "height": top, "width": x1 - x0}


# rows routed on met2 and met3

def track_heights(y0, flipped, riser):
    """Heights for met3 tracks over a row and then below it, each far enough from the pads, the risers' vias
    and the rail ties that a via2 on one pin track and a via1 on the next keep m2.2."""
    blocked = sorted((row_y(y0, flipped, y) for y in (logic.GATE_Y, riser, rail_y("AVDD"), rail_y("AVSS"))),
                     reverse=True)
    y = blocked[0] - PAD_CLEARANCE
    while True:
        near = [value for value in blocked if abs(y - value) < PAD_CLEARANCE]
        if near:
            y = min(near) - PAD_CLEARANCE
            continue
        yield y
        y -= TRACK_PITCH


def _assign(spans, heights):
    """Left-edge packing of met3 spans onto tracks, the highest track first."""
    tracks, ends = [], []
    assigned = {}
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(ends):
            if end + MET3_SPACE <= x0:
                break
        else:
            tracks.append(next(heights))
            ends.append(None)
            index = len(tracks) - 1
        ends[index] = x1
        assigned[net] = tracks[index]
    return assigned


def routed_row(name, designs, instances, up=(), down=(), extent=None):
    """One mirrored logic row, AVDD on its bottom edge, with every net on a met3 track of its own; nets in up
    leave by met2 at the top edge, nets in down at the bottom edge, both labelled there. The row's wells,
    implants and rails run over extent where it is given."""
    cell = _Band(name)
    placer = _Placer(cell, designs)
    pins = {}
    edges = []
    for cellname, instance, x, mirror, nets in instances:
        places = placer.place(cellname, instance, x, 0, mirror=mirror, flipped=True)
        edges += [x, x + placer.widths[cellname]]
        for pin, net in nets.items():
            if pin not in places:
                raise LayoutRuleError(f"{name}: {cellname} has no pin {pin}")
            pins.setdefault(net, []).append(places[pin])
    x0, x1 = extent or (min(edges), max(edges))
    if x0 > min(edges) or x1 < max(edges):
        raise LayoutRuleError(f"{name}: its cells reach past the row's extent")
    row_fill(cell, x0, x1, 0, True)

    # inputs tied to a rail
    for net in logic.SUPPLIES:
        rail = row_y(0, True, rail_y(net))
        for x, y in pins.pop(net, []):
            cell.via1(x, y)
            cell.via1(x, rail)
            cell.met2(x, y, rail)

    # tracks
    unknown = sorted((set(up) | set(down)) - set(pins))
    if unknown:
        raise LayoutRuleError(f"{name}: no pin on {', '.join(unknown)}")
    spans = {net: _span([x for x, _ in places]) for net, places in pins.items() if len(places) > 1}
    tracks = _assign(spans, track_heights(0, True, placer.riser))
    bottom = min([0] + [y - TRACK_PITCH // 2 for y in tracks.values()])
    for net, places in pins.items():
        for x, y in places:
            cell.via1(x, y)
            if net in tracks:
                cell.met2(x, y, tracks[net])
        if net in tracks:
            cell.track(tracks[net], [x for x, _ in places])
        if net in up:
            x, y = max(places, key=lambda place: place[1])
            cell.met2(x, y, HEIGHT)
            cell.edge_pin(net, x, HEIGHT, True)
        if net in down:
            x, y = min(places)
            cell.met2(x, bottom, y)
            cell.edge_pin(net, x, bottom, False)
    for net in logic.SUPPLIES:
        y = row_y(0, True, rail_y(net))
        cell.label("met1", net, (x0, y - logic.RAIL // 2, x0 + 2000, y + logic.RAIL // 2))
    return cell, {"x0": x0, "x1": x1, "bottom": bottom, "tracks": tracks}


def decoder(designs, plan, widths):
    """decoder_row_column: under each MSB driver the aoi21 and inverter of its select, and the row and column
    line drivers beyond the last MSB slot at the end away from the LSB slots."""
    nor2 = widths["logic_nor2_driver"]
    axis, left = driver_plan(plan["width"], nor2)
    instances = []
    gates = {gate["index"]: gate for gate in netlist_logic.select_gates()}
    for place in plan["places"]:
        if "select" not in place:
            continue
        gate = gates[place["select"]]
        nets = {"A1": gate["row"], "A2": gate["column"], "B": gate["row_above"]}
        x = place["x"]
        instances.append(("logic_inv", f"XS{place['select']}", x + left, False,
                          {"A": f"SELB{place['select']}", "Y": f"SEL{place['select']}"}))
        instances.append(("logic_aoi21", f"XSB{place['select']}", x + axis + nor2 - widths["logic_aoi21"], True,
                          nets | {"Y": f"SELB{place['select']}"}))
    msb = [place["x"] for place in plan["places"] if "select" in place]
    lines = [("logic_nor2", "XR1B", {"A": "D7", "B": "D6", "Y": "R1B"}), ("logic_inv2", "XR1", {"A": "R1B", "Y": "R1"}),
             ("logic_inv", "XR2B", {"A": "D7", "Y": "R2B"}), ("logic_inv2", "XR2", {"A": "R2B", "Y": "R2"}),
             ("logic_nand2", "XR3B", {"A": "D7", "B": "D6", "Y": "R3B"}), ("logic_inv2", "XR3", {"A": "R3B", "Y": "R3"}),
             ("logic_nor2", "XC1B", {"A": "D5", "B": "D4", "Y": "C1B"}), ("logic_inv", "XC1", {"A": "C1B", "Y": "C1"}),
             ("logic_inv", "XC2B", {"A": "D5", "Y": "C2B"}), ("logic_inv", "XC2", {"A": "C2B", "Y": "C2"}),
             ("logic_nand2", "XC3B", {"A": "D5", "B": "D4", "Y": "C3B"}), ("logic_inv", "XC3", {"A": "C3B", "Y": "C3"})]
    # the line drivers at the end of the bank away from the LSB slot
    length = sum(widths[cellname] for cellname, _, _ in lines)
    start, end = min(msb), max(msb) + plan["width"]
    x = end if plan["side"] < 0 else start - length
    for cellname, instance, nets in lines:
        instances.append((cellname, instance, x, False, nets))
        x += widths[cellname]
    extent = (start, end + length) if plan["side"] < 0 else (start - length, end)
    selects = [f"SEL{k}" for k in range(len(gates))]
    return routed_row("decoder_row_column", designs, instances, up=selects, down=("D7", "D6", "D5", "D4"),
                      extent=extent)


def lsb_delay(designs, plan, widths):
    """lsb_delay: under each LSB driver the aoi21 and inverter that end its chain, as in the decoder, and the
    chains' first two inverters and gate loads beyond the LSB slots."""
    nor2 = widths["logic_nor2_driver"]
    axis, left = driver_plan(plan["width"], nor2)
    lsb = sorted((place for place in plan["places"] if "bit" in place), key=lambda place: place["x"])
    instances = []
    for place in lsb:
        bit, x = place["bit"], place["x"]
        instances.append(("logic_inv", f"XL{bit}", x + left, False, {"A": f"L{bit}B", "Y": f"L{bit}"}))
        instances.append(("logic_aoi21", f"XL{bit}B", x + axis + nor2 - widths["logic_aoi21"], True,
                          {"A1": "AVDD", "A2": f"L{bit}X", "B": "AVSS", "Y": f"L{bit}B"}))
    front = [("logic_inv", "A", {"A": "D{bit}", "Y": "L{bit}A"}), ("logic_inv", "X", {"A": "L{bit}A", "Y": "L{bit}X"}),
             ("logic_load", "LOAD", {"A": "L{bit}X"})]
    # the chains' first stages beyond the LSB slots, the chain of the outermost slot nearest
    length = sum(widths[cellname] for cellname, _, _ in front)
    start, end = lsb[0]["x"], lsb[-1]["x"] + plan["width"]
    x = start + left - length * len(lsb) if plan["side"] < 0 else lsb[-1]["x"] + axis + nor2
    chains = list(reversed(lsb)) if plan["side"] < 0 else lsb
    for place in chains:
        bit = place["bit"]
        for cellname, suffix, nets in front:
            instances.append((cellname, f"XL{bit}{suffix}", x, False,
                              {pin: net.format(bit=bit) for pin, net in nets.items()}))
            x += widths[cellname]
    extent = (start + left - length * len(lsb), end) if plan["side"] < 0 else (start, x)
    return routed_row("lsb_delay", designs, instances, up=[f"L{bit}" for bit in LSB_BITS],
                      down=[f"D{bit}" for bit in LSB_BITS], extent=extent)


# the band

def _to_origin(cell, x0, y0):
    for element in cell.design.elements.values():
        element.xy = element.xy - np.array([x0, y0])


def band(sizing):
    """Every cell of the logic band, drawn, with the places of each in dac8_logic from the grid's left edge."""
    designs = _designs(sizing)
    plan = slot_plan(sizing)
    widths = _Placer(_Band("widths"), designs).widths
    driver = switch_driver(designs, plan["width"])
    bank, bank_info = drivers(plan, driver)
    rows = {"decoder_row_column": decoder(designs, plan, widths), "lsb_delay": lsb_delay(designs, plan, widths)}

    cell = _Band("dac8_logic")
    children = [("dac8_drivers", "XDRV", -bank_info["grid_x"], HEIGHT)]
    for name, instance in (("decoder_row_column", "XDEC"), ("lsb_delay", "XLSB")):
        row, info = rows[name]
        _to_origin(row, info["x0"], info["bottom"])
        children.append((name, instance, info["x0"], info["bottom"]))
    for name, instance, x, y in children:
        cell.design.append(Instance(xy=np.array([x, y]), libname=cells.LIBRARY, cellname=name, name=instance,
                                    transform="R0"))

    # AVDD of the logic row up to the drivers' rail, on a free track of each driver's slot
    nor2 = widths["logic_nor2_driver"]
    axis, _ = driver_plan(plan["width"], nor2)
    strap = axis + nor2 - logic.TRACK_OFFSET
    low, high = row_y(0, True, rail_y("AVDD")), HEIGHT + rail_y("AVDD")
    for place in plan["places"]:
        x = place["x"] + strap
        cell.via1(x, low)
        cell.via1(x, high)
        cell.met2(x, low, high)

    # ports, copied from the children
    for name, _, x, y in children:
        child = bank if name == "dac8_drivers" else rows[name][0].design
        for pin in child.pins.values():
            if pin.netname in logic.SUPPLIES or pin.netname.startswith(("SEL", "L")):
                continue
            (px0, py0), (px1, py1) = np.sort(pin.xy, axis=0)
            cell.label(pin.layer[0], pin.netname, (px0 + x, py0 + y, px1 + x, py1 + y))
    x0 = min(x for _, _, x, _ in children)
    for net in logic.SUPPLIES:
        y = row_y(0, True, rail_y(net))
        cell.label("met1", net, (x0, y - logic.RAIL // 2, x0 + 2000, y + logic.RAIL // 2))
    y0 = min(y for _, _, _, y in children)
    _to_origin(cell, x0, y0)
    parts = {"switch_driver": driver[0], "dac8_drivers": bank,
             "decoder_row_column": rows["decoder_row_column"][0].design, "lsb_delay": rows["lsb_delay"][0].design,
             "dac8_logic": cell.design}
    places = {"grid_x": -x0, "drivers_y": HEIGHT - y0, "slot_width_um": plan["width"] / 1000,
              "drivers": [{"net": place["net"], "x_um": place["x"] / 1000} for place in plan["places"]],
              "tracks": {name: info["tracks"] for name, (_, info) in rows.items()}}
    return designs, parts, places


def libraries(designs, parts):
    """A library for each cell of the band with the cells that it places, and no others."""
    every = designs | parts
    found = {}
    for name in CELLS:
        used, waiting = [], [name]
        while waiting:
            current = waiting.pop()
            if current in used:
                continue
            used.append(current)
            waiting += [item.cellname for item in every[current].elements.values() if item.__class__ is Instance]
        found[name] = gds.library([every[cell] for cell in reversed(used)])
    return found


def write(sizing, out_dir):
    """Draw the switch driver, the driver bank, the decoder, the LSB delay and dac8_logic, which holds the last
    three, and write out_dir/CELL.gds for each."""
    designs, parts, places = band(sizing)
    report = array.save(libraries(designs, parts), out_dir)
    report["dac8_logic"] |= places
    return report
