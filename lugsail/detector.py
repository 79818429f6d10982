import numpy as np

from .measure import MeasureError, edge_train

FIELDS = ("reference", "feedback", "up_rise", "up_fall", "dn_rise", "dn_fall")


def cycles(reference, feedback, up_rise, up_fall, dn_rise, dn_fall, period):
    """The detector's edges sorted into reference cycles.

    Each falling reference edge owns the span from half a period before it to half a period after it.
    That span must hold exactly one falling feedback edge, one UP pulse and one DN pulse (rise, then
    fall), so a missing, doubled or reversed edge fails rather than pairing with a neighbour."""
    trains = {name: edge_train(edges, name) for name, edges in zip(
        FIELDS, (reference, feedback, up_rise, up_fall, dn_rise, dn_fall))}
    if period <= 0:
        raise MeasureError("the period must be positive")
    if trains["reference"].size == 0:
        raise MeasureError("no reference edge")
    if np.any(np.diff(trains["reference"]) < 0.5 * period):
        raise MeasureError("reference edges closer than half a period")
    rows = []
    for edge in trains["reference"]:
        row = [edge]
        for name in FIELDS[1:]:
            inside = trains[name][np.abs(trains[name] - edge) < 0.5 * period]
            if inside.size != 1:
                raise MeasureError(f"{inside.size} {name.replace('_', ' ')} edges in the cycle of the reference edge at {edge:.4e} s")
            row.append(inside[0])
        if row[3] <= row[2] or row[5] <= row[4]:
            raise MeasureError(f"an UP or DN pulse ends before it starts in the cycle at {edge:.4e} s")
        rows.append(row)
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(FIELDS)}


def delays(table):
    """Reference edge to UP rise and feedback edge to DN rise, for each cycle."""
    return table["up_rise"] - table["reference"], table["dn_rise"] - table["feedback"]


def skews(table):
    """UP delay less DN delay, each from its own input edge (positive: UP slower)."""
    up, dn = delays(table)
    return up - dn


def overlaps(table):
    """Time both UP and DN are high in each cycle; the reset delay at zero phase error."""
    return np.minimum(table["up_fall"], table["dn_fall"]) - np.maximum(table["up_rise"], table["dn_rise"])


def net_widths(table):
    """UP width less DN width, the pump's net on time, for each cycle."""
    return (table["up_fall"] - table["up_rise"]) - (table["dn_fall"] - table["dn_rise"])


def gains(errors, net):
    """Net width against phase error, measured from the net width at zero error.

    errors are the phase errors applied (positive: reference first), one for each cycle, and at least
    one of them zero. A dead zone gives a gain near zero at the small errors, and swapped outputs a
    negative one."""
    errors = np.asarray(errors, dtype=float)
    net = np.asarray(net, dtype=float)
    if errors.shape != net.shape or errors.ndim != 1:
        raise MeasureError("one net width is needed for each phase error")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(net))):
        raise MeasureError("a phase error or a width is not finite")
    zero = errors == 0
    if not np.any(zero) or np.all(zero):
        raise MeasureError("gains need cycles at zero error and cycles away from it")
    offset = float(np.mean(net[zero]))
    return (net[~zero] - offset) / errors[~zero], errors[~zero]


def levels_in(t, value, start, stop):
    """Least and greatest value of a sampled wave over [start, stop]."""
    t = np.asarray(t, dtype=float)
    value = np.asarray(value, dtype=float)
    if t.ndim != 1 or t.shape != value.shape or t.size < 2 or not np.all(np.isfinite(value)):
        raise MeasureError("time and value must be equal finite arrays")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the wave")
    inside = (t > start) & (t < stop)
    ends = np.interp([start, stop], t, value)
    points = np.concatenate((ends, value[inside]))
    return float(points.min()), float(points.max())


def held(t, wide, windows, level):
    """For each (start, stop) window, whether wide stayed above level throughout and whether it stayed below."""
    if not windows:
        raise MeasureError("no window")
    high, low = [], []
    for start, stop in windows:
        least, greatest = levels_in(t, wide, start, stop)
        high.append(least > level)
        low.append(greatest < level)
    return np.array(high), np.array(low)


def wide_wrong(widths, held_high, held_low, long, short):
    """Cycles whose pulse was long (long or more) and after which wide was not held high, or short
    (short or less) and after which it was not held low. Pulses between the two may do either."""
    widths = np.asarray(widths, dtype=float)
    held_high = np.asarray(held_high, dtype=bool)
    held_low = np.asarray(held_low, dtype=bool)
    if widths.ndim != 1 or widths.size == 0 or widths.shape != held_high.shape or widths.shape != held_low.shape:
        raise MeasureError("one width and one pair of levels are needed for each cycle")
    if not np.all(np.isfinite(widths)) or not 0 < short < long:
        raise MeasureError("widths must be finite and short must lie below long")
    wrong = ((widths >= long) & ~held_high) | ((widths <= short) & ~held_low)
    return [int(index) for index in np.nonzero(wrong)[0]]
