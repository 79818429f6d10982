import numpy as np
import pytest

from lugsail import blocks, spur
from lugsail.measure import MeasureError

REFERENCE = 250e6
PERIOD = 1 / REFERENCE


def ripple(amplitudes, cycles=4, offset=0.41, ramp=-2e3, step=2e-12, phase=0.7):
    """A control voltage with the given peak amplitudes at the reference and its harmonics, on an uneven time grid."""
    t = np.arange(0, cycles * PERIOD + step, step)
    t = t + 0.3 * step * np.sin(t * 1.7e9)
    t[0] = 0
    v = offset + ramp * t
    for order, amplitude in enumerate(amplitudes, start=1):
        v = v + amplitude * np.sin(2 * np.pi * order * REFERENCE * t + order * phase)
    return t, v


def test_a_known_sine_gives_its_peak_amplitude():
    t, v = ripple([20e-6])
    first, second, third = spur.harmonic_amplitudes(t, v, REFERENCE, PERIOD, 3)
    assert first == pytest.approx(20e-6, rel=1e-3)
    assert second < 1e-8 and third < 1e-8


def test_harmonics_land_in_their_own_order():
    t, v = ripple([5e-6, 30e-6, 0.0])
    first, second, third = spur.harmonic_amplitudes(t, v, REFERENCE, 0.5 * PERIOD, 3)
    assert first == pytest.approx(5e-6, rel=1e-3)
    assert second == pytest.approx(30e-6, rel=1e-3)
    assert third < 1e-8


def test_a_doubled_sine_reads_double_not_the_same_or_its_rms():
    t, v = ripple([40e-6])
    first = spur.harmonic_amplitudes(t, v, REFERENCE, PERIOD, 3, count=1)[0]
    assert first == pytest.approx(40e-6, rel=1e-3)
    assert abs(first - 20e-6) > 1e-6 and abs(first - 40e-6 / np.sqrt(2)) > 1e-6


def test_a_spike_train_gives_the_fourier_coefficient():
    # rectangular pulses of height h and width w: the first harmonic's peak is (2h/pi) sin(pi w/T)
    step = 1e-12
    t = np.arange(0, 4 * PERIOD + step, step)
    width, height = 50e-12, 1e-3
    v = np.where(np.mod(t - 0.2e-9, PERIOD) < width, height, 0.0)
    first = spur.harmonic_amplitudes(t, v, REFERENCE, 0.1e-9, 3, count=1)[0]
    assert first == pytest.approx(2 * height / np.pi * np.sin(np.pi * width / PERIOD), rel=0.01)


@pytest.mark.parametrize("change", ["nan", "backwards", "short", "fraction", "coarse", "ragged", "frequency"])
def test_garbled_ripple_input_fails(change):
    t, v = ripple([20e-6])
    start, cycles, frequency = PERIOD, 3, REFERENCE
    if change == "nan":
        v[100] = np.nan
    elif change == "backwards":
        t[100], t[101] = t[101], t[100]
    elif change == "short":
        start = 2 * PERIOD
    elif change == "fraction":
        cycles = 2.5
    elif change == "coarse":
        t, v = t[::200], v[::200]
    elif change == "ragged":
        v = v[:-1]
    elif change == "frequency":
        frequency = -REFERENCE
    with pytest.raises(MeasureError):
        spur.harmonic_amplitudes(t, v, frequency, start, cycles)


def test_sideband_of_narrow_band_fm():
    # index 1e9 * 1e-3 / 250e6 = 4e-3, so each sideband is 2e-3 of the carrier
    assert spur.sideband_dbc(1e9, 1e-3, REFERENCE) == pytest.approx(20 * np.log10(2e-3), abs=1e-9)
    assert spur.sideband_dbc(1e9, 2e-3, REFERENCE) - spur.sideband_dbc(1e9, 1e-3, REFERENCE) == pytest.approx(6.0206, abs=1e-3)
    assert spur.sideband_dbc(1e9, 1e-3, 2 * REFERENCE) == pytest.approx(20 * np.log10(1e-3), abs=1e-9)


@pytest.mark.parametrize("kvco, amplitude, modulation", [(0, 1e-3, REFERENCE), (1e9, -1e-3, REFERENCE),
                                                         (1e9, np.nan, REFERENCE), (1e9, 1e-3, 0), (2e9, 0.1, REFERENCE)])
def test_sideband_refuses_bad_or_wide_band_input(kvco, amplitude, modulation):
    with pytest.raises(MeasureError):
        spur.sideband_dbc(kvco, amplitude, modulation)


def test_period_charge_adds_both_capacitors():
    t = np.linspace(0, 4 * PERIOD, 4001)
    held = 0.4 + 1e-3 * t / PERIOD
    out = 0.4 + 2e-3 * t / PERIOD
    marks = PERIOD * np.array([0.5, 1.5, 2.5])
    assert spur.period_charge(t, out, held, marks, 10e-12, 0.5e-12) == pytest.approx(11e-15, rel=1e-9)
    assert spur.period_charge(t, held, out, marks, 10e-12, 0.5e-12) == pytest.approx(20.5e-15, rel=1e-9)
    with pytest.raises(MeasureError):
        spur.period_charge(t, out, held, marks[::-1], 10e-12, 0.5e-12)
    with pytest.raises(MeasureError):
        spur.period_charge(t, out, held, PERIOD * np.array([0.5, 4.5]), 10e-12, 0.5e-12)
    with pytest.raises(MeasureError):
        spur.period_charge(t, out, held, marks[:1], 10e-12, 0.5e-12)


def test_locked_offset_delays_the_feedback_for_a_charge_short_of_zero():
    # 52 aC short each period at 52 uA needs the feedback 1 ps later, and an excess needs it earlier
    assert spur.locked_offset(0.0, -52e-18, 52e-6) == pytest.approx(1e-12, rel=1e-9)
    assert spur.locked_offset(2e-12, 104e-18, 52e-6) == pytest.approx(0.0, abs=1e-18)
    with pytest.raises(MeasureError):
        spur.locked_offset(0.0, 1e-18, -52e-6)
    with pytest.raises(MeasureError):
        spur.locked_offset(0.0, np.nan, 52e-6)


def test_lock_point_of_a_known_tuning_curve():
    volts = np.array([0.25, 0.35, 0.45])
    frequencies = 3.9e9 + 1.8e9 * (volts - 0.35) + 2e9 * (volts - 0.35) ** 2
    level, gain = spur.lock_point(volts, frequencies, 4.0e9, (0.25, 0.45))
    assert 3.9e9 + 1.8e9 * (level - 0.35) + 2e9 * (level - 0.35) ** 2 == pytest.approx(4.0e9, rel=1e-9)
    assert gain == pytest.approx(1.8e9 + 4e9 * (level - 0.35), rel=1e-9)
    with pytest.raises(MeasureError):
        spur.lock_point(volts, frequencies, 4.5e9, (0.25, 0.45))
    with pytest.raises(MeasureError):
        spur.lock_point(volts[:2], frequencies[:2], 4.0e9, (0.25, 0.45))


def test_droop_rate_of_a_known_ramp():
    t = np.linspace(0, 200e-6, 201)
    v = 0.45 - 0.75 * t
    v[:5] += 1e-3
    assert blocks.droop_rate(t, v) == pytest.approx(-0.75, rel=1e-9)
    assert blocks.droop_rate(t, 0.25 + 0.22 * t) == pytest.approx(0.22, rel=1e-9)
    with pytest.raises(MeasureError):
        blocks.droop_rate(t[:15], v[:15])
    bad = v.copy()
    bad[50] = np.nan
    with pytest.raises(MeasureError):
        blocks.droop_rate(t, bad)


def test_a_ripple_of_a_few_millivolts_misses_the_spur_limit():
    # at the 1.81 GHz/V of the tt lock point, a 5 mV ripple at the reference gives about -34.9 dBc
    t, v = ripple([5e-3])
    amplitude = spur.harmonic_amplitudes(t, v, REFERENCE, PERIOD, 3, count=1)[0]
    assert spur.sideband_dbc(1.81e9, amplitude, REFERENCE) > -35
    assert spur.sideband_dbc(1.81e9, amplitude / 2, REFERENCE) < -35
