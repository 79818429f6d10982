import importlib.util
from pathlib import Path

import numpy as np
import pytest

from lugsail.measure import MeasureError

spec = importlib.util.spec_from_file_location("ring_bench", Path(__file__).resolve().parent.parent / "benches" / "ring.py")
ring = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ring)


def phase_edges(frequency, start, stop, order=range(8)):
    period = 1.0 / frequency
    edges = []
    for slot, phase in enumerate(order):
        edges.append(np.arange(start + slot * period / 8, stop, period))
    result = [None] * 8
    for slot, phase in enumerate(order):
        result[phase] = edges[slot]
    return result


def test_band_frequency_of_a_known_ring():
    edges = phase_edges(4.0e9, 0.0, 3e-9)
    assert ring.band_frequency(edges, 0.0, 3e-9) == pytest.approx(4.0e9, rel=1e-9)
    edges = phase_edges(2.0e9, 0.0, 3e-9)
    assert ring.band_frequency(edges, 0.0, 3e-9) == pytest.approx(2.0e9, rel=1e-9)


def test_band_frequency_refuses_phases_out_of_order():
    edges = phase_edges(4.0e9, 0.0, 3e-9, order=[0, 1, 2, 3, 5, 4, 6, 7])
    with pytest.raises(MeasureError):
        ring.band_frequency(edges, 0.0, 3e-9)
    with pytest.raises(MeasureError):
        ring.band_frequency([np.array([])] * 8, 0.0, 3e-9)


def test_restart_in_differential_mode():
    p0 = np.arange(0.5e-9, 4e-9, 250e-12)
    delay, differential = ring.restart_time(0.2e-9, p0, p0 + 125e-12)
    assert delay == pytest.approx(0.3e-9)
    assert differential


def test_restart_in_common_mode_fails():
    p0 = np.arange(0.5e-9, 4e-9, 250e-12)
    assert not ring.restart_time(0.2e-9, p0, p0 + 10e-12)[1]
    assert not ring.restart_time(0.2e-9, p0 + 3e-9, p0 + 3.125e-9)[1]
    assert ring.restart_time(0.2e-9, p0[:2], p0[:2] + 125e-12) == (None, False)


def test_band_in_use_takes_the_band_nearest_the_window_middle():
    spans = [(3.0e9, 3.3e9), (3.15e9, 3.45e9), (3.3e9, 3.6e9)]
    assert ring.band_in_use(spans, 3.3e9) == 1
    assert ring.band_in_use(spans, 3.05e9) == 0
    assert ring.band_in_use(list(reversed(spans)), 3.05e9) == 2
    with pytest.raises(MeasureError):
        ring.band_in_use(spans, 4.0e9)


def test_settling_grows_with_the_band_step():
    first = ring.settling(None, (0, 0.25))
    assert first == pytest.approx(ring.RELEASE + 2 * ring.SETTLE + ring.BIAS_START)
    control = ring.settling((3, 0.25), (3, 0.27))
    low_bit = ring.settling((2, 0.25), (3, 0.25))
    high_bit = ring.settling((3, 0.25), (11, 0.25))
    many_bits = ring.settling((0, 0.25), (15, 0.25))
    assert control == pytest.approx(ring.SETTLE)
    assert control < low_bit < high_bit < many_bits
    assert ring.settling((3, 0.25), (3, 0.45)) > control


def test_schedule_places_segments_end_to_end():
    points = [(0, 0.25), (1, 0.25), (1, 0.45)]
    segments, stop = ring.schedule(points, 0.3e-9)
    assert [segment[2:] for segment in segments] == points
    for (start, settle, *_), (next_start, *_) in zip(segments, segments[1:]):
        assert next_start == pytest.approx(start + settle + 0.3e-9)
    assert stop == pytest.approx(segments[-1][0] + segments[-1][1] + 0.3e-9)
