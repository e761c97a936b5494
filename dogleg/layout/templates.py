import numpy as np
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from dogleg.layout import rules
from dogleg.layout.rules import LayoutRuleError

LIBRARY = "dogleg"


def _rect(layer, x0, y0, x1, y1, purpose="drawing"):
    return Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, purpose])


def _pin(name, layer, x0, y0, x1, y1):
    return Pin(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"], name=name, netname=name)


class _Drawing:
    def __init__(self):
        self.elements = {}
        self.pins = {}

    def add(self, layer, x0, y0, x1, y1):
        self.elements[f"{layer}{len(self.elements)}"] = _rect(layer, x0, y0, x1, y1)

    def pin(self, name, layer, x0, y0, x1, y1):
        self.pins[name] = _pin(name, layer, x0, y0, x1, y1)

    def core_bbox(self, layers):
        boxes = [element.bbox for element in self.elements.values() if element.layer[0] in layers]
        return np.array([np.min([box[0] for box in boxes], axis=0), np.max([box[1] for box in boxes], axis=0)])


def _template(name, draw, core_layers):
    """A laygo2 template whose instances are VirtualInstances of draw(params), moved so that the core starts at (0, 0)."""

    def drawn(params):
        drawing = draw(params)
        origin = drawing.core_bbox(core_layers)[0]
        for element in list(drawing.elements.values()) + list(drawing.pins.values()):
            element.xy = element.xy - origin
        return drawing

    def bbox(params=None):
        return drawn(params).core_bbox(core_layers)

    def pins(params=None):
        return drawn(params).pins

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        drawing = drawn(params)
        box = drawing.core_bbox(core_layers)
        return VirtualInstance(xy=np.array([0, 0]), libname=LIBRARY, cellname=template.name,
                               native_elements=drawing.elements, shape=shape, pitch=pitch,
                               unit_size=box[1] - box[0], pins=drawing.pins, transform=transform,
                               name=name, params=params)

    template = UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=name)
    return template


def _cut_stack(lower, cut, upper, size, lower_enclose, upper_enclose, params):
    vertical = (params or {}).get("vertical", False)
    drawing = _Drawing()
    half = size // 2
    for layer, (x, y) in ((lower, lower_enclose), (upper, upper_enclose)):
        if vertical:
            x, y = y, x
        drawing.add(layer, -half - x, -half - y, half + x, half + y)
    drawing.add(cut, -half, -half, half, half)
    return drawing


def _cut_template(name, lower, cut, upper, size, lower_enclose, upper_enclose):
    """A cut with its pads; the enclosures are (x, y), swapped when params holds vertical=True."""

    def draw(params):
        return _cut_stack(lower, cut, upper, size, lower_enclose, upper_enclose, params)

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        drawing = draw(params)
        return VirtualInstance(xy=np.array([0, 0]), libname=LIBRARY, cellname=template.name,
                               native_elements=drawing.elements, shape=shape, pitch=pitch,
                               unit_size=np.array([0, 0]), pins={}, transform=transform, name=name,
                               params=params)

    template = UserDefinedTemplate(bbox_func=lambda params=None: draw(params).core_bbox([cut]),
                                   pins_func=lambda params=None: {}, generate_func=generate, name=name)
    return template


# pads follow the routing directions of grids.py
mcon = _cut_template("mcon", "li1", "mcon", "met1", rules.MCON, (0, 0),
                     (rules.MET1_ENCLOSE_MCON_ONE, rules.MET1_ENCLOSE_MCON))
via1 = _cut_template("via1", "met1", "via", "met2", rules.VIA,
                     (rules.MET1_ENCLOSE_VIA, rules.MET1_ENCLOSE_VIA_ONE),
                     (rules.MET2_ENCLOSE_VIA_ONE, rules.MET2_ENCLOSE_VIA))
via2 = _cut_template("via2", "met2", "via2", "met3", rules.VIA2,
                     (rules.MET2_ENCLOSE_VIA2_ONE, rules.MET2_ENCLOSE_VIA2),
                     (rules.MET3_ENCLOSE_VIA2, rules.MET3_ENCLOSE_VIA2))


def check_device(w, l, fingers=1):
    if not isinstance(fingers, (int, np.integer)) or fingers < 1:
        raise LayoutRuleError(f"fingers must be a whole number of at least 1, not {fingers!r}")
    if w < rules.GATE_WIDTH_MIN:
        raise LayoutRuleError(f"finger width {w / 1000:g} um is below the {rules.GATE_WIDTH_MIN / 1000:g} um "
                              "minimum transistor width (difftap.2)")
    if l < rules.GATE_LENGTH_HV:
        raise LayoutRuleError(f"gate length {l / 1000:g} um is below the {rules.GATE_LENGTH_HV / 1000:g} um "
                              "minimum for 5 V devices (poly.13)")
    for value, what in ((w, "finger width"), (l, "gate length")):
        if value % rules.GRID:
            raise LayoutRuleError(f"{what} {value / 1000:g} um is off the {rules.GRID} nm grid")


def mos_geometry(w, l, fingers, polarity="p"):
    """Horizontal plan of a row of fingers with shared diffusion, the diffusion starting at x = 0."""
    check_device(w, l, fingers)
    end = max(rules.LICON_GATE_SPACE + rules.LICON + rules.LICON_DIFF_ENCLOSE, rules.DIFF_EXTEND_GATE)
    inner = max(2 * rules.LICON_GATE_SPACE + rules.LICON, rules.POLY_SPACE)
    pitch = l + inner
    gates = [end + index * pitch for index in range(fingers)]
    columns = [end - rules.LICON_GATE_SPACE - rules.LICON // 2]
    columns += [gate + l + rules.LICON_GATE_SPACE + rules.LICON // 2 for gate in gates]
    polycon_space = rules.POLYCON_PDIFF_SPACE if polarity == "p" else rules.POLYCON_DIFF_SPACE
    return {"w": w, "l": l, "fingers": fingers, "pitch": pitch, "gates": gates, "columns": columns,
            "width": 2 * end + fingers * l + (fingers - 1) * inner,
            "head": polycon_space + rules.LICON + rules.LICON_POLY_ENCLOSE,
            "polycon_space": polycon_space}


def _draw_mos(params, polarity):
    params = dict(params or {})
    w, l = params["w"], params["l"]
    fingers = params.get("fingers", 1)
    head = params.get("head", "top")
    endcap = params.get("endcap", (rules.POLY_ENDCAP, rules.POLY_ENDCAP))
    if head not in ("top", "bottom", None):
        raise LayoutRuleError(f"gate head must be 'top', 'bottom' or None, not {head!r}")
    if min(endcap) < rules.POLY_ENDCAP:
        raise LayoutRuleError(f"poly endcap {min(endcap) / 1000:g} um is below {rules.POLY_ENDCAP / 1000:g} um (poly.8)")
    plan = mos_geometry(w, l, fingers, polarity)
    drawing = _Drawing()
    width = plan["width"]

    # diffusion and gates
    drawing.add("diff", 0, 0, width, w)
    drawing.pin("diff", "diff", 0, 0, width, w)
    bottom = -plan["head"] if head == "bottom" else -endcap[0]
    top = w + plan["head"] if head == "top" else w + endcap[1]
    for gate in plan["gates"]:
        drawing.add("poly", gate, bottom, gate + l, top)

    # source and drain contacts
    rows = rules.contact_row(w, rules.LICON_DIFF_ENCLOSE_ONE)
    low = rows[0] - rules.LI_ENCLOSE_LICON_ONE
    high = rows[-1] + rules.LICON + rules.LI_ENCLOSE_LICON_ONE
    short = rules.snap_up(rules.LI_AREA / rules.LI_WIDTH) - (high - low)
    if short > 0:
        low, high = low - rules.snap_up(short / 2), high + rules.snap_up(short / 2)
    for index, column in enumerate(plan["columns"]):
        x0 = column - rules.LICON // 2
        for row in rows:
            drawing.add("licon1", x0, row, x0 + rules.LICON, row + rules.LICON)
        drawing.add("li1", x0, low, x0 + rules.LI_WIDTH, high)
        drawing.pin(f"sd{index}", "li1", x0, low, x0 + rules.LI_WIDTH, high)

    # gate contacts and strap
    if head is not None:
        y0 = w + plan["polycon_space"] if head == "top" else -plan["polycon_space"] - rules.LICON
        y1 = y0 + rules.LICON
        # licon.8a is met along the gate, so the head needs only licon.8 beyond its cuts
        cuts = rules.contact_row(l, rules.LICON_POLY_ENCLOSE_ONE)
        for index, gate in enumerate(plan["gates"]):
            for cut in cuts:
                drawing.add("licon1", gate + cut, y0, gate + cut + rules.LICON, y1)
            drawing.pin(f"g{index}", "li1", gate + cuts[0], y0, gate + cuts[-1] + rules.LICON, y1)
        x0 = plan["gates"][0] + cuts[0] - rules.LI_ENCLOSE_LICON_ONE
        x1 = plan["gates"][-1] + cuts[-1] + rules.LICON + rules.LI_ENCLOSE_LICON_ONE
        drawing.add("li1", x0, y0, x1, y1)
        drawing.pin("g", "li1", x0, y0, x1, y1)
        drawing.add("npc", 0, y0 - rules.NPC_ENCLOSE_POLYCON, width, y1 + rules.NPC_ENCLOSE_POLYCON)

    # implant, well and thick oxide
    enclose = rules.SDM_ENCLOSE_DIFF
    drawing.add("psdm" if polarity == "p" else "nsdm", -enclose, -enclose, width + enclose, w + enclose)
    if polarity == "p":
        enclose = rules.NWELL_ENCLOSE_HV_PDIFF
        drawing.add("nwell", -enclose, -enclose, width + enclose, w + enclose)
        drawing.add("hvi", -enclose, -enclose, width + enclose, w + enclose)
    else:
        enclose = max(rules.HVNTM_ENCLOSE_NDIFF, rules.snap_up((rules.HVNTM_WIDTH - w) / 2))
        drawing.add("hvntm", -rules.HVNTM_ENCLOSE_NDIFF, -enclose, width + rules.HVNTM_ENCLOSE_NDIFF, w + enclose)
        enclose = max(rules.HVI_ENCLOSE_DIFF, rules.snap_up((rules.HVI_WIDTH - w) / 2))
        drawing.add("hvi", -rules.HVI_ENCLOSE_DIFF, -enclose, width + rules.HVI_ENCLOSE_DIFF, w + enclose)
    return drawing


def _draw_unit(params, polarity):
    params = dict(params or {})
    if params.setdefault("fingers", 1) != 1:
        raise LayoutRuleError(f"a unit has one finger, not {params['fingers']}")
    return _draw_mos(params, polarity)


def _draw_tap(params, polarity):
    params = dict(params or {})
    length = params["length"]
    across = params.get("width", rules.LICON + 2 * rules.LICON_DIFF_ENCLOSE_ONE)
    vertical = params.get("vertical", False)
    if across < rules.LICON + 2 * rules.LICON_DIFF_ENCLOSE_ONE:
        raise LayoutRuleError(f"tap width {across / 1000:g} um holds no contact")
    if length * across < rules.TAP_AREA:
        raise LayoutRuleError(f"tap area {length * across / 1e6:g} um2 is below {rules.TAP_AREA / 1e6:g} um2 (nsd.10b)")
    cuts = rules.contact_row(length, rules.LICON_TAP_ENCLOSE_ONE)
    offset = rules.contact_row(across, rules.LICON_DIFF_ENCLOSE_ONE)[0]
    drawing = _Drawing()

    def place(along0, across0, along1, across1):
        return (across0, along0, across1, along1) if vertical else (along0, across0, along1, across1)

    def add(layer, *box):
        drawing.add(layer, *place(*box))

    add("tap", 0, 0, length, across)
    drawing.pin("area", "tap", *place(0, 0, length, across))
    for cut in cuts:
        add("licon1", cut, offset, cut + rules.LICON, offset + rules.LICON)
    start = cuts[0] - rules.LI_ENCLOSE_LICON_ONE
    stop = cuts[-1] + rules.LICON + rules.LI_ENCLOSE_LICON_ONE
    add("li1", start, offset, stop, offset + rules.LI_WIDTH)
    drawing.pin("tap", "li1", *place(start, offset, stop, offset + rules.LI_WIDTH))

    enclose = rules.SDM_ENCLOSE_DIFF
    add("nsdm" if polarity == "n" else "psdm", -enclose, -enclose, length + enclose, across + enclose)
    if polarity == "n":
        enclose = rules.NWELL_ENCLOSE_HV_NTAP
        add("nwell", -enclose, -enclose, length + enclose, across + enclose)
    else:
        enclose = max(rules.HVI_ENCLOSE_DIFF, rules.snap_up((rules.HVI_WIDTH - across) / 2))
    add("hvi", -enclose, -enclose, length + enclose, across + enclose)
    return drawing


pmos = _template("pmos", lambda params: _draw_mos(params, "p"), ["diff", "poly", "npc"])
nmos = _template("nmos", lambda params: _draw_mos(params, "n"), ["diff", "poly", "npc"])
pmos_unit = _template("pmos_unit", lambda params: _draw_unit(params, "p"), ["diff", "poly", "npc"])
nmos_unit = _template("nmos_unit", lambda params: _draw_unit(params, "n"), ["diff", "poly", "npc"])
ntap = _template("ntap", lambda params: _draw_tap(params, "n"), ["tap"])
ptap = _template("ptap", lambda params: _draw_tap(params, "p"), ["tap"])
