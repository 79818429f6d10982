import importlib.util
from pathlib import Path

import numpy as np
import pytest

from lugsail.measure import MeasureError

spec = importlib.util.spec_from_file_location("div678_bench", Path(__file__).resolve().parent.parent / "benches" / "div678.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

PERIOD = 0.5e-9
CLOCK = np.arange(1, 60) * PERIOD


def falls_every(counts, start=0.25e-9):
    """Feedback falls placed between clock rises, with the given numbers of rises between them."""
    times = [start + PERIOD / 2]
    for count in counts:
        times.append(times[-1] + count * PERIOD)
    return np.array(times)


def test_a_steady_count_is_right():
    falls = falls_every([8, 8, 8, 8])
    assert bench.right_within(CLOCK, falls, 8, deadline=15e-9)


def test_the_wrong_ratio_is_not_right():
    falls = falls_every([8, 8, 8, 8])
    assert not bench.right_within(CLOCK, falls, 7, deadline=20e-9)
    assert not bench.right_within(CLOCK, falls_every([4, 4, 4, 4, 4, 4, 4]), 8, deadline=20e-9)


def test_the_second_loop_of_a_johnson_counter_is_not_right():
    # divide by 8 without correction: three falls in eight clocks, in gaps of 3, 2 and 3
    falls = falls_every([3, 2, 3, 3, 2, 3, 3, 2, 3, 3])
    assert not bench.right_within(CLOCK, falls, 8, deadline=20e-9)
    # divide by 6 without correction: fb toggles every clock
    assert not bench.right_within(CLOCK, falls_every([2] * 20), 6, deadline=20e-9)


def test_a_late_wrong_interval_is_caught_in_either_position():
    assert not bench.right_within(CLOCK, falls_every([8, 8, 8, 7]), 8, deadline=10e-9)
    assert not bench.right_within(CLOCK, falls_every([8, 8, 7, 8]), 8, deadline=10e-9)
    assert bench.right_within(CLOCK, falls_every([3, 2, 8, 8]), 8, deadline=10e-9)


def test_a_stopped_count_is_not_right():
    falls = falls_every([8, 8])
    assert not bench.right_within(CLOCK, falls, 8, deadline=falls[-1] + PERIOD)
    assert not bench.right_within(CLOCK, np.array([]), 8, deadline=1e-9)


def test_garbled_feedback_edges_fail():
    with pytest.raises(MeasureError):
        bench.right_within(CLOCK, falls_every([8, 8, 8])[::-1], 8, deadline=1e-9)
    with pytest.raises(MeasureError):
        bench.right_within(CLOCK, falls_every([8, 8, 8]), 9, deadline=1e-9)


def test_state_bits_run_from_the_first_flip_flop():
    assert bench.state_levels(1) == [1, 0, 0, 0]
    assert bench.state_levels(8) == [0, 0, 0, 1]
    with pytest.raises(MeasureError):
        bench.state_levels(16)


def test_start_state_sets_qbar_opposite_to_q():
    lines = "\n".join(bench.copy(9, 0.7)) + "\n"
    assert "v(xdiv678_s9.q1)=0.7" in lines and "v(xdiv678_s9.qbar1)=0" in lines
    assert "v(xdiv678_s9.q2)=0 " in lines and "v(xdiv678_s9.qbar2)=0.7" in lines
    assert "v(fb_s9)=0.7" in lines and "v(xdiv678_s9.qbar4)=0\n" in lines


def test_the_feedback_load_and_the_unused_complement_carry_wire():
    lines = bench.copy(9, 0.7)
    assert "cfb_s9_load fb_s9_load 0 {cwire}" in lines
    assert "chalfb_s9 halfb_s9 0 {cwire}" in lines
    assert any(line.startswith("Nfb_s9_load_n fb_s9_load fb_s9 ") for line in lines)


def test_a_step_failure_runs_again_at_each_finer_step_in_turn(monkeypatch, tmp_path):
    calls = []

    def stopping_above(limit):
        def fake(folder, ratio, state, vdd, tmax=bench.TMAX, cells=None, seed=None):
            calls.append(tmax)
            if tmax > limit:
                name = bench.deck_name(ratio, state, seed, tmax)
                (tmp_path / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-08\n")
                raise bench.spice.SimulationError("deck: ngspice exited 1")
            return {"time": None}, "fine"
        return fake

    monkeypatch.setattr(bench, "run", stopping_above(4e-12))
    assert bench.run_or_retry(tmp_path, 8, 3, 0.7) == {"time": None}
    assert calls == [5e-12, 4e-12]

    calls.clear()
    monkeypatch.setattr(bench, "run", stopping_above(2e-12))
    assert bench.run_or_retry(tmp_path, 8, 3, 0.7) == {"time": None}
    assert calls == [5e-12, 4e-12, 2e-12]

    calls.clear()
    monkeypatch.setattr(bench, "run", stopping_above(1e-12))
    assert bench.run_or_retry(tmp_path, 8, 3, 0.7, seed=4) == {"time": None}
    assert calls == [5e-12, 4e-12, 2e-12, 1e-12]
    assert (tmp_path / "div678_8_3_seed4_2ps.log").is_file()

    calls.clear()
    monkeypatch.setattr(bench, "run", stopping_above(0.5e-12))
    with pytest.raises(bench.spice.SimulationError):
        bench.run_or_retry(tmp_path, 8, 3, 0.7)
    assert calls == [5e-12, 4e-12, 2e-12, 1e-12]

    def broken(folder, ratio, state, vdd, tmax=bench.TMAX, cells=None, seed=None):
        calls.append(tmax)
        (tmp_path / f"{bench.deck_name(ratio, state, seed, tmax)}.log").write_text("Error: unknown subckt\n")
        raise bench.spice.SimulationError("deck: ngspice exited 1")

    calls.clear()
    monkeypatch.setattr(bench, "run", broken)
    with pytest.raises(bench.spice.SimulationError):
        bench.run_or_retry(tmp_path, 8, 3, 0.7)
    assert calls == [5e-12]


def test_the_seeds_cover_every_start_state():
    starts = bench.seed_starts()
    assert [seed for seed, _ in starts] == list(range(1, 21))
    assert {state for _, state in starts} == set(range(16))
    assert starts[0] == (1, 0) and starts[16] == (17, 0)


def test_a_seeded_deck_has_its_own_name():
    assert bench.deck_name(8, 3) == "div678_8_3"
    assert bench.deck_name(8, 3, 12) == "div678_8_3_seed12"
    assert bench.deck_name(8, 3, 12, 1e-12) == "div678_8_3_seed12_1ps"
