#!/usr/bin/env python3
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugsail import logicsim, spice  # noqa: E402

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"
NOMINAL = CASES / "nominal.params"

# name, plusargs
LIST = [
    ("startup_12", ["+case=startup", "+ratio=12"]),
    ("startup_14", ["+case=startup", "+ratio=14"]),
    ("startup_16", ["+case=startup", "+ratio=16"]),
    ("preset_ss", ["+case=startup", "+ratio=16", f"+override={CASES / 'preset_ss.params'}"]),
    ("band_06", ["+case=band_06"]),
    ("band_09", ["+case=band_09"]),
    ("below_band0", ["+case=below_band0"]),
    ("above_band15", ["+case=above_band15"]),
    ("frequency_05", ["+case=frequency_05"]),
    ("frequency_1", ["+case=frequency_1"]),
    ("phase_500ps", ["+case=phase_500ps"]),
    ("stopped_feedback", ["+case=stopped_feedback"]),
    ("standby", ["+case=standby"]),
    ("standby_preset", ["+case=standby_preset"]),
    ("restart_timing", ["+case=restart_timing", "+ratio=14"]),
    ("relock", ["+case=relock"]),
    ("standby_step", ["+case=standby_step"]),
    ("duty_offset", ["+case=duty_offset", f"+override={CASES / 'duty_offset.params'}"]),
    ("restart", ["+case=restart"]),
    ("registers", ["+case=registers"]),
    ("drift_up", ["+case=drift_up", "+ramp=20000"]),
    ("drift_down", ["+case=drift_down", "+ramp=20000"]),
]


def case_name(plusargs):
    return next(arg.split("=", 1)[1] for arg in plusargs if arg.startswith("+case="))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    simulators = {
        "icarus": logicsim.compile_icarus(folder / "icarus"),
        "verilator": logicsim.compile_verilator(folder / "verilator"),
    }
    reset = logicsim.compile_icarus(folder / "reset", reset_test=True)

    def one(job):
        simulator, name, plusargs = job
        code, text = logicsim.run(simulators[simulator], NOMINAL, plusargs, folder / simulator, f"{name}.log")
        try:
            result = logicsim.verdict(text, case_name(plusargs))
        except RuntimeError:
            result = "no verdict"
        if code != 0 and result == "pass":
            result = f"exit {code}"
        return simulator, name, result

    jobs = [(simulator, name, plusargs) for simulator in simulators for name, plusargs in LIST]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(one, jobs))

    code, text = logicsim.run(reset, NOMINAL, [], folder / "reset", "reset.log")
    unknown = [line for line in text.splitlines() if line.startswith("unknown_outputs = ")]
    if code != 0 or len(unknown) != 1:
        print("logic bench: the reset test printed no unknown_outputs", file=sys.stderr)
        return 1

    for simulator, name, result in results:
        print(f"case {name} ({simulator}): {result}")
    broken = [f"{name} ({simulator})" for simulator, name, result in results if result not in ("pass", "fail")]
    missed = [f"{name} ({simulator})" for simulator, name, result in results if result != "pass"]
    for item in missed:
        print(f"miss: {item}")
    print(f"failures = {len(missed)}")
    print(f"cases = {len(results)}")
    print(unknown[0])
    spice.print_cpu_minutes()
    if broken:
        print("logic bench: no verdict from " + ", ".join(broken), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RuntimeError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
