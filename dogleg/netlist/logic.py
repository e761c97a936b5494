from dogleg.sizing.kit import NMOS, PMOS

LENGTH_UM = 0.5

ROWS = 4
COLUMNS = 4

# widths in um as (nmos, pmos), one finger each
INVERTER = (0.42, 0.84)
NOR2 = (0.42, 1.68)
NAND2 = (0.84, 0.84)
AOI21 = (0.84, 1.68)

# the row lines carry twice the fanout of the column lines, so their drivers are doubled
ROW_INVERTER = (0.84, 1.68)
COLUMN_INVERTER = INVERTER

# strong pull-down and weak series pull-up, so each switch gate falls before the other rises
DRIVER_INVERTER = (0.42, 0.84)
DRIVER_NOR2 = (1.68, 0.84)

# the middle node of an LSB chain drives one gate where a column line drives four, so three gate loads are added
LSB_LINE_LOADS = 3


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
    return {"logic": {
        "nmos": NMOS,
        "pmos": PMOS,
        "l_um": f"{LENGTH_UM:g}",
        "inverter": _size(INVERTER),
        "nor2": _size(NOR2),
        "nand2": _size(NAND2),
        "aoi21": _size(AOI21),
        "row_inverter": _size(ROW_INVERTER),
        "column_inverter": _size(COLUMN_INVERTER),
        "driver_inverter": _size(DRIVER_INVERTER),
        "driver_nor2": _size(DRIVER_NOR2),
        "lsb_line_loads": LSB_LINE_LOADS,
        "selects": select_gates(),
    }}
