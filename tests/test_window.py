import numpy as np
import pytest

from lugsail import window
from lugsail.measure import MeasureError


def test_check_follows_the_sequencer_from_a_duty_select():
    events, cycles = window.check_schedule(0, wait=32)
    clocks = [(cycle, select, chop) for cycle, select, chop, clock in events if clock]
    assert clocks == [(33, 8, 0), (40, 8, 1), (79, 9, 0), (86, 9, 1)]
    assert cycles == 92


def test_check_starts_at_the_high_end_when_the_detector_is_set_there():
    events, cycles = window.check_schedule(9, wait=32)
    clocks = [(cycle, select, chop) for cycle, select, chop, clock in events if clock]
    assert clocks == [(1, 9, 0), (8, 9, 1), (47, 8, 0), (54, 8, 1)]
    assert cycles == 60


def test_levels_start_at_the_select_before_the_check():
    events, _ = window.check_schedule(0, wait=2)
    lines = window.levels(events, 0, 1e-9, 4e-9, 0.7)
    assert lines["sel3"] == (0.0, [(1e-9, 0.7)])
    assert lines["sel0"] == (0.0, [(1e-9 + 16 * 4e-9, 0.7)])
    initial, changes = lines["clk"]
    assert initial == 0.0 and [volts for _, volts in changes] == [0.7, 0.0] * 4
    assert changes[0][0] == pytest.approx(1e-9 + 3 * 4e-9)


def test_levels_refuse_a_bad_select():
    with pytest.raises(MeasureError):
        window.check_schedule(16)
    with pytest.raises(MeasureError):
        window.levels([], 0, 0, 4e-9, 0.7)


def bump(sign=1.0, height=2e-3, end=0.5e-3):
    t = np.linspace(0, 100e-9, 2001)
    quiet = 0.22 + 1e-4 * t / 100e-9
    shape = np.where(t < 20e-9, 0.0, np.exp(-(t - 20e-9) / 5e-9) * (height - end) + end)
    return t, quiet + sign * shape, quiet


def test_kick_is_the_largest_difference_from_the_quiet_copy():
    t, checked, quiet = bump()
    largest, end = window.ctrl_kick(t, checked, quiet, 10e-9)
    assert largest == pytest.approx(2e-3, rel=0.02)
    assert end == pytest.approx(0.5e-3, rel=1e-3)


def test_kick_of_either_sign_counts_and_keeps_its_end_sign():
    t, checked, quiet = bump(sign=-1.0)
    largest, end = window.ctrl_kick(t, checked, quiet, 10e-9)
    assert largest == pytest.approx(2e-3, rel=0.02)
    assert end == pytest.approx(-0.5e-3, rel=1e-3)


@pytest.mark.parametrize("garble", ["nan", "short", "unsorted", "late", "apart"])
def test_kick_refuses_garbled_runs(garble):
    t, checked, quiet = bump()
    start = 10e-9
    if garble == "nan":
        checked[50] = np.nan
    elif garble == "short":
        quiet = quiet[:-1]
    elif garble == "unsorted":
        t[10], t[11] = t[11], t[10]
    elif garble == "late":
        start = 200e-9
    else:
        checked = checked + 1e-3
    with pytest.raises(MeasureError):
        window.ctrl_kick(t, checked, quiet, start)


def test_kick_against_a_quiet_copy_on_its_own_time_points():
    t, checked, quiet = bump()
    coarse = t[::40]
    largest, end = window.ctrl_kick(t, checked, quiet[::40], 10e-9, quiet_time=coarse)
    assert largest == pytest.approx(2e-3, rel=0.02)
    assert end == pytest.approx(0.5e-3, rel=1e-3)


@pytest.mark.parametrize("garble", ["short", "unsorted", "ragged", "nan"])
def test_kick_refuses_a_quiet_copy_that_does_not_span_the_run(garble):
    t, checked, quiet = bump()
    coarse, values = t[::40].copy(), quiet[::40].copy()
    if garble == "short":
        coarse, values = coarse[:-2], values[:-2]
    elif garble == "unsorted":
        coarse[3], coarse[4] = coarse[4], coarse[3]
    elif garble == "ragged":
        values = values[:-1]
    else:
        values[5] = np.nan
    with pytest.raises(MeasureError):
        window.ctrl_kick(t, checked, values, 10e-9, quiet_time=coarse)


def test_resample_is_linear_between_points():
    assert window.resample([0.5, 1.5], [0.0, 1.0, 2.0], [0.0, 2.0, 0.0]).tolist() == [1.0, 1.0]
