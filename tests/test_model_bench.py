import importlib.util
from pathlib import Path

import pytest

from lugsail.spice import SimulationError

spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parent.parent / "benches" / "model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)


def test_least_margin_bandwidth_in_both_orders():
    assert model.least_margin_bandwidth([6e6, 13e6]) == 6e6
    assert model.least_margin_bandwidth([13e6, 6e6]) == 6e6
    assert model.least_margin_bandwidth([14.5e6, 5.8e6]) == 14.5e6
    assert model.least_margin_bandwidth([5.8e6, 14.5e6]) == 14.5e6
    assert model.least_margin_bandwidth([5.5e6, 13e6]) == 5.5e6
    assert model.least_margin_bandwidth([16e6, 4.5e6]) == 16e6


def test_drift_goes_toward_the_other_end():
    assert model.other_temperature(125) == 105
    assert model.other_temperature(-40) == -20
    assert model.other_temperature(25) == 45
