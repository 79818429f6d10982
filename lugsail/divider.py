import numpy as np

from .measure import MeasureError, edge_train


def interval_counts(clock_rises, out_rises, start, stop):
    """Clock rises in each interval between successive output rises that lie within [start, stop]."""
    clock_rises = edge_train(clock_rises, "clock rises")
    out_rises = edge_train(out_rises, "output rises")
    if not start < stop:
        raise MeasureError("the span must end after it starts")
    inside = out_rises[(out_rises >= start) & (out_rises <= stop)]
    if inside.size < 2:
        return np.array([], dtype=int)
    return np.diff(np.searchsorted(clock_rises, inside))


def divides(clock_rises, out_rises, start, stop, ratio, least):
    """True when at least least intervals lie within the span and every one holds exactly ratio clock rises."""
    if ratio < 1 or least < 1:
        raise MeasureError("ratio and least must be positive")
    counts = interval_counts(clock_rises, out_rises, start, stop)
    return bool(counts.size >= least and np.all(counts == ratio))


def highest_passing(frequencies, passed):
    """Highest frequency up to which every frequency of the sweep passed, or 0 when the lowest failed."""
    frequencies = np.asarray(frequencies, dtype=float)
    passed = np.asarray(passed, dtype=bool)
    if frequencies.ndim != 1 or frequencies.size == 0 or frequencies.shape != passed.shape:
        raise MeasureError("one result is needed for each frequency")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise MeasureError("frequencies must be finite and positive")
    if np.unique(frequencies).size != frequencies.size:
        raise MeasureError("a frequency is repeated")
    order = np.argsort(frequencies)
    best = 0.0
    for index in order:
        if not passed[index]:
            break
        best = float(frequencies[index])
    return best


def clocks_to_first(clock_rises, out_rises, at):
    """Clock rises from at up to the first output rise after it; None when the output never rises."""
    clock_rises = edge_train(clock_rises, "clock rises")
    out_rises = edge_train(out_rises, "output rises")
    after = out_rises[out_rises > at]
    if after.size == 0:
        return None
    return int(np.count_nonzero((clock_rises > at) & (clock_rises < after[0])))


def next_falling_edge(time, period, origin=0.0):
    """The first reference falling edge after time, with rising edges at origin + k * period. A time within
    a picosecond of a falling edge takes the edge a period later."""
    if not period > 0 or not np.isfinite(time) or not np.isfinite(origin):
        raise MeasureError("time, origin and period must be finite, and the period positive")
    edges = np.floor((time - origin) / period - 0.5 + 1e-12 / period) + 1
    return float(origin + (edges + 0.5) * period)


def restart_timing(release, fb_rises, fb_falls, period, origin=0.0):
    """(first rise, first fall, error) after the divider's release: the first feedback rise and fall after
    it, in seconds from the release, and the first fall less the next reference falling edge after the
    release (next_falling_edge)."""
    due = next_falling_edge(release, period, origin)
    fb_rises = edge_train(fb_rises, "feedback rises")
    fb_falls = edge_train(fb_falls, "feedback falls")
    rises, falls = fb_rises[fb_rises > release], fb_falls[fb_falls > release]
    if rises.size == 0 or falls.size == 0:
        raise MeasureError("the divider gave no feedback rise or no fall after its release")
    return float(rises[0] - release), float(falls[0] - release), float(falls[0] - due)
