#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugsail import decks, measure, mismatch, restart, spice  # noqa: E402

# band nearest 4.0 GHz at ctrl = vdd/2 in the ring bench's band tables of the current-fed ring, at the
# corners and the crossings of benches/crossings.toml
BAND = {"tt": 9, "ss": 14, "ff": 6, "ss_cold": 14, "ff_hot_low": 10, "ff_slow_rc": 6, "ss_fast_rc": 14}
RATIOS = restart.RATIOS
TMAX = 2e-12
# a run that stops with a time step too small runs again at the finer step, as the div678 bench does
RETRY_TMAX = 1e-12
EDGE = 20e-12

# enable start
RELEASE = 0.15e-9
# the sequencer releases rstb two reference cycles after ring_en. The run shortens the wait to 0.6 ns,
# by which the ring runs at its final period, because the rest of the 8 ns holds the same state.
RSTB_WAIT = 0.6e-9

# supply start
RAMP_BEGIN = 0.1e-9
RAMP = 2e-9
SUPPLY_R = 5
SUPPLY_C = "20p"

# wrong feedback cycles allowed before the first right one, counted over both edges, after rstb
# or after the supply at 90 %
ALLOWED = {"enable": 0, "ramp": 4}
LEAST = 1
MARGIN = 1.05


def ratio_for(seed, start):
    """One ratio a run, rotating over the seeds, and shifted by one between the two starts."""
    return RATIOS[(seed + (1 if start == "ramp" else 0)) % len(RATIOS)]


def supply(ramp):
    """Supply through 5 ohm into 20 pF of decoupling, either steady or a raised-cosine ramp from 0."""
    if ramp:
        share = f"min(max((time-{RAMP_BEGIN:.4e})/{RAMP:.4e},0),1)"
        lines = [f"bsupply supply 0 v={{vdd*0.5*(1-cos(3.14159265*{share}))}}"]
    else:
        lines = ["vsupply supply 0 {vdd}"]
    return lines + [f"rsupply supply vdd {SUPPLY_R}", f"cdecap vdd 0 {SUPPLY_C}"]


def logic(name, node, time=None):
    """A logic line through 1 kohm, stepping up at time, or tied to the block supply when time is None."""
    if time is None:
        source = f"b{name} {node}_source 0 v={{v(vdd)}}"
    else:
        source = f"b{name} {node}_source 0 v={{vdd*0.5*(1+tanh((time-{time:.6e})/{EDGE / 2:.4e}))}}"
    return [source, f"r{name} {node}_source {node} 1k", f"c{name} {node} 0 1f"]


def circuit(corner, ratio, ramp):
    band = decks.bits(BAND[corner], 4)
    nsel = decks.NSEL[ratio]
    lines = supply(ramp)
    lines += ["bhi hi 0 v={v(vdd)}", "vlo lo 0 0"]
    if ramp:
        lines += logic("en", "en") + logic("div", "div_en") + logic("rst", "rstb")
    else:
        lines += logic("en", "en", RELEASE) + logic("div", "div_en", RELEASE)
        lines += logic("rst", "rstb", RELEASE + RSTB_WAIT)
    lines += ["bctrl ctrl_source 0 v={0.5*v(supply)}", "rctrl ctrl_source ctrl 50", "cctrl ctrl 0 {0.5p*cscale}"]

    # ring with eight buffers at the middle trim code into 20 fF, as the ring bench loads it
    codes = " ".join("hi" if bit else "lo" for bit in band)
    lines.append(f"xring ctrl {codes} en " + " ".join(f"p{phase}" for phase in range(8)) + " tap vdd 0 ring")
    for phase in range(8):
        lines.append(f"xout{phase} p{phase} lo lo lo lo hi out{phase} vdd 0 outbuf")
        lines.append(f"cout{phase} out{phase} 0 20f")

    # dividers on the tap, the feedback into a detector input
    lines.append("xdiv2 tap div_en half halfb vdd 0 div2")
    select = " ".join("hi" if bit else "lo" for bit in nsel)
    lines.append(f"xdiv678 half {select} rstb fb vdd 0 div678")
    lines += ["Nload_n pd fb 0 0 nmos_lvt l=20n nfin=2", "Nload_p pd fb vdd vdd pmos_lvt l=20n nfin=2"]

    if ramp:
        lines.append(".ic v(supply)=0 v(vdd)=0 v(hi)=0")
    else:
        # the state en low holds, with the buffers' trim gates charged; the dividers settle in reset
        held = [f"v(p{phase})={{{'vdd' if phase >= 4 else 0}}}" for phase in range(8)]
        gates = [f"v(xout{phase}.gate4)={{vdd}}" for phase in range(8)]
        lines.append(".ic v(supply)={vdd} v(vdd)={vdd} v(hi)={vdd} " + " ".join(held + gates))
    return lines


def deck_includes(seed, cells):
    """Seed before the header, whose own seed option would otherwise win, then the cells with offsets."""
    values = spice.environment()
    lines = []
    if seed is not None:
        lines.append(mismatch.seed_option(seed))
    lines += [f'.include "{values["SIGNOFF_HEADER"]}"', f'.include "{cells}"']
    return "\n".join(lines)


def simulate(folder, name, seed, cells, corner, ratio, ramp, stop, tmax=TMAX):
    vectors = ["v(vdd)", "v(en)", "v(rstb)", "v(tap)", "v(fb)"] + [f"v(p{phase})" for phase in range(8)]
    body = "\n".join(circuit(corner, ratio, ramp) + [decks.SHUNT, ".option method=trap"])
    text = "\n".join([f"* {name}", deck_includes(seed, cells), body,
                      spice.transient(stop, tmax, vectors=vectors, steps=2 * stop / tmax + 2000, data=f"{name}.txt"),
                      ".end"])
    spice.run_deck(text, folder, name, stop)
    return measure.read_table(Path(folder) / f"{name}.txt")


def simulate_or_retry(folder, name, *args):
    """simulate, and once more at RETRY_TMAX when the first stops with a time step too small."""
    try:
        return simulate(folder, name, *args)
    except spice.SimulationError:
        log = Path(folder) / f"{name}.log"
        if not log.is_file() or "Timestep too small" not in log.read_text():
            raise
    print(f"{name}: time step too small at {TMAX * 1e12:g} ps, run again at {RETRY_TMAX * 1e12:g} ps",
          file=sys.stderr, flush=True)
    return simulate(folder, name + "_fine", *args, tmax=RETRY_TMAX)


def edges_of(wave, vdd):
    time = wave["time"]
    phases = [measure.crossings(time, wave[f"v(p{phase})"], vdd / 2, "rise") for phase in range(8)]
    tap = measure.crossings(time, wave["v(tap)"], vdd / 2, "rise")
    rises = measure.crossings(time, wave["v(fb)"], vdd / 2, "rise")
    falls = measure.crossings(time, wave["v(fb)"], vdd / 2, "fall")
    return phases, tap, rises, falls


def begin_of(wave, vdd, ramp):
    """The start event: en at half the supply, or the block supply at 90 % on a ramp."""
    if ramp:
        found = measure.crossings(wave["time"], wave["v(vdd)"], 0.9 * vdd, "rise")
    else:
        found = measure.crossings(wave["time"], wave["v(en)"], vdd / 2, "rise")
    if found.size != 1:
        raise measure.MeasureError("the start event was not seen once")
    return float(found[0])


def count_begin(wave, vdd, ramp):
    """Counting starts when rstb rises on an enable, and with the supply at 90 % on a ramp."""
    if ramp:
        return begin_of(wave, vdd, True)
    found = measure.crossings(wave["time"], wave["v(rstb)"], vdd / 2, "rise")
    if found.size != 1:
        raise measure.MeasureError("rstb did not rise once")
    return float(found[0])


def stop_time(ratio, tap_period, ramp, cycles):
    """The count's start, room for cycles cycles over both edges, half a cycle to the first edge and some margin."""
    head = RAMP_BEGIN + RAMP if ramp else RELEASE + RSTB_WAIT
    return head + (0.5 * (cycles + 1) + 0.65) * ratio * tap_period * MARGIN


def probe(folder, corner, vdd):
    """Tap period of the nominal ring (no offsets) at the corner's band, which sets the length of every run.

    A ring that does not run here gets the period of 4 GHz, so that its runs fail the checks rather
    than stop the bench."""
    cells = spice.environment()["SIGNOFF_NETLIST"]
    stop = RELEASE + 1.2e-9
    wave = simulate(folder, "restart_probe", None, cells, corner, RATIOS[0], False, stop)
    _, tap, _, _ = edges_of(wave, vdd)
    tap = tap[tap > RELEASE + 0.5e-9]
    if tap.size < 3:
        print("the nominal ring did not run in the probe", file=sys.stderr)
        return 0.25e-9
    return 1 / measure.frequency(tap)


def judge(wave, vdd, ratio, ramp, allowed):
    phases, tap, rises, falls = edges_of(wave, vdd)
    begin = begin_of(wave, vdd, ramp)
    end = float(wave["time"][-1])
    # on a ramp the phases cross half the final supply together while their common level rises
    # through it, so the order is judged from the supply at 90 %
    mode = restart.differential(phases, begin, end)
    start = restart.start_time(phases, begin, end) if mode else None
    count, cycle = restart.count_right(tap, rises, falls, ratio, count_begin(wave, vdd, ramp), allowed, LEAST)
    return mode, count, cycle, start


STARTS = ("enable", "ramp")


def run_start(folder, seed, start, cells, corner, vdd, tap_period):
    """One start of one seed, run longer when its first cycle is not yet right; returns (right, start time)."""
    ramp = start == "ramp"
    ratio = ratio_for(seed, start)
    name = f"restart_{start}_{seed}"
    stop = stop_time(ratio, tap_period, ramp, LEAST)
    wave = simulate_or_retry(folder, name, seed, cells, corner, ratio, ramp, stop)
    mode, count, cycle, begin = judge(wave, vdd, ratio, ramp, ALLOWED[start])
    if mode and not count and cycle is None and ALLOWED[start] > 0:
        # not right in the first cycle; run again long enough for the allowance
        stop = stop_time(ratio, tap_period, ramp, ALLOWED[start] + LEAST)
        wave = simulate_or_retry(folder, name + "_long", seed, cells, corner, ratio, ramp, stop)
        mode, count, cycle, begin = judge(wave, vdd, ratio, ramp, ALLOWED[start])
    print(f"run {start} seed {seed} N {ratio}: differential {int(mode)}, count {int(count)}"
          f" from cycle {cycle}, start {'none' if begin is None else f'{begin * 1e9:.3f} ns'}",
          file=sys.stderr, flush=True)
    return bool(mode and count), begin


def tally(results):
    """Failures, runs, worst start time and runs with no start time, from (right, start time) of each run."""
    failures = sum(1 for right, _ in results if not right)
    starts = [begin for _, begin in results if begin is not None]
    return failures, len(results), max(starts, default=0.0), len(results) - len(starts)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, default=len(mismatch.SEEDS), help="first seeds only, for the planted cases")
    seeds = mismatch.SEEDS[:parser.parse_args().seeds]
    if not seeds:
        raise spice.SimulationError("no seed to run")
    mismatch.requested()
    folder = Path(spice.environment()["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in BAND:
        raise spice.SimulationError(f"no band chosen for corner {corner!r}")
    vdd = spice.corner_value("vdd")
    cells = mismatch.netlist(folder)
    tap_period = probe(folder, corner, vdd)
    print(f"sigma_mv = {mismatch.SIGMA * 1e3:.1f}")
    print(f"tap_ghz = {1e-9 / tap_period:.4f}")

    calls = [lambda seed=seed, start=start: run_start(folder, seed, start, cells, corner, vdd, tap_period)
             for seed in seeds for start in STARTS]
    failures, runs, worst, unstarted = tally(spice.side_by_side(calls))

    print(f"restart_failures = {failures}")
    print(f"restart_runs = {runs}")
    # a ring that never started has no start time, so the worst is given only when every run started
    if unstarted:
        print(f"no start time: {unstarted} runs did not start in the differential mode", file=sys.stderr)
    else:
        print(f"restart_start_ns = {worst * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, mismatch.MismatchError) as error:
        spice.print_cpu_minutes()
        print(f"restart bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    spice.print_cpu_minutes()
