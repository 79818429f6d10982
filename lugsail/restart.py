import numpy as np

from .measure import MeasureError, edge_train, edges_between

PHASES = 8
RATIOS = (12, 14, 16)


def merged_train(edges, start, stop):
    """Rising edges of the eight phases inside [start, stop), merged in time, as (times, phases)."""
    if len(edges) != PHASES:
        raise MeasureError(f"{len(edges)} phase trains, not {PHASES}")
    if not (np.isfinite(start) and np.isfinite(stop) and start < stop):
        raise MeasureError("the window must be finite and of positive length")
    times = []
    phases = []
    for phase, train in enumerate(edges):
        train = edge_train(train, f"p{phase} edges")
        inside = train[(train >= start) & (train < stop)]
        times.append(inside)
        phases.append(np.full(inside.size, phase))
    times = np.concatenate(times)
    phases = np.concatenate(phases)
    order = np.argsort(times, kind="stable")
    return times[order], phases[order]


def differential(edges, start, stop, spacing=0.5, rounds=2):
    """True when every phase rise inside [start, stop) follows the one before in the order p0, p1, ... p7
    and an eighth of the local period after it, within spacing of that eighth, over rounds periods or more.

    The local period of an edge is the time to the eighth edge after it, so a ring whose frequency is still
    moving with a rising supply is judged against its own period. Evenly ordered phases put p(k+4) half a
    period after p(k); a common-mode ring brings them together and a harmonic mode steps the order by three,
    and a stuck phase leaves a gap in the order, so each of those fails."""
    if not 0 < spacing < 1:
        raise MeasureError("spacing must lie between 0 and 1")
    times, phases = merged_train(edges, start, stop)
    if times.size < rounds * PHASES + 1:
        return False
    if np.any(np.mod(np.diff(phases), PHASES) != 1):
        return False
    if np.any(np.diff(times) <= 0):
        return False
    periods = times[PHASES:] - times[:-PHASES]
    steps = np.diff(times)[: periods.size]
    return bool(np.all(np.abs(steps / (periods / PHASES) - 1) <= spacing))


def start_time(edges, begin, stop, share=0.05):
    """Time from begin to the first p0 rise whose period lies within share of the last p0 period."""
    times, phases = merged_train(edges, begin, stop)
    rises = times[phases == 0]
    if rises.size < 3:
        raise MeasureError("fewer than three p0 rises after the start")
    periods = np.diff(rises)
    settled = np.nonzero(np.abs(periods / periods[-1] - 1) <= share)[0]
    return float(rises[settled[0]] - begin)


def count_right(tap_rises, fb_rises, fb_falls, ratio, start, allowed=0, least=1):
    """Whether the divider counts ratio tap rises in every feedback cycle once it is right, and the cycle in
    which it first is.

    A cycle runs from a feedback edge after start to the next edge of the same sense, so rises and falls each
    give a train of cycles, taken together in the order they end. The first right cycle may come after at
    most allowed wrong ones, at least least cycles must be right, and none may be wrong after the first right
    one. Returns (right, first right cycle or None); a run with no whole cycle is not right."""
    if ratio not in RATIOS:
        raise MeasureError(f"no ratio {ratio}")
    if allowed < 0 or least < 1:
        raise MeasureError("allowed must be zero or more and least one or more")
    if not np.isfinite(start):
        raise MeasureError("start must be finite")
    taps = edge_train(tap_rises, "tap rises")
    ends = []
    counts = []
    for name, edges in (("feedback rises", fb_rises), ("feedback falls", fb_falls)):
        edges = edge_train(edges, name)
        edges = edges[edges > start]
        if edges.size >= 2:
            ends.append(edges[1:])
            counts.append(edges_between(taps, edges))
    if not ends:
        return False, None
    ends = np.concatenate(ends)
    counts = np.concatenate(counts)[np.argsort(ends, kind="stable")]
    right = np.nonzero(counts == ratio)[0]
    if right.size == 0 or right[0] > allowed:
        return False, None
    first = int(right[0])
    if np.any(counts[first:] != ratio) or counts.size - first < least:
        return False, first
    return True, first
