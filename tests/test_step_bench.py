import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def step_bench(tmp_path, rtl):
    target = tmp_path / "step.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(target), *map(str, sorted(rtl.glob("*.sv"))),
                    str(ROOT / "tb" / "step_tb.sv")], check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(target)], check=True, capture_output=True, text=True).stdout
    figures = dict(re.findall(r"^(\w+) = (\d+)$", output, re.M))
    assert {"lock_cycles", "steps", "close_cycles_after_step"} <= figures.keys(), output
    return {name: int(value) for name, value in figures.items()}


def test_close_waits_for_the_new_band_to_lock_after_each_step(tmp_path):
    figures = step_bench(tmp_path, ROOT / "rtl")
    assert figures["steps"] >= 8
    assert figures["close_cycles_after_step"] >= figures["lock_cycles"]


def test_a_sequencer_that_takes_the_stale_lock_is_caught(tmp_path):
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    subprocess.run(["patch", "-d", str(tmp_path), "-p1", "-i", str(ROOT / "tests" / "cases" / "close-stale-lock.patch")],
                   check=True, capture_output=True, text=True)
    figures = step_bench(tmp_path, copy)
    assert figures["close_cycles_after_step"] < figures["lock_cycles"]
