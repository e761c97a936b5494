import math

import numpy as np

GRID = 4
SEED = 2001
STARTS = 20
SWAPS = 1000
# relative error of a unit across the whole array, edge to edge
GRADIENT = 0.01


class OrderError(ValueError):
    pass


def block_centres(grid: int = GRID, pitch=(1.0, 1.0)) -> np.ndarray:
    # block centres about the array's centre, on the drawn pitch (x, y)
    pitch_x, pitch_y = (float(value) for value in pitch)
    if not (pitch_x > 0 and pitch_y > 0):
        raise OrderError(f"the block pitch must be positive, not {pitch!r}")
    steps = np.arange(grid) + 0.5 - grid / 2
    return np.array([(x * pitch_x, y * pitch_y) for y in steps for x in steps])


def gradients(centres: np.ndarray, extent: float) -> dict[str, np.ndarray]:
    # one gradient per um in every direction, GRADIENT over the array's longer side, so that a
    # gradient along a flat array moves its blocks more than one across it
    x, y = centres[:, 0], centres[:, 1]
    fields = {}
    for degrees in (0, 45, 90, 135):
        angle = math.radians(degrees)
        fields[f"linear_{degrees}"] = (x * math.cos(angle) + y * math.sin(angle)) * GRADIENT / extent
    radius = (x**2 + y**2) / (extent / 2) ** 2
    fields["quadratic"] = (radius - radius.mean()) * GRADIENT / 2
    return fields


def msb_inl(order, field: np.ndarray, cell_units: int) -> float:
    # largest |INL| in LSB at the MSB steps, against the endpoint line of the MSB blocks
    errors = np.array([field[block] for block in order]) * cell_units
    walk = np.concatenate([[0.0], np.cumsum(errors)])
    line = np.linspace(0.0, walk[-1], len(walk))
    return float(np.max(np.abs(walk - line)))


def worst_inl(order, fields: dict, cell_units: int) -> tuple[str, float]:
    scores = {name: msb_inl(order, field, cell_units) for name, field in fields.items()}
    name = max(scores, key=scores.get)
    return name, scores[name]


def choose_order(cell_units: int, seed: int = SEED, lsb_block: int | None = None, pitch=(1.0, 1.0)) -> dict:
    centres = block_centres(GRID, pitch)
    fields = gradients(centres, GRID * max(pitch))
    blocks = list(range(GRID * GRID))
    if lsb_block is None:
        # the LSB block sits at a corner, so the MSB blocks keep the symmetric middle
        lsb_block = 0
    if lsb_block not in blocks:
        raise OrderError(f"block {lsb_block} is not on the {GRID} x {GRID} grid")
    msb_blocks = [block for block in blocks if block != lsb_block]

    # random starts, then pairwise swaps that lower the worst gradient's INL
    generator = np.random.default_rng(seed)
    best_order, best_score = None, math.inf
    for _ in range(STARTS):
        order = list(generator.permutation(msb_blocks))
        score = worst_inl(order, fields, cell_units)[1]
        for _ in range(SWAPS):
            first, second = generator.integers(len(order), size=2)
            order[first], order[second] = order[second], order[first]
            trial = worst_inl(order, fields, cell_units)[1]
            if trial <= score:
                score = trial
            else:
                order[first], order[second] = order[second], order[first]
        if score < best_score:
            best_order, best_score = list(order), score

    sequential = worst_inl(msb_blocks, fields, cell_units)
    worst = worst_inl(best_order, fields, cell_units)
    return {
        "grid": GRID,
        "seed": seed,
        "gradient_edge_to_edge": GRADIENT,
        "pitch_um": [float(value) for value in pitch],
        "lsb_block": [lsb_block // GRID, lsb_block % GRID],
        "msb_blocks": [[int(block) // GRID, int(block) % GRID] for block in best_order],
        "worst_gradient": worst[0],
        "worst_inl_lsb": worst[1],
        "sequential_worst_gradient": sequential[0],
        "sequential_worst_inl_lsb": sequential[1],
        "inl_by_gradient_lsb": {name: msb_inl(best_order, field, cell_units) for name, field in fields.items()},
    }
