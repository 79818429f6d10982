#!/usr/bin/env python3
import importlib.util
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugsail import decks, measure, netlist, power, spice  # noqa: E402
from lugsail.decks import REFERENCE_PERIOD  # noqa: E402

BENCHES = Path(__file__).resolve().parent


def bench_module(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


loop = bench_module("loop")

# the loop bench's short-run window, reference falls 6 to 10 after the first; earlier windows still
# carry the charging of the duty detector's averaging capacitors, which start at 0 V and are charged
# from the output buffers
PERIODS = 4
SETTLE_PERIODS = loop.SHORT_CYCLES - PERIODS
FREQUENCY_SHARE = 0.01
# the gates that the wide and dec outputs drive sit on the core's vdd port, which feeds no block
# in the split top, so that port carries exactly the current the loop bench counts beside the blocks
LOAD = "logic_load"
GROUPS = [*power.BLOCKS, LOAD]


def source(group):
    return f"vsupply_{group}"


def supplies():
    """A 0 V source from vdd to each group's supply net, oriented so its current has the sign of i(vdd).
    The logic load's net takes its initial condition from decks.core."""
    lines = [f"{source(group)} {power.supply_net(group)} vdd 0" for group in GROUPS]
    lines.append(".ic " + " ".join(f"v({power.supply_net(group)})={{vdd}}" for group in power.BLOCKS))
    return "\n".join(lines)


def start_at_4ghz(folder, vdd):
    """Band, control voltage and initial conditions of the loop bench's short run: the band search, the
    tuning curve's 4 GHz voltage, and that voltage moved once by the whole core's free-run error."""
    band = loop.preset_band(folder, vdd)
    print(f"preset_band = {band}")
    volts, frequencies = loop.tuning_curve(folder, vdd, band)
    f0, k1, k2, v4 = measure.tuning_fit(volts, frequencies, loop.TARGET)
    print(f"ctrl_4ghz_v = {v4:.4f}")
    gain = k1 + 2 * k2 * (v4 - 0.35)
    if not gain > 0:
        raise measure.MeasureError("the ring's gain at 4 GHz is not positive")
    _, _, _, frequency = loop.free_start(folder, vdd, v4, band)
    print(f"ring_ghz_at_4ghz_v = {frequency / 1e9:.4f}")
    v_start = v4 + (loop.TARGET - frequency) / gain
    if not 0 < v_start < vdd:
        raise measure.MeasureError(f"the corrected start of {v_start:.3f} V is outside the supply")
    start, _, first, frequency = loop.free_start(folder, vdd, v_start, band)
    print(f"ctrl_start_v = {v_start:.4f}")
    print(f"ring_ghz_at_start = {frequency / 1e9:.4f}")
    return band, start, first


def power_run(folder, vdd, band, start, first):
    """The short run's deck with each block on its own supply, from the short run's start."""
    first_ref = first - loop.LEAD
    if first_ref > REFERENCE_PERIOD or first_ref < 0:
        raise measure.MeasureError("the first feedback edge is not within the first reference period")
    stop = float(f"{first_ref + (SETTLE_PERIODS + PERIODS + 0.3) * REFERENCE_PERIOD:.5g}")
    split = power.split_supplies((decks.ROOT / "analog" / "pll_core.sp").read_text())
    nets = {"dclk": "ref", "pump_en": "hi", "vdd": power.supply_net(LOAD), **loop.RELEASED}
    core = decks.core(band=band, nets=nets, cell=power.SPLIT_CELL,
                      supplies=[power.supply_net(group) for group in power.BLOCKS])
    body = "\n".join([start, split, supplies(), decks.reference(first_ref), core])
    vectors = ["v(ref)", "v(tap)", "i(vdd)", *(f"i({source(group)})" for group in GROUPS)]
    return loop.whole_core_run({"body": body, "folder": folder, "name": "power", "tstop": stop,
                                "tmax": loop.RING_STEP, "steps": 2 * stop / loop.RING_STEP, "vectors": vectors})


def measure_power(wave, vdd):
    """Power of each group and of the whole supply over PERIODS reference periods from the reference
    fall SETTLE_PERIODS after the first, the ring's frequency on tap over the same window, and the change
    of the total from the window's first period to its last. A ring more than 1 % from 4.0 GHz is refused."""
    ref = measure.crossings(wave["time"], wave["v(ref)"], vdd / 2, "fall")
    if ref.size < 1:
        raise measure.MeasureError("the reference never fell")
    begin, end = power.reference_window(ref, ref[0] + (SETTLE_PERIODS - 0.5) * REFERENCE_PERIOD, PERIODS)
    tap = measure.crossings(wave["time"], wave["v(tap)"], vdd / 2, "rise")
    ring = measure.frequency(tap[(tap >= begin) & (tap <= end)])
    if abs(ring / loop.TARGET - 1) > FREQUENCY_SHARE:
        raise measure.MeasureError(f"the ring ran at {ring / 1e9:.4f} GHz, more than 1 % from 4.0 GHz")
    groups = power.block_power(wave, {group: source(group) for group in GROUPS}, vdd, begin, end)
    total = power.block_power(wave, {"supply": "vdd"}, vdd, begin, end)["supply"]
    power.check_total(groups, total)
    period = (end - begin) / PERIODS
    first, last = (measure.average_power(wave["time"], wave["i(vdd)"], vdd, start, start + period)
                   for start in (begin, end - period))
    return groups, total, ring, (begin, end), last - first


def main():
    spice.refuse_mismatch("power")
    folder = Path(spice.environment()["SIGNOFF_DIR"])
    vdd = spice.corner_value("vdd")
    band, start, first = start_at_4ghz(folder, vdd)
    wave = power_run(folder, vdd, band, start, first)
    groups, total, ring, (begin, end), drift = measure_power(wave, vdd)
    print(f"window_ns = {begin * 1e9:.3f}")
    print(f"window_end_ns = {end * 1e9:.3f}")
    print(f"ring_ghz = {ring / 1e9:.4f}")
    (folder / "power.csv").write_text(power.table(groups))
    for group, value in groups.items():
        print(f"{group}_power_uw = {value * 1e6:.2f}")
    print(f"total_power_mw = {sum(groups.values()) * 1e3:.4f}")
    print(f"supply_power_mw = {total * 1e3:.4f}")
    print(f"window_drift_uw = {drift * 1e6:.2f}")
    print(f"power_points = {wave['time'].size}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, netlist.NetlistError, RuntimeError) as error:
        spice.print_cpu_minutes()
        print(f"power bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    spice.print_cpu_minutes()
