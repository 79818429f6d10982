#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugsail import decks, detector, divider, measure, mismatch, seeds, spice  # noqa: E402

TMAX = 1e-12
ENABLE_FREQUENCY = 4.0e9
# enable section in tap cycles: off, on, off, on; the enable moves 0.1 cycle after a clock minimum
ENABLE_CYCLES = (8, 16, 8, 8)
SWEEP = (2.5e9, 3.0e9, 3.5e9, 4.0e9, 4.4e9, 5.0e9, 5.5e9, 6.0e9, 7.0e9, 8.0e9, 10.0e9, 12.0e9, 14.0e9)
SEED_SWEEP = (4.0e9, 4.4e9, 5.0e9)
SEGMENT_CYCLES = 16
# the first cycles of a segment are left out, because the divider's phase may slip once at a step
SETTLE_CYCLES = 2
START_LIMIT = 3
STOP_LIMIT = 2
RATIO = 16
NSEL = decks.NSEL[RATIO]


def segments(sweep):
    """(frequency, cycles) of the enable section followed by the sweep."""
    return [(ENABLE_FREQUENCY, sum(ENABLE_CYCLES))] + [(frequency, SEGMENT_CYCLES) for frequency in sweep]


def boundaries(parts):
    """Start time of each segment and the end of the last."""
    times = [0.0]
    for frequency, cycles in parts:
        times.append(times[-1] + cycles / frequency)
    return times


def clock(parts):
    """The tap clock through 1 kohm, stepping in frequency at its minima with about 20 ps edges.

    The phase is the sum of ramps that start at each step, so it stays continuous, and the tanh
    sharpness follows the frequency to keep the edge time. Above about 6 GHz the sharpness is held at
    2.5, so the edges shorten and the source still swings to within 1.3 % of either rail."""
    times = boundaries(parts)
    frequency = f"{parts[0][0]:.6e}"
    phase = f"{parts[0][0]:.6e}*time"
    for (before, _), (after, _), at in zip(parts, parts[1:], times[1:]):
        frequency += f"+{after - before:.6e}*u(time-{at:.6e})"
        phase += f"+{after - before:.6e}*(time-{at:.6e})*u(time-{at:.6e})"
    sharp = f"max(1/(3.14159265*({frequency})*{decks.EDGE:.4e}),2.5)"
    return "\n".join([
        f"bclock clock 0 v={{vdd*0.5*(1+tanh({sharp}*sin(6.283185307*({phase})-1.570796327)))}}",
        "rclock clock tapin 1k",
        # the source resistance and one gate alone make a node of under a femtosecond
        "cclock tapin 0 5f",
    ])


def enable_times():
    """Times of the enable's rise, fall and second rise."""
    period = 1 / ENABLE_FREQUENCY
    off, on, again, _ = ENABLE_CYCLES
    return ((off + 0.1) * period, (off + on + 0.6) * period, (off + on + again + 0.1) * period)


def body(parts, vdd):
    rise, fall, rise_again = enable_times()
    enable = decks.staircase("enable", "en_source", [0.0, rise, fall, rise_again], [0, vdd, 0, vdd])
    return "\n".join([
        decks.SHUNT,
        ".option method=trap",
        "vdd vdd 0 {vdd}",
        "vhi hi 0 {vdd}",
        f".ic v(vdd)={vdd:g} v(hi)={vdd:g} v(en)=0",
        f"vnsel0 nsel0 0 {decks.level(NSEL[0])}",
        f"vnsel1 nsel1 0 {decks.level(NSEL[1])}",
        clock(parts),
        enable,
        "ren en_source en 1k",
        "cen en 0 10f",
        # tap buffer as in the ring, two fins
        "Ntap_n tap tapin 0 0 nmos_lvt l=20n nfin=2",
        "Ntap_p tap tapin vdd vdd pmos_lvt l=20n nfin=2",
        "xdiv2 tap en half halfb vdd 0 div2",
        "xdiv678 half nsel0 nsel1 hi fb vdd 0 div678",
        # detector input
        "Nload_n pd fb 0 0 nmos_lvt l=20n nfin=2",
        "Nload_p pd fb vdd vdd pmos_lvt l=20n nfin=2",
    ])


def run(folder, name, sweep, vdd, cells=None, seed=None):
    parts = segments(sweep)
    stop = boundaries(parts)[-1]
    return seeds.run_transient(body(parts, vdd), folder, name, stop, TMAX, 4 * stop / TMAX,
                               ["v(tap)", "v(en)", "v(half)", "v(fb)"], cells, seed), parts


def enable_checks(wave, vdd):
    """Failed enable checks and the most tap cycles from an enable rise to the first output rise."""
    t = wave["time"]
    taps = measure.crossings(t, wave["v(tap)"], vdd / 2, "rise")
    rises = measure.crossings(t, wave["v(half)"], vdd / 2, "rise")
    period = 1 / ENABLE_FREQUENCY
    rise, fall, rise_again = enable_times()
    failed = []
    _, high = detector.levels_in(t, wave["v(half)"], period, rise)
    if high >= vdd / 2:
        failed.append("output moved before the enable")
    starts = [divider.clocks_to_first(taps, rises, at) for at in (rise, rise_again)]
    for at, count in zip(("first", "second"), starts):
        if count is None or count > START_LIMIT:
            failed.append(f"{at} enable: output started after {count} tap cycles")
    if not divider.divides(taps, rises, rise + START_LIMIT * period, fall, 2, 4):
        failed.append("output did not divide by 2 while enabled")
    _, high = detector.levels_in(t, wave["v(half)"], fall + STOP_LIMIT * period, rise_again)
    if high >= vdd / 2:
        failed.append(f"output still moving {STOP_LIMIT} tap cycles after the enable fell")
    known = [count for count in starts if count is not None]
    return failed, (max(known) if known else None)


def sweep_checks(wave, parts, vdd):
    """For each sweep segment: div2 divides by 2 with a full swing, and the chain's feedback holds RATIO
    tap rises in every interval ending in it."""
    t = wave["time"]
    taps = measure.crossings(t, wave["v(tap)"], vdd / 2, "rise")
    rises = measure.crossings(t, wave["v(half)"], vdd / 2, "rise")
    falls = measure.crossings(t, wave["v(fb)"], vdd / 2, "fall")
    times = boundaries(parts)
    frequencies, half_ok, chain_ok = [], [], []
    # feedback intervals are judged from the first sweep segment on
    feedback = falls[falls >= times[1]]
    ends = np.searchsorted(taps, feedback)
    for index in range(1, len(parts)):
        frequency, _ = parts[index]
        start = times[index] + SETTLE_CYCLES / frequency
        stop = times[index + 1]
        least = (SEGMENT_CYCLES - SETTLE_CYCLES) // 2 - 2
        low, high = detector.levels_in(t, wave["v(half)"], start, stop)
        swing = low < 0.1 * vdd and high > 0.9 * vdd
        half_ok.append(swing and divider.divides(taps, rises, start, stop, 2, least))
        inside = (feedback[1:] > times[index]) & (feedback[1:] <= stop)
        counts = np.diff(ends)[inside]
        chain_ok.append(bool(np.all(counts == RATIO)))
        frequencies.append(frequency)
    return frequencies, half_ok, chain_ok


def report(frequencies, half_ok, chain_ok, prefix=""):
    for frequency, half, chain in zip(frequencies, half_ok, chain_ok):
        print(f"{prefix}{frequency / 1e9:.1f} GHz: div2 {'right' if half else 'wrong'}, "
              f"chain {'right' if chain else 'wrong'}", file=sys.stderr)
    return divider.highest_passing(frequencies, half_ok), divider.highest_passing(frequencies, chain_ok)


def seeded(folder, vdd):
    """The enable section and a short sweep once for each seed, 12 mV sigma threshold offsets."""
    cells = mismatch.netlist(folder)
    fmax, chain, wrong, starts = [], [], 0, []
    for seed in mismatch.SEEDS:
        wave, parts = run(folder, f"div2_seed{seed}", SEED_SWEEP, vdd, cells, seed)
        failed, start = enable_checks(wave, vdd)
        for text in failed:
            print(f"seed {seed}: {text}", file=sys.stderr)
        wrong += len(failed)
        starts.append(start if start is not None else np.inf)
        best, best_chain = report(*sweep_checks(wave, parts, vdd), prefix=f"seed {seed}: ")
        fmax.append(best)
        chain.append(best_chain)
    return min(fmax), min(chain), wrong, max(starts)


def main():
    asked = mismatch.requested()
    folder = Path(spice.environment()["SIGNOFF_DIR"])
    vdd = spice.corner_value("vdd")
    wave, parts = run(folder, "div2", SWEEP, vdd)
    failed, start = enable_checks(wave, vdd)
    for text in failed:
        print(f"div2 bench: {text}", file=sys.stderr)
    fmax, chain = report(*sweep_checks(wave, parts, vdd))
    wrong = len(failed)
    print(f"sweep_top_ghz = {max(SWEEP) / 1e9:.1f}")
    print(f"nominal_fmax_ghz = {fmax / 1e9:.1f}")
    if start is not None:
        print(f"start_cycles = {start}")
    if asked:
        seed_fmax, seed_chain, seed_wrong, seed_start = seeded(folder, vdd)
        print(f"seeds = {len(mismatch.SEEDS)}")
        print(f"sigma_mv = {mismatch.SIGMA * 1e3:g}")
        print(f"seed_sweep_top_ghz = {max(SEED_SWEEP) / 1e9:.1f}")
        print(f"seed_fmax_ghz = {seed_fmax / 1e9:.1f}")
        print(f"seed_chain_fmax_ghz = {seed_chain / 1e9:.1f}")
        print(f"seed_enable_wrong = {seed_wrong}")
        if np.isfinite(seed_start):
            print(f"seed_start_cycles = {int(seed_start)}")
        fmax, chain, wrong = min(fmax, seed_fmax), min(chain, seed_chain), wrong + seed_wrong
    print(f"fmax_ghz = {fmax / 1e9:.1f}")
    print(f"chain_fmax_ghz = {chain / 1e9:.1f}")
    print(f"enable_wrong = {wrong}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, mismatch.MismatchError) as error:
        spice.print_cpu_minutes()
        print(f"div2 bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    spice.print_cpu_minutes()
