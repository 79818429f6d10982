#!/usr/bin/env python3
"""Duty cycle of the eight outputs after trim, under mismatch (12 mV sigma threshold offset, seeds 1 to 20).

Each seed is one chip. Its outputs come from transistor runs of the ring (band for about 4 GHz at
0.35 V), its divide-by-2 on the tap and the eight output buffers into 20 fF, loaded by the duty
detector; its decisions from the duty detector alone, its selected input held through its own RC
sections at an output's mean voltage at one code, started from the settled operating point and
clocked once, in either chop state (its ripple at the sampling instant is left out here and bounded
by the dutydet bench). The trim codes come from the logic's own search (rtl/duty_trim.sv and
rtl/duty_compare.sv in Icarus). The bench runs in one of two ways:

- search (signoff/lugsail.toml, judged in signoff run; make duty-search runs one corner and keeps
  its record): only the codes that the search asks for, in the order it asks. The search of each
  phase runs in chop 0 and then in chop 1, one bit a round, and the eight phases' searches do not
  depend on one another, so each round puts every output at the code its search asks next
  (lugsail.logicsim.trim_search). A round whose codes are not all read yet gets one run of 2.3 ring
  periods, which goes on from the state that the run before it left (every node voltage held through
  the operating point, then let go): the gates of the trim bits that change, and the cap that a bit
  going low hangs on n4, are set from a bit already at the new level (lugsail.duty.restart_presets).
  From the restart on each output's duty and mean voltage are read over one period, timed by the
  ring's period in that run, where windows a quarter period apart agree on both edges within a
  tenth of the output's code step (lugsail.duty.settled_window); an output that has not settled by
  the end of the run goes on at the same codes at 2 ps, and one that has not after three more runs fails
  the bench. The detector then decides the round's eight queries in one deck. The duty printed for
  an output is its first reading at its chosen code; a last run at the chosen codes is made only for
  a seed whose search ended on a code it had not read. The first run of each seed goes on from the
  ring started once without offsets, and the seeds run side by side, up to LUGSAIL_NGSPICE_RUNS
  ngspice runs at a time.
- staircase (--staircase, benches/duty.toml, make duty, outside CI): one run per seed steps the trim
  codes of all eight buffers through 0 to 31 in Gray order and reads each output's duty (from its
  edges) and mean voltage at every code; the detector's queries are bisected over the 32 levels of
  each output, so about six rounds of 16 decisions give the whole table (a level between two that
  decided the same way takes their decision), the search runs on that table, and the duty printed
  is the staircase's duty at the chosen codes.

The search's decision decks solve each operating point by source stepping alone with 10 Gohm
shunts, clock the detector 30 ps in and stop at 140 ps with a 3 ps step (QUICK_DECISION). Its output
runs carry a stand-in for the detector, its input sections and one draw for each of its transistors
(detector_load), because the outputs see nothing else of it while it is not clocked.

A decision deck with a transient that stops short runs again whole at 2 ps, so every decision comes
from a deck whose transients all ran through at one step. The settings after the one that stopped
are skipped, since the rerun replaces their results. At ff dec switches within one 3 ps step and
the step then collapses in about half the decks (97 of 200 ended at 2 ps in the CI run of b3ee7e5),
where the skip takes about a quarter off the decision runs. A failed operating point also reports a
step too small, and such a deck goes to the full solver without a quick run at 2 ps. The step a
deck ends on must not change: at ff, 2 or 3 of the 1600 decisions turn when the decks that passed
at 3 ps run at 2 ps, or when the settings that passed in a deck that stopped keep their 3 ps
results, because those inputs lie within the comparator's numerical resolution of its trip point.

The detector, or its stand-in, is the first instance in every deck, so ngspice draws its offsets
first: the detector's are the same in every decision run of a seed and the ring's and buffers' in
every output run, and the bench checks both on one device each.
"""
import importlib.util
import math
import os
import re
import sys
import threading
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugsail import blocks, decks, duty, logicsim, measure, mismatch, netlist as cells, spice  # noqa: E402

BENCHES = Path(__file__).resolve().parent

# band whose middle control voltage gives 4.1 GHz or a little more, from the ring bench's band table, so
# that the seeds' spread keeps every ring inside FREQUENCY_RANGE (on the ring with the mirrored tail, band 7
# at ff, 3.94 GHz at the middle, put seed 12 at 3.840 GHz)
BAND = {"tt": 10, "ss": 15, "ff": 7}
CONTROL = 0.35
FREQUENCY_RANGE = (3.85e9, 4.5e9)
BAND_MOVES = 2
TMAX = 3e-12
FIRST_SETTLE = 0.6e-9
# two periods at the lowest frequency, so every output has one whole period in its window
WINDOW = 0.52e-9
GATE_RESISTANCE = 10e3
GATE_UNIT = 1.25e-15
GATE_SHARE = 1.3
SETTLE_TAUS = 6.5
WINDOW_LO, WINDOW_HI = decks.WINDOW
DECISION_STEPS = (5e-12, 2e-12)
# clock edge, stop, largest steps, solver options and shunts of a decision transient; the search uses
# the quick form, whose operating points take source stepping alone (about 130 iterations against 490
# with gmin stepping) and whose edge comes as soon as the clock source starts low. Its operating
# points failed at ff with 100 Gohm shunts, so it starts with 10 Gohm. dec settles about 75 ps after
# the edge at tt, and a round whose dec is late runs again to the former stop. At 5 ps a third
# to a half of the rounds stopped with a step too small, so 3 ps comes first and 2 ps after it.
DECISION = {"clock": 0.15e-9, "stop": 0.4e-9, "steps": DECISION_STEPS, "options": ""}
QUICK_DECISION = {"clock": 0.03e-9, "stop": 0.14e-9, "steps": (3e-12, 2e-12), "options": ".option noopiter gminsteps=0",
                  "shunt": spice.SHUNT_RETRY}
PROBE = "@n.xduty.nip0[delvtrand]"
OUTPUT_PROBE = "@n.xring.nctrl[delvtrand]"
# the detector's first sections, all that the outputs see of it while it is not clocked
LOAD_NODES = {f"in{phase}" for phase in range(8)} | {f"avg{phase}" for phase in range(8)} | {"vss"}
NO_OPERATING_POINT = "The operating point could not be simulated successfully"
# names of the quick decision runs made again, with the full solver or to the former stop
DECISION_FALLBACKS = []
DETECTOR_NODES = [f"avg{phase}" for phase in range(8)] + ["ref", "plus", "minus", "phase"]


def bench_module(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ring = bench_module("ring")


def settle(code_before, code_after, rscale, cscale):
    """Time for the trim gates after one bit changes: 6.5 time constants of 10 kOhm and the bit's
    gate cap (1.25 fF per unit, plus 30 % for the switch gates and wire), and two logic edges."""
    bit = duty.changed_bit(code_before, code_after)
    tau = GATE_RESISTANCE * rscale * GATE_UNIT * (1 << bit) * cscale * GATE_SHARE
    return SETTLE_TAUS * tau + 2 * blocks.decks.EDGE


def schedule(rscale, cscale):
    """(code, change time, measurement start, measurement stop) for every code, and the stop time."""
    codes = duty.gray_order()
    rows = []
    time = 0.0
    for index, code in enumerate(codes):
        wait = FIRST_SETTLE if index == 0 else settle(codes[index - 1], code, rscale, cscale)
        wait = round(wait, 12)
        rows.append((code, time, time + wait, time + wait + WINDOW))
        time = round(time + wait + WINDOW, 12)
    return rows, time


def header(seed, netlist, title):
    environment = spice.environment()
    return "\n".join([f"* {title}", mismatch.seed_option(seed), f'.include "{environment["SIGNOFF_HEADER"]}"',
                      f'.include "{netlist}"'])


def window_sources():
    return ["vwindowlo wlo_source 0 {:g}".format(WINDOW_LO), "rwindowlo wlo_source wlo 10k",
            "vwindowhi whi_source 0 {:g}".format(WINDOW_HI), "rwindowhi whi_source whi 10k"]


def ring_lines(segments, restart=True):
    """The ring bench's stimulus, with 10 fF of wire on the enable and band lines in place of 1 fF,
    which a 3 ps step cannot follow behind 1 kOhm (the run stopped with a step too small on en).
    Without restart the enable is high from the start, for a run that goes on from a saved state."""
    return [re.sub(r" 1f$", " 10f", line) for line in ring.stimulus(segments, restart)]


def circuit(band, times, codes, restart=True, detector="dutydet"):
    """Ring, divider, buffers and detector, the trim lines of output phase stepping to codes[phase][i]
    at times[i]. The detector is the first instance, so its offsets are drawn first and are the same
    as in the decision decks; detector names its cell or the cell that stands in for it."""
    segments = [(0.0, FIRST_SETTLE, band, CONTROL)]
    lines = ring_lines(segments, restart) + window_sources()
    outputs = " ".join(f"out{phase}" for phase in range(8))
    lines.append(f"xduty {outputs} ctrl wlo whi lo lo lo lo lo lo dec vdd 0 {detector}")
    lines.append("xring ctrl band0 band1 band2 band3 en " + " ".join(ring.PHASES) + " tap vdd 0 ring")
    lines.append("xdiv2 tap hi half halfb vdd 0 div2")
    for phase in range(8):
        for bit in range(5):
            levels = [(code >> bit) & 1 for code in codes[phase]]
            lines += blocks._logic(f"trim{phase}_{bit}", f"trim{phase}_{bit}", times, levels)
        trims = " ".join(f"trim{phase}_{bit}" for bit in range(5))
        lines.append(f"xout{phase} p{phase} {trims} out{phase} vdd 0 outbuf")
        lines.append(f"cout{phase} out{phase} 0 20f")
    return lines


def held_start(detector=True):
    """The ring held with p0 to p3 low, and the detector's averages at half supply, as in a running
    chip, so that charging them does not pull on the outputs; without detector, only the averages of
    its stand-in."""
    nodes = DETECTOR_NODES if detector else DETECTOR_NODES[:8]
    return [ring.HELD, ".ic " + " ".join(f"v(xduty.{node})={{vdd/2}}" for node in nodes)]


def staircase_deck(seed, netlist, band, rows, stop, tmax=TMAX):
    """Ring, divider, buffers and detector with every buffer's trim lines stepping through rows."""
    times = [row[1] for row in rows]
    lines = circuit(band, times, [[row[0] for row in rows]] * 8) + held_start()
    lines.append(".option method=trap")
    vectors = [f"v(out{phase})" for phase in range(8)]
    control = spice.transient(stop, tmax, 2 * stop / tmax + 1000, vectors, f"staircase_{seed}.txt")
    control = control.replace("rusage all", f"print {PROBE}\nrusage all")
    return "\n".join([header(seed, netlist, f"duty staircase, seed {seed}"), *lines, control, ".end"])


def probe_value(log, probe=PROBE):
    found = re.findall(r"^\s*" + re.escape(probe) + r"\s*=\s*(\S+)", log, re.M)
    if len(found) != 1:
        raise measure.MeasureError(f"{probe} printed {len(found)} times")
    return float(found[0])


def staircase(folder, seed, netlist, band, rscale, cscale, vdd):
    """Duty and mean voltage of every output at every code, as arrays [phase][code]."""
    rows, stop = schedule(rscale, cscale)
    for tmax in (TMAX, 2e-12):
        try:
            log = spice.run_deck(staircase_deck(seed, netlist, band, rows, stop, tmax), folder, f"staircase_{seed}", stop)
            break
        except spice.SimulationError:
            if tmax != TMAX or "Timestep too small" not in (Path(folder) / f"staircase_{seed}.log").read_text():
                raise
    wave = measure.read_table(Path(folder) / f"staircase_{seed}.txt")
    t = wave["time"]
    duties = np.zeros((8, duty.CODES))
    levels = np.zeros((8, duty.CODES))
    for phase in range(8):
        for code, _, start, end in rows:
            duties[phase, code], levels[phase, code] = duty.period_duty(t, wave[f"v(out{phase})"], vdd / 2, start, end)
    rises = measure.crossings(t, wave["v(out0)"], vdd / 2, "rise")
    frequency = measure.frequency(rises[rises > FIRST_SETTLE])
    if not FREQUENCY_RANGE[0] <= frequency <= FREQUENCY_RANGE[1]:
        raise measure.MeasureError(f"the ring ran at {frequency / 1e9:.3f} GHz, outside the bench's range")
    return duties, levels, frequency, probe_value(log)


def latch_nodes(select):
    """The two latch nodes of the comparator that decides on a select code: the duty comparator's
    below 8, the window comparator of the end that sel0 picks from 8 up."""
    if select not in range(16):
        raise measure.MeasureError(f"select code {select} is not 0 to 15")
    if select < 8:
        return "xduty.xp", "xduty.xm"
    return ("xduty.hp", "xduty.hm") if select & 1 else ("xduty.lp", "xduty.lm")


def decision_deck(seed, netlist, settings, vdd, title, tmax=5e-12, timing=DECISION):
    """The detector alone; one transient from the operating point for every setting, a dict of its eight
    input levels (inputs), select code (select, 0 to 15), chop (0 or 1) and control voltage (ctrl).
    seed None leaves the offsets out; timing is DECISION or QUICK_DECISION."""
    # shunts from the start, because the operating point at -40 C failed without them on most settings
    lines = [timing.get("shunt", decks.SHUNT), "vdd vdd 0 {vdd}"] + window_sources()
    if timing["options"]:
        lines.append(timing["options"])
    for phase in range(8):
        lines += [f"vin{phase} in{phase}_source 0 dc {vdd / 2:.6f}", f"rin{phase} in{phase}_source in{phase} 1k"]
    for bit in range(4):
        lines += [f"vsel{bit} sel{bit}_source 0 dc 0", f"rsel{bit} sel{bit}_source sel{bit} 1k"]
    lines += ["vchop chop_source 0 dc 0", "rchop chop_source chop 1k",
              "vctrl ctrl_source 0 dc 0.35", "rctrl ctrl_source ctrl 10k",
              f"bclk clk_source 0 v={{vdd*0.5*(1+tanh((time-{timing['clock']:.4e})/{blocks.decks.EDGE / 2:.4e}))}}",
              "rclk clk_source clk 1k", "cclk clk 0 10f"]
    inputs = " ".join(f"in{phase}" for phase in range(8))
    environment = spice.environment()
    top = [f"* {title}", f'.include "{environment["SIGNOFF_HEADER"]}"', f'.include "{spice.merged_netlist()}"']
    if seed is not None:
        top = header(seed, netlist, title).splitlines()
    deck = [*top, f"xduty {inputs} ctrl wlo whi sel0 sel1 sel2 sel3 chop clk dec vdd 0 dutydet", *lines,
            ".control", "option numdgt=12", "set lugsail_short = 0"]
    for index, setting in enumerate(settings):
        # a transient that stops short skips the settings after it, because the whole deck runs again
        deck.append("if $lugsail_short = 0")
        for phase, volts in enumerate(setting["inputs"]):
            deck.append(f"alter vin{phase} dc = {volts:.6f}")
        for bit in range(4):
            deck.append(f"alter vsel{bit} dc = {vdd if (setting['select'] >> bit) & 1 else 0:.4f}")
        deck.append(f"alter vchop dc = {vdd if setting['chop'] else 0:.4f}")
        deck.append(f"alter vctrl dc = {setting.get('ctrl', 0.35):.6f}")
        deck += [f"stop after {int(20 * timing['stop'] / tmax)}", f"tran {tmax:.3g} {timing['stop']:.4g} 0 {tmax:.3g}",
                 "let lugsail_last = length(time) - 1",
                 "let lugsail_end = time[lugsail_last]", 'echo "lugsail_end_time = $&lugsail_end"',
                 f"if lugsail_end lt {timing['stop'] - tmax / 2:.6g}", "set lugsail_short = 1", "end"]
        latch = latch_nodes(setting["select"])
        for node, name in (("dec", "dec"), (latch[0], "latchp"), (latch[1], "latchm")):
            deck += [f"let {name}_{index} = v({node})[lugsail_last]", f'echo "{name}_{index} = $&{name}_{index}"']
        deck += ["destroy all", "end"]
    if seed is not None:
        deck.append(f"print {PROBE}")
    deck += ["rusage all", ".endc", ".end"]
    return "\n".join(deck)


class DecisionLag(measure.MeasureError):
    """dec has not yet taken the decision that the comparator's latch holds."""


def decide_settings(folder, seed, netlist, settings, vdd, name, timing=DECISION):
    """The comparator's decision (dec high) for every setting, and the probe offset (None without a seed).

    In the former form a round whose run stops with a step too small in a latch's regeneration is run
    again with a 2 ps largest step; 5 ps served in most rounds and stopped one at tt (seed 1, phase 1,
    chop 1). A quick round whose operating point source stepping cannot find is run again with the
    full solver. A quick round stops about 35 ps after dec has settled at tt, and a slow decision at ss
    may still be moving there, so a quick round whose latch has not resolved, or whose dec lies between
    levels or disagrees with the latch and the chop, is run again to the former stop."""
    try:
        return decide_once(folder, seed, netlist, settings, vdd, name, timing)
    except DecisionLag:
        if timing is DECISION or timing["stop"] >= DECISION["stop"]:
            raise
        DECISION_FALLBACKS.append(f"{name} (dec late)")
        return decide_once(folder, seed, netlist, settings, vdd, name, dict(timing, stop=DECISION["stop"]))


def decide_once(folder, seed, netlist, settings, vdd, name, timing):
    solvers = [timing, dict(timing, options="")] if timing["options"] else [timing]
    for solver in solvers:
        try:
            log = decision_run(folder, seed, netlist, settings, vdd, name, solver)
            break
        except spice.SimulationError:
            text = (Path(folder) / f"{name}.log").read_text() if (Path(folder) / f"{name}.log").is_file() else ""
            if solver is solvers[-1] or NO_OPERATING_POINT not in text:
                raise
            DECISION_FALLBACKS.append(name)
    ends = re.findall(r"^lugsail_end_time\s*=\s*(\S+)", log, re.M)
    if len(ends) != len(settings) or any(float(end) < solver["stop"] * (1 - 1e-6) for end in ends):
        raise spice.SimulationError(f"{name}: a decision transient stopped short")
    answers = read_decisions(log, settings, vdd, name, timing is not DECISION)
    return answers, (probe_value(log) if seed is not None else None)


def read_decisions(log, settings, vdd, name, follow=False):
    """Decisions printed by a decision deck. With follow (a quick deck), dec of a duty query (select
    below 8) must be the latch's decision as the chop turns it over, low for xp high in chop 0 and
    high in chop 1, and a latch not resolved or a dec between levels is taken as a late decision."""
    answers = []
    for index, setting in enumerate(settings):
        value, latchp, latchm = (measure.printed_value(log, f"{node}_{index}") for node in ("dec", "latchp", "latchm"))
        late = DecisionLag if follow else measure.MeasureError
        if not (min(latchp, latchm) < 0.3 * vdd and max(latchp, latchm) > 0.7 * vdd):
            raise late(f"{name}: the comparator did not resolve on setting {index}")
        if 0.1 * vdd < value < 0.9 * vdd:
            raise late(f"{name}: dec at {value:.3f} V is not a logic level on setting {index}")
        answer = value > vdd / 2
        if follow and setting["select"] < 8 and answer != ((latchp > latchm) == bool(setting["chop"])):
            raise DecisionLag(f"{name}: dec does not follow the latch on setting {index}")
        answers.append(answer)
    return answers


def decision_run(folder, seed, netlist, settings, vdd, name, timing):
    for tmax in timing["steps"]:
        try:
            return spice.run_deck(decision_deck(seed, netlist, settings, vdd, name, tmax, timing), folder, name)
        except spice.SimulationError:
            # an operating point that fails also reports a step too small, at the first time point, and
            # no smaller step finds it, so it goes to the solver fallback at once
            log = (Path(folder) / f"{name}.log").read_text()
            if tmax == timing["steps"][-1] or "Timestep too small" not in log or NO_OPERATING_POINT in log:
                raise


def decide(folder, seed, netlist, queries, levels, vdd, name):
    """Decisions for (phase, chop, code) queries, each output's input held at its mean voltage at that
    code while the other outputs sit at their middle-code levels, as during the real search."""
    settings = [{"inputs": [levels[other, code] if other == phase else levels[other, 16] for other in range(8)],
                 "select": phase, "chop": chop} for phase, chop, code in queries]
    return decide_settings(folder, seed, netlist, settings, vdd, name, QUICK_DECISION)


def decisions(folder, seed, netlist, levels, vdd):
    probes = []

    def round_of(queries):
        answers, probe = decide(folder, seed, netlist, queries, levels, vdd, f"decisions_{seed}_{len(probes)}")
        probes.append(probe)
        return answers

    table, _ = duty.decision_table(levels, round_of)
    if len(set(probes)) != 1:
        raise measure.MeasureError("the detector's offsets differ between decision runs")
    return table, probes[0]


def corner_setup():
    """Run folder, corner and supply of a duty run; a corner without a chosen band is refused."""
    mismatch.requested()
    folder = Path(spice.environment()["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in BAND:
        raise measure.MeasureError(f"no band chosen for corner {corner!r}")
    vdd = spice.corner_value("vdd")
    return folder, corner, vdd


def staircase_main():
    folder, corner, vdd = corner_setup()
    rscale, cscale = spice.corner_value("rscale"), spice.corner_value("cscale")
    netlist = mismatch.netlist(folder)
    print(f"sigma_mv = {mismatch.SIGMA * 1e3:g}")

    chosen, untrimmed, frequencies, offsets = [], [], [], []
    record = []
    for seed in mismatch.SEEDS:
        duties, levels, frequency, probe = staircase(folder, seed, netlist, BAND[corner], rscale, cscale, vdd)
        table, decision_probe = decisions(folder, seed, netlist, levels, vdd)
        if decision_probe != probe:
            raise measure.MeasureError(f"seed {seed}: the detector's offsets differ between the two runs")
        codes = logicsim.trim(table, folder / f"trim_{seed}")
        trimmed = [duties[phase, code] for phase, code in enumerate(codes)]
        chosen += [(value, seed, phase, code) for phase, (value, code) in enumerate(zip(trimmed, codes))]
        untrimmed += list(duties[:, 16])
        frequencies.append(frequency)
        for phase in range(8):
            trips = [duty.trip_level(levels[phase], [table[(phase, code, chop)] for code in range(duty.CODES)])
                     for chop in (0, 1)]
            if None not in trips:
                offsets.append((0.5 * (trips[0] - trips[1]), seed, phase))
        record.append(f"seed {seed}: {frequency / 1e9:.4f} GHz, codes {codes}, duty at code "
                      + " ".join(f"{100 * value:.3f}" for value in trimmed) + " %, range "
                      + " ".join(f"{100 * duties[phase, 0]:.2f}..{100 * duties[phase, 31]:.2f}" for phase in range(8)))
        print(record[-1], file=sys.stderr, flush=True)
        np.savetxt(folder / f"duty_{seed}.txt", np.vstack([duties, levels]).T,
                   header="code-ordered columns: duty of out0..out7, mean volts of out0..out7")
    (folder / "duty_seeds.txt").write_text("\n".join(record) + "\n")

    low, high, worst = duty.farthest([row[0] for row in chosen])
    worst_row = min(chosen, key=lambda row: -abs(row[0] - 0.5))
    raw_low, raw_high, raw_worst = duty.farthest(untrimmed)
    print(f"freq_ghz = {min(frequencies) / 1e9:.4f}")
    print(f"freq_max_ghz = {max(frequencies) / 1e9:.4f}")
    print(f"moved_seeds = {sum(result['band'] != BAND[corner] for result in results)}")
    print(f"untrimmed_pct = {100 * raw_worst:.3f}")
    print(f"untrimmed_pct_low = {100 * raw_low:.3f}")
    print(f"untrimmed_pct_high = {100 * raw_high:.3f}")
    if offsets:
        largest = max(offsets, key=lambda row: abs(row[0]))
        print(f"offset_mv = {1e3 * abs(largest[0]):.2f}")
        print(f"offset_seed = {largest[1]}")
    print(f"worst_seed = {worst_row[1]}")
    print(f"worst_phase = {worst_row[2]}")
    print(f"worst_code = {worst_row[3]}")
    print(f"duty_pct_low = {100 * low:.3f}")
    print(f"duty_pct_high = {100 * high:.3f}")
    print(f"duty_pct = {100 * worst:.3f}")


# the search: only the codes that the logic asks for, a short run a round, each from the state the
# round before left
MIDDLE = 16
GUARD = 2 * TMAX
START_STOP = round(FIRST_SETTLE + 2.1 / FREQUENCY_RANGE[0], 12)
FIRST_SETTLE_PERIODS = 1.0
# a seed whose mismatch slows its ring by a tenth still shows two rises after the first period
FIRST_READ_PERIODS = 3.1
SETTLE_PERIODS = 0.3
UNMATCHED_SETTLE_PERIODS = 1.5
# a settled reading compares both edges across windows a quarter period apart, which takes up to two
# periods from where it may start (lugsail.duty.settled_window); a run after a restart is as long as
# that and the settling it is given, and its reading may start at once
READ_PERIODS = 2.0
EXTRA_RUNS = 3
# the two windows must agree within a tenth of a code's step of the mean; an output without two
# codes four or more apart yet takes 2 mV, about the smallest step seen (ss, codes 8 to 16)
STEP_SHARE = 0.1
STEP_SPAN = 4
DEFAULT_STEP = 2e-3
TOP_NODES = {f"out{phase}" for phase in range(8)} | set(ring.PHASES) | {"tap", "half", "halfb"}
WAVE_VECTORS = [f"v(out{phase})" for phase in range(8)] + [f"v({node})" for node in ring.PHASES]
SEGMENT_STEPS = (TMAX, 2e-12, 1e-12)
# an output still unsettled goes on at 2 ps, because at 3 ps the mean of one period scatters by up to
# 0.35 mV at ff against about 0.1 mV at 2 ps, more than the tenth of a code step it must agree within
SETTLE_STEPS = (2e-12, 1e-12)


def state_nodes(values):
    """Node voltages of a saved state that a restart holds during its operating point: every node
    inside an instance and every top node that an instance drives, none that a source drives."""
    nodes = {}
    for name, value in values.items():
        if not (name.startswith("v(") and name.endswith(")")) or "#" in name:
            continue
        node = name[2:-1]
        if "." in node or node in TOP_NODES:
            nodes[node] = value
    missing = [node for node in TOP_NODES if node not in nodes]
    if missing:
        raise measure.MeasureError("the saved state lacks " + " ".join(sorted(missing)))
    return nodes


def restart_lines(values, before, after, vdd):
    """.ic lines that hold a restart at the saved state, the gates of the trim bits that change and
    their newly hung caps set from a bit already at the new level (lugsail.duty.restart_presets); and
    the count of gates and caps that had none."""
    saved = state_nodes(values)
    nodes = dict(saved)
    unmatched = 0
    for phase in range(8):
        rails, copies, missing = duty.restart_presets(before[phase], after[phase])
        unmatched += missing
        for target, source in copies.items():
            nodes[f"xout{phase}.{target}"] = saved[f"xout{phase}.{source}"]
        for bit, level in rails.items():
            nodes[f"xout{phase}.gate{bit}"] = vdd * level
    items = [f"v({node})={value:.9g}" for node, value in sorted(nodes.items())]
    return [".ic " + " ".join(items[index:index + 16]) for index in range(0, len(items), 16)], unmatched


def detector_load(path):
    """The detector's stand-in for the output runs (lugsail.netlist.load_stand_in): its first sections,
    and one draw for each of its transistors, so that the ring and buffers draw the offsets they draw
    beside the whole detector."""
    text, _ = cells.load_stand_in(Path(path).read_text(), "dutydet", "dutyload", LOAD_NODES)
    return text


def segment_deck(seed, netlist, band, codes, start, stop, name, tmax=TMAX):
    """One run of ring, divider, buffers and the detector's load with the trims held at codes. start is
    a list of .ic lines; a run from the held ring (held_start) uses them as initial conditions, any
    other holds them during its operating point and lets go. The run writes its waves and its whole
    state.

    The detector is not clocked here and its comparators draw no current from the outputs, so the run
    carries its stand-in (detector_load), which took a third off the run's time at tt and moved no
    reading by more than 0.003 mV."""
    held = start == held_start(detector=False)
    lines = circuit(band, [0.0], [[code] for code in codes], restart=held, detector="dutyload") + start
    lines.append(".option method=trap")
    control = spice.transient(stop, tmax, 2 * stop / tmax + 1000, WAVE_VECTORS, f"{name}.txt", uic=held)
    probe = f"print {OUTPUT_PROBE}\n" if seed is not None else ""
    control = control.replace("rusage all", f"set filetype=binary\nwrite {name}.raw\n{probe}rusage all")
    if seed is None:
        environment = spice.environment()
        cells_path = spice.merged_netlist()
        top = f'* {name}\n.include "{environment["SIGNOFF_HEADER"]}"\n.include "{cells_path}"'
    else:
        cells_path = netlist
        top = header(seed, netlist, name)
    return "\n".join([top, detector_load(cells_path).rstrip("\n"), *lines, control, ".end"])


def run_segment(folder, seed, netlist, band, codes, start, stop, name, steps=SEGMENT_STEPS):
    """Waves, saved state and log of one segment; a step too small is tried again at 2 ps and then at
    1 ps, because at ff (seed 6, run 7) trap stopped at both 3 and 2 ps. The stop time is rounded to
    the picosecond, as the deck writes it."""
    stop = round(stop, 12)
    for tmax in steps:
        try:
            log = spice.run_deck(segment_deck(seed, netlist, band, codes, start, stop, name, tmax), folder, name, stop)
            break
        except spice.SimulationError:
            if tmax == steps[-1] or "Timestep too small" not in (Path(folder) / f"{name}.log").read_text():
                raise
    wave = measure.read_table(Path(folder) / f"{name}.txt")
    raw = Path(folder) / f"{name}.raw"
    state = spice.last_point(raw)
    raw.unlink()
    return wave, state, log


def nominal_start(folder, band, vdd):
    """The ring started from its held state without offsets, every trim at the middle code: the saved
    state each seed goes on from, and the ring's period there."""
    start = held_start(detector=False)
    wave, state, _ = run_segment(folder, None, None, band, [MIDDLE] * 8, start, START_STOP, f"start_band{band}")
    period = duty.ring_period(wave["time"], [wave[f"v({node})"] for node in ring.PHASES], vdd / 2, FIRST_SETTLE)
    return state, period


class Search:
    """One seed: the logic's search driven round by round on runs of the whole output path."""

    def __init__(self, folder, seed, netlist, band, vdd, start, nominal_period):
        self.folder, self.seed, self.netlist, self.band, self.vdd = Path(folder), seed, netlist, band, vdd
        self.state, self.codes = start, [MIDDLE] * 8
        self.levels, self.duties, self.repeats = {}, {}, []
        self.decisions, self.probes, self.output_probes = {}, [], []
        self.segments, self.simulated, self.unmatched = 0, 0.0, 0
        self.history = []
        self.extra_runs = 0
        # the first run settles the offsets from the state without them and times the ring
        stop = round((FIRST_SETTLE_PERIODS + FIRST_READ_PERIODS) * nominal_period + GUARD, 12)
        wave, log = self.run(self.codes, stop, nominal_period)
        period = duty.ring_period(wave["time"], [wave[f"v({node})"] for node in ring.PHASES], vdd / 2,
                                  FIRST_SETTLE_PERIODS * nominal_period)
        self.period = period
        frequency = 1 / period
        if not FREQUENCY_RANGE[0] <= frequency <= FREQUENCY_RANGE[1]:
            raise OffRange(seed, band, frequency)
        self.settled(self.codes, wave, FIRST_SETTLE_PERIODS * period, stop)

    def run(self, codes, stop, period, steps=SEGMENT_STEPS):
        name = f"segment_{self.seed}_{self.segments}"
        start, unmatched = restart_lines(self.state, self.codes, codes, self.vdd)
        self.unmatched += unmatched
        wave, self.state, log = run_segment(self.folder, self.seed, self.netlist, self.band, codes, start, stop, name,
                                            steps)
        self.output_probes.append(probe_value(log, OUTPUT_PROBE))
        self.codes = list(codes)
        self.segments += 1
        self.simulated += stop
        return wave, log

    def step(self, phase):
        """Mean voltage step of one code of an output, from its two measured codes farthest apart."""
        codes = sorted(code for other, code in self.levels if other == phase)
        if len(codes) < 2 or codes[-1] - codes[0] < STEP_SPAN:
            return DEFAULT_STEP
        return abs(self.levels[(phase, codes[-1])] - self.levels[(phase, codes[0])]) / (codes[-1] - codes[0])

    def readings(self, wave, start, stop, phases):
        """Settled readings (duty, mean, window start) of the given outputs; one not settled by stop is left out.

        The windows are timed by the ring's period in this run, because it moves by up to 0.05 % from run
        to run as the codes change, and a window 0.13 ps off the period moved the mean read at ff by
        0.4 mV with the window's start, more than the tolerance."""
        period = duty.ring_period(wave["time"], [wave[f"v({node})"] for node in ring.PHASES], self.vdd / 2, start)
        found = {}
        for phase in phases:
            reading = duty.settled_window(wave["time"], wave[f"v(out{phase})"], self.vdd / 2, start, period,
                                          STEP_SHARE * self.step(phase), stop)
            if reading is not None:
                found[phase] = reading
        return found

    def settled(self, codes, wave, start, stop):
        """Readings of every output of a run at codes from start on. While an output has not settled,
        the run goes on at the same codes from the state it left, at 2 ps, at most EXTRA_RUNS times."""
        found = self.readings(wave, start, stop, range(8))
        for _ in range(EXTRA_RUNS):
            missing = [phase for phase in range(8) if phase not in found]
            if not missing:
                break
            self.extra_runs += 1
            self.history.append(f"run {self.segments - 1}: codes {list(codes)}, out {missing} not settled, "
                                "goes on at the same codes")
            stop = round(READ_PERIODS * self.period + GUARD, 12)
            wave, _ = self.run(codes, stop, self.period, SETTLE_STEPS)
            found.update(self.readings(wave, 0.0, stop, missing))
        missing = [phase for phase in range(8) if phase not in found]
        if missing:
            raise measure.MeasureError(f"seed {self.seed}: out {missing} at codes {list(codes)} not settled "
                                       f"after {EXTRA_RUNS} more runs")
        return self.store([found[phase] for phase in range(8)])

    def store(self, readings):
        """Levels and duties of every output at its code; a code measured before keeps its first
        reading, and the difference of the two mean voltages is kept as a check of the settling."""
        self.current = []
        self.history.append(f"run {self.segments - 1}: codes {self.codes}, mean mV "
                            + " ".join(f"{1e3 * mean:.3f}" for _, mean, _ in readings) + ", duty % "
                            + " ".join(f"{100 * share:.3f}" for share, _, _ in readings) + ", read from ps "
                            + " ".join(f"{1e12 * start:.0f}" for _, _, start in readings))
        for phase, (share, mean, _) in enumerate(readings):
            key = (phase, self.codes[phase])
            self.current.append(mean)
            if key in self.levels:
                self.repeats.append(mean - self.levels[key])
            else:
                self.levels[key], self.duties[key] = mean, share
        return [(share, mean) for share, mean, _ in readings]

    def measure(self, codes):
        """A run with the outputs at codes, 2.3 periods long (3.5 when a changed bit had no bit at its
        new level to copy), each output read from the restart on where it has settled (settled);
        returns the readings."""
        unmatched = sum(duty.restart_presets(before, after)[2] for before, after in zip(self.codes, codes))
        periods = (UNMATCHED_SETTLE_PERIODS if unmatched else SETTLE_PERIODS) + READ_PERIODS
        stop = round(periods * self.period + GUARD, 12)
        wave, _ = self.run(codes, stop, self.period)
        return self.settled(codes, wave, 0.0, stop)

    def decide(self, asks, index):
        """The detector's decisions for the round's queries, the selected output at its level at the
        asked code and the others at their levels in the last run."""
        order = sorted(asks)
        settings = [{"inputs": [self.levels[(phase, asks[phase][0])] if other == phase else self.current[other]
                                for other in range(8)], "select": phase, "chop": asks[phase][1]} for phase in order]
        answers, probe = decide_settings(self.folder, self.seed, self.netlist, settings, self.vdd,
                                         f"decisions_{self.seed}_{index}", QUICK_DECISION)
        self.probes.append(probe)
        self.history.append(f"round {index}: " + ", ".join(f"phase {phase} code {asks[phase][0]} chop {asks[phase][1]} "
                                                          f"{'high' if answer else 'low'}" for phase, answer in zip(order, answers)))
        for phase, answer in zip(order, answers):
            code, chop = asks[phase]
            self.decisions[(phase, code, chop)] = answer

    def trim(self):
        """Round by round: the logic asks, a run measures the asked codes not yet measured, the detector
        decides. The duties printed are those read at the chosen codes; a last run with every output at
        its chosen code is made only when one of them has not been read yet."""
        logic = self.folder / f"trim_{self.seed}"
        for index in range(2 * 5 + 1):
            asks, codes = logicsim.trim_search(self.decisions, logic)
            if codes is not None:
                break
            wanted = [asks[phase][0] if phase in asks else self.codes[phase] for phase in range(8)]
            if any((phase, wanted[phase]) not in self.levels for phase in asks):
                self.measure(wanted)
            self.decide(asks, index)
        else:
            raise measure.MeasureError(f"seed {self.seed}: the search did not end after ten rounds")
        if all((phase, code) in self.levels for phase, code in enumerate(codes)):
            self.final = [(self.duties[(phase, code)], self.levels[(phase, code)]) for phase, code in enumerate(codes)]
            self.last_run = False
            self.history.append(f"codes {codes} all read before, no last run")
        else:
            self.final = self.measure(codes)
            self.last_run = True
        if len(set(self.probes)) != 1:
            raise measure.MeasureError(f"seed {self.seed}: the detector's offsets differ between decision runs")
        if len(set(self.output_probes)) != 1:
            raise measure.MeasureError(f"seed {self.seed}: the ring's offsets differ between output runs")
        if logicsim.trim(self.decisions | self.filled(), logic) != codes:
            raise measure.MeasureError(f"seed {self.seed}: the search's codes differ from the logic's on its table")
        return codes

    def filled(self):
        """Decisions the search never asked for, so that the whole-table run of the logic can check the
        codes: a query off the search's path never changes them, so any answer serves."""
        return {(phase, code, chop): False for phase in range(8) for code in range(duty.CODES) for chop in (0, 1)
                if (phase, code, chop) not in self.decisions}


class OffRange(measure.MeasureError):
    def __init__(self, seed, band, frequency):
        super().__init__(f"seed {seed}: the ring ran at {frequency / 1e9:.3f} GHz in band {band}, outside the bench's range")
        self.frequency = frequency


def next_band(band, frequency, limits=FREQUENCY_RANGE, bands=16):
    """The neighbouring band a seed's ring moves to when it runs outside limits in band, as the
    chip's band search would move it; a seed already in range, or at the end of the bank, is an error."""
    if not math.isfinite(frequency) or frequency <= 0:
        raise measure.MeasureError(f"no band for a ring at {frequency} Hz")
    if frequency < limits[0]:
        moved = band + 1
    elif frequency > limits[1]:
        moved = band - 1
    else:
        raise measure.MeasureError(f"a ring at {frequency / 1e9:.3f} GHz is inside the bench's range")
    if not 0 <= moved < bands:
        raise measure.MeasureError(f"no band beyond band {band} for a ring at {frequency / 1e9:.3f} GHz")
    return moved


_STARTS = {}
_STARTS_LOCK = threading.Lock()


def band_start(folder, band, vdd):
    """nominal_start for band, run once a bench and shared by the seeds."""
    with _STARTS_LOCK:
        if band not in _STARTS:
            _STARTS[band] = nominal_start(folder, band, vdd)
        return _STARTS[band]


def search_seed(folder, seed, netlist, band, vdd, start, nominal_period):
    """One seed's search. A seed whose ring runs outside the bench's range in band goes again in the
    neighbouring band, at most BAND_MOVES times, because its mismatch moves its ring by more than the
    margin of one band."""
    for _ in range(BAND_MOVES + 1):
        try:
            search = Search(folder, seed, netlist, band, vdd, start, nominal_period)
            break
        except OffRange as error:
            band = next_band(band, error.frequency)
            start, nominal_period = band_start(folder, band, vdd)
    else:
        raise measure.MeasureError(f"seed {seed}: no band within {BAND_MOVES} moves holds the bench's range")
    try:
        codes = search.trim()
    finally:
        (Path(folder) / f"search_{seed}.txt").write_text("".join(line + "\n" for line in search.history))
    trimmed = [share for share, _ in search.final]
    untrimmed = [search.duties[(phase, MIDDLE)] for phase in range(8)]
    repeat = max((abs(value) for value in search.repeats), default=0.0)
    line = (f"seed {seed}: {1 / search.period / 1e9:.4f} GHz in band {band}, codes {codes}, duty at code "
            + " ".join(f"{100 * value:.3f}" for value in trimmed) + f" %, {search.segments} runs, "
            f"{search.simulated * 1e9:.3f} ns, {len(search.decisions)} decisions, largest repeat {1e3 * repeat:.3f} mV"
            + (f", {search.extra_runs} runs more to settle" if search.extra_runs else "")
            + ("" if search.last_run else ", no last run"))
    print(line, file=sys.stderr, flush=True)
    return {"seed": seed, "codes": codes, "trimmed": trimmed, "untrimmed": untrimmed, "period": search.period,
            "segments": search.segments, "simulated": search.simulated, "decisions": len(search.decisions),
            "repeats": search.repeats, "unmatched": search.unmatched, "extra_runs": search.extra_runs,
            "last_run": search.last_run, "band": band, "line": line}


def write_codes(path, results):
    with open(path, "w") as table:
        table.write("seed,output,code,untrimmed_pct,trimmed_pct\n")
        for result in results:
            for output, (code, before, after) in enumerate(zip(result["codes"], result["untrimmed"], result["trimmed"])):
                table.write(f"{result['seed']},{output},{code},{100 * before:.3f},{100 * after:.3f}\n")


def search_main():
    folder, corner, vdd = corner_setup()
    netlist = mismatch.netlist(folder)
    print(f"sigma_mv = {mismatch.SIGMA * 1e3:g}")
    start, nominal_period = band_start(folder, BAND[corner], vdd)
    results = spice.side_by_side([lambda seed=seed: search_seed(folder, seed, netlist, BAND[corner], vdd, start,
                                                               nominal_period) for seed in mismatch.SEEDS])
    (folder / "duty_seeds.txt").write_text("".join(result["line"] + "\n" for result in results))
    write_codes(folder / "duty_codes.csv", results)

    chosen = [(value, result["seed"], phase, code) for result in results
              for phase, (value, code) in enumerate(zip(result["trimmed"], result["codes"]))]
    low, high, worst = duty.farthest([row[0] for row in chosen])
    worst_row = duty.farthest_row(chosen)
    raw_low, raw_high, raw_worst = duty.farthest([value for result in results for value in result["untrimmed"]])
    frequencies = [1 / result["period"] for result in results]
    repeats = [abs(value) for result in results for value in result["repeats"]]
    print(f"freq_ghz = {min(frequencies) / 1e9:.4f}")
    print(f"freq_max_ghz = {max(frequencies) / 1e9:.4f}")
    print(f"moved_seeds = {sum(result['band'] != BAND[corner] for result in results)}")
    print(f"untrimmed_pct = {100 * raw_worst:.3f}")
    print(f"untrimmed_pct_low = {100 * raw_low:.3f}")
    print(f"untrimmed_pct_high = {100 * raw_high:.3f}")
    print(f"runs = {sum(result['segments'] for result in results)}")
    print(f"simulated_ns = {1e9 * sum(result['simulated'] for result in results) + 1e9 * START_STOP:.3f}")
    print(f"decisions = {sum(result['decisions'] for result in results)}")
    print(f"repeat_mv = {1e3 * max(repeats, default=0.0):.3f}")
    print(f"unmatched_presets = {sum(result['unmatched'] for result in results)}")
    print(f"extra_runs = {sum(result['extra_runs'] for result in results)}")
    print(f"last_runs = {sum(result['last_run'] for result in results)}")
    print(f"decision_fallbacks = {len(DECISION_FALLBACKS)}")
    print(f"worst_seed = {worst_row[1]}")
    print(f"worst_phase = {worst_row[2]}")
    print(f"worst_code = {worst_row[3]}")
    print(f"duty_pct_low = {100 * low:.3f}")
    print(f"duty_pct_high = {100 * high:.3f}")
    print(f"duty_pct = {100 * worst:.3f}")
    spice.write_ledger(folder / "ledger.txt", spice.cpu_minutes())


def main():
    if sys.argv[1:] == ["--staircase"]:
        staircase_main()
    elif sys.argv[1:]:
        raise measure.MeasureError("the duty bench takes --staircase or nothing")
    else:
        search_main()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, mismatch.MismatchError, RuntimeError) as error:
        spice.print_cpu_minutes()
        print(f"duty bench: {error}", file=sys.stderr)
        sys.exit(1)
    spice.print_cpu_minutes()
