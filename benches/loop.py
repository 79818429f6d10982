#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugsail import blocks, decks, logicsim, loopmodel, measure, netlist, spice  # noqa: E402
from lugsail.decks import REFERENCE_PERIOD  # noqa: E402

TARGET = 4.0e9
N = 16
SHIFT = 100e-12
LEAD = 50e-12
TUNING_VOLTS = (0.25, 0.30, 0.35, 0.40, 0.45)
SEGMENT = 1.2e-9
# each band of the search is measured from 0.6 ns, once the released ring has settled, to 1.6 ns
PRESET_SETTLED = 0.6e-9
PRESET_STOP = 1.6e-9
# the ring of a whole-core free run is measured from 1 ns, after its release
RING_SETTLED = 1e-9
RING_STEP = 2e-12
# the free run measures the ring over its first 1.6 reference periods, and the one from the short run's
# start goes on to three feedback edges, from which pump_off_offsets carries it on
FREE_PERIODS = 1.6
PUMP_OFF_PERIODS = 3.2
SETTLING_CYCLES = 100
SETTLING_STEPS = (5e-12, 4e-12, 2e-12)
SHORT_CYCLES = 10
LOCK_CYCLES = 16
# feedback edges this early come from the dividers' release, not from a count
FIRST_EDGE = 0.5e-9
# the bias line of the short run must stay within 10 % of the pump's operating point once the bias has started
BIAS_START = 2e-9
BIAS_RANGE = 0.1
# the static phase error limit, and the pump current and filter capacitance the short run's charge is held to
SPE_LIMIT = 15e-12
PUMP_CURRENT = 50e-6
FILTER_CAPACITANCE = 10.5e-12
HELD_SAMPLE = 0.4e-9
RELEASE = decks.step("release", "release", 110e-12)
# the true single-phase dividers and the held ring give ngspice no operating point, and stacked gates
# none at ff without a shunt; every transistor run starts from the held ring state without one, with
# enables and resets low and 1e11 ohm on each node
START = decks.SHUNT
HELD = ".ic " + " ".join(f"v(xcore.p{phase})={{{'vdd' if phase >= 4 else 0}}}" for phase in range(8))
RELEASED = {"ring_en": "release", "div_en": "release", "rstb": "release"}
# the deliberate error of the preset in the agreement case, which the model must not see
PRESET_OFFSET = 5e-3


def detector_idle(prefix):
    """Both detector flip-flops cleared at the start, because an operating point may leave one set and
    pair the first feedback edge with the second reference edge."""
    nodes = {"up_q": 0, "dn_q": 0, "up_qb": "{vdd}", "dn_qb": "{vdd}"}
    return ".ic " + " ".join(f"v({prefix}.{node})={value}" for node, value in nodes.items())


STANDIN = decks.ROOT / "benches" / "standin" / "vcodiv.sp"


def whole_core_run(run):
    """run_transient of a whole-core run, and once more at half the step when ngspice stops it with a
    time step too small; the step that completed is printed."""
    tries = [("", run["tmax"]), ("_fine", run["tmax"] / 2)]
    for suffix, step in tries:
        name = run["name"] + suffix
        try:
            wave = spice.run_transient(**dict(run, name=name, tmax=step, steps=run["steps"] * run["tmax"] / step))
            break
        except spice.SimulationError:
            log = Path(run["folder"]) / f"{name}.log"
            if suffix == "_fine" or not log.is_file() or "timestep too small" not in log.read_text().lower():
                raise
    print(f"{run['name']}_step_ps = {step * 1e12:g}")
    return wave


def preset_frequency(folder, vdd, band, pump_ic, vmid):
    """Ring frequency of band on transistors with the preset switch holding ctrl at vmid, as in the band search."""
    body = "\n".join([
        decks.include_core(),
        f"vdd vdd 0 {vdd}",
        RELEASE,
        START,
        HELD,
        pump_ic,
        f".ic v(ctrl)={vmid:.5f} v(xcore.held)={vmid:.5f} v(xcore.xlpf.series)={vmid:.5f}",
        decks.core(band=band, nets={"pump_en": "lo", "ref": "lo", "dclk": "lo", "preset": "hi", **RELEASED}),
    ])
    wave = spice.run_transient(body, folder, f"preset_band{band}", PRESET_STOP, RING_STEP, 400000,
                               ["v(xcore.p0)", "v(ctrl)"])
    rises = measure.crossings(wave["time"], wave["v(xcore.p0)"], vdd / 2, "rise")
    return measure.frequency(rises[rises > PRESET_SETTLED])


def preset_band(folder, vdd):
    """Band that the logic's band search picks from the ring's frequencies at the preset voltage.

    The search runs in Icarus on counts taken from transistor runs, and each band it visits is measured
    only when it first asks for it."""
    pump_ic, _, vmid = pump_state(folder, vdd, 0.35)
    pump_ic, _, _ = pump_state(folder, vdd, vmid)
    print(f"preset_v = {vmid:.4f}")
    counts = {}
    for _ in range(17):
        try:
            band = logicsim.band_search(counts, Path(folder) / "band_search")
        except logicsim.MissingCount as missing:
            frequency = preset_frequency(folder, vdd, missing.band, pump_ic, vmid)
            counts[missing.band] = logicsim.window_count(frequency, N)
            print(f"preset_ghz_band{missing.band:02d} = {frequency / 1e9:.4f}")
            print(f"preset_count_band{missing.band:02d} = {counts[missing.band]}")
            continue
        return band
    raise measure.MeasureError("the band search asked for more bands than there are")


def tuning_curve(folder, vdd, band):
    """Transistor ring with its real loads at the preset band, ctrl stepped through the window."""
    stop = len(TUNING_VOLTS) * SEGMENT
    body = "\n".join([
        decks.include_core(),
        f"vdd vdd 0 {vdd}",
        decks.staircase("ctrl", "ctrl_source", [index * SEGMENT for index in range(len(TUNING_VOLTS))], TUNING_VOLTS),
        "rctrl ctrl_source ctrl 100",
        RELEASE,
        START,
        HELD,
        decks.core(band=band, nets={"ctrl": "ctrl", "pump_en": "lo", "ref": "lo", "dclk": "lo", "rstb": "lo",
                                    "ring_en": "release", "div_en": "release"}),
    ])
    wave = spice.run_transient(body, folder, "tuning", stop, RING_STEP, 400000, ["v(xcore.p0)"])
    rises = measure.crossings(wave["time"], wave["v(xcore.p0)"], vdd / 2, "rise")
    frequencies = []
    for index in range(len(TUNING_VOLTS)):
        start, end = index * SEGMENT + 0.5e-9, (index + 1) * SEGMENT
        frequencies.append(measure.frequency(rises[(rises > start) & (rises < end)]))
    return np.array(TUNING_VOLTS), np.array(frequencies)


def settling_run(folder, vdd, f0, k1, k2, v_start):
    """Transistor detector, pump, filter and bias around the behavioural oscillator and dividers."""
    period = REFERENCE_PERIOD
    first_fb = period / 4
    stop = (SETTLING_CYCLES + 1) * period
    first_ref = first_fb - SHIFT
    body = "\n".join([
        f'.include "{STANDIN}"',
        f"vdd vdd 0 {vdd}",
        START,
        decks.reference(first_ref),
        "xbias hi ibias vmid vlo vhi vdd 0 bias",
        "xpfd ref fb up upb dn dnb wide vdd 0 pfd",
        *decks.logic_input("wide"),
        "xcp up upb dn dnb hi lo ibias ctrl held vdd 0 cp",
        "xlpf ctrl held lo lo vmid vdd 0 lpf",
        f"xosc ctrl fb vdd 0 vcodiv f0={f0:.6e} k1={k1:.6e} k2={k2:.6e} v0=0.35 n={N} theta0=1.5707963",
        "vhi hi 0 {vdd}",
        "vlo lo 0 0",
        f".ic v(ctrl)={v_start:.5f} v(held)={v_start:.5f} v(xosc.x)=0 v(xosc.y)=1",
        detector_idle("xpfd"),
    ])
    # At ff and -40 C a 5 ps step stops ngspice on the detector's reset edge (reported at ref, only because
    # ref is the deck's first free node), so a run that stops that way is repeated whole at 4 ps, then 2 ps.
    for step in SETTLING_STEPS:
        try:
            wave = spice.run_transient(body, folder, "settling", stop, step, 2000000, ["v(ref)", "v(fb)", "v(ctrl)"], uic=False)
        except spice.SimulationError:
            if step == SETTLING_STEPS[-1] or "timestep too small" not in (Path(folder) / "settling.log").read_text().lower():
                raise
            continue
        print(f"settling_step_ps = {step * 1e12:g}")
        return wave


def pump_state(folder, vdd, v_start):
    """Operating point of bias, pump and filter with the pump idle and ctrl at v_start, as initial
    conditions for the whole-loop runs, which start without one and whose pump bias takes longer
    to start from zero than the runs last."""
    body = "\n".join([
        f"vdd vdd 0 {vdd}",
        "vhi hi 0 {vdd}",
        "vlo lo 0 0",
        START,
        "xbias hi ibias vmid vlo vhi vdd 0 bias",
        "xcp lo hi lo hi hi lo ibias ctrl held vdd 0 cp",
        "xlpf ctrl held lo lo vmid vdd 0 lpf",
        f"vctrl ctrl 0 {v_start:.5f}",
        ".control",
        "op",
        "print all",
        ".endc",
    ])
    log = spice.run_deck("\n".join(["* pump state", spice.includes(), body, ".end"]), folder, "pump_state")
    values = {}
    for name, value in re.findall(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        name = name.lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        if name in ("vdd", "hi", "lo", "ctrl", "held") or "#" in name:
            continue
        if name.startswith(("xbias.", "xcp.")) or name in ("ibias", "vmid", "vlo", "vhi"):
            values[name] = float(value)
    if "ibias" not in values or "vmid" not in values or not any(name.startswith("xcp.") for name in values):
        raise spice.SimulationError("the pump operating point printed no pump nodes")
    ic = ".ic " + " ".join(f"v(xcore.{name})={value:.6g}" for name, value in sorted(values.items()))
    # the duty detector's window inputs sit behind 20 kOhm and 25 fF; started at 0 V they drew on ctrl,
    # vlo and vhi through the first nanoseconds and moved the ring and the pump's bias in the short runs
    inputs = {"ctrlw": v_start, "vlow": values.get("vlo"), "vhiw": values.get("vhi")}
    if any(value is None for value in inputs.values()):
        raise spice.SimulationError("the pump operating point printed no window ends")
    ic += "\n.ic " + " ".join(f"v(xcore.xduty.{node})={value:.6g}" for node, value in inputs.items())
    return ic, values["ibias"], values["vmid"]


def free_start(folder, vdd, v_start, band):
    """free_start_run's start, bias line, first feedback edge and frequency, without the run."""
    return free_start_run(folder, vdd, v_start, band)[:4]


def free_start_run(folder, vdd, v_start, band, periods=FREE_PERIODS):
    """Initial conditions of the whole-loop runs, the pump's bias line, and a free run from them with the pump
    disabled, which gives the first feedback edge and the ring's frequency on the whole core.

    The frequency is taken over the first FREE_PERIODS reference periods however long the run is, so a
    longer run gives the same figure. Returns the start, the bias line, the first feedback edge, the
    frequency and the run."""
    pump_ic, ibias, _ = pump_state(folder, vdd, v_start)
    start = "\n".join([
        decks.include_core(),
        f"vdd vdd 0 {vdd}",
        RELEASE,
        START,
        HELD,
        detector_idle("xcore.xpfd"),
        pump_ic,
        f".ic v(ctrl)={v_start:.5f} v(xcore.held)={v_start:.5f} v(xcore.xlpf.series)={v_start:.5f}",
    ])
    free = whole_core_run({
        "body": start + "\n" + decks.core(band=band, nets={"pump_en": "lo", "ref": "lo", "dclk": "lo", **RELEASED}),
        "folder": folder, "name": "free", "tstop": periods * REFERENCE_PERIOD, "tmax": RING_STEP, "steps": 400000,
        "vectors": ["v(fb)", "v(tap)", "v(xcore.ibias)", "v(ctrl)"]})
    fb = measure.crossings(free["time"], free["v(fb)"], vdd / 2, "fall")
    fb = fb[fb > FIRST_EDGE]
    if fb.size < 1:
        raise measure.MeasureError("the free-running loop gave no feedback edge after the release")
    tap = measure.crossings(free["time"], free["v(tap)"], vdd / 2, "rise")
    tap = tap[(tap > RING_SETTLED) & (tap < FREE_PERIODS * REFERENCE_PERIOD)]
    return start, ibias, fb[0], measure.frequency(tap), free


def transistor_runs(folder, vdd, v_start, cycles, lead, band, pump="hi", free_run=False, gain=None, first_free=None):
    """Whole loop on transistors: a free run to find the feedback edges, then the same start with the pump on
    and the reference leading the feedback by lead.

    With gain (Hz/V of the ring) the start is moved once by the ring's frequency error in that free run, to
    start the loop at the target frequency on the whole core, and the free run is repeated there.
    With free_run the call returns (wave, ibias, free wave), where the free wave is that free run made
    PUMP_OFF_PERIODS long for short_decision to carry on, or with the pump already disabled the loop run
    itself. first_free is free_start's result at v_start when that free run has already been made."""
    periods = PUMP_OFF_PERIODS if free_run and pump != "lo" else FREE_PERIODS
    if gain is not None:
        if not gain > 0:
            raise measure.MeasureError("the ring's gain at the start is not positive")
        _, _, _, frequency = first_free or free_start(folder, vdd, v_start, band)
        print(f"short_ring_ghz_at_lock = {frequency / 1e9:.4f}")
        v_start += (TARGET - frequency) / gain
        if not 0 < v_start < vdd:
            raise measure.MeasureError(f"the corrected start of {v_start:.3f} V is outside the supply")
        first_free = None
    free = None
    if first_free and periods == FREE_PERIODS:
        start, ibias, first, frequency = first_free
    else:
        start, ibias, first, frequency, free = free_start_run(folder, vdd, v_start, band, periods)
    if gain is not None:
        print(f"short_ctrl_start_v = {v_start:.4f}")
        print(f"short_ring_ghz_at_start = {frequency / 1e9:.4f}")
    # ngspice echoes the end time to five digits, so the stop time carries no more
    stop = float(f"{first + (cycles + 0.6) * REFERENCE_PERIOD:.5g}")
    if first - lead > REFERENCE_PERIOD:
        raise measure.MeasureError("the first feedback edge comes later than one reference period")
    name = "whole" if cycles > SHORT_CYCLES else "short"
    vectors = ["v(ref)", "v(fb)", "v(tap)", "v(ctrl)", "v(xcore.held)", "v(xcore.ibias)", "i(vdd)"]
    loop_core = decks.core(band=band, nets={"dclk": "ref", "pump_en": pump, **RELEASED})
    wave = whole_core_run({"body": "\n".join([start, decks.reference(first - lead), loop_core]),
                           "folder": folder, "name": name, "tstop": stop, "tmax": RING_STEP, "steps": 4000 * cycles,
                           "vectors": vectors})
    if not free_run:
        return wave, ibias
    return wave, ibias, wave if pump == "lo" else free


def bias_right(wave, ibias):
    """Range of the bias line once the bias has started, and whether it stays within BIAS_RANGE of ibias."""
    live = wave["time"] > BIAS_START
    low, high = float(wave["v(xcore.ibias)"][live].min()), float(wave["v(xcore.ibias)"][live].max())
    return low, high, measure.within(low, high, ibias, BIAS_RANGE)


def pump_off_offsets(ref, free, vdd):
    """Reference edges and offsets of the pump-off run from the short run's start.

    A run with its own reference (the short run itself with the pump disabled) is taken as it is. The free
    run of free_start_run has none and stands for a pump-off run over the short run's reference edges,
    because with the pump disabled neither the reference nor the detector clock reaches the ring. Its tap
    edges agree with those of a ten-cycle pump-off run from the same start under the reference within
    12 fs over its 12.8 ns at tt, ss and ff. Its own feedback edges are kept and carried on to the last
    reference edge at its last feedback period, taken over the last 16 tap periods of a run
    PUMP_OFF_PERIODS long. The period still lengthens a little after that as ctrl settles from its start,
    so the last offset comes out 0.11, 0.34 and 0.12 ps short of the ten-cycle run's at tt, ss and ff
    (0.2 to 0.7 %). For a ring drifting away from the reference, as at every corner, that makes the
    comparison stricter, not looser."""
    fb = measure.crossings(free["time"], free["v(fb)"], vdd / 2, "fall")
    fb = fb[fb > FIRST_EDGE]
    if "v(ref)" in free:
        free_ref = measure.crossings(free["time"], free["v(ref)"], vdd / 2, "fall")
        return free_ref, measure.phase_offsets(free_ref, fb)
    tap = measure.crossings(free["time"], free["v(tap)"], vdd / 2, "rise")
    return ref, measure.free_run_offsets(ref, fb, tap, N)


def short_decision(short, free, ibias, vdd, capacitance):
    """Figures of the short transistor run and whether its count, correction, charge and bias are right
    and its last offset is below that of the pump-off free run from the same start."""
    ref = measure.crossings(short["time"], short["v(ref)"], vdd / 2, "fall")
    fb = measure.crossings(short["time"], short["v(fb)"], vdd / 2, "fall")
    fb = fb[fb > FIRST_EDGE]
    tap = measure.crossings(short["time"], short["v(tap)"], vdd / 2, "rise")
    counts = measure.edges_between(tap, fb[fb > ref[0]])
    count_right = bool(counts.size > 0 and np.all(counts == N))
    offsets = measure.phase_offsets(ref, fb)
    ctrl = np.interp(ref, short["time"], short["v(ctrl)"])
    toward = measure.correction_right(offsets, ctrl)
    held = np.interp(ref - HELD_SAMPLE, short["time"], short["v(xcore.held)"])
    charged = measure.charge_right(offsets, held, PUMP_CURRENT, capacitance)
    free_ref, free_offsets = pump_off_offsets(ref, free, vdd)
    beaten = measure.below_free_run(ref, offsets, free_ref, free_offsets)
    bias_low, bias_high, bias_ok = bias_right(short, ibias)
    right = count_right and toward and charged and bias_ok and beaten
    figures = {
        "short_count": int(counts.min()),
        "short_count_max": int(counts.max()),
        "short_offset_first_ps": f"{offsets[0] * 1e12:.2f}",
        "short_offset_last_ps": f"{offsets[-1] * 1e12:.2f}",
        "short_correction_right": int(toward),
        "short_free_offset_last_ps": f"{free_offsets[-1] * 1e12:.2f}",
        "short_below_free_run": int(beaten),
        "short_ibias_min_v": f"{bias_low:.4f}",
        "short_ibias_max_v": f"{bias_high:.4f}",
        "short_ibias_right": int(bias_ok),
        "short_held_moved_mv": f"{(held[-1] - held[0]) * 1e3:.3f}",
        "short_held_expected_mv": f"{PUMP_CURRENT * np.sum(offsets[:-1]) / capacitance * 1e3:.3f}",
        "short_charge_right": int(charged),
    }
    if right:
        power = measure.average_power(short["time"], short["i(vdd)"], vdd, ref[-5], ref[-1])
        figures["power_mw"] = f"{power * 1e3:.3f}"
    return figures, right


def core_devices():
    text = Path(spice.environment()["SIGNOFF_NETLIST"]).read_text()
    text += (decks.ROOT / "analog" / "pll_core.sp").read_text()
    return netlist.device_count(netlist.subcircuits(text), "pll_core")


def cpu_slice(folder, vdd):
    """CPU rate of the whole transistor loop over a 20 ns slice."""
    stop = 20e-9
    body = "\n".join([
        decks.include_core(),
        f"vdd vdd 0 {vdd}",
        RELEASE,
        START,
        HELD,
        ".ic v(ctrl)=0.35 v(xcore.held)=0.35",
        decks.reference(2e-9),
        decks.core(nets={"dclk": "ref", **RELEASED}),
    ])
    spice.run_transient(body, folder, "slice", stop, RING_STEP, 2000000, ["v(fb)"])
    steps, seconds = netlist.run_statistics((Path(folder) / "slice.log").read_text())
    print(f"slice_devices = {core_devices()}")
    print(f"slice_steps = {steps}")
    print(f"slice_cpu_s = {seconds:.1f}")
    print(f"slice_minutes_per_ns = {seconds / 60 / 20:.3f}")
    print(f"slice_mean_step_ps = {stop / steps * 1e12:.3f}")


def whole(folder, vdd, v4, band):
    wave, ibias = transistor_runs(folder, vdd, v4, SETTLING_CYCLES, SHIFT, band)
    ref = measure.crossings(wave["time"], wave["v(ref)"], vdd / 2, "fall")
    fb = measure.crossings(wave["time"], wave["v(fb)"], vdd / 2, "fall")
    fb = fb[fb > FIRST_EDGE]
    tap = measure.crossings(wave["time"], wave["v(tap)"], vdd / 2, "rise")
    counts = measure.edges_between(tap, fb[-LOCK_CYCLES - 1:])
    bias_low, bias_high, bias_ok = bias_right(wave, ibias)
    locked = measure.locked(ref, fb, SPE_LIMIT, LOCK_CYCLES) and bool(np.all(counts == N)) and bias_ok
    print(f"whole_count_min = {int(counts.min())}")
    print(f"whole_ibias_min_v = {bias_low:.4f}")
    print(f"whole_ibias_max_v = {bias_high:.4f}")
    if locked:
        offsets = measure.phase_offsets(ref[-LOCK_CYCLES:], fb)
        print(f"spe_ps = {measure.static_phase_error(offsets, LOCK_CYCLES) * 1e12:.3f}")
        power = measure.average_power(wave["time"], wave["i(vdd)"], vdd, ref[-LOCK_CYCLES - 1], ref[-1])
        print(f"power_mw = {power * 1e3:.3f}")
    print(f"locked = {int(locked)}")
    steps, seconds = netlist.run_statistics((Path(folder) / "whole.log").read_text())
    print(f"whole_steps = {steps}")
    print(f"whole_analysis_s = {seconds:.1f}")


def pump_and_detector(folder, v_preset):
    """Pump currents at the preset voltage and the detector's delay and reset, as the model takes them."""
    _, up, dn = blocks.pump_sweep(folder, [v_preset])
    reference, pairs = blocks.detector_run(folder, "detector", 0.0)
    delay, reset = blocks.detector_delays(reference, pairs[1:])
    return up[0], dn[0], delay, reset


def model_agreement(folder, vdd, wave, f0, k1, k2, v_preset, blocks_measured, name="agreement"):
    """Largest difference of the settling run's phase error and the model's, as a share of the step.

    The model takes the pump currents, detector delays and filter of this corner, and the gain of the
    fitted tuning curve at the preset. It starts at the frequency the settling run shows over its first
    feedback period, so an error of the preset voltage reaches both alike. The same model started at
    the preset voltage itself is returned beside it."""
    ref = measure.crossings(wave["time"], wave["v(ref)"], vdd / 2, "fall")
    fb = measure.crossings(wave["time"], wave["v(fb)"], vdd / 2, "fall")
    offsets = measure.phase_offsets(ref, fb)
    if abs(offsets[0] - SHIFT) > SHIFT / 2 or fb[0] > ref[0] + REFERENCE_PERIOD / 2:
        raise measure.MeasureError(f"the settling run starts {offsets[0] * 1e12:.1f} ps out, not near the {SHIFT * 1e12:.0f} ps step")
    first_period = fb[1] - fb[0]

    text = Path(spice.environment()["SIGNOFF_NETLIST"]).read_text()
    r, c1, c2 = blocks.filter_values(text, spice.corner_value("rscale"), spice.corner_value("cscale"))
    up, dn, delay, reset = blocks_measured
    x = v_preset - 0.35
    f_preset = (f0 + k1 * x + k2 * x * x) / N
    loop = loopmodel.Loop(kv=(k1 + 2 * k2 * x) / N, ip=0.5 * (up + dn), r=r, c1=c1, c2=c2)
    pump = loopmodel.Pump(up=up, dn=dn, delay=delay, reset=reset)

    v_start = loopmodel.start_voltage(loop, pump, offsets[0], first_period, v_preset, f_preset)
    f_start = f_preset + loop.kv * (v_start - v_preset)
    modelled = loopmodel.step_response(loop, pump, offsets[0], offsets.size, v_start, f_start)
    from_preset = loopmodel.step_response(loop, pump, offsets[0], offsets.size, v_preset, f_preset)
    with open(Path(folder) / f"{name}.csv", "w") as table:
        table.write("cycle,settling_run_ps,model_ps,model_from_preset_ps\n")
        for cycle, row in enumerate(zip(offsets, modelled, from_preset)):
            table.write(f"{cycle}," + ",".join(f"{value * 1e12:.4f}" for value in row) + "\n")
    print(f"{name}_start_mv = {(v_start - v_preset) * 1e3:.3f}")
    return loopmodel.agreement_pct(offsets, modelled, SHIFT), loopmodel.agreement_pct(offsets, from_preset, SHIFT)


def offset_case(folder, vdd, f0, k1, k2, v4, agreement, blocks_measured):
    """The settling run again with its control node 5 mV above the preset, against the same model."""
    wave = settling_run(folder, vdd, f0, k1, k2, v4 + PRESET_OFFSET)
    moved, from_preset = model_agreement(folder, vdd, wave, f0, k1, k2, v4, blocks_measured, "offset")
    print(f"offset_agreement_pct = {moved:.2f}")
    print(f"offset_agreement_from_preset_pct = {from_preset:.2f}")
    print(f"offset_agreement_shift_pct = {moved - agreement:.2f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--whole", action="store_true", help="the whole transistor loop from the 100 ps shift")
    parser.add_argument("--slice", action="store_true", help="the CPU rate of the whole loop over 20 ns")
    parser.add_argument("--pump-off", action="store_true", help="the short run with the pump disabled, which must not lock")
    parser.add_argument("--preset-offset", action="store_true",
                        help="a second settling run started 5 mV off the preset, compared with the model, and no short run")
    arguments = parser.parse_args()
    spice.refuse_mismatch("loop")
    folder = Path(spice.environment()["SIGNOFF_DIR"])
    vdd = spice.corner_value("vdd")
    if arguments.slice:
        cpu_slice(folder, vdd)
        return

    band = preset_band(folder, vdd)
    print(f"preset_band = {band}")
    volts, frequencies = tuning_curve(folder, vdd, band)
    for volt, frequency in zip(volts, frequencies):
        print(f"tuning_run_ghz_0v{round(volt * 100):02d} = {frequency / 1e9:.4f}")
    f0, k1, k2, v4 = measure.tuning_fit(volts, frequencies, TARGET)
    print(f"tuning_ghz_at_0v35 = {f0 / 1e9:.4f}")
    print(f"ctrl_4ghz_v = {v4:.4f}")
    if arguments.whole:
        whole(folder, vdd, v4, band)
        return

    # the pump and detector runs for the model, and with a short run to follow the whole core's first free
    # run, go beside the settling run; that free run starts at ctrl_4ghz_v, where the settling run locks
    calls = [lambda: settling_run(folder, vdd, f0, k1, k2, v4), lambda: pump_and_detector(folder, v4)]
    if not arguments.preset_offset:
        calls.append(lambda: free_start(folder, vdd, v4, band))
    wave, blocks_measured, *first_free = spice.side_by_side(calls)
    ref = measure.crossings(wave["time"], wave["v(ref)"], vdd / 2, "fall")
    fb = measure.crossings(wave["time"], wave["v(fb)"], vdd / 2, "fall")
    settled = measure.locked(ref, fb, SPE_LIMIT, LOCK_CYCLES)
    v_lock = float(np.interp(ref[-1], wave["time"], wave["v(ctrl)"]))
    print(f"settling_locked = {int(settled)}")
    if settled:
        offsets = measure.phase_offsets(ref[-LOCK_CYCLES:], fb)
        print(f"spe_ps = {measure.static_phase_error(offsets, LOCK_CYCLES) * 1e12:.3f}")
    print(f"ctrl_lock_v = {v_lock:.4f}")
    agreement, from_preset = model_agreement(folder, vdd, wave, f0, k1, k2, v4, blocks_measured)
    print(f"agreement_pct = {agreement:.2f}")
    print(f"agreement_from_preset_pct = {from_preset:.2f}")
    if arguments.preset_offset:
        offset_case(folder, vdd, f0, k1, k2, v4, agreement, blocks_measured)
        return

    pump = "lo" if arguments.pump_off else "hi"
    gain = k1 + 2 * k2 * (v_lock - 0.35)
    short, ibias, free = transistor_runs(folder, vdd, v4, SHORT_CYCLES, LEAD, band, pump, free_run=True, gain=gain,
                                         first_free=first_free[0])
    capacitance = FILTER_CAPACITANCE * spice.corner_value("cscale")
    figures, right = short_decision(short, free, ibias, vdd, capacitance)
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"locked = {int(settled and right)}")
    spice.write_ledger(folder / "ledger.txt", spice.cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, netlist.NetlistError, RuntimeError) as error:
        spice.print_cpu_minutes()
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    spice.print_cpu_minutes()
