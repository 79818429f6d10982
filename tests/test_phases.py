import numpy as np
import pytest

from lugsail import phases
from lugsail.measure import MeasureError

PERIOD = 1 / 3.5e9


def ring(shifts=None, periods=6, start=0.1e-9, growth=None):
    """Edges of eight ideal phases, phase k shifted by shifts[k] and by growth[k] more each period."""
    shifts = shifts or {}
    growth = growth or {}
    edges = []
    for phase in range(8):
        count = np.arange(periods)
        edges.append(start + count * PERIOD + phase * PERIOD / 8 + shifts.get(phase, 0.0) + count * growth.get(phase, 0.0))
    return edges


def test_even_phases_have_no_error():
    errors, period, drift = phases.spacing(ring(), 0.0, 4)
    assert period == pytest.approx(PERIOD, rel=1e-12)
    assert np.max(np.abs(errors)) < 1e-18
    assert drift < 1e-18


def test_one_shifted_phase_gives_its_shift():
    for shift in (1.5e-12, -3.0e-12):
        errors, period, _ = phases.spacing(ring({3: shift}), 0.0, 4)
        assert errors[2] == pytest.approx(shift, abs=1e-16)
        assert errors[3] == pytest.approx(-shift, abs=1e-16)
        assert np.all(np.abs(np.delete(errors, [2, 3])) < 1e-16)
        assert abs(phases.worst(errors)[1]) == pytest.approx(abs(shift), abs=1e-16)
        assert period == pytest.approx(PERIOD, rel=1e-12)


def test_last_interval_wraps_to_p0():
    errors, _, _ = phases.spacing(ring({7: 2e-12}), 0.0, 3)
    assert errors[6] == pytest.approx(2e-12, abs=1e-16)
    assert errors[7] == pytest.approx(-2e-12, abs=1e-16)


def test_window_may_open_at_any_phase():
    edges = ring({5: 1e-12})
    start = edges[4][1] - 1e-13
    errors, _, _ = phases.spacing(edges, start, 3)
    assert phases.window(edges, start, 3)[1][0] == 4
    assert errors[4] == pytest.approx(1e-12, abs=1e-16)
    assert errors[5] == pytest.approx(-1e-12, abs=1e-16)


def test_drift_shows_an_unsettled_run():
    _, _, drift = phases.spacing(ring(growth={2: 0.2e-12}), 0.0, 4)
    assert drift == pytest.approx(0.6e-12, abs=1e-16)


def test_worst_is_picked_in_both_orders():
    assert phases.worst([1.0e-12, -2.0e-12, 0.5e-12]) == (1, -2.0e-12)
    assert phases.worst([0.5e-12, -2.0e-12, 1.0e-12]) == (1, -2.0e-12)
    assert phases.worst([2.5e-12, -2.0e-12]) == (0, 2.5e-12)
    assert phases.worst([-2.0e-12, 2.5e-12]) == (1, 2.5e-12)
    cases = [((1, 3.0e9), 1.0e-12), ((7, 4.0e9), -1.8e-12)]
    assert phases.worst_case(cases) == ((7, 4.0e9), -1.8e-12)
    assert phases.worst_case(reversed(cases)) == ((7, 4.0e9), -1.8e-12)


def test_missing_extra_and_swapped_edges_fail():
    edges = ring()
    edges[4] = np.delete(edges[4], 2)
    with pytest.raises(MeasureError):
        phases.spacing(edges, 0.0, 4)

    edges = ring()
    edges[6] = np.sort(np.append(edges[6], edges[6][1] + 5e-12))
    with pytest.raises(MeasureError):
        phases.spacing(edges, 0.0, 4)

    edges = ring()
    edges[2], edges[3] = edges[3], edges[2]
    with pytest.raises(MeasureError):
        phases.spacing(edges, 0.0, 4)


def test_short_or_garbled_inputs_fail():
    with pytest.raises(MeasureError):
        phases.spacing(ring(periods=3), 0.0, 4)
    with pytest.raises(MeasureError):
        phases.spacing(ring()[:7], 0.0, 2)
    edges = ring()
    edges[1] = edges[1].copy()
    edges[1][2] = np.nan
    with pytest.raises(MeasureError):
        phases.spacing(edges, 0.0, 2)
    with pytest.raises(MeasureError):
        phases.spacing(ring(), 0.0, 0)
    with pytest.raises(MeasureError):
        phases.worst([])
    with pytest.raises(MeasureError):
        phases.worst_case([])
