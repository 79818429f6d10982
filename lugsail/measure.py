import re

import numpy as np


class MeasureError(ValueError):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names")
    rows = lines[1:]
    if any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: ragged rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def check_wave(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("a sample is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise strictly")
    return t, v


def crossings(t, v, level, edge):
    """Times at which v crosses level, linearly interpolated; edge is 'rise' or 'fall'."""
    t, v = check_wave(t, v)
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def edge_train(edges, name="edges"):
    """A train of edge times as an array, refused when a time is not finite or the times do not rise."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name}: a time is not finite")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} must rise strictly")
    return edges


def frequency(edges, skip=0):
    """Mean frequency from a train of same-sense edge times, leaving out the first skip edges."""
    edges = edge_train(edges)[skip:]
    if edges.size < 2:
        raise MeasureError("fewer than two edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_offsets(reference, feedback):
    """Offset of the feedback edge from each reference edge (positive: feedback late).

    Each reference edge owns the time from halfway after the edge before it to halfway before the
    edge after it (half the mean period at either end). That span must hold exactly one feedback edge,
    so a missing feedback edge, or two within one reference period, is an error and not an offset."""
    reference = edge_train(reference, "reference")
    feedback = edge_train(feedback, "feedback")
    if reference.size < 2 or feedback.size < 1:
        raise MeasureError("too few edges")
    half = 0.5 * np.mean(np.diff(reference))
    bounds = np.concatenate(([reference[0] - half], 0.5 * (reference[1:] + reference[:-1]), [reference[-1] + half]))
    slots = np.searchsorted(feedback, bounds)
    for ref, first, last in zip(reference, slots[:-1], slots[1:]):
        if last - first != 1:
            raise MeasureError(f"{last - first} feedback edges in the period of the reference edge at {ref:.4e} s")
    return feedback[slots[:-1]] - reference


def static_phase_error(offsets, cycles=16):
    """Magnitude of the mean offset over the last cycles, so an early feedback counts as much as a late one."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < cycles:
        raise MeasureError(f"fewer than {cycles} offsets")
    return abs(float(np.mean(offsets[-cycles:])))


def counts_agree(reference, feedback, start, stop):
    """True when reference and feedback show the same number of edges in [start, stop)."""
    reference = edge_train(reference, "reference")
    feedback = edge_train(feedback, "feedback")
    inside = lambda edges: int(np.count_nonzero((edges >= start) & (edges < stop)))
    return inside(reference) == inside(feedback) and inside(reference) > 0


def locked(reference, feedback, offset_limit, cycles=16, peak_to_peak=2e-12):
    """Lock over the last cycles reference edges: equal counts, a mean offset within offset_limit and a phase
    error that moves less than peak_to_peak. A loop left open keeps its start offset steady, so steadiness
    alone does not show lock."""
    reference = edge_train(reference, "reference")
    feedback = edge_train(feedback, "feedback")
    if reference.size < cycles + 1:
        raise MeasureError(f"fewer than {cycles + 1} reference edges")
    period = np.mean(np.diff(reference[-cycles - 1:]))
    start = reference[-cycles - 1] + 0.5 * period
    stop = reference[-1] + 0.5 * period
    if not counts_agree(reference, feedback, start, stop):
        return False
    try:
        offsets = phase_offsets(reference[-cycles:], feedback)
    except MeasureError:
        return False
    return float(np.ptp(offsets)) < peak_to_peak and abs(float(np.mean(offsets))) <= offset_limit


def edges_between(edges, marks):
    """Number of edges between each pair of successive marks."""
    edges = edge_train(edges)
    marks = edge_train(marks, "marks")
    if marks.size < 2:
        raise MeasureError("fewer than two marks")
    return np.diff(np.searchsorted(edges, marks))


def average_power(t, current, vdd, start, stop):
    """Power drawn from a supply whose source current is current (ngspice sign: negative when it delivers)."""
    t, current = check_wave(t, current)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError("averaging window outside the wave")
    inside = (t >= start) & (t <= stop)
    tt = np.concatenate(([start], t[inside], [stop]))
    ii = np.interp(tt, t, current)
    return -vdd * float(np.trapezoid(ii, tt)) / (stop - start)


def slope(x, y):
    """Least-squares slope of y against x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 2 or x.shape != y.shape or np.ptp(x) == 0:
        raise MeasureError("slope needs two distinct points")
    return float(np.polyfit(x, y, 1)[0])


def overlap_pct(spans):
    """Least overlap of adjacent bands as a percentage of the slower band's span.

    spans is a list of (low, high) frequencies, one per band in band order. The bank must rise with the
    band code, because the band search assumes it, so a band below the one before it is an error."""
    if len(spans) < 2:
        raise MeasureError("fewer than two bands")
    spans = np.asarray(spans, dtype=float)
    if spans.ndim != 2 or spans.shape[1] != 2 or not np.all(np.isfinite(spans)):
        raise MeasureError("spans must be finite (low, high) pairs")
    if np.any(spans[:, 1] <= spans[:, 0]):
        raise MeasureError("a band's span is not positive")
    for band in range(1, len(spans)):
        if spans[band, 0] <= spans[band - 1, 0] or spans[band, 1] <= spans[band - 1, 1]:
            raise MeasureError(f"band {band} does not lie above band {band - 1}")
    slower, faster = spans[:-1], spans[1:]
    shares = 100.0 * (slower[:, 1] - faster[:, 0]) / (slower[:, 1] - slower[:, 0])
    return float(shares.min())


def kv_n(f_low, f_low_step, f_high_step, f_high, window, step, n):
    """Oscillator gain referred to the divider output (Hz/V) at both ends of the control window.

    Each end's gain is the frequency difference over step inside the window: f_low at window[0] and
    f_low_step at window[0] + step, f_high_step at window[1] - step and f_high at window[1]."""
    low, high = window
    values = np.array([f_low, f_low_step, f_high_step, f_high], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("frequencies must be finite and positive")
    if not (step > 0 and low + step <= high - step):
        raise MeasureError("step must be positive and leave both slopes inside the window")
    if n <= 0:
        raise MeasureError("the divide ratio must be positive")
    return (f_low_step - f_low) / step / n, (f_high - f_high_step) / step / n


def tuning_fit(volts, frequencies, target, v0=0.35, low=0.0, high=0.7):
    """Quadratic fit of frequency against control voltage about v0, and the voltage nearest v0 that gives target."""
    volts = np.asarray(volts, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if volts.size < 3 or volts.shape != frequencies.shape:
        raise MeasureError("a tuning fit needs three points or more")
    k2, k1, f0 = np.polyfit(volts - v0, frequencies, 2)
    roots = np.roots([k2, k1, f0 - target]) if k2 != 0 else np.array([(target - f0) / k1])
    inside = [root.real + v0 for root in np.atleast_1d(roots) if abs(root.imag) < 1e-12 and low <= root.real + v0 <= high]
    if not inside:
        raise MeasureError(f"no control voltage between {low} and {high} V gives {target:.4g} Hz")
    return float(f0), float(k1), float(k2), min(inside, key=lambda v: abs(v - v0))


def correction_right(offsets, ctrl):
    """True when a late feedback (positive offset) raised the control voltage, an early one lowered it,
    and the offset shrank over the run."""
    offsets = np.asarray(offsets, dtype=float)
    ctrl = np.asarray(ctrl, dtype=float)
    if offsets.size < 2 or offsets.shape != ctrl.shape:
        raise MeasureError("offsets and control samples must be equal and two or more")
    if offsets[0] == 0:
        raise MeasureError("a run that starts with no offset shows no correction")
    return bool(abs(offsets[-1]) < abs(offsets[0]) and np.sign(ctrl[-1] - ctrl[0]) == np.sign(offsets[0]))


def printed_value(log, name):
    """The one value ngspice printed as 'name = value' in log."""
    pattern = re.compile(r"^\s*" + re.escape(name) + r"\s*=\s*(\S+)\s*$", re.M | re.I)
    found = pattern.findall(log)
    if len(found) != 1:
        raise MeasureError(f"{name} printed {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError as error:
        raise MeasureError(f"{name} = {found[0]} is not a number") from error
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def settle_time(t, inside, begin):
    """Time from begin to the last entry of inside, which must then hold to the end of the wave."""
    t = np.asarray(t, dtype=float)
    inside = np.asarray(inside, dtype=bool)
    if t.ndim != 1 or t.shape != inside.shape or t.size < 2:
        raise MeasureError("time and flags must be equal one-dimensional arrays of two points or more")
    if not t[0] <= begin < t[-1]:
        raise MeasureError("begin lies outside the wave")
    if not inside[-1]:
        raise MeasureError("not settled at the end of the wave")
    outside = np.nonzero(~inside)[0]
    settled = t[0] if outside.size == 0 else t[outside[-1] + 1]
    return max(settled - begin, 0.0)


def within(low, high, centre, share):
    """True when both low and high lie within share of centre."""
    if not (np.isfinite(low) and np.isfinite(high) and np.isfinite(centre)) or centre == 0 or share <= 0:
        raise MeasureError("a range check needs finite values, a centre other than zero and a positive share")
    if low > high:
        raise MeasureError("low lies above high")
    return bool(abs(low - centre) <= share * abs(centre) and abs(high - centre) <= share * abs(centre))


def charge_right(offsets, held, current, capacitance, share=0.5):
    """True when the filter voltage moved by at least share of what the pump current should have put on
    capacitance over the pulses before the last sample, and in the same direction.

    held[k] is sampled after the pulse of offsets[k - 1] and before that of offsets[k], so a dead pump, or a
    ring that drifts toward the reference on its own, leaves held short of the expected step."""
    offsets = np.asarray(offsets, dtype=float)
    held = np.asarray(held, dtype=float)
    if offsets.size < 2 or offsets.shape != held.shape:
        raise MeasureError("offsets and filter samples must be equal and two or more")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(held))):
        raise MeasureError("an offset or a filter sample is not finite")
    if current <= 0 or capacitance <= 0 or not 0 < share <= 1:
        raise MeasureError("current and capacitance must be positive and share within (0, 1]")
    expected = current * float(np.sum(offsets[:-1])) / capacitance
    if expected == 0:
        raise MeasureError("the offsets add to no charge")
    moved = float(held[-1] - held[0])
    return bool(moved / expected >= share)


def free_run_offsets(reference, feedback, tap, ratio):
    """Offsets at every reference edge of a pump-off run that stopped after a few reference periods.

    The run's own feedback edges are kept, and the edges after its last are placed one feedback period
    apart, the period being the last ratio tap periods of the run, which hold each state of the divider once."""
    reference = edge_train(reference, "reference")
    feedback = edge_train(feedback, "feedback")
    tap = edge_train(tap, "tap")
    if reference.size < 2 or feedback.size < 1:
        raise MeasureError("too few edges")
    if tap.size < ratio + 1:
        raise MeasureError(f"fewer than {ratio} tap periods in the free run")
    if tap[-1 - ratio] < feedback[0]:
        raise MeasureError("the free run's last feedback period starts before its first feedback edge")
    period = tap[-1] - tap[-1 - ratio]
    count = int(np.ceil((reference[-1] - feedback[-1]) / period)) + 1
    later = feedback[-1] + period * np.arange(1, max(count, 0) + 1)
    return phase_offsets(reference, np.concatenate((feedback, later)))


def below_free_run(reference, offsets, free_reference, free_offsets, tolerance=1e-12):
    """True when the loop's last offset is smaller in size than that of a pump-off free run from the same
    start over the same reference edges, so a ring drifting toward the reference on its own is not
    taken for a correction."""
    reference = edge_train(reference, "reference")
    free_reference = edge_train(free_reference, "free-run reference")
    offsets = np.asarray(offsets, dtype=float)
    free_offsets = np.asarray(free_offsets, dtype=float)
    if not (reference.size == offsets.size == free_reference.size == free_offsets.size) or reference.size < 2:
        raise MeasureError("the loop and the free run must give an offset at each of the same two or more reference edges")
    if np.max(np.abs(reference - free_reference)) > tolerance:
        raise MeasureError("the loop and the free run do not share their reference edges")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(free_offsets))):
        raise MeasureError("an offset is not finite")
    return bool(abs(offsets[-1]) < abs(free_offsets[-1]))
