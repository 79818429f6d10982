from pathlib import Path

import pytest

from lugsail import logicsim

NOMINAL = Path(__file__).resolve().parent / "cases" / "nominal.params"


def test_relock_at_nominal(tmp_path):
    seconds = logicsim.relock(NOMINAL, tmp_path)
    # three 16-cycle windows and 48 quiet cycles are the least, the row allows 1 us
    assert 0.24e-6 < seconds < 1.0e-6


def test_relock_in_a_relative_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert 0.24e-6 < logicsim.relock(NOMINAL, Path("run")) < 1.0e-6


def test_relock_refuses_a_missing_key(tmp_path):
    lines = [line for line in NOMINAL.read_text().splitlines() if not line.startswith("c1 ")]
    params = tmp_path / "short.params"
    params.write_text("\n".join(lines) + "\n")
    with pytest.raises(RuntimeError):
        logicsim.relock(params, tmp_path / "run")


def test_relock_refuses_a_garbled_number(tmp_path):
    text = NOMINAL.read_text().replace("\nr 8.5e3\n", "\nr 8.5k\n")
    assert "r 8.5k" in text
    params = tmp_path / "garbled.params"
    params.write_text(text)
    with pytest.raises(RuntimeError):
        logicsim.relock(params, tmp_path / "run")


def test_relock_refuses_a_missing_file(tmp_path):
    with pytest.raises(RuntimeError):
        logicsim.relock(tmp_path / "absent.params", tmp_path / "run")


def test_verdict_reads_only_its_own_case():
    assert logicsim.verdict("cycles = 12\ncase standby: pass\n", "standby") == "pass"
    assert logicsim.verdict("case standby: fail\n", "standby") == "fail"
    with pytest.raises(RuntimeError):
        logicsim.verdict("case registers: pass\n", "standby")
    with pytest.raises(RuntimeError):
        logicsim.verdict("cycles = 12\n", "standby")
    with pytest.raises(RuntimeError):
        logicsim.verdict("case standby: pass\ncase standby: pass\n", "standby")
