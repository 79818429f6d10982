#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugsail import decks, detector, measure, mismatch, seeds, spice  # noqa: E402

PERIOD = decks.REFERENCE_PERIOD
FIRST = 1e-9
TMAX = 2e-12
# a run that stops with a time step too small goes again at 1 ps; with wide's gate loaded none has
RETRY_TMAX = 1e-12
CTRL = 0.35

# phase error of each cycle in ps, positive when the reference falls first (an UP pulse); the
# first cycle leaves the start-up state and is not measured
ERRORS = [0, 0, 0, 2, -2, 5, -5, 10, -10, 20, -20, 30, -30, 45, -45, 60, -60, 80, -80, 100, -100, 150, 0, -300, 0]
SEED_ERRORS = [0, 0, 0, 10, -10]
GAIN_ERRORS = 20
# wide must be high for the cycle after an UP or DN pulse of LONG or more, and low after one of SHORT
# or less, which brackets "about 100 ps"; a locked loop at the 15 ps static phase error limit gives
# pulses of 15 ps plus the reset delay, 50 to 75 ps
LONG = 130e-12
SHORT = 70e-12
# wide is read from 1 ns after the cycle's reference edge to 0.2 ns before the next
WIDE_WINDOW = (1e-9, PERIOD - 0.2e-9)


def edges(errors):
    """Falling edges of reference and feedback, one pair a cycle, both rising half a period later."""
    reference, feedback = [], []
    for index, error in enumerate(errors):
        if abs(error) * 1e-12 >= 0.25 * PERIOD:
            raise measure.MeasureError(f"a phase error of {error} ps leaves the cycle")
        fall = FIRST + index * PERIOD
        reference.append(fall)
        feedback.append(fall + error * 1e-12)
    return np.array(reference), np.array(feedback)


def clock_source(name, falls):
    """An input through 1 kohm and 10 fF of wire, high at the start, falling at each of falls and
    rising half a period later, with tanh edges of about 20 ps."""
    times = [0.0]
    for fall in falls:
        times += [fall, fall + PERIOD / 2]
    levels = [1] + [0, 1] * len(falls)
    terms = ["1"]
    for time, before, after in zip(times[1:], levels, levels[1:]):
        terms.append(f"{after - before:g}*0.5*(1+tanh((time-{time:.6e})/{decks.EDGE / 2:.4e}))")
    return "\n".join([
        f"b{name} {name}_source 0 v={{vdd*(" + " + ".join(terms) + ")}",
        f"r{name} {name}_source {name} 1k",
        f"c{name} {name} 0 10f",
    ])


def body(errors, vdd):
    """Detector driven from reference and feedback sources, loaded by the pump as in the core. The pump's
    output is held at the middle of the control window, and wide drives one logic gate."""
    reference, feedback = edges(errors)
    idle = {"up_q": 0, "dn_q": 0, "up_qb": "{vdd}", "dn_qb": "{vdd}"}
    return "\n".join([
        decks.SHUNT,
        ".option method=gear",
        "vdd vdd 0 {vdd}",
        "vhi hi 0 {vdd}",
        "vlo lo 0 0",
        clock_source("ref", reference),
        clock_source("fb", feedback),
        "xbias hi ibias vmid vlo vhi vdd 0 bias",
        "xpfd ref fb up upb dn dnb wide vdd 0 pfd",
        "xcp up upb dn dnb hi lo ibias ctrl ctrl vdd 0 cp",
        f"vctrl ctrl 0 {CTRL}",
        *decks.logic_input("wide"),
        ".ic " + " ".join(f"v(xpfd.{node})={value}" for node, value in idle.items()),
    ])


def simulate(folder, name, errors, vdd, cells=None, seed=None):
    """One sequence of cycles, and once more at the finer step when the first stops with a time step
    too small."""
    stop = FIRST + len(errors) * PERIOD - 0.1e-9
    vectors = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(wide)"]
    try:
        return seeds.run_transient(body(errors, vdd), folder, name, stop, TMAX, 4 * stop / TMAX, vectors,
                                   cells, seed, uic=False)
    except spice.SimulationError:
        log = Path(folder) / f"{name}.log"
        if not log.is_file() or "Timestep too small" not in log.read_text():
            raise
    print(f"pfd bench: {name} stopped with a time step too small and runs again at {RETRY_TMAX * 1e12:g} ps",
          file=sys.stderr)
    return seeds.run_transient(body(errors, vdd), folder, f"{name}_fine", stop, RETRY_TMAX, 4 * stop / RETRY_TMAX,
                               vectors, cells, seed, uic=False)


def run(folder, name, errors, vdd, cells=None, seed=None):
    """One sequence of cycles; returns the wave and the detector's edges sorted by cycle, the first
    cycle left out."""
    wave = simulate(folder, name, errors, vdd, cells, seed)
    t = wave["time"]
    found = {
        "reference": measure.crossings(t, wave["v(ref)"], vdd / 2, "fall"),
        "feedback": measure.crossings(t, wave["v(fb)"], vdd / 2, "fall"),
        "up_rise": measure.crossings(t, wave["v(up)"], vdd / 2, "rise"),
        "up_fall": measure.crossings(t, wave["v(up)"], vdd / 2, "fall"),
        "dn_rise": measure.crossings(t, wave["v(dn)"], vdd / 2, "rise"),
        "dn_fall": measure.crossings(t, wave["v(dn)"], vdd / 2, "fall"),
    }
    table = detector.cycles(period=PERIOD, **found)
    if table["reference"].size != len(errors):
        raise measure.MeasureError(f"{table['reference'].size} cycles found, {len(errors)} driven")
    kept = {key: values[1:] for key, values in table.items()}
    return wave, kept


def figures(table, errors):
    """Reset delay, skew and gain of one sequence (errors without the first cycle)."""
    errors = np.asarray(errors, dtype=float)
    zero = errors == 0
    small = np.abs(errors) <= GAIN_ERRORS
    reset = detector.overlaps(table)[zero]
    skew = detector.skews(table)[small]
    net = detector.net_widths(table)[small]
    gain, _ = detector.gains(errors[small] * 1e-12, net)
    return reset, skew, gain


def wide_check(wave, table, vdd):
    """Cycles after whose pulse (the longer of UP and DN) wide was wrong, the pulse widths, and whether
    wide was held high and held low over each cycle's window."""
    widths = np.maximum(table["up_fall"] - table["up_rise"], table["dn_fall"] - table["dn_rise"])
    windows = [(edge + WIDE_WINDOW[0], edge + WIDE_WINDOW[1]) for edge in table["reference"]]
    high, low = detector.held(wave["time"], wave["v(wide)"], windows, vdd / 2)
    return detector.wide_wrong(widths, high, low, LONG, SHORT), widths, high, low


def nominal(folder, vdd):
    wave, table = run(folder, "pfd", ERRORS, vdd)
    errors = ERRORS[1:]
    reset, skew, gain = figures(table, errors)
    up, dn = detector.delays(table)
    wrong, widths, high, low = wide_check(wave, table, vdd)
    for index in wrong:
        print(f"pfd bench: wide wrong after a {widths[index] * 1e12:.1f} ps pulse ({errors[index]} ps of phase error)",
              file=sys.stderr)
    zero = np.asarray(errors) == 0
    print(f"delay_ps = {np.mean(up[zero]) * 1e12:.2f}")
    print(f"dn_delay_ps = {np.mean(dn[zero]) * 1e12:.2f}")
    print(f"reset_ps = {np.mean(reset) * 1e12:.2f}")
    print(f"skew_ps = {np.max(np.abs(skew)) * 1e12:.3f}")
    print(f"skew_signed_ps = {worst(skew) * 1e12:.3f}")
    print(f"gain_min = {gain.min():.3f}")
    print(f"gain_max = {gain.max():.3f}")
    if np.any(high):
        print(f"wide_set_min_ps = {widths[high].min() * 1e12:.1f}")
    if np.any(low):
        print(f"wide_clear_max_ps = {widths[low].max() * 1e12:.1f}")
    print(f"wide_wrong = {len(wrong)}")
    return reset


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise measure.MeasureError("no value")
    return float(values[np.argmax(np.abs(values))])


def seeded(folder, vdd):
    """The reset and skew sequence once for each seed, with a 12 mV sigma threshold offset on every device."""
    cells = mismatch.netlist(folder)
    runs = spice.side_by_side([lambda seed=seed: run(folder, f"pfd_seed{seed}", SEED_ERRORS, vdd, cells, seed)
                               for seed in mismatch.SEEDS])
    resets, skews = [], []
    for seed, (_, table) in zip(mismatch.SEEDS, runs):
        reset, skew, _ = figures(table, SEED_ERRORS[1:])
        resets.append(reset)
        skews.append(worst(skew))
        print(f"seed {seed}: reset {np.mean(reset) * 1e12:.2f} ps, skew {skews[-1] * 1e12:.3f} ps", file=sys.stderr)
    low, high = seeds.extremes(np.concatenate(resets))
    seed, skew = seeds.worst_seed(skews, mismatch.SEEDS)
    return low, high, seed, skew


def main():
    asked = mismatch.requested()
    folder = Path(spice.environment()["SIGNOFF_DIR"])
    vdd = spice.corner_value("vdd")
    reset = nominal(folder, vdd)
    low, high = float(reset.min()), float(reset.max())
    if asked:
        seed_low, seed_high, seed, skew = seeded(folder, vdd)
        low, high = min(low, seed_low), max(high, seed_high)
        print(f"seeds = {len(mismatch.SEEDS)}")
        print(f"sigma_mv = {mismatch.SIGMA * 1e3:g}")
        print(f"seed_reset_min_ps = {seed_low * 1e12:.2f}")
        print(f"seed_reset_max_ps = {seed_high * 1e12:.2f}")
        print(f"seed_skew_ps = {abs(skew) * 1e12:.3f}")
        print(f"seed_skew_signed_ps = {skew * 1e12:.3f}")
        print(f"seed_skew_worst = {seed}")
    print(f"reset_min_ps = {low * 1e12:.2f}")
    print(f"reset_max_ps = {high * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, mismatch.MismatchError) as error:
        spice.print_cpu_minutes()
        print(f"pfd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    spice.print_cpu_minutes()
