from dogleg.netlist.render import SizingError
from dogleg.sizing.kit import NMOS, PMOS

LENGTH_UM = 0.5

ROWS = 4
COLUMNS = 4

# widths in um as (nmos, pmos), one finger each
INVERTER = (0.42, 0.84)
NOR2 = (0.42, 1.68)
NAND2 = (0.84, 0.84)
AOI21 = (0.84, 1.68)

# the row lines carry twice the fanout of the column lines, so their drivers are doubled; the column lines
# and the switch driver's inverters use the plain inverter
ROW_INVERTER = (0.84, 1.68)

# strong pull-down and weak series pull-up, so each switch gate falls before the other rises
DRIVER_NOR2 = (1.68, 0.84)

# the middle node of an LSB chain drives one gate where a column line drives four, so three gate loads are added
LSB_LINE_LOADS = 3


# the drawn logic cells and the gates that each one draws
CELLS = {
    "logic_inv": INVERTER,
    "logic_inv2": ROW_INVERTER,
    "logic_nand2": NAND2,
    "logic_nor2": NOR2,
    "logic_nor2_driver": DRIVER_NOR2,
    "logic_aoi21": AOI21,
    "logic_load": AOI21,
}


class LogicSizeError(SizingError):
    pass


def sizing_entry():
    """The logic widths that the sizer writes into sizing.json, by drawn cell."""
    return {"l_um": LENGTH_UM, "cells": {name: list(widths) for name, widths in CELLS.items()},
            "note": "fixed widths: row lines doubled for their fanout, the switch driver's nor2 strong down and "
                    "weak up so that each switch gate falls before the other rises"}


def sizes(sizing):
    """The (nmos, pmos) widths of every logic cell and the gate length from sizing.json, or the fixed ones
    where no sizing is given."""
    if sizing is None:
        return dict(CELLS), LENGTH_UM
    try:
        entry = sizing["logic"]
        length = float(entry["l_um"])
        found = {name: tuple(float(value) for value in entry["cells"][name]) for name in CELLS}
    except (KeyError, TypeError, ValueError) as error:
        raise LogicSizeError(f"sizing entry 'logic' is missing or garbled ({error!r}); run `dogleg size`") from None
    for name, widths in found.items():
        if len(widths) != 2 or not all(0.42 <= value < 100 for value in widths):
            raise LogicSizeError(f"sizing entry logic.cells.{name} = {list(widths)} is not an nmos and a pmos width "
                                 "of at least 0.42 um")
    if not 0.5 <= length < 100:
        raise LogicSizeError(f"sizing entry logic.l_um = {length} is below the kit's 0.5 um")
    return found, length


def _size(widths):
    nmos, pmos = widths
    return {"n": f"{nmos:g}", "p": f"{pmos:g}"}


def select_gates():
    # R0 is always high, R4 and C4 always low
    def row(index):
        return {0: "AVDD", ROWS: "AVSS"}.get(index, f"R{index}")

    def column(index):
        return "AVSS" if index == COLUMNS else f"C{index}"

    gates = []
    for i in range(ROWS):
        for j in range(COLUMNS):
            k = COLUMNS * i + j

            # the last grid position holds the LSB cells
            if k == ROWS * COLUMNS - 1:
                continue
            gates.append({"index": k, "row": row(i), "column": column(j + 1), "row_above": row(i + 1)})
    return gates


def values(sizing):
    cells, length = sizes(sizing)
    return {"logic": {
        "nmos": NMOS,
        "pmos": PMOS,
        "l_um": f"{length:g}",
        "inverter": _size(cells["logic_inv"]),
        "nor2": _size(cells["logic_nor2"]),
        "nand2": _size(cells["logic_nand2"]),
        "aoi21": _size(cells["logic_aoi21"]),
        "load": _size(cells["logic_load"]),
        "row_inverter": _size(cells["logic_inv2"]),
        "column_inverter": _size(cells["logic_inv"]),
        "driver_inverter": _size(cells["logic_inv"]),
        "driver_nor2": _size(cells["logic_nor2_driver"]),
        "lsb_line_loads": LSB_LINE_LOADS,
        "selects": select_gates(),
    }}
