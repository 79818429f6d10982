import importlib.util
from pathlib import Path

import numpy as np
import pytest

from lugsail.measure import MeasureError

spec = importlib.util.spec_from_file_location("pfd_bench", Path(__file__).resolve().parent.parent / "benches" / "pfd.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_a_positive_error_makes_the_reference_fall_first():
    reference, feedback = bench.edges([0, 20, -30])
    assert np.diff(reference) == pytest.approx([bench.PERIOD] * 2)
    assert (feedback - reference) == pytest.approx([0, 20e-12, -30e-12])


def test_an_error_that_leaves_the_cycle_is_refused():
    with pytest.raises(MeasureError):
        bench.edges([0, 1500])


def test_the_source_falls_and_rises_once_a_cycle():
    text = bench.clock_source("ref", [1e-9, 5e-9])
    assert text.count("-1*0.5*(1+tanh") == 2 and text.count("+ 1*0.5*(1+tanh") == 2
    assert "rref ref_source ref 1k" in text


def test_the_sequence_has_zero_error_cycles_and_pulses_either_side_of_the_wide_limits():
    errors = np.array(bench.ERRORS[1:]) * 1e-12
    assert np.count_nonzero(errors == 0) >= 3
    # the longest pulses are the error plus a reset delay of 30 to 60 ps
    assert np.any(errors + 30e-12 >= bench.LONG) and np.any(-errors + 30e-12 >= bench.LONG)
    assert np.any((errors > 0) & (errors + 60e-12 <= bench.SHORT))
    assert np.any((errors < 0) & (-errors + 60e-12 <= bench.SHORT))


def test_wide_drives_one_logic_gate_with_wire_on_its_output():
    text = bench.body([0, 0], 0.7)
    assert "Nwide_load_n wide_load wide 0 0 nmos_lvt" in text
    assert "cwide_load wide_load 0 {cwire}" in text


def test_only_a_step_failure_runs_again_at_the_finer_step(monkeypatch, tmp_path):
    calls = []

    def fake(body, folder, name, stop, tmax, steps, vectors, cells, seed, uic):
        calls.append(tmax)
        if tmax == bench.TMAX:
            (tmp_path / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 5e-08\n")
            raise bench.spice.SimulationError("deck: ngspice exited 1")
        return {"time": None}

    monkeypatch.setattr(bench.seeds, "run_transient", fake)
    assert bench.simulate(tmp_path, "pfd", [0, 0], 0.7) == {"time": None}
    assert calls == [bench.TMAX, bench.RETRY_TMAX]

    def broken(body, folder, name, stop, tmax, steps, vectors, cells, seed, uic):
        (tmp_path / f"{name}.log").write_text("Error: unknown subckt\n")
        raise bench.spice.SimulationError("deck: ngspice exited 1")

    monkeypatch.setattr(bench.seeds, "run_transient", broken)
    with pytest.raises(bench.spice.SimulationError):
        bench.simulate(tmp_path, "pfd", [0, 0], 0.7)
