#!/usr/bin/env python3
import importlib.util
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugsail import blocks, duty, measure, mismatch, spice, window  # noqa: E402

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
KICK_START = 2e-9
# the kick is judged from five edge widths before the first select edge, where both copies still agree
KICK_LEAD = 0.1e-9
# a 10 ps largest step stopped every kick run at tt at the first comparator clock with a step too small
# on the bias divider's top node; 5 ps and 3 ps ran and gave the same kick within 0.2 uV. At ff the check
# copy stops at 5 and 4 ps on that clock and runs at 3 ps.
KICK_STEPS = (5e-12, 3e-12, 2e-12)
QUIET_STEP = 100e-12
# compare_wait programmed to 4 cycles in place of its reset 32: the window inputs settle in 0.5 ns, and
# the longer wait only adds idle time to the run
KICK_WAIT = 4
# the check starts from a duty select, as after the trim, so the window inputs leave a phase average
KICK_BEFORE = 0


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


def kick_lines(copy, events, vdd):
    """Bias, pump, filter and detector joined as in pll_core, each copy on its own nets; the pump idles
    with UP and DN off, the filter closed, and every phase input at half supply into its 20 fF.
    The check copy runs the window check's events, the quiet copy keeps the first select with the clock low."""
    lines = [f"xbias_{copy} hi ibias_{copy} vmid_{copy} vlo_{copy} vhi_{copy} vdd 0 bias",
             f"xcp_{copy} lo hi lo hi hi lo ibias_{copy} ctrl_{copy} held_{copy} vdd 0 cp",
             f"xlpf_{copy} ctrl_{copy} held_{copy} lo lo vmid_{copy} vdd 0 lpf",
             *blocks.decks.logic_input(f"dec_{copy}")]
    for phase in range(8):
        lines += [f"vin{phase}_{copy} in{phase}_{copy}_source 0 dc {vdd / 2:.6f}",
                  f"rin{phase}_{copy} in{phase}_{copy}_source in{phase}_{copy} 1k", f"cin{phase}_{copy} in{phase}_{copy} 0 20f"]
    for name, (initial, steps) in window.levels(events, KICK_BEFORE, KICK_START, REFERENCE_PERIOD, vdd).items():
        if copy == "quiet":
            steps = []
        times = [0.0] + [time for time, _ in steps]
        values = [initial] + [volts for _, volts in steps]
        lines += [blocks.decks.staircase(f"{name}_{copy}", f"{name}_{copy}_source", times, values),
                  f"r{name}_{copy} {name}_{copy}_source {name}_{copy} 1k", f"c{name}_{copy} {name}_{copy} 0 10f"]
    inputs = " ".join(f"in{phase}_{copy}" for phase in range(8))
    selects = " ".join(f"sel{bit}_{copy}" for bit in range(4))
    lines.append(f"xduty_{copy} {inputs} ctrl_{copy} vlo_{copy} vhi_{copy} {selects} chop_{copy} clk_{copy} dec_{copy} "
                 "vdd 0 dutydet")
    return lines


def kick_deck(seed, netlist, vdd, level, name, events, stop, tmax, copy):
    lines = [blocks.decks.SHUNT, "vdd vdd 0 {vdd}", "vhi hi 0 {vdd}", "vlo lo 0 0", ".option method=trap"]
    lines += kick_lines(copy, events, vdd)
    nodes = (f"ctrl_{copy}", f"held_{copy}", f"xlpf_{copy}.series")
    lines.append(".ic " + " ".join(f"v({node})={level:.6f}" for node in nodes))
    vectors = [f"v(ctrl_{copy})"] + (["v(clk_check)"] if copy == "check" else [])
    control = spice.transient(stop, tmax, 4 * stop / tmax, vectors, f"{name}.txt", uic=False)
    if seed is None:
        environment = spice.environment()
        top = f'* {name}\n.include "{environment["SIGNOFF_HEADER"]}"\n.include "{spice.merged_netlist()}"'
    else:
        top = dutybench.header(seed, netlist, name)
    return "\n".join([top, *lines, control, ".end"])


def ctrl_kick(folder, seed, netlist, vdd, level, name):
    """Largest change of ctrl that one window check causes with ctrl settled at level: ctrl with the
    check less ctrl of a quiet copy. Returns the largest change and the change at the end.

    The two copies run in decks of their own, and the quiet copy is interpolated onto the check's time
    points. The copies share only ideal sources, so each deck holds exactly its half of the circuit, and
    a point of the check costs half of what it did with both copies in one deck. The quiet copy's ctrl
    only settles from the initial conditions, by about 1 uV over the run with nothing switching, so it
    runs at a 100 ps largest step. At tt the lone copies gave the kick of the shared deck within 3 nV.
    The check keeps its uniform fine step, because every comparator clock starts the comparator at the
    window end from balance, and longer steps between the events stopped the run there. With offsets
    both decks draw them in the same instance order, so the quiet copy carries the check's draws."""
    events, cycles = window.check_schedule(KICK_BEFORE, KICK_WAIT)
    stop = KICK_START + cycles * REFERENCE_PERIOD
    quiet_name = f"{name}_quiet"
    spice.run_deck(kick_deck(seed, netlist, vdd, level, quiet_name, events, stop, QUIET_STEP, "quiet"),
                   folder, quiet_name, stop)
    for tmax in KICK_STEPS:
        try:
            spice.run_deck(kick_deck(seed, netlist, vdd, level, name, events, stop, tmax, "check"), folder, name, stop)
            break
        except spice.SimulationError:
            log = Path(folder) / f"{name}.log"
            if tmax == KICK_STEPS[-1] or not log.is_file() or "timestep too small" not in log.read_text().lower():
                raise
    print(f"kick_{name.split('_')[-1]}_step_ps = {tmax * 1e12:g}")
    wave = measure.read_table(Path(folder) / f"{name}.txt")
    quiet = measure.read_table(Path(folder) / f"{quiet_name}.txt")
    clocks = measure.crossings(wave["time"], wave["v(clk_check)"], vdd / 2, "rise")
    if len(clocks) != sum(1 for event in events if event[3]):
        raise measure.MeasureError(f"{name}: {len(clocks)} comparator clocks, not one for each decision")
    return window.ctrl_kick(wave["time"], wave["v(ctrl_check)"], quiet["v(ctrl_quiet)"], KICK_START - KICK_LEAD, stop,
                            quiet_time=quiet["time"])


def kick_calls(folder, seed, netlist, vdd):
    """One call for each window end that the bias sets at this corner, each returning its label, level and kicks."""
    ends = blocks.bias_levels(folder)
    return [lambda label=label, level=ends[end]: (label, level, ctrl_kick(folder, seed, netlist, vdd, level, f"kick_{label}"))
            for label, end in (("low", "vlo"), ("high", "vhi"))]

def main():
    folder = Path(spice.environment()["SIGNOFF_DIR"])
    vdd = spice.corner_value("vdd")
    if mismatch.requested():
        netlist = mismatch.netlist(folder)
        seeds, step, phases = list(mismatch.SEEDS), MISMATCH_STEP, [0]
        print(f"sigma_mv = {mismatch.SIGMA * 1e3:g}")
    else:
        netlist, seeds, step, phases = None, [None], NOMINAL_STEP, list(range(8))

    def decide_all():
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
        return wrong, window_wrong, offsets, residuals

    # ripple and kick runs go beside the decisions, on the first seed's netlist
    (wrong, window_wrong, offsets, residuals), ripple_volts, *kicked = spice.side_by_side(
        [decide_all, lambda: ripple(folder, seeds[0], netlist, vdd), *kick_calls(folder, seeds[0], netlist, vdd)])
    ripple_mv = 1e3 * ripple_volts
    _, _, offset = duty.farthest(offsets, centre=0.0)
    _, _, residual = duty.farthest(residuals, centre=0.0)
    print(f"decision_step_pct = {100 * step:g}")
    print(f"wrong_decisions = {wrong}")
    print(f"window_wrong = {window_wrong}")
    print(f"offset_mv = {1e3 * abs(offset):.3f}")
    print(f"residual_mv = {1e3 * abs(residual):.3f}")
    print(f"ripple_mv = {ripple_mv:.4f}")
    for label, level, (largest, end) in kicked:
        print(f"kick_{label}_ctrl_v = {level:.4f}")
        print(f"ctrl_kick_{label}_mv = {1e3 * largest:.4f}")
        print(f"ctrl_kick_{label}_end_mv = {1e3 * end:.4f}")
    print(f"ctrl_kick_mv = {1e3 * max(largest for _, _, (largest, _) in kicked):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, mismatch.MismatchError) as error:
        spice.print_cpu_minutes()
        print(f"dutydet bench: {error}", file=sys.stderr)
        sys.exit(1)
    spice.print_cpu_minutes()
