#!/usr/bin/env python3
"""DC sweep of the tail section of analog/ring.sp against a stand-in for the stages, with the five slopes
of the ring bench estimated from it, at tt, ss and ff.

usage: ring_tail_dc.py WORK_FOLDER [OLD=>NEW ...]
The stand-in is a source behind a resistor into the tail, fitted to the mean tail voltage and stage
current of ring_tail_currents.py runs, and the slope in frequency is the stage current's slope times
the band's frequency per microampere from the same runs (N = 12 band). A sweep takes a fraction of a
second, so it serves to rank tails before the ring bench judges one."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lugsail import spice  # noqa: E402

MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
# open-circuit tail voltage (V), stage resistance (ohm), frequency per stage current (Hz/A), from the
# tail currents of the ring at 7deadd6: tt band 5, ss band 10, ff band 1
STAGES = {"tt": (0.1597, 581, 6.89e12), "ss": (0.1502, 862, 10.0e12), "ff": (0.1765, 403, 4.59e12)}
STARTS = (0.22, 0.285, 0.35, 0.415, 0.46)
DIVIDER = 12


def tail_section(changes):
    """Tail devices of the ring with the lift switch, every other line of the subcircuit left out."""
    text = (ROOT / "analog/ring.sp").read_text()
    for change in changes:
        old, new = change.split("=>")
        if old not in text:
            raise SystemExit(f"analog/ring.sp has no {old!r}")
        text = text.replace(old, new.replace("\\n", "\n"))
    section = text.split("\n* tail\n", 1)[1].split("\n\n", 1)[0]
    lines = [line for line in section.splitlines() if line.strip() and not line.startswith("*")]
    if not lines:
        raise SystemExit("analog/ring.sp has no tail section")
    lines += [line for line in text.splitlines() if line.startswith("Nlift_on ")]
    return "\n".join(lines)


def sweep(corner, work, section):
    entry = ring_corner(corner)
    v0, resistance, _ = STAGES[corner]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    params = " ".join(f"{key}={value}" for key, value in entry["params"].items())
    deck = "\n".join([
        f"* ring tail at {corner}", f".include {pdk}/asap7/models/ngspice/{MODELS[corner]}", f".temp {entry['temp']}",
        f".param vdd={entry['vdd']} {params}", "vdd vdd 0 {vdd}", "vss vss 0 0", "ven en_on 0 {vdd}",
        "vctrl ctrl 0 0.35", f"vstage stage 0 {v0}", "vsense stage stage_sense 0", f"rstage stage_sense tail {resistance}",
        section, ".control", "dc vctrl 0.2 0.5 0.0025", f"wrdata {corner}.txt i(vsense) v(tail)", ".endc", ".end", ""])
    (work / f"{corner}.sp").write_text(deck)
    (work / f"{corner}.txt").unlink(missing_ok=True)
    with spice.machine_slot():
        result = subprocess.run(["ngspice", "-b", f"{corner}.sp"], cwd=work, capture_output=True, text=True,
                                env=dict(os.environ, SPICE_USERINIT_DIR=str(work)))
    if result.returncode != 0 or not (work / f"{corner}.txt").is_file():
        raise SystemExit(f"ngspice failed at {corner}:\n{result.stdout}{result.stderr}")
    data = np.loadtxt(work / f"{corner}.txt", skiprows=1)
    return data[:, 0], data[:, 1], data[:, 3]


def ring_corner(name):
    import tomllib
    for entry in tomllib.loads((ROOT / "signoff/lugsail.limits.toml").read_text())["corner"]:
        if entry["name"] == name:
            return entry
    raise SystemExit(f"no corner {name}")


def main():
    work = Path(sys.argv[1]).resolve()
    work.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (work / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    section = tail_section(sys.argv[2:])
    print("corner stage_ua_0.22 stage_ua_0.35 stage_ua_0.48 tail_mv_0.22 tail_mv_0.48 "
          + " ".join(f"kv_n_{start:.3f}" for start in STARTS) + " peak_to_least")
    for corner in STAGES:
        ctrl, current, tail = sweep(corner, work, section)
        per_ampere = STAGES[corner][2]

        def at(volts):
            return float(np.interp(volts, ctrl, current))
        gains = [(at(start + 0.02) - at(start)) / 0.02 * per_ampere / DIVIDER / 1e6 for start in STARTS]
        print(f"{corner} {at(0.22) * 1e6:.1f} {at(0.35) * 1e6:.1f} {at(0.48) * 1e6:.1f} "
              f"{np.interp(0.22, ctrl, tail) * 1e3:.1f} {np.interp(0.48, ctrl, tail) * 1e3:.1f} "
              + " ".join(f"{gain:.1f}" for gain in gains) + f" {max(gains) / min(gains):.2f}")


if __name__ == "__main__":
    main()
