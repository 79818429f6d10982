import subprocess
import sys

import numpy as np
import pytest

from lugsail import spice

SPIN = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.5:\n    pass\n"


def test_mismatch_is_refused_by_a_bench_without_a_case(monkeypatch):
    monkeypatch.delenv("MISMATCH", raising=False)
    spice.refuse_mismatch("ring")
    monkeypatch.setenv("MISMATCH", "0")
    spice.refuse_mismatch("ring")
    for value in ("1", "yes", "2"):
        monkeypatch.setenv("MISMATCH", value)
        with pytest.raises(spice.SimulationError, match="ring"):
            spice.refuse_mismatch("ring")


def test_cpu_minutes_count_finished_children():
    before = spice.cpu_minutes()
    subprocess.run([sys.executable, "-c", SPIN], check=True)
    grown = spice.cpu_minutes() - before
    assert 0.45 / 60 < grown < 1.0 / 60


def test_each_run_is_counted_by_its_own_cpu_time(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "_LEDGER", [])
    spin = spice.run_counted([sys.executable, "-c", SPIN + "print('spun')"], tmp_path, tmp_path / "spin")
    idle = spice.run_counted([sys.executable, "-c", "import sys, time\ntime.sleep(0.5)\nsys.exit(3)"], tmp_path, "idle")
    assert spin.returncode == 0 and spin.stdout == "spun\n"
    assert idle.returncode == 3
    (spin_name, spin_seconds), (idle_name, idle_seconds) = spice.ledger()
    assert spin_name == str(tmp_path / "spin") and idle_name == "idle"
    assert 0.45 < spin_seconds < 1.0
    assert idle_seconds < 0.2


def test_a_run_that_cannot_start_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "_LEDGER", [])
    with pytest.raises(OSError):
        spice.run_counted([str(tmp_path / "missing")], tmp_path, "missing")
    assert spice.ledger() == []


def test_ledger_table_by_name_largest_first(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "_LEDGER", [(str(tmp_path / "ring_bands"), 240.0), ("pump_sweep", 30.0),
                                           (str(tmp_path / "drift" / "cold_to_hot"), 60.0),
                                           (str(tmp_path / "drift" / "cold_to_hot"), 30.0)])
    counted = spice.write_ledger(tmp_path / "cpu_runs.txt", total_minutes=7.0)
    assert counted == pytest.approx(6.0)
    assert (tmp_path / "cpu_runs.txt").read_text().splitlines() == [
        "run runs cpu_minutes", "ring_bands 1 4.00", "drift/cold_to_hot 2 1.50", "pump_sweep 1 0.50",
        "counted_runs - 6.00", "bench_total - 7.00"]


def test_runs_side_by_side_bounded():
    for workers in (0, spice.MAX_RUNS + 1):
        with pytest.raises(spice.SimulationError):
            spice.run_transients([], workers=workers)


def test_side_by_side_keeps_order_and_raises_after_all():
    ended = []

    def call(value):
        def run():
            ended.append(value)
            if value == 1:
                raise spice.SimulationError("planted")
            return value * 10
        return run

    assert spice.side_by_side([call(3), call(2)], workers=2) == [30, 20]
    with pytest.raises(spice.SimulationError):
        spice.side_by_side([call(1), call(4), call(5)], workers=2)
    assert sorted(ended[2:]) == [1, 4, 5]


def test_parallel_runs(monkeypatch):
    monkeypatch.delenv("LUGSAIL_NGSPICE_RUNS", raising=False)
    assert spice.parallel_runs() == spice.MAX_RUNS
    monkeypatch.setenv("LUGSAIL_NGSPICE_RUNS", "1")
    assert spice.parallel_runs() == 1
    for garbled in (str(spice.MAX_RUNS + 1), "0", "one", "", "2.5"):
        monkeypatch.setenv("LUGSAIL_NGSPICE_RUNS", garbled)
        with pytest.raises(spice.SimulationError):
            spice.parallel_runs()


class _Result:
    returncode = 0
    stdout = ""
    stderr = ""


def test_an_operating_point_without_solution_runs_once_more_with_the_lower_shunt(tmp_path, monkeypatch):
    decks = []

    def fake(deck, text):
        decks.append(text)
        if spice.SHUNT in text:
            return _Result(), "Error: The operating point could not be simulated successfully.\n"
        return _Result(), "done\n"

    monkeypatch.setattr(spice, "_ngspice", fake)
    output = spice.run_deck(f"* deck\n{spice.SHUNT}\n.end\n", tmp_path, "deck")
    assert len(decks) == 2 and spice.SHUNT_RETRY in decks[1]
    assert "run again" in output and "run again" in (tmp_path / "deck.log").read_text()
    assert (tmp_path / "deck_first.log").is_file()


def test_a_deck_without_shunts_gets_them_on_the_retry_and_a_failed_retry_fails(tmp_path, monkeypatch):
    failing = "Error: The operating point could not be simulated successfully.\n"
    calls = []
    monkeypatch.setattr(spice, "_ngspice", lambda deck, text: (calls.append(text), (_Result(), failing))[1])
    with pytest.raises(spice.SimulationError):
        spice.run_deck("* deck\nr1 a 0 1k\n.end\n", tmp_path, "plain")
    assert len(calls) == 2 and calls[1].splitlines()[:2] == ["* deck", spice.SHUNT_RETRY]
    with pytest.raises(spice.SimulationError):
        spice.run_deck(f"* deck\n{spice.SHUNT_RETRY}\n.end\n", tmp_path, "retried")
    assert len(calls) == 3


def test_machine_slots_bound_runs_at_once(tmp_path):
    import threading
    import time as clock

    running, peak, lock = [0], [0], threading.Lock()

    def run():
        with spice.machine_slot(count=2, folder=tmp_path):
            with lock:
                running[0] += 1
                peak[0] = max(peak[0], running[0])
            clock.sleep(0.3)
            with lock:
                running[0] -= 1

    threads = [threading.Thread(target=run) for _ in range(5)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert peak[0] == 2
    assert running[0] == 0


def test_machine_slot_freed_after_error(tmp_path):
    with pytest.raises(RuntimeError):
        with spice.machine_slot(count=1, folder=tmp_path):
            raise RuntimeError("planted")
    with spice.machine_slot(count=1, folder=tmp_path) as index:
        assert index == 0


def write_raw(path, names, rows, flags="real", points=None, cut=0):
    header = ["Title: * state", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    body = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - cut])
    return path


def test_last_point_of_a_raw_file(tmp_path):
    names = ["time", "v(out0)", "v(xout0.gate4)"]
    path = write_raw(tmp_path / "state.raw", names, [[0.0, 0.1, 0.7], [1e-12, 0.2, 0.69], [2e-12, 0.35, 0.702]])
    assert spice.last_point(path) == {"time": 2e-12, "v(out0)": 0.35, "v(xout0.gate4)": 0.702}


def test_last_point_refuses_garbled_raw_files(tmp_path):
    names = ["time", "v(out0)"]
    rows = [[0.0, 0.1], [1e-12, 0.2]]
    for name, arguments in (("short", {"cut": 8}), ("complex", {"flags": "complex"}), ("count", {"points": 3}),
                            ("nan", {})):
        path = write_raw(tmp_path / f"{name}.raw", names, [[0.0, 0.1], [1e-12, np.nan]] if name == "nan" else rows,
                         **arguments)
        with pytest.raises(spice.SimulationError):
            spice.last_point(path)
    text = tmp_path / "text.raw"
    text.write_text("Title: * state\nValues:\n 0 0.0\n")
    with pytest.raises(spice.SimulationError):
        spice.last_point(text)
