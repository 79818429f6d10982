import importlib.util
from pathlib import Path

import numpy as np
import pytest

from lugsail.measure import MeasureError

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


duty_bench = load("duty")
dutydet = load("dutydet")


def test_staircase_visits_every_code_once_with_settling_by_bit():
    rows, stop = duty_bench.schedule(1.0, 1.0)
    assert sorted(row[0] for row in rows) == list(range(32))
    assert stop == pytest.approx(rows[-1][3])
    for (code, change, start, end), following in zip(rows, rows[1:]):
        assert change < start < end <= following[1] + 1e-15
        assert end - start == pytest.approx(duty_bench.WINDOW)
    waits = {duty_bench.duty.changed_bit(a[0], b[0]): b[2] - b[1] for a, b in zip(rows, rows[1:])}
    # the wide bit's gates take sixteen times the time constant of bit 0
    assert waits[4] - 2 * duty_bench.blocks.decks.EDGE == pytest.approx(16 * (waits[0] - 2 * duty_bench.blocks.decks.EDGE),
                                                                         rel=0.01)
    slow, _ = duty_bench.schedule(1.2, 1.2)
    assert slow[-1][3] > stop


def test_window_holds_a_whole_period_at_the_lowest_frequency():
    assert duty_bench.WINDOW >= 2 / duty_bench.FREQUENCY_RANGE[0]


def test_sampling_ripple_of_a_known_sine_on_a_ramp():
    t = np.arange(0.0, 20e-9, 1e-12)
    wave = 0.01 * t / 20e-9 + 0.4e-3 * np.sin(2 * np.pi * 4e9 * t)
    edges = np.array([3e-9, 7e-9, 11e-9, 15e-9, 19e-9])
    assert dutydet.sampling_ripple(t, wave, edges, 250e-12) == pytest.approx(0.8e-3, rel=0.05)
    assert dutydet.sampling_ripple(t, 2 * wave, edges, 250e-12) == pytest.approx(1.6e-3, rel=0.05)
    with pytest.raises(MeasureError):
        dutydet.sampling_ripple(t, wave, edges[:2], 250e-12)
    with pytest.raises(MeasureError):
        dutydet.sampling_ripple(t[::200], wave[::200], edges, 250e-12)


def test_phase_settings_put_the_other_inputs_opposite():
    settings, expected = dutydet.phase_settings(0.7, 0.005, [2], (0, 1))
    assert len(settings) == 4 and expected == [True, True, False, False]
    high = settings[0]["inputs"]
    assert high[2] == pytest.approx(0.3535) and all(value == pytest.approx(0.3465) for i, value in enumerate(high) if i != 2)
    assert settings[0]["select"] == 2 and [s["chop"] for s in settings] == [0, 1, 0, 1]


def test_window_settings_read_high_above_each_end():
    settings, expected = dutydet.window_settings(0.7)
    for setting, want in zip(settings, expected):
        end = duty_bench.WINDOW_LO if setting["select"] == 8 else duty_bench.WINDOW_HI
        assert (setting["ctrl"] > end) == want
    assert {s["select"] for s in settings} == {8, 9}


def test_latch_nodes_follow_the_comparator_that_decides():
    assert duty_bench.latch_nodes(0) == ("xduty.xp", "xduty.xm")
    assert duty_bench.latch_nodes(7) == ("xduty.xp", "xduty.xm")
    assert duty_bench.latch_nodes(8) == ("xduty.lp", "xduty.lm")
    assert duty_bench.latch_nodes(9) == ("xduty.hp", "xduty.hm")
    with pytest.raises(MeasureError):
        duty_bench.latch_nodes(16)
