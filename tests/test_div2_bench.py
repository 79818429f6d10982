import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("div2_bench", Path(__file__).resolve().parent.parent / "benches" / "div2.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_segments_start_with_the_enable_section_and_end_after_their_cycles():
    parts = bench.segments((3.0e9, 5.0e9))
    assert parts[0] == (bench.ENABLE_FREQUENCY, sum(bench.ENABLE_CYCLES))
    times = bench.boundaries(parts)
    assert times[1] == pytest.approx(sum(bench.ENABLE_CYCLES) / bench.ENABLE_FREQUENCY)
    assert times[3] - times[2] == pytest.approx(bench.SEGMENT_CYCLES / 5.0e9)


def test_the_clock_phase_steps_its_slope_at_each_boundary():
    text = bench.clock(bench.segments((3.0e9,)))
    assert "-1.000000e+09*(time-1.000000e-08)*u(time-1.000000e-08)" in text
    assert "rclock clock tapin 1k" in text


def test_the_enable_falls_between_its_two_rises():
    rise, fall, again = bench.enable_times()
    period = 1 / bench.ENABLE_FREQUENCY
    assert rise == pytest.approx(8.1 * period)
    assert rise < fall < again
    assert again == pytest.approx(32.1 * period)


def test_the_sweep_reaches_past_the_row():
    assert min(bench.SWEEP) <= 2.5e9 and max(bench.SWEEP) > 4.4e9
    assert 4.4e9 in bench.SWEEP and 4.4e9 in bench.SEED_SWEEP
