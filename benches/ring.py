#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugsail import blocks, decks, measure, mismatch, ringwindow, spice  # noqa: E402

WINDOW = decks.WINDOW
MIDDLE = 0.5 * (WINDOW[0] + WINDOW[1])
SLOPE_STEP = 0.02
SLOPE_STARTS = (WINDOW[0], 0.285, MIDDLE, 0.415, WINDOW[1] - SLOPE_STEP)
TARGETS = ((3.0e9, 12), (3.5e9, 14), (4.0e9, 16))
GRAY = [code ^ (code >> 1) for code in range(16)]
RELEASE = 0.2e-9
SETTLE = 0.12e-9
SETTLE_PER_BIT = 0.05e-9
SETTLE_JUMP = 0.12e-9
# the headers' bias starts with the ring, and at ss and -40 C it takes about 0.5 ns to settle from a
# run without an operating point, so the first segment waits that much longer
BIAS_START = 0.4e-9
MEASURE_BANDS = 0.15e-9
MEASURE_SLOPES = 0.25e-9
# under mismatch the phases are unevenly spaced, so a frequency needs whole periods, and the
# slowest band at ss (1.96 GHz) needs 0.51 ns for one
MEASURE_MISMATCH = 0.7e-9
RESTART_LIMIT = 2e-9
TMAX = 1e-12
EDGE = 6e-12
PHASES = [f"p{phase}" for phase in range(8)]

# the state en low holds; the run starts from it without an operating point, which the
# divide-by-2 (a dynamic latch with its clock at rest) does not reach
HELD = ".ic " + " ".join(f"v(p{phase})={{{'vdd' if phase >= 4 else 0}}}" for phase in range(8))


def smooth(times, values, edge=EDGE):
    """B-source expression stepping to values[i] at times[i] with tanh edges.

    The band and control steps are written this way because the corners of a pwl source stopped
    long sweeps with a step too small at a breakpoint; tanh edges set no breakpoint."""
    terms = [f"{values[0]:g}"]
    for time, before, after in zip(times[1:], values, values[1:]):
        if after != before:
            terms.append(f"{after - before:g}*0.5*(1+tanh((time-{time:.6e})/{edge:.3e}))")
    return " + ".join(terms)


def stimulus(segments, restart=True):
    """Enable, band bits and control voltage for a list of (start, band, volts) segments."""
    times = [start for start, _, _, _ in segments]
    lines = ["vdd vdd 0 {vdd}", "vhi hi 0 {vdd}", "vlo lo 0 0"]
    if restart:
        lines.append(f"ben en_source 0 v={{vdd*({smooth([0.0, RELEASE], [0, 1])})}}")
    else:
        lines.append("ben en_source 0 v={vdd}")
    lines += ["ren en_source en 1k", "cen en 0 1f"]
    for bit in range(4):
        levels = [(band >> bit) & 1 for _, _, band, _ in segments]
        lines.append(f"bband{bit} band{bit}_source 0 v={{vdd*({smooth(times, levels)})}}")
        lines += [f"rband{bit} band{bit}_source band{bit} 1k", f"cband{bit} band{bit} 0 1f"]
    volts = [value for _, _, _, value in segments]
    lines.append(f"bctrl ctrl_source 0 v={{{smooth(times, volts)}}}")
    lines += ["rctrl ctrl_source ctrl 50", "cctrl ctrl 0 {0.5p*cscale}"]
    return lines


def loads():
    """Eight output buffers at the middle trim code into 20 fF, and the divide-by-2 on tap."""
    lines = ["xring ctrl band0 band1 band2 band3 en " + " ".join(PHASES) + " tap vdd 0 ring"]
    for phase in range(8):
        lines.append(f"xout{phase} p{phase} lo lo lo lo hi out{phase} vdd 0 outbuf")
        lines.append(f"cout{phase} out{phase} 0 20f")
    lines.append("xdiv2 tap hi half halfb vdd 0 div2")
    return lines


def settling(before, after):
    """Time the ring needs after a band or control step before its period is steady to 0.1 %.

    A band step kicks the phases through the varactors, and the ring takes a few periods to space
    them evenly again, longer for a higher bit and longer again when several bits change at once.
    A control step settles with the tail node (the tail device against the sources of eighty stage devices)."""
    if before is None:
        return RELEASE + 2 * SETTLE + BIAS_START
    (band0, volts0), (band1, volts1) = before, after
    time = SETTLE
    changed = band0 ^ band1
    if changed:
        time += SETTLE_PER_BIT * (changed.bit_length() + 2 * (bin(changed).count("1") - 1))
    if abs(volts1 - volts0) > 0.05:
        time += SETTLE_JUMP
    return time


def schedule(points, length):
    """Segments of (start, settle, band, volts), each measured for length after it settles, and the stop time."""
    segments = []
    start = 0.0
    before = None
    for point in points:
        settle = settling(before, point)
        segments.append((start, settle) + tuple(point))
        start += settle + length
        before = point
    return segments, start


def includes_at(folder, temperature, seed=None):
    """Include lines with the corner's header moved to temperature, on the netlist with offsets under a seed."""
    lines = blocks.header_at(temperature, folder)
    if seed is None:
        return lines
    return f"{mismatch.seed_option(seed)}\n" + lines.replace(str(spice.merged_netlist()), str(mismatch.netlist(folder)))


def run(name, points, restart, length, seed=None, tmax=TMAX, temperature=None):
    """One sweep; with a seed, on the netlist with threshold offsets drawn from it, and with a temperature,
    on the corner moved there."""
    folder = spice.environment()["SIGNOFF_DIR"]
    segments, stop = schedule(points, length)
    body = "\n".join(stimulus(segments, restart) + loads() + [HELD, ".option method=trap"])
    steps = 2 * stop / tmax + 1000
    vectors = ["v(en)"] + [f"v({node})" for node in PHASES]
    if temperature is not None:
        data = f"{name}.txt"
        text = "\n".join([f"* {name}", includes_at(folder, temperature, seed), body,
                          spice.transient(stop, tmax, steps, vectors, data), ".end"])
        spice.run_deck(text, folder, name, stop)
        wave = measure.read_table(Path(folder) / data)
    elif seed is None:
        wave = spice.run_transient(body, folder, name, stop, tmax, steps, vectors)
    else:
        wave = mismatch.run_transient(body, folder, name, stop, tmax, steps, vectors, seed)
    return wave, segments, stop


def rising_edges(wave, vdd):
    return [measure.crossings(wave["time"], wave[f"v({node})"], vdd / 2, "rise") for node in PHASES]


def band_frequency(edges, start, stop, whole=False):
    """Frequency from the rising edges of all eight phases in [start, stop).

    The phases must rise in the order p0, p1, ... p7, each an eighth of a period after the one
    before, so the merged train runs at eight times the ring frequency. With whole, the train is
    cut to whole periods, which unevenly spaced phases need."""
    merged = []
    for phase, times in enumerate(edges):
        inside = times[(times >= start) & (times < stop)]
        merged += [(time, phase) for time in inside]
    merged.sort()
    if len(merged) < 2:
        raise measure.MeasureError(f"fewer than two phase edges between {start:.4g} and {stop:.4g} s")
    order = np.array([phase for _, phase in merged])
    if np.any(np.mod(np.diff(order), 8) != 1):
        raise measure.MeasureError(f"phases out of order between {start:.4g} and {stop:.4g} s: {order.tolist()}")
    if whole:
        if len(merged) < 9:
            raise measure.MeasureError(f"less than one whole period between {start:.4g} and {stop:.4g} s")
        merged = merged[:8 * ((len(merged) - 1) // 8) + 1]
    return measure.frequency([time for time, _ in merged]) / 8


def segment_frequencies(wave, segments, stop, vdd, whole=False):
    edges = rising_edges(wave, vdd)
    ends = [segment[0] for segment in segments[1:]] + [stop]
    return [(band, volts, band_frequency(edges, start + settle, end - 4 * EDGE, whole))
            for (start, settle, band, volts), end in zip(segments, ends)], edges


def restart_time(release, p0, p4, limit=RESTART_LIMIT):
    """Time from the release of en to the first rise of p0, and whether the ring runs differentially.

    Differential means that each p4 rise falls near the middle of the p0 period around it, so p0
    and p4 stay opposite; a common-mode ring puts them together."""
    p0 = p0[p0 > release]
    p4 = p4[p4 > release]
    if p0.size < 3:
        return None, False
    delay = p0[0] - release
    inside = p0[p0 < release + limit + 2 * (p0[1] - p0[0])]
    for before, after in zip(inside, inside[1:]):
        middle = p4[(p4 > before) & (p4 < after)]
        if middle.size != 1:
            return delay, False
        share = (middle[0] - before) / (after - before)
        if not 0.35 < share < 0.65:
            return delay, False
    return delay, delay < limit


def band_in_use(spans, target):
    """The band a search settles in for target: of the bands whose window holds it, the one whose
    control voltage for it (linear between the window ends) lies nearest the middle of the window."""
    middle = 0.5 * (WINDOW[0] + WINDOW[1])
    best = None
    for band, (low, high) in enumerate(spans):
        if low <= target <= high:
            volts = WINDOW[0] + (target - low) / (high - low) * (WINDOW[1] - WINDOW[0])
            if best is None or abs(volts - middle) < best[1]:
                best = (band, abs(volts - middle))
    if best is None:
        raise measure.MeasureError(f"no band holds {target / 1e9:.2f} GHz")
    return best[0]


def slope_points(band):
    """Both ends of every slope of band, then its neighbours at the window middle."""
    volts = sorted({round(start + offset, 3) for start in SLOPE_STARTS for offset in (0, SLOPE_STEP)})
    return [(band, value) for value in volts] + [(other, MIDDLE) for other in (band - 1, band + 1) if 0 <= other < 16]


def frequencies(name, points, length, seed, whole, vdd, temperature=None):
    wave, segments, stop = run(name, points, False, length, seed, temperature=temperature)
    results, _ = segment_frequencies(wave, segments, stop, vdd, whole)
    return {(band, round(volts, 3)): value for band, volts, value in results}


def main():
    # the mismatch case is the same sweep on seed 1 of the 12 mV sigma threshold offsets
    seed = mismatch.SEEDS[0] if mismatch.requested() else None
    whole = seed is not None
    length = MEASURE_MISMATCH if whole else MEASURE_SLOPES
    vdd = spice.corner_value("vdd")
    temperature = spice.corner_value("temp")
    folder = Path(spice.environment()["SIGNOFF_DIR"])
    low, high = WINDOW
    points = [(band, low) for band in GRAY] + [(band, high) for band in reversed(GRAY)]
    wave, segments, stop = run("ring_bands", points, True, MEASURE_MISMATCH if whole else MEASURE_BANDS, seed)
    results, edges = segment_frequencies(wave, segments, stop, vdd, whole)
    release = measure.crossings(wave["time"], wave["v(en)"], vdd / 2, "rise")
    if release.size != 1:
        raise measure.MeasureError("en did not rise once")
    delay, differential = restart_time(release[0], edges[0], edges[4])

    frequency = {(band, volts): value for band, volts, value in results}
    spans = [(frequency[(band, low)], frequency[(band, high)]) for band in range(16)]
    with open(folder / "ring_bands.csv", "w") as table:
        table.write("band,ctrl_low_v,f_low_ghz,ctrl_high_v,f_high_ghz\n")
        for band, (f_low, f_high) in enumerate(spans):
            table.write(f"{band},{low:.4f},{f_low / 1e9:.5f},{high:.4f},{f_high / 1e9:.5f}\n")

    # slopes of each band in use beside its drift runs
    used = {}
    for target, n in TARGETS:
        used.setdefault(band_in_use(spans, target), []).append(n)
    others = ringwindow.drift_temperatures(temperature)
    calls = [lambda band=band: frequencies(f"ring_slopes_band{band}", slope_points(band), length, seed, whole, vdd)
             for band in used]
    calls += [lambda at=at: frequencies(f"ring_drift_{at:g}c", [(band, MIDDLE) for band in used], length, seed, whole,
                                        vdd, at) for at in others]
    measured = spice.side_by_side(calls)
    local = {}
    for table in measured[:len(used)]:
        local.update(table)
    moved = dict(zip(others, measured[len(used):]))

    gains = []
    rows = []
    for band, dividers in used.items():
        curve = {volts: value for (which, volts), value in local.items() if which == band}
        band_gains = ringwindow.slopes(curve, SLOPE_STARTS, SLOPE_STEP)
        gains += [gain / n for gain in band_gains for n in dividers]
        middle = local[(band, round(MIDDLE, 3))]
        neighbours = [local[(other, round(MIDDLE, 3))] for other in (band - 1, band + 1) if 0 <= other < 16]
        drift = ringwindow.drift_per_degree(middle, temperature, {at: moved[at][(band, round(MIDDLE, 3))] for at in others})
        use = ringwindow.window_use_pct(middle, neighbours, curve[round(low, 3)], curve[round(high, 3)], drift)
        rows.append((band, dividers, band_gains, middle, neighbours, drift, use))
    with open(folder / "ring_window.csv", "w") as table:
        table.write("band,dividers," + ",".join(f"kv_{start:.3f}_ghz_per_v" for start in SLOPE_STARTS)
                    + ",f_middle_ghz,step_pct,drift_ppm_per_c,window_use_pct\n")
        for band, dividers, band_gains, middle, neighbours, drift, use in rows:
            step = 100 * max(abs(value / middle - 1) for value in neighbours)
            table.write(f"{band},{' '.join(str(n) for n in dividers)}," + ",".join(f"{gain / 1e9:.4f}" for gain in band_gains)
                        + f",{middle / 1e9:.5f},{step:.3f},{drift * 1e6:.1f},{use:.2f}\n")

    print(f"fmin_ghz = {spans[0][0] / 1e9:.4f}")
    print(f"fmax_ghz = {spans[15][1] / 1e9:.4f}")
    print(f"overlap_pct = {measure.overlap_pct(spans):.2f}")
    print(f"kv_n_mhz_per_v = {min(gains) / 1e6:.2f}")
    print(f"kv_n_mhz_per_v = {max(gains) / 1e6:.2f}")
    print(f"drift_ppm_per_c = {max(abs(row[5]) for row in rows) * 1e6:.1f}")
    print(f"window_use_pct = {max(row[6] for row in rows):.2f}")
    print(f"restart = {1 if differential else 0}")
    print(f"restart_ns = {delay * 1e9 if delay is not None else RESTART_LIMIT * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, mismatch.MismatchError) as error:
        spice.print_cpu_minutes()
        print(f"ring bench: {error}", file=sys.stderr)
        sys.exit(1)
    spice.print_cpu_minutes()
