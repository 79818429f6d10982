import numpy as np
import pytest

from lugsail import restart
from lugsail.measure import MeasureError

PERIOD = 250e-12


def ring(order=range(8), period=PERIOD, start=100e-12, cycles=10, spacing=None):
    """Rising edges of the eight phases for a ring whose k-th phase in order rises k eighths after start."""
    spacing = period / 8 if spacing is None else spacing
    edges = [np.array([]) for _ in range(8)]
    for slot, phase in enumerate(order):
        edges[phase] = start + slot * spacing + period * np.arange(cycles)
    return edges


def divider(ratio, tap_period=PERIOD, start=0.0, cycles=5, high=None):
    """Tap rises, and feedback rises and falls of a divider counting ratio taps a cycle."""
    taps = start + tap_period * np.arange(ratio * (cycles + 2))
    high = ratio // 2 if high is None else high
    falls = start + 0.5 * tap_period + tap_period * ratio * np.arange(1, cycles + 1)
    rises = falls - high * tap_period
    return taps, rises, falls


def test_differential_start_passes():
    assert restart.differential(ring(), 0, 3e-9)


def test_order_must_step_by_one():
    assert not restart.differential(ring(order=[0, 2, 1, 3, 4, 5, 6, 7]), 0, 3e-9)
    assert not restart.differential(ring(order=[7, 6, 5, 4, 3, 2, 1, 0]), 0, 3e-9)


def test_harmonic_mode_fails():
    assert not restart.differential(ring(order=[(3 * k) % 8 for k in range(8)]), 0, 3e-9)


def test_common_mode_fails():
    edges = ring(order=[0, 1, 2, 3, 4, 5, 6, 7], spacing=PERIOD / 4)
    for phase in range(4):
        edges[phase + 4] = edges[phase] + 1e-15
    assert not restart.differential(edges, 0, 3e-9)


def test_stuck_phase_fails():
    edges = ring()
    edges[5] = np.array([])
    assert not restart.differential(edges, 0, 3e-9)
    edges = ring()
    edges[5] = edges[5][:3]
    assert not restart.differential(edges, 0, 3e-9)


def test_uneven_spacing_fails_and_small_error_passes():
    edges = ring()
    edges[4] = edges[4] + 0.6 * PERIOD / 8
    assert not restart.differential(edges, 0, 3e-9)
    edges = ring()
    edges[4] = edges[4] + 0.2 * PERIOD / 8
    assert restart.differential(edges, 0, 3e-9)


def test_too_short_a_train_fails():
    assert not restart.differential(ring(cycles=2), 0, 3e-9)
    assert restart.differential(ring(cycles=3), 0, 3e-9)


def test_window_leaves_out_edges_before_start():
    edges = ring(start=1e-9)
    edges[2] = np.concatenate(([0.2e-9], edges[2]))
    assert not restart.differential(edges, 0, 4e-9)
    assert restart.differential(edges, 0.5e-9, 4e-9)


def test_garbled_phase_input_is_refused():
    with pytest.raises(MeasureError):
        restart.differential(ring()[:7], 0, 3e-9)
    edges = ring()
    edges[3] = edges[3][::-1]
    with pytest.raises(MeasureError):
        restart.differential(edges, 0, 3e-9)
    edges = ring()
    edges[1] = np.concatenate((edges[1], [np.nan]))
    with pytest.raises(MeasureError):
        restart.differential(edges, 0, 3e-9)
    with pytest.raises(MeasureError):
        restart.differential(ring(), 3e-9, 0)


def test_start_time_finds_the_settled_period():
    edges = ring(start=300e-12)
    assert restart.start_time(edges, 100e-12, 3e-9) == pytest.approx(200e-12)
    slow = ring(period=400e-12, start=300e-12, cycles=2)
    fast = ring(start=1100e-12, cycles=8)
    joined = [np.concatenate((a, b)) for a, b in zip(slow, fast)]
    assert restart.start_time(joined, 100e-12, 4e-9) == pytest.approx(1000e-12)


@pytest.mark.parametrize("ratio", restart.RATIOS)
def test_right_count_passes(ratio):
    assert restart.count_right(*divider(ratio), ratio, 0.0) == (True, 0)


def test_wrong_count_fails():
    assert restart.count_right(*divider(14), 16, 0.0)[0] is False
    assert restart.count_right(*divider(16), 14, 0.0)[0] is False
    assert restart.count_right(*divider(16, cycles=5), 12, 0.0)[0] is False


def test_half_and_double_ratio_fail():
    taps, rises, falls = divider(16)
    assert restart.count_right(taps[::2], rises, falls, 16, 0.0)[0] is False
    taps, rises, falls = divider(12)
    doubled = np.sort(np.concatenate((taps, taps + PERIOD / 2)))
    assert restart.count_right(doubled, rises, falls, 12, 0.0)[0] is False


def test_correction_within_the_allowance():
    taps, rises, falls = divider(16, cycles=6)
    # a second loop first: two short cycles, then the right count
    early = np.array([0.5, 3.5]) * PERIOD
    rises = np.concatenate((early, rises[1:]))
    falls = np.concatenate((early + 1.5 * PERIOD, falls[1:]))
    assert restart.count_right(taps, rises, falls, 16, 0.0, allowed=0)[0] is False
    right, first = restart.count_right(taps, rises, falls, 16, 0.0, allowed=4)
    assert right and first > 0


def test_wrong_cycle_after_a_right_one_fails():
    taps, rises, falls = divider(14, cycles=6)
    falls = np.sort(np.concatenate((falls, [falls[3] + 3 * PERIOD])))
    assert restart.count_right(taps, rises, falls, 14, 0.0, allowed=4)[0] is False


def test_missing_feedback_fails():
    taps, rises, falls = divider(12)
    assert restart.count_right(taps, [], [], 12, 0.0) == (False, None)
    assert restart.count_right(taps, rises[:1], falls[:1], 12, 0.0) == (False, None)
    assert restart.count_right(taps, rises, falls, 12, falls[-1]) == (False, None)


def test_least_cycles_are_needed():
    taps, rises, falls = divider(12, cycles=2)
    assert restart.count_right(taps, rises, falls, 12, 0.0, least=2)[0] is True
    assert restart.count_right(taps, rises, falls, 12, 0.0, least=3)[0] is False


def test_garbled_count_input_is_refused():
    taps, rises, falls = divider(12)
    with pytest.raises(MeasureError):
        restart.count_right(taps, rises, falls, 13, 0.0)
    with pytest.raises(MeasureError):
        restart.count_right(taps[::-1], rises, falls, 12, 0.0)
    with pytest.raises(MeasureError):
        restart.count_right(taps, rises, np.concatenate((falls, [np.nan])), 12, 0.0)
    with pytest.raises(MeasureError):
        restart.count_right(taps, rises, falls, 12, np.nan)
    with pytest.raises(MeasureError):
        restart.count_right(taps, rises, falls, 12, 0.0, allowed=-1)
