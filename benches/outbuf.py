#!/usr/bin/env python3
import importlib.util
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugsail import blocks, duty, measure, mismatch, spice  # noqa: E402

BENCHES = Path(__file__).resolve().parent
FREQUENCY = 4.0e9
EDGE = 20e-12
SOURCE = 1e3


def bench_module(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


staircase = bench_module("duty")


def deck(seed, netlist, rows, stop):
    """One buffer stepped through every code, fed from a 4 GHz clock of 20 ps edges through 1 kOhm,
    into 20 fF and the detector's averaging section (40 kOhm into 150 fF, as in dutydet)."""
    sharp = 1 / (FREQUENCY * np.pi * EDGE)
    lines = ["vdd vdd 0 {vdd}", "vhi hi 0 {vdd}", "vlo lo 0 0",
             f"bin in_source 0 v={{vdd*0.5*(1+tanh({sharp:.5g}*sin(6.283185307*time*{FREQUENCY:.6e})))}}",
             f"rin in_source in {SOURCE:g}", "cin in 0 {cwire}"]
    times = [row[1] for row in rows]
    for bit in range(5):
        lines += blocks._logic(f"trim{bit}", f"trim{bit}", times, [(row[0] >> bit) & 1 for row in rows])
    lines += ["xbuffer in trim0 trim1 trim2 trim3 trim4 out vdd 0 outbuf", "cout out 0 20f",
              "rdetector out average {40k*rscale}", "cdetector average 0 {150f*cscale}",
              ".ic v(average)={vdd/2}", ".option method=trap"]
    control = spice.transient(stop, staircase.TMAX, 2 * stop / staircase.TMAX + 1000, ["v(out)"], f"outbuf_{seed}.txt")
    if seed is None:
        environment = spice.environment()
        top = f'* outbuf staircase\n.include "{environment["SIGNOFF_HEADER"]}"\n.include "{spice.merged_netlist()}"'
    else:
        top = staircase.header(seed, netlist, f"outbuf staircase, seed {seed}")
    return "\n".join([top, *lines, control, ".end"])


def curve(folder, seed, netlist, rscale, cscale, vdd):
    rows, stop = staircase.schedule(rscale, cscale)
    spice.run_deck(deck(seed, netlist, rows, stop), folder, f"outbuf_{seed}", stop)
    wave = measure.read_table(Path(folder) / f"outbuf_{seed}.txt")
    duties = np.zeros(duty.CODES)
    for code, _, start, end in rows:
        duties[code], _ = duty.period_duty(wave["time"], wave["v(out)"], vdd / 2, start, end)
    return duties


def main():
    folder = Path(spice.environment()["SIGNOFF_DIR"])
    vdd = spice.corner_value("vdd")
    rscale, cscale = spice.corner_value("rscale"), spice.corner_value("cscale")
    if mismatch.requested():
        netlist = mismatch.netlist(folder)
        seeds = mismatch.SEEDS
        print(f"sigma_mv = {mismatch.SIGMA * 1e3:g}")
    else:
        netlist, seeds = None, [None]

    steps, reversals, tops, bottoms, middles = [], [], [], [], []
    for seed in seeds:
        duties = curve(folder, seed, netlist, rscale, cscale, vdd)
        step, reversed_steps = duty.code_steps(duties)
        steps.append(step)
        reversals.append(reversed_steps)
        tops.append(duties[0])
        bottoms.append(duties[-1])
        middles.append(duties[16])
        print(f"seed {seed}: " + " ".join(f"{100 * value:.3f}" for value in duties), file=sys.stderr, flush=True)

    low, high, middle = duty.farthest(middles)
    print(f"middle_pct_low = {100 * low:.3f}")
    print(f"middle_pct_high = {100 * high:.3f}")
    print(f"reversals = {max(reversals)}")
    print(f"top_pct = {100 * min(tops):.3f}")
    print(f"bottom_pct = {100 * max(bottoms):.3f}")
    print(f"step_pct = {100 * max(steps):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, mismatch.MismatchError) as error:
        spice.print_cpu_minutes()
        print(f"outbuf bench: {error}", file=sys.stderr)
        sys.exit(1)
    spice.print_cpu_minutes()
