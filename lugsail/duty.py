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


def wave_samples(t, v):
    """Times and samples of one wave as float arrays, checked for shape and finite values."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("one sample of the wave for every time")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("a sample is not finite")
    return t, v


def window_duty(t, v, level, start, period):
    """Duty and mean voltage over the one period [start, start + period) of a settled output.

    The window need not begin at an edge: for a periodic wave any window one period long holds its
    mean, so the period comes from elsewhere (the ring's, measured once). It must hold exactly one
    rising and one falling crossing; the high time is fall less rise when the rise comes first, and
    the period less rise less fall otherwise."""
    t, v = wave_samples(t, v)
    if not (np.isfinite(start) and np.isfinite(period) and period > 0):
        raise MeasureError("the window needs a start and a positive period")
    stop = start + period
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the wave")
    inside = (t > start) & (t < stop)
    if np.count_nonzero(inside) < 8:
        raise MeasureError("too few samples in the window")
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    rises = rises[(rises >= start) & (rises < stop)]
    falls = falls[(falls >= start) & (falls < stop)]
    if rises.size != 1 or falls.size != 1:
        raise MeasureError(f"{rises.size} rising and {falls.size} falling edges in the period from {start:.4g} s")
    if rises[0] < falls[0]:
        share = (falls[0] - rises[0]) / period
    else:
        share = 1.0 - (rises[0] - falls[0]) / period
    grid = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    mean = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / period)
    return float(share), mean


def ring_period(t, waves, level, start):
    """Period from the rising crossings after start of each of waves (the ring's phases), every one
    rising at least twice; the phases must agree within 1 %."""
    periods = []
    for v in waves:
        rises = crossings(np.asarray(t, dtype=float), np.asarray(v, dtype=float), level, "rise")
        rises = rises[rises >= start]
        if rises.size < 2:
            raise MeasureError(f"a phase rises {rises.size} times after {start:.4g} s")
        periods.append((rises[-1] - rises[0]) / (rises.size - 1))
    if not periods:
        raise MeasureError("no phase to time")
    periods = np.asarray(periods)
    if np.ptp(periods) > 0.01 * np.mean(periods):
        raise MeasureError("the phases do not run at one period")
    return float(np.mean(periods))


def restart_presets(before, after, bits=5):
    """What a restart from a settled state at code before sets so as to stand at code after at once.

    Only the bits that change are touched. The gate of such a bit is set to the voltage that the gate
    of another bit already at its new level holds (the 10 kOhm gate lines sit a little off the rails,
    pumped by the switches they drive), or to the rail itself (1 or 0, in units of the supply) when no
    bit was at that level. A bit going low hangs its pmos-switched cap (highN) on n4, parked since it
    was last hung, so that cap is set to the voltage of a cap already hung, which follows n4 as it
    will; a bit going high parks its cap, which needs nothing. Returns (rails, copies, unmatched):
    rails maps a gate without such a neighbour to its level, copies maps a node (gateN, highN) to the
    node whose voltage it takes, and unmatched counts the gates and caps that found none."""
    for code in (before, after):
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < (1 << bits):
            raise MeasureError(f"code {code!r} is not 0 to {(1 << bits) - 1}")
    rails, copies, unmatched = {}, {}, 0
    for bit in range(bits):
        was, now = (before >> bit) & 1, (after >> bit) & 1
        if was == now:
            continue
        donors = [other for other in range(bits) if other != bit and (before >> other) & 1 == now]
        if donors:
            copies[f"gate{bit}"] = f"gate{donors[0]}"
            if not now:
                copies[f"high{bit}"] = f"high{donors[0]}"
        else:
            rails[bit] = now
            unmatched += 1 if now else 2
    return rails, copies, unmatched


def farthest_row(rows, centre=CENTRE):
    """The row (a tuple whose first entry is a duty) whose duty lies farthest from centre; on a tie
    the first such row."""
    rows = list(rows)
    if not rows:
        raise MeasureError("no row to choose from")
    values = [row[0] for row in rows]
    farthest(values, centre)
    return max(rows, key=lambda row: abs(row[0] - centre))


def settled_window(t, v, level, start, period, tolerance, stop=None):
    """Duty and mean voltage of an output read where it has settled, and the start of that reading.

    Windows one period long are read from start on in steps of a quarter period. Two windows a
    quarter period apart differ only by the edges in the quarter between them, so a pair counts only
    when that quarter holds an edge. The reading is the first window that ends a run of agreeing pairs,
    with no pair that disagrees between, which has compared a rising and a falling edge; agreeing means
    mean voltages within tolerance (volts) and duties within tolerance over the swing of the wave. A
    window that cannot be read (a runt, a missed edge) starts the run again. Returns None when no
    reading ends by stop (the end of the wave when not given)."""
    t, v = wave_samples(t, v)
    if not (np.isfinite(start) and np.isfinite(period) and period > 0 and np.isfinite(tolerance) and tolerance > 0):
        raise MeasureError("the reading needs a start, a positive period and a positive tolerance")
    if start < t[0]:
        raise MeasureError(f"the reading starts at {start:.4g} s, before the wave")
    swing = float(np.ptp(v))
    if swing <= 0:
        raise MeasureError("the wave does not move")
    stop = t[-1] if stop is None else min(float(stop), t[-1])
    edges = {"rise": crossings(t, v, level, "rise"), "fall": crossings(t, v, level, "fall")}
    quarter = period / 4
    earlier, compared = None, set()
    count = int(np.floor((stop - period - start) / quarter + 1e-9)) + 1
    for index in range(max(count, 0)):
        begin = start + index * quarter
        try:
            reading = window_duty(t, v, level, begin, period)
        except MeasureError:
            reading = None
        if reading is None:
            compared = set()
        elif earlier is not None:
            kinds = {kind for kind, times in edges.items() if np.any((times >= begin - quarter) & (times < begin))}
            agree = abs(reading[1] - earlier[1]) <= tolerance and abs(reading[0] - earlier[0]) * swing <= tolerance
            compared = compared | kinds if agree else set()
            if compared == {"rise", "fall"}:
                return reading[0], reading[1], begin
        earlier = reading
    return None
