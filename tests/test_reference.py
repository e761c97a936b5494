import numpy as np
import pytest

from dogleg.sizing import reference


def test_place_error_hand_value():
    # units at x = -1 and 1, the reference at x = 3, 1 % over 4: the reference reads 0.75 % high
    errors = reference.place_error(np.array([[-1.0, 0.0], [1.0, 0.0]]), np.array([[3.0, 0.0]]), 4.0)
    assert errors["linear_0"] == pytest.approx(-0.0075)
    assert errors["linear_90"] == pytest.approx(0.0)


def test_split_bank_cancels_the_linear_gradients():
    result = reference.study((23.43, 3.975), 8, 16, 10.0)
    places = result["places"]
    assert result["chosen"] == "above_and_below"
    assert all(abs(value) < 1e-12 for key, value in places["above_and_below"]["error_pct"].items() if key != "quadratic")
    # one block below the grid's centre: 1 % times (7.95 + 10 + 1.99) / 93.72 along y
    assert places["below_centre"]["error_pct"]["linear_90"] == pytest.approx(100 * 0.01 * 19.9375 / 93.72, rel=1e-9)
    assert places["one_end"]["worst_pct"] > places["below_centre"]["worst_pct"] > places["above_and_below"]["worst_pct"]


def test_bad_places_refused():
    with pytest.raises(reference.PlaceError, match="at least one"):
        reference.place_error(np.zeros((0, 2)), np.array([[0.0, 0.0]]), 4.0)
    with pytest.raises(reference.PlaceError, match="extent"):
        reference.place_error(np.array([[0.0, 0.0]]), np.array([[0.0, 1.0]]), 0.0)
