import numpy as np

from .measure import MeasureError, crossings

CODES = 32
PHASES = 8
CENTRE = 0.5


def gray_order(count=CODES):
    """Codes in Gray order, so each step changes one trim bit and the wide bits change least often."""
    return [index ^ (index >> 1) for index in range(count)]


def changed_bit(before, after):
    """The one bit in which two neighbouring Gray codes differ."""
    difference = before ^ after
    if difference == 0 or difference & (difference - 1):
        raise MeasureError(f"codes {before} and {after} do not differ in exactly one bit")
    return difference.bit_length() - 1


def period_duty(t, v, level, start, stop):
    """Duty and mean voltage over the whole periods (rise to rise) that lie in [start, stop).

    Each period must hold exactly one falling crossing, and the periods must agree within 5 %. The mean voltage is what an RC average of
    the output settles to, so it is what the detector compares against half supply."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("a sample is not finite")
    if not start < stop:
        raise MeasureError("the window is empty")
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    rises = rises[(rises >= start) & (rises < stop)]
    if rises.size < 2:
        raise MeasureError(f"no whole period between {start:.4g} and {stop:.4g} s")
    periods = np.diff(rises)
    if np.ptp(periods) > 0.05 * np.mean(periods):
        raise MeasureError(f"the periods from {start:.4g} s are not steady, a runt or a missed edge")
    shares = []
    for first, second in zip(rises, rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges in the period from {first:.4g} s")
        shares.append((inside[0] - first) / (second - first))
    inside = (t > rises[0]) & (t < rises[-1])
    grid = np.concatenate([[rises[0]], t[inside], [rises[-1]]])
    values = np.concatenate([[level], v[inside], [level]])
    mean = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (rises[-1] - rises[0]))
    return float(np.mean(shares)), mean


def farthest(duties, centre=CENTRE):
    """Lowest duty, highest duty, and whichever of the two lies farther from centre."""
    values = np.asarray(duties, dtype=float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no duty, or a duty that is not finite")
    low, high = float(values.min()), float(values.max())
    return low, high, (low if centre - low > high - centre else high)


class TripSearch:
    """Bisection for the place where a comparator's decision turns high among a set of input levels.

    The comparator reads each level against the same threshold, so its decision rises monotonically
    with the level, and the decision at a level lying between two decided levels of the same answer
    is that answer. Each query asks the comparator on one level; after about log2(n + 1) queries
    every level has a decision. The boundary is the count of levels that decide low."""

    def __init__(self, levels):
        self.levels = np.asarray(levels, dtype=float)
        if self.levels.ndim != 1 or self.levels.size == 0 or not np.all(np.isfinite(self.levels)):
            raise MeasureError("the search needs one or more finite levels")
        self.order = np.argsort(self.levels, kind="stable")
        self.low, self.high = 0, self.levels.size
        self.asked = {}

    @property
    def done(self):
        return self.low >= self.high

    def query(self):
        """Index (into levels) of the next level to decide, or None when the search is done."""
        if self.done:
            return None
        return int(self.order[(self.low + self.high) // 2])

    def record(self, index, decision):
        if index != self.query():
            raise MeasureError(f"level {index} was not the one asked for")
        if not isinstance(decision, (bool, np.bool_)):
            raise MeasureError("a decision must be true or false")
        self.asked[index] = decision
        position = (self.low + self.high) // 2
        if decision:
            self.high = position
        else:
            self.low = position + 1

    def decisions(self):
        """Decision for every level, true above the boundary."""
        if not self.done:
            raise MeasureError("the search has not finished")
        result = np.zeros(self.levels.size, dtype=bool)
        result[self.order[self.low:]] = True
        for index, decision in self.asked.items():
            if bool(result[index]) != decision:
                raise MeasureError("the decisions do not rise with the level")
        return result


def decision_table(levels, decide):
    """Decisions keyed (phase, code, chop) as the trim logic takes them.

    levels[phase][code] is the mean output voltage; decide(queries) takes a list of (phase, chop, code)
    and returns the comparator's decision for each, so a whole round of queries can go to one run."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (PHASES, CODES):
        raise MeasureError(f"levels must be {PHASES} phases by {CODES} codes, not {levels.shape}")
    searches = {(phase, chop): TripSearch(levels[phase]) for phase in range(PHASES) for chop in (0, 1)}
    rounds = 0
    while not all(search.done for search in searches.values()):
        rounds += 1
        if rounds > 2 * CODES:
            raise MeasureError("the trip searches did not finish")
        queries = [(phase, chop, search.query()) for (phase, chop), search in searches.items() if not search.done]
        answers = decide(queries)
        if len(answers) != len(queries):
            raise MeasureError("not one decision for every query")
        for (phase, chop, code), answer in zip(queries, answers):
            searches[(phase, chop)].record(code, answer)
    table = {}
    for (phase, chop), search in searches.items():
        for code, decision in enumerate(search.decisions()):
            table[(phase, code, chop)] = bool(decision)
    return table, rounds


def trip_level(levels, decisions):
    """Midpoint between the highest level that decides low and the lowest that decides high, or None
    when every level decides the same way."""
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if levels.shape != decisions.shape or levels.size == 0:
        raise MeasureError("one decision for every level")
    low, high = levels[~decisions], levels[decisions]
    if low.size == 0 or high.size == 0:
        return None
    if low.max() > high.min():
        raise MeasureError("the decisions do not rise with the level")
    return 0.5 * (float(low.max()) + float(high.min()))


def code_steps(duties):
    """Largest duty change between neighbouring codes, and the count of steps that go against the
    trim's sense (a higher code must lower the duty)."""
    values = np.asarray(duties, dtype=float)
    if values.shape != (CODES,) or not np.all(np.isfinite(values)):
        raise MeasureError(f"a trim curve needs {CODES} finite duties")
    steps = np.diff(values)
    return float(np.max(np.abs(steps))), int(np.count_nonzero(steps > 0))
