import numpy as np
import pytest

from lugsail import duty
from lugsail.measure import MeasureError

PERIOD = 250e-12
VDD = 0.7


def square(share, periods=4, delay=30e-12, edge=10e-12, step=0.5e-12):
    """Trapezoid clock with linear edges, high for share of each period at half swing."""
    t = np.arange(0.0, periods * PERIOD, step)
    phase = np.mod(t - delay, PERIOD)
    high = share * PERIOD
    rising = np.clip((phase + edge / 2) / edge, 0, 1)
    falling = np.clip((high + edge / 2 - phase) / edge, 0, 1)
    v = VDD * np.minimum(rising, falling)
    v[phase > PERIOD - edge / 2] = VDD * np.clip((phase[phase > PERIOD - edge / 2] - PERIOD + edge / 2) / edge, 0, 1)
    return t, v


def test_known_duty_and_mean():
    t, v = square(0.47)
    share, mean = duty.period_duty(t, v, VDD / 2, 0.0, t[-1])
    assert share == pytest.approx(0.47, abs=2e-4)
    assert mean == pytest.approx(0.47 * VDD, abs=1e-3)


def test_inverted_clock_reads_the_other_share():
    t, v = square(0.47)
    share, mean = duty.period_duty(t, VDD - v, VDD / 2, 0.0, t[-1])
    assert share == pytest.approx(0.53, abs=2e-4)
    assert mean == pytest.approx(0.53 * VDD, abs=1e-3)


def test_window_holds_whole_periods_only():
    t, v = square(0.55, periods=6)
    share, _ = duty.period_duty(t, v, VDD / 2, 2 * PERIOD, 4.2 * PERIOD)
    assert share == pytest.approx(0.55, abs=2e-4)
    with pytest.raises(MeasureError):
        duty.period_duty(t, v, VDD / 2, 2 * PERIOD, 2.9 * PERIOD)


def test_garbled_waves_fail():
    t, v = square(0.5)
    with pytest.raises(MeasureError):
        duty.period_duty(t, np.full_like(v, VDD), VDD / 2, 0.0, t[-1])
    broken = v.copy()
    broken[len(v) // 2] = np.nan
    with pytest.raises(MeasureError):
        duty.period_duty(t, broken, VDD / 2, 0.0, t[-1])
    glitch = v.copy()
    inside = np.nonzero((t > PERIOD + 90e-12) & (t < PERIOD + 92e-12))[0]
    glitch[inside] = 0.0
    with pytest.raises(MeasureError):
        duty.period_duty(t, glitch, VDD / 2, 0.0, t[-1])
    with pytest.raises(MeasureError):
        duty.period_duty(t, v, VDD / 2, PERIOD, PERIOD)


def test_farthest_in_both_orders():
    assert duty.farthest([0.49, 0.515, 0.5]) == (0.49, 0.515, 0.515)
    assert duty.farthest([0.515, 0.5, 0.49]) == (0.49, 0.515, 0.515)
    assert duty.farthest([0.485, 0.51]) == (0.485, 0.51, 0.485)
    assert duty.farthest([0.51, 0.485]) == (0.485, 0.51, 0.485)
    with pytest.raises(MeasureError):
        duty.farthest([])
    with pytest.raises(MeasureError):
        duty.farthest([0.5, np.nan])


def test_gray_order_visits_every_code_one_bit_at_a_time():
    codes = duty.gray_order()
    assert sorted(codes) == list(range(32))
    bits = [duty.changed_bit(a, b) for a, b in zip(codes, codes[1:])]
    assert bits.count(4) == 1 and bits.count(0) == 16
    with pytest.raises(MeasureError):
        duty.changed_bit(3, 0)
    with pytest.raises(MeasureError):
        duty.changed_bit(5, 5)


def levels_falling_with_code(offset=0.0):
    """Mean volts of eight outputs that fall 3 mV a code, each crossing half supply at its own code."""
    return np.array([[0.35 + 0.003 * (10 + phase - code) for code in range(32)] for phase in range(8)]) + offset


def threshold_comparator(levels, thresholds, calls):
    def decide(queries):
        calls.append(len(queries))
        return [bool(levels[phase, code] > thresholds[chop]) for phase, chop, code in queries]
    return decide


def test_decision_table_matches_a_known_threshold():
    levels = levels_falling_with_code()
    calls = []
    table, rounds = duty.decision_table(levels, threshold_comparator(levels, (0.3515, 0.3485), calls))
    assert rounds <= 6 and sum(calls) <= 16 * 6
    for phase in range(8):
        for code in range(32):
            assert table[(phase, code, 0)] == (levels[phase, code] > 0.3515)
            assert table[(phase, code, 1)] == (levels[phase, code] > 0.3485)
    # higher codes lower the duty, so the decision turns low as the code rises
    assert table[(0, 0, 0)] and not table[(0, 31, 0)]
    trip0 = duty.trip_level(levels[2], [table[(2, code, 0)] for code in range(32)])
    trip1 = duty.trip_level(levels[2], [table[(2, code, 1)] for code in range(32)])
    assert 0.5 * (trip0 - trip1) == pytest.approx(0.0015, abs=0.0016)
    assert trip0 > trip1


def test_decision_table_when_every_level_decides_alike():
    levels = levels_falling_with_code()
    table, _ = duty.decision_table(levels, threshold_comparator(levels, (0.0, 1.0), []))
    assert all(table[(phase, code, 0)] for phase in range(8) for code in range(32))
    assert not any(table[(phase, code, 1)] for phase in range(8) for code in range(32))
    assert duty.trip_level(levels[0], [True] * 32) is None


def test_decision_table_refuses_bad_input():
    with pytest.raises(MeasureError):
        duty.decision_table(np.zeros((8, 31)), lambda queries: [True] * len(queries))
    levels = levels_falling_with_code()
    levels[3, 5] = np.nan
    with pytest.raises(MeasureError):
        duty.decision_table(levels, lambda queries: [True] * len(queries))
    with pytest.raises(MeasureError):
        duty.decision_table(levels_falling_with_code(), lambda queries: [True] * (len(queries) - 1))
    with pytest.raises(MeasureError):
        duty.decision_table(levels_falling_with_code(), lambda queries: [1] * len(queries))


def test_search_refuses_a_decision_that_does_not_rise_with_level():
    search = duty.TripSearch([0.1, 0.2, 0.3, 0.4])
    search.record(search.query(), False)
    with pytest.raises(MeasureError):
        search.record(0, True)
    with pytest.raises(MeasureError):
        duty.trip_level([0.1, 0.2, 0.3], [True, False, True])


def test_code_steps_find_the_largest_step_and_reversals():
    curve = 0.57 - 0.0045 * np.arange(32)
    curve[16:] -= 0.003
    step, reversals = duty.code_steps(curve)
    assert step == pytest.approx(0.0075, abs=1e-9) and reversals == 0
    step, reversals = duty.code_steps(curve[::-1])
    assert step == pytest.approx(0.0075, abs=1e-9) and reversals == 31
    bumped = 0.57 - 0.0045 * np.arange(32)
    bumped[8] += 0.006
    assert duty.code_steps(bumped) == (pytest.approx(0.0105, abs=1e-9), 1)
    with pytest.raises(MeasureError):
        duty.code_steps(curve[:31])
    with pytest.raises(MeasureError):
        duty.code_steps(np.where(np.arange(32) == 3, np.nan, curve))


def test_window_duty_of_one_period_from_any_start():
    t, v = square(0.47, periods=5)
    for start in (0.3 * PERIOD, 1.0 * PERIOD + 40e-12, 2.77 * PERIOD):
        share, mean = duty.window_duty(t, v, VDD / 2, start, PERIOD)
        assert share == pytest.approx(0.47, abs=2e-4)
        assert mean == pytest.approx(0.47 * VDD, abs=1e-3)


def test_window_duty_reads_both_orders_of_edges():
    t, v = square(0.58, periods=4)
    # the window from 25 ps after a period starts meets the rise first, the one from 100 ps the fall
    for start in (PERIOD + 25e-12, PERIOD + 100e-12):
        share, mean = duty.window_duty(t, v, VDD / 2, start, PERIOD)
        assert share == pytest.approx(0.58, abs=2e-4)
        assert mean == pytest.approx(0.58 * VDD, abs=1e-3)
    share, mean = duty.window_duty(t, VDD - v, VDD / 2, PERIOD + 100e-12, PERIOD)
    assert share == pytest.approx(0.42, abs=2e-4)
    assert mean == pytest.approx(0.42 * VDD, abs=1e-3)


def test_window_duty_refuses_garbled_windows():
    t, v = square(0.5, periods=4)
    with pytest.raises(MeasureError):
        duty.window_duty(t, v, VDD / 2, 3.5 * PERIOD, PERIOD)      # runs past the wave
    with pytest.raises(MeasureError):
        duty.window_duty(t, v, VDD / 2, PERIOD + 40e-12, 1.6 * PERIOD)      # two rises in the window
    with pytest.raises(MeasureError):
        duty.window_duty(t, v, VDD / 2, PERIOD, -PERIOD)
    with pytest.raises(MeasureError):
        duty.window_duty(t, np.full_like(v, VDD), VDD / 2, PERIOD, PERIOD)
    glitch = v.copy()
    glitch[(t > 1.2 * PERIOD) & (t < 1.21 * PERIOD)] = 0.0
    with pytest.raises(MeasureError):
        duty.window_duty(t, glitch, VDD / 2, PERIOD + 40e-12, PERIOD)
    broken = v.copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        duty.window_duty(t, broken, VDD / 2, PERIOD, PERIOD)
    with pytest.raises(MeasureError):
        duty.window_duty(t[:-1], v, VDD / 2, PERIOD, PERIOD)


def test_ring_period_from_the_phases():
    t, v = square(0.5, periods=4)
    _, late = square(0.5, periods=4, delay=90e-12)
    assert duty.ring_period(t, [v, late], VDD / 2, 0.0) == pytest.approx(PERIOD, rel=1e-6)
    with pytest.raises(MeasureError):
        duty.ring_period(t, [v], VDD / 2, 2.5 * PERIOD)        # one rise left
    with pytest.raises(MeasureError):
        duty.ring_period(t, [], VDD / 2, 0.0)
    fast = np.interp(t * 1.05, t, v)
    with pytest.raises(MeasureError):
        duty.ring_period(t, [v, fast], VDD / 2, 0.0)


def test_restart_presets_copy_from_a_bit_already_at_the_level():
    # 16 to 24: bit 3 goes high, takes the gate of bit 4 and parks its cap
    assert duty.restart_presets(16, 24) == ({}, {"gate3": "gate4"}, 0)
    # 16 to 8: bit 4 goes low (gate and hung cap of bit 0), bit 3 goes high (gate of bit 4)
    assert duty.restart_presets(16, 8) == ({}, {"gate4": "gate0", "high4": "high0", "gate3": "gate4"}, 0)
    # a code that stays touches nothing
    assert duty.restart_presets(21, 21) == ({}, {}, 0)
    # 0 to 1: no bit was high, so the gate goes to the rail; the parked cap needs nothing
    assert duty.restart_presets(0, 1) == ({0: 1}, {}, 1)
    # 31 to 15: no bit was low, so the gate goes to the rail and the hung cap keeps its parked voltage
    assert duty.restart_presets(31, 15) == ({4: 0}, {}, 2)


def test_restart_presets_refuse_garbled_codes():
    for before, after in ((32, 1), (1, -1), (True, 1), (1.0, 2), ("3", 2)):
        with pytest.raises(MeasureError):
            duty.restart_presets(before, after)


def test_farthest_row_in_both_orders():
    rows = [(0.503, 1, 0, 20), (0.488, 2, 3, 21), (0.509, 3, 5, 19)]
    assert duty.farthest_row(rows) == (0.488, 2, 3, 21)
    assert duty.farthest_row(rows[::-1]) == (0.488, 2, 3, 21)
    rows = [(0.493, 1, 0, 20), (0.514, 2, 3, 21), (0.505, 3, 5, 19)]
    assert duty.farthest_row(rows) == (0.514, 2, 3, 21)
    assert duty.farthest_row(rows[::-1]) == (0.514, 2, 3, 21)
    with pytest.raises(MeasureError):
        duty.farthest_row([])
    with pytest.raises(MeasureError):
        duty.farthest_row([(np.nan, 1, 0, 0)])


def settling(share_start, share_end, tau, periods=12, delay=30e-12, edge=10e-12, step=0.5e-12):
    """Trapezoid clock whose duty moves from share_start to share_end with time constant tau, a
    period at a time."""
    t = np.arange(0.0, periods * PERIOD, step)
    phase = np.mod(t - delay + edge / 2, PERIOD)
    index = np.floor((t - delay + edge / 2) / PERIOD)
    share = share_end + (share_start - share_end) * np.exp(-np.maximum(index, 0) * PERIOD / tau)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((share * PERIOD + edge - phase) / edge, 0, 1)
    return t, VDD * np.minimum(rising, falling)


def test_settled_window_waits_for_two_readings_that_agree():
    t, v = settling(0.54, 0.50, 1.5 * PERIOD)
    share, mean, start = duty.settled_window(t, v, VDD / 2, 0.1 * PERIOD, PERIOD, 0.3e-3)
    # consecutive periods differ by 0.25 mV from the seventh on
    assert start == pytest.approx(6.85 * PERIOD)
    assert share == pytest.approx(0.5004, abs=1e-4) and mean == pytest.approx(0.3503, abs=0.1e-3)
    # twice the tolerance reads a period sooner
    assert duty.settled_window(t, v, VDD / 2, 0.1 * PERIOD, PERIOD, 0.6e-3)[2] == pytest.approx(5.85 * PERIOD)
    assert duty.settled_window(t, v, VDD / 2, 0.1 * PERIOD, PERIOD, 3e-3)[2] == pytest.approx(3.85 * PERIOD)


def test_settled_window_compares_both_edges():
    # rise at 0.12 and fall at 0.59 of a period: the quarters from 0.2 meet the fall first, the rise
    # only in the fourth, so a steady wave is read from 1.2 periods
    t, v = square(0.47, periods=3)
    share, mean, start = duty.settled_window(t, v, VDD / 2, 0.2 * PERIOD, PERIOD, 0.1e-3)
    assert share == pytest.approx(0.47, abs=2e-4) and mean == pytest.approx(0.47 * VDD, abs=1e-3)
    assert start == pytest.approx(1.2 * PERIOD)
    assert duty.settled_window(t, VDD - v, VDD / 2, 0.2 * PERIOD, PERIOD, 0.1e-3)[0] == pytest.approx(0.53, abs=2e-4)


def test_settled_window_gives_none_before_it_settles():
    t, v = settling(0.54, 0.50, 1.5 * PERIOD, periods=6)
    assert duty.settled_window(t, v, VDD / 2, 0.1 * PERIOD, PERIOD, 0.3e-3) is None
    t, v = square(0.47, periods=3)
    assert duty.settled_window(t, v, VDD / 2, 0.2 * PERIOD, PERIOD, 0.1e-3, stop=2.1 * PERIOD) is None
    # a runt restarts the comparison
    glitch = v.copy()
    glitch[(t > 1.0 * PERIOD) & (t < 1.01 * PERIOD)] = VDD
    assert duty.settled_window(t, glitch, VDD / 2, 0.2 * PERIOD, PERIOD, 0.1e-3) is None


def test_settled_window_refuses_garbled_input():
    t, v = square(0.5, periods=3)
    broken = v.copy()
    broken[40] = np.nan
    for arguments in ((t, broken, VDD / 2, 0.0, PERIOD, 1e-3), (t[:-1], v, VDD / 2, 0.0, PERIOD, 1e-3),
                      (t, v, VDD / 2, 0.0, PERIOD, 0.0), (t, v, VDD / 2, 0.0, -PERIOD, 1e-3),
                      (t, v, VDD / 2, -PERIOD, PERIOD, 1e-3), (t, np.full_like(v, VDD), VDD / 2, 0.0, PERIOD, 1e-3)):
        with pytest.raises(MeasureError):
            duty.settled_window(*arguments)
