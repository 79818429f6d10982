import importlib.util
from pathlib import Path

import pytest

from lugsail import mismatch
from lugsail.measure import MeasureError

spec = importlib.util.spec_from_file_location("phases_bench", Path(__file__).resolve().parent.parent / "benches" / "phases.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def probes(step=0.04):
    """Bands 0, 5, 10 and 15 of a bank whose period grows by step of band 15's for each code below it."""
    return [(band, 5.0e9 / (1 + step * (15 - band))) for band in (0, 5, 10, 15)]


def test_band_guess_follows_the_period():
    assert bench.band_guess(probes(), 5.0e9) == 15
    assert bench.band_guess(probes(), 5.0e9 / (1 + 0.04 * 8)) == 7
    assert bench.band_guess(probes(), 5.0e9 / (1 + 0.04 * 3.4)) == 12
    assert bench.band_guess(probes(), 1.0e9) == 0
    assert bench.band_guess(probes(), 9.0e9) == 15


def test_band_guess_refuses_a_falling_bank():
    with pytest.raises(MeasureError):
        bench.band_guess([(0, 4.0e9), (5, 3.0e9)], 3.5e9)


def test_label_names_each_target():
    assert [bench.label(target) for target in bench.TARGETS] == ["3p0ghz", "3p5ghz", "4p0ghz"]


def test_seed_comes_before_the_header(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt one d g\nNn d g 0 0 nmos_lvt l=20n nfin=1\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    lines = mismatch.includes(tmp_path / "run", 7).splitlines()
    assert lines[0] == ".option seed=7"
    assert lines[1] == f'.include "{header}"'
    assert "cells_mismatch.spice" in lines[2]
    assert "delvtrand" in (tmp_path / "run" / "cells_mismatch.spice").read_text()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    with pytest.raises(mismatch.MismatchError):
        mismatch.includes(tmp_path / "run", 7)


def test_a_seed_off_its_frequency_runs_again_at_the_loop_s_voltage(monkeypatch):
    calls = []

    def run(seed, target, band, volts, vdd, group=None, suffix=""):
        calls.append((volts, suffix))
        if not suffix:
            raise bench.OffTarget("phases_s8_4p0ghz", 4.085e9, target)
        return {"ok": 1}

    monkeypatch.setattr(bench, "mismatch_run", run)
    results, volts = bench.seed_run(8, 4.0e9, 15, 0.40, 1.2e9, 0.7)
    assert results == {"ok": 1}
    assert volts == pytest.approx(0.40 - 0.085 / 1.2)
    assert calls == [(0.40, ""), (pytest.approx(0.40 - 0.085 / 1.2), "_tuned")]


def test_a_seed_that_would_leave_the_window_is_refused(monkeypatch):
    def run(seed, target, band, volts, vdd, group=None, suffix=""):
        raise bench.OffTarget("phases_s8_4p0ghz", 3.5e9, target)

    monkeypatch.setattr(bench, "mismatch_run", run)
    with pytest.raises(MeasureError):
        bench.seed_run(8, 4.0e9, 15, 0.40, 1.2e9, 0.7)
