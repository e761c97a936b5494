LSB_CELLS = (8, 4, 2, 1)


class OrderError(ValueError):
    pass


def reference_rows(sizing):
    """How many dac8_reference_row cells the reference bank takes, and the units in each. A cell holds as many
    units as a block's row, so that the cells stand side by side over whole block columns, centred on the grid."""
    from dogleg.layout.cells import arrangement

    try:
        cell_units = int(sizing["cell_units"])
        reference_units = int(sizing["bias"]["reference_units"])
    except (KeyError, TypeError, ValueError) as error:
        raise OrderError(f"sizing entries 'cell_units' and 'bias.reference_units' are missing or garbled ({error!r})") from error
    if cell_units < 1 or reference_units < 1:
        raise OrderError(f"{cell_units} units a cell and {reference_units} reference units: both must be at least 1")
    columns = arrangement(cell_units)[1]
    rows, left = divmod(reference_units, columns)
    if left or rows > 4 or rows % 2:
        raise OrderError(f"{reference_units} reference units do not fill an even number of block rows of {columns} "
                         "units, at most 4, centred over the grid's 4 block columns")
    return rows, columns


def values(sizing):
    try:
        order = sizing["msb_order"]
        blocks = order["msb_blocks"]
    except (KeyError, TypeError) as error:
        raise OrderError(f"sizing entry 'msb_order' is missing or garbled ({error!r}); run `dogleg size`") from error
    if sorted(map(tuple, blocks + [order["lsb_block"]])) != [(row, column) for row in range(4) for column in range(4)]:
        raise OrderError("sizing entry 'msb_order' does not place 15 MSB blocks and the LSB block on the 4 x 4 grid once each")
    rows, units = reference_rows(sizing)
    return {
        "reference_rows": rows,
        "reference_row_units": units,
        "msb_cells": len(blocks),
        "msb_blocks": [{"row": row, "column": column, "select": select} for select, (row, column) in enumerate(blocks)],
        "lsb_cells": LSB_CELLS,
        "lsb_block": [{"size": size, "bit": bit} for bit, size in zip((3, 2, 1, 0), LSB_CELLS)],
        "lsb_place": {"row": order["lsb_block"][0], "column": order["lsb_block"][1]},
    }
