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


def test_bench_fails_without_its_simulators(tmp_path):
    import os
    import subprocess
    import sys
    bench = Path(__file__).resolve().parent.parent / "benches" / "logic.py"
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(bench)], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "not installed" in result.stderr
    assert "failures = " not in result.stdout


def test_a_failed_compile_raises(tmp_path):
    with pytest.raises(RuntimeError):
        logicsim.build(["false"], tmp_path, "false.log")


def decisions_for(duties, offset, step=-0.004, vdd=0.7):
    table = {}
    for phase, duty in enumerate(duties):
        for code in range(32):
            for chop in range(2):
                plus = (duty + step * (code - 16)) * vdd
                table[(phase, code, chop)] = plus - vdd / 2 + (-offset if chop else offset) > 0
    return table


def test_trim_cancels_the_comparator_offset(tmp_path):
    duties = [0.514, 0.478, 0.531, 0.502, 0.489, 0.545, 0.468, 0.520]
    for offset in (0.015, -0.015):
        codes = logicsim.trim(decisions_for(duties, offset), tmp_path / str(offset))
        for duty, code in zip(duties, codes):
            assert abs(code - (16 + (duty - 0.5) / 0.004)) < 1.0


def test_trim_refuses_a_missing_or_garbled_decision(tmp_path):
    table = decisions_for([0.5] * 8, 0.0)
    del table[(3, 17, 1)]
    with pytest.raises(RuntimeError):
        logicsim.trim(table, tmp_path / "missing")
    table = decisions_for([0.5] * 8, 0.0)
    table[(0, 0, 0)] = 2
    with pytest.raises(RuntimeError):
        logicsim.trim(table, tmp_path / "garbled")


def test_relock_with_a_band_step_gives_no_held_figure(tmp_path):
    text = NOMINAL.read_text()
    drift = next(line for line in text.splitlines() if line.startswith("drift_per_c "))
    params = tmp_path / "drifting.params"
    params.write_text(text.replace(drift, "drift_per_c -0.0025"))
    with pytest.raises(logicsim.BandStepped) as stepped:
        logicsim.relock(params, tmp_path / "run")
    assert stepped.value.after != stepped.value.before
    assert stepped.value.seconds > 0.24e-6


def test_band_step_is_read_only_as_the_single_failure():
    text = "relock_s = 1.2e-06\ncheck failed at cycle 9: band 11 after standby, expected 10\ncase relock: fail\n"
    assert logicsim.FAILED.findall(text) == ["band 11 after standby, expected 10"]
    assert logicsim.BAND_MOVED.match(logicsim.FAILED.findall(text)[0]).groups() == ("11", "10")
