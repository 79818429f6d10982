import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("loop_bench", Path(__file__).resolve().parent.parent / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

VDD = 0.7
PERIOD = 4e-9
RAMP = 1e-12
IBIAS = 0.34
CAPACITANCE = 10.5e-12


def toggles(t, edges, first):
    """A logic wave that starts at first and toggles at each edge with a 2 ps linear ramp."""
    v = np.full(t.size, VDD if first else 0.0)
    sign = -1.0 if first else 1.0
    for edge in edges:
        v += sign * VDD * np.clip((t - edge + RAMP) / (2 * RAMP), 0, 1)
        sign = -sign
    return v


def run(offsets, pumped=True, ratio=16, bias=IBIAS):
    """A short run of eleven reference cycles whose feedback falls offsets[k] after the k-th reference fall."""
    offsets = np.asarray(offsets, dtype=float)
    ref = 4e-9 + PERIOD * np.arange(offsets.size)
    fb = ref + offsets
    stop = ref[-1] + 0.6 * PERIOD
    marks = np.r_[fb[0] - PERIOD, fb, fb[-1] + PERIOD]
    tap = np.concatenate([start + (np.arange(ratio) + 0.5) * (end - start) / ratio for start, end in zip(marks, marks[1:])])
    tap = tap[tap < stop - 5e-12]
    ref_edges = np.sort(np.r_[ref, ref - PERIOD / 2])
    fb_edges = np.sort(np.r_[3e-12, fb - PERIOD / 2, fb])
    tap_edges = np.sort(np.r_[tap, tap + 0.5 * PERIOD / ratio])
    every = np.r_[ref_edges, fb_edges, tap_edges]
    t = np.unique(np.r_[np.arange(0, stop, 10e-12), every, every - RAMP, every + RAMP, stop])
    t = t[(t >= 0) & (t <= stop)]
    steps = 50e-6 * offsets / CAPACITANCE if pumped else np.zeros(offsets.size)
    held = 0.30 + sum(step * np.clip((t - edge - 0.1e-9) / 20e-12, 0, 1) for step, edge in zip(steps, ref))
    ibias = np.where(t > 1e-9, bias, IBIAS)
    return {
        "time": t,
        "v(ref)": toggles(t, ref_edges[ref_edges < stop], False),
        "v(fb)": toggles(t, fb_edges[fb_edges < stop], True),
        "v(tap)": toggles(t, tap_edges[tap_edges < stop], False),
        "v(ctrl)": held + 0.002 * np.sign(offsets[0]) * (held != 0.30),
        "v(xcore.held)": held,
        "v(xcore.ibias)": ibias,
        "i(vdd)": np.full(t.size, -1.3e-3),
    }


SHRINKING = np.linspace(43e-12, 13.5e-12, 11)
DRIFTING = np.linspace(41e-12, 70e-12, 11)


def decide(short, free):
    return loop.short_decision(short, free, IBIAS, VDD, CAPACITANCE)


def test_a_live_pump_corrects_and_gives_power():
    figures, right = decide(run(SHRINKING), run(DRIFTING, pumped=False))
    assert right
    assert figures["short_count"] == figures["short_count_max"] == 16
    assert float(figures["short_offset_first_ps"]) == pytest.approx(43.0, abs=0.01)
    assert float(figures["short_offset_last_ps"]) == pytest.approx(13.5, abs=0.01)
    assert float(figures["short_free_offset_last_ps"]) == pytest.approx(70.0, abs=0.01)
    assert float(figures["power_mw"]) == pytest.approx(0.91, abs=0.001)


def free_start_wave(offsets, periods=loop.PUMP_OFF_PERIODS):
    """A pump-off free run without a reference, stopped after periods reference periods."""
    wave = run(offsets, pumped=False)
    kept = wave["time"] < periods * PERIOD
    return {name: values[kept] for name, values in wave.items() if name != "v(ref)"}


def test_a_free_run_without_a_reference_is_carried_to_the_last_edge():
    figures, right = decide(run(SHRINKING), free_start_wave(DRIFTING))
    assert right
    assert float(figures["short_free_offset_last_ps"]) == pytest.approx(70.0, abs=0.01)
    figures, right = decide(run(SHRINKING), free_start_wave(np.linspace(41e-12, 10e-12, 11)))
    assert not right
    assert float(figures["short_free_offset_last_ps"]) == pytest.approx(10.0, abs=0.01)


def test_a_free_run_too_short_for_its_period_fails():
    with pytest.raises(loop.measure.MeasureError):
        decide(run(SHRINKING), free_start_wave(DRIFTING, periods=1.6))


def test_the_pump_off_run_is_its_own_free_run_and_fails():
    drift = run(DRIFTING, pumped=False)
    figures, right = decide(drift, drift)
    assert not right
    assert figures["short_below_free_run"] == 0
    assert "power_mw" not in figures


def test_a_dead_pump_on_a_ring_drifting_toward_the_reference_fails():
    toward = np.linspace(43e-12, 12e-12, 11)
    figures, right = decide(run(toward, pumped=False), run(toward, pumped=False))
    assert not right
    assert figures["short_charge_right"] == 0
    assert figures["short_below_free_run"] == 0


def test_a_correction_no_better_than_the_free_run_fails():
    figures, right = decide(run(SHRINKING), run(np.linspace(41e-12, 10e-12, 11), pumped=False))
    assert not right
    assert figures["short_charge_right"] == 1
    assert figures["short_below_free_run"] == 0
    assert "power_mw" not in figures


def test_a_collapsed_bias_withholds_power():
    figures, right = decide(run(SHRINKING, bias=0.07), run(DRIFTING, pumped=False))
    assert not right
    assert figures["short_ibias_right"] == 0
    assert "power_mw" not in figures


def test_a_wrong_count_fails():
    figures, right = decide(run(SHRINKING, ratio=15), run(DRIFTING, pumped=False))
    assert not right
    assert figures["short_count"] == 15


def whole_output(monkeypatch, tmp_path, capsys, wave):
    monkeypatch.setattr(loop, "transistor_runs", lambda *arguments: (wave, IBIAS))
    (tmp_path / "whole.log").write_text("Accepted timepoints = 1000\nTransient analysis time = 12.5\n")
    loop.whole(tmp_path, VDD, 0.3, 11)
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    return {name: float(value) for name, value in lines}


def test_the_whole_run_locks_and_gives_its_figures(monkeypatch, tmp_path, capsys):
    printed = whole_output(monkeypatch, tmp_path, capsys, run(np.full(20, 3e-12)))
    assert printed["locked"] == 1
    assert printed["spe_ps"] == pytest.approx(3.0, abs=0.01)
    assert printed["power_mw"] == pytest.approx(0.91, abs=0.001)
    assert printed["whole_count_min"] == 16


def test_the_whole_run_with_a_collapsed_bias_or_a_standing_offset_does_not_lock(monkeypatch, tmp_path, capsys):
    printed = whole_output(monkeypatch, tmp_path, capsys, run(np.full(20, 3e-12), bias=0.07))
    assert printed["locked"] == 0
    assert "power_mw" not in printed and "spe_ps" not in printed
    printed = whole_output(monkeypatch, tmp_path, capsys, run(np.full(20, 100e-12)))
    assert printed["locked"] == 0
    assert "spe_ps" not in printed


def test_whole_core_run_goes_again_at_half_the_step(tmp_path, monkeypatch, capsys):
    calls = []

    def transient(**run):
        calls.append((run["name"], run["tmax"], run["steps"]))
        if len(calls) == 1:
            (tmp_path / f"{run['name']}.log").write_text("doAnalyses: TRAN:  Timestep too small; trouble with node \"ref\"\n")
            raise loop.spice.SimulationError("aborted")
        return {"time": np.zeros(2)}

    monkeypatch.setattr(loop.spice, "run_transient", transient)
    run = {"body": "", "folder": tmp_path, "name": "free", "tstop": 1e-9, "tmax": 2e-12, "steps": 100, "vectors": []}
    loop.whole_core_run(run)
    assert calls == [("free", 2e-12, 100), ("free_fine", 1e-12, 200)]
    assert "free_step_ps = 1" in capsys.readouterr().out


def test_the_core_drives_one_logic_gate_from_wide_and_dec():
    lines = loop.decks.core(nets={"wide": "wide_out"}).splitlines()
    gates = [line.split() for line in lines if line.startswith("N")]
    assert {(gate[2], gate[5]) for gate in gates} == {("wide_out", "nmos_lvt"), ("wide_out", "pmos_lvt"),
                                                      ("dec", "nmos_lvt"), ("dec", "pmos_lvt")}
    wired = {line.split()[1] for line in lines if line.startswith("c") and "{cwire}" in line}
    assert {"wide_out", "wide_out_load", "dec", "dec_load"} <= wired


def test_whole_core_run_refuses_other_failures(tmp_path, monkeypatch):
    def transient(**run):
        (tmp_path / f"{run['name']}.log").write_text("Error: unknown subckt\n")
        raise loop.spice.SimulationError("failed")

    monkeypatch.setattr(loop.spice, "run_transient", transient)
    run = {"body": "", "folder": tmp_path, "name": "short", "tstop": 1e-9, "tmax": 2e-12, "steps": 100, "vectors": []}
    with pytest.raises(loop.spice.SimulationError):
        loop.whole_core_run(run)


def test_the_settling_run_loads_wide_and_steps_down_only_on_a_stop(tmp_path, monkeypatch, capsys):
    steps = []

    def transient(body, folder, name, stop, step, *args, **kwargs):
        steps.append(step)
        assert "Nwide_load_n wide_load wide 0 0 nmos_lvt" in body
        if step == 5e-12:
            (tmp_path / "settling.log").write_text("doAnalyses: TRAN:  Timestep too small; trouble with node \"ref\"\n")
            raise loop.spice.SimulationError("aborted")
        return {"time": np.zeros(2)}

    monkeypatch.setattr(loop.spice, "run_transient", transient)
    loop.settling_run(tmp_path, VDD, 4e9, 1.5e9, 0.0, 0.35)
    assert steps == [5e-12, 4e-12]
    assert "settling_step_ps = 4" in capsys.readouterr().out


def main_calls(monkeypatch, tmp_path, arguments):
    """Runs that main starts, with every simulation replaced, and the free run the short runs got."""
    calls, given = [], {}
    monkeypatch.setattr(loop.sys, "argv", ["loop.py", *arguments])
    monkeypatch.setattr(loop.spice, "environment", lambda: {"SIGNOFF_DIR": str(tmp_path)})
    monkeypatch.setattr(loop.spice, "corner_value", lambda name: {"vdd": VDD, "cscale": 1.0}[name])
    monkeypatch.setattr(loop, "preset_band", lambda folder, vdd: 11)
    monkeypatch.setattr(loop, "tuning_curve", lambda folder, vdd, band: (np.array(loop.TUNING_VOLTS), np.zeros(5)))
    monkeypatch.setattr(loop.measure, "tuning_fit", lambda volts, frequencies, target: (4e9, 2e9, 0.0, 0.3))
    settling = run(np.r_[100e-12, np.full(30, 3e-12)])
    monkeypatch.setattr(loop, "settling_run", lambda *a: calls.append(("settling", a[-1])) or settling)
    monkeypatch.setattr(loop, "pump_and_detector", lambda folder, v: calls.append(("blocks", v)) or (50e-6, 50e-6, 40e-12, 40e-12))
    monkeypatch.setattr(loop, "free_start", lambda folder, vdd, v, band: calls.append(("free", v)) or ("start", IBIAS, 2e-9, 4e9))
    monkeypatch.setattr(loop, "model_agreement", lambda *a, **k: (5.0, 5.0))

    def transistor_runs(folder, vdd, v_start, *rest, first_free=None, **options):
        given.update(v_start=v_start, first_free=first_free)
        return run(SHRINKING), IBIAS, run(DRIFTING, pumped=False)

    monkeypatch.setattr(loop, "transistor_runs", transistor_runs)
    loop.main()
    return calls, given


def test_the_first_free_run_starts_at_the_fitted_voltage_beside_the_settling_run(monkeypatch, tmp_path, capsys):
    calls, given = main_calls(monkeypatch, tmp_path, [])
    assert sorted(calls) == [("blocks", 0.3), ("free", 0.3), ("settling", 0.3)]
    assert given == {"v_start": 0.3, "first_free": ("start", IBIAS, 2e-9, 4e9)}
    assert "locked = 1" in capsys.readouterr().out


def test_the_preset_offset_case_makes_no_free_run_and_measures_the_blocks_once(monkeypatch, tmp_path):
    calls, given = main_calls(monkeypatch, tmp_path, ["--preset-offset"])
    assert sorted(calls) == [("blocks", 0.3), ("settling", 0.3), ("settling", 0.3 + loop.PRESET_OFFSET)]
    assert given == {}


def test_the_short_run_is_the_only_long_run_and_the_free_run_is_made_long_enough(monkeypatch, tmp_path, capsys):
    made = []
    free = free_start_wave(DRIFTING)

    def free_start_run(folder, vdd, v_start, band, periods=loop.FREE_PERIODS):
        made.append(("free", round(v_start, 6), periods))
        return "start", IBIAS, 3.87e-9, 4.001e9, free

    def whole_core_run(run):
        made.append((run["name"], run["tstop"]))
        return run

    monkeypatch.setattr(loop, "free_start_run", free_start_run)
    monkeypatch.setattr(loop, "whole_core_run", whole_core_run)
    first_free = ("start", IBIAS, 3.87e-9, 4.002e9)
    short, ibias, given = loop.transistor_runs(tmp_path, VDD, 0.35, loop.SHORT_CYCLES, loop.LEAD, 11, free_run=True,
                                               gain=2e9, first_free=first_free)
    assert made == [("free", 0.349, loop.PUMP_OFF_PERIODS), ("short", pytest.approx(3.87e-9 + 10.6 * PERIOD))]
    assert given is free and ibias == IBIAS
    printed = capsys.readouterr().out
    assert "short_ring_ghz_at_lock = 4.0020" in printed and "short_ring_ghz_at_start = 4.0010" in printed
    made.clear()
    short, _, given = loop.transistor_runs(tmp_path, VDD, 0.35, loop.SHORT_CYCLES, loop.LEAD, 11, pump="lo",
                                           free_run=True, gain=2e9, first_free=first_free)
    assert made == [("free", 0.349, loop.FREE_PERIODS), ("short", pytest.approx(3.87e-9 + 10.6 * PERIOD))]
    assert given is short
