#!/usr/bin/env python3
import importlib.util
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugsail import blocks, duty, measure, mismatch, spice  # noqa: E402

BENCHES = Path(__file__).resolve().parent
REFERENCE_PERIOD = blocks.decks.REFERENCE_PERIOD
OUTPUT_FREQUENCY = 4.0e9
RIPPLE_STOP = 22e-9
RIPPLE_TMAX = 3e-12
# duty steps either side of half supply that every decision must get right; under mismatch the step
# lies beyond three sigma of the 6 mV design offset
NOMINAL_STEP = 0.005
MISMATCH_STEP = 0.03
WINDOW_STEP = 0.02
TRIP_SPAN = 0.04
TRIP_RESOLUTION = 0.25e-3


def bench_module(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


dutybench = bench_module("duty")


def ripple(folder, seed, netlist, vdd):
    """Largest peak-to-peak of plus less minus over one output period before a sampling edge, with the
    slow settling of the averages taken out.

    in0 is a real output buffer at the middle code, driven from a 4 GHz clock of 20 ps edges through
    1 kOhm and loaded with 20 fF; the detector is clocked at the reference rate and selects in0."""
    sharp = 1 / (OUTPUT_FREQUENCY * np.pi * 20e-12)
    lines = [blocks.decks.SHUNT, "vdd vdd 0 {vdd}", "vhi hi 0 {vdd}", "vlo lo 0 0", *dutybench.window_sources(),
             f"bin in_source 0 v={{vdd*0.5*(1+tanh({sharp:.5g}*sin(6.283185307*time*{OUTPUT_FREQUENCY:.6e})))}}",
             "rin in_source in 1k", "cin in 0 {cwire}",
             "vhalf half_source 0 {vdd/2}", "rhalf half_source half 1k",
             "vctrl ctrl_source 0 0.35", "rctrl ctrl_source ctrl 10k",
             blocks.decks.reference(REFERENCE_PERIOD / 4, "vclk", "clk"),
             "xduty out half half half half half half half ctrl wlo whi lo lo lo lo lo clk dec vdd 0 dutydet",
             "xbuffer in lo lo lo lo hi out vdd 0 outbuf", "cout out 0 20f", ".option method=trap"]
    # at ff the start of the run stopped once with a time step too small on wlo; it then goes again at a
    # third of the step, and the step that completed is printed
    for tmax in (RIPPLE_TMAX, RIPPLE_TMAX / 3):
        name = f"ripple_{seed}" + ("" if tmax == RIPPLE_TMAX else "_fine")
        control = spice.transient(RIPPLE_STOP, tmax, 4 * RIPPLE_STOP / tmax, ["v(clk)", "v(xduty.plus)",
                                  "v(xduty.minus)", "v(dec)"], f"{name}.txt", uic=False)
        if seed is None:
            environment = spice.environment()
            top = f'* {name}\n.include "{environment["SIGNOFF_HEADER"]}"\n.include "{spice.merged_netlist()}"'
        else:
            top = dutybench.header(seed, netlist, name)
        try:
            spice.run_deck("\n".join([top, *lines, control, ".end"]), folder, name, RIPPLE_STOP)
            break
        except spice.SimulationError:
            log = Path(folder) / f"{name}.log"
            if tmax != RIPPLE_TMAX or not log.is_file() or "timestep too small" not in log.read_text().lower():
                raise
    print(f"ripple_step_ps = {tmax * 1e12:g}")
    wave = measure.read_table(Path(folder) / f"{name}.txt")
    return sampling_ripple(wave["time"], wave["v(xduty.plus)"] - wave["v(xduty.minus)"],
                           measure.crossings(wave["time"], wave["v(clk)"], vdd / 2, "rise"), 1 / OUTPUT_FREQUENCY)


def sampling_ripple(t, difference, edges, period, skip=2):
    """Peak-to-peak over the period before each sampling edge after the first skip, less the drift.

    The drift is the change of the mean over that period from the mean over the period before it,
    which a periodic ripple does not move, so a ripple on a settling ramp reads at its own size."""
    t = np.asarray(t, dtype=float)
    difference = np.asarray(difference, dtype=float)
    edges = np.asarray(edges, dtype=float)[skip:]
    if edges.size == 0:
        raise measure.MeasureError("no sampling edge to judge")
    worst = 0.0
    for edge in edges:
        end = edge - 0.05 * period
        if end - 2 * period < t[0] or np.count_nonzero((t >= end - period) & (t < end)) < 8:
            raise measure.MeasureError(f"too few samples before the sampling edge at {edge:.4g} s")
        grid = np.linspace(end - 2 * period, end, 401)
        values = np.interp(grid, t, difference)
        earlier, last = values[:200], values[200:400]
        slope = (last.mean() - earlier.mean()) / period
        worst = max(worst, float(np.ptp(last - slope * grid[200:400])))
    return worst


def phase_settings(vdd, step, phases, chops):
    """Each selected phase a duty step above half while every other input sits the step below, and
    the other way round, so a wrong select or polarity shows as a wrong decision."""
    settings, expected = [], []
    for phase in phases:
        for sign in (1, -1):
            for chop in chops:
                inputs = [vdd * (0.5 + (sign if other == phase else -sign) * step) for other in range(8)]
                settings.append({"inputs": inputs, "select": phase, "chop": chop})
                expected.append(sign > 0)
    return settings, expected


def window_settings(vdd):
    """ctrl a step either side of each window end, with sel3 high and sel0 choosing the end."""
    settings, expected = [], []
    for select, end in ((8, dutybench.WINDOW_LO), (9, dutybench.WINDOW_HI)):
        for sign in (1, -1):
            for chop in (0, 1):
                settings.append({"inputs": [vdd / 2] * 8, "select": select, "chop": chop,
                                 "ctrl": end + sign * WINDOW_STEP})
                expected.append(sign > 0)
    return settings, expected


def trips(folder, seed, netlist, vdd, first):
    """Input level of phase 0 at which the decision turns high, in each chop state, by bisection on a
    0.25 mV grid; first is a list of further settings to decide in the first run, whose answers are
    returned beside the trips."""
    grid = vdd / 2 + np.arange(-TRIP_SPAN, TRIP_SPAN + TRIP_RESOLUTION / 2, TRIP_RESOLUTION)
    searches = [duty.TripSearch(grid), duty.TripSearch(grid)]
    extra = None
    rounds = 0
    while not all(search.done for search in searches):
        settings = list(first) if extra is None else []
        asked = []
        for chop, search in enumerate(searches):
            if not search.done:
                index = search.query()
                asked.append((chop, index))
                settings.append({"inputs": [grid[index]] + [vdd / 2] * 7, "select": 0, "chop": chop})
        answers, _ = dutybench.decide_settings(folder, seed, netlist, settings, vdd, f"trip_{seed}_{rounds}")
        if extra is None:
            extra, answers = answers[:len(first)], answers[len(first):]
        for (chop, index), answer in zip(asked, answers):
            searches[chop].record(index, answer)
        rounds += 1
    levels = [duty.trip_level(grid, search.decisions()) for search in searches]
    if None in levels:
        raise measure.MeasureError(f"the comparator does not trip within {TRIP_SPAN * 1e3:.0f} mV of half supply")
    return levels, extra


def main():
    folder = Path(spice.environment()["SIGNOFF_DIR"])
    vdd = spice.corner_value("vdd")
    if mismatch.requested():
        netlist = mismatch.netlist(folder)
        seeds, step, phases = list(mismatch.SEEDS), MISMATCH_STEP, [0]
        print(f"sigma_mv = {mismatch.SIGMA * 1e3:g}")
    else:
        netlist, seeds, step, phases = None, [None], NOMINAL_STEP, list(range(8))

    wrong, window_wrong, offsets, residuals = 0, 0, [], []
    for seed in seeds:
        decisions, expected = phase_settings(vdd, step, phases, (0, 1))
        windows, window_expected = window_settings(vdd)
        (trip0, trip1), answers = trips(folder, seed, netlist, vdd, decisions + windows)
        wrong += sum(answer != want for answer, want in zip(answers[:len(decisions)], expected))
        window_wrong += sum(answer != want for answer, want in zip(answers[len(decisions):], window_expected))
        offsets.append(0.5 * (trip0 - trip1))
        residuals.append(0.5 * (trip0 + trip1) - vdd / 2)
        print(f"seed {seed}: trips {1e3 * (trip0 - vdd / 2):.2f} and {1e3 * (trip1 - vdd / 2):.2f} mV from half supply",
              file=sys.stderr, flush=True)

    ripple_mv = 1e3 * ripple(folder, seeds[0], netlist, vdd)
    _, _, offset = duty.farthest(offsets, centre=0.0)
    _, _, residual = duty.farthest(residuals, centre=0.0)
    print(f"decision_step_pct = {100 * step:g}")
    print(f"wrong_decisions = {wrong}")
    print(f"window_wrong = {window_wrong}")
    print(f"offset_mv = {1e3 * abs(offset):.3f}")
    print(f"residual_mv = {1e3 * abs(residual):.3f}")
    print(f"ripple_mv = {ripple_mv:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, mismatch.MismatchError) as error:
        spice.print_cpu_minutes()
        print(f"dutydet bench: {error}", file=sys.stderr)
        sys.exit(1)
    spice.print_cpu_minutes()
