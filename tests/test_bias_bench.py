import importlib.util
from pathlib import Path

import pytest

from lugsail.measure import MeasureError

spec = importlib.util.spec_from_file_location("bias_bench", Path(__file__).resolve().parent.parent / "benches" / "bias.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_the_output_pair_adds_to_the_bias_current():
    assert bench.output_current([-6.5e-6, -6.7e-6]) == pytest.approx(13.2e-6)
    assert bench.output_current([-6.7e-6, -6.5e-6]) == pytest.approx(13.2e-6)


def test_a_device_that_sinks_or_a_missing_current_fails():
    with pytest.raises(MeasureError):
        bench.output_current([6.5e-6, -6.7e-6])
    with pytest.raises(MeasureError):
        bench.output_current([-6.5e-6])
    with pytest.raises(MeasureError):
        bench.output_current([-6.5e-6, float("nan")])


def test_a_shorter_case_keeps_its_step_and_caps_its_points(monkeypatch):
    runs = []
    monkeypatch.setattr(bench.seeds, "run_transient", lambda body, folder, name, stop, tmax, steps, *rest: runs.append(
        (name, stop, tmax, steps)))
    bench.case("run", "bias_enable", "vdd", "vdd", "")
    bench.case("run", "bias_enable", "vdd", "vdd", "", stop=30e-9)
    assert runs[0] == ("bias_enable", bench.STOP, bench.TMAX, pytest.approx(4 * bench.STOP / bench.TMAX))
    assert runs[1] == ("bias_enable", 30e-9, bench.TMAX, pytest.approx(4 * 30e-9 / bench.TMAX))
