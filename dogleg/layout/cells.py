import math
from pathlib import Path

import numpy as np
from laygo2.object.database import Design, Library
from laygo2.object.physical import Rect
from laygo2.util import transform

from dogleg.layout import gds, grids, rules, templates
from dogleg.layout.rules import LayoutRuleError

LIBRARY = "dac8"
CELLS = ("dac8_block", "dac8_steer")
MARGIN = max(rules.NWELL_ENCLOSE_HV_PDIFF, rules.NWELL_ENCLOSE_HV_NTAP)
TAP_WIDTH = rules.LICON + 2 * rules.LICON_DIFF_ENCLOSE_ONE
# a well tie carries no current, so an mcon at every other place is plenty
TAP_STRAP_PITCH = 2 * (rules.MCON + rules.MCON_SPACE)


class SizingError(ValueError):
    pass


def _device(sizing, key, with_fingers):
    try:
        entry = sizing[key]
        if not isinstance(entry, dict):
            raise TypeError(f"expected a table, got {type(entry).__name__}")
        width, length = float(entry["w_um"]), float(entry["l_um"])
        fingers = int(entry["fingers"]) if with_fingers else 1
        if with_fingers and fingers != float(entry["fingers"]):
            raise ValueError(f"fingers {entry['fingers']!r} is not a whole number")
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"sizing entry '{key}' is missing or garbled ({error!r})") from error
    if not (math.isfinite(width) and math.isfinite(length)) or fingers < 1:
        raise SizingError(f"sizing entry '{key}' holds no usable size ({entry!r})")
    finger = width / fingers
    try:
        finger_nm, length_nm = rules.to_nm(round(finger, 6), f"{key} finger width"), rules.to_nm(length, f"{key} length")
        templates.check_device(finger_nm, length_nm, fingers)
    except LayoutRuleError as error:
        raise LayoutRuleError(f"sizing entry '{key}': {error}") from error
    return {"w": finger_nm, "l": length_nm, "fingers": fingers}


def parse_sizing(sizing):
    if not isinstance(sizing, dict):
        raise SizingError(f"sizing must be a table, not {type(sizing).__name__}")
    try:
        units = int(sizing["cell_units"])
        if units != float(sizing["cell_units"]) or units < 1:
            raise ValueError(f"{sizing['cell_units']!r} is not a positive whole number")
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"sizing entry 'cell_units' is missing or garbled ({error!r})") from error
    return {"units": units, "unit": _device(sizing, "unit", False),
            "cascode": _device(sizing, "cascode", True), "switch": _device(sizing, "switch", True)}


def arrangement(units):
    """(rows, columns) of the unit array, as square as the unit count allows."""
    columns = min((count for count in range(1, units + 1) if units % count == 0),
                  key=lambda count: (abs(count - math.sqrt(units)), -count))
    return units // columns, columns


class _Cell:
    """A laygo2 design with the small helpers that both cells share."""

    def __init__(self, name):
        self.design = Design(name=name, libname=LIBRARY)
        self.placement = grids.placement()

    def place(self, template, params, anchor, at, transform_name="R0", name=None):
        """Place so that the template pin anchor's lower left corner (before the transform) lands on at."""
        instance = template.generate(name=name, params=params, transform=transform_name)
        corner = np.sort(template.pins(params)[anchor].xy, axis=0)[0]
        origin = np.asarray(at) - transform.Mt(transform_name) @ corner
        if np.any(origin % rules.GRID):
            raise LayoutRuleError(f"{name} would land off the {rules.GRID} nm grid at {origin.tolist()}")
        return self.design.place(instance, self.placement, mn=(origin // rules.GRID).tolist())

    def rect(self, layer, x0, y0, x1, y1):
        self.design.append(Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"]))

    def wire(self, grid, start, stop, area=0):
        """A straight wire on grid between two (column, track) points, lengthened to the minimum area."""
        wire = self.design.route(grid=grid, mn=[list(start), list(stop)])
        (x0, y0), (x1, y1) = np.sort(wire.xy, axis=0)
        if y0 == y1:
            width, length = 2 * wire.vextension, x1 - x0 + 2 * wire.hextension
            if width * length < area:
                wire.hextension += rules.snap_up((area / width - length) / 2)
        else:
            width, length = 2 * wire.hextension, y1 - y0 + 2 * wire.vextension
            if width * length < area:
                wire.vextension += rules.snap_up((area / width - length) / 2)
        return wire

    def vias(self, grid, points, params=None):
        for point in points:
            self.design.via(grid=grid, mn=list(point), params=params)

    def label(self, grid, net, start, stop):
        name = net if net not in self.design.pins else f"{net}_{len(self.design.pins)}"
        self.design.pin(name=name, grid=grid, mn=np.array([list(start), list(stop)]), netname=net)

    def tap_row(self, x0, x1, y0, name):
        """A horizontal ntap from x0 to x1, strapped on met1 and labelled AVDD."""
        tap = self.place(templates.ntap, {"length": x1 - x0, "width": TAP_WIDTH}, "area", (x0, y0), name=name)
        (li_x0, li_y0), (li_x1, li_y1) = _pin_box(tap, "tap")
        columns = grids.uniform(li_x0 + rules.MCON // 2, li_x1 - rules.MCON // 2, TAP_STRAP_PITCH)
        metal = grids.li1_met1(columns, [(li_y0 + li_y1) // 2])
        self.vias(metal, [(index, 0) for index in range(len(columns))])
        self.wire(metal, (0, 0), (len(columns) - 1, 0), rules.MET1_AREA)
        self.label(metal, "AVDD", (0, 0), (len(columns) - 1, 0))
        return tap


def _pin_box(instance, name):
    return np.sort(instance.pins[name].xy, axis=0)


def _centre(instance, name, axis):
    return int(np.mean(_pin_box(instance, name)[:, axis]))


def _index(grid, x=None, y=None):
    """The abstract index of an exact physical track."""
    if x is not None:
        return int(np.flatnonzero(grid.vgrid.elements == x)[0])
    return int(np.flatnonzero(grid.hgrid.elements == y)[0])


def _contact_centre(w):
    rows = rules.contact_row(w, rules.LICON_DIFF_ENCLOSE_ONE)
    return (rows[0] + rows[-1] + rules.LICON) // 2


def _tap_clearance():
    """Space from the top of a gate head's contacts to an ntap row beside it."""
    cut = rules.contact_row(TAP_WIDTH, rules.LICON_DIFF_ENCLOSE_ONE)[0]
    strap = rules.MCON // 2 + rules.MET1_ENCLOSE_MCON
    return max(rules.POLYCON_DIFF_SPACE,
               rules.LICON_POLY_ENCLOSE + rules.POLY_TAP_SPACE,
               rules.NPC_ENCLOSE_POLYCON + rules.LICON_NPC_SPACE - cut,
               rules.LI_SPACE - cut,
               rules.MET1_SPACE + 2 * strap - rules.LICON - cut)


def _latchup_reach():
    """Farthest p-diffusion edge from the nearest ntap edge, kept inside LU.3 with a contact to spare."""
    return rules.LATCHUP_TAP_REACH - rules.LICON


def row_plan(unit):
    """The first unit row over the ntap row, the row pitch, and the poly space split between two rows."""
    first_row = MARGIN + TAP_WIDTH + rules.DIFF_TAP_SPACE
    shared = rules.snap_up(rules.DIFF_SPACE_HV / 2)
    return first_row, unit["w"] + rules.DIFF_SPACE_HV, (shared, rules.DIFF_SPACE_HV - shared)


def block(size):
    """dac8_block: the unit sources in rows that share their gates, over an ntap row that their sources reach in li1."""
    rows, _ = arrangement(size["units"])
    return _unit_rows(size, "dac8_block", rows, "DRAIN", "VBP")


def reference_row(size):
    """dac8_reference_row: one row of a block's units for the reference bank, drawn as a dummy row is, so that it
    takes a dummy row's place over the grid, with its drains on REFDRAIN and its gates on IREF."""
    return _unit_rows(size, "dac8_reference_row", 1, "REFDRAIN", "IREF")


def row_centres(size):
    """The centre of each unit's gate in one row of _unit_rows, in nm from the cell's origin."""
    unit = size["unit"]
    _, columns = arrangement(size["units"])
    plan = templates.mos_geometry(unit["w"], unit["l"], columns)
    first_row, _, _ = row_plan(unit)
    return [(MARGIN + gate + unit["l"] // 2, first_row + unit["w"] // 2) for gate in plan["gates"]]


def _unit_rows(size, name, rows, drain, gate):
    unit = size["unit"]
    _, columns = arrangement(size["units"])
    plan = templates.mos_geometry(unit["w"], unit["l"], columns)
    cell = _Cell(name)
    x0 = tap_y0 = MARGIN
    x1 = x0 + plan["width"]
    first_row, row_pitch, shared = row_plan(unit)

    # unit rows, gates joined from row to row
    devices = []
    for row in range(rows):
        params = {"w": unit["w"], "l": unit["l"], "fingers": columns,
                  "head": "top" if row == rows - 1 else None,
                  "endcap": (rules.POLY_ENDCAP if row == 0 else shared[1], shared[0])}
        devices.append(cell.place(templates.pmos, params, "diff", (x0, first_row + row * row_pitch), name=f"row{row}"))
    top = devices[-1]
    diff_top = _pin_box(top, "diff")[1][1]
    ntap = cell.tap_row(x0, x1, tap_y0, "ntap")
    taps = [ntap]
    if diff_top - (tap_y0 + TAP_WIDTH) > _latchup_reach():
        taps.append(cell.tap_row(x0, x1, _pin_box(top, "g")[1][1] + _tap_clearance(), "ntap_top"))

    # tracks
    centres = [_pin_box(device, "diff")[0][1] + _contact_centre(unit["w"]) for device in devices]
    tap_track = _centre(ntap, "tap", 1)
    gate_track = _centre(top, "g", 1)
    source_columns = [x0 + x for x in plan["columns"][0::2]]
    drain_columns = [x0 + x for x in plan["columns"][1::2]]
    gate_columns = [_centre(top, f"g{index}", 0) for index in range(columns)]
    metal = grids.li1_met1(source_columns + drain_columns + gate_columns, [tap_track, gate_track] + centres)

    def at(x, y):
        return _index(metal, x=x), _index(metal, y=y)

    # sources down to the ntap in li1, drains and gates joined on met1
    drain_track = centres[len(centres) // 2]
    for x in source_columns:
        cell.wire(metal, at(x, tap_track), at(x, centres[-1]))
    if rows > 1:
        for x in drain_columns:
            cell.wire(metal, at(x, centres[0]), at(x, centres[-1]))
    cell.vias(metal, [at(x, drain_track) for x in drain_columns])
    cell.vias(metal, [at(x, gate_track) for x in gate_columns])
    cell.wire(metal, at(drain_columns[0], drain_track), at(drain_columns[-1], drain_track), rules.MET1_AREA)
    cell.wire(metal, at(gate_columns[0], gate_track), at(gate_columns[-1], gate_track), rules.MET1_AREA)
    cell.label(metal, drain, at(drain_columns[0], drain_track), at(drain_columns[-1], drain_track))
    cell.label(metal, gate, at(gate_columns[0], gate_track), at(gate_columns[-1], gate_track))

    # one implant, well and thick oxide over all rows
    enclose = rules.SDM_ENCLOSE_DIFF
    cell.rect("psdm", x0 - enclose, tap_y0 + TAP_WIDTH + enclose, x1 + enclose, diff_top + enclose)
    well_top = max(diff_top, _pin_box(taps[-1], "area")[1][1]) + MARGIN
    for layer in ("nwell", "hvi"):
        cell.rect(layer, x0 - MARGIN, tap_y0 - MARGIN, x1 + MARGIN, well_top)
    return cell.design


def steer(size):
    """dac8_steer, drawn to one slot of the steering bank under the block column."""
    from dogleg.layout import steering

    return steering.steer(size)


def _sorted_pin(template, params, name):
    return np.sort(template.pins(params)[name].xy, axis=0)


def _extent(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return round(x1 - x0, 3), round(y1 - y0, 3)


def write_all(sizing, out_dir):
    """Draw both cells for a sizing table and write out_dir/CELL.gds for each."""
    size = parse_sizing(sizing)
    out_dir = Path(out_dir)
    library = Library(name=LIBRARY)
    library.append([block(size), steer(size)])
    report = {}
    for name in CELLS:
        design = library[name]
        path = gds.export([design], out_dir / f"{name}.gds")
        width, height = _extent(gds.library([design]).cells[0])
        report[name] = {"gds": str(path), "width_um": width, "height_um": height,
                                   "area_um2": round(width * height, 3)}
    return report
