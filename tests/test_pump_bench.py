import importlib.util
from pathlib import Path

import numpy as np
import pytest

from lugsail.measure import MeasureError

spec = importlib.util.spec_from_file_location("pump_bench", Path(__file__).resolve().parent.parent / "benches" / "pump.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def square_current(events, up=50e-6, dn=50e-6, stop=6e-9):
    """Current into out: +up during UP pulses and -dn during DN pulses, each WIDTH long."""
    t = np.linspace(0, stop, 6001)
    current = np.zeros_like(t)
    for kind, at in events:
        inside = (t >= at) & (t < at + bench.WIDTH)
        current[inside] = up if kind == "up" else -dn
    return t, current


def test_pulse_currents_read_each_pulse_as_positive():
    events = [("up", 1e-9), ("dn", 3e-9)]
    t, current = square_current(events, up=52e-6, dn=48e-6)
    up, dn = bench.pulse_currents(t, current, events)
    assert up == pytest.approx(52e-6, rel=1e-3)
    assert dn == pytest.approx(48e-6, rel=1e-3)


def test_pulse_currents_refuse_swapped_steering():
    events = [("up", 1e-9), ("dn", 3e-9)]
    t, current = square_current(events)
    with pytest.raises(MeasureError):
        bench.pulse_currents(t, -current, events)
    with pytest.raises(MeasureError):
        bench.pulse_currents(t, current, [("up", 5.8e-9)])


def test_mismatch_is_the_worst_magnitude_in_either_order():
    assert bench.mismatch_pct([50e-6, 52e-6], [50e-6, 48e-6]) == pytest.approx(8.0, rel=1e-6)
    assert bench.mismatch_pct([52e-6, 50e-6], [48e-6, 50e-6]) == pytest.approx(8.0, rel=1e-6)
    assert bench.mismatch_pct([48e-6, 50e-6], [52e-6, 50e-6]) == pytest.approx(8.0, rel=1e-6)
    assert bench.mismatch_pct([50e-6], [25e-6]) == pytest.approx(66.667, rel=1e-4)
    with pytest.raises(MeasureError):
        bench.mismatch_pct([50e-6], [50e-6, 50e-6])
    with pytest.raises(MeasureError):
        bench.mismatch_pct([50e-6], [-50e-6])


def test_compliance_interpolates_each_end():
    levels = np.array([0.15, 0.25, 0.35, 0.45, 0.55])
    up = np.array([50.0, 50.0, 50.0, 50.0, 30.0])
    dn = np.array([30.0, 48.0, 50.0, 50.0, 50.0])
    low, high = bench.compliance(levels, up, dn)
    # dn is 4 % low at 0.25 and 40 % low at 0.15, so the 10 % line falls a sixth of the way down
    assert low == pytest.approx(0.25 - 0.1 * 6 / 36, rel=1e-9)
    # up is 40 % low at 0.55, so the line falls a quarter of the way up
    assert high == pytest.approx(0.475, rel=1e-9)


def test_compliance_stops_at_the_first_miss_and_never_beyond_the_sweep():
    levels = np.array([0.15, 0.25, 0.35, 0.45, 0.55])
    up = np.array([50.0, 60.0, 50.0, 50.0, 50.0])
    dn = np.full(5, 50.0)
    low, high = bench.compliance(levels, up, dn)
    assert 0.25 < low < 0.35
    assert high == pytest.approx(0.55)
    with pytest.raises(MeasureError):
        bench.compliance(levels[::-1], up, dn)
    with pytest.raises(MeasureError):
        bench.compliance(levels + 0.01, up, dn)


def test_enable_time_is_the_first_pair_from_which_all_match():
    starts = np.array([1.5, 5.5, 9.5, 13.5]) * 1e-9
    up = np.array([30.0, 49.0, 50.0, 50.0])
    dn = np.array([50.0, 50.0, 50.0, 50.0])
    assert bench.enable_time(starts, up, dn, 1e-9) == pytest.approx(4.5e-9)
    assert bench.enable_time(starts, dn, up, 1e-9) == pytest.approx(4.5e-9)
    up = np.array([50.0, 40.0, 50.0, 50.0])
    assert bench.enable_time(starts, up, dn, 1e-9) == pytest.approx(8.5e-9)
    assert bench.enable_time(starts, np.full(4, 50.0), dn, 1e-9) == pytest.approx(0.5e-9)


def test_enable_time_of_a_source_that_never_catches_up_is_none():
    starts = np.array([1.5, 5.5, 9.5]) * 1e-9
    assert bench.enable_time(starts, np.array([10.0, 20.0, 40.0]), np.full(3, 50.0), 1e-9) is None
    with pytest.raises(MeasureError):
        bench.enable_time(starts, np.full(3, 50.0), np.full(3, 50.0), 2e-9)
    with pytest.raises(MeasureError):
        bench.enable_time(starts[::-1], np.full(3, 50.0), np.full(3, 50.0), 1e-9)


def test_pulses_put_the_leading_edge_on_the_right_input():
    ref, fb = bench.pulses([("up", 1e-9), ("dn", 3e-9)])
    assert (1e-9, 0) in ref and (1e-9 + bench.WIDTH, 0) in fb
    assert (3e-9, 0) in fb and (3e-9 + bench.WIDTH, 0) in ref
    with pytest.raises(MeasureError):
        bench.pulses([("both", 1e-9)])


def test_preset_time_waits_for_both_nodes():
    t = np.linspace(0, 1e-6, 1001)
    target = np.full_like(t, 0.35)
    out = 0.35 * (1 - np.exp(-t / 50e-9))
    held = 0.35 * (1 - np.exp(-t / 100e-9))
    wave = {"time": t, "v(out)": out, "v(held)": held, "v(vmid)": target}
    expected = 100e-9 * np.log(0.35 / 1e-3)
    assert bench.preset_time(wave, 0.0) == pytest.approx(expected, abs=2e-9)
    wave = {"time": t, "v(out)": held, "v(held)": out, "v(vmid)": target}
    assert bench.preset_time(wave, 0.0) == pytest.approx(expected, abs=2e-9)
    wave["v(held)"] = 0.3 * np.ones_like(t)
    with pytest.raises(MeasureError):
        bench.preset_time(wave, 0.0)


def test_worst_magnitude_in_either_order_and_sign():
    assert bench.worst_magnitude([1.3e-3, -1.8e-3]) == pytest.approx(1.8e-3)
    assert bench.worst_magnitude([-1.8e-3, 1.3e-3]) == pytest.approx(1.8e-3)
    assert bench.worst_magnitude([0.2e-3, 1.3e-3]) == pytest.approx(1.3e-3)
    with pytest.raises(MeasureError):
        bench.worst_magnitude([])
    with pytest.raises(MeasureError):
        bench.worst_magnitude([float("nan"), 1e-3])


def test_the_sweep_holds_the_window_ends_and_the_middle():
    for level in (bench.WINDOW[0], bench.MIDDLE, bench.WINDOW[1]):
        assert np.count_nonzero(np.isclose(bench.LEVELS, level)) == 1
    assert bench.LEVELS[0] < bench.WINDOW[0] and bench.LEVELS[-1] > bench.WINDOW[1]


def test_the_spur_has_a_band_at_every_corner_and_tunes_across_the_window():
    assert set(bench.BAND_4GHZ) == {"tt", "ss", "ff"}
    assert all(0 <= band <= 15 for band in bench.BAND_4GHZ.values())
    assert bench.TUNING[0] == bench.WINDOW[0] and bench.TUNING[-1] == bench.WINDOW[1] and len(bench.TUNING) == 3
    assert bench.RIPPLE_SKIP >= 1 and bench.RIPPLE_CYCLES - bench.RIPPLE_SKIP >= 2


def mismatch_setup(monkeypatch, tmp_path, currents):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cp a b\nNsink a b 0 0 nmos_lvt\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    seen = []

    def sweep(folder, vdd, levels, includes, prefix):
        seed = int(prefix.removeprefix("pump_seed"))
        seen.append(includes)
        assert tuple(levels) == bench.MISMATCH_LEVELS
        return currents(seed)

    monkeypatch.setattr(bench, "sweep", sweep)
    return seen


def test_mismatch_case_prints_the_worst_seed(monkeypatch, tmp_path, capsys):
    def currents(seed):
        dn = np.full(3, 50e-6)
        return dn * (1 + 0.001 * seed * (1 if seed % 2 else -1)), dn
    seen = mismatch_setup(monkeypatch, tmp_path, currents)
    bench.mismatch_case(tmp_path, 0.7)
    printed = capsys.readouterr().out
    assert "mismatch_pct = 2.020" in printed
    assert "mismatch_worst_seed = 20" in printed
    assert len(seen) == 20 and all(text.index(".option seed=") < text.index(".include") for text in seen)
    assert "cells_mismatch.spice" in seen[0]


def test_mismatch_case_refuses_seeds_that_drew_nothing(monkeypatch, tmp_path):
    mismatch_setup(monkeypatch, tmp_path, lambda seed: (np.full(3, 51e-6), np.full(3, 50e-6)))
    with pytest.raises(MeasureError):
        bench.mismatch_case(tmp_path, 0.7)


@pytest.mark.skipif(__import__("shutil").which("iverilog") is None, reason="Icarus is not installed")
@pytest.mark.parametrize("ratio, expected", [(1.06, 6), (1.045, 8)])
def test_a_crossing_takes_the_band_that_the_logic_searches_for(tmp_path, monkeypatch, ratio, expected):
    class Ring:
        GRAY = [code ^ (code >> 1) for code in range(16)]
        MEASURE_BANDS = 0.15e-9

        @staticmethod
        def run(name, points, restart, length):
            return None, list(points), None

        @staticmethod
        def segment_frequencies(wave, segments, stop, vdd):
            return [(band, volts, 4.0e9 * ratio ** (band - expected)) for band, volts in segments], None

    monkeypatch.setattr(bench, "ring_bench", lambda: Ring)
    assert bench.searched_band(tmp_path, 0.7) == expected
