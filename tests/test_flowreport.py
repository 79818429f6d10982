import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

from lugsail import flowreport

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BASE = ("asap7", "lugsail", "base")


def work_tree(folder, slow="flow-timing-slow.log"):
    """A flow work tree holding the reports of the recorded run, as flow/run.sh leaves them."""
    shutil.copy(CASES / slow, folder / "timing-slow.log")
    for corner in ("fast", "typical"):
        shutil.copy(CASES / f"flow-timing-{corner}.log", folder / f"timing-{corner}.log")
    logs = folder.joinpath("logs", *BASE)
    reports = folder.joinpath("reports", *BASE)
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "flow-route.json", logs / "5_2_route.json")
    shutil.copy(CASES / "flow-synth-stat.txt", reports / "synth_stat.txt")
    return folder


def test_figures_of_the_recorded_run(tmp_path):
    values, errors = flowreport.figures(work_tree(tmp_path))
    assert errors == []
    # setup is worst at the slow corner, hold at the fast one
    assert values["setup_slack_ps"] == pytest.approx(1718.54)
    assert values["hold_slack_ps"] == pytest.approx(19.03)
    assert values["route_violations"] == 0
    assert values["area_um2"] == pytest.approx(349)
    assert values["power_mw"] == pytest.approx(0.32167)
    assert values["cells"] == 2245


def test_negative_slack_keeps_its_sign(tmp_path):
    values, errors = flowreport.figures(work_tree(tmp_path, slow="flow-timing-negative.log"))
    assert errors == []
    assert values["setup_slack_ps"] == pytest.approx(-12.50)
    assert values["hold_slack_ps"] == pytest.approx(-3.75)


def test_a_missing_corner_section_leaves_out_its_figures(tmp_path):
    work = work_tree(tmp_path)
    log = work / "timing-fast.log"
    log.write_text(log.read_text().replace("corner fast\n", ""))
    values, errors = flowreport.figures(work)
    assert "setup_slack_ps" not in values and "hold_slack_ps" not in values
    assert len(errors) == 2
    assert values["power_mw"] == pytest.approx(0.32167)


def test_a_missing_slack_line_fails(tmp_path):
    text = (CASES / "flow-timing-slow.log").read_text().replace("worst slack min 64.22\n", "")
    section = flowreport.corner_section(text, "slow")
    assert flowreport.worst_slack_ps(section, "max") == pytest.approx(1718.54)
    with pytest.raises(flowreport.FlowReportError):
        flowreport.worst_slack_ps(section, "min")


@pytest.mark.parametrize("garbled", ["19.0.3", "nan", "INF", "1,9.03", "19.03ps"])
def test_a_garbled_slack_fails(garbled):
    text = (CASES / "flow-timing-fast.log").read_text().replace("worst slack min 19.03", f"worst slack min {garbled}")
    with pytest.raises(flowreport.FlowReportError):
        flowreport.worst_slack_ps(flowreport.corner_section(text, "fast"), "min")


def test_a_repeated_slack_line_fails():
    text = (CASES / "flow-timing-fast.log").read_text()
    text = text.replace("worst slack min 19.03\n", "worst slack min 19.03\nworst slack min 25.00\n")
    with pytest.raises(flowreport.FlowReportError):
        flowreport.worst_slack_ps(flowreport.corner_section(text, "fast"), "min")


def test_a_garbled_power_total_fails():
    text = (CASES / "flow-timing-typical.log").read_text().replace("3.2167e-04", "3.2167e-0x")
    with pytest.raises(flowreport.FlowReportError):
        flowreport.total_power_mw(text)


@pytest.mark.parametrize("metrics", [
    '{"detailedroute__route__drc_errors__iter:0": 594}',
    '{"detailedroute__route__drc_errors": "0"}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 0',
])
def test_route_metrics_without_a_count_fail(metrics):
    with pytest.raises(flowreport.FlowReportError):
        flowreport.route_violations(metrics)


def test_route_violations_are_read():
    assert flowreport.route_violations('{"detailedroute__route__drc_errors": 7}') == 7


def test_a_missing_report_fails(tmp_path):
    work = work_tree(tmp_path)
    (work.joinpath("logs", *BASE) / "5_2_route.json").unlink()
    values, errors = flowreport.figures(work)
    assert "route_violations" not in values
    assert errors and errors[0].startswith("route_violations")


def load_bench():
    spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def run_bench(monkeypatch, capsys, work, status):
    bench = load_bench()
    monkeypatch.setenv("FLOW_WORK", str(work))
    monkeypatch.setattr(bench.subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, status))
    code = bench.main()
    return code, capsys.readouterr().out


def test_bench_prints_every_figure(tmp_path, monkeypatch, capsys):
    code, out = run_bench(monkeypatch, capsys, work_tree(tmp_path), 0)
    assert code == 0
    assert "setup_slack_ps = 1718.54\n" in out
    assert "hold_slack_ps = 19.03\n" in out
    assert "route_violations = 0\n" in out
    assert "power_mw = 0.3217\n" in out


def test_bench_fails_without_printing_a_missing_figure(tmp_path, monkeypatch, capsys):
    work = work_tree(tmp_path)
    (work / "timing-slow.log").unlink()
    code, out = run_bench(monkeypatch, capsys, work, 0)
    assert code != 0
    assert "setup_slack_ps" not in out and "hold_slack_ps" not in out
    assert "route_violations = 0\n" in out


def test_bench_fails_when_the_flow_fails(tmp_path, monkeypatch, capsys):
    code, _ = run_bench(monkeypatch, capsys, work_tree(tmp_path), 1)
    assert code != 0
