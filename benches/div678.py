#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugsail import blocks, decks, logicsim, measure, mismatch, netlist, seeds, spice  # noqa: E402

RATIOS = {6: (0, 0), 7: (1, 0), 8: (0, 1)}
TAP_PERIOD = 250e-12
RELEASE = 0.3e-9
CYCLES = 4
# 50 steps a tap clock cycle; at ff about one chain in five stops there with a time step too small on a
# feedback edge, and a chain that stops runs again at 4 ps, then at 2 and 1 ps. The stop does not come
# from the step's size, because every smaller step fails at the same point, but from where the points
# fall, so the first retry takes the nearest step and a different grid (failure note "div678 chains
# stopped at ff on the tap input").
TMAX = 5e-12
RETRY_TMAX = (4e-12, 2e-12, 1e-12)
STATE_BITS = ("q1", "q2", "q3", "fb")
# under mismatch every seed runs once at divide by 8, seed k from start state k - 1 modulo 16, so the
# 20 seeds cover all 16 states and cost about as much as a third of the plain sweep
SEED_RATIO = 8
RESTART_NS = (12, 14, 16)
# a restart run ends just after the first fb fall that follows a rise after the release, the only edge
# restart_timing reads, in place of three quarters of a reference period after the fall is due; the
# pause at the rise moves the later time points, which moved the falls at tt by 0.016 ps at most


def clock():
    """The 4 GHz tap clock, low at the start, with tanh edges of about 20 ps that set no breakpoints."""
    sharp = TAP_PERIOD / (3.14159265 * decks.EDGE)
    start = TAP_PERIOD / 4
    return f"bclock clock 0 v={{vdd*0.5*(1+tanh({sharp:.4g}*sin(6.283185307*(time-{start:.6e})/{TAP_PERIOD:.6e})))}}"


def state_levels(state):
    """Bits of a start state in the order q1, q2, q3, fb (q1 is the first flip-flop, fb the last)."""
    if not 0 <= state < 16:
        raise measure.MeasureError(f"no state {state} in a 4-bit counter")
    return decks.bits(state, 4)


def copy(state, vdd):
    """One divider chain: tap buffer from a 1 kohm source, div2, div678 from the given state, detector input."""
    k = f"s{state}"
    lines = [
        f"rclock_{k} clock tapin_{k} 1k",
        # the source resistance and one gate alone make a node of under a femtosecond, which stopped runs
        f"cclock_{k} tapin_{k} 0 5f",
        f"Ntap_n_{k} tap_{k} tapin_{k} 0 0 nmos_lvt l=20n nfin=2",
        f"Ntap_p_{k} tap_{k} tapin_{k} vdd vdd pmos_lvt l=20n nfin=2",
        f"xdiv2_{k} tap_{k} en half_{k} halfb_{k} vdd 0 div2",
        f"xdiv678_{k} half_{k} nsel0 nsel1 hi fb_{k} vdd 0 div678",
        *decks.logic_input(f"fb_{k}"),
        # div2's complement is unused here, and with its drivers' drains alone it switched within one step,
        # where the chains stopped with a time step too small above 2 ps
        f"chalfb_{k} halfb_{k} 0 {{cwire}}",
    ]
    # the state sits on the flip-flops' dynamic qbar nodes, which float while the clock is low, and the
    # run starts from initial conditions because that floating node gives no operating point; precharge
    # starts high, as the low clock holds it, so the output stage cannot disturb qbar in the first steps
    values = [f"v(tap_{k})={vdd:g}"]
    values += [f"v(xdiv678_{k}.precharge{stage})={vdd:g}" for stage in range(1, 5)]
    for bit, level in zip(STATE_BITS, state_levels(state)):
        qbar = {"q1": "qbar1", "q2": "qbar2", "q3": "qbar3", "fb": "qbar4"}[bit]
        node = f"fb_{k}" if bit == "fb" else f"xdiv678_{k}.{bit}"
        values.append(f"v({node})={vdd * level:g}")
        values.append(f"v(xdiv678_{k}.{qbar})={vdd * (1 - level):g}")
    lines.append(".ic " + " ".join(values))
    return lines


def stop_time(ratio):
    """Release, CYCLES output cycles and two clocks of margin."""
    return RELEASE + (CYCLES * ratio + 2) * 2 * TAP_PERIOD


def run(folder, ratio, state, vdd, tmax=TMAX, cells=None, seed=None):
    """One chain from one state. Chains run one to a deck, because four in one deck took 9 % longer than
    apart at 5 ps, and sixteen twice as long at 2 ps."""
    nsel0, nsel1 = RATIOS[ratio]
    body = [
        decks.SHUNT,
        ".option method=trap",
        "vdd vdd 0 {vdd}",
        "vhi hi 0 {vdd}",
        f".ic v(vdd)={vdd:g} v(hi)={vdd:g} v(en)=0",
        f"vnsel0 nsel0 0 {decks.level(nsel0)}",
        f"vnsel1 nsel1 0 {decks.level(nsel1)}",
        clock(),
        # div2 starts stopped, which holds the clock of div678 low; a source resistance on this static
        # line stopped runs with a time step too small at the node
        decks.step("enable", "en", RELEASE),
        *copy(state, vdd),
    ]
    stop = stop_time(ratio)
    name = deck_name(ratio, state, seed, tmax)
    wave = seeds.run_transient("\n".join(body), folder, name, stop, tmax, 4 * stop / tmax,
                               [f"v(half_s{state})", f"v(fb_s{state})"], cells, seed)
    return wave, name


def deck_name(ratio, state, seed=None, tmax=TMAX):
    name = f"div678_{ratio}_{state}" + ("" if seed is None else f"_seed{seed}")
    return name if tmax == TMAX else f"{name}_{tmax * 1e12:g}ps"


def run_or_retry(folder, ratio, state, vdd, cells=None, seed=None):
    """run, and again at each finer step in turn while a run stops with a time step too small."""
    steps = (TMAX, *RETRY_TMAX)
    for tmax, finer in zip(steps, steps[1:] + (None,)):
        try:
            wave, _ = run(folder, ratio, state, vdd, tmax, cells, seed)
            return wave
        except spice.SimulationError:
            log = Path(folder) / f"{deck_name(ratio, state, seed, tmax)}.log"
            if finer is None or not log.is_file() or "Timestep too small" not in log.read_text():
                raise


def right_within(clock_rises, fb_falls, ratio, deadline, intervals=2):
    """True when the last intervals between feedback falling edges each hold exactly ratio clock rises,
    and the last fall comes after deadline, so the count is still running. A chain that stops or counts
    wrong is not right."""
    clock_rises = np.sort(np.asarray(clock_rises, dtype=float))
    fb_falls = np.asarray(fb_falls, dtype=float)
    if np.any(np.diff(fb_falls) <= 0):
        raise measure.MeasureError("feedback edges must rise strictly")
    if ratio not in RATIOS:
        raise measure.MeasureError(f"no ratio {ratio}")
    if fb_falls.size < intervals + 1 or fb_falls[-1] <= deadline:
        return False
    counts = measure.edges_between(clock_rises, fb_falls[-intervals - 1:])
    return bool(np.all(counts == ratio))


def judge(wave, ratio, state, vdd):
    deadline = RELEASE + (CYCLES - 1) * ratio * 2 * TAP_PERIOD
    rises = measure.crossings(wave["time"], wave[f"v(half_s{state})"], vdd / 2, "rise")
    falls = measure.crossings(wave["time"], wave[f"v(fb_s{state})"], vdd / 2, "fall")
    return right_within(rises, falls, ratio, deadline)


def seed_starts():
    """(seed, start state) of the mismatch case."""
    return [(seed, (seed - 1) % 16) for seed in mismatch.SEEDS]


def main():
    asked = mismatch.requested()
    folder = Path(spice.environment()["SIGNOFF_DIR"])
    vdd = spice.corner_value("vdd")
    if asked:
        cells = mismatch.netlist(folder)
        starts = seed_starts()
        waves = spice.side_by_side([lambda seed=seed, state=state: run_or_retry(folder, SEED_RATIO, state, vdd, cells, seed)
                                    for seed, state in starts])
        wrong = [(seed, state) for (seed, state), wave in zip(starts, waves) if not judge(wave, SEED_RATIO, state, vdd)]
        for seed, state in wrong:
            bits = " ".join(str(bit) for bit in state_levels(state))
            print(f"wrong start: seed {seed}, q1 q2 q3 fb = {bits}, divide by {SEED_RATIO}", file=sys.stderr)
        print(f"seeds = {len(mismatch.SEEDS)}")
        print(f"sigma_mv = {mismatch.SIGMA * 1e3:g}")
        print(f"seed_ratio = {SEED_RATIO}")
        print(f"wrong_starts = {len(wrong)}")
        spice.print_cpu_minutes()
        return
    wake = logicsim.wake(folder / "wake")
    starts = [(ratio, state) for ratio in RATIOS for state in range(16)]
    restarts = [lambda n=n: blocks.restart(folder, n, wake, first_fall=True) for n in RESTART_NS]
    results = spice.side_by_side(restarts + [lambda ratio=ratio, state=state: run_or_retry(folder, ratio, state, vdd)
                                             for ratio, state in starts])
    restarted, waves = results[:len(RESTART_NS)], results[len(RESTART_NS):]
    wrong = [(state, ratio) for (ratio, state), wave in zip(starts, waves) if not judge(wave, ratio, state, vdd)]
    for state, ratio in wrong:
        bits = " ".join(str(bit) for bit in state_levels(state))
        print(f"wrong start: q1 q2 q3 fb = {bits}, divide by {ratio}", file=sys.stderr)
    print(f"wrong_starts = {len(wrong)}")

    errors = []
    print(f"release_ps = {(wake[2] - wake[1]) * 1e12:.1f}")
    for n, (rise, fall, error) in zip(RESTART_NS, restarted):
        errors.append(error)
        print(f"restart_rise_{n}_ns = {rise * 1e9:.4f}")
        print(f"restart_fall_{n}_ns = {fall * 1e9:.4f}")
        print(f"restart_error_{n}_ps = {error * 1e12:.1f}")
    print(f"restart_error_ps = {max(errors, key=abs) * 1e12:.1f}")
    spice.print_cpu_minutes()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, netlist.NetlistError, mismatch.MismatchError,
            RuntimeError) as error:
        print(f"div678 bench failed: {error}", file=sys.stderr)
        sys.exit(1)
