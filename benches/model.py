#!/usr/bin/env python3
"""Loop model of the PLL with every parameter measured on the corner's own block runs, its figures
(bandwidth and phase margin over N and the window, the map's checks, relock and drift around the logic
in Icarus, and at tt the jitter estimate), and the parameter file that the loop bench compares with.

Each run is as long and as fine as its figure needs:

- The band tables run at a 2.5 ps step, the slopes at 1 ps (see TABLE_STEPS). A table's cost is its
  simulated time, about the same for every point of every deck, and most of it is the settling after
  each band step. Halving the settling times moved the band frequencies at tt by up to 3.8 %, so they
  stay. Merging a temperature's two tables into one deck would save only the start of the second one
  (0.44 ns of 17.6 ns) and would change the order of the bands and with it their settling.
- The comparator run keeps short steps only around the clock edges (lugsail.blocks.comparator_offset).
- The divider's restart runs end a quarter of a reference period (1 ns) after the falling edge that the
  first fb fall is due on, not three quarters, and step at 4 ps (62 points a period of the 4 GHz tap),
  where the div678 bench steps at 2 ps. Only the first rise and fall after the release are read, and
  an earlier end changes no point before it. At tt, ss and ff the 4 ps step moved the rises and falls
  by 0.1 to 0.4 ps (restart_fall_16_ns 3.7227 to 3.7229 at tt) and no other printed figure. At ff
  the runs at N = 12 and 14 stop at 4 ps with a time step too small on the tap, as the divider decks
  have before at steps over 2 ps, so a run that stops goes again at 2 ps. A fall more than 1 ns late,
  two and a half times the restart_error limit, stops the bench.
- The bias enable run ends at 20 ns. The bias has settled by 8.4 ns at ss, and the start time read
  from the first 20 ns of the 30 ns runs at tt, ss and ff was theirs to every digit.
"""
import importlib.util
import os
import re
import sys
import threading
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugsail import blocks, decks, jitter, logicsim, loopmodel, measure, spice  # noqa: E402

BENCHES = Path(__file__).resolve().parent
DIVIDERS = (12, 14, 16)
WINDOW = decks.WINDOW
REFERENCE = 1 / decks.REFERENCE_PERIOD
BANDWIDTH_LIMITS = (5e6, 15e6)

# the gain peaks inside the window at ff, so the loop is also judged at slopes from these voltages
INTERIOR = (0.29, 0.35, 0.41)
GAIN_POINTS = ("lo", "v29", "v35", "v41", "hi")
DRIFT = 20.0
TEMPERATURE_RANGE = (-40.0, 125.0)
PUMP_STEP = 0.05
CLIP_PULSE = 2e-9
GARDNER_STEP = 0.002
GARDNER_SHARE = 0.2
DRIFT_CASES = (("cold_to_hot", True, False), ("hot_to_cold", False, False),
               ("standby_cold_to_hot", True, True), ("standby_hot_to_cold", False, True))
# 56 points a cycle in the fastest band at ff; against 1 ps it lowered the tables at tt by 0.002 to 0.15 %
# for less than half the CPU. The slopes keep 1 ps, because a difference of two frequencies 20 mV apart
# magnifies the step's error in the edge times, and at 2 ps the gains already moved by up to 0.7 %.
# The corner's table at ff stopped with a time step too small on en at 2.5 ps, so a table that stops
# goes again at the next step, and the corner's other tables start at the step that its own table took.
TABLE_STEPS = (2.5e-12, 2e-12, 1e-12)
PRESET_STOP = 2e-6
BIAS_STOP = 20e-9
RESTART_END = 0.25
RESTART_STEPS = (4e-12, 2e-12)
# ring frequency scales of the dies between each process and tt, relocked at N = 16
RELOCK_SCALES = {"tt": (0.96, 1.04), "ss": (1.00, 1.04), "ff": (0.96, 1.00)}
RELOCK_STEP = 0.01


def bench_module(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ring = bench_module("ring")
bias = bench_module("bias")
pump = bench_module("pump")


def sweep(folder, name, temperature, points, length, restart, vdd, step):
    """Frequency of each (band, volts) of points, in order, from one run of the ring bench's sweep with its
    header moved to temperature."""
    segments, stop = ring.schedule(points, length)
    body = "\n".join(ring.stimulus(segments, restart) + ring.loads() + [ring.HELD, ".option method=trap"])
    vectors = ["v(en)"] + [f"v({node})" for node in ring.PHASES]
    data = f"{name}.txt"
    # the step cap stays that of 1 ps, so that edges which the step control refines cannot exhaust it
    text = "\n".join([f"* {name}", blocks.header_at(temperature, folder), body,
                      spice.transient(stop, step, 2 * stop / ring.TMAX + 1000, vectors, data), ".end"])
    spice.run_deck(text, folder, name, stop)
    wave = measure.read_table(Path(folder) / data)
    results, _ = ring.segment_frequencies(wave, segments, stop, vdd)
    return [value for _, _, value in results]


def band_table(folder, temperature, vdd, volts, name, steps=TABLE_STEPS):
    """Every band at each of volts, the first in Gray order, the next back, and so on, as a list of
    frequencies a band, and the step that ran; a run that ngspice stops goes again at the next of steps."""
    points = []
    for index, value in enumerate(volts):
        points += [(band, value) for band in (ring.GRAY if index % 2 == 0 else reversed(ring.GRAY))]
    for index, step in enumerate(steps):
        try:
            measured = sweep(folder, name if index == 0 else f"{name}_{step * 1e12:g}ps", temperature, points,
                             ring.MEASURE_BANDS, True, vdd, step)
            break
        except spice.SimulationError:
            if index == len(steps) - 1:
                raise
    frequency = dict(zip(points, measured))
    return [tuple(frequency[(band, value)] for value in volts) for band in range(16)], step


def bands_in_use(spans):
    return {n: ring.band_in_use(spans, n * REFERENCE) for n in DIVIDERS}


def slope_gains(folder, temperature, vdd, spans):
    """Local gain at both window ends and at INTERIOR of each band in use, from one run across those bands."""
    low, high = WINDOW
    step = ring.SLOPE_STEP
    bands = list(dict.fromkeys(bands_in_use(spans).values()))
    starts = [low, *INTERIOR, high - step]
    points = []
    for index, band in enumerate(bands):
        volts = sorted({round(start + offset, 3) for start in starts for offset in (0, step)})
        points += [(band, value) for value in (volts if index % 2 == 0 else reversed(volts))]
    measured = sweep(folder, "ring_slopes", temperature, points, ring.MEASURE_SLOPES, False, vdd, ring.TMAX)
    local = {(band, round(volts, 3)): value for (band, volts), value in zip(points, measured)}
    gains = {}
    for band in bands:
        ends = measure.kv_n(*[local[(band, round(volts, 3))] for volts in (low, low + step, high - step, high)],
                            WINDOW, step, 1)
        inside = [(local[(band, round(start + step, 3))] - local[(band, round(start, 3))]) / step for start in INTERIOR]
        if not all(np.isfinite(gain) and gain > 0 for gain in inside):
            raise measure.MeasureError(f"band {band} does not rise with the control voltage inside the window")
        gains[band] = (ends[0], *inside, ends[1])
    return gains


def ring_at(folder, temperature, band, volts, name, trims=16, length=1e-9):
    """Ring at one band and control voltage at temperature, with its eight buffers at trim code trims."""
    segments, stop = ring.schedule([(band, volts)], length)
    bits = "".join("hi " if (trims >> bit) & 1 else "lo " for bit in range(5))
    loads = [line if not line.startswith("xout") else re.sub(r" (lo|hi) (lo|hi) (lo|hi) (lo|hi) (lo|hi) ", f" {bits}", line)
             for line in ring.loads()]
    body = "\n".join(ring.stimulus(segments, True) + loads + [ring.HELD, ".option method=trap"])
    vectors = ["v(en)"] + [f"v({node})" for node in ring.PHASES] + [f"v(out{phase})" for phase in range(8)]
    data = f"{name}.txt"
    text = "\n".join([f"* {name}", blocks.header_at(temperature, folder), body,
                      spice.transient(stop, ring.TMAX, 2 * stop / ring.TMAX + 1000, vectors, data), ".end"])
    spice.run_deck(text, folder, name, stop)
    wave = measure.read_table(Path(folder) / data)
    vdd = spice.corner_value("vdd")
    results, _ = ring.segment_frequencies(wave, segments, stop, vdd)
    start = segments[0][0] + segments[0][1]
    duties = [blocks.duty_cycle(wave["time"], wave[f"v(out{phase})"], vdd / 2, start) for phase in range(8)]
    return results[0][2], duties


def side_temperatures(temperature):
    """Temperatures of the cold, near and hot band tables: the range ends, and 20 C toward the other end."""
    return dict(zip(loopmodel.SIDES, (TEMPERATURE_RANGE[0], other_temperature(temperature), TEMPERATURE_RANGE[1])))


def drift_figures(name, figures, standby=False):
    """Printed lines of one drift case: whether the lock flag held (running), where it fell, and the relock
    after band steps or after leaving standby."""
    lines = [] if standby else [f"drift_lock_{name} = {int(figures['drift_locked'])}"]
    if "drift_lost_c" in figures:
        lines.append(f"drift_lost_{name}_c = {figures['drift_lost_c']:.1f}")
    lines.append(f"drift_band_steps_{name} = {int(figures['drift_band_steps'])}")
    if "drift_relock_s" in figures:
        lines.append(f"drift_relock_{name}_us = {figures['drift_relock_s'] * 1e6:.3f}")
    lines.append(f"drift_end_lock_{name} = {int(figures['drift_end_lock'])}")
    return lines


def other_temperature(temperature):
    """20 C toward the other end of the range: down from the hot corner, up from the others."""
    return temperature - DRIFT if temperature > 25 else temperature + DRIFT


def relock_cases(process):
    """(N, scale) of every relock run: N = 16 over the process's scales of the ring's frequency, then
    N = 12 and 14 at scale 1."""
    if process not in RELOCK_SCALES:
        raise measure.MeasureError(f"no relock scales for process {process!r}")
    low, high = RELOCK_SCALES[process]
    steps = round((high - low) / RELOCK_STEP)
    return ([(16, round(low + RELOCK_STEP * index, 2)) for index in range(steps + 1)]
            + [(n, 1.0) for n in DIVIDERS if n != 16])


def scale_label(scale):
    return f"x{round(scale * 100):03d}"


def relock_figures(outcomes):
    """Printed lines of the relock runs, each (N, scale, outcome) with outcome the seconds to the lock flag
    with the band held, a logicsim.BandStepped or a logicsim.NoRelock.

    relock_us is the longest held relock, with the scale and N that gave it. A run that stepped the band or
    found no lock gives no relock_us at all, because the row holds the codes of every die, and
    relock_scale and relock_n then name the longest stepped run or the first without lock."""
    if not outcomes:
        raise measure.MeasureError("no relock runs")
    seen, held, stepped, unlocked, lines = set(), [], [], [], []
    for entry in outcomes:
        try:
            n, scale, outcome = entry
        except (TypeError, ValueError):
            raise measure.MeasureError(f"relock outcome {entry!r} is not (N, scale, outcome)") from None
        if n not in DIVIDERS or isinstance(scale, bool) or not isinstance(scale, (int, float)) or not 0.5 < scale < 2:
            raise measure.MeasureError(f"relock run at N = {n!r}, scale {scale!r}")
        if (n, scale) in seen:
            raise measure.MeasureError(f"two relock runs at N = {n}, scale {scale}")
        seen.add((n, scale))
        name = f"relock_n{n}_{scale_label(scale)}"
        if isinstance(outcome, logicsim.BandStepped):
            stepped.append((outcome.seconds, n, scale, outcome))
            lines.append(f"{name}_stepped_us = {outcome.seconds * 1e6:.3f}")
        elif isinstance(outcome, logicsim.NoRelock):
            unlocked.append((n, scale))
            lines.append(f"{name}_locked = 0")
        elif isinstance(outcome, float) and np.isfinite(outcome) and outcome > 0:
            held.append((outcome, n, scale))
            lines.append(f"{name}_us = {outcome * 1e6:.3f}")
        else:
            raise measure.MeasureError(f"relock run at N = {n}, scale {scale} gave {outcome!r}")
    lines += [f"relock_band_steps = {len(stepped)}", f"relock_unlocked = {len(unlocked)}"]
    if unlocked:
        n, scale = unlocked[0]
    elif stepped:
        seconds, n, scale, outcome = max(stepped, key=lambda run: run[0])
        lines += [f"relock_stepped_us = {seconds * 1e6:.3f}", f"relock_band_from = {outcome.before}",
                  f"relock_band_to = {outcome.after}"]
    else:
        seconds, n, scale = max(held, key=lambda run: run[0])
        lines.append(f"relock_us = {seconds * 1e6:.3f}")
    return lines + [f"relock_scale = {scale:.2f}", f"relock_n = {n}"]


def least_margin_bandwidth(values):
    low, high = BANDWIDTH_LIMITS
    return min(values, key=lambda value: min(value - low, high - value))


def main():
    spice.refuse_mismatch("model")
    folder = Path(spice.environment()["SIGNOFF_DIR"])
    vdd = spice.corner_value("vdd")
    temperature = spice.corner_value("temp")
    rscale, cscale = spice.corner_value("rscale"), spice.corner_value("cscale")
    values = {"vdd": vdd, "temperature": temperature, "tref": decks.REFERENCE_PERIOD}
    relocks = relock_cases(os.environ.get("SIGNOFF_PROCESS", ""))

    # bias and filter
    levels = blocks.bias_levels(folder)
    vlo, vmid, vhi = levels["vlo"], levels["vmid"], levels["vhi"]
    values.update({"vlo": vlo, "vmid": vmid, "vhi": vhi})
    r, c1, c2 = blocks.filter_values(Path(spice.environment()["SIGNOFF_NETLIST"]).read_text(), rscale, cscale)
    values.update({"r": r, "c1": c1, "c2": c2})

    # block runs, side by side
    sides = side_temperatures(temperature)
    others = sorted({at for at in sides.values() if at != temperature})
    grid = np.round(np.arange(PUMP_STEP, vdd - PUMP_STEP / 2, PUMP_STEP), 4)
    pump_volts = np.array(sorted(set(grid.tolist()) | {round(vlo, 5), round(vmid, 5), round(vhi, 5)}))
    on = f"vdd*0.5*(1+tanh((time-{bias.ENABLE:.3e})/{decks.EDGE / 2:.3e}))"

    # the corner's table sets the bands whose slopes and duty are measured, and the step of the other
    # tables; those runs wait for it
    corner = {}
    measured = threading.Event()

    def corner_table():
        try:
            corner["spans"], corner["step"] = band_table(folder, temperature, vdd, (vlo, vhi), "ring_bands")
        finally:
            measured.set()
        return corner["spans"]

    def after_table(work):
        def call():
            measured.wait()
            if "spans" not in corner:
                raise measure.MeasureError("no band table at the corner's temperature")
            return work(corner["spans"], corner["step"])
        return call

    def duty_at(spans, name, trims):
        return ring_at(folder, temperature, bands_in_use(spans)[16], vmid, name, trims=trims)[1]

    def table_at(at, step, volts, suffix=""):
        side = next(name for name, value in sides.items() if value == at)
        return band_table(folder, at, vdd, volts, f"ring_bands_{side}{suffix}", TABLE_STEPS[TABLE_STEPS.index(step):])[0]

    # the divider's restart as the logic times it, as the div678 bench runs it
    wake = logicsim.wake(folder / "wake")

    # the runs that need no table fill the other workers while the corner's table runs
    runs = [("corner", corner_table),
            ("middle", lambda: band_table(folder, temperature, vdd, (vmid,), "ring_bands_mid")[0]),
            ("comparator", lambda: blocks.comparator_offset(folder, vlo)),
            ("slopes", after_table(lambda spans, step: slope_gains(folder, temperature, vdd, spans))),
            ("enable", lambda: bias.case(folder, "bias_enable", "vdd", on, "", uic=False, stop=BIAS_STOP)),
            ("detector", lambda: blocks.detector_run(folder, "detector", 0.0)),
            ("lead", lambda: blocks.detector_run(folder, "detector_lead", 100e-12)),
            ("divider", lambda: blocks.divider_delay(folder)),
            *[(f"restart_{n}", lambda n=n: blocks.restart(folder, n, wake, RESTART_END, RESTART_STEPS)) for n in DIVIDERS],
            ("pump", lambda: blocks.pump_sweep(folder, pump_volts)),
            ("preset", lambda: blocks.preset_time(folder, stop=PRESET_STOP)),
            ("hold", lambda: blocks.hold_leakage(folder, [vlo, vhi])),
            ("keeper", lambda: [pump.held_point(folder, vdd, level)[0] for level in (vlo, vhi)]),
            ("window", lambda: blocks.window_load(folder, vmid)),
            *[(at, after_table(lambda spans, step, at=at: table_at(at, step, (vlo, vhi)))) for at in others],
            *[((at, "mid"), after_table(lambda spans, step, at=at: table_at(at, step, (vmid,), "_mid")))
              for at in others],
            ("duties", after_table(lambda spans, step: duty_at(spans, "ring_base", decks.TRIM_MIDDLE))),
            ("trimmed", after_table(lambda spans, step: duty_at(spans, "ring_trim", decks.TRIM_MIDDLE + 4)))]
    results = dict(zip([name for name, _ in runs], spice.side_by_side([call for _, call in runs])))
    spans, gains = results["corner"], results["slopes"]
    tables_at = {at: results[at] for at in others}
    middles = {temperature: results["middle"], **{at: results[(at, "mid")] for at in others}}
    reference, pairs = results["detector"]
    leading = results["lead"][1]
    divider, pump_runs, preset, wave = results["divider"], results["pump"], results["preset"], results["enable"]
    duties, trimmed, comparator = results["duties"], results["trimmed"], results["comparator"]
    leaks, shunt = results["hold"]
    used = bands_in_use(spans)

    # oscillator
    for band, (f_low, f_high) in enumerate(spans):
        values[f"f_lo_{band}"], values[f"f_hi_{band}"] = f_low, f_high
        values[f"f_mid_{band}"] = middles[temperature][band][0]
    band16 = used[16]
    tables = {temperature: spans, **tables_at}
    for side, at in sides.items():
        values[f"t_{side}"] = at
        for band, (f_low, f_high) in enumerate(tables[at]):
            values[f"f_lo_{side}_{band}"], values[f"f_hi_{side}_{band}"] = f_low, f_high
            values[f"f_mid_{side}_{band}"] = middles[at][band][0]
    for phase, duty in enumerate(duties):
        values[f"duty_{phase}"] = duty
    values["trim_step"] = float(np.mean(np.array(trimmed) - np.array(duties))) / 4

    # pump
    volts, up, dn = pump_runs
    for suffix, volt in (("", vmid), ("_lo", vlo), ("_hi", vhi)):
        values[f"ip_up{suffix}"] = float(np.interp(volt, volts, up))
        values[f"ip_dn{suffix}"] = float(np.interp(volt, volts, dn))
    values["ctrl_min"], values["ctrl_max"] = blocks.compliance(volts, up, dn, vmid)

    # detector and divider
    values["pfd_delay"], values["pfd_reset"] = blocks.detector_delays(reference, pairs[1:])
    up_width = float(np.mean(leading[1:, 1] - leading[1:, 0]))
    dn_width = float(np.mean(leading[1:, 3] - leading[1:, 2]))
    if not up_width - dn_width > 50e-12:
        raise measure.MeasureError("a reference 100 ps ahead did not widen UP over DN")
    values["div_delay"] = divider
    for n in DIVIDERS:
        values[f"restart_rise_{n}"], values[f"restart_fall_{n}"], _ = results[f"restart_{n}"]

    # standby and start
    leak_lo, leak_hi = leaks
    values["droop_lo"], values["droop_hi"] = leak_lo / c1, leak_hi / c1
    values["preset_time"] = preset
    final = {"xbias.set": levels["xbias.set"], "ibias": levels["ibias"]}
    enable = measure.crossings(wave["time"], wave["v(en)"], 0.5 * vdd, "rise")
    values["bias_time"] = bias.start_time(wave, enable[0], final)
    values["comparator_offset"] = comparator
    values["keeper_lo"], values["keeper_hi"] = results["keeper"]
    values["rw"], values["cw"] = results["window"]

    parameters = folder / "loop.params"
    loopmodel.write_parameters(parameters, values, f"loop model parameters at {spice.environment()['SIGNOFF_DIR']}, "
                                                   "written by benches/model.py")
    loopmodel.read_parameters(parameters)

    # loop model
    bandwidths, margins, gardner, overloads = [], [], [], []
    for n in DIVIDERS:
        band = used[n]
        u_low = spans[band][0] / n / REFERENCE - 1
        per_n_bandwidth, per_n_margin = [], []
        for end, gain in zip(GAIN_POINTS, gains[band]):
            loop = loopmodel.loop_from_parameters(values, n, gain)
            a, b = loopmodel.alpha(loop), loopmodel.beta(loop)
            bandwidth = loopmodel.bandwidth(loop)
            margin, _ = loopmodel.phase_margin(loop)
            per_n_bandwidth.append(bandwidth)
            per_n_margin.append(margin)
            gardner += [loopmodel.gardner_difference(loop, GARDNER_STEP), loopmodel.gardner_difference(loop, -GARDNER_STEP)]
            overloads.append(loopmodel.overload_margin(a, b, u_low))
            print(f"kv_n{n}_{end}_mhz_per_v = {gain / n / 1e6:.2f}")
            print(f"alpha_n{n}_{end} = {a:.5f}")
            print(f"beta_n{n}_{end} = {b:.6f}")
            print(f"bw_n{n}_{end}_mhz = {bandwidth / 1e6:.3f}")
            print(f"pm_n{n}_{end}_deg = {margin:.2f}")
            fixed = loopmodel.fixed_points(a, b, grid=9)
            if len(fixed) != 1 or max(abs(x) for x in fixed[0]) > 1e-9:
                raise loopmodel.ModelError(f"the map at N = {n} has fixed points {fixed}, not (0, 0) alone")
        print(f"bw_n{n}_mhz = {least_margin_bandwidth(per_n_bandwidth) / 1e6:.3f}")
        print(f"pm_n{n}_deg = {min(per_n_margin):.2f}")
        bandwidths += per_n_bandwidth
        margins += per_n_margin

    overload = min(overloads)
    loop16 = loopmodel.loop_from_parameters(values, 16, max(gains[band16]))
    unclipped = loopmodel.unclipped_width(loop16, vlo, vhi, values["ctrl_min"], values["ctrl_max"])
    clips = loopmodel.clipped(loop16, CLIP_PULSE, vlo, vhi, values["ctrl_min"], values["ctrl_max"])
    print("map_fixed_points = 1")
    print(f"map_overload_margin = {overload:.4f}")
    print(f"gardner_pct = {100 * max(gardner):.2f}")
    print(f"gardner_agrees = {int(max(gardner) <= GARDNER_SHARE)}")
    print(f"unclipped_pulse_ps = {unclipped * 1e12:.1f}")
    print(f"clip_2ns = {int(clips)}")
    print(f"ctrl_min_v = {values['ctrl_min']:.4f}")
    print(f"ctrl_max_v = {values['ctrl_max']:.4f}")
    print(f"ip_up_ua = {values['ip_up'] * 1e6:.3f}")
    print(f"ip_dn_ua = {values['ip_dn'] * 1e6:.3f}")
    print(f"pfd_reset_ps = {values['pfd_reset'] * 1e12:.2f}")
    print(f"div_delay_ps = {values['div_delay'] * 1e12:.2f}")
    for n in DIVIDERS:
        print(f"restart_fall_{n}_ns = {values[f'restart_fall_{n}'] * 1e9:.4f}")
    print(f"droop_lo_mv_per_ms = {values['droop_lo']:.4f}")
    print(f"droop_hi_mv_per_ms = {values['droop_hi']:.4f}")
    print(f"hold_shunt_ohm = {shunt:.0e}")
    print(f"keeper_lo_mv = {values['keeper_lo'] * 1e3:.3f}")
    print(f"keeper_hi_mv = {values['keeper_hi'] * 1e3:.3f}")
    print(f"window_load_kohm = {values['rw'] / 1e3:.3f}")
    print(f"window_load_ff = {values['cw'] * 1e15:.3f}")
    bend = max(abs(values[f"f_mid_{band}"] / (0.5 * (values[f"f_lo_{band}"] + values[f"f_hi_{band}"])) - 1)
               for band in range(16))
    print(f"table_bend_pct = {100 * bend:.3f}")
    middle = loopmodel.band_frequency(values, band16, vmid, temperature)
    for side, at in sides.items():
        if at != temperature:
            drift = blocks.drift_per_degree(middle, loopmodel.band_frequency(values, band16, vmid, at), temperature, at)
            print(f"drift_{side}_ppm_per_c = {drift * 1e6:.1f}")
    for edge in ("lo", "hi"):
        up, dn = values[f"ip_up_{edge}"], values[f"ip_dn_{edge}"]
        print(f"pump_mismatch_{edge}_pct = {200 * abs(up - dn) / (up + dn):.2f}")
    print(f"bw_mhz = {least_margin_bandwidth(bandwidths) / 1e6:.3f}")
    print(f"pm_deg = {min(margins):.2f}")

    # relock and drift around the logic, and the jitter estimate, side by side
    def in_slot(call):
        with spice.machine_slot():
            return call()

    def relock(name, n=16, scale=1.0, vmid=False):
        try:
            return in_slot(lambda: logicsim.relock(parameters, folder / "relock" / name, preset_vmid=vmid,
                                                   n=n, scale=scale))
        except (logicsim.BandStepped, logicsim.NoRelock) as outcome:
            return outcome

    logic = [*[lambda n=n, scale=scale: relock(f"n{n}_{scale_label(scale)}", n, scale) for n, scale in relocks],
             lambda: relock("vmid", vmid=True),
             *[lambda case=case: in_slot(lambda: logicsim.drift(parameters, folder / "drift" / case[0], [case])[0])
               for case in DRIFT_CASES]]
    estimate = []
    if os.environ.get("SIGNOFF_CORNER") == "tt":
        (folder / "jitter").mkdir(exist_ok=True)
        estimate.append(lambda: jitter.estimate(folder / "jitter", values, n=16))
    # the estimate is the longest, so it goes first
    outcomes = spice.side_by_side(estimate + logic)
    estimate, outcomes = outcomes[:len(estimate)], outcomes[len(estimate):]
    relocked, relocked_vmid, drifted = outcomes[:len(relocks)], outcomes[len(relocks)], outcomes[len(relocks) + 1:]

    for line in relock_figures([(n, scale, outcome) for (n, scale), outcome in zip(relocks, relocked)]):
        print(line)
    if isinstance(relocked_vmid, float):
        print(f"relock_vmid_us = {relocked_vmid * 1e6:.3f}")
    elif isinstance(relocked_vmid, logicsim.BandStepped):
        print(f"relock_vmid_stepped_us = {relocked_vmid.seconds * 1e6:.3f}")
    else:
        print("relock_vmid_locked = 0")

    # calibrated at one end of the range, carried to the other running and in standby
    stepped = {False: [], True: []}
    for (name, from_cold, standby), figures in zip(DRIFT_CASES, drifted):
        for line in drift_figures(name, figures, standby):
            print(line)
        if "drift_relock_s" in figures and figures.get("drift_band_steps", 0) > 0:
            stepped[standby].append(figures["drift_relock_s"])
    # running: each band step of the running window check against the relock limit
    if stepped[False]:
        print(f"drift_relock_us = {max(stepped[False]) * 1e6:.3f}")
    if stepped[True]:
        print(f"drift_standby_relock_us = {max(stepped[True]) * 1e6:.3f}")
    if estimate:
        print(f"jitter_ps = {estimate[0]['jitter_ps']:.3f}")

    spice.write_ledger(folder / "cpu_runs.txt", spice.cpu_minutes())
    spice.print_cpu_minutes()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, loopmodel.ModelError, jitter.JitterError, RuntimeError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
