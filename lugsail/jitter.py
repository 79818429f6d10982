import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, spice

LOOP_KEYS = ("vdd", "temperature", "tref", "vlo", "vhi", "r", "c1", "c2", "ip_up", "ip_dn", "pfd_reset")
BAND = re.compile(r"^f_(lo|hi)_(\d+)$")
BAND_COUNT = 16
DIVIDERS = (12, 14, 16)

BAND_LOW = 1e6
BAND_HIGH = 125e6
GRID = np.logspace(5, 9, 401)

# reference and divider, assumed and budgeted
REFERENCE_FLOOR_DBC = -150.0
REFERENCE_CLOSE_DBC = -130.0
REFERENCE_CLOSE_OFFSET = 10e3
DIVIDER_EDGE_JITTER = 0.5e-12

# impulse sensitivity run
KICKS = 32
KICK_CHARGE = 0.5e-15
KICK_WIDTH = 4e-12
# the current-fed ring's header bias settles for about a nanosecond after release, and the
# reference run's period is carried over the whole kick train, so the kicks start after it
KICK_START = 2.0e-9
KICK_SPACING = 1.5
RELEASE = 0.2e-9
STEPS_PER_CYCLE = 200
# the first half cycle after a kick carries the decaying amplitude error, so offsets are read after it
POST_KICK = 0.6
PRE_KICK_LIMIT = 0.05e-12
# a steady current into p0 moves the frequency by mean(h) I / 2 pi. The current-fed ring's head nodes
# carry part of a kick's charge on for a nanosecond or more, past the window each kick is read in, so the
# kicks give the shape of h and the steady current its mean, which must agree within a factor of 2
DC_CURRENT = 2e-6
DC_RATIO = 2.0
REFERENCE_CYCLES = 6
BIAS_POINTS = 16
PHASES = [f"p{phase}" for phase in range(8)]
NOISE_SWEEP = "dec 10 1e5 1e10 1"
# the folded white part of a cyclostationary source is read at this offset, clear of flicker
WHITE_FREQUENCY = 1e9
FREQUENCY_TOLERANCE = 0.03
DUMMY_LIMIT = 0.02


class JitterError(ValueError):
    pass


def check_params(params, n):
    """Loop parameters as floats, with every band of the parameter file that has both ends."""
    if n not in DIVIDERS:
        raise JitterError(f"N must be one of {DIVIDERS}, not {n!r}")
    values = {}
    for key in LOOP_KEYS:
        if key not in params:
            raise JitterError(f"parameter {key} is missing")
        try:
            values[key] = float(params[key])
        except (TypeError, ValueError) as error:
            raise JitterError(f"parameter {key} is not a number: {params[key]!r}") from error
        if not math.isfinite(values[key]):
            raise JitterError(f"parameter {key} is not finite")
    for key in ("vdd", "tref", "r", "c1", "c2", "ip_up", "ip_dn", "pfd_reset"):
        if values[key] <= 0:
            raise JitterError(f"parameter {key} must be positive, not {values[key]:g}")
    if not 0 < values["vlo"] < values["vhi"] < values["vdd"]:
        raise JitterError("the window must satisfy 0 < vlo < vhi < vdd")
    if values["pfd_reset"] >= values["tref"]:
        raise JitterError("pfd_reset must be shorter than tref")
    bands = {}
    for key, value in params.items():
        found = BAND.match(key)
        if found:
            band = int(found.group(2))
            if band >= BAND_COUNT:
                raise JitterError(f"no band {band}")
            try:
                value = float(value)
            except (TypeError, ValueError) as error:
                raise JitterError(f"{key} is not a number: {value!r}") from error
            if not (math.isfinite(value) and value > 0):
                raise JitterError(f"{key} must be a positive frequency")
            bands.setdefault(band, {})[found.group(1)] = value
    bands = {band: (ends["lo"], ends["hi"]) for band, ends in bands.items() if len(ends) == 2}
    if not bands:
        raise JitterError("no band has both f_lo and f_hi")
    for band, (low, high) in bands.items():
        if high <= low:
            raise JitterError(f"band {band} does not rise with the control voltage")
    values["bands"] = bands
    return values


def band_for(values, target):
    """Band and control voltage for target: of the bands whose window holds it, the one nearest the window's middle."""
    low_volts, high_volts = values["vlo"], values["vhi"]
    middle = 0.5 * (low_volts + high_volts)
    best = None
    for band, (low, high) in sorted(values["bands"].items()):
        if low <= target <= high:
            volts = low_volts + (target - low) / (high - low) * (high_volts - low_volts)
            if best is None or abs(volts - middle) < abs(best[1] - middle):
                best = (band, volts)
    if best is None:
        raise JitterError(f"no band holds {target / 1e9:.3f} GHz")
    return best


def kvco(values, band):
    low, high = values["bands"][band]
    return (high - low) / (values["vhi"] - values["vlo"])


def filter_impedance(f, r, c1, c2):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(f, kv, ip, r, c1, c2, n):
    """Loop gain of the pump, filter and oscillator (kv in Hz/V at the oscillator) around the divider."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return ip * kv * filter_impedance(f, r, c1, c2) / (s * n)


def transfers(f, kv, ip, r, c1, c2, n):
    """Output phase per unit of each source: reference phase (rad), pump current (A), control voltage
    noise in open loop (V), oscillator phase (rad)."""
    f = np.asarray(f, dtype=float)
    gain = open_loop(f, kv, ip, r, c1, c2, n)
    closed = gain / (1 + gain)
    return {
        "reference": n * closed,
        "pump": 2 * np.pi / ip * n * closed,
        "control": kv / (1j * f) / (1 + gain),
        "oscillator": 1 / (1 + gain),
    }


def integrate(f, density, low=BAND_LOW, high=BAND_HIGH, points=4001):
    """Integral of a one-sided density from low to high, interpolated in log-log between the given points."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != density.shape or f.size < 2:
        raise JitterError("frequency and density must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(density))):
        raise JitterError("a density point is not finite")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise JitterError("frequencies must be positive and rise strictly")
    if np.any(density < 0):
        raise JitterError("a density is negative")
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise JitterError(f"the densities cover {f[0]:.3g} to {f[-1]:.3g} Hz, not {low:.3g} to {high:.3g} Hz")
    grid = np.logspace(np.log10(low), np.log10(high), points)
    values = loglog(f, density, grid)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def loglog(f, density, grid):
    floor = 1e-300
    return np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(density, floor))))


def jitter_seconds(f, phase_density, carrier, low=BAND_LOW, high=BAND_HIGH):
    """Rms jitter from a one-sided phase noise density (rad^2/Hz) at carrier."""
    if carrier <= 0:
        raise JitterError("the carrier must be positive")
    return math.sqrt(integrate(f, phase_density, low, high)) / (2 * math.pi * carrier)


def folded(sensitivity, low, white):
    """Baseband density of a cyclostationary source weighted by a periodic sensitivity.

    sensitivity has one value at each of m evenly spaced points of the cycle, low is the source's
    amplitude density (m by frequencies) and white its white amplitude density at each point.
    The mean of sensitivity times amplitude carries the source at the offset itself (flicker included),
    and the other harmonics fold the white part down, which adds mean(h^2 w^2) less its own mean term."""
    h = np.asarray(sensitivity, dtype=float)
    low = np.asarray(low, dtype=float)
    white = np.asarray(white, dtype=float)
    if h.ndim != 1 or low.shape[0] != h.size or white.shape != h.shape:
        raise JitterError("sensitivity, densities and white levels must cover the same points of the cycle")
    if not (np.all(np.isfinite(h)) and np.all(np.isfinite(low)) and np.all(np.isfinite(white))):
        raise JitterError("a sensitivity or density is not finite")
    if np.any(low < 0) or np.any(white < 0):
        raise JitterError("an amplitude density is negative")
    direct = np.mean(h[:, None] * low, axis=0) ** 2
    harmonics = np.mean(h ** 2 * white ** 2) - np.mean(h * white) ** 2
    return direct + harmonics


def periodic(x, values, grid):
    """Linear interpolation of samples at cycle fractions x (any order) onto grid, wrapping at 1."""
    x = np.mod(np.asarray(x, dtype=float), 1.0)
    order = np.argsort(x)
    x, values = x[order], np.asarray(values, dtype=float)[order]
    if np.any(np.diff(x) <= 0):
        raise JitterError("two samples share a point of the cycle")
    return np.interp(grid, np.concatenate([x - 1, x, x + 1]), np.concatenate([values, values, values]))


def reference_phase_noise(f):
    """Assumed one-sided phase noise density of the 250 MHz reference (rad^2/Hz)."""
    f = np.asarray(f, dtype=float)
    single = 10 ** (REFERENCE_FLOOR_DBC / 10) + 10 ** (REFERENCE_CLOSE_DBC / 10) * (REFERENCE_CLOSE_OFFSET / f) ** 2
    return 2 * single


def divider_timing_noise(f, tref, sigma=DIVIDER_EDGE_JITTER):
    """One-sided timing density (s^2/Hz) of a white edge jitter sigma on every feedback edge."""
    return np.full(np.shape(f), 2 * sigma ** 2 * tref)


# kicks

def kick_times(period, count=KICKS, start=KICK_START, spacing=KICK_SPACING):
    """Start of each kick; 1.5 periods plus 1/count of a period apart, so the kicks cover the cycle evenly."""
    step = (spacing + 1.0 / count) * period
    return start + step * np.arange(count)


def kick_source(times, charge, width=KICK_WIDTH, node="p0"):
    peak = 2 * charge / width
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6e} 0", f"{start + width / 2:.6e} {peak:.6e}", f"{start + width:.6e} 0"]
    return f"ikick 0 {node} pwl(" + " ".join(points) + ")"


def wrapped_offsets(edges, last_reference, period):
    """Offset of each edge from the reference train last_reference + m * period, within half a period."""
    return np.mod(np.asarray(edges) - last_reference + period / 2, period) - period / 2


def phase_shifts(kicked, reference_last, period, kicks, post=POST_KICK, pre_limit=PRE_KICK_LIMIT):
    """Phase shift (rad, positive for earlier edges) that each kick adds.

    kicked maps (node, sense) to the kicked run's crossing times, reference_last the same key to the
    reference run's last crossing. The offset after kick k is the mean over every node and sense of the
    crossings between post of a period after it and the next kick; each shift is that offset less the one before."""
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size < 2 or np.any(np.diff(kicks) <= period):
        raise JitterError("kicks must be more than a period apart")
    if set(kicked) != set(reference_last) or not kicked:
        raise JitterError("the kicked and reference runs must have the same crossings")
    bounds = np.concatenate([kicks, [kicks[-1] + (kicks[-1] - kicks[-2])]])
    windows = [(kicks[0] - period, kicks[0])] + [(start + post * period, stop) for start, stop in zip(bounds[:-1], bounds[1:])]
    offsets = []
    for start, stop in windows:
        inside = []
        for key, edges in kicked.items():
            edges = np.asarray(edges)
            chosen = edges[(edges >= start) & (edges < stop)]
            inside += list(wrapped_offsets(chosen, reference_last[key], period))
        if len(inside) < 4:
            raise JitterError(f"fewer than four crossings between {start:.4g} and {stop:.4g} s")
        offsets.append(np.mean(inside))
    offsets = np.array(offsets)
    if abs(offsets[0]) > pre_limit:
        raise JitterError(f"the runs differ by {offsets[0] * 1e12:.3f} ps before the first kick")
    return -2 * np.pi * np.diff(offsets) / period


def check_mean(sensitivity, current, shift, ratio=DC_RATIO):
    """The sensitivity moved so that its mean gives the frequency shift that a steady current was measured
    to give, and the shift its mean gave before; raise when the two differ in sign or by more than ratio."""
    sensitivity = np.asarray(sensitivity, dtype=float)
    predicted = float(np.mean(sensitivity)) * current / (2 * np.pi)
    if predicted == 0 or not math.isfinite(shift) or not 1 / ratio <= shift / predicted <= ratio:
        raise JitterError(f"{current * 1e6:g} uA into p0 moves the ring {shift / 1e6:.3f} MHz, "
                          f"where the sensitivity's mean gives {predicted / 1e6:.3f} MHz")
    return sensitivity + (shift - predicted) * 2 * np.pi / current, predicted


# decks

def _band_lines(band):
    return [f"rband{bit} {'hi' if (band >> bit) & 1 else 'lo'} band{bit} 1k" for bit in range(4)]


def ring_bench(band, ctrl, kicks=None, charge=None, node="p0"):
    """Ring at band and ctrl with its loads: eight output buffers at the middle code into 20 fF and the divide-by-2."""
    lines = ["vdd vdd 0 {vdd}", "vhi hi 0 {vdd}", "vlo lo 0 0",
             f"ben en_source 0 v={{vdd*0.5*(1+tanh((time-{RELEASE:.4e})/6e-12))}}",
             "ren en_source en 1k", "cen en 0 1f"]
    lines += _band_lines(band)
    lines += [f"vctrl ctrl_source 0 {ctrl:.6f}", "rctrl ctrl_source ctrl 50", "cctrl ctrl 0 {0.5p*cscale}"]
    lines.append("xring ctrl band0 band1 band2 band3 en " + " ".join(PHASES) + " tap vdd 0 ring")
    for phase in range(8):
        lines.append(f"xout{phase} p{phase} lo lo lo lo hi out{phase} vdd 0 outbuf")
        lines.append(f"cout{phase} out{phase} 0 20f")
    lines.append("xdiv2 tap hi half halfb vdd 0 div2")
    if kicks is not None:
        lines.append(kick_source(kicks, charge, node=node))
    # the held state of en low, since the divide-by-2 has no operating point
    lines.append(".ic " + " ".join(f"v(p{phase})={{{'vdd' if phase >= 4 else 0}}}" for phase in range(8)))
    lines.append(".option method=trap")
    return "\n".join(lines)


def ring_noise_deck(band, ctrl, points, tail_volts):
    """.noise of the ring with its eight nodes and tail held at each bias point in turn.

    Node p0 is held through a zero-volt sense source, so each run reads the short-circuit noise current
    into p0. A last run reads the tail's noise current, referred to ctrl, with the nodes at the first point."""
    lines = ["vdd vdd 0 {vdd}", "vhi hi 0 {vdd}", "vlo lo 0 0", "ven en 0 {vdd}"]
    lines += _band_lines(band)
    lines.append(f"vctrl ctrl 0 dc {ctrl:.6f} ac 1")
    lines.append("xring ctrl band0 band1 band2 band3 en " + " ".join(PHASES) + " tap vdd 0 ring")
    first = points[0]
    lines += [f"vforce0 force0 0 {first[0]:.6f}", "vsense0 force0 p0 0"]
    lines += [f"vforce{phase} p{phase} 0 {first[phase]:.6f}" for phase in range(1, 8)]
    lines += [f"vforcetail forcetail 0 {first[8]:.6f}", "vsensetail forcetail xring.tail 0"]
    lines += ["hsense0 sense0 0 vsense0 1", "hsensetail sensetail 0 vsensetail 1"]
    control = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    plot = 1
    for index, point in enumerate(points):
        control += [f"alter vforce0 = {point[0]:.6f}"]
        control += [f"alter vforce{phase} = {point[phase]:.6f}" for phase in range(1, 8)]
        control += [f"alter vforcetail = {point[8]:.6f}"]
        control += [f"noise v(sense0) vctrl {NOISE_SWEEP}", f"setplot noise{plot}",
                    f"wrdata ring_point{index}.txt onoise_spectrum"]
        plot += 2
    control += [f"alter vforce0 = {first[0]:.6f}"]
    control += [f"alter vforce{phase} = {first[phase]:.6f}" for phase in range(1, 8)]
    control += [f"alter vforcetail = {tail_volts:.6f}"]
    control += [f"noise v(sensetail) vctrl {NOISE_SWEEP}", f"setplot noise{plot}",
                "let tail_devices = sqrt(onoise_n.xring.nctrl^2 + onoise_n.xring.nlift^2 + onoise_n.xring.ntail^2"
                " + onoise_n.xring.nmirror_diode^2 + onoise_n.xring.nmirror^2 + onoise_n.xring.nsink_diode^2"
                " + onoise_n.xring.nsink^2)",
                "let tail_gain = onoise_spectrum / inoise_spectrum",
                "wrdata ring_tail.txt tail_devices tail_gain",
                "rusage all", ".endc"]
    return "\n".join(lines), "\n".join(control)


def _pump_deck(ctrl, vdd):
    """Pump with its bias, idle (both currents in the dummy branch), out and held at ctrl.

    In lock both currents reach out for the reset overlap, and the dummy branch carries them the rest of
    the cycle, so the net current noise of the two branches is read in the idle state as the current
    into the dummy node's capacitance, 2 pi f C v. That keeps the replica amplifier's loop closed, which
    a deck with both switches to out and its dummy left open would not."""
    lines = ["vdd vdd 0 {vdd}", "vhi hi 0 {vdd}", "vlo lo 0 0",
             "vup up 0 0", f"vupb upb 0 {vdd:.6f}", "vdn dn 0 0", f"vdnb dnb 0 {vdd:.6f}",
             "xbias hi ibias vmid vlow vhigh vdd 0 bias",
             "xcp up upb dn dnb hi lo ibias out held vdd 0 cp",
             f"vforce force 0 {ctrl:.6f}", "vsense force out 0",
             f"vheld held 0 {ctrl:.6f}", "iprobe 0 xcp.dummy dc 0 ac 1"]
    # the noise runs first, so that its plot is noise1
    control = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
               f"noise v(xcp.dummy) iprobe {NOISE_SWEEP}", "setplot noise1",
               "let dummy_impedance = onoise_spectrum / inoise_spectrum",
               "wrdata pump.txt onoise_spectrum dummy_impedance",
               "op", "let dummy_error = v(xcp.dummy) - v(out)", 'echo "lugsail_pump_dummy = $&dummy_error"',
               f"alter vdn = {vdd:.6f}", "alter vdnb = 0", "op", "let dn_only = i(vsense)",
               'echo "lugsail_pump_dn = $&dn_only"',
               "rusage all", ".endc"]
    return "\n".join(lines), "\n".join(control)


def _filter_deck(ctrl):
    """Filter alone, fed by an ideal current source at ctrl as the pump is; hold switch closed, preset open.

    The 1e15 ohm resistor only gives ctrl a DC level, and its noise is five decades under the filter's."""
    lines = ["vdd vdd 0 {vdd}", "vlo lo 0 0", f"vmid vmid 0 {ctrl:.6f}", "xlpf ctrl held lo lo vmid vdd 0 lpf",
             "iin 0 ctrl dc 0 ac 1", "rdc ctrl dcref 1e15", f"vdc dcref 0 {ctrl:.6f}"]
    control = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
               f"noise v(ctrl) iin {NOISE_SWEEP}", "setplot noise1",
               "wrdata filter.txt onoise_spectrum", "rusage all", ".endc"]
    return "\n".join(lines), "\n".join(control)


def _deck(name, body, control):
    return "\n".join([f"* {name}", spice.includes(), body, control, ".end"])


_ELAPSED = re.compile(r"^Total elapsed time \(seconds\)\s*=\s*([0-9.eE+-]+)", re.M)
_PUMP = re.compile(r"^lugsail_pump_(dummy|dn)\s*=\s*(\S+)", re.M)


def run_seconds(log):
    """Elapsed time of a run from its ngspice log, which is near its CPU time only on an idle core."""
    found = _ELAPSED.findall(log)
    if not found:
        raise JitterError("the log has no run time")
    return float(found[-1])


def _transient(folder, name, body, stop, step, vectors):
    data = f"{name}.txt"
    steps = int(1.2 * stop / step) + 2000
    text = "\n".join([f"* {name}", spice.includes(), body, spice.transient(stop, step, steps, vectors, data), ".end"])
    log = spice.run_deck(text, folder, name, stop)
    return measure.read_table(Path(folder) / data), run_seconds(log)


def _noise_table(path, columns):
    table = measure.read_table(path)
    missing = [column for column in columns if column not in table]
    if missing:
        raise JitterError(f"{path}: no column {' '.join(missing)}")
    if "frequency" not in table:
        raise JitterError(f"{path}: no frequency column")
    return table


def _crossings(wave, vdd):
    result = {}
    for node in PHASES:
        for sense in ("rise", "fall"):
            result[(node, sense)] = measure.crossings(wave["time"], wave[f"v({node})"], vdd / 2, sense)
    return result


def estimate(folder, params, n=16, kick_charge=KICK_CHARGE, kick_node="p0"):
    """Random jitter estimate of the locked loop at N = n, integrated from 1 to 125 MHz.

    Sensitivity from charge kicks into p0 in a transient read against an unkicked run, device noise from
    .noise at frozen bias points of the cycle, pump and filter from .noise, the reference and the divider
    from stated assumptions; all combined through the loop's transfer functions."""
    started = time.process_time()
    values = check_params(params, n)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = values["vdd"]
    target = n / values["tref"]
    band, ctrl = band_for(values, target)
    kv = kvco(values, band)
    period = 1 / target
    step = period / STEPS_PER_CYCLE
    kicks = kick_times(period)
    charge = float(kick_charge)
    if kick_node not in PHASES:
        raise JitterError(f"kicks go into a phase node, not {kick_node!r}")
    if not 0 < charge < 5e-15:
        raise JitterError(f"a kick of {charge:g} C is not small")
    kicked_stop = kicks[-1] + (KICK_SPACING + 0.1) * period
    reference_stop = KICK_START + REFERENCE_CYCLES * period
    vectors = ["v(xring.tail)"] + [f"v({node})" for node in PHASES]
    seconds = []

    def kicked_run():
        wave, used = _transient(folder, "isf_kicked", ring_bench(band, ctrl, kicks, charge, kick_node), kicked_stop, step, vectors)
        seconds.append(used)
        return wave

    def reference_and_noise():
        wave, used = _transient(folder, "isf_reference", ring_bench(band, ctrl), reference_stop, step, vectors)
        seconds.append(used)
        rises = measure.crossings(wave["time"], wave["v(p0)"], vdd / 2, "rise")
        rises = rises[rises > RELEASE + period]
        if rises.size < 4:
            raise JitterError("the reference run has fewer than four p0 rises after start-up")
        ring_period = float(np.mean(np.diff(rises)))
        cycle_start = rises[-1] - ring_period
        x = np.arange(BIAS_POINTS) / BIAS_POINTS
        times = cycle_start + x * ring_period
        points = []
        for moment in times:
            points.append([float(np.interp(moment, wave["time"], wave[f"v({node})"])) for node in PHASES]
                          + [float(np.interp(moment, wave["time"], wave["v(xring.tail)"]))])
        inside = (wave["time"] >= cycle_start) & (wave["time"] <= rises[-1])
        tail_volts = float(np.mean(wave["v(xring.tail)"][inside]))
        body, control = ring_noise_deck(band, ctrl, points, tail_volts)
        log = spice.run_deck(_deck("ring_noise", body, control), folder, "ring_noise")
        seconds.append(run_seconds(log))
        body, control = _pump_deck(ctrl, vdd)
        log = spice.run_deck(_deck("pump_noise", body, control), folder, "pump_noise")
        seconds.append(run_seconds(log))
        pump = {sense: float(value) for sense, value in _PUMP.findall(log)}
        body, control = _filter_deck(ctrl)
        log = spice.run_deck(_deck("filter_noise", body, control), folder, "filter_noise")
        seconds.append(run_seconds(log))
        body = ring_bench(band, ctrl) + f"\nidc 0 p0 dc {DC_CURRENT:g}"
        steady, used = _transient(folder, "isf_steady", body, reference_stop, step, ["v(p0)"])
        seconds.append(used)
        steady_rises = measure.crossings(steady["time"], steady["v(p0)"], vdd / 2, "rise")
        shift = measure.frequency(steady_rises[steady_rises > RELEASE + period]) - 1 / ring_period
        return wave, rises, ring_period, x, pump, shift

    with ThreadPoolExecutor(max_workers=spice.parallel_runs()) as pool:
        kicked_future = pool.submit(kicked_run)
        reference_future = pool.submit(reference_and_noise)
        reference, rises, ring_period, x_bias, pump, steady_shift = reference_future.result()
        kicked = kicked_future.result()

    if abs(1 / ring_period - target) > FREQUENCY_TOLERANCE * target:
        raise JitterError(f"the ring runs at {1e-9 / ring_period:.4f} GHz in band {band} at {ctrl:.4f} V, "
                          f"not {target / 1e9:.2f} GHz")
    if set(pump) != {"dummy", "dn"}:
        raise JitterError("the pump deck did not print its operating point")
    if abs(pump["dummy"]) > DUMMY_LIMIT:
        raise JitterError(f"the pump's dummy sits {pump['dummy'] * 1e3:.1f} mV from out, so its amplifier is not settled")
    if not 0.5 * values["ip_dn"] < pump["dn"] < 1.5 * values["ip_dn"]:
        raise JitterError(f"the pump sinks {pump['dn'] * 1e6:.2f} uA, not near {values['ip_dn'] * 1e6:.1f} uA")

    # sensitivity
    reference_edges = _crossings(reference, vdd)
    last = {key: edges[-1] for key, edges in reference_edges.items()}
    shifts = phase_shifts(_crossings(kicked, vdd), last, ring_period, kicks)
    # phase k lags p0 by k eighths of the cycle, so its sensitivity is moved back onto p0's
    lag = PHASES.index(kick_node) / 8
    x_kicks = np.mod((kicks + KICK_WIDTH / 2 - rises[-1]) / ring_period - lag, 1.0)
    sensitivity = shifts / charge
    sensitivity, predicted = check_mean(sensitivity, DC_CURRENT, steady_shift)

    # ring device noise at the bias points
    ring_f = None
    ring_low = []
    for index in range(BIAS_POINTS):
        table = _noise_table(folder / f"ring_point{index}.txt", ["onoise_spectrum"])
        ring_f = table["frequency"] if ring_f is None else ring_f
        ring_low.append(table["onoise_spectrum"])
    ring_low = np.array(ring_low)
    if np.any(ring_low <= 0):
        raise JitterError("a ring noise density is not positive")
    fine = (np.arange(256) + 0.5) / 256
    h_fine = periodic(x_kicks, sensitivity, fine)
    low_fine = np.array([periodic(x_bias, ring_low[:, column], fine) for column in range(ring_f.size)]).T
    white_fine = np.array([np.interp(np.log(WHITE_FREQUENCY), np.log(ring_f), row) for row in low_fine])
    # eight nodes of equal devices, each with the sensitivity of p0 moved by its eighth of the cycle
    ring_excess = 8 * folded(h_fine, low_fine, white_fine)
    ring_free = loglog(ring_f, ring_excess, GRID) / (2 * np.pi * GRID) ** 2

    tail = _noise_table(folder / "ring_tail.txt", ["tail_devices", "tail_gain"])
    tail_volts_density = (tail["tail_devices"] / tail["tail_gain"]) ** 2
    tail_free = kv ** 2 * loglog(tail["frequency"], tail_volts_density, GRID) / GRID ** 2

    pump_table = _noise_table(folder / "pump.txt", ["onoise_spectrum", "dummy_impedance"])
    pump_f = pump_table["frequency"]
    dummy_capacitance = 1 / (2 * np.pi * pump_f[-1] * pump_table["dummy_impedance"][-1])
    pump_net = 2 * np.pi * pump_f * dummy_capacitance * pump_table["onoise_spectrum"]
    duty = values["pfd_reset"] / values["tref"]
    pump_white = np.interp(np.log(WHITE_FREQUENCY), np.log(pump_f), pump_net)
    pump_current = duty ** 2 * pump_net ** 2 + (duty - duty ** 2) * pump_white ** 2
    pump_current = loglog(pump_f, pump_current, GRID)

    filter_table = _noise_table(folder / "filter.txt", ["onoise_spectrum"])
    filter_volts = loglog(filter_table["frequency"], filter_table["onoise_spectrum"] ** 2, GRID)

    # through the loop
    ip = 0.5 * (values["ip_up"] + values["ip_dn"])
    paths = transfers(GRID, kv, ip, values["r"], values["c1"], values["c2"], n)
    closed = np.abs(paths["oscillator"]) ** 2
    densities = {
        "ring": ring_free * closed,
        "ring_tail": tail_free * closed,
        "pump": np.abs(paths["pump"]) ** 2 * pump_current,
        "filter": np.abs(paths["control"]) ** 2 * filter_volts,
        "reference": np.abs(paths["reference"]) ** 2 * reference_phase_noise(GRID),
        "divider": np.abs(paths["reference"]) ** 2 * (2 * np.pi / values["tref"]) ** 2
        * divider_timing_noise(GRID, values["tref"]),
    }
    by_source = {name: jitter_seconds(GRID, density, target) * 1e12 for name, density in densities.items()}
    response = np.abs(paths["reference"]) / n
    below = np.nonzero(response < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise JitterError("the closed loop does not fall 3 dB within the grid")
    total = math.sqrt(sum(value ** 2 for value in by_source.values()))
    own = time.process_time() - started
    return {
        "jitter_ps": total,
        "by_source_ps": by_source,
        "share_pct": {name: 100 * value ** 2 / total ** 2 for name, value in by_source.items()},
        "frequency": GRID,
        "densities": densities,
        "free_running": {"ring": ring_free, "ring_tail": tail_free},
        "sensitivity": (x_kicks, sensitivity),
        "bandwidth_hz": float(GRID[below[0]]),
        "steady_shift_hz": (steady_shift, predicted),
        "band": band,
        "ctrl": ctrl,
        "kvco_hz_per_v": kv,
        "ring_ghz": 1e-9 / ring_period,
        "pump_sink_ua": pump["dn"] * 1e6,
        "ngspice_minutes": sum(seconds) / 60,
        "cpu_minutes": (sum(seconds) + own) / 60,
    }
