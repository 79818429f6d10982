import numpy as np

from .measure import MeasureError, edge_train

PHASES = 8


def window(edges, start, periods):
    """Times and phase numbers of the first periods * 8 + 1 edges of the eight phases at or after start.

    The phases must take turns p0, p1, ... p7 with one edge each a period, so a missing edge, an extra
    crossing or two phases swapped is an error and not a spacing."""
    if len(edges) != PHASES:
        raise MeasureError(f"{len(edges)} edge trains, not {PHASES}")
    if periods < 1 or int(periods) != periods:
        raise MeasureError(f"periods must be a positive whole number, not {periods}")
    merged = []
    for phase, train in enumerate(edges):
        train = edge_train(train, f"phase {phase}")
        merged += [(time, phase) for time in train[train >= start]]
    merged.sort()
    count = periods * PHASES + 1
    if len(merged) < count:
        raise MeasureError(f"{len(merged)} phase edges after {start:.4g} s, {count} needed")
    times = np.array([time for time, _ in merged[:count]])
    order = np.array([phase for _, phase in merged[:count]])
    if np.any(np.mod(np.diff(order), PHASES) != 1):
        raise MeasureError(f"phases out of turn after {start:.4g} s: {order.tolist()}")
    return times, order


def spacing(edges, start, periods):
    """Spacing error of each interval (s), index k for p(k) to p(k+1) and 7 for p7 to p0: its mean over
    the periods less an eighth of the mean period. Also the mean period (s) and the largest change of
    any interval from its first period to its last (s), which shows whether the run had settled."""
    times, order = window(edges, start, periods)
    intervals = np.diff(times)
    period = (times[-1] - times[0]) / periods
    errors = np.zeros(PHASES)
    drift = 0.0
    for phase in range(PHASES):
        own = intervals[order[:-1] == phase]
        errors[phase] = own.mean() - period / PHASES
        drift = max(drift, abs(own[-1] - own[0]))
    return errors, period, float(drift)


def worst(errors):
    """Index and signed value of the error of largest size."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise MeasureError("errors must be a finite list of one or more")
    index = int(np.argmax(np.abs(errors)))
    return index, float(errors[index])


def worst_case(cases):
    """The (key, error) pair of largest error size from a list of such pairs."""
    cases = list(cases)
    if not cases:
        raise MeasureError("no case to pick from")
    index, _ = worst([error for _, error in cases])
    return cases[index]
