#!/usr/bin/env python3
import importlib.util
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugsail import blocks, decks, logicsim, measure, mismatch, spice, spur  # noqa: E402

WINDOW = decks.WINDOW
MIDDLE = 0.35
LEVELS = np.round(np.union1d(np.arange(0.05, 0.651, 0.05), WINDOW), 3)
COMPLIANCE_SHARE = 0.10
MATCH_SHARE = 0.05
WIDTH = 0.5e-9
SPACING = 2e-9
# the pulse current is read in the middle of each 500 ps pulse, clear of the switching edges
READ = (0.15e-9, 0.45e-9)
TMAX = 2e-12
ENABLE = 1e-9
ENABLE_PULSES = 12
PRESET = 1e-9
PRESET_STOP = 1.5e-6
PRESET_TOLERANCE = 1e-3
PRESET_STEP = 0.2e-9
# band that the logic's search settles in for 4.0 GHz in the loop bench (preset_band); the bench fails
# if 4.0 GHz is not inside its window
BAND_4GHZ = {"tt": 9, "ss": 14, "ff": 6}
TARGET = 4.0e9
TUNING = (WINDOW[0], MIDDLE, WINDOW[1])
OFFSET_CYCLES = 3
RIPPLE_CYCLES = 4
RIPPLE_SKIP = 2
# a sample just ahead of each reference edge, where the filter has settled from the last pulse
MARK = 0.5e-9
LOCK_TOLERANCE = 0.1e-12
# the charge is not linear in the offset near zero, so the secant may take a few runs
LOCK_RUNS = ("pump_locked", "pump_relocked", "pump_relocked2", "pump_relocked3")
MISMATCH_LEVELS = TUNING


def ring_bench():
    spec = importlib.util.spec_from_file_location("ring_bench", Path(__file__).resolve().parent / "ring.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def logic_source(name, node, transitions, vdd, start_high=True, impedance=1e3):
    """A detector input through a source impedance, stepping at each (time, level) with tanh edges."""
    times = [0.0] + [at for at, _ in transitions]
    values = [vdd if start_high else 0.0] + [vdd * level for _, level in transitions]
    return "\n".join([
        decks.staircase(name, f"{node}_source", times, values),
        f"r{name} {node}_source {node} {impedance:g}",
        f"c{name} {node} 0 10f",
    ])


def pulses(events):
    """Reference and feedback edges for a list of (kind, time) pulses, kind 'up' or 'dn'.

    The detector acts on falling edges, so an UP pulse is the reference falling WIDTH ahead of
    the feedback, and a DN pulse the other way round. Both inputs rise again half a spacing later."""
    ref, fb = [], []
    for kind, at in events:
        if kind not in ("up", "dn"):
            raise measure.MeasureError(f"no pulse kind {kind!r}")
        first, second = (ref, fb) if kind == "up" else (fb, ref)
        first.append((at, 0))
        second.append((at + WIDTH, 0))
        ref.append((at + SPACING / 2, 1))
        fb.append((at + SPACING / 2, 1))
    ref.sort()
    fb.sort()
    return ref, fb


def mean_between(t, value, start, stop):
    """Mean of a sampled wave over [start, stop]."""
    t = np.asarray(t, dtype=float)
    value = np.asarray(value, dtype=float)
    if not t[0] <= start < stop <= t[-1]:
        raise measure.MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the wave")
    inside = (t > start) & (t < stop)
    tt = np.concatenate(([start], t[inside], [stop]))
    return float(np.trapezoid(np.interp(tt, t, value), tt)) / (stop - start)


def pulse_currents(t, current, events):
    """Current of each pulse, positive for both kinds: the source current into out for UP and the
    sink current out of it for DN. current is that of the forcing source at out (positive into out
    from the pump). A pulse of the wrong sign means swapped steering and fails."""
    values = []
    for kind, at in events:
        value = mean_between(t, current, at + READ[0], at + READ[1])
        value = value if kind == "up" else -value
        if value <= 0:
            raise measure.MeasureError(f"{kind} pulse at {at:.4g} s gave {value:.3g} A, of the wrong sign")
        values.append(value)
    return values


def mismatch_pct(up, dn):
    """Largest |UP - DN| against their mean, in percent, over matched lists."""
    up = np.asarray(up, dtype=float)
    dn = np.asarray(dn, dtype=float)
    if up.size == 0 or up.shape != dn.shape or np.any(up <= 0) or np.any(dn <= 0):
        raise measure.MeasureError("mismatch needs equal lists of positive currents")
    return float(np.max(np.abs(up - dn) / (0.5 * (up + dn)))) * 100


def worst_magnitude(values):
    """The largest magnitude among values, whatever their signs."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("a worst magnitude needs finite values")
    return float(np.max(np.abs(values)))


def compliance(levels, up, dn, middle=MIDDLE, share=COMPLIANCE_SHARE):
    """Range of out around middle in which both currents stay within share of their value at middle.

    Each end is interpolated between the last level inside and the first outside; a sweep that ends
    inside gives its own end, so the range is never stated wider than was run."""
    levels = np.asarray(levels, dtype=float)
    up = np.asarray(up, dtype=float)
    dn = np.asarray(dn, dtype=float)
    if levels.size < 3 or levels.shape != up.shape or levels.shape != dn.shape or np.any(np.diff(levels) <= 0):
        raise measure.MeasureError("compliance needs rising levels and a current for each")
    hits = np.nonzero(np.isclose(levels, middle))[0]
    if hits.size != 1:
        raise measure.MeasureError(f"the sweep has no level at {middle} V")
    centre = hits[0]
    error = np.maximum(np.abs(up / up[centre] - 1), np.abs(dn / dn[centre] - 1))

    def edge(direction):
        index = centre
        while 0 <= index + direction < levels.size and error[index + direction] <= share:
            index += direction
        outside = index + direction
        if not 0 <= outside < levels.size:
            return float(levels[index])
        fraction = (share - error[index]) / (error[outside] - error[index])
        return float(levels[index] + fraction * (levels[outside] - levels[index]))

    return edge(-1), edge(1)


def enable_time(starts, up, dn, enable, share=MATCH_SHARE):
    """Time from enable to the start of the first UP and DN pair after which every pair matches within
    share of its mean. None when the last pair still misses."""
    starts = np.asarray(starts, dtype=float)
    up = np.asarray(up, dtype=float)
    dn = np.asarray(dn, dtype=float)
    if starts.size == 0 or starts.shape != up.shape or starts.shape != dn.shape or np.any(np.diff(starts) <= 0):
        raise measure.MeasureError("enable needs rising pair starts and a current pair for each")
    if np.any(starts < enable):
        raise measure.MeasureError("a pair starts before the enable")
    matched = np.abs(up - dn) <= share * 0.5 * (up + dn)
    if not matched[-1]:
        return None
    misses = np.nonzero(~matched)[0]
    first = 0 if misses.size == 0 else misses[-1] + 1
    return float(starts[first] - enable)


def pump(out="out", en="hi", hold="lo", preset="lo", held="held"):
    """Bias, detector, pump and filter as they are joined in the core."""
    return [
        "xbias hi ibias vmid vlo vhi vdd 0 bias",
        "xpfd ref fb up upb dn dnb wide vdd 0 pfd",
        *decks.logic_input("wide"),
        f"xcp up upb dn dnb {en} {hold} ibias {out} {held} vdd 0 cp",
        f"xlpf {out} {held} {hold} {preset} vmid vdd 0 lpf",
    ]


def ring_load(ctrl="out"):
    return blocks.ring_load(ctrl)


def supplies(vdd, method="trap"):
    return [decks.SHUNT, f".option method={method}", "vdd vdd 0 {vdd}", "vhi hi 0 {vdd}", "vlo lo 0 0"]


def detector_idle():
    nodes = {"up_q": 0, "dn_q": 0, "up_qb": "{vdd}", "dn_qb": "{vdd}"}
    return ".ic " + " ".join(f"v(xpfd.{node})={value}" for node, value in nodes.items())


def pulse_run(folder, name, vdd, level, events, stop, extra=(), method="trap", includes=None):
    ref, fb = pulses(events)
    body = supplies(vdd, method) + [
        logic_source("ref", "ref", ref, vdd),
        logic_source("fb", "fb", fb, vdd),
        *pump(en="en"),
        f"vout out 0 {level:.4f}",
        detector_idle(),
        *extra,
    ]
    vectors = ["i(vout)", "v(ref)", "v(fb)"]
    if includes is None:
        return spice.run_transient("\n".join(body), folder, name, stop, TMAX, 4 * stop / TMAX, vectors, uic=False)
    text = "\n".join([f"* {name}", includes, *body, spice.transient(stop, TMAX, 4 * stop / TMAX, vectors, f"{name}.txt", False),
                      ".end"])
    spice.run_deck(text, folder, name, stop)
    return measure.read_table(Path(folder) / f"{name}.txt")


def sweep(folder, vdd, levels=LEVELS, includes=None, prefix="pump_level"):
    """UP and DN pulse currents with out held at each level."""
    events = [("up", 1e-9), ("dn", 1e-9 + SPACING)]
    stop = events[-1][1] + 0.8 * SPACING
    up, dn = [], []
    for index, level in enumerate(levels):
        wave = pulse_run(folder, f"{prefix}_{index}", vdd, level, events, stop, ["ven en 0 {vdd}"], includes=includes)
        first, second = pulse_currents(wave["time"], wave["i(vout)"], events)
        up.append(first)
        dn.append(second)
    return np.array(up), np.array(dn)


def enable_case(folder, vdd):
    """The pump enabled at ENABLE with out at the middle of the window, then UP and DN pulses in turn.

    Gear integration, because with trap the run at ff stopped at the third pulse with a time step too
    small at the reference input."""
    events = [("up" if index % 2 == 0 else "dn", ENABLE + 0.5e-9 + index * SPACING) for index in range(ENABLE_PULSES)]
    stop = events[-1][1] + 0.8 * SPACING
    wave = pulse_run(folder, "pump_enable", vdd, MIDDLE, events, stop, [decks.step("en", "en", ENABLE)], "gear")
    currents = pulse_currents(wave["time"], wave["i(vout)"], events)
    starts = [at for kind, at in events if kind == "up"]
    return enable_time(starts, currents[0::2], currents[1::2], ENABLE)


def held_point(folder, vdd, level):
    """Standby at a held voltage: hold high, pump enabled, ring stopped, with a source on held in place
    of C1. Gives the keeper's error and the source's current, which the shunts of the operating point
    disturb, so the droop comes from the standby transient of blocks.hold_leakage instead."""
    body = supplies(vdd) + [
        "vref ref 0 {vdd}",
        "vfb fb 0 {vdd}",
        *pump(hold="hi"),
        *ring_load(),
        f"vheld held 0 {level:.4f}",
        ".control",
        "op",
        "print v(out) v(held) i(vheld)",
        "rusage all",
        ".endc",
    ]
    name = f"pump_held_{round(level * 1000)}"
    log = spice.run_deck("\n".join([f"* {name}", spice.includes(), *body, ".end"]), folder, name)
    out = measure.printed_value(log, "v(out)")
    held = measure.printed_value(log, "v(held)")
    leakage = measure.printed_value(log, "i(vheld)")
    return held - out, leakage, name


def preset_case(folder, vdd):
    """Preset asserted at PRESET on a discharged filter, pump disabled, ring stopped on ctrl.

    Gear integration, because with trap the run stopped about 20 ns after the preset with a time step
    too small."""
    body = supplies(vdd, "gear") + [
        "vref ref 0 {vdd}",
        "vfb fb 0 {vdd}",
        *pump(en="lo", preset="preset"),
        *ring_load(),
        decks.step("preset", "preset", PRESET),
        ".ic v(out)=0 v(held)=0 v(xlpf.series)=0",
    ]
    steps = 4 * PRESET_STOP / PRESET_STEP
    return spice.run_transient("\n".join(body), folder, "pump_preset", PRESET_STOP, PRESET_STEP, steps,
                               ["v(out)", "v(held)", "v(vmid)", "v(xbias.mid)", "v(ibias)"], uic=False)


def preset_time(wave, begin, tolerance=PRESET_TOLERANCE):
    """Time from begin until out and held both stay within tolerance of the final preset voltage."""
    target = wave["v(vmid)"][-1]
    inside = (np.abs(wave["v(out)"] - target) <= tolerance) & (np.abs(wave["v(held)"] - target) <= tolerance)
    return measure.settle_time(wave["time"], inside, begin)


def tuning(folder, vdd, band):
    """Frequency of the ring at band and each tuning voltage, loaded as the ring bench loads it."""
    ring = ring_bench()
    wave, segments, stop = ring.run("ring_tuning", [(band, volts) for volts in TUNING], False, ring.MEASURE_SLOPES)
    results, _ = ring.segment_frequencies(wave, segments, stop, vdd)
    return [frequency for _, _, frequency in results]


def searched_band(folder, vdd):
    """Band that the logic's search picks for 4.0 GHz from the loaded ring at the preset voltage in every band,
    for a corner outside the table (the crossings)."""
    ring = ring_bench()
    wave, segments, stop = ring.run("ring_preset", [(band, MIDDLE) for band in ring.GRAY], True, ring.MEASURE_BANDS)
    results, _ = ring.segment_frequencies(wave, segments, stop, vdd)
    counts = {band: logicsim.window_count(frequency, 16) for band, _, frequency in results}
    return logicsim.band_search(counts, Path(folder) / "band_search")


def locked_run(folder, vdd, level, offset, cycles, name):
    """Detector, pump and filter with reference and feedback through 1 kohm, the feedback offset late,
    from the filter charged to level. Returns the wave and the marks ahead of each reference edge."""
    period = decks.REFERENCE_PERIOD
    first = period / 4
    stop = first + cycles * period
    body = supplies(vdd) + [
        decks.reference(first, "vref", "ref"),
        decks.reference(first + offset, "vfb", "fb"),
        *pump(),
        *ring_load(),
        detector_idle(),
        f".ic v(out)={level:.6f} v(held)={level:.6f} v(xlpf.series)={level:.6f}",
    ]
    wave = spice.run_transient("\n".join(body), folder, name, stop, TMAX, 4 * stop / TMAX, ["v(out)", "v(held)"], uic=False)
    marks = first - MARK + period * np.arange(1, cycles + 1)
    return wave, marks


def spur_case(folder, vdd, up_at, dn_at):
    """Reference spur of the locked loop at 4.0 GHz from the oscillator's gain and the control ripple.

    up_at and dn_at give the pump currents at a control voltage. A first run at zero offset gives the
    net charge of a period, and the offset that cancels it at the pump current is tried next. When that
    run still leaves more than LOCK_TOLERANCE of charge, a third run takes the offset on the line through
    the two. The ripple comes from the run that is locked."""
    corner = os.environ.get("SIGNOFF_CORNER", "")
    band = BAND_4GHZ[corner] if corner in BAND_4GHZ else searched_band(folder, vdd)
    print(f"spur_band_searched = {int(corner not in BAND_4GHZ)}")
    frequencies = tuning(folder, vdd, band)
    level, kvco = spur.lock_point(TUNING, frequencies, TARGET, WINDOW)
    text = Path(spice.environment()["SIGNOFF_NETLIST"]).read_text()
    _, c1, c2 = blocks.filter_values(text, spice.corner_value("rscale"), spice.corner_value("cscale"))
    current = 0.5 * (up_at(level) + dn_at(level))

    wave, marks = locked_run(folder, vdd, level, 0.0, OFFSET_CYCLES, "pump_offset")
    first = spur.period_charge(wave["time"], wave["v(out)"], wave["v(held)"], marks[1:], c1, c2)
    before = (0.0, first)
    offset = spur.locked_offset(0.0, first, current)
    for name in LOCK_RUNS:
        wave, marks = locked_run(folder, vdd, level, offset, RIPPLE_CYCLES, name)
        charge = spur.period_charge(wave["time"], wave["v(out)"], wave["v(held)"], marks[RIPPLE_SKIP:], c1, c2)
        residual = charge / current
        if abs(residual) <= LOCK_TOLERANCE:
            break
        if name == LOCK_RUNS[-1]:
            raise measure.MeasureError(f"the loop is not locked at {offset * 1e12:.3f} ps: "
                                       f"{residual * 1e12:.3f} ps of net charge remain")
        # a short UP pulse gains less than the full current for each added picosecond, so each later
        # step takes the charge's slope against the offset through the last two runs
        slope = (charge - before[1]) / (offset - before[0])
        before = (offset, charge)
        offset = spur.locked_offset(offset, charge, slope)
    amplitudes = spur.harmonic_amplitudes(wave["time"], wave["v(out)"], 1 / decks.REFERENCE_PERIOD, marks[RIPPLE_SKIP - 1],
                                          RIPPLE_CYCLES - RIPPLE_SKIP)
    inside = (wave["time"] >= marks[RIPPLE_SKIP - 1]) & (wave["time"] <= marks[-1])
    return {
        "band": band, "level": level, "kvco": kvco, "offset": offset, "residual": residual,
        "amplitudes": amplitudes, "ripple": float(np.ptp(wave["v(out)"][inside])),
        "levels": [spur.sideband_dbc(kvco, amplitude, (order + 1) / decks.REFERENCE_PERIOD)
                   for order, amplitude in enumerate(amplitudes)],
    }


def mismatch_case(folder, vdd):
    """UP and DN across the window on the netlist with threshold offsets, one sweep for each seed."""
    path = mismatch.netlist(folder)
    header = spice.environment()["SIGNOFF_HEADER"]
    print(f"mismatch_sigma_mv = {mismatch.SIGMA * 1e3:g}")
    worst = []
    for seed in mismatch.SEEDS:
        includes = f'{mismatch.seed_option(seed)}\n.include "{header}"\n.include "{path}"\n'
        up, dn = sweep(folder, vdd, MISMATCH_LEVELS, includes, f"pump_seed{seed}")
        worst.append(mismatch_pct(up, dn))
        print(f"mismatch_pct_seed{seed} = {worst[-1]:.3f}", flush=True)
    if np.ptp(worst) == 0:
        raise measure.MeasureError("every seed gave the same matching, so no offset was drawn")
    print(f"mismatch_pct = {max(worst):.3f}")
    print(f"mismatch_worst_seed = {mismatch.SEEDS[int(np.argmax(worst))]}")


def main():
    folder = Path(spice.environment()["SIGNOFF_DIR"])
    vdd = spice.corner_value("vdd")
    if mismatch.requested():
        mismatch_case(folder, vdd)
        return

    up, dn = sweep(folder, vdd)
    inside = (LEVELS >= WINDOW[0] - 1e-9) & (LEVELS <= WINDOW[1] + 1e-9)
    for level, source, sink in zip(LEVELS, up, dn):
        if np.any(np.isclose(level, (WINDOW[0], MIDDLE, WINDOW[1]))):
            print(f"up_ua_{round(level * 100):02d} = {source * 1e6:.3f}")
            print(f"dn_ua_{round(level * 100):02d} = {sink * 1e6:.3f}")
    low, high = compliance(LEVELS, up, dn)
    print(f"mismatch_pct = {mismatch_pct(up[inside], dn[inside]):.3f}")
    print(f"compliance_lo_v = {low:.4f}")
    print(f"compliance_hi_v = {high:.4f}")

    # keeper and droop at the window ends the bias gives, as in the loop model's parameters
    ends = blocks.bias_levels(folder)
    held = (ends["vlo"], ends["vhi"])
    print(f"hold_vlo_v = {held[0]:.4f}")
    print(f"hold_vhi_v = {held[1]:.4f}")
    errors = [held_point(folder, vdd, level)[0] for level in held]
    print(f"keeper_mv = {worst_magnitude(errors) * 1e3:.3f}")
    _, c1, _ = blocks.filter_values(Path(spice.environment()["SIGNOFF_NETLIST"]).read_text(),
                                    spice.corner_value("rscale"), spice.corner_value("cscale"))
    leakages, _ = blocks.hold_leakage(folder, list(held))
    print(f"droop_lo_v_per_s = {leakages[0] / c1:.4g}")
    print(f"droop_hi_v_per_s = {leakages[1] / c1:.4g}")

    enable = enable_case(folder, vdd)
    if enable is None:
        print("pump bench: UP and DN still differ by more than 5 % at the last pulse after the enable", file=sys.stderr)
    else:
        print(f"enable_ns = {enable * 1e9:.3f}")

    wave = preset_case(folder, vdd)
    live = wave["time"] >= PRESET
    ibias = wave["v(ibias)"]
    print(f"preset_offset_mv = {(wave['v(vmid)'][-1] - wave['v(xbias.mid)'][-1]) * 1e3:.3f}")
    print(f"preset_ibias_dip_mv = {(ibias[0] - ibias[live].min()) * 1e3:.3f}", flush=True)
    try:
        print(f"preset_ns = {preset_time(wave, PRESET) * 1e9:.1f}", flush=True)
    except measure.MeasureError as error:
        print(f"pump bench: preset not settled: {error}", file=sys.stderr)

    result = spur_case(folder, vdd, lambda volts: float(np.interp(volts, LEVELS, up)),
                       lambda volts: float(np.interp(volts, LEVELS, dn)))
    print(f"spur_band = {result['band']}")
    print(f"spur_ctrl_v = {result['level']:.4f}")
    print(f"kvco_ghz_per_v = {result['kvco'] / 1e9:.4f}")
    print(f"locked_offset_ps = {result['offset'] * 1e12:.3f}")
    print(f"locked_residual_ps = {result['residual'] * 1e12:.4f}")
    print(f"ripple_pp_mv = {result['ripple'] * 1e3:.4f}")
    for order, (amplitude, level) in enumerate(zip(result["amplitudes"], result["levels"]), start=1):
        print(f"ripple{order}_uv = {amplitude * 1e6:.3f}")
        print(f"spur{order if order > 1 else ''}_dbc = {level:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, mismatch.MismatchError) as error:
        spice.print_cpu_minutes()
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    spice.print_cpu_minutes()
