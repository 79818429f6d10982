import subprocess

import pytest

from lugsail import records

LOG = """fmin_ghz = 2.4207
ring bench: band 3 took 0.21 ns to settle
kv_n_mhz_per_v = 84.47
kv_n_mhz_per_v = -1.5e-3
"""


def run_folder(root, benches):
    """A finished run folder: values.csv and, for each (bench, corner), its command.log and table."""
    spec = root / "build" / "signoff" / "lugsail" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nrange_low,tt,2.4207,GHz,schematic\n")
    for (bench, corner), (log, table) in benches.items():
        folder = spec / bench / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(log)
        if table is not None:
            name = records.TABLES[bench][0] if bench in records.TABLES else "other.csv"
            (folder / name).write_text(table)
    return root


RING = "band,ctrl_low_v,f_low_ghz,ctrl_high_v,f_high_ghz\n0,0.2200,2.42070,0.4800,2.71126\n1,0.2200,2.50667,0.4800,2.80693\n"


def test_printed_figures_in_order_and_other_lines_left():
    assert records.printed_figures(LOG) == [("fmin_ghz", 2.4207), ("kv_n_mhz_per_v", 84.47), ("kv_n_mhz_per_v", -1.5e-3)]


def test_a_figure_line_without_a_number_is_refused():
    with pytest.raises(records.RecordError):
        records.printed_figures("fmin_ghz = 2.42 GHz\n")
    with pytest.raises(records.RecordError):
        records.printed_figures("fmin_ghz = nan\n")


def test_summary_lines_of_a_recorded_run():
    text = ("SIGNOFF OPEN lugsail\n\nfigures each bench printed (build/signoff/lugsail/spec/BENCH/CORNER/command.log):\n"
            "ring ss: fmin_ghz=1.9441 kv_n_mhz_per_v=81.65 kv_n_mhz_per_v=74.02 \n"
            "pump tt: spur_dbc=-84.37 hold_shunt_ohm=1e+11\n")
    assert records.figures_from_summary(text) == [
        ("ring", "ss", "fmin_ghz", 1.9441), ("ring", "ss", "kv_n_mhz_per_v", 81.65), ("ring", "ss", "kv_n_mhz_per_v", 74.02),
        ("pump", "tt", "spur_dbc", -84.37), ("pump", "tt", "hold_shunt_ohm", 1e11)]
    with pytest.raises(records.RecordError):
        records.figures_from_summary(text.replace("spur_dbc=-84.37", "spur_dbc=low"))
    with pytest.raises(records.RecordError):
        records.figures_from_summary("SIGNOFF OPEN lugsail\n")


def test_record_of_a_ci_clone(tmp_path):
    source = run_folder(tmp_path / "clone", {("ring", "tt"): (LOG, RING), ("ring", "ss"): ("fmin_ghz = 1.9441\n", RING),
                                             ("bias", "tt"): ("start_ns = 3.23\n", None)})
    (source / "build" / "signoff" / "lugsail" / "report.json").write_text('{"verdict": "SIGNOFF OPEN"}')
    target = tmp_path / "runs"
    written = records.record([source], target, commit="abc1234")
    assert {path.name for path in written} == {"ci-values.csv", "ci-figures.csv", "ci-run.txt", "ci-ring-bands.csv"}
    assert (target / "ci-values.csv").read_text() == (source / "build/signoff/lugsail/spec/values.csv").read_text()
    figures = records.read_figures(target / "ci-figures.csv")
    assert figures[0] == ("bias", "tt", "start_ns", 3.23)
    assert figures[1:] == [("ring", "ss", "fmin_ghz", 1.9441), ("ring", "tt", "fmin_ghz", 2.4207),
                           ("ring", "tt", "kv_n_mhz_per_v", 84.47), ("ring", "tt", "kv_n_mhz_per_v", -1.5e-3)]
    assert records.read_source(target / "ci-figures.csv")[0] == "abc1234"
    run = records.read_run(target / "ci-run.txt")
    assert (run["commit"], run["verdict"]) == ("abc1234", "SIGNOFF OPEN")
    bands = records.read_table(target / "ci-ring-bands.csv",
                               ["corner", "band", "ctrl_low_v", "f_low_ghz", "ctrl_high_v", "f_high_ghz"])
    assert [(row["corner"], row["band"], row["f_high_ghz"]) for row in bands] == [
        ("ss", 0.0, 2.71126), ("ss", 1.0, 2.80693), ("tt", 0.0, 2.71126), ("tt", 1.0, 2.80693)]


def test_commit_is_read_from_the_checkout(tmp_path):
    source = run_folder(tmp_path / "clone", {("bias", "tt"): ("start_ns = 3.23\n", None)})
    subprocess.run(["git", "init", "-q", str(source)], check=True)
    subprocess.run(["git", "-C", str(source), "-c", "user.name=test", "-c", "user.email=test@localhost",
                    "commit", "-q", "--allow-empty", "-m", "test"], check=True)
    head = subprocess.run(["git", "-C", str(source), "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                          check=True).stdout.strip()
    records.record([source], tmp_path / "runs")
    assert records.read_run(tmp_path / "runs" / "ci-run.txt")["commit"] == head
    assert records.read_run(tmp_path / "runs" / "ci-run.txt")["verdict"] == "none, a run of signoff sim"


def test_a_bench_without_its_table_fails(tmp_path):
    source = run_folder(tmp_path / "clone", {("ring", "tt"): (LOG, None)})
    with pytest.raises(records.RecordError, match="ring_bands.csv"):
        records.record([source], tmp_path / "runs", commit="abc1234")


def test_a_garbled_table_or_log_fails(tmp_path):
    garbled = RING.replace("2.50667", "fast")
    source = run_folder(tmp_path / "one", {("ring", "tt"): (LOG, garbled)})
    with pytest.raises(records.RecordError, match="unreadable"):
        records.record([source], tmp_path / "runs", commit="abc1234")
    renamed = RING.replace("f_low_ghz", "low_ghz")
    source = run_folder(tmp_path / "two", {("ring", "tt"): (LOG, renamed)})
    with pytest.raises(records.RecordError, match="columns"):
        records.record([source], tmp_path / "runs", commit="abc1234")
    source = run_folder(tmp_path / "three", {("ring", "tt"): ("fmin_ghz = fast\n", RING)})
    with pytest.raises(records.RecordError):
        records.record([source], tmp_path / "runs", commit="abc1234")


def test_a_missing_run_or_report_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.record([tmp_path / "nothing"], tmp_path / "runs", commit="abc1234")
    source = run_folder(tmp_path / "clone", {})
    with pytest.raises(records.RecordError, match="command.log"):
        records.record([source], tmp_path / "runs", commit="abc1234")
    source = run_folder(tmp_path / "report", {("bias", "tt"): ("start_ns = 3.23\n", None)})
    (source / "build" / "signoff" / "lugsail" / "report.json").write_text("{verdict")
    with pytest.raises(records.RecordError, match="JSON"):
        records.record([source], tmp_path / "runs", commit="abc1234")


def test_tables_of_several_run_folders(tmp_path):
    tt = run_folder(tmp_path / "tt", {("ring", "tt"): (LOG, RING)})
    ff = run_folder(tmp_path / "ff", {("ring", "ff"): (LOG, RING)})
    written = records.record([tt / "build/signoff/lugsail", ff / "build/signoff/lugsail"], tmp_path / "runs",
                             tables_only=True, commit="abc1234")
    assert [path.name for path in written] == ["ci-ring-bands.csv"]
    rows = records.read_table(written[0], ["corner", "band", "ctrl_low_v", "f_low_ghz", "ctrl_high_v", "f_high_ghz"])
    assert [row["corner"] for row in rows] == ["tt", "tt", "ff", "ff"]
    with pytest.raises(records.RecordError):
        records.record([tt, ff], tmp_path / "runs", commit="abc1234")


def test_a_table_without_its_source_line_is_refused(tmp_path):
    path = tmp_path / "ci-agreement.csv"
    path.write_text("corner,cycle,settling_run_ps,model_ps,model_from_preset_ps\ntt,0,50,51,52\n")
    with pytest.raises(records.RecordError, match="first line"):
        records.read_table(path, ["corner", "cycle", "settling_run_ps", "model_ps", "model_from_preset_ps"])
    with pytest.raises(records.RecordError):
        records.read_table(tmp_path / "none.csv", ["corner"])
