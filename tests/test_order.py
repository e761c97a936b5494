import numpy as np
import pytest

from dogleg.sizing import order


def test_sequential_order_under_a_linear_gradient_hand_value():
    # blocks 1..15 in raster order under a gradient along x: the walk bows by a known amount
    centres = order.block_centres()
    field = centres[:, 0] * 0.01 / 4
    blocks = list(range(1, 16))
    errors = np.array([field[block] for block in blocks]) * 16
    walk = np.concatenate([[0.0], np.cumsum(errors)])
    line = np.linspace(0, walk[-1], 16)
    assert order.msb_inl(blocks, field, 16) == pytest.approx(np.max(np.abs(walk - line)))
    # steps of -0.06, -0.02, 0.02, 0.06 LSB along each row; after block 13 the walk is 0.072 below the line
    assert order.msb_inl(blocks, field, 16) == pytest.approx(0.072, abs=1e-9)


def test_worst_gradient_picked_in_both_orders():
    fields = {"small": np.full(16, 1e-4), "large": np.array([1e-3 * (k % 2) for k in range(16)])}
    blocks = list(range(1, 16))
    assert order.worst_inl(blocks, fields, 16)[0] == "large"
    assert order.worst_inl(blocks, dict(reversed(list(fields.items()))), 16)[0] == "large"


def test_chosen_order_is_fixed_and_beats_raster_order():
    first = order.choose_order(16)
    second = order.choose_order(16)
    assert first["msb_blocks"] == second["msb_blocks"]
    assert sorted(map(tuple, first["msb_blocks"] + [first["lsb_block"]])) == [(r, c) for r in range(4) for c in range(4)]
    assert first["worst_inl_lsb"] < first["sequential_worst_inl_lsb"] / 3


def test_block_off_the_grid_refused():
    with pytest.raises(order.OrderError, match="not on the 4 x 4 grid"):
        order.choose_order(16, lsb_block=16)


def test_flat_array_gradients_per_um_in_both_directions():
    # blocks 23.4 um wide and 4 um high: a gradient along x spans 1 %, one along y 16 / 93.6 of it
    centres = order.block_centres(4, (23.4, 4.0))
    fields = order.gradients(centres, 4 * 23.4)
    along, across = fields["linear_0"], fields["linear_90"]
    assert along.max() - along.min() == pytest.approx(0.01 * 3 / 4, rel=1e-12)
    assert across.max() - across.min() == pytest.approx(0.01 * 3 * 4.0 / 93.6, rel=1e-12)


def test_flat_order_differs_from_the_square_one_and_is_fixed():
    square = order.choose_order(16)
    flat = order.choose_order(16, pitch=(23.4, 4.0))
    assert flat["pitch_um"] == [23.4, 4.0]
    assert flat["msb_blocks"] == order.choose_order(16, pitch=(23.4, 4.0))["msb_blocks"]
    # four columns share each x, so a gradient along the array leaves less to cancel than on a square grid
    assert flat["worst_gradient"] == "linear_0"
    assert flat["worst_inl_lsb"] < flat["sequential_worst_inl_lsb"] / 2
    assert flat["msb_blocks"] != square["msb_blocks"]


@pytest.mark.parametrize("pitch", [(0.0, 4.0), (23.4, -1.0)])
def test_bad_pitch_refused(pitch):
    with pytest.raises(order.OrderError, match="pitch"):
        order.block_centres(4, pitch)
