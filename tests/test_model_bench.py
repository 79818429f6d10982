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


def test_band_tables_at_both_range_ends_and_near_the_corner():
    assert model.side_temperatures(25) == {"cold": -40, "near": 45, "hot": 125}
    assert model.side_temperatures(125) == {"cold": -40, "near": 105, "hot": 125}
    assert model.side_temperatures(-40) == {"cold": -40, "near": -20, "hot": 125}


def test_drift_figures_of_a_held_lock_and_of_a_band_step():
    held = {"drift_locked": 1, "drift_band_steps": 0, "drift_end_lock": 1}
    assert model.drift_figures("cold_to_hot", held) == [
        "drift_lock_cold_to_hot = 1", "drift_band_steps_cold_to_hot = 0", "drift_end_lock_cold_to_hot = 1"]
    stepped = {"drift_locked": 0, "drift_lost_c": 72.14, "drift_band_steps": 2, "drift_relock_s": 1.2e-6,
               "drift_end_lock": 1}
    assert model.drift_figures("hot_to_cold", stepped) == [
        "drift_lock_hot_to_cold = 0", "drift_lost_hot_to_cold_c = 72.1", "drift_band_steps_hot_to_cold = 2",
        "drift_relock_hot_to_cold_us = 1.200", "drift_end_lock_hot_to_cold = 1"]


def test_a_standby_drift_case_reports_no_held_lock():
    figures = {"drift_locked": 0, "drift_band_steps": 3, "drift_relock_s": 10.184e-6, "drift_end_lock": 1}
    assert model.drift_figures("standby_hot_to_cold", figures, standby=True) == [
        "drift_band_steps_standby_hot_to_cold = 3", "drift_relock_standby_hot_to_cold_us = 10.184",
        "drift_end_lock_standby_hot_to_cold = 1"]
