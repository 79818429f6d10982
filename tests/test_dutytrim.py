import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from lugsail.measure import MeasureError
from lugsail.spice import SimulationError

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


trim = load("dutytrim")

HEADER = "/* Generated code: do not edit. */\nVL_DATA(8,clock,0,0)\nVL_DATA(8,reset_n,0,0)\n"


def test_header_ports_keep_the_header_order(tmp_path):
    path = tmp_path / "inputs.h"
    path.write_text(HEADER)
    assert trim.header_ports(path) == ["clock", "reset_n"]
    path.write_text(HEADER.replace("reset_n,0,0", "reset_n,3,0"))
    with pytest.raises(SimulationError, match="wider"):
        trim.header_ports(path)
    path.write_text(HEADER + "VL_DATA(8,start\n")
    with pytest.raises(SimulationError, match="unread"):
        trim.header_ports(path)
    path.write_text("/* Generated code: do not edit. */\n")
    with pytest.raises(SimulationError, match="no ports"):
        trim.header_ports(path)
    with pytest.raises(SimulationError):
        trim.header_ports(tmp_path / "outputs.h")


def vcd(body, names=("decided_d", "decision_d", "chop_d", "sel0_d", "sel1_d", "sel2_d", "sel3_d",
                     "trim2_0_d", "trim2_1_d", "trim2_2_d", "trim2_3_d", "trim2_4_d")):
    symbols = [chr(33 + index) for index in range(len(names))]
    lines = ["$date now $end", "$version ngspice 45 $end", "$timescale 1 fs $end"]
    lines += [f"$var wire 1 {symbol} {name} $end" for symbol, name in zip(symbols, names)]
    lines += ["$enddefinitions $end", "$dumpvars"]
    lines += [f"0{symbol}" for symbol in symbols] + ["$end"]
    table = dict(zip(names, symbols))
    for time, changes in body:
        lines.append(f"#{time}")
        lines += [f"{value}{table[name]}" for name, value in changes]
    return "\n".join(lines) + "\n"


def test_decisions_read_the_trial_at_each_rise_of_decided(tmp_path):
    path = tmp_path / "events.txt"
    # output 2 at code 24 decides high, then at code 20 with chop decides low
    path.write_text(vcd([
        (1_000_000, [("sel1_d", 1), ("trim2_3_d", 1), ("trim2_4_d", 1)]),
        (180_000_000, [("decided_d", 1), ("decision_d", 1)]),
        (184_000_000, [("decided_d", 0)]),
        (188_000_000, [("trim2_3_d", 0), ("trim2_2_d", 1), ("chop_d", 1)]),
        (340_000_000, [("decided_d", 1), ("decision_d", 0)]),
        (344_000_000, [("decided_d", 0)]),
    ]))
    changes = trim.read_vcd(path)
    assert changes[0][0] == 0 and changes[1][0] == pytest.approx(1e-9)
    taken = trim.decisions(changes)
    assert [entry[1:] for entry in taken] == [(2, 0, 24, 1), (2, 1, 20, 0)]
    assert taken[0][0] == pytest.approx(180e-9) and taken[1][0] == pytest.approx(340e-9)


def test_a_decision_without_an_output_or_a_known_level_fails(tmp_path):
    path = tmp_path / "events.txt"
    path.write_text(vcd([(1000, [("sel3_d", 1)]), (2000, [("decided_d", 1)])]))
    with pytest.raises(MeasureError, match="no output selected"):
        trim.decisions(trim.read_vcd(path))
    path.write_text(vcd([(1000, [("sel1_d", 1), ("decision_d", "x")]), (2000, [("decided_d", 1)])]))
    with pytest.raises(MeasureError, match="unknown"):
        trim.decisions(trim.read_vcd(path))


def test_a_garbled_or_missing_history_fails(tmp_path):
    path = tmp_path / "events.txt"
    text = vcd([(1000, [("decided_d", 1)])])
    path.write_text(text.replace("$timescale 1 fs $end", ""))
    with pytest.raises(MeasureError, match="timescale"):
        trim.read_vcd(path)
    path.write_text(text + "1?\n")
    with pytest.raises(MeasureError, match="unread"):
        trim.read_vcd(path)
    path.write_text(text.replace("$dumpvars\n0!\n", "$dumpvars\n"))
    with pytest.raises(MeasureError, match="time 0"):
        trim.read_vcd(path)
    with pytest.raises(MeasureError):
        trim.read_vcd(tmp_path / "none.txt")


def square(t, period, duty, vdd):
    return np.where((t % period) < duty * period, vdd, 0.0)


def end_wave(stop, vdd, levels, duties):
    t = np.arange(0, 24e-9, 1e-12) + stop - 24e-9
    wave = {"time": t}
    for phase in range(8):
        wave[f"v(out{phase})"] = square(t - 0.03e-9 * phase, 0.3e-9, duties[phase], vdd)
    for name in trim.DRIVEN:
        wave[f"v({name})"] = np.full(t.size, vdd * levels.get(name, 0))
    return wave


def test_report_prints_codes_lines_decisions_and_duty():
    vdd, stop = 0.7, 60 * 4e-9
    levels = {"trim0_3": 1, "trim0_4": 1, "sel1": 1, "sel0": 1, "chop": 1, "trim5_0": 1}
    duties = [0.5, 0.52, 0.5, 0.5, 0.5, 0.5, 0.45, 0.5]
    taken = [(180e-9, 0, 0, 16, 1), (340e-9, 0, 0, 24, 0)]
    lines = trim.report(end_wave(stop, vdd, levels, duties), taken, stop, vdd)
    printed = dict(line.split(" = ", 1) for line in lines)
    assert printed["cycles"] == "60" and printed["done"] == "0"
    assert printed["code_0"] == "24" and printed["code_5"] == "1" and printed["code_1"] == "0"
    assert printed["select"] == "3" and printed["chop"] == "1"
    assert printed["decisions"] == "2" and printed["decisions_high"] == "1"
    assert printed["decision_1"].startswith("output 0 chop 0 code 24 dec 0")
    assert float(printed["duty_1_pct"]) == pytest.approx(52, abs=0.2)
    assert float(printed["duty_pct"]) == pytest.approx(45, abs=0.2)


def test_a_line_between_levels_fails():
    vdd, stop = 0.7, 60 * 4e-9
    wave = end_wave(stop, vdd, {}, [0.5] * 8)
    wave["v(chop)"][-1] = 0.35
    with pytest.raises(MeasureError, match="chop"):
        trim.report(wave, [], stop, vdd)


def test_cycles_default_to_the_whole_trim(monkeypatch):
    monkeypatch.delenv("DUTY_TRIM_CYCLES", raising=False)
    assert trim.arguments([]).cycles == trim.CYCLES
    assert trim.arguments(["--cycles", "60"]).cycles == 60
    monkeypatch.setenv("DUTY_TRIM_CYCLES", "")
    assert trim.arguments([]).cycles == trim.CYCLES
    monkeypatch.setenv("DUTY_TRIM_CYCLES", "90")
    assert trim.arguments([]).cycles == 90
    with pytest.raises(SystemExit):
        trim.arguments(["--cycles", "3"])


def test_deck_sets_the_bridge_delays_and_the_library_port_order(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        (tmp_path / name.lower()).touch()
        monkeypatch.setenv(name, str(tmp_path / name.lower()))
    inputs = ["dec", "clock", "reset_n", "start"]
    text = trim.deck("cells.spice", Path("/lib/logic.so"), (inputs, list(reversed(trim.OUTPUTS))), 11, 240e-9, 0.7)
    lines = {line.split()[0]: line for line in text.splitlines() if line.strip()}
    assert lines["abridge_in"].startswith("abridge_in [dec ref reset_a start_a] [dec_d clock_d reset_n_d start_d]")
    assert lines["alogic"].startswith("alogic [dec_d clock_d reset_n_d start_d] [decision_d decided_d done_d")
    assert "rise_delay=1e-11 fall_delay=1e-11" in text
    assert 'd_cosim(simulation="/lib/logic.so" delay=2e-11)' in text
    assert "t_rise=20p t_fall=20p" in text
    assert int(lines["stop"].split()[2]) == pytest.approx(2 * 240e-9 / trim.TMAX, abs=1)
    assert "eprvcd decided_d decision_d" in text


@pytest.mark.skipif(shutil.which("ngspice") is None or shutil.which("verilator") is None,
                    reason="ngspice or verilator is not installed")
def test_vlnggen_builds_the_logic(tmp_path):
    library, inputs, outputs = trim.compile_logic(tmp_path)
    assert library.is_file() and library.name == "duty_trim_cosim.so"
    assert sorted(inputs) == sorted(trim.INPUTS) and sorted(outputs) == sorted(trim.OUTPUTS)
    assert "--top-module" in (tmp_path / "vlnggen.log").read_text()


@pytest.mark.skipif(shutil.which("ngspice") is None or shutil.which("verilator") is None,
                    reason="ngspice or verilator is not installed")
def test_a_failed_build_raises_with_an_old_library_in_place(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module duty_trim_cosim (input logic clock;\n")
    monkeypatch.setattr(trim, "SOURCES", [broken])
    (tmp_path / "duty_trim_cosim.so").write_text("old")
    with pytest.raises(SimulationError, match="did not build"):
        trim.compile_logic(tmp_path)
