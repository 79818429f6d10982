#!/usr/bin/env python3
"""Tuning curve of one band of analog/ring.sp in 20 mV steps, with the tail node and its branch currents.

usage: ring_tail_currents.py CORNER BAND WORK_FOLDER [OLD=>NEW ...]
Every element of the ring whose first terminal is the tail gets a 0 V source in series, and the table
gives each one's mean current out of the tail over the measured part of each step (negative for the lift,
which feeds the tail). Their sum is the current that the stages draw through the feet. Changes apply to
the run's netlist only, as in ring_drift.py."""
import importlib.util
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import ring_drift  # noqa: E402
from lugsail import spice  # noqa: E402

VOLTS = [round(0.20 + 0.02 * step, 3) for step in range(16)]


def probed(text):
    """The ring subcircuit with a sense source before every element whose first terminal is tail."""
    names = []
    lines = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower() == "ring"
        if inside and len(words) > 2 and words[1] == "tail" and words[0][0].lower() in "nr":
            name = words[0].lower()
            names.append(name)
            lines.append(f"vsense_{name} tail tail_{name} 0")
            line = re.sub(r"^(\S+)\s+tail\s", rf"\1 tail_{name} ", line)
        lines.append(line)
    if not names:
        raise SystemExit("no element on the tail")
    return "\n".join(lines) + "\n", names


def main():
    name, band, work = sys.argv[1], int(sys.argv[2]), Path(sys.argv[3]).resolve()
    entry = ring_drift.setup(name, work, sys.argv[4:])
    cells = work / "cells.spice"
    text, names = probed(cells.read_text())
    cells.write_text(text)
    spec = importlib.util.spec_from_file_location("ring_bench", ROOT / "benches/ring.py")
    ring = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(ring)
    segments, stop = ring.schedule([(band, volts) for volts in VOLTS], ring.MEASURE_SLOPES)
    body = "\n".join(ring.stimulus(segments, False) + ring.loads() + [ring.HELD, ".option method=trap"])
    currents = [f"i(v.xring.vsense_{element})" for element in names]
    vectors = ["v(en)"] + [f"v({node})" for node in ring.PHASES] + ["v(xring.tail)"] + currents
    wave = spice.run_transient(body, work, "tail_currents", stop, ring.TMAX, 2 * stop / ring.TMAX + 1000, vectors)
    results, _ = ring.segment_frequencies(wave, segments, stop, entry["vdd"])
    time = wave["time"]
    ends = [segment[0] for segment in segments[1:]] + [stop]
    print(f"{name} band {band} " + " ".join(sys.argv[4:]))
    print("ctrl_v f_ghz slope_ghz_per_v tail_mv " + " ".join(f"{element}_ua" for element in names) + " stages_ua")
    rows = []
    for (start, settle, _, volts), end, (_, _, frequency) in zip(segments, ends, results):
        inside = (time >= start + settle) & (time < end)
        span = time[inside][-1] - time[inside][0]

        def mean(key):
            return np.trapezoid(wave[key][inside], time[inside]) / span
        rows.append((volts, frequency, mean("v(xring.tail)"), [mean(key) for key in currents]))
    for index, (volts, frequency, tail, values) in enumerate(rows):
        slope = (rows[index + 1][1] - frequency) / 0.02 / 1e9 if index + 1 < len(rows) else float("nan")
        print(f"{volts:.3f} {frequency / 1e9:.4f} {slope:.3f} {tail * 1e3:.1f} "
              + " ".join(f"{value * 1e6:.1f}" for value in values) + f" {sum(values) * 1e6:.1f}")


if __name__ == "__main__":
    main()
