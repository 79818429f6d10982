import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import linalg, optimize, signal


class ModelError(ValueError):
    pass


# band tables besides the corner's: at both ends of the temperature range, and 20 C from the corner toward the other end
SIDES = ("cold", "near", "hot")

# control voltages of each band table, named as in the keys
TABLE_POINTS = ("lo", "mid", "hi")

# keys of the parameter file, all required
KEYS = (
    ["vdd", "temperature", "tref", "vlo", "vhi", "vmid", "r", "c1", "c2",
     "ip_up", "ip_dn", "ip_up_lo", "ip_dn_lo", "ip_up_hi", "ip_dn_hi", "ctrl_min", "ctrl_max",
     "pfd_delay", "pfd_reset", "div_delay"]
    + [f"f_lo_{band}" for band in range(16)] + [f"f_hi_{band}" for band in range(16)]
    + ["t_cold", "t_near", "t_hot"]
    + [f"f_{end}_{side}_{band}" for side in SIDES for end in ("lo", "hi") for band in range(16)]
    + ["droop_lo", "droop_hi", "preset_time", "bias_time"]
    + [f"duty_{phase}" for phase in range(8)] + ["trim_step", "comparator_offset"]
    + [f"f_mid_{band}" for band in range(16)]
    + [f"f_mid_{side}_{band}" for side in SIDES for band in range(16)]
    + ["keeper_lo", "keeper_hi", "rw", "cw"]
    + [f"restart_{edge}_{n}" for edge in ("rise", "fall") for n in (12, 14, 16)]
)

_LINE = re.compile(r"^([a-z][a-z0-9_]*)\s+(\S+)$")


def _finite(name, value, positive=False):
    if isinstance(value, (str, bytes, bool)) or value is None:
        raise ModelError(f"{name} is not a number: {value!r}")
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{name} is not a number: {value!r}") from error
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    if positive and value <= 0:
        raise ModelError(f"{name} must be positive, not {value:g}")
    return value


def read_parameters(path):
    """Parameter file of the model: one 'name value' pair a line in SI units, '#' starts a comment."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{path}: {error}") from error
    values = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#")[0].strip()
        if not line:
            continue
        found = _LINE.match(line)
        if not found:
            raise ModelError(f"{path}:{number}: not a 'name value' line: {raw!r}")
        name, value = found.groups()
        if name in values:
            raise ModelError(f"{path}:{number}: {name} given twice")
        try:
            number_value = float(value)
        except ValueError as error:
            raise ModelError(f"{path}:{number}: {name} is not a number: {value!r}") from error
        values[name] = _finite(f"{path}:{number}: {name}", number_value)
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise ModelError(f"{path}: missing " + " ".join(missing))
    return values


def write_parameters(path, values, comment=""):
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise ModelError("missing " + " ".join(missing))
    lines = [f"# {line}" for line in comment.splitlines()]
    lines += [f"{key} {_finite(key, values[key]):.9g}" for key in KEYS]
    Path(path).write_text("\n".join(lines) + "\n")


def linear_drift(values, per_degree, temperatures):
    """Band table keys at the temperatures of SIDES from the table at values['temperature'] and one drift per degree.

    Only for parameter files written by hand, where the drift is an estimate; the model bench measures every table."""
    temperature = _finite("temperature", values["temperature"])
    table = {}
    for side, at in zip(SIDES, temperatures):
        table[f"t_{side}"] = float(at)
        for end in TABLE_POINTS:
            for band in range(16):
                table[f"f_{end}_{side}_{band}"] = values[f"f_{end}_{band}"] * (1 + per_degree * (at - temperature))
    return table


def table_volts(values):
    """Control voltages of the band tables, in rising order."""
    volts = [_finite(f"v{end}", values[f"v{end}"]) for end in TABLE_POINTS]
    if not all(low < high for low, high in zip(volts, volts[1:])):
        raise ModelError("the band tables' control voltages must rise")
    return volts


def band_frequency(values, band, volts, temperature):
    """Oscillator frequency of the model: piecewise linear in volts through the table points (vlo, vmid,
    vhi), the end segments continued beyond them, and linear in temperature between the measured tables
    (the corner's and those of SIDES) and beyond the outer two."""
    points = {values["temperature"]: [values[f"f_{end}_{band}"] for end in TABLE_POINTS]}
    for side in SIDES:
        points.setdefault(values[f"t_{side}"], [values[f"f_{end}_{side}_{band}"] for end in TABLE_POINTS])
    if len(points) < 2:
        raise ModelError("fewer than two temperatures in the band tables")
    at = sorted(points)
    k = 0
    while k < len(at) - 2 and temperature > at[k + 1]:
        k += 1
    share = (temperature - at[k]) / (at[k + 1] - at[k])
    frequencies = [low + (high - low) * share for low, high in zip(points[at[k]], points[at[k + 1]])]
    table = table_volts(values)
    v = min(max(volts, 0.0), values["vdd"])
    j = 0
    while j < len(table) - 2 and v > table[j + 1]:
        j += 1
    ratio = (v - table[j]) / (table[j + 1] - table[j])
    return frequencies[j] + (frequencies[j + 1] - frequencies[j]) * ratio


def keeper_offset(values, held):
    """Held voltage less ctrl while the keeper drives ctrl in standby, linear between the window ends;
    it is the step of ctrl against C1 when the hold releases."""
    share = (held - values["vlo"]) / (values["vhi"] - values["vlo"])
    return values["keeper_lo"] + (values["keeper_hi"] - values["keeper_lo"]) * share


# loop parameters

@dataclass(frozen=True)
class Loop:
    """Loop at one corner and N; kv is the oscillator gain referred to the divider output (Hz/V).
    rw and cw are a series R-C load on the control node (the detector's window inputs), absent at zero."""
    kv: float
    ip: float
    r: float
    c1: float
    c2: float
    tref: float = 4e-9
    rw: float = 0.0
    cw: float = 0.0

    def __post_init__(self):
        for name in ("kv", "ip", "r", "c1", "tref"):
            _finite(name, getattr(self, name), positive=True)
        if _finite("c2", self.c2) < 0:
            raise ModelError("c2 must not be negative")
        rw, cw = _finite("rw", self.rw), _finite("cw", self.cw)
        if not ((rw == 0 and cw == 0) or (rw > 0 and cw > 0)):
            raise ModelError("rw and cw must both be positive, or both zero")
        if cw > 0 and self.c2 <= 0:
            raise ModelError("a window load needs C2 above zero")

    @property
    def total(self):
        return self.c1 + self.c2 + self.cw


def modes(loop):
    """Decaying modes of the control node after a unit charge on it: ctrl(t) = 1/total + sum of
    weight·exp(rate·t), as (rate, weight) pairs, one for C2 and one more for a window load."""
    if loop.c2 == 0:
        return []
    if loop.cw == 0:
        tau = loop.r * loop.c1 * loop.c2 / (loop.c1 + loop.c2)
        return [(-1 / tau, loop.c1 / (loop.c2 * loop.total))]
    # states: ctrl less held and ctrl less the window input
    coupling = np.array([
        [-(1 / (loop.r * loop.c2) + 1 / (loop.r * loop.c1)), -1 / (loop.rw * loop.c2)],
        [-1 / (loop.r * loop.c2), -(1 / (loop.rw * loop.c2) + 1 / (loop.rw * loop.cw))]])
    rates, vectors = np.linalg.eig(coupling)
    if np.any(np.abs(rates.imag) > 0) or np.any(rates.real >= 0):
        raise ModelError("the filter's modes must be real and decaying")
    start = np.linalg.solve(vectors.real, np.array([1 / loop.c2, 1 / loop.c2]))
    readout = np.array([loop.c1, loop.cw]) @ vectors.real / loop.total
    return [(float(rate), float(weight)) for rate, weight in zip(rates.real, readout * start)]


def alpha(loop):
    """alpha = Kvco·Ip·Tref·R (Discrete-time nonlinear model of the second-order CP-PLL)."""
    return loop.kv * loop.ip * loop.tref * loop.r


def beta(loop):
    """beta = Kvco·Ip·Tref²/(2C), with C the series capacitor C1."""
    return loop.kv * loop.ip * loop.tref ** 2 / (2 * loop.c1)


def loop_from_parameters(values, n, kv_ring):
    """Loop at divide ratio n from a parameter set, with kv_ring the oscillator's own gain (Hz/V)."""
    ip = 0.5 * (values["ip_up"] + values["ip_dn"])
    return Loop(kv=kv_ring / n, ip=ip, r=values["r"], c1=values["c1"], c2=values["c2"], tref=values["tref"],
                rw=values["rw"], cw=values["cw"])


# discrete-time nonlinear map, C2 = 0

def _check_state(p, u, a, b):
    p, u, a, b = (_finite(name, value) for name, value in (("p", p), ("u", u), ("alpha", a), ("beta", b)))
    if a <= 0 or b <= 0:
        raise ModelError("alpha and beta must be positive")
    if not -1 < p < 1:
        raise ModelError(f"p = {p:g} is a cycle slip, outside (-1, 1)")
    if u <= -1:
        raise ModelError(f"u = {u:g} stops the oscillator")
    return p, u, a, b


def overloaded(p, u, a, b):
    """VCO overload of the map: the oscillator's frequency reaches zero during the cycle."""
    return (p > 0 and u < 2 * b * p - 1) or (p < 0 and u < a - 1)


def _pulse(lag, u, a, b):
    """Signed pulse width that follows an idle interval at frequency 1 + u in which the oscillator edge
    is due lag reference periods after the reference edge (lag > 0: the reference leads, UP).

    An UP pulse ends on the oscillator edge, which the pulse itself brings forward through alpha and
    beta. A DN pulse ends on the reference edge, whose time the loop cannot move."""
    if lag <= 0:
        return lag
    remaining = (1 + u) * lag
    linear = 1 + u + a
    return 2 * remaining / (linear + math.sqrt(linear * linear + 4 * b * remaining))


def map_step(p, u, a, b):
    """One reference cycle of the map in (p, u); p is the pulse width over Tref (positive UP) and
    u + 1 the oscillator frequency over the reference frequency after the pulse."""
    p, u, a, b = _check_state(p, u, a, b)
    if overloaded(p, u, a, b):
        raise ModelError(f"the map is overloaded at p = {p:g}, u = {u:g}")
    if p >= 0:
        to_reference = 1 - p
        to_oscillator = 1 / (1 + u)
    else:
        done = (1 + u - a + b * abs(p)) * abs(p)
        if done >= 1:
            raise ModelError(f"the oscillator passes a whole cycle in the DN pulse at p = {p:g}")
        to_reference = 1.0
        to_oscillator = (1 - done) / (1 + u)
    p_next = _pulse(to_oscillator - to_reference, u, a, b)
    u_next = u + 2 * b * p_next
    _check_state(p_next, u_next, a, b)
    return p_next, u_next


def map_step_response(a, b, step, cycles):
    """Pulse widths (over Tref) after the reference of a locked loop moves earlier by step (over Tref)."""
    p = _pulse(step, 0.0, a, b)
    u = 2 * b * p
    widths = [p]
    for _ in range(cycles - 1):
        p, u = map_step(p, u, a, b)
        widths.append(p)
    return np.array(widths)


def fixed_points(a, b, grid=21):
    """Distinct fixed points of the map found by root search from a grid of starts inside the
    map's domain, so that a second fixed point anywhere in it would show."""
    found = []

    def residual(state):
        p, u = state
        try:
            p1, u1 = map_step(p, u, a, b)
        except ModelError:
            return [1.0, 1.0]
        return [p1 - p, u1 - u]

    for p0 in np.linspace(-0.9, 0.9, grid):
        for u0 in np.linspace(-0.5, 0.5, grid):
            solution, _, status, _ = optimize.fsolve(residual, [p0, u0], full_output=True, xtol=1e-13)
            if status != 1 or max(abs(x) for x in residual(solution)) > 1e-10:
                continue
            if not any(abs(solution[0] - q[0]) < 1e-7 and abs(solution[1] - q[1]) < 1e-7 for q in found):
                found.append((float(solution[0]), float(solution[1])))
    return found


def overload_margin(a, b, u_low):
    """Least distance of the band's lowest frequency ratio u_low from the map's overload bounds for
    any pulse within (-1, 1): positive means no overload anywhere over the band."""
    _finite("u_low", u_low)
    return u_low - max(2 * b - 1, a - 1)


# gardner's continuous-time linear model

def gardner_step_response(loop, step, times):
    """Phase error after a phase step in Gardner's averaged model without C2,
    theta_e/theta_ref = s/(s + Kvco·Ip·(R + 1/(C s))) (Gardner, Charge-pump phase-lock loops, 1980, as given in
    the encyclopedia article Charge-pump phase-locked loop, section Continuous-time linear model of the
    second-order CP-PLL and Gardner's conjecture)."""
    gain = loop.kv * loop.ip
    system = signal.lti([1.0, 0.0, 0.0], [1.0, gain * loop.r, gain / loop.c1])
    _, response = signal.step(system, T=np.asarray(times, dtype=float))
    return step * response


def gardner_difference(loop, step, cycles=60):
    """Largest difference of the map's pulse widths and Gardner's error at the reference edges,
    as a share of the step (both signs of step give their own figure)."""
    a, b = alpha(loop), beta(loop)
    widths = map_step_response(a, b, step, cycles) * loop.tref
    times = np.arange(cycles) * loop.tref
    continuous = gardner_step_response(loop, step * loop.tref, times)
    return float(np.max(np.abs(widths - continuous)) / abs(step * loop.tref))


# sampled loop with C2

def open_loop(loop, frequencies):
    """Loop gain of the sampled loop at frequencies (Hz): each pump pulse is a charge impulse and the
    feedback edge is sampled once a reference period, with C2 and any window load at the control node."""
    f = np.asarray(frequencies, dtype=float)
    z_inverse = np.exp(-2j * np.pi * f * loop.tref)
    gain = loop.kv * loop.ip * loop.tref
    step = z_inverse / (1 - z_inverse)
    response = loop.tref / loop.total * z_inverse / (1 - z_inverse) ** 2
    if loop.c2 == 0:
        return gain * (response + loop.r * step)
    for rate, weight in modes(loop):
        decay = math.exp(rate * loop.tref)
        response = response + weight / rate * (decay * z_inverse / (1 - decay * z_inverse) - step)
    return gain * response


def _grid(loop, points=20000):
    return np.geomspace(1e3, 0.5 / loop.tref, points)


def phase_margin(loop):
    """Phase margin (degrees) at the first unity crossing of the sampled loop gain, and that crossing (Hz)."""
    f = _grid(loop)
    magnitude = np.abs(open_loop(loop, f))
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError("the loop gain does not cross unity inside the grid")
    k = below[0]
    crossing = optimize.brentq(lambda x: abs(open_loop(loop, x)) - 1, f[k - 1], f[k], xtol=1e-3)
    return 180.0 + math.degrees(np.angle(open_loop(loop, crossing))), crossing


def bandwidth(loop):
    """Closed-loop -3 dB frequency (Hz): the highest frequency at which |L/(1 + L)| is still 1/sqrt(2)."""
    f = _grid(loop)
    gain = open_loop(loop, f)
    closed = np.abs(gain / (1 + gain))
    above = np.nonzero(closed >= 1 / math.sqrt(2))[0]
    if above.size == 0 or above[-1] == f.size - 1:
        raise ModelError("the closed loop has no -3 dB point inside the grid")
    k = above[-1]

    def excess(x):
        value = open_loop(loop, x)
        return abs(value / (1 + value)) - 1 / math.sqrt(2)

    return optimize.brentq(excess, f[k], f[k + 1], xtol=1e-3)


# control-node clipping

def pulse_peak(loop, width, start, sign=1, ip=None):
    """Control voltage at the end of a pump pulse of width (s) from a settled filter at start (V).

    With C2 the node first charges C2 and then hands over to R and C1, so the peak is at the end of the pulse."""
    _finite("width", width)
    if width < 0:
        raise ModelError("a pulse width must not be negative")
    current = sign * (loop.ip if ip is None else ip)
    if loop.c2 == 0:
        return start + current * (loop.r + width / loop.c1)
    rise = width / loop.total + sum(weight * (math.exp(rate * width) - 1) / rate for rate, weight in modes(loop))
    return start + current * rise


def clipped(loop, width, low, high, ctrl_min, ctrl_max):
    """True when a pulse of width from either window end, in the direction away from the middle,
    takes the control node out of the pump's compliance range."""
    if not ctrl_min < ctrl_max:
        raise ModelError("ctrl_min must lie below ctrl_max")
    return bool(pulse_peak(loop, width, high, 1) > ctrl_max or pulse_peak(loop, width, low, -1) < ctrl_min)


def unclipped_width(loop, low, high, ctrl_min, ctrl_max):
    """Longest pulse (s) that keeps the control node within compliance from both window ends."""
    if not ctrl_min < ctrl_max:
        raise ModelError("ctrl_min must lie below ctrl_max")

    def excess(width):
        return max(pulse_peak(loop, width, high, 1) - ctrl_max, ctrl_min - pulse_peak(loop, width, low, -1))

    if excess(0.0) >= 0:
        return 0.0
    longest = 64 * loop.tref
    if excess(longest) < 0:
        return longest
    return optimize.brentq(excess, 0.0, longest, xtol=1e-15)


# event-driven phase-step response with C2

@dataclass(frozen=True)
class Pump:
    up: float
    dn: float
    delay: float = 0.0
    reset: float = 0.0


class _Filter:
    """Exact response of C1, C2, R, the window load and the oscillator phase to a constant pump current.

    State: C1, ctrl, divided phase, 1, window input."""

    def __init__(self, loop, f_start, v_start):
        if loop.c2 <= 0:
            raise ModelError("the time-domain model needs C2 above zero")
        self.loop = loop
        self.offset = f_start - loop.kv * v_start
        self.cache = {}

    def advance(self, state, current, dt):
        if dt < 0:
            raise ModelError("time runs backwards")
        if dt == 0:
            return state.copy()
        key = (current, dt)
        if key not in self.cache:
            loop = self.loop
            system = np.zeros((5, 5))
            system[0, 0], system[0, 1] = -1 / (loop.r * loop.c1), 1 / (loop.r * loop.c1)
            system[1, 0], system[1, 1] = 1 / (loop.r * loop.c2), -1 / (loop.r * loop.c2)
            system[1, 3] = current / loop.c2
            system[2, 1], system[2, 3] = loop.kv, self.offset
            if loop.cw > 0:
                system[1, 1] -= 1 / (loop.rw * loop.c2)
                system[1, 4] = 1 / (loop.rw * loop.c2)
                system[4, 1], system[4, 4] = 1 / (loop.rw * loop.cw), -1 / (loop.rw * loop.cw)
            self.cache[key] = linalg.expm(system * dt)
            if len(self.cache) > 4096:
                self.cache.clear()
        return self.cache[key] @ state


def step_response(loop, pump, offset, cycles, v_start, f_start):
    """Offsets of feedback from reference edges (s, positive: feedback late) over cycles reference periods.

    The loop starts settled at v_start with its divided frequency f_start, and the first feedback edge
    comes offset after the first reference edge. The detector sets UP delay after a reference edge and
    DN delay after a feedback edge, and clears both reset after the later of the two."""
    model = _Filter(loop, f_start, v_start)
    first = loop.tref
    state = np.array([v_start, v_start, -f_start * (first + offset), 1.0, v_start])
    time = 0.0
    up = dn = False
    target = 0.0
    reference = [first + k * loop.tref for k in range(cycles)]
    feedback = []
    pending = sorted([(t + pump.delay, "up") for t in reference])
    clear = None
    stop = reference[-1] + 0.75 * loop.tref

    while time < stop:
        current = (pump.up if up else 0.0) - (pump.dn if dn else 0.0)
        events = [t for t, _ in pending[:1]] + ([clear] if clear is not None else []) + [stop]
        next_time = min(events)
        ahead = model.advance(state, current, next_time - time)
        if ahead[2] >= target:
            edge = optimize.brentq(lambda t: model.advance(state, current, t - time)[2] - target, time, next_time,
                                   xtol=1e-16, rtol=1e-14)
            state = model.advance(state, current, edge - time)
            time = edge
            feedback.append(edge)
            target += 1.0
            pending = sorted(pending + [(edge + pump.delay, "dn")])
            continue
        state, time = ahead, next_time
        if clear is not None and time >= clear:
            up = dn = False
            clear = None
        while pending and pending[0][0] <= time:
            _, which = pending.pop(0)
            if which == "up":
                up = True
            else:
                dn = True
            if up and dn and clear is None:
                clear = time + pump.reset

    if len(feedback) < cycles:
        raise ModelError(f"the model gave {len(feedback)} feedback edges for {cycles} reference edges")
    return np.array(feedback[:cycles]) - np.array(reference)


def start_voltage(loop, pump, offset, first_period, v_guess, f_guess, span=0.2):
    """Control voltage at which the model's first feedback period equals first_period, so the model
    starts at the frequency the transistor run shows in its first reference period."""
    _finite("first_period", first_period, positive=True)

    def error(v):
        f = f_guess + loop.kv * (v - v_guess)
        offsets = step_response(loop, pump, offset, 2, v, f)
        return (offsets[1] - offsets[0] + loop.tref) - first_period

    low, high = v_guess - span, v_guess + span
    if error(low) * error(high) > 0:
        raise ModelError("no start voltage within the span gives the first period")
    return optimize.brentq(error, low, high, xtol=1e-9)


def agreement_pct(measured, modelled, step):
    """Largest difference of two phase-error trajectories, as a percentage of the step."""
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if measured.ndim != 1 or measured.shape != modelled.shape or measured.size < 2:
        raise ModelError("the trajectories must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled))):
        raise ModelError("a trajectory point is not finite")
    _finite("step", step)
    if step == 0:
        raise ModelError("the step must not be zero")
    return 100.0 * float(np.max(np.abs(measured - modelled))) / abs(step)
