import numpy as np

from .measure import MeasureError

DRIFT = 20.0
TEMPERATURE_RANGE = (-40.0, 125.0)


def _positive(values, what):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError(f"{what} must be finite and positive")
    return values


def slopes(frequency, starts, step):
    """Gain (Hz/V) from each start to start + step, with frequency a mapping of volts to Hz.

    Volts are looked up rounded to the millivolt, as the sweep schedules them."""
    if step <= 0:
        raise MeasureError("the slope step must be positive")
    table = {round(volts, 3): value for volts, value in frequency.items()}
    gains = []
    for start in starts:
        ends = [round(start, 3), round(start + step, 3)]
        missing = [volts for volts in ends if volts not in table]
        if missing:
            raise MeasureError(f"no frequency at {missing[0]:.3f} V")
        low, high = _positive([table[volts] for volts in ends], "frequencies")
        gains.append((high - low) / step)
    if len(gains) < 2:
        raise MeasureError("a window needs two slopes or more")
    return gains


def drift_temperatures(temperature, degrees=DRIFT, span=TEMPERATURE_RANGE):
    """Temperatures degrees away from temperature on either side that stay inside span."""
    if not span[0] <= temperature <= span[1]:
        raise MeasureError(f"{temperature:g} C lies outside {span[0]:g} to {span[1]:g} C")
    others = [value for value in (temperature - degrees, temperature + degrees) if span[0] <= value <= span[1]]
    if not others:
        raise MeasureError(f"no temperature {degrees:g} C from {temperature:g} C inside the range")
    return others


def drift_per_degree(f_base, t_base, moved):
    """Largest relative frequency change per degree (signed) over moved, a mapping of temperature to Hz."""
    if not moved:
        raise MeasureError("drift needs a second temperature")
    _positive([f_base, *moved.values()], "frequencies")
    worst = None
    for temperature, value in moved.items():
        if temperature == t_base:
            raise MeasureError("drift needs two different temperatures")
        drift = (value / f_base - 1) / (temperature - t_base)
        if worst is None or abs(drift) > abs(worst):
            worst = drift
    return worst


def window_use_pct(f_middle, neighbours, f_low, f_high, drift, degrees=DRIFT):
    """Share of half the band's window span taken by half the largest band step plus the drift over degrees.

    f_middle is the band at the window middle, neighbours the adjacent bands there, f_low and f_high the
    band at the window ends and drift the relative change per degree. A band in use that falls with the
    control voltage, or has no neighbour, is an error."""
    f_middle, f_low, f_high = _positive([f_middle, f_low, f_high], "band frequencies")
    neighbours = _positive(list(neighbours), "neighbour frequencies")
    if not np.isfinite(drift):
        raise MeasureError("drift must be finite")
    if f_high <= f_low:
        raise MeasureError("the band does not rise across the window")
    step = float(np.max(np.abs(neighbours - f_middle))) / f_middle
    half_span = 0.5 * (f_high - f_low) / f_middle
    return 100.0 * (0.5 * step + abs(drift) * degrees) / half_span


def pushing(base, moved, supply_step):
    """Frequency change (Hz/V) of each band for a supply step, from two mappings of band to Hz.

    A band missing from either mapping, a non-positive frequency or a zero step is an error."""
    if not supply_step or not np.isfinite(supply_step):
        raise MeasureError("the supply step must be finite and nonzero")
    if not base or set(base) != set(moved):
        raise MeasureError("both supplies need the same bands")
    return {band: (_positive([moved[band]], "frequencies")[0] - _positive([base[band]], "frequencies")[0])
            / supply_step for band in base}
