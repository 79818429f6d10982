#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugsail import decks, measure, mismatch, seeds, spice  # noqa: E402

RAMP = 1e-9
ENABLE = 2e-9
STOP = 60e-9
TMAX = 2e-12
SETTLED = 0.05

# bias loaded by the pump's diode and the preset switch, as in the core
LOAD = [
    "xcp lo hi lo hi hi lo ibias ctrl held vdd 0 cp",
    "xlpf ctrl held lo lo vmid vdd 0 lpf",
    "cctrl_start ctrl 0 1f",
]


OUTPUTS = ("nout_1", "nout_2")


def operating_point(folder, cells=None, seed=None):
    """Bias with its load at the corner's supply, enabled, as the point every start must reach, and the
    current of its output pair into the pump's bias diode."""
    # en is tied high, so en_b sits at 0; with the 0.22 to 0.48 V divider at tt, gmin and source
    # stepping both stopped on en_b without this hint
    currents = [f"@n.xbias.{device}[ids]" for device in OUTPUTS]
    body = "\n".join([
        decks.SHUNT, "vdd vdd 0 {vdd}", "vhi hi 0 {vdd}", "vlo lo 0 0",
        "xbias hi ibias vmid vlo vhi vdd 0 bias", *LOAD, ".nodeset v(xbias.en_b)=0",
        ".control", "op",
        "print v(xbias.set) v(ibias) v(vmid) v(xbias.kick)",
        *[f"print {current}" for current in currents],
        ".endc",
    ])
    name = "bias_op" if seed is None else f"bias_op_seed{seed}"
    # the output pair is read device by device, so this deck keeps every transistor
    log = seeds.run_deck(body, folder, name, cells, seed, merged=False)
    values = {name: measure.printed_value(log, f"v({name})") for name in ("xbias.set", "ibias", "vmid", "xbias.kick")}
    values["current"] = output_current([measure.printed_value(log, current) for current in currents])
    return values


def output_current(values):
    """Current of the output pair, whose drain currents ngspice gives as negative for a p-device that sources."""
    values = [float(value) for value in values]
    if len(values) != len(OUTPUTS) or not all(np.isfinite(values)):
        raise measure.MeasureError("one finite current is needed for each output device")
    if any(value >= 0 for value in values):
        raise measure.MeasureError("an output device does not source current")
    return -sum(values)


def start_time(wave, begin, final):
    """Time from begin until the reference node and the bias line stay within SETTLED of their final values."""
    time = wave["time"]
    inside = np.ones(time.size, dtype=bool)
    for node in ("xbias.set", "ibias"):
        inside &= np.abs(wave[f"v({node})"] - final[node]) <= SETTLED * abs(final[node])
    return measure.settle_time(time, inside, begin)


def case(folder, name, supply, enable, initial, uic=True, cells=None, seed=None, stop=STOP):
    body = "\n".join([
        decks.SHUNT,
        f"bvdd vdd 0 v={{{supply}}}",
        "bhi hi 0 v=v(vdd)",
        "vlo lo 0 0",
        f"ben en_source 0 v={{{enable}}}",
        "ren en_source en 1k",
        "cen en 0 10f",
        "xbias en ibias vmid vlo vhi vdd 0 bias", *LOAD,
        initial,
    ])
    return seeds.run_transient(body, folder, name, stop, TMAX, 4 * stop / TMAX,
                               ["v(vdd)", "v(en)", "v(xbias.set)", "v(ibias)", "v(xbias.gate)"], cells, seed, uic)


def ramp():
    return f"vdd*0.5*(1+tanh((time-{RAMP:.3e})/{RAMP / 4:.3e}))"


def ramp_start(folder, vdd, final, cells=None, seed=None):
    """Supply ramp with the enable tied high, every node from zero."""
    name = "bias_ramp" if seed is None else f"bias_ramp_seed{seed}"
    wave = case(folder, name, ramp(), ramp(), ".ic v(vdd)=0", cells=cells, seed=seed)
    begin = measure.crossings(wave["time"], wave["v(vdd)"], 0.9 * vdd, "rise")
    return start_time(wave, begin[0], final)


def seeded(folder, vdd):
    """Operating point and supply-ramp start for each seed, 12 mV sigma threshold offsets. Each seed
    is judged against its own operating point, since the offsets move the point itself."""
    cells = mismatch.netlist(folder)
    currents, starts = [], []
    for seed in mismatch.SEEDS:
        final = operating_point(folder, cells, seed)
        currents.append(final["current"])
        try:
            starts.append(ramp_start(folder, vdd, final, cells, seed))
        except measure.MeasureError as error:
            print(f"seed {seed}: no start: {error}", file=sys.stderr)
            starts.append(np.inf)
        print(f"seed {seed}: {final['current'] * 1e6:.3f} uA, start {starts[-1] * 1e9:.3f} ns", file=sys.stderr)
    return currents, starts


def main():
    asked = mismatch.requested()
    folder = Path(spice.environment()["SIGNOFF_DIR"])
    vdd = spice.corner_value("vdd")
    final = operating_point(folder)
    on = f"vdd*0.5*(1+tanh((time-{ENABLE:.3e})/{decks.EDGE / 2:.3e}))"
    starts = {}

    starts["ramp"] = ramp_start(folder, vdd, final)

    # enable after the supply, from the disabled operating point
    wave = case(folder, "bias_enable", "vdd", on, "", uic=False)
    begin = measure.crossings(wave["time"], wave["v(en)"], 0.5 * vdd, "rise")
    starts["enable"] = start_time(wave, begin[0], final)

    # enabled with the mirror gate at the supply and nothing flowing, the state a supply step leaves
    wave = case(folder, "bias_stuck", "vdd", "vdd",
                f".ic v(vdd)={{vdd}} v(hi)={{vdd}} v(en)={{vdd}} v(xbias.gate)={{vdd}} v(xbias.set)=0 v(ibias)=0")
    starts["stuck"] = start_time(wave, wave["time"][0], final)

    print(f"set_v = {final['xbias.set']:.4f}")
    print(f"ibias_v = {final['ibias']:.4f}")
    print(f"vmid_v = {final['vmid']:.4f}")
    print(f"kick_v = {final['xbias.kick']:.4f}")
    print(f"ibias_ua = {final['current'] * 1e6:.3f}")
    for name, value in starts.items():
        print(f"start_{name}_ns = {value * 1e9:.3f}")
    start = max(starts.values())
    if asked:
        currents, seed_starts = seeded(folder, vdd)
        low, high = seeds.extremes(currents)
        print(f"seeds = {len(mismatch.SEEDS)}")
        print(f"sigma_mv = {mismatch.SIGMA * 1e3:g}")
        print(f"seed_ibias_min_ua = {low * 1e6:.3f}")
        print(f"seed_ibias_max_ua = {high * 1e6:.3f}")
        print(f"seed_ibias_spread_pct = {100 * (high - low) / final['current']:.2f}")
        stuck = [seed for seed, value in zip(mismatch.SEEDS, seed_starts) if not np.isfinite(value)]
        if stuck:
            raise measure.MeasureError(f"the bias did not start within the run for seeds {stuck}")
        seed, worst = seeds.worst_seed(seed_starts, mismatch.SEEDS)
        print(f"seed_start_ns = {worst * 1e9:.3f}")
        print(f"seed_start_worst = {seed}")
        start = max(start, worst)
    print(f"start_ns = {start * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, mismatch.MismatchError) as error:
        spice.print_cpu_minutes()
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    spice.print_cpu_minutes()
