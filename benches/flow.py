#!/usr/bin/env python3
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lugsail import flowreport, spice  # noqa: E402

FORMATS = {
    "setup_slack_ps": "{:.2f}",
    "hold_slack_ps": "{:.2f}",
    "route_violations": "{:d}",
    "area_um2": "{:.1f}",
    "power_mw": "{:.4f}",
    "cells": "{:d}",
}


def main():
    work = Path(os.environ.get("FLOW_WORK", ROOT / "build" / "flow")).resolve()
    start = time.monotonic()
    done = subprocess.run([str(ROOT / "flow" / "run.sh")], cwd=ROOT, env=dict(os.environ, FLOW_WORK=str(work)))
    wall = (time.monotonic() - start) / 60

    values, errors = flowreport.figures(work)
    for name, value in values.items():
        print(f"{name} = {FORMATS[name].format(value)}")
    print(f"wall_minutes = {wall:.2f}")
    spice.print_cpu_minutes()

    if done.returncode != 0:
        print(f"flow bench: flow/run.sh exited {done.returncode}", file=sys.stderr)
        return 1
    for error in errors:
        print(f"flow bench: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
