import importlib.util
from pathlib import Path

import pytest

from lugsail import mismatch

spec = importlib.util.spec_from_file_location("restart_bench", Path(__file__).resolve().parent.parent / "benches" / "restart.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


@pytest.mark.parametrize("start", ["enable", "ramp"])
def test_every_ratio_is_run_in_each_start(start):
    ratios = [bench.ratio_for(seed, start) for seed in mismatch.SEEDS]
    assert sorted(set(ratios)) == [12, 14, 16]
    assert min(ratios.count(ratio) for ratio in (12, 14, 16)) >= 6


def test_each_seed_runs_two_ratios():
    assert all(bench.ratio_for(seed, "enable") != bench.ratio_for(seed, "ramp") for seed in mismatch.SEEDS)


@pytest.mark.parametrize("ramp", [False, True])
def test_a_run_holds_one_whole_cycle_after_the_first_edge(ramp):
    tap = 250e-12
    head = bench.RAMP_BEGIN + bench.RAMP if ramp else bench.RELEASE + bench.RSTB_WAIT
    for ratio in (12, 14, 16):
        # the first edge of either sense within 4/7 of a cycle, then one whole cycle
        assert bench.stop_time(ratio, tap, ramp, bench.LEAST) - head > (1 + 4 / 7) * ratio * tap * 1.02
        longer = bench.stop_time(ratio, tap, ramp, bench.ALLOWED["ramp"] + bench.LEAST)
        assert longer - head > (1 + 4 / 7 + bench.ALLOWED["ramp"] / 2) * ratio * tap * 1.02


def test_ramp_rises_from_zero_through_the_supply_resistance():
    lines = bench.supply(True)
    assert lines[0].startswith("bsupply supply 0") and "cos" in lines[0]
    assert f"rsupply supply vdd {bench.SUPPLY_R}" in lines
    held = bench.circuit("tt", 12, False)
    assert any("v(p4)={vdd}" in line and "v(p0)={0}" in line for line in held)


def test_unknown_corner_has_no_band():
    with pytest.raises(KeyError):
        bench.circuit("nokit", 12, True)


def test_a_time_step_stop_runs_again_finer_and_other_errors_stop(tmp_path, monkeypatch):
    calls = []

    def fake(folder, name, *args, tmax=bench.TMAX):
        calls.append((name, tmax))
        if tmax == bench.TMAX:
            raise bench.spice.SimulationError("stopped")
        return "wave"

    monkeypatch.setattr(bench, "simulate", fake)
    (tmp_path / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 6.1e-09")
    assert bench.simulate_or_retry(tmp_path, "run", 1) == "wave"
    assert calls == [("run", bench.TMAX), ("run_fine", bench.RETRY_TMAX)]
    (tmp_path / "other.log").write_text("Error: unknown subckt")
    with pytest.raises(bench.spice.SimulationError):
        bench.simulate_or_retry(tmp_path, "other", 1)
