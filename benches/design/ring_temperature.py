#!/usr/bin/env python3
"""Frequency of one band of the ring at 0.35 V over -40, 25 and 125 C, with its window span, band step and
drift over 20 C at the corner's own temperature, as the ring bench takes them.

usage: ring_temperature.py CORNER BAND WORK_FOLDER [--base COMMIT] [OLD=>NEW ...]
The ring is analog/ring.sp, or the file at COMMIT with --base, and each OLD=>NEW replaces text of it in the
run's netlist only. Up to LUGSAIL_NGSPICE_RUNS runs side by side."""
import importlib.util
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lugsail import ringwindow, spice  # noqa: E402

TEMPERATURES = (-40.0, 25.0, 125.0)


def module(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


def main():
    arguments = sys.argv[1:]
    base = None
    if "--base" in arguments:
        index = arguments.index("--base")
        base = arguments[index + 1]
        del arguments[index:index + 2]
    name, band, work = arguments[0], int(arguments[1]), Path(arguments[2]).resolve()
    changes = arguments[3:]
    drift_deck = module("ring_drift", ROOT / "benches/design/ring_drift.py")
    if base is not None:
        text = subprocess.run(["git", "show", f"{base}:analog/ring.sp"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout
        drift_deck.ROOT = Path(work) / "base"
        (drift_deck.ROOT / "analog").mkdir(parents=True, exist_ok=True)
        (drift_deck.ROOT / "signoff").mkdir(exist_ok=True)
        (drift_deck.ROOT / "benches").mkdir(exist_ok=True)
        (drift_deck.ROOT / "analog/ring.sp").write_text(text)
        for other in ("analog/outbuf.sp", "analog/div2.sp", "signoff/lugsail.limits.toml", "benches/crossings.toml"):
            (drift_deck.ROOT / other).write_text((ROOT / other).read_text())
    entry = drift_deck.setup(name, work, changes)
    ring = module("ring_bench", ROOT / "benches/ring.py")
    vdd, temperature = entry["vdd"], float(entry["temp"])
    middle = round(ring.MIDDLE, 3)
    low, high = ring.WINDOW
    neighbours = [other for other in (band - 1, band + 1) if 0 <= other < 16]
    points = [(band, low), (band, middle), (band, high)] + [(other, middle) for other in neighbours]
    local = ringwindow.drift_temperatures(temperature)
    others = sorted({*TEMPERATURES, *local} - {temperature})
    calls = [lambda: ring.frequencies("curve", points, ring.MEASURE_SLOPES, None, False, vdd)]
    calls += [lambda at=at: ring.frequencies(f"middle_{at:g}", [(band, middle)], ring.MEASURE_SLOPES, None, False, vdd, at)
              for at in others]
    curve, *moved = spice.side_by_side(calls)
    f_middle = curve[(band, middle)]
    at_temperature = {temperature: f_middle}
    at_temperature.update({at: table[(band, middle)] for at, table in zip(others, moved)})

    drift = ringwindow.drift_per_degree(f_middle, temperature, {at: at_temperature[at] for at in local})
    use = ringwindow.window_use_pct(f_middle, [curve[(other, middle)] for other in neighbours], curve[(band, round(low, 3))],
                                    curve[(band, round(high, 3))], drift)
    steps = [100 * (curve[(other, middle)] / f_middle - 1) for other in neighbours]
    span = 100 * (curve[(band, round(high, 3))] - curve[(band, round(low, 3))]) / f_middle
    wide = [(at_temperature[b] / at_temperature[a] - 1) / (b - a) * 1e6 for a, b in zip(TEMPERATURES, TEMPERATURES[1:])]
    print(f"{name} band {band}: " + ", ".join(f"{at_temperature[at] / 1e9:.4f} GHz at {at:g} C" for at in TEMPERATURES)
          + f"; {wide[0]:+.0f} ppm/C from -40 to 25 C, {wide[1]:+.0f} ppm/C from 25 to 125 C")
    print(f"  at {temperature:g} C: {curve[(band, round(low, 3))] / 1e9:.4f} to {curve[(band, round(high, 3))] / 1e9:.4f} GHz "
          f"over the window, span {span:.2f} %, steps " + " ".join(f"{value:+.2f}" for value in steps)
          + f" %, drift {drift * 1e6:+.0f} ppm/C over 20 C, window use {use:.1f} %")


if __name__ == "__main__":
    main()
