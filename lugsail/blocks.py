import os
import re
import threading
from pathlib import Path

import numpy as np

from . import decks, divider, netlist, spice
from .measure import MeasureError, crossings, printed_value, read_table, settle_time

# the passive spread is a parameter, so the nominal values are read from the netlist and scaled
_SCALED = re.compile(r"^\{\s*([0-9.]+(?:e[-+]?[0-9]+)?)\s*([fpnumk]?)\s*\*\s*(rscale|cscale)\s*\}$", re.I)
_SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
PUMP_SHARE = 0.1
PRESET_BAND = 1e-3


def scaled_value(cells, cell, element, scales):
    """Value of one ideal R or C of a subcircuit, written as {value*rscale} or {value*cscale}, at the corner's scales."""
    lines = [words for words in cells.get(cell, []) if words[0].lower() == element.lower()]
    if len(lines) != 1:
        raise MeasureError(f"{cell} has {len(lines)} elements named {element}, not one")
    found = _SCALED.match(lines[0][-1])
    if not found:
        raise MeasureError(f"{cell}.{element} value {lines[0][-1]} is not a scaled number")
    number, suffix, scale = found.groups()
    if scale.lower() not in scales:
        raise MeasureError(f"no value for {scale}")
    return float(number) * _SUFFIX[suffix.lower()] * scales[scale.lower()]


def filter_values(text, rscale, cscale):
    """R, C1 and C2 of the loop filter from the netlist text."""
    cells = netlist.subcircuits(text)
    scales = {"rscale": rscale, "cscale": cscale}
    return (scaled_value(cells, "lpf", "rzero", scales), scaled_value(cells, "lpf", "c1", scales),
            scaled_value(cells, "lpf", "c2", scales))


# measurements on waves

def pulse_pairs(t, up, dn, level):
    """Rise and fall times of each UP and DN pulse that overlap, as arrays of (up_rise, up_fall, dn_rise, dn_fall)."""
    rows = []
    up_rise, up_fall = crossings(t, up, level, "rise"), crossings(t, up, level, "fall")
    dn_rise, dn_fall = crossings(t, dn, level, "rise"), crossings(t, dn, level, "fall")
    for rise in up_rise:
        falls = up_fall[up_fall > rise]
        others = dn_rise[np.abs(dn_rise - rise) < 1e-9]
        if falls.size == 0 or others.size != 1:
            continue
        other_falls = dn_fall[dn_fall > others[0]]
        if other_falls.size == 0:
            continue
        rows.append((rise, falls[0], others[0], other_falls[0]))
    if not rows:
        raise MeasureError("no UP pulse with a DN pulse beside it")
    return np.array(rows)


def detector_delays(reference_falls, pairs):
    """Reference edge to UP rise, and the overlap of UP and DN, averaged over the pulse pairs."""
    reference_falls = np.asarray(reference_falls, dtype=float)
    delays = []
    for up_rise, _, _, _ in pairs:
        before = reference_falls[reference_falls <= up_rise]
        if before.size == 0:
            raise MeasureError("an UP pulse has no reference edge before it")
        delays.append(up_rise - before[-1])
    overlap = np.minimum(pairs[:, 1], pairs[:, 3]) - np.maximum(pairs[:, 0], pairs[:, 2])
    if np.any(overlap <= 0):
        raise MeasureError("UP and DN do not overlap")
    return float(np.mean(delays)), float(np.mean(overlap))


def edge_delay(clock_edges, events, period):
    """Mean time from the last clock edge before each event; a delay near a whole period is ambiguous and fails."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    delays = []
    for event in np.asarray(events, dtype=float):
        before = clock_edges[clock_edges < event]
        if before.size == 0:
            raise MeasureError("an event has no clock edge before it")
        delays.append(event - before[-1])
    if not delays:
        raise MeasureError("no events")
    delays = np.array(delays)
    if np.ptp(delays) > 0.1 * period or np.max(delays) > 0.8 * period:
        raise MeasureError("the delay is not steady or lies too near a whole clock period to tell")
    return float(np.mean(delays))


def duty_cycle(t, v, level, start):
    """Mean share of each period from a rising to the next falling crossing after start."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    rises = rises[rises >= start]
    if rises.size < 3:
        raise MeasureError("fewer than three rising edges")
    shares = []
    for first, second in zip(rises, rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise MeasureError("not one falling edge between two rising edges")
        shares.append((inside[0] - first) / (second - first))
    return float(np.mean(shares))


def pump_current(t, current, start, stop, idle):
    """Mean of current over the middle half of [start, stop), less the idle current."""
    span = stop - start
    inside = (t >= start + 0.25 * span) & (t < stop - 0.25 * span)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("too few samples inside a pump pulse")
    return float(np.mean(current[inside])) - idle


def compliance(volts, up, dn, centre, share=PUMP_SHARE):
    """Control range around centre in which both currents stay within share of their value at centre."""
    volts, up, dn = (np.asarray(values, dtype=float) for values in (volts, up, dn))
    if volts.size < 3 or np.any(np.diff(volts) <= 0) or volts.shape != up.shape or volts.shape != dn.shape:
        raise MeasureError("compliance needs three or more rising volts with a current each")
    if not volts[0] <= centre <= volts[-1]:
        raise MeasureError("the centre lies outside the sweep")
    error = np.maximum(np.abs(up / np.interp(centre, volts, up) - 1), np.abs(dn / np.interp(centre, volts, dn) - 1))
    if np.interp(centre, volts, error) > share:
        raise MeasureError("the currents disagree with themselves at the centre")
    bad = error > share
    low, high = volts[0], volts[-1]
    below = np.nonzero(bad & (volts < centre))[0]
    if below.size:
        k = below[-1]
        low = np.interp(share, [error[k + 1], error[k]], [volts[k + 1], volts[k]])
    above = np.nonzero(bad & (volts > centre))[0]
    if above.size:
        k = above[0]
        high = np.interp(share, [error[k - 1], error[k]], [volts[k - 1], volts[k]])
    return float(low), float(high)


def drift_per_degree(f_base, f_other, t_base, t_other):
    if t_base == t_other or f_base <= 0 or f_other <= 0:
        raise MeasureError("drift needs two temperatures and two positive frequencies")
    return (f_other / f_base - 1) / (t_other - t_base)


# decks

def header_at(temperature, folder):
    """Include lines with the corner's header moved to another temperature."""
    values = spice.environment()
    text = Path(values["SIGNOFF_HEADER"]).read_text()
    if len(re.findall(r"^\.temp\s+\S+\s*$", text, re.M)) != 1:
        raise MeasureError("the header does not set the temperature in one .temp line")
    moved = re.sub(r"^\.temp\s+\S+\s*$", f".temp {temperature:g}", text, flags=re.M)
    path = Path(folder).resolve() / f"header_{temperature:g}.spice"
    # runs side by side may read it while another writes it, so it is replaced whole
    draft = path.with_name(f"{path.name}.{threading.get_ident()}")
    draft.write_text(moved)
    os.replace(draft, path)
    return f'.include "{path}"\n.include "{spice.merged_netlist()}"\n'


def _rails():
    return ["vdd vdd 0 {vdd}", "vhi hi 0 {vdd}", "vlo lo 0 0"]


def _logic(name, node, times, levels, impedance=500):
    """Logic line through a source impedance, stepping to levels[i] (0 or 1) at times[i].

    The 10 fF of wire keeps the node slower than the time step; with 1 fF long steps failed at the edges."""
    return [f"b{name} {node}_source 0 v={{vdd*(" + _steps(times, levels) + ")}",
            f"r{name} {node}_source {node} {impedance:g}", f"c{name} {node} 0 10f"]


def _steps(times, levels, edge=decks.EDGE):
    terms = [f"{levels[0]:g}"]
    for time, before, after in zip(times[1:], levels, levels[1:]):
        if after != before:
            terms.append(f"{after - before:g}*0.5*(1+tanh((time-{time:.6e})/{edge / 2:.4e}))")
    return " + ".join(terms)


def bias_levels(folder):
    """Window ends and preset voltage of the bias, loaded by the pump and filter as in the core."""
    body = "\n".join(_rails() + [
        decks.SHUNT,
        "xbias hi ibias vmid vlo vhi vdd 0 bias",
        "xcp lo hi lo hi hi lo ibias ctrl held vdd 0 cp",
        "xlpf ctrl held lo lo vmid vdd 0 lpf",
        ".control", "op", "print v(vlo) v(vmid) v(vhi) v(ibias) v(xbias.set)", "rusage all", ".endc",
    ])
    log = spice.run_deck("\n".join(["* bias levels", spice.includes(), body, ".end"]), folder, "bias_levels")
    return {name: printed_value(log, f"v({name})") for name in ("vlo", "vmid", "vhi", "ibias", "xbias.set")}


def pump_sweep(folder, volts, width=0.5e-9, tmax=5e-12):
    """Source and sink currents of the pump into a control node held at each of volts.

    Each voltage gets its own transient from the operating point, because the replica amplifier takes
    about a microsecond to bring the dummy node to a new control voltage. The pump idles for 1 ns, gives
    one UP and then one DN pulse of width, and each current is its mean over the middle half of the
    pulse less the idle current. Returns (volts, up, dn), both positive when the pump works the right way round."""
    up_on, dn_on = 1e-9, 1e-9 + 2 * width + 1e-9
    stop = dn_on + width + 0.5e-9
    body = _rails() + [
        decks.SHUNT,
        "xbias hi ibias vmid vlo vhi vdd 0 bias",
        "xcp up upb dn dnb hi lo ibias out out vdd 0 cp",
        *_logic("up", "up", [0.0, up_on, up_on + width], [0, 1, 0]),
        *_logic("upb", "upb", [0.0, up_on, up_on + width], [1, 0, 1]),
        *_logic("dn", "dn", [0.0, dn_on, dn_on + width], [0, 1, 0]),
        *_logic("dnb", "dnb", [0.0, dn_on, dn_on + width], [1, 0, 1]),
        f"vforce force 0 {volts[0]:.5f}",
        "vsense force out 0",
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
    ]
    for index, volt in enumerate(volts):
        body += [f"alter vforce dc={volt:.5f}", "delete all", f"stop after {int(4 * stop / tmax)}",
                 f"tran {tmax:.3g} {stop:.4g} 0 {tmax:.3g}",
                 "let lugsail_end = time[length(time) - 1]", 'echo "lugsail_end_time = $&lugsail_end"',
                 f"wrdata pump_{index}.txt i(vsense)", "destroy all"]
    body += ["rusage all", ".endc"]
    log = spice.run_deck("\n".join(["* pump sweep", spice.includes(), *body, ".end"]), folder, "pump_sweep", stop)
    ends = re.findall(r"^lugsail_end_time\s*=\s*(\S+)", log, re.M)
    if len(ends) != len(volts) or any(float(end) < stop * (1 - 1e-6) for end in ends):
        raise MeasureError("a pump transient stopped short")
    up, dn = [], []
    for index in range(len(volts)):
        wave = read_table(Path(folder) / f"pump_{index}.txt")
        t, current = wave["time"], wave["i(vsense)"]
        idle = pump_current(t, current, up_on - 0.5e-9, up_on, 0.0)
        up.append(-pump_current(t, current, up_on, up_on + width, idle))
        dn.append(pump_current(t, current, dn_on, dn_on + width, idle))
    up, dn = np.array(up), np.array(dn)
    if np.any(up <= 0) or np.any(dn <= 0):
        raise MeasureError("a pump current flows the wrong way")
    return np.asarray(volts, dtype=float), up, dn


DETECTOR_IDLE = {"up_q": 0, "dn_q": 0, "up_qb": "{vdd}", "dn_qb": "{vdd}"}


def detector_run(folder, name, lead, cycles=3):
    """Detector driven by reference and feedback through 1 kohm, the feedback lead later than the
    reference, its outputs loaded by the pump. Returns the reference falls and the UP and DN pulse pairs.

    Both clocks start high, so the first edge the detector sees is a falling one."""
    period = decks.REFERENCE_PERIOD
    first = period / 4
    stop = first + (cycles - 0.25) * period
    body = "\n".join(_rails() + [
        decks.SHUNT,
        decks.reference(first, "vref", "ref"),
        decks.reference(first + lead, "vfb", "fb"),
        "xbias hi ibias vmid vlo vhi vdd 0 bias",
        "xpfd ref fb up upb dn dnb wide vdd 0 pfd",
        *decks.logic_input("wide"),
        "xcp up upb dn dnb hi lo ibias ctrl held vdd 0 cp",
        "xlpf ctrl held lo lo vmid vdd 0 lpf",
        "vctrl ctrl 0 0.35",
        ".ic " + " ".join(f"v(xpfd.{node})={value}" for node, value in DETECTOR_IDLE.items()),
    ])
    wave = spice.run_transient(body, folder, name, stop, 2e-12, 4 * stop / 2e-12, ["v(ref)", "v(up)", "v(dn)"], uic=False)
    vdd = spice.corner_value("vdd")
    reference = crossings(wave["time"], wave["v(ref)"], vdd / 2, "fall")
    return reference, pulse_pairs(wave["time"], wave["v(up)"], wave["v(dn)"], vdd / 2)


def divider_delay(folder, n=16, f_clock=4.0e9, stop=10e-9, tmax=2e-12):
    """Tap rise to feedback fall through div2 and div678, clocked through 500 ohm and loading the detector."""
    nsel = decks.NSEL[n]
    sharp = 1 / (f_clock * 3.14159265 * decks.EDGE)
    body = "\n".join(_rails() + [
        decks.SHUNT,
        f"bclk tap_source 0 v={{vdd*0.5*(1+tanh({sharp:.4g}*sin(6.283185307*time*{f_clock:.6e})))}}",
        "rclk tap_source tap 500",
        *_logic("rstb", "rstb", [0.0, 1e-9], [0, 1]),
        "xdiv2 tap hi half halfb vdd 0 div2",
        f"xdiv678 half {'hi' if nsel[0] else 'lo'} {'hi' if nsel[1] else 'lo'} rstb fb vdd 0 div678",
        "xpfd lo fb up upb dn dnb wide vdd 0 pfd",
        *decks.logic_input("wide"),
    ])
    wave = spice.run_transient(body, folder, "divider", stop, tmax, 4 * stop / tmax, ["v(tap)", "v(fb)"])
    vdd = spice.corner_value("vdd")
    taps = crossings(wave["time"], wave["v(tap)"], vdd / 2, "rise")
    falls = crossings(wave["time"], wave["v(fb)"], vdd / 2, "fall")
    falls = falls[falls > 3e-9]
    if falls.size < 2:
        raise MeasureError("the divider gave fewer than two feedback edges")
    counts = np.diff(np.searchsorted(taps, falls))
    if np.any(counts != n):
        raise MeasureError(f"the divider counted {counts.tolist()} tap periods, not {n}")
    return edge_delay(taps, falls, 1 / f_clock)


# the held ring's p0 rises 21 to 24 ps after en in the restart bench's enable runs at tt, ss and ff,
# so its inverse, the tap, falls about this long after ring_en
RING_START = 25e-12


def divider_restart(folder, n, ring_en, release, stop, tmax=2e-12, name=None, first_fall=False):
    """div2 and div678 at standby exit: the tap, high while the ring is held, starts at ring_en at n times
    the reference, div2 is enabled at ring_en and rstb rises at release, with the tap through 500 ohm and
    the detector as load, as in divider_delay. Returns the times of fb rises and falls.

    With first_fall the run ends at the first point past the first fb fall that follows an fb rise after
    the release, or at stop if none comes (restart_stops)."""
    nsel = decks.NSEL[n]
    period = decks.REFERENCE_PERIOD / n
    sharp = period / (3.14159265 * decks.EDGE)
    origin = ring_en + RING_START - period / 4
    phase = f"cos(6.283185307*(time-{origin:.6e})/{period:.6e})"
    body = "\n".join(_rails() + [
        decks.SHUNT,
        f"bclk tap_source 0 v={{vdd*0.5*(1+tanh({sharp:.4g}*(time<{origin:.6e} ? 1 : {phase})))}}",
        "rclk tap_source tap 500",
        *_logic("en", "div_en", [0.0, ring_en], [0, 1]),
        *_logic("rstb", "rstb", [0.0, release], [0, 1]),
        "xdiv2 tap div_en half halfb vdd 0 div2",
        f"xdiv678 half {'hi' if nsel[0] else 'lo'} {'hi' if nsel[1] else 'lo'} rstb fb vdd 0 div678",
        "xpfd lo fb up upb dn dnb wide vdd 0 pfd",
        *decks.logic_input("wide"),
    ])
    vdd = spice.corner_value("vdd")
    name = name or f"divider_restart_{n}"
    vectors = ["v(tap)", "v(half)", "v(rstb)", "v(fb)"]
    if first_fall:
        control = restart_stops(stop, tmax, release, vdd / 2, vectors, f"{name}.txt")
        text = "\n".join([f"* {name}", spice.includes(), body, control, ".end"])
        spice.run_deck(text, folder, name)
        wave = read_table(Path(folder) / f"{name}.txt")
    else:
        wave = spice.run_transient(body, folder, name, stop, tmax, 4 * stop / tmax, vectors)
    return (crossings(wave["time"], wave["v(fb)"], vdd / 2, "rise"),
            crossings(wave["time"], wave["v(fb)"], vdd / 2, "fall"))


def restart_stops(stop, tmax, release, threshold, vectors, data):
    """Control block of a restart run capped at 4 * stop / tmax points that pauses at the first fb rise
    after release and then ends at the next fb fall. A run that reaches stop or its cap first ends there.
    The points up to the pause are those of the whole run, and the resume starts a grid of its own, which
    moved the falls at tt by 0.016 ps at most."""
    if not 0 < release < stop or not tmax > 0:
        raise MeasureError(f"a release at {release:.4g} s must fall inside a run of {stop:.4g} s")
    lines = spice.transient(stop, tmax, int(4 * stop / tmax), vectors, data).split("\n")
    run = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    cap = lines[run - 1]
    pause = [
        "let lugsail_last = length(time) - 1",
        "let lugsail_end = time[lugsail_last]",
        "let lugsail_fb = v(fb)[lugsail_last]",
        f"if lugsail_end < {stop * (1 - 1e-6):.6e}",
        f"if lugsail_fb > {threshold:.6f}",
        "delete all",
        cap,
        f"stop when v(fb) < {threshold:.6f}",
        "resume",
        "end",
        "end",
    ]
    return "\n".join(lines[:run] + [f"stop when time > {release:.6e} when v(fb) > {threshold:.6f}", lines[run]]
                     + pause + lines[run + 1:])


# ring_en this long after the start of a restart run, and its end this share of a reference period
# after the falling edge that the first fb fall is due on
RESTART_RING_EN = 0.2e-9
RESTART_AFTER = 0.75


def restart(folder, n, wake, after=RESTART_AFTER, steps=(2e-12,), first_fall=False):
    """(first rise, first fall, error) of divider_restart at n, with ring_en and rstb placed as wake gives
    them (logicsim.wake) and measured by divider.restart_timing. The run ends the share after of a
    reference period past the edge that the first fall is due on, at the first of steps, and a run that
    ngspice stops goes again at the next."""
    period, ring_en, rstb = wake
    origin = RESTART_RING_EN - ring_en
    release = origin + rstb
    stop = divider.next_falling_edge(release, period, origin) + after * period
    for index, tmax in enumerate(steps):
        name = f"divider_restart_{n}" if index == 0 else f"divider_restart_{n}_{tmax * 1e12:g}ps"
        try:
            rises, falls = divider_restart(folder, n, RESTART_RING_EN, release, stop, tmax, name, first_fall=first_fall)
            break
        except spice.SimulationError:
            if index == len(steps) - 1:
                raise
    return divider.restart_timing(release, rises, falls, period, origin)


def ring_load(ctrl="ctrl"):
    """The ring's load on ctrl: its tail device, the lift and the control device with the diode of its
    mirror, as in analog/ring.sp. The stages are left out, because the whole stopped ring made each step
    of the pump bench's preset run 90 ms and stopped it with a time step too small, and no stage device
    has a terminal on ctrl."""
    return [
        "Nring_tail ring_tail vdd 0 0 nmos_lvt l=50n nfin=3",
        f"Nring_lift ring_tail {ctrl} vdd vdd pmos_lvt l=80n nfin=5",
        f"Nring_ctrl ring_mirror {ctrl} 0 0 nmos_lvt l=150n nfin=2",
        "Nring_mirror ring_mirror ring_mirror vdd vdd pmos_lvt l=50n nfin=4",
        "cring_tail ring_tail 0 {cwire}",
        "cring_mirror ring_mirror 0 {cwire}",
    ]


STANDBY = 200e-6
STANDBY_STEP = 1e-6
DROOP_START = 20e-6
_NODE = re.compile(r"^\s*([a-z_][\w.]*)\s*=\s*(\S+)\s*$", re.M | re.I)


def droop_rate(t, v, start=DROOP_START):
    """Least-squares slope (V/s) of the held voltage from start to the end of a standby run."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("a droop needs equal finite time and voltage arrays")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise strictly")
    inside = t >= start
    if np.count_nonzero(inside) < 10:
        raise MeasureError("fewer than ten samples after the start of the droop window")
    return float(np.polyfit(t[inside] - start, v[inside], 1)[0])


def _standby():
    """Bias, pump and filter in standby (hold high, pump enabled, detector outputs idle) with the ring's load."""
    return _rails() + [
        "xbias hi ibias vmid vlo vhi vdd 0 bias",
        "xcp lo hi lo hi hi hi ibias ctrl held vdd 0 cp",
        "xlpf ctrl held hi lo vmid vdd 0 lpf",
        *ring_load("ctrl"),
    ]


def _standby_start(folder, volt, shunts):
    """Node voltages of the standby operating point with held forced to volt, from the first shunt that converges."""
    for shunt in shunts:
        lines = _standby() + [f".option rshunt={shunt:g}", f"vheld held 0 {volt:.6f}", ".control", "op", "print all",
                              "rusage all", ".endc"]
        name = f"hold_start_{round(volt * 1e4)}_{shunt:.0e}".replace("+", "")
        try:
            log = spice.run_deck("\n".join(["* standby start", spice.includes(), "\n".join(lines), ".end"]), folder, name)
        except spice.SimulationError:
            continue
        nodes = {name: float(value) for name, value in _NODE.findall(log)
                 if not name.lower().startswith(("n.", "@")) and name.lower() not in ("vdd", "hi", "lo", "held")}
        if "ctrl" not in nodes:
            raise MeasureError(f"{name}: the operating point printed no ctrl")
        return nodes, shunt
    raise MeasureError("no operating point of the held node with any shunt")


def hold_leakage(folder, volts, shunts=(1e11, 1e10)):
    """Current into the held node in standby (V/s of droop once divided by C1) at each held voltage, and
    the shunt that the starting point took.

    Each current is C1 times the droop of a standby transient with no shunt, started with held at the
    voltage and every other node at the operating point found with held forced there. Stacked gates give
    no operating point at ff without a shunt on every node, so the first shunt that converges serves the
    start alone. The nodes it disturbs settle within microseconds, long before the droop is fitted, and
    at tt a start from 1e11 and one from 1e15 gave the same droop. An operating point's own current is
    no stand-in: with 1e11 on every node it was 0.75 and 1.3 V/s more negative than the transient at tt,
    because the shunts move the keeper."""
    scales = {name: spice.corner_value(name) for name in ("rscale", "cscale")}
    _, c1, _ = filter_values(Path(spice.environment()["SIGNOFF_NETLIST"]).read_text(), scales["rscale"], scales["cscale"])
    currents, used = [], []
    for volt in volts:
        nodes, shunt = _standby_start(folder, volt, shunts)
        used.append(shunt)
        start = ".ic " + " ".join(f"v({name})={value:.9g}" for name, value in nodes.items()) + f" v(held)={volt:.6f}"
        name = f"hold_{round(volt * 1e4)}"
        wave = spice.run_transient("\n".join(_standby() + [start]), folder, name, STANDBY, STANDBY_STEP,
                                   20 * STANDBY / STANDBY_STEP, ["v(held)", "v(ctrl)"], uic=False)
        currents.append(droop_rate(wave["time"], wave["v(held)"]) * c1)
    return currents, min(used)


def preset_time(folder, stop=5e-6):
    """Time for ctrl to come within 1 mV of its final value after the preset from a discharged filter."""
    edge = 2e-9
    body = "\n".join(_rails() + [
        decks.SHUNT,
        "xbias hi ibias vmid vlo vhi vdd 0 bias",
        "xcp lo hi lo hi hi lo ibias ctrl held vdd 0 cp",
        "xlpf ctrl held lo preset vmid vdd 0 lpf",
        # a pwl edge, because a tanh edge between steps of 0.5 ns stopped the run with a step too small
        f"vpreset preset_source 0 pwl(0 0 {edge - decks.EDGE / 2:.4e} 0 {edge + decks.EDGE / 2:.4e} {spice.corner_value('vdd'):g})",
        "rpreset preset_source preset 500", "cpreset preset 0 10f",
        ".ic v(ctrl)=0 v(held)=0 v(xlpf.series)=0",
    ])
    wave = spice.run_transient(body, folder, "preset", stop, 0.5e-9, 40 * stop / 0.5e-9, ["v(ctrl)", "v(vmid)"], uic=False)
    final = float(wave["v(vmid)"][-1])
    inside = np.abs(wave["v(ctrl)"] - final) <= PRESET_BAND
    return settle_time(wave["time"], inside, edge)


def window_load(folder, volts, frequency=100e6):
    """Series resistance and capacitance that the detector hangs on ctrl, from its input admittance at
    frequency with ctrl at volts and the detector idle."""
    body = "\n".join(_rails() + [
        decks.SHUNT,
        "xbias hi ibias vmid vlo vhi vdd 0 bias",
        f"vctrl ctrl 0 dc {volts:.5f} ac 1",
        "vmid_phase half 0 {vdd/2}",
        "xduty half half half half half half half half ctrl vlo vhi lo lo lo hi lo lo dec vdd 0 dutydet",
        ".control",
        f"ac lin 1 {frequency:.6e} {frequency:.6e}",
        "let window_re = real(i(vctrl))",
        "let window_im = imag(i(vctrl))",
        "print window_re window_im",
        "rusage all",
        ".endc",
    ])
    log = spice.run_deck("\n".join(["* window_load", spice.includes(), body, ".end"]), folder, "window_load")
    # the source's current flows into the circuit as -i(vctrl)
    impedance = -1 / complex(printed_value(log, "window_re"), printed_value(log, "window_im"))
    resistance = impedance.real
    capacitance = -1 / (2 * np.pi * frequency * impedance.imag)
    if not (resistance > 0 and capacitance > 0):
        raise MeasureError(f"the window load is not a series R-C: {impedance:.4g} ohm")
    return resistance, capacitance


def trip_points(sample_times, decisions, plus):
    """Plus-input voltages at which a rising and then a falling ramp first change the decision.

    decisions must start low, turn high on the rising ramp and low again on the falling one."""
    decisions = np.asarray(decisions, dtype=bool)
    plus = np.asarray(plus, dtype=float)
    if decisions.size < 4 or decisions.shape != plus.shape:
        raise MeasureError("too few decisions")
    if decisions[0] or decisions[-1]:
        raise MeasureError("the decision does not read low at both ends of the ramp")
    rises = np.nonzero(~decisions[:-1] & decisions[1:])[0]
    falls = np.nonzero(decisions[:-1] & ~decisions[1:])[0]
    if rises.size != 1 or falls.size != 1 or falls[0] < rises[0]:
        raise MeasureError("the decision does not change exactly once each way")
    up = 0.5 * (plus[rises[0]] + plus[rises[0] + 1])
    down = 0.5 * (plus[falls[0]] + plus[falls[0] + 1])
    return float(up), float(down)


def breakpoints(name, windows, spacing):
    """A source on a node of its own with a corner every spacing through each (start, end) of windows.

    ngspice stops at every corner of a pwl source and starts again with a short first step, so the
    corners keep the step short through the windows; the node drives nothing, so no node of the
    circuit sees them."""
    if not spacing > 0:
        raise MeasureError("the spacing of the breakpoints must be positive")
    times = set()
    for start, end in windows:
        if not 0 <= start <= end:
            raise MeasureError(f"a breakpoint window from {start:.4g} to {end:.4g} s")
        count = int(round((end - start) / spacing))
        times.update(round(start + index * spacing, 15) for index in range(count + 1))
    times = sorted(time for time in times if time > 0)
    if not times:
        raise MeasureError("no breakpoints")
    corners = " ".join(f"{time:.6e} 0" for time in times)
    return f"v{name} {name} 0 pwl(0 0 {corners})", len(times)


COMPARATOR_STEP = 20e-12
COMPARATOR_CORNERS = 5e-12
# corners from 5 ps before each clock edge to past the latch's decision (rise) or its reset (fall)
COMPARATOR_RISE = (-5e-12, 80e-12)
COMPARATOR_FALL = (-5e-12, 60e-12)
COMPARATOR_RETRY = 2e-12


def comparator_offset(folder, vlo, span=10e-3, cycles=25):
    """Input-referred offset of the duty comparator, from ctrl ramped through vlo and back with sel3 high.

    The up and down trips are averaged, so the lag of the averaging sections cancels. A positive
    offset makes dec read high with ctrl below vlo. The clock starts high, because a clock at half
    supply at the operating point stopped the run at ff within its first 20 ps.

    With the clock high the operating point leaves the latch balanced between its two states, so the
    latch starts resolved (xp low), and it has reset and decided three times before the first sample.
    At ff a step of 4 ps or more through a decision or a reset stopped the run with a time step too
    small, so corners every 5 ps around each clock edge keep the step short there, and the step is
    20 ps between them. At tt, ss and ff this gave every decision of the runs at 5 ps (2 ps at ff) and
    the offset within 13 nV, for less than half the time points. A run that stops all the same goes
    again at COMPARATOR_RETRY throughout."""
    period = decks.REFERENCE_PERIOD
    settle = 4 * period
    stop = settle + 2 * cycles * period
    vdd = spice.corner_value("vdd")
    first_fall = period / 4
    windows = []
    for index in range(int(stop / period) + 2):
        fall = first_fall + index * period
        rise = fall + period / 2
        windows += [(fall + COMPARATOR_FALL[0], fall + COMPARATOR_FALL[1]),
                    (rise + COMPARATOR_RISE[0], rise + COMPARATOR_RISE[1])]
    source, corners = breakpoints("breaks", [(max(start, 0.0), min(end, stop)) for start, end in windows
                                             if start < stop], COMPARATOR_CORNERS)
    ramp = (f"{vlo - span:.6f} + {2 * span:.6e}*min(max(time-{settle:.4e},0),{cycles * period:.4e})/{cycles * period:.4e}"
            f" - {2 * span:.6e}*min(max(time-{settle + cycles * period:.4e},0),{cycles * period:.4e})/{cycles * period:.4e}")
    body = "\n".join(_rails() + [
        decks.SHUNT,
        "xbias hi ibias vmid vlo vhi vdd 0 bias",
        f"bctrl ctrl_source 0 v={{{ramp}}}",
        "rctrl ctrl_source ctrl 1k",
        "vmid_phase half 0 {vdd/2}",
        decks.reference(first_fall, "vclk", "clk"),
        "xduty half half half half half half half half ctrl vlo vhi lo lo lo hi lo clk dec vdd 0 dutydet",
        f".ic v(xduty.xp)=0 v(xduty.xm)={vdd:g}",
    ])
    vectors = ["v(clk)", "v(dec)", "v(ctrl)"]
    try:
        wave = spice.run_transient("\n".join([body, source]), folder, "comparator", stop, COMPARATOR_STEP,
                                   4 * stop / COMPARATOR_STEP + 8 * corners, vectors, uic=False)
    except spice.SimulationError:
        wave = spice.run_transient(body, folder, f"comparator_{COMPARATOR_RETRY * 1e12:.0f}ps", stop, COMPARATOR_RETRY,
                                   4 * stop / COMPARATOR_RETRY, vectors, uic=False)
    edges = crossings(wave["time"], wave["v(clk)"], vdd / 2, "rise")
    samples = edges[(edges > settle - period) & (edges + period / 2 < stop)] + period / 2
    decisions = np.interp(samples, wave["time"], wave["v(dec)"]) > vdd / 2
    plus = np.interp(samples, wave["time"], wave["v(ctrl)"])
    up, down = trip_points(samples, decisions, plus)
    return vlo - 0.5 * (up + down)
