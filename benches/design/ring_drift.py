#!/usr/bin/env python3
"""Tuning curve, band step and 20 C drift of one band of analog/ring.sp at one corner.

usage: ring_drift.py CORNER BAND WORK_FOLDER [OLD=>NEW ...]
CORNER is tt, ss, ff or a crossing of benches/crossings.toml. Each OLD=>NEW replaces text of analog/ring.sp
in the run's netlist only, to try a change before it goes into the file. Up to LUGSAIL_NGSPICE_RUNS runs
side by side."""
import importlib.util
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lugsail import ringwindow, spice  # noqa: E402

VOLTS = (0.22, 0.285, 0.35, 0.415, 0.48)
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


def corner(name):
    corners = tomllib.loads((ROOT / "signoff/lugsail.limits.toml").read_text())["corner"]
    corners += tomllib.loads((ROOT / "benches/crossings.toml").read_text()).get("corner", [])
    for entry in corners:
        if entry["name"] == name:
            return entry
    raise SystemExit(f"no corner {name}")


def setup(name, work, changes):
    entry = corner(name)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    header = [f"* {name}", f".include {pdk}/asap7/models/ngspice/{MODELS[entry['process']]}", f".temp {entry['temp']}",
              f".param vdd={entry['vdd']}"] + [f".param {key}={value}" for key, value in entry["params"].items()]
    ring_text = (ROOT / "analog/ring.sp").read_text()
    for change in changes:
        old, new = change.split("=>")
        if old not in ring_text:
            raise SystemExit(f"analog/ring.sp has no {old!r}")
        ring_text = ring_text.replace(old, new)
    cells = "\n".join([ring_text, (ROOT / "analog/outbuf.sp").read_text(), (ROOT / "analog/div2.sp").read_text()])
    work.mkdir(parents=True, exist_ok=True)
    (work / "header.spice").write_text("\n".join(header) + "\n")
    (work / "cells.spice").write_text(cells)
    (work / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                     f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    os.environ.update(SIGNOFF_HEADER=str(work / "header.spice"), SIGNOFF_NETLIST=str(work / "cells.spice"),
                      SIGNOFF_DIR=str(work), SIGNOFF_VDD=str(entry["vdd"]), SIGNOFF_TEMP=str(entry["temp"]),
                      SPICE_USERINIT_DIR=str(work))
    return entry


def main():
    name, band, work = sys.argv[1], int(sys.argv[2]), Path(sys.argv[3]).resolve()
    entry = setup(name, work, sys.argv[4:])
    spec = importlib.util.spec_from_file_location("ring_bench", ROOT / "benches/ring.py")
    ring = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(ring)
    vdd, temperature = entry["vdd"], entry["temp"]
    neighbours = [other for other in (band - 1, band + 1) if 0 <= other < 16]
    points = [(band, volts) for volts in VOLTS] + [(other, ring.MIDDLE) for other in neighbours]
    others = ringwindow.drift_temperatures(temperature)
    calls = [lambda: ring.frequencies("curve", points, ring.MEASURE_SLOPES, None, False, vdd)]
    calls += [lambda at=at: ring.frequencies(f"drift_{at:g}", [(band, ring.MIDDLE)], ring.MEASURE_SLOPES, None, False,
                                             vdd, at) for at in others]
    curve, *moved = spice.side_by_side(calls)
    f = [curve[(band, volts)] for volts in VOLTS]
    middle = curve[(band, ring.MIDDLE)]
    drift = ringwindow.drift_per_degree(middle, temperature, {at: table[(band, ring.MIDDLE)] for at, table in zip(others, moved)})
    use = ringwindow.window_use_pct(middle, [curve[(other, ring.MIDDLE)] for other in neighbours], f[0], f[-1], drift)
    secants = [(high - low) / (v1 - v0) / 1e9 for low, high, v0, v1 in zip(f, f[1:], VOLTS, VOLTS[1:])]
    steps = [100 * (curve[(other, ring.MIDDLE)] / middle - 1) for other in neighbours]
    print(f"{name} band {band}: " + " ".join(f"{value / 1e9:.4f}" for value in f) + " GHz at " + " ".join(f"{v}" for v in VOLTS))
    print(f"  secants " + " ".join(f"{value:.3f}" for value in secants) + " GHz/V, span "
          f"{100 * (f[-1] - f[0]) / middle:.2f} %, steps " + " ".join(f"{value:+.2f}" for value in steps)
          + f" %, drift {drift * 1e6:.0f} ppm/C, window use {use:.1f} %")


if __name__ == "__main__":
    main()
