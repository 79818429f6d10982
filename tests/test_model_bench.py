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


def test_cpu_seconds_adds_every_run(tmp_path):
    for name, seconds in (("one", 12.5), ("two", 30.0)):
        (tmp_path / f"{name}.sp").write_text("* deck\n")
        (tmp_path / f"{name}.log").write_text(f"Total elapsed time (seconds) = {seconds} \n")
    (tmp_path / "notes.log").write_text("not an ngspice log\n")
    assert model.cpu_seconds(tmp_path) == pytest.approx(42.5)


def test_cpu_seconds_refuses_a_log_without_its_time(tmp_path):
    (tmp_path / "one.sp").write_text("* deck\n")
    (tmp_path / "one.log").write_text("Total analysis time (seconds) = 3\n")
    with pytest.raises(SimulationError):
        model.cpu_seconds(tmp_path)
