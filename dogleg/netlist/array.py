LSB_CELLS = (8, 4, 2, 1)


class OrderError(ValueError):
    pass


def values(sizing):
    try:
        order = sizing["msb_order"]
        blocks = order["msb_blocks"]
    except (KeyError, TypeError) as error:
        raise OrderError(f"sizing entry 'msb_order' is missing or garbled ({error!r}); run `dogleg size`") from error
    if sorted(map(tuple, blocks + [order["lsb_block"]])) != [(row, column) for row in range(4) for column in range(4)]:
        raise OrderError("sizing entry 'msb_order' does not place 15 MSB blocks and the LSB block on the 4 x 4 grid once each")
    return {
        "msb_cells": len(blocks),
        "msb_blocks": [{"row": row, "column": column, "select": select} for select, (row, column) in enumerate(blocks)],
        "lsb_cells": LSB_CELLS,
        "lsb_block": [{"size": size, "bit": bit} for bit, size in zip((3, 2, 1, 0), LSB_CELLS)],
        "lsb_place": {"row": order["lsb_block"][0], "column": order["lsb_block"][1]},
    }
