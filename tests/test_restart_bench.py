import importlib.util
import sys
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


def test_tally_counts_failures_and_the_worst_start():
    results = [(True, 0.1e-9), (False, None), (True, 0.3e-9), (False, 0.2e-9)]
    assert bench.tally(results) == (2, 4, 0.3e-9, 1)
    assert bench.tally([(True, 0.02e-9)] * 3) == (0, 3, 0.02e-9, 0)


def test_a_corner_without_a_band_is_refused(bench_without_ngspice, monkeypatch):
    monkeypatch.setattr(bench, "run_start", lambda *args: (True, 0.02e-9))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot_high")
    with pytest.raises(bench.spice.SimulationError):
        bench.main()


@pytest.fixture
def bench_without_ngspice(tmp_path, monkeypatch):
    """main with the netlist and the probe replaced; each test replaces the runs."""
    monkeypatch.setattr(bench.spice, "environment", lambda: {"SIGNOFF_DIR": str(tmp_path)})
    monkeypatch.setattr(bench.spice, "corner_value", lambda name: 0.7)
    monkeypatch.setattr(bench.mismatch, "netlist", lambda folder: tmp_path / "cells.spice")
    monkeypatch.setattr(bench, "probe", lambda folder, corner, vdd: 250e-12)
    monkeypatch.setattr(sys, "argv", ["restart.py"])
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")
    monkeypatch.setenv("LUGSAIL_NGSPICE_RUNS", "3")
    monkeypatch.delenv("MISMATCH", raising=False)


def test_every_seed_and_start_runs_once_side_by_side(bench_without_ngspice, monkeypatch, capsys):
    given = []
    workers = []
    side_by_side = bench.spice.side_by_side

    def counted(calls, limit=None):
        workers.append(bench.spice.parallel_runs())
        return side_by_side(calls, limit)

    def run(folder, seed, start, cells, corner, vdd, tap_period):
        given.append((seed, start))
        return (seed, start) != (7, "ramp"), None if seed == 3 else seed * 1e-11

    monkeypatch.setattr(bench.spice, "side_by_side", counted)
    monkeypatch.setattr(bench, "run_start", run)
    bench.main()
    assert workers == [3]
    assert sorted(given) == sorted((seed, start) for seed in mismatch.SEEDS for start in ("enable", "ramp"))
    printed = capsys.readouterr().out
    assert "restart_failures = 1\n" in printed and "restart_runs = 40\n" in printed
    assert "restart_start_ns" not in printed


def test_a_failed_run_fails_the_bench(bench_without_ngspice, monkeypatch):
    def run(folder, seed, start, *args):
        if seed == 5:
            raise bench.spice.SimulationError("planted")
        return True, 0.02e-9

    monkeypatch.setattr(bench, "run_start", run)
    with pytest.raises(bench.spice.SimulationError):
        bench.main()
