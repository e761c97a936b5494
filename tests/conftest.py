from pathlib import Path

import pytest

from dogleg.sizing import bias, budget, spec

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def dac8_spec():
    return spec.load_spec(ROOT / "designs" / "dac8.toml", ROOT / "signoff")


@pytest.fixture(scope="session")
def dac8_design(dac8_spec):
    return spec.design_from_spec(dac8_spec)


@pytest.fixture(scope="session")
def dac8_budget(dac8_spec):
    return budget.budget_from_spec(dac8_spec)


@pytest.fixture(scope="session")
def dac8_bias(dac8_spec):
    return bias.bias_design_from_spec(dac8_spec)


@pytest.fixture(scope="session")
def dac8_corners(dac8_design):
    return {corner.name: corner for corner in dac8_design.corners}
