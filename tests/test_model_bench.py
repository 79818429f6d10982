import importlib.util
from pathlib import Path

import pytest

from lugsail.spice import SimulationError

spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parent.parent / "benches" / "model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)


def test_least_margin_bandwidth_in_both_orders():
    assert model.least_margin_bandwidth([6e6, 13e6]) == 6e6
    assert model.least_margin_bandwidth([13e6, 6e6]) == 6e6
    assert model.least_margin_bandwidth([14.5e6, 5.8e6]) == 14.5e6
    assert model.least_margin_bandwidth([5.8e6, 14.5e6]) == 14.5e6
    assert model.least_margin_bandwidth([5.5e6, 13e6]) == 5.5e6
    assert model.least_margin_bandwidth([16e6, 4.5e6]) == 16e6


def test_drift_goes_toward_the_other_end():
    assert model.other_temperature(125) == 105
    assert model.other_temperature(-40) == -20
    assert model.other_temperature(25) == 45


def test_band_tables_at_both_range_ends_and_near_the_corner():
    assert model.side_temperatures(25) == {"cold": -40, "near": 45, "hot": 125}
    assert model.side_temperatures(125) == {"cold": -40, "near": 105, "hot": 125}
    assert model.side_temperatures(-40) == {"cold": -40, "near": -20, "hot": 125}


def test_drift_figures_of_a_held_lock_and_of_a_band_step():
    held = {"drift_locked": 1, "drift_band_steps": 0, "drift_end_lock": 1}
    assert model.drift_figures("cold_to_hot", held) == [
        "drift_lock_cold_to_hot = 1", "drift_band_steps_cold_to_hot = 0", "drift_end_lock_cold_to_hot = 1"]
    stepped = {"drift_locked": 0, "drift_lost_c": 72.14, "drift_band_steps": 2, "drift_relock_s": 1.2e-6,
               "drift_end_lock": 1}
    assert model.drift_figures("hot_to_cold", stepped) == [
        "drift_lock_hot_to_cold = 0", "drift_lost_hot_to_cold_c = 72.1", "drift_band_steps_hot_to_cold = 2",
        "drift_relock_hot_to_cold_us = 1.200", "drift_end_lock_hot_to_cold = 1"]


def test_a_standby_drift_case_reports_no_held_lock():
    figures = {"drift_locked": 0, "drift_band_steps": 3, "drift_relock_s": 10.184e-6, "drift_end_lock": 1}
    assert model.drift_figures("standby_hot_to_cold", figures, standby=True) == [
        "drift_band_steps_standby_hot_to_cold = 3", "drift_relock_standby_hot_to_cold_us = 10.184",
        "drift_end_lock_standby_hot_to_cold = 1"]


def _curve(peak_volts):
    """Bands 4 % apart from 2.4 GHz, each rising fastest at peak_volts with 2.4 GHz/V there."""
    return lambda band, volts: 2.4e9 * 1.04 ** band + 2.4e9 * (volts - 0.35) - 20e9 * (volts - peak_volts) ** 3


def _fake_ring(monkeypatch, curve):
    runs = []

    def sweep(folder, name, temperature, points, length, restart, vdd, step):
        runs.append((name, temperature, list(points), step))
        return [curve(band, volts) for band, volts in points]

    monkeypatch.setattr(model, "sweep", sweep)
    return runs


def _spans(curve):
    return [(curve(band, model.WINDOW[0]), curve(band, model.WINDOW[1])) for band in range(16)]


def test_gain_is_taken_inside_the_window_as_well_as_at_its_ends(monkeypatch):
    _fake_ring(monkeypatch, _curve(0.36))
    spans = _spans(_curve(0.36))
    gains = model.slope_gains(None, 25.0, 0.7, spans)
    band = model.bands_in_use(spans)[16]
    assert len(gains[band]) == len(model.GAIN_POINTS)
    step = model.ring.SLOPE_STEP
    for start, gain in zip(model.INTERIOR, gains[band][1:-1]):
        assert gain == pytest.approx((_curve(0.36)(band, start + step) - _curve(0.36)(band, start)) / step)
    assert max(gains[band]) == gains[band][2]
    assert max(gains[band]) > max(gains[band][0], gains[band][-1])


def test_slopes_are_measured_once_for_every_band_in_use(monkeypatch):
    runs = _fake_ring(monkeypatch, _curve(0.36))
    spans = _spans(_curve(0.36))
    gains = model.slope_gains(None, 25.0, 0.7, spans)
    assert len(runs) == 1 and runs[0][3] == model.ring.TMAX
    points = runs[0][2]
    assert len(points) == len(set(points)) == 10 * len(gains)
    assert set(gains) == set(model.bands_in_use(spans).values())


def test_a_band_table_reads_each_band_at_both_window_ends(monkeypatch):
    curve = lambda band, volts: 2.4e9 * 1.04 ** band + 1e9 * volts
    runs = _fake_ring(monkeypatch, curve)
    spans, step = model.band_table(None, -40.0, 0.7, (0.2198, 0.4796), "ring_bands_cold")
    assert spans == [(curve(band, 0.2198), curve(band, 0.4796)) for band in range(16)]
    assert step == model.TABLE_STEPS[0] and len(runs) == 1
    name, temperature, points, step = runs[0]
    assert (name, temperature, len(points), step) == ("ring_bands_cold", -40.0, 32, model.TABLE_STEPS[0])
    assert points[0] == (0, 0.2198) and points[-1] == (0, 0.4796)


def test_a_middle_table_reads_each_band_once_in_its_own_run(monkeypatch):
    curve = lambda band, volts: 2.4e9 * 1.04 ** band + 1e9 * volts - 2e9 * (volts - 0.35) ** 2
    runs = _fake_ring(monkeypatch, curve)
    middle, _ = model.band_table(None, 25.0, 0.7, (0.3498,), "ring_bands_mid")
    assert middle == [(curve(band, 0.3498),) for band in range(16)]
    assert len(runs) == 1 and len(runs[0][2]) == 16
    assert [band for band, _ in runs[0][2]] == model.ring.GRAY


def test_a_table_that_stops_goes_again_at_the_next_step(monkeypatch):
    runs = _fake_ring(monkeypatch, lambda band, volts: 2.4e9 * 1.04 ** band + 1e9 * volts)
    fake = model.sweep

    def stops_above_1ps(folder, name, temperature, points, length, restart, vdd, step):
        measured = fake(folder, name, temperature, points, length, restart, vdd, step)
        if step > 1e-12:
            raise model.spice.SimulationError(f"{name}: time step too small")
        return measured

    monkeypatch.setattr(model, "sweep", stops_above_1ps)
    _, step = model.band_table(None, -40.0, 0.7, (0.2198, 0.4796), "ring_bands")
    assert step == 1e-12
    assert [name for name, *_ in runs] == ["ring_bands", "ring_bands_2ps", "ring_bands_1ps"]
    with pytest.raises(model.spice.SimulationError):
        model.band_table(None, -40.0, 0.7, (0.2198, 0.4796), "ring_bands", steps=model.TABLE_STEPS[:2])


def test_a_band_that_falls_inside_the_window_is_refused(monkeypatch):
    curve = lambda band, volts: 2.4e9 * 1.04 ** band + 0.5e9 * (volts - 0.35) - 3e9 * abs(volts - 0.36)
    _fake_ring(monkeypatch, curve)
    with pytest.raises(model.measure.MeasureError):
        model.slope_gains(None, 25.0, 0.7, _spans(lambda band, volts: 2.4e9 * 1.04 ** band + 1e9 * volts))


def test_relock_scales_go_from_the_process_toward_tt():
    assert model.relock_cases("tt") == [(16, scale / 100) for scale in range(96, 105)] + [(12, 1.0), (14, 1.0)]
    assert model.relock_cases("ss") == [(16, 1.0), (16, 1.01), (16, 1.02), (16, 1.03), (16, 1.04), (12, 1.0), (14, 1.0)]
    assert model.relock_cases("ff") == [(16, 0.96), (16, 0.97), (16, 0.98), (16, 0.99), (16, 1.0), (12, 1.0), (14, 1.0)]
    for process in ("", "ss_fast_rc", None):
        with pytest.raises(model.measure.MeasureError):
            model.relock_cases(process)


def test_relock_is_the_longest_held_run_with_its_scale_and_n():
    runs = [(16, 0.96, 0.816e-6), (16, 1.04, 0.912e-6), (12, 1.0, 0.688e-6)]
    for ordered in (runs, runs[::-1]):
        lines = model.relock_figures(ordered)
        assert lines[-3:] == ["relock_us = 0.912", "relock_scale = 1.04", "relock_n = 16"]
        assert "relock_n16_x096_us = 0.816" in lines and "relock_n12_x100_us = 0.688" in lines
        assert "relock_band_steps = 0" in lines and "relock_unlocked = 0" in lines


def test_a_band_step_at_any_scale_leaves_relock_unmeasured():
    stepped = [model.logicsim.BandStepped(1.408e-6, 10, 11), model.logicsim.BandStepped(1.488e-6, 11, 10)]
    runs = [(16, 0.96, stepped[0]), (16, 1.0, 0.816e-6), (16, 1.02, stepped[1])]
    for ordered in (runs, runs[::-1]):
        lines = model.relock_figures(ordered)
        assert not any(line.startswith("relock_us") for line in lines)
        assert lines[-7:] == ["relock_band_steps = 2", "relock_unlocked = 0", "relock_stepped_us = 1.488",
                              "relock_band_from = 11", "relock_band_to = 10", "relock_scale = 1.02", "relock_n = 16"]
        assert "relock_n16_x096_stepped_us = 1.408" in lines


def test_a_run_without_lock_leaves_relock_unmeasured():
    runs = [(16, 1.0, 0.816e-6), (14, 1.0, model.logicsim.NoRelock("no lock"))]
    lines = model.relock_figures(runs)
    assert not any(line.startswith("relock_us") for line in lines)
    assert "relock_n14_x100_locked = 0" in lines and "relock_unlocked = 1" in lines
    assert lines[-2:] == ["relock_scale = 1.00", "relock_n = 14"]


def test_relock_figures_refuse_missing_or_garbled_runs():
    for runs in ([], [(16, 1.0)], [(13, 1.0, 0.8e-6)], [(16, "1.0", 0.8e-6)], [(16, 1.0, None)],
                 [(16, 1.0, float("nan"))], [(16, 1.0, -0.8e-6)], [(16, 1.0, 0.8e-6), (16, 1.0, 0.9e-6)]):
        with pytest.raises(model.measure.MeasureError):
            model.relock_figures(runs)
