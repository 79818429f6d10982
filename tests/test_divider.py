import numpy as np
import pytest

from lugsail import divider
from lugsail.measure import MeasureError

CLOCK = np.arange(1, 101) * 250e-12


def outputs(ratio, start=0, stop=100):
    """Output rises just after every ratio-th clock rise."""
    return CLOCK[start:stop:ratio] + 30e-12


def test_a_right_division_counts_two():
    counts = divider.interval_counts(CLOCK, outputs(2), 0, 30e-9)
    assert np.all(counts == 2) and counts.size == 49
    assert divider.divides(CLOCK, outputs(2), 0, 30e-9, 2, 40)


def test_a_wrong_ratio_or_a_slip_is_caught():
    assert not divider.divides(CLOCK, outputs(4), 0, 30e-9, 2, 10)
    assert not divider.divides(CLOCK, outputs(1), 0, 30e-9, 2, 10)
    slipped = np.concatenate((outputs(2, 0, 40), outputs(2, 41, 100)))
    assert not divider.divides(CLOCK, slipped, 0, 30e-9, 2, 10)


def test_a_stopped_output_is_not_a_division():
    assert not divider.divides(CLOCK, outputs(2, 0, 10), 0, 30e-9, 2, 10)
    assert not divider.divides(CLOCK, np.array([]), 0, 30e-9, 2, 1)


def test_highest_passing_stops_at_the_first_failure_in_either_order():
    frequencies = [2.5e9, 3.0e9, 4.4e9, 5.0e9]
    assert divider.highest_passing(frequencies, [True, True, True, False]) == 4.4e9
    assert divider.highest_passing(frequencies[::-1], [False, True, True, True]) == 4.4e9
    assert divider.highest_passing(frequencies, [True, False, True, True]) == 2.5e9
    assert divider.highest_passing(frequencies, [False, True, True, True]) == 0.0
    assert divider.highest_passing(frequencies, [True] * 4) == 5.0e9


def test_garbled_input_fails():
    with pytest.raises(MeasureError):
        divider.highest_passing([1e9, 1e9], [True, True])
    with pytest.raises(MeasureError):
        divider.highest_passing([1e9, 2e9], [True])
    with pytest.raises(MeasureError):
        divider.highest_passing([1e9, np.nan], [True, True])
    with pytest.raises(MeasureError):
        divider.interval_counts(CLOCK[::-1], outputs(2), 0, 30e-9)
    with pytest.raises(MeasureError):
        divider.interval_counts(CLOCK, outputs(2), 30e-9, 0)
    with pytest.raises(MeasureError):
        divider.divides(CLOCK, outputs(2), 0, 30e-9, 0, 1)


def test_clocks_to_first_counts_the_rises_before_the_output_starts():
    rises = np.array([5 * 250e-12 + 30e-12, 7 * 250e-12 + 30e-12])
    assert divider.clocks_to_first(CLOCK, rises, 0.9e-9) == 2
    assert divider.clocks_to_first(CLOCK, rises, 2e-9) is None


def test_next_falling_edge_after_a_rising_and_on_a_falling_edge():
    assert divider.next_falling_edge(8e-9, 4e-9) == pytest.approx(10e-9)
    # a release on a falling edge is due on the edge a period later
    assert divider.next_falling_edge(10e-9, 4e-9) == pytest.approx(14e-9)
    assert divider.next_falling_edge(10e-9 - 1e-16, 4e-9) == pytest.approx(14e-9)
    assert divider.next_falling_edge(1.5e-9, 4e-9, origin=-0.5e-9) == pytest.approx(1.5e-9 + 4e-9)


def test_restart_timing_known_answer():
    release = 10e-9
    rise, fall, error = divider.restart_timing(release, [9e-9, 11.7e-9], [5e-9, 13.72e-9, 17.72e-9], 4e-9)
    assert rise == pytest.approx(1.7e-9)
    assert fall == pytest.approx(3.72e-9)
    # early by 280 ps against the edge at 14 ns
    assert error == pytest.approx(-280e-12)


def test_restart_timing_release_on_a_rising_edge_is_half_a_period_late():
    _, _, error = divider.restart_timing(8e-9, [9.7e-9], [11.72e-9], 4e-9)
    assert error == pytest.approx(1.72e-9)


def test_restart_timing_refuses_missing_or_garbled_edges():
    with pytest.raises(MeasureError):
        divider.restart_timing(10e-9, [11e-9], [9e-9], 4e-9)
    with pytest.raises(MeasureError):
        divider.restart_timing(10e-9, [12e-9, 11e-9], [13e-9], 4e-9)
    with pytest.raises(MeasureError):
        divider.restart_timing(10e-9, [11e-9], [float("nan")], 4e-9)
    with pytest.raises(MeasureError):
        divider.restart_timing(10e-9, [11e-9], [13e-9], 0.0)
