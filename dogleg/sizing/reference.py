import math

import numpy as np

from dogleg.sizing import order


# from the grid's edge to the reference's blocks: the dummy ring, both tie rings and, below, the steering bank
GAP_UM = 10.0


class PlaceError(ValueError):
    pass


def place_error(array_centres: np.ndarray, reference_centres: np.ndarray, extent: float) -> dict[str, float]:
    # full-scale error of a reference bank at reference_centres against the array's units, under each gradient:
    # full scale follows the array's mean unit over the reference's mean unit
    if len(array_centres) == 0 or len(reference_centres) == 0:
        raise PlaceError("the array and the reference need at least one place each")
    if not extent > 0:
        raise PlaceError(f"the extent must be positive, not {extent!r}")
    both = np.vstack([array_centres, reference_centres])
    fields = order.gradients(both, extent)
    count = len(array_centres)
    return {name: float(np.mean(field[:count]) - np.mean(field[count:])) for name, field in fields.items()}


def candidates(pitch, reference_units: int, cell_units: int, gap_um: float) -> dict[str, np.ndarray]:
    # places for the reference bank's units around the 4 x 4 block grid, its height one block and its
    # width the reference's share of a block, gap_um clear of the grid's edge
    pitch_x, pitch_y = pitch
    grid = order.GRID
    half_x, half_y = grid * pitch_x / 2, grid * pitch_y / 2
    width = pitch_x * reference_units / cell_units
    below = -half_y - gap_um - pitch_y / 2
    above = half_y + gap_um + pitch_y / 2
    beside = half_x + gap_um + width / 2
    return {
        "below_centre": np.array([[0.0, below]]),
        "above_and_below": np.array([[0.0, below], [0.0, above]]),
        "one_end": np.array([[beside, 0.0]]),
        "both_ends": np.array([[-beside, 0.0], [beside, 0.0]]),
    }


def study(pitch, reference_units: int, cell_units: int, gap_um: float) -> dict:
    array = order.block_centres(order.GRID, pitch)
    extent = order.GRID * max(pitch)
    results = {}
    for name, places in candidates(pitch, reference_units, cell_units, gap_um).items():
        errors = place_error(array, places, extent)
        worst = max(errors, key=lambda key: abs(errors[key]))
        results[name] = {"error_pct": {key: value * 100 for key, value in errors.items()}, "worst": worst,
                         "worst_pct": abs(errors[worst]) * 100}
    chosen = min(results, key=lambda name: (results[name]["worst_pct"], name))
    return {"pitch_um": list(pitch), "gap_um": gap_um, "places": results, "chosen": chosen,
            "chosen_worst_pct": results[chosen]["worst_pct"]}
