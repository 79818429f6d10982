import importlib.util
from pathlib import Path

import numpy as np
import pytest

from lugsail.measure import MeasureError

spec = importlib.util.spec_from_file_location("ring_bench", Path(__file__).resolve().parent.parent / "benches" / "ring.py")
ring = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ring)


def uneven(frequency, stop, shift):
    """Eight phases at frequency with p3 late by shift."""
    period = 1.0 / frequency
    return [np.arange(phase * period / 8 + (shift if phase == 3 else 0.0), stop, period) for phase in range(8)]


def test_whole_periods_ignore_uneven_spacing():
    edges = uneven(3.0e9, 3e-9, 2e-12)
    start, stop = 0.126e-9, 0.79e-9
    assert ring.band_frequency(edges, start, stop, whole=True) == pytest.approx(3.0e9, rel=1e-9)
    assert abs(ring.band_frequency(edges, start, stop) / 3.0e9 - 1) > 1e-3


def test_whole_periods_need_one_period():
    edges = uneven(3.0e9, 3e-9, 0.0)
    with pytest.raises(MeasureError):
        ring.band_frequency(edges, 0.0, 0.3e-9, whole=True)
    assert ring.band_frequency(edges, 0.0, 0.3e-9) == pytest.approx(3.0e9, rel=1e-9)


def test_mismatch_window_holds_a_period_of_the_slowest_band():
    assert ring.MEASURE_MISMATCH - 4 * ring.EDGE > 1.125 / 1.96e9
