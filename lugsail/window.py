import numpy as np

from .measure import MeasureError

# select codes of the window ends (sel3 high, sel0 the end)
LOW_END, HIGH_END = 8, 9
# duty_compare: select to clock, clock high one cycle, two cycles to read, one each way for the handshake
CLOCK_DELAY = 1
DECISION_CYCLES = 7
DEFAULT_WAIT = 32


def check_schedule(before, wait=DEFAULT_WAIT, upper_first=None):
    """Select, chop and clock events of one window check, in reference cycles from the first change.

    before is the select code the detector holds when the check starts. The check takes the end that
    code is set to first (the low end after a trim), each end in chop 0 and then chop 1, and waits wait
    cycles before the clock wherever the select changes, as rtl/sequencer.sv and rtl/duty_compare.sv do.
    Returns a list of (cycle, select, chop, clock) and the cycle after the last decision."""
    if not 0 <= before <= 15 or wait < 0:
        raise MeasureError(f"select {before} or wait {wait} out of range")
    if upper_first is None:
        upper_first = before == HIGH_END
    order = (HIGH_END, LOW_END) if upper_first else (LOW_END, HIGH_END)
    events, cycle, select = [], 0, before
    for end in order:
        for chop in (0, 1):
            settle = wait if end != select else 0
            select = end
            events.append((cycle, select, chop, 0))
            events.append((cycle + CLOCK_DELAY + settle, select, chop, 1))
            events.append((cycle + CLOCK_DELAY + settle + 1, select, chop, 0))
            cycle += DECISION_CYCLES + settle
    return events, cycle


def levels(events, before, start, period, vdd):
    """Levels of sel0 to sel3, chop and clk from check_schedule's events, first cycle at start: for each
    line its level before the check (select before, chop and clock low) and a list of (time, volts) changes."""
    if not events:
        raise MeasureError("no events")
    state = {f"sel{bit}": ((before >> bit) & 1) * vdd for bit in range(4)}
    state.update(chop=0.0, clk=0.0)
    lines = {name: (volts, []) for name, volts in state.items()}
    for cycle, select, chop, clock in events:
        time = start + cycle * period
        values = {f"sel{bit}": (select >> bit) & 1 for bit in range(4)}
        values.update(chop=chop, clk=clock)
        for name, bit in values.items():
            if state[name] != bit * vdd:
                state[name] = bit * vdd
                lines[name][1].append((time, bit * vdd))
    return lines


def ctrl_kick(t, checked, quiet, start, stop=None, quiet_time=None):
    """Largest change of ctrl that the window check causes: ctrl with the check less ctrl of the twin
    without it, over start to stop, and the difference at stop.

    quiet_time gives the twin's own time points when it ran in a deck of its own, and the twin is then
    interpolated onto t. Without it the twin shares the time points t."""
    t = np.asarray(t, dtype=float)
    checked = np.asarray(checked, dtype=float)
    quiet = np.asarray(quiet, dtype=float)
    if quiet_time is not None:
        quiet = resample(t, quiet_time, quiet)
    if t.ndim != 1 or t.shape != checked.shape or t.shape != quiet.shape:
        raise MeasureError("ctrl kick needs equal time and voltage arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(checked)) and np.all(np.isfinite(quiet))):
        raise MeasureError("ctrl kick input is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise strictly")
    stop = t[-1] if stop is None else stop
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasureError(f"the run from {t[0]:.4g} to {t[-1]:.4g} s does not cover {start:.4g} to {stop:.4g} s")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("fewer than ten samples in the check")
    difference = checked - quiet
    if abs(np.interp(start, t, difference)) > 1e-6:
        raise MeasureError("the two copies differ before the check")
    worst = float(np.max(np.abs(difference[inside])))
    return worst, float(np.interp(stop, t, difference))


def resample(t, source_time, values):
    """values, sampled at source_time, linearly interpolated onto t, which source_time must span."""
    t = np.asarray(t, dtype=float)
    source_time = np.asarray(source_time, dtype=float)
    values = np.asarray(values, dtype=float)
    if source_time.ndim != 1 or source_time.shape != values.shape or source_time.size < 2:
        raise MeasureError("a resampled wave needs equal time and voltage arrays of two points or more")
    if not (np.all(np.isfinite(source_time)) and np.all(np.isfinite(values)) and np.all(np.isfinite(t))):
        raise MeasureError("a resampled wave is not finite")
    if np.any(np.diff(source_time) <= 0):
        raise MeasureError("time must rise strictly")
    if t.size == 0 or t.min() < source_time[0] or t.max() > source_time[-1] * (1 + 1e-9):
        raise MeasureError(f"the wave from {source_time[0]:.4g} to {source_time[-1]:.4g} s does not span the run")
    return np.interp(t, source_time, values)
