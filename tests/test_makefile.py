import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

pytestmark = pytest.mark.skipif(shutil.which("make") is None, reason="make is not installed")


@pytest.fixture
def project(tmp_path):
    """A copy of the Makefile with a stand-in signoff that prints what it is given."""
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    shutil.copy(ROOT / "requirements.txt", tmp_path / "requirements.txt")
    (tmp_path / ".venv").mkdir()
    (tmp_path / ".venv" / "ready").touch()
    os.utime(tmp_path / "requirements.txt", (1, 1))
    (tmp_path / "doc" / "runs").mkdir(parents=True)
    (tmp_path / "bin").mkdir()
    return tmp_path


def make(project, target, printed, status, *settings):
    signoff = project / "bin" / "signoff"
    signoff.write_text(f"#!/bin/bash\necho \"MISMATCH=$MISMATCH\"\nprintf '%s\\n' {printed!r}\nexit {status}\n")
    signoff.chmod(0o755)
    environment = dict(os.environ, PATH=f"{project / 'bin'}:{os.environ['PATH']}")
    environment.pop("MISMATCH", None)
    return subprocess.run(["make", "--no-print-directory", target, *settings], cwd=project, env=environment,
                          capture_output=True, text=True)


def test_a_failed_bench_fails_the_piped_targets(project):
    for target in ("slice", "loop"):
        assert make(project, target, "loop tt: slice_steps=1", 1).returncode != 0, target
        assert make(project, target, "loop tt: slice_steps=1", 0).returncode == 0, target


def pump_off(project, log, status):
    """make loop-pump-off with the bench's own log holding log, or no log when it is None."""
    folder = project / "build" / "signoff" / "pumpoff.sim.loop" / "spec" / "loop" / "tt"
    shutil.rmtree(project / "build", ignore_errors=True)
    if log is not None:
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(log)
    return make(project, "loop-pump-off", "loop tt: short_count=16 and 3 more", status, "CORNER=tt")


def test_pump_off_passes_only_on_a_printed_locked_0(project):
    assert pump_off(project, "short_count = 16\nlocked = 0\ncpu_minutes = 21.30\n", 1).returncode == 0
    assert "locked = 0" in (project / "doc" / "runs" / "loop-pump-off-tt.txt").read_text()
    assert pump_off(project, "short_count = 16\nlocked = 1\ncpu_minutes = 21.30\n", 0).returncode != 0
    assert pump_off(project, "short_count = 16\nsettling_locked = 0\ncpu_minutes = 2.00\n", 1).returncode != 0
    assert pump_off(project, "loop bench failed: the log has no end time\n", 1).returncode != 0
    assert pump_off(project, None, 1).returncode != 0


def test_blocks_hands_mismatch_to_the_bench(project):
    done = make(project, "blocks", "ring tt: restart=1", 0, "MISMATCH=1")
    assert "MISMATCH=1" in done.stdout
    done = make(project, "blocks", "ring tt: restart=1", 0)
    assert "MISMATCH=0" in done.stdout
    assert make(project, "blocks", "ring bench: MISMATCH=1: the ring bench has no mismatch case yet", 1,
                "MISMATCH=1").returncode != 0


def test_a_failed_trim_run_fails_its_target(project):
    assert make(project, "duty-trim", "trim tt: seed=1", 1).returncode != 0


def test_restart_record_takes_the_run_lines_and_fails_with_the_bench(project):
    folder = project / "build" / "restart" / "ff" / "spec" / "restart" / "ff"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("run enable seed 1 N 14: differential 1\n")
    record = project / "doc" / "runs" / "restart-ff.txt"
    assert make(project, "restart", "restart ff: restart_failures=0", 0, "CORNER=ff").returncode == 0
    text = record.read_text()
    assert "--out build/restart/ff" in text and "restart ff: restart_failures=0" in text
    assert text.index("printed by benches/restart.py") < text.index("run enable seed 1 N 14")
    assert make(project, "restart", "restart ff: restart bench failed", 1, "CORNER=ff").returncode != 0
    assert "run enable seed 1 N 14" in record.read_text()
    (folder / "command.log").unlink()
    assert make(project, "restart", "restart ff: restart_failures=0", 0, "CORNER=ff").returncode != 0


def test_restart_at_a_crossing_is_recorded_with_the_crossings(project):
    folder = project / "build" / "restart" / "ss_cold" / "spec" / "restart" / "ss_cold"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("restart_runs = 40\n")
    done = make(project, "restart-crossing", "restart ss_cold: restart_failures=0", 0, "CORNER=ss_cold")
    assert done.returncode == 0
    text = (project / "doc" / "runs" / "crossings" / "restart-ss_cold.txt").read_text()
    assert "benches/restartcrossings.toml restart --corner ss_cold" in text and "restart_runs = 40" in text


def power(project, status, table=True):
    """make power with a stand-in signoff that leaves the bench's log and, when table is set, its table."""
    folder = project / "build" / "signoff" / "power.sim.power" / "spec" / "power" / "tt"
    written = f"mkdir -p {folder}\nprintf 'ring_power_uw = 450.00\\ncpu_minutes = 9.10\\n' > {folder}/command.log\n"
    if table:
        written += f"printf 'block,power_uw\\nring,450.00\\ntotal,450.00\\n' > {folder}/power.csv\n"
    signoff = project / "bin" / "signoff"
    signoff.write_text(f"#!/bin/bash\n{written}echo 'power tt: ring_power_uw=450.00'\nexit {status}\n")
    signoff.chmod(0o755)
    environment = dict(os.environ, PATH=f"{project / 'bin'}:{os.environ['PATH']}")
    return subprocess.run(["make", "--no-print-directory", "power", "CORNER=tt"], cwd=project, env=environment,
                          capture_output=True, text=True)


def test_power_records_its_run_and_table_and_fails_with_the_bench(project):
    assert power(project, 0).returncode == 0
    record = (project / "doc" / "runs" / "power-tt.txt").read_text()
    assert "benches/power.toml power --corner tt" in record and "cpu_minutes = 9.10" in record
    table = (project / "doc" / "runs" / "power-tt.csv").read_text().splitlines()
    assert table[0].startswith("# generated by make power CORNER=tt") and table[1:] == ["block,power_uw", "ring,450.00", "total,450.00"]
    assert power(project, 1).returncode != 0
    assert power(project, 0, table=False).returncode != 0


def test_ci_record_needs_a_run_folder(project):
    result = make(project, "ci-record", "", 0)
    assert result.returncode != 0
    assert "FROM=DIR" in result.stderr


def test_flow_passes_on_its_figures_whether_or_not_the_rows_are_met(project):
    folder = project / "build" / "signoff" / "lugsail.sim.flow" / "spec" / "flow" / "tt"
    folder.mkdir(parents=True)
    log = folder / "command.log"
    log.write_text("setup_slack_ps = -12.50\nhold_slack_ps = 19.03\nroute_violations = 3\ncpu_minutes = 10.20\n")
    assert make(project, "flow", "row flow_setup, missed: -12.5 (at least 0) at tt", 1).returncode == 0
    text = (project / "doc" / "runs" / "flow.txt").read_text()
    assert "row flow_setup, missed" in text and "route_violations = 3" in text
    log.write_text("hold_slack_ps = 19.03\nroute_violations = 0\ncpu_minutes = 10.20\n")
    assert make(project, "flow", "flow tt: hold_slack_ps=19.03", 1).returncode != 0
    log.unlink()
    assert make(project, "flow", "flow tt: flow bench failed", 1).returncode != 0
