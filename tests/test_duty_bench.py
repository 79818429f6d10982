import importlib.util
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lugsail.measure import MeasureError

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


duty_bench = load("duty")
dutydet = load("dutydet")


def test_staircase_visits_every_code_once_with_settling_by_bit():
    rows, stop = duty_bench.schedule(1.0, 1.0)
    assert sorted(row[0] for row in rows) == list(range(32))
    assert stop == pytest.approx(rows[-1][3])
    for (code, change, start, end), following in zip(rows, rows[1:]):
        assert change < start < end <= following[1] + 1e-15
        assert end - start == pytest.approx(duty_bench.WINDOW)
    waits = {duty_bench.duty.changed_bit(a[0], b[0]): b[2] - b[1] for a, b in zip(rows, rows[1:])}
    # the wide bit's gates take sixteen times the time constant of bit 0
    assert waits[4] - 2 * duty_bench.blocks.decks.EDGE == pytest.approx(16 * (waits[0] - 2 * duty_bench.blocks.decks.EDGE),
                                                                         rel=0.01)
    slow, _ = duty_bench.schedule(1.2, 1.2)
    assert slow[-1][3] > stop


def test_window_holds_a_whole_period_at_the_lowest_frequency():
    assert duty_bench.WINDOW >= 2 / duty_bench.FREQUENCY_RANGE[0]


def test_sampling_ripple_of_a_known_sine_on_a_ramp():
    t = np.arange(0.0, 20e-9, 1e-12)
    wave = 0.01 * t / 20e-9 + 0.4e-3 * np.sin(2 * np.pi * 4e9 * t)
    edges = np.array([3e-9, 7e-9, 11e-9, 15e-9, 19e-9])
    assert dutydet.sampling_ripple(t, wave, edges, 250e-12) == pytest.approx(0.8e-3, rel=0.05)
    assert dutydet.sampling_ripple(t, 2 * wave, edges, 250e-12) == pytest.approx(1.6e-3, rel=0.05)
    with pytest.raises(MeasureError):
        dutydet.sampling_ripple(t, wave, edges[:2], 250e-12)
    with pytest.raises(MeasureError):
        dutydet.sampling_ripple(t[::200], wave[::200], edges, 250e-12)


def test_phase_settings_put_the_other_inputs_opposite():
    settings, expected = dutydet.phase_settings(0.7, 0.005, [2], (0, 1))
    assert len(settings) == 4 and expected == [True, True, False, False]
    high = settings[0]["inputs"]
    assert high[2] == pytest.approx(0.3535) and all(value == pytest.approx(0.3465) for i, value in enumerate(high) if i != 2)
    assert settings[0]["select"] == 2 and [s["chop"] for s in settings] == [0, 1, 0, 1]


def test_window_settings_read_high_above_each_end():
    settings, expected = dutydet.window_settings(0.7)
    for setting, want in zip(settings, expected):
        end = duty_bench.WINDOW_LO if setting["select"] == 8 else duty_bench.WINDOW_HI
        assert (setting["ctrl"] > end) == want
    assert {s["select"] for s in settings} == {8, 9}


def test_latch_nodes_follow_the_comparator_that_decides():
    assert duty_bench.latch_nodes(0) == ("xduty.xp", "xduty.xm")
    assert duty_bench.latch_nodes(7) == ("xduty.xp", "xduty.xm")
    assert duty_bench.latch_nodes(8) == ("xduty.lp", "xduty.lm")
    assert duty_bench.latch_nodes(9) == ("xduty.hp", "xduty.hm")
    with pytest.raises(MeasureError):
        duty_bench.latch_nodes(16)


from lugsail import logicsim  # noqa: E402

VDD = 0.7
PERIOD = 244e-12
STEP = 0.004


def trapezoid(t, share, period, delay, edge=16e-12):
    """Clock with linear edges of edge, high for share of each period at half swing, rising at delay."""
    phase = np.mod(t - delay + edge / 2, period)
    high = share * period
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((high + edge - phase) / edge, 0, 1)
    return VDD * np.minimum(rising, falling)


class FakeChip:
    """Outputs whose duty falls 0.4 % a code from their duty at code 16, and a comparator with an
    offset that chopping turns over; it stands for the ngspice runs of the search."""

    def __init__(self, duties, offset, probe=3e-3):
        self.duties, self.offset, self.probe = duties, offset, probe
        self.runs, self.rounds, self.timings = [], [], []
        self.period = PERIOD

    def duty(self, phase, code):
        return self.duties[phase] - STEP * (code - 16)

    def run_segment(self, folder, seed, netlist, band, codes, start, stop, name, steps=None):
        self.runs.append({"codes": list(codes), "start": start, "stop": stop, "steps": steps})
        t = np.arange(0.0, stop + 0.25e-12, 0.5e-12)
        wave = {"time": t}
        state = {"time": stop, "v(tap)": 0.0, "v(half)": 0.7, "v(halfb)": 0.0, "v(dec)": 0.0, "i(vdd)": 1e-3}
        for phase in range(8):
            wave[f"v(out{phase})"] = trapezoid(t, self.duty(phase, codes[phase]), self.period, phase * self.period / 8 + 20e-12)
            wave[f"v(p{phase})"] = trapezoid(t, 0.5, self.period, phase * self.period / 8)
            state[f"v(out{phase})"] = state[f"v(p{phase})"] = 0.35
            for bit in range(5):
                high = (codes[phase] >> bit) & 1
                state[f"v(xout{phase}.gate{bit})"] = 0.702 if high else -0.003
                state[f"v(xout{phase}.high{bit})"] = 0.5 + 0.01 * bit
                state[f"v(n.xout{phase}.nsw{bit}#di)"] = 0.2
        return wave, state, f"{duty_bench.OUTPUT_PROBE} = {2 * self.probe}\n"

    def decide_settings(self, folder, seed, netlist, settings, vdd, name, timing=None):
        self.timings.append(timing)
        self.rounds.append([(setting["select"], setting["chop"], setting["inputs"]) for setting in settings])
        answers = [setting["inputs"][setting["select"]] - vdd / 2 + (-self.offset if setting["chop"] else self.offset) > 0
                   for setting in settings]
        return answers, self.probe

    def table(self):
        return {(phase, code, chop): self.duty(phase, code) * VDD - VDD / 2 + (-self.offset if chop else self.offset) > 0
                for phase in range(8) for code in range(32) for chop in (0, 1)}


# each half a code off a level that the comparator trips at, and an offset of 1.75 codes
DUTIES = [0.5 + STEP * (n + 0.5) for n in (3, -6, 7, 0, -3, 11, -8, 5)]
OFFSET = 0.0049


def fake_search(monkeypatch, tmp_path, chip, seed=4):
    monkeypatch.setattr(duty_bench, "run_segment", chip.run_segment)
    monkeypatch.setattr(duty_bench, "decide_settings", chip.decide_settings)
    start = chip.run_segment(tmp_path, None, None, 11, [16] * 8, [], 1e-9, "start")[1]
    chip.runs.clear()
    return duty_bench.search_seed(tmp_path, seed, None, 11, VDD, start, PERIOD)


def test_search_finds_the_codes_of_the_whole_table(monkeypatch, tmp_path):
    for offset in (OFFSET, -OFFSET):
        chip = FakeChip(DUTIES, offset)
        table = chip.table()
        # no level lies within 0.3 mV of the comparator's threshold, so the measured means decide alike
        assert min(abs(chip.duty(p, c) * VDD - VDD / 2 + o) for p in range(8) for c in range(32)
                   for o in (offset, -offset)) > 0.3e-3
        result = fake_search(monkeypatch, tmp_path / str(offset), chip)
        assert result["codes"] == logicsim.trim(table, tmp_path / f"whole{offset}")
        assert result["period"] == pytest.approx(PERIOD, rel=1e-6)
        for phase, (share, code) in enumerate(zip(result["trimmed"], result["codes"])):
            assert share == pytest.approx(chip.duty(phase, code), abs=2e-4)
        assert [share for share in result["untrimmed"]] == pytest.approx(DUTIES, abs=2e-4)
        assert result["decisions"] == 80 and len(chip.rounds) == 10


def test_search_runs_only_the_codes_it_asks_for_in_its_order(monkeypatch, tmp_path):
    chip = FakeChip(DUTIES, OFFSET)
    result = fake_search(monkeypatch, tmp_path, chip)
    runs = [run["codes"] for run in chip.runs]
    assert runs[0] == [16] * 8 and runs[-1] == result["codes"]
    # each round decides every phase at the code its search asks, chop 0 for five rounds, then chop 1
    asked = [[(phase, chop) for phase, chop, _ in decisions] for decisions in chip.rounds]
    assert all(pairs == [(phase, index // 5) for phase in range(8)] for index, pairs in enumerate(asked))
    measured = {(phase, code) for codes in runs for phase, code in enumerate(codes)}
    # a run is made only for a code not yet measured, so no two runs but the last repeat one another
    assert len(runs) == result["segments"] and len(runs) <= 12
    assert all(runs[index] != runs[index + 1] for index in range(len(runs) - 2))
    assert (0, 16) in measured and (0, 24) in measured
    # the selected input is held at its level at the asked code; the first round asks code 16 everywhere
    for phase, _, inputs in chip.rounds[0]:
        assert inputs[phase] == pytest.approx(chip.duty(phase, 16) * VDD, abs=0.2e-3)
    assert result["simulated"] == pytest.approx(sum(run["stop"] for run in chip.runs))


def test_restart_holds_the_state_and_copies_the_changed_bits(monkeypatch, tmp_path):
    chip = FakeChip(DUTIES, OFFSET)
    fake_search(monkeypatch, tmp_path, chip)
    second = " ".join(chip.runs[1]["start"])
    assert chip.runs[0]["codes"] == [16] * 8 and chip.runs[1]["codes"][0] == 24
    # 16 to 24 sets bit 3: its gate takes bit 4's pumped level, and its cap is parked
    assert "v(xout0.gate3)=0.702 " in second + " " and "v(xout0.high3)=0.53 " in second + " "
    # 16 to 8 clears bit 4: its gate and newly hung cap take those of bit 0
    assert chip.runs[1]["codes"][1] == 8
    assert "v(xout1.gate4)=-0.003 " in second + " " and "v(xout1.high4)=0.5 " in second + " "
    assert "v(xout0.gate4)=0.702" in second and "v(out0)=0.35" in second
    assert "#" not in second and "v(time)" not in second and "i(vdd)" not in second
    assert all(line.startswith(".ic ") for line in chip.runs[1]["start"])


def test_search_refuses_offsets_that_change_between_runs(monkeypatch, tmp_path):
    chip = FakeChip(DUTIES, OFFSET)
    decide = chip.decide_settings

    def shifting(*arguments):
        answers, probe = decide(*arguments)
        return answers, probe + 1e-6 * len(chip.rounds)
    chip.decide_settings = shifting
    with pytest.raises(duty_bench.measure.MeasureError, match="detector"):
        fake_search(monkeypatch, tmp_path, chip)


def test_search_refuses_ring_offsets_that_change_between_output_runs(monkeypatch, tmp_path):
    chip = FakeChip(DUTIES, OFFSET)
    run = chip.run_segment

    def shifting(*arguments):
        wave, state, log = run(*arguments)
        return wave, state, log.replace(" = ", f" = {len(chip.runs)}")
    chip.run_segment = shifting
    with pytest.raises(duty_bench.measure.MeasureError, match="ring"):
        fake_search(monkeypatch, tmp_path, chip)


def runt_chip(runs):
    """A chip whose out5 has a runt in the reading of the given runs (counted from 1)."""
    chip = FakeChip(DUTIES, OFFSET)
    run = chip.run_segment

    def runt(*arguments):
        wave, state, log = run(*arguments)
        if len(chip.runs) in runs:
            t = wave["time"]
            wave["v(out5)"] = np.where((t > t[-1] - 0.1e-9) & (t < t[-1] - 0.095e-9), 0.0, wave["v(out5)"])
            wave["v(out5)"] = np.where((t > t[-1] - 0.17e-9) & (t < t[-1] - 0.165e-9), VDD, wave["v(out5)"])
        return wave, state, log
    chip.run_segment = runt
    return chip


def test_a_run_not_settled_goes_on_at_the_same_codes(monkeypatch, tmp_path):
    plain = fake_search(monkeypatch, tmp_path / "plain", FakeChip(DUTIES, OFFSET))
    chip = runt_chip({3})
    result = fake_search(monkeypatch, tmp_path / "runt", chip)
    assert result["codes"] == plain["codes"] and result["extra_runs"] == 1
    assert result["segments"] == plain["segments"] + 1
    assert chip.runs[3]["codes"] == chip.runs[2]["codes"]


def test_search_refuses_a_runt_that_stays(monkeypatch, tmp_path):
    chip = runt_chip(set(range(3, 3 + duty_bench.EXTRA_RUNS + 1)))
    with pytest.raises(duty_bench.measure.MeasureError):
        fake_search(monkeypatch, tmp_path, chip)


def test_state_nodes_need_the_outputs():
    with pytest.raises(duty_bench.measure.MeasureError):
        duty_bench.state_nodes({"v(xout0.gate0)": 0.0})


def decision_settings():
    return [{"inputs": [0.35 + 0.001 * phase for phase in range(8)], "select": phase, "chop": phase % 2}
            for phase in (0, 3)]


def fake_environment(monkeypatch, tmp_path):
    for name in ("header", "netlist"):
        (tmp_path / f"{name}.spice").write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def test_quick_decision_deck_clocks_early_and_steps_the_sources(monkeypatch, tmp_path):
    fake_environment(monkeypatch, tmp_path)
    quick = duty_bench.decision_deck(None, None, decision_settings(), VDD, "quick", timing=duty_bench.QUICK_DECISION)
    plain = duty_bench.decision_deck(None, None, decision_settings(), VDD, "plain")
    assert ".option noopiter gminsteps=0" in quick.splitlines() and "noopiter" not in plain
    assert "tanh((time-3.0000e-11)" in quick and "tanh((time-1.5000e-10)" in plain
    # the quick deck starts with the 10 Gohm shunts that its operating points found at ff
    assert ".option rshunt=1e10" in quick.splitlines() and ".option rshunt=1e11" in plain.splitlines()
    quick = duty_bench.decision_deck(None, None, decision_settings(), VDD, "quick", 3e-12, duty_bench.QUICK_DECISION)
    assert quick.count("tran 3e-12 1.4e-10 0 3e-12") == 2 and plain.count("tran 5e-12 4e-10 0 5e-12") == 2
    assert "stop after 933" in quick and "stop after 1600" in plain


def decision_log(values, stop, late=()):
    """Log of a decision deck on decision_settings(); dec of the settings in late has not yet followed
    its latch (xp high gives dec low in chop 0 and high in chop 1)."""
    lines = []
    for index, (value, setting) in enumerate(zip(values, decision_settings())):
        high = (value > VDD / 2) == bool(setting["chop"])
        if index in late:
            high = not high
        lines += [f"lugsail_end_time = {stop}", f"dec_{index} = {value}",
                  f"latchp_{index} = {0.7 if high else 0.0}", f"latchm_{index} = {0.0 if high else 0.7}"]
    return "\n".join(lines) + "\n"


def test_quick_decisions_fall_back_to_the_full_solver(monkeypatch, tmp_path):
    fake_environment(monkeypatch, tmp_path)
    decks = []

    def run_deck(text, folder, name, tstop=None):
        decks.append(text)
        if "noopiter" in text:
            # as ngspice reports it, with a step too small at the first time point
            (tmp_path / f"{name}.log").write_text(duty_bench.NO_OPERATING_POINT + "\n"
                                                  "doAnalyses: TRAN:  Timestep too small; initial timepoint\n")
            raise duty_bench.spice.SimulationError("no operating point")
        return decision_log([0.0, 0.7], 2e-10)
    monkeypatch.setattr(duty_bench.spice, "run_deck", run_deck)
    monkeypatch.setattr(duty_bench, "DECISION_FALLBACKS", [])
    answers, probe = duty_bench.decide_settings(tmp_path, None, None, decision_settings(), VDD, "round",
                                                duty_bench.QUICK_DECISION)
    assert answers == [False, True] and probe is None
    # no quick deck at 2 ps, whose operating point would fail the same way
    assert len(decks) == 2 and "noopiter" not in decks[1] and "tran 3e-12 1.4e-10" in decks[1]
    assert duty_bench.DECISION_FALLBACKS == ["round"]


def test_quick_decisions_step_down_to_2_ps_on_a_transient_that_stops(monkeypatch, tmp_path):
    fake_environment(monkeypatch, tmp_path)
    decks = []

    def run_deck(text, folder, name, tstop=None):
        decks.append(text)
        if "tran 3e-12" in text:
            (tmp_path / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 8.4584e-11\n")
            raise duty_bench.spice.SimulationError("step too small")
        return decision_log([0.0, 0.7], 1.4e-10)
    monkeypatch.setattr(duty_bench.spice, "run_deck", run_deck)
    answers, _ = duty_bench.decide_settings(tmp_path, None, None, decision_settings(), VDD, "round",
                                            duty_bench.QUICK_DECISION)
    assert answers == [False, True] and len(decks) == 2
    assert "noopiter" in decks[1] and "tran 2e-12 1.4e-10" in decks[1]


def test_quick_decisions_wait_for_a_late_dec(monkeypatch, tmp_path):
    fake_environment(monkeypatch, tmp_path)
    decks = []

    def run_deck(text, folder, name, tstop=None):
        decks.append(text)
        return decision_log([0.7, 0.0], 4e-10, late=(1,) if len(decks) == 1 else ())
    monkeypatch.setattr(duty_bench.spice, "run_deck", run_deck)
    monkeypatch.setattr(duty_bench, "DECISION_FALLBACKS", [])
    answers, _ = duty_bench.decide_settings(tmp_path, None, None, decision_settings(), VDD, "round",
                                            duty_bench.QUICK_DECISION)
    assert answers == [True, False] and len(decks) == 2
    assert "tran 3e-12 1.4e-10" in decks[0] and "tran 3e-12 4e-10" in decks[1]
    assert duty_bench.DECISION_FALLBACKS == ["round (dec late)"]
    # a dec between levels at the quick stop also waits for the former stop
    logs = iter([decision_log([0.7, 0.3], 1.4e-10), decision_log([0.7, 0.0], 4e-10)])
    monkeypatch.setattr(duty_bench.spice, "run_deck", lambda *arguments, **keywords: next(logs))
    answers, _ = duty_bench.decide_settings(tmp_path, None, None, decision_settings(), VDD, "round",
                                            duty_bench.QUICK_DECISION)
    assert answers == [True, False] and duty_bench.DECISION_FALLBACKS[-1] == "round (dec late)"
    # still late at the former stop: the round fails
    monkeypatch.setattr(duty_bench.spice, "run_deck", lambda *arguments, **keywords: decision_log([0.7, 0.0], 4e-10, (0,)))
    with pytest.raises(MeasureError, match="follow"):
        duty_bench.decide_settings(tmp_path, None, None, decision_settings(), VDD, "round", duty_bench.QUICK_DECISION)
    monkeypatch.setattr(duty_bench.spice, "run_deck", lambda *arguments, **keywords: decision_log([0.7, 0.3], 4e-10))
    with pytest.raises(MeasureError, match="logic level"):
        duty_bench.decide_settings(tmp_path, None, None, decision_settings(), VDD, "round", duty_bench.QUICK_DECISION)


def test_quick_decisions_refuse_other_failures_and_short_runs(monkeypatch, tmp_path):
    fake_environment(monkeypatch, tmp_path)

    def broken(text, folder, name, tstop=None):
        (tmp_path / f"{name}.log").write_text("Error: unknown subckt\n")
        raise duty_bench.spice.SimulationError("broken")
    monkeypatch.setattr(duty_bench.spice, "run_deck", broken)
    with pytest.raises(duty_bench.spice.SimulationError):
        duty_bench.decide_settings(tmp_path, None, None, decision_settings(), VDD, "round", duty_bench.QUICK_DECISION)
    # a transient that ends short of 0.14 ns is refused
    monkeypatch.setattr(duty_bench.spice, "run_deck", lambda *arguments, **keywords: decision_log([0.0, 0.7], 1.3e-10))
    with pytest.raises(duty_bench.spice.SimulationError):
        duty_bench.decide_settings(tmp_path, None, None, decision_settings(), VDD, "round", duty_bench.QUICK_DECISION)
    monkeypatch.setattr(duty_bench.spice, "run_deck", lambda *arguments, **keywords: decision_log([0.0, 0.3], 4e-10))
    with pytest.raises(MeasureError):
        duty_bench.decide_settings(tmp_path, None, None, decision_settings(), VDD, "round", duty_bench.QUICK_DECISION)


def drifting_chip(phase, size, tau):
    """A chip whose output phase starts size of duty away from its level after each change of its code
    and settles with tau; a run at the same codes goes on from where the run before left it."""
    chip = FakeChip(DUTIES, OFFSET)
    run = chip.run_segment
    age = {"code": None, "time": 0.0}

    def drifting(folder, seed, netlist, band, codes, start, stop, name, steps=None):
        wave, state, log = run(folder, seed, netlist, band, codes, start, stop, name, steps)
        if codes[phase] != age["code"]:
            age["code"], age["time"] = codes[phase], 0.0
        t = wave["time"]
        delay = phase * PERIOD / 8 + 20e-12
        periods = np.floor((t + age["time"] - delay + 8e-12) / PERIOD)
        share = chip.duty(phase, codes[phase]) + size * np.exp(-np.maximum(periods, 0) * PERIOD / tau)
        cycle = np.mod(t + age["time"] - delay + 8e-12, PERIOD)
        wave[f"v(out{phase})"] = VDD * np.minimum(np.clip(cycle / 16e-12, 0, 1),
                                                  np.clip((share * PERIOD + 16e-12 - cycle) / 16e-12, 0, 1))
        age["time"] += round(stop / PERIOD) * PERIOD
        return wave, state, log
    chip.run_segment = drifting
    return chip


# resistors in place of the detector, with the nodes that a decision deck reads
RESISTIVE_DETECTOR = """.subckt dutydet in0 in1 in2 in3 in4 in5 in6 in7 ctrl vlo vhi sel0 sel1 sel2 sel3 chop clk dec vdd vss
rp in0 xp 1k
cp xp vss 1f
rm in1 xm 1k
cm xm vss 1f
rdec clk dec 1k
cdec dec vss 1f
.ends
"""


def test_a_decision_transient_that_stops_short_skips_the_settings_after_it(monkeypatch, tmp_path):
    fake_environment(monkeypatch, tmp_path)
    (tmp_path / "header.spice").write_text(f".param vdd={VDD}\n")
    (tmp_path / "netlist.spice").write_text(RESISTIVE_DETECTOR)
    deck = duty_bench.decision_deck(None, None, decision_settings(), VDD, "guard", 3e-12, duty_bench.QUICK_DECISION)

    def ends(text):
        (tmp_path / "guard.sp").write_text(text)
        output = subprocess.run(["ngspice", "-b", "guard.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
        return [float(value) for value in re.findall(r"^lugsail_end_time = (\S+)", output, re.M)]
    assert ends(deck) == pytest.approx([1.4e-10, 1.4e-10])
    # the first transient capped after five steps, so the second setting never runs
    short = ends(deck.replace("stop after 933", "stop after 5", 1))
    assert len(short) == 1 and short[0] < 1e-10


def test_search_reads_an_output_only_once_it_has_settled(monkeypatch, tmp_path):
    plain = fake_search(monkeypatch, tmp_path / "plain", FakeChip(DUTIES, OFFSET))
    chip = drifting_chip(2, 0.01, 0.8 * PERIOD)
    result = fake_search(monkeypatch, tmp_path / "drift", chip)
    assert result["codes"] == plain["codes"] and result["extra_runs"] > 0
    assert result["trimmed"][2] == pytest.approx(chip.duty(2, result["codes"][2]), abs=0.1 * STEP)
    history = (tmp_path / "drift" / "search_4.txt").read_text()
    assert "out [2] not settled" in history
    extra = [run for run in chip.runs if run["steps"] == duty_bench.SETTLE_STEPS]
    assert len(extra) == result["extra_runs"] and duty_bench.SETTLE_STEPS[0] < duty_bench.TMAX


def test_search_fails_an_output_that_never_settles(monkeypatch, tmp_path):
    with pytest.raises(MeasureError):
        fake_search(monkeypatch, tmp_path, drifting_chip(5, 0.05, 10 * PERIOD))


def test_search_times_its_windows_by_each_run_s_own_period(monkeypatch, tmp_path):
    plain = fake_search(monkeypatch, tmp_path / "plain", FakeChip(DUTIES, OFFSET))
    chip = FakeChip(DUTIES, OFFSET)
    run = chip.run_segment

    def slower(*arguments):
        # after the first run the ring runs 0.05 % slower, as at ff when the codes change
        chip.period = PERIOD * (1.0005 if chip.runs else 1.0)
        return run(*arguments)
    chip.run_segment = slower
    result = fake_search(monkeypatch, tmp_path / "slower", chip)
    assert result["codes"] == plain["codes"] and result["extra_runs"] == plain["extra_runs"] == 0
    assert result["trimmed"] == pytest.approx(plain["trimmed"], abs=1e-4)


def test_output_runs_carry_the_detector_stand_in(monkeypatch, tmp_path):
    fake_environment(monkeypatch, tmp_path)
    cell = (".subckt dutydet in0 in1 in2 in3 in4 in5 in6 in7 ctrl vlo vhi sel0 sel1 sel2 sel3 chop clk dec vdd vss\n"
            "r0 in0 avg0 {40k*rscale}\nc0 avg0 vss {150f*cscale}\nrplus phase plus 40k\n"
            "Nip0 drainp inp tail vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,0.012,1)}\n.ends\n")
    (tmp_path / "offsets.spice").write_text(cell)
    deck = duty_bench.segment_deck(5, tmp_path / "offsets.spice", 11, [16] * 8, [".ic v(out0)=0.1"], 1e-10, "run")
    lines = deck.splitlines()
    assert ".subckt dutyload in0 in1 in2 in3 in4 in5 in6 in7 ctrl vlo vhi sel0 sel1 sel2 sel3 chop clk dec vdd vss" in lines
    assert "rdraw0 draw vss {1e15*(1+agauss(0,0.012,1))}" in lines and "rplus phase plus 40k" not in lines
    instances = [line for line in lines if line.startswith("xduty ")]
    assert len(instances) == 1 and instances[0].endswith(" dutyload")
    assert lines.index(instances[0]) < min(index for index, line in enumerate(lines) if line.startswith(("xring", "xout")))
    assert f"print {duty_bench.OUTPUT_PROBE}" in lines and f"print {duty_bench.PROBE}" not in lines
    # a netlist without the detector cannot give its stand-in
    (tmp_path / "offsets.spice").write_text(cell.replace("dutydet", "other"))
    with pytest.raises(duty_bench.cells.NetlistError):
        duty_bench.segment_deck(5, tmp_path / "offsets.spice", 11, [16] * 8, [".ic v(out0)=0.1"], 1e-10, "run")


def test_output_runs_step_down_to_1_ps_on_a_step_too_small(monkeypatch, tmp_path):
    steps = []

    def run_deck(text, folder, name, tstop=None):
        steps.append(next(line.split()[1] for line in text.splitlines() if line.startswith("tran ")))
        if len(steps) < 3:
            (tmp_path / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; trouble with node \"en\"\n")
            raise duty_bench.spice.SimulationError("step too small")
        raise duty_bench.spice.SimulationError("stop here")
    monkeypatch.setattr(duty_bench.spice, "run_deck", run_deck)
    monkeypatch.setattr(duty_bench, "segment_deck", lambda *arguments: "tran {:.4g} 1e-10 0 x".format(arguments[-1]))
    with pytest.raises(duty_bench.spice.SimulationError, match="stop here"):
        duty_bench.run_segment(tmp_path, 1, None, 11, [16] * 8, [], 1e-10, "run")
    assert steps == ["3e-12", "2e-12", "1e-12"]
    # another failure is not run again
    steps.clear()
    monkeypatch.setattr(duty_bench.spice, "run_deck", lambda *arguments, **keywords: (
        (tmp_path / "run.log").write_text("Error: unknown subckt\n"), steps.append(1),
        (_ for _ in ()).throw(duty_bench.spice.SimulationError("broken"))))
    with pytest.raises(duty_bench.spice.SimulationError, match="broken"):
        duty_bench.run_segment(tmp_path, 1, None, 11, [16] * 8, [], 1e-10, "run")
    assert steps == [1]


def test_codes_table_holds_each_output_before_and_after_trim(tmp_path):
    results = [{"seed": 3, "codes": [20, 11] + [16] * 6, "untrimmed": [0.5231, 0.4812] + [0.5] * 6,
                "trimmed": [0.5012, 0.4991] + [0.5] * 6}]
    duty_bench.write_codes(tmp_path / "duty_codes.csv", results)
    lines = (tmp_path / "duty_codes.csv").read_text().splitlines()
    assert lines[0] == "seed,output,code,untrimmed_pct,trimmed_pct"
    assert lines[1:3] == ["3,0,20,52.310,50.120", "3,1,11,48.120,49.910"]
    assert len(lines) == 9


def test_a_seed_off_the_range_moves_one_band_toward_it():
    bench = load("duty")
    assert bench.next_band(10, 3.70e9, (3.85e9, 4.5e9)) == 11
    assert bench.next_band(10, 4.60e9, (3.85e9, 4.5e9)) == 9
    with pytest.raises(MeasureError):
        bench.next_band(10, 4.0e9, (3.85e9, 4.5e9))
    with pytest.raises(MeasureError):
        bench.next_band(15, 3.70e9, (3.85e9, 4.5e9))
    with pytest.raises(MeasureError):
        bench.next_band(0, 4.60e9, (3.85e9, 4.5e9))
    with pytest.raises(MeasureError):
        bench.next_band(10, float("nan"), (3.85e9, 4.5e9))
