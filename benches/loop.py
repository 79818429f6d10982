#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugsail import decks, measure, spice  # noqa: E402
from lugsail.decks import REFERENCE_PERIOD  # noqa: E402

TARGET = 4.0e9
N = 16
SHIFT = 100e-12
LEAD = 50e-12
TUNING_VOLTS = (0.25, 0.30, 0.35, 0.40, 0.45)
SEGMENT = 2.0e-9
SETTLING_CYCLES = 100
SHORT_CYCLES = 10
RELEASE = "vrelease release 0 pwl(0 0 100p 0 120p {vdd})"
STANDIN = decks.ROOT / "benches" / "standin" / "vcodiv.sp"


def tuning_curve(folder, vdd):
    """Transistor ring with its real loads at the preset band, ctrl stepped through the window."""
    points = []
    for index, volts in enumerate(TUNING_VOLTS):
        points += [(index * SEGMENT, volts), ((index + 1) * SEGMENT - 10e-12, volts)]
    pwl = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    stop = len(TUNING_VOLTS) * SEGMENT
    body = "\n".join([
        decks.include_core(),
        f"vdd vdd 0 {vdd}",
        f"vctrl ctrl_source 0 pwl({pwl})",
        "rctrl ctrl_source ctrl 100",
        RELEASE,
        decks.core(nets={"ctrl": "ctrl", "pump_en": "lo", "ref": "lo", "dclk": "lo", "rstb": "lo", "ring_en": "release"}),
    ])
    wave = spice.run_transient(body, folder, "tuning", stop, 1e-12, 400000, ["v(xcore.p0)"], uic=False)
    rises = measure.crossings(wave["time"], wave["v(xcore.p0)"], vdd / 2, "rise")
    frequencies = []
    for index in range(len(TUNING_VOLTS)):
        start, end = index * SEGMENT + 0.8e-9, (index + 1) * SEGMENT
        frequencies.append(measure.frequency(rises[(rises > start) & (rises < end)]))
    return np.array(TUNING_VOLTS), np.array(frequencies)


def fit(volts, frequencies, v0=0.35):
    k2, k1, f0 = np.polyfit(volts - v0, frequencies, 2)
    roots = np.roots([k2, k1, f0 - TARGET]).real
    inside = [root + v0 for root in roots if 0.0 <= root + v0 <= 0.7]
    if not inside:
        raise measure.MeasureError("the preset band does not reach 4.0 GHz between the rails")
    return f0, k1, k2, min(inside, key=lambda v: abs(v - v0))


def settling_run(folder, vdd, f0, k1, k2, v_start):
    """Transistor detector, pump, filter and bias around the behavioural oscillator and dividers."""
    period = REFERENCE_PERIOD
    first_fb = period / 4
    stop = (SETTLING_CYCLES + 1) * period
    falls = [first_fb + k * period - SHIFT for k in range(SETTLING_CYCLES + 1)]
    body = "\n".join([
        f'.include "{STANDIN}"',
        f"vdd vdd 0 {vdd}",
        decks.reference_pwl(falls, vdd, stop),
        "xbias hi ibias vmid vlo vhi vdd 0 bias",
        "xpfd ref fb up upb dn dnb wide vdd 0 pfd",
        "xcp up upb dn dnb hi lo ibias ctrl held vdd 0 cp",
        "xlpf ctrl held lo lo vmid 0 lpf",
        f"xosc ctrl fb vdd 0 vcodiv f0={f0:.6e} k1={k1:.6e} k2={k2:.6e} v0=0.35 n={N}",
        "vhi hi 0 {vdd}",
        "vlo lo 0 0",
        f".ic v(ctrl)={v_start:.5f} v(held)={v_start:.5f} v(xosc.x)=0 v(xosc.y)=1",
    ])
    wave = spice.run_transient(body, folder, "settling", stop, 5e-12, 2000000, ["v(ref)", "v(fb)", "v(ctrl)"], uic=False)
    return wave


def transistor_runs(folder, vdd, v_start, cycles, lead):
    """Whole loop on transistors: a free run to find the feedback edges, then the same start with the pump on
    and the reference leading the feedback by lead."""
    start = "\n".join([
        decks.include_core(),
        f"vdd vdd 0 {vdd}",
        RELEASE,
        f".ic v(ctrl)={v_start:.5f} v(xcore.held)={v_start:.5f}",
    ])
    released = {"ring_en": "release", "rstb": "release"}
    free = spice.run_transient(
        start + "\n" + decks.core(nets={"pump_en": "lo", "ref": "lo", "dclk": "lo", **released}),
        folder, "free", 3.5 * REFERENCE_PERIOD, 1e-12, 400000, ["v(fb)"], uic=False)
    fb = measure.crossings(free["time"], free["v(fb)"], vdd / 2, "fall")
    if fb.size < 2:
        raise measure.MeasureError("the free-running loop gave fewer than two feedback edges")
    first = fb[0]
    stop = first + (cycles + 0.6) * REFERENCE_PERIOD
    falls = [first + k * REFERENCE_PERIOD - lead for k in range(cycles + 1)]
    body = start + "\n" + decks.reference_pwl(falls, vdd, stop) + "\n" + decks.core(nets={"dclk": "ref", **released})
    name = "whole" if cycles > SHORT_CYCLES else "short"
    return spice.run_transient(body, folder, name, stop, 1e-12, 400 * cycles * 1000,
                               ["v(ref)", "v(fb)", "v(tap)", "v(ctrl)", "i(vdd)"], uic=False)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--whole", action="store_true", help="the whole transistor loop from the 100 ps shift")
    arguments = parser.parse_args()
    folder = Path(spice.environment()["SIGNOFF_DIR"])
    vdd = spice.corner_value("vdd")

    volts, frequencies = tuning_curve(folder, vdd)
    f0, k1, k2, v4 = fit(volts, frequencies)
    print(f"tuning_ghz_at_0v35 = {f0 / 1e9:.4f}")
    print(f"ctrl_4ghz_v = {v4:.4f}")

    wave = settling_run(folder, vdd, f0, k1, k2, v4)
    ref = measure.crossings(wave["time"], wave["v(ref)"], vdd / 2, "fall")
    fb = measure.crossings(wave["time"], wave["v(fb)"], vdd / 2, "fall")
    settled = measure.locked(ref, fb)
    offsets = measure.phase_offsets(ref[1:], fb)
    spe = measure.static_phase_error(offsets)
    v_lock = float(np.interp(ref[-1], wave["time"], wave["v(ctrl)"]))
    print(f"settling_locked = {int(settled)}")
    print(f"spe_ps = {spe * 1e12:.3f}")
    print(f"ctrl_lock_v = {v_lock:.4f}")

    short = transistor_runs(folder, vdd, v_lock, SHORT_CYCLES, LEAD)
    ref = measure.crossings(short["time"], short["v(ref)"], vdd / 2, "fall")
    fb = measure.crossings(short["time"], short["v(fb)"], vdd / 2, "fall")
    tap = measure.crossings(short["time"], short["v(tap)"], vdd / 2, "rise")
    counts = measure.edges_between(tap, ref)
    count_right = bool(np.all(counts == N))
    offsets = measure.phase_offsets(ref, fb)
    ctrl = np.interp(ref, short["time"], short["v(ctrl)"])
    toward = abs(offsets[-1]) < abs(offsets[0]) and np.sign(ctrl[-1] - ctrl[0]) == np.sign(offsets[0])
    power = measure.average_power(short["time"], short["i(vdd)"], vdd, ref[-5], ref[-1])
    print(f"short_count = {int(counts.min())}")
    print(f"short_count_max = {int(counts.max())}")
    print(f"short_offset_first_ps = {offsets[0] * 1e12:.2f}")
    print(f"short_offset_last_ps = {offsets[-1] * 1e12:.2f}")
    print(f"short_correction_right = {int(toward)}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"locked = {int(settled and count_right and toward)}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
