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
