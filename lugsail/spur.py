import numpy as np

from .measure import MeasureError, check_wave, tuning_fit

HARMONICS = 32


def harmonic_amplitudes(t, v, frequency, start, cycles, count=3, harmonics=HARMONICS):
    """Peak amplitudes of the first count harmonics of frequency in v over cycles whole periods from start.

    The wave, taken as linear between its samples, is fitted by least squares with an offset, a ramp and
    the first harmonics of frequency at once, the integrals taken by the trapezoidal rule on its own
    samples so that a pulse of a few samples keeps its area. The ramp takes up a slow drift of the control
    voltage, and fitting it together with the harmonics keeps it from pulling their amplitudes."""
    t, v = check_wave(t, v)
    if not (np.isfinite(frequency) and frequency > 0):
        raise MeasureError("the frequency must be positive")
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError("the window must hold a whole number of periods, one or more")
    if not 1 <= count <= harmonics:
        raise MeasureError("only fitted harmonics can be asked for")
    period = 1 / frequency
    stop = start + cycles * period
    if not (t[0] <= start and stop <= t[-1]):
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the wave")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    if np.max(np.diff(times)) > period / (4 * harmonics):
        raise MeasureError("the wave is sampled too coarsely for the harmonics fitted")
    values = np.interp(times, t, v)

    weights = np.zeros_like(times)
    weights[1:] += 0.5 * np.diff(times)
    weights[:-1] += 0.5 * np.diff(times)
    phase = 2 * np.pi * frequency * (times - start)
    columns = [np.ones_like(times), (times - start) / period]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    basis = np.column_stack(columns)
    gram = basis.T @ (weights[:, None] * basis)
    solution = np.linalg.solve(gram, basis.T @ (weights * values))
    pairs = solution[2:].reshape(harmonics, 2)
    return [float(np.hypot(*pairs[order])) for order in range(count)]


def sideband_dbc(kvco, amplitude, modulation):
    """Level of each first sideband of narrow-band FM, carrier at kvco (Hz/V) driven by a sine of
    amplitude (V, peak) at modulation (Hz): the modulation index over two, in dB."""
    for name, value in (("kvco", kvco), ("amplitude", amplitude), ("modulation", modulation)):
        if not (np.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be finite and positive, not {value}")
    index = kvco * amplitude / modulation
    if index > 0.2:
        raise MeasureError(f"a modulation index of {index:.3g} is not narrow-band")
    return float(20 * np.log10(index / 2))


def period_charge(t, out, held, marks, c1, c2):
    """Mean charge (C) that each period between consecutive marks left on the filter, C2 on out and C1 on held."""
    t = np.asarray(t, dtype=float)
    marks = np.asarray(marks, dtype=float)
    if marks.ndim != 1 or marks.size < 2 or np.any(np.diff(marks) <= 0):
        raise MeasureError("the charge needs two or more rising marks")
    if not (t[0] <= marks[0] and marks[-1] <= t[-1]):
        raise MeasureError("a mark lies outside the wave")
    if not (c1 > 0 and c2 > 0):
        raise MeasureError("the filter capacitances must be positive")
    charge = c2 * np.interp(marks, t, out) + c1 * np.interp(marks, t, held)
    return float(np.mean(np.diff(charge)))


def locked_offset(offset, charge, current):
    """Feedback delay at which the pump leaves no net charge on the filter in a period.

    charge is the net charge of a period with the feedback offset seconds after the reference, and
    current the pump current. A later feedback widens UP, which adds the current times the extra delay."""
    if not (np.isfinite(current) and current > 0):
        raise MeasureError(f"the current must be finite and positive, not {current}")
    if not (np.isfinite(offset) and np.isfinite(charge)):
        raise MeasureError("the offset and the charge must be finite")
    return float(offset - charge / current)


def lock_point(volts, frequencies, target, window):
    """Control voltage inside window at which a quadratic through the tuning points gives target, and the
    gain (Hz/V) there."""
    low, high = window
    middle = 0.5 * (low + high)
    _, k1, k2, volt = tuning_fit(volts, frequencies, target, v0=middle, low=low, high=high)
    gain = k1 + 2 * k2 * (volt - middle)
    if gain <= 0:
        raise MeasureError("the frequency does not rise with the control voltage at the lock point")
    return volt, float(gain)
