import re
from pathlib import Path

import pytest

from lugsail import logicsim, loopmodel

NOMINAL = Path(__file__).resolve().parent / "cases" / "nominal.params"


def test_relock_at_nominal(tmp_path):
    seconds = logicsim.relock(NOMINAL, tmp_path)
    # three 16-cycle windows and 48 quiet cycles are the least, the row allows 1 us
    assert 0.24e-6 < seconds < 1.0e-6


def test_relock_in_a_relative_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert 0.24e-6 < logicsim.relock(NOMINAL, Path("run")) < 1.0e-6


def test_relock_at_another_ratio_and_a_scaled_ring(tmp_path):
    assert 0.24e-6 < logicsim.relock(NOMINAL, tmp_path / "n12", n=12) < 1.0e-6
    assert 0.24e-6 < logicsim.relock(NOMINAL, tmp_path / "slow", scale=0.96) < 1.0e-6
    bands = [re.search(r"^relock_band = (\d+)$", (tmp_path / name / "relock.log").read_text(), re.M).group(1)
             for name in ("n12", "slow")]
    # 3.0 GHz and 4.0 GHz from a ring 4 % slow
    assert bands == ["4", "11"]


def test_relock_refuses_a_ratio_or_scale_it_cannot_run(tmp_path):
    for n, scale in ((13, 1.0), (16, "1.0"), (16, 0.0), (16, float("nan")), (16, True)):
        with pytest.raises(RuntimeError):
            logicsim.relock(NOMINAL, tmp_path / "run", n=n, scale=scale)
    assert not (tmp_path / "run").exists()


def test_a_relock_without_lock_is_told_by_the_bench_message():
    bench = (Path(__file__).resolve().parent.parent / "tb" / "logic_tb.sv").read_text()
    assert f'fail("{logicsim.NO_RELOCK}")' in bench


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


def test_the_keeper_offset_is_a_step_of_ctrl_at_hold_release(tmp_path):
    values = loopmodel.read_parameters(NOMINAL)
    held, standby, step = logicsim.keeper_step(NOMINAL, tmp_path / "nominal")
    assert 0.22 < held < 0.48
    assert standby == pytest.approx(loopmodel.keeper_offset(values, held), abs=1e-8)
    assert step == pytest.approx(standby, abs=1e-8)
    assert 1.7e-3 < step < 2.5e-3
    # the other sign, twice as large
    override = tmp_path / "keeper.params"
    override.write_text("keeper_lo -4e-3\nkeeper_hi -4e-3\n")
    assert logicsim.keeper_step(NOMINAL, tmp_path / "negative", override)[2] == pytest.approx(-4e-3, abs=1e-8)


def test_keeper_step_refuses_a_garbled_offset(tmp_path):
    override = tmp_path / "keeper.params"
    override.write_text("keeper_lo 2 mV\n")
    with pytest.raises(RuntimeError):
        logicsim.keeper_step(NOMINAL, tmp_path / "run", override)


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


def drifting(tmp_path, per_degree):
    """The nominal file with its band tables redrawn for one drift per degree."""
    values = loopmodel.read_parameters(NOMINAL)
    values.update(loopmodel.linear_drift(values, per_degree, (values["t_cold"], values["t_near"], values["t_hot"])))
    params = tmp_path / f"drift_{per_degree:g}.params"
    loopmodel.write_parameters(params, values)
    return params


def test_relock_with_a_band_step_gives_no_held_figure(tmp_path):
    params = drifting(tmp_path, -0.0025)
    with pytest.raises(logicsim.BandStepped) as stepped:
        logicsim.relock(params, tmp_path / "run")
    assert stepped.value.after != stepped.value.before
    assert stepped.value.seconds > 0.24e-6


def test_band_step_is_read_only_as_the_single_failure():
    text = "relock_s = 1.2e-06\ncheck failed at cycle 9: band 11 after standby, expected 10\ncase relock: fail\n"
    assert logicsim.FAILED.findall(text) == ["band 11 after standby, expected 10"]
    assert logicsim.BAND_MOVED.match(logicsim.FAILED.findall(text)[0]).groups() == ("11", "10")


DRIFT_TEXT = """drift_start_band = 10
drift_start_ctrl = 0.4100
drift_lost_c = 72.1
drift_lost_ctrl = 0.6555
drift_losses = 1
drift_end_c = 78.3
drift_band_steps = 0
drift_end_band = 10
drift_end_ctrl = 0.6991
drift_end_state = 8
drift_locked = 0
drift_end_lock = 0
"""


def test_drift_figures_are_read_and_checked():
    figures = logicsim.drift_figures(DRIFT_TEXT)
    assert figures["drift_lost_c"] == 72.1
    assert figures["drift_locked"] == 0
    assert "drift_relock_s" not in figures
    with pytest.raises(RuntimeError):
        logicsim.drift_figures(DRIFT_TEXT.replace("drift_start_band = 10\n", ""))
    with pytest.raises(RuntimeError):
        logicsim.drift_figures(DRIFT_TEXT.replace("drift_end_lock = 0\n", ""))
    with pytest.raises(RuntimeError):
        logicsim.drift_figures(DRIFT_TEXT + "drift_locked = 1\n")


def test_drift_holds_lock_without_drift_and_steps_the_band_with_a_large_one(tmp_path):
    flat, steep = drifting(tmp_path, 0.0), drifting(tmp_path, -2.5e-3)
    held, = logicsim.drift(flat, tmp_path / "flat", [("cold_to_hot", True, False)], ramp=5000)
    assert held["drift_locked"] == 1 and held["drift_band_steps"] == 0 and held["drift_end_c"] == 125
    stepped, = logicsim.drift(steep, tmp_path / "steep", [("hot_to_cold", False, False)], ramp=5000)
    print(stepped)
    # the ring speeds up toward the cold end, so the running window check steps the band down
    assert stepped["drift_band_steps"] >= 2 and stepped["drift_end_band"] < stepped["drift_start_band"]
    assert stepped["drift_losses"] == stepped["drift_band_steps"]
    assert 0.25 < stepped["drift_end_ctrl"] < 0.45 and stepped["drift_end_lock"] == 1
    assert stepped["drift_relock_s"] < 1e-6


def drive_search(table, folder):
    """The logic's search asked step by step, each query answered from table; the queries of every
    round and the codes."""
    known, rounds = {}, []
    while True:
        asks, codes = logicsim.trim_search(known, folder)
        if codes is not None:
            assert asks == {}
            return rounds, codes
        rounds.append(asks)
        for phase, (code, chop) in asks.items():
            known[(phase, code, chop)] = table[(phase, code, chop)]


def test_search_asked_step_by_step_finds_the_codes_of_the_whole_table(tmp_path):
    duties = [0.514, 0.478, 0.531, 0.502, 0.489, 0.545, 0.468, 0.520]
    for offset in (0.015, -0.015):
        table = decisions_for(duties, offset)
        rounds, codes = drive_search(table, tmp_path / f"search{offset}")
        assert codes == logicsim.trim(table, tmp_path / f"whole{offset}")
        # five bits in each chop state, every phase asked once a round, chop 0 first
        assert len(rounds) == 10
        assert all(sorted(asks) == list(range(8)) for asks in rounds)
        assert all(chop == (index >= 5) for index, asks in enumerate(rounds) for _, chop in asks.values())
        assert all(asks == {phase: (16, index // 5) for phase in range(8)} for index, asks in enumerate(rounds)
                   if index in (0, 5))


def test_search_asks_in_the_order_of_the_logic(tmp_path):
    # duty 0.53 at code 16 and 0.004 lower a code: the trip lies between codes 23 and 24 without offset
    table = decisions_for([0.53] * 8, 0.0)
    rounds, codes = drive_search(table, tmp_path)
    assert [asks[0] for asks in rounds] == [(16, 0), (24, 0), (20, 0), (22, 0), (23, 0),
                                            (16, 1), (24, 1), (20, 1), (22, 1), (23, 1)]
    assert codes == [24] * 8


def test_search_with_the_first_answers_only_asks_the_second_round(tmp_path):
    known = {(phase, 16, 0): phase % 2 == 0 for phase in range(8)}
    asks, codes = logicsim.trim_search(known, tmp_path)
    assert codes is None
    assert asks == {phase: (24 if phase % 2 == 0 else 8, 0) for phase in range(8)}


def test_search_refuses_garbled_decisions(tmp_path):
    for known in ({(0, 16, 0): 1}, {(0, 16, 0): "yes"}, {(8, 16, 0): True}, {(0, 32, 0): True},
                  {(0, 16, 2): True}, {(0, 16): True}, {("0", 16, 0): True}):
        with pytest.raises(RuntimeError):
            logicsim.trim_search(known, tmp_path)


def test_wake_times_known_answer():
    text = "reference_period_ps = 4000\nring_en_ps = 2000.0\nrstb_ps = 10000.0\n"
    assert logicsim.wake_times(text) == pytest.approx((4e-9, 2e-9, 10e-9))


@pytest.mark.parametrize("text", [
    "",
    "reference_period_ps = 4000\nring_en_ps = 2000.0\n",
    "reference_period_ps = 4000\nring_en_ps = 2000.0\nrstb_ps = 10000.0\nrstb_ps = 10000.0\n",
    "reference_period_ps = 4000\nring_en_ps = 12000.0\nrstb_ps = 10000.0\n",
])
def test_wake_times_refuses_missing_or_garbled_figures(text):
    with pytest.raises(RuntimeError):
        logicsim.wake_times(text)


def test_wake_releases_the_divider_on_a_falling_edge(tmp_path):
    period, ring_en, rstb = logicsim.wake(tmp_path)
    assert period == pytest.approx(4e-9)
    assert ring_en == pytest.approx(0.5 * period)
    assert rstb == pytest.approx(2.5 * period)


def test_model_restarts_as_the_netlist_does(tmp_path):
    values = loopmodel.read_parameters(NOMINAL)
    figures = logicsim.restart_timing(NOMINAL, tmp_path / "nominal", 16)
    assert figures["rise"] == pytest.approx(values["restart_rise_16"], abs=5e-12)
    assert figures["fall"] == pytest.approx(values["restart_fall_16"], abs=5e-12)
    assert figures["error"] == pytest.approx(values["restart_fall_16"] - 4e-9, abs=5e-12)

    # a delay 500 ps longer moves the model's first fall with it
    values["restart_fall_16"] += 500e-12
    longer = tmp_path / "longer.params"
    loopmodel.write_parameters(longer, values)
    figures = logicsim.restart_timing(longer, tmp_path / "longer", 16)
    assert figures["fall"] == pytest.approx(values["restart_fall_16"], abs=5e-12)


def test_model_refuses_a_parameter_file_without_the_restart_delays(tmp_path):
    text = "".join(line + "\n" for line in NOMINAL.read_text().splitlines() if not line.startswith("restart_fall_16"))
    params = tmp_path / "short.params"
    params.write_text(text)
    with pytest.raises(RuntimeError):
        logicsim.restart_timing(params, tmp_path / "run", 16)
