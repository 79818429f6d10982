import numpy as np
import pytest

from lugsail import measure
from lugsail.measure import MeasureError


def square(frequency, stop, delay=0.0, duty=0.5, edge=5e-12, points=2000):
    """A trapezoid clock from 0 to 0.7 V sampled finely around every edge."""
    period = 1.0 / frequency
    t = np.linspace(0.0, stop, int(stop * frequency * points) + 1)
    phase = np.mod(t - delay, period)
    high = duty * period
    v = np.clip(phase / edge, 0, 1) * 0.7
    v = np.where(phase > high, np.clip(1 - (phase - high) / edge, 0, 1) * 0.7, v)
    return t, v


def test_crossings_of_a_ramp():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([1.75])


def test_rise_and_fall_are_not_swapped():
    t, v = square(1e9, 5e-9, delay=0.1e-9, duty=0.3)
    rises = measure.crossings(t, v, 0.35, "rise")
    falls = measure.crossings(t, v, 0.35, "fall")
    assert rises[0] == pytest.approx(0.1e-9 + 2.5e-12, abs=0.3e-12)
    assert falls[0] == pytest.approx(0.1e-9 + 0.3e-9 + 2.5e-12, abs=0.3e-12)


def test_bad_edge_and_garbled_wave_fail():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 1], [0, 1, 0], 0.5, "rise")
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, np.nan], 0.5, "rise")
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5, "rise")


def test_frequency_of_a_known_clock():
    t, v = square(4e9, 10e-9)
    rises = measure.crossings(t, v, 0.35, "rise")
    assert measure.frequency(rises, skip=2) == pytest.approx(4e9, rel=1e-4)
    assert measure.frequency(rises[::2]) == pytest.approx(2e9, rel=1e-4)


def test_frequency_needs_two_edges():
    with pytest.raises(MeasureError):
        measure.frequency([1e-9])
    with pytest.raises(MeasureError):
        measure.frequency([2e-9, 1e-9])


def test_offsets_have_the_sign_of_the_feedback_delay():
    reference = np.arange(20) * 4e-9
    assert measure.phase_offsets(reference, reference + 40e-12) == pytest.approx(np.full(20, 40e-12))
    assert measure.phase_offsets(reference, reference - 40e-12) == pytest.approx(np.full(20, -40e-12))


def test_offsets_fail_without_a_near_feedback_edge():
    reference = np.arange(10) * 4e-9
    with pytest.raises(MeasureError):
        measure.phase_offsets(reference, reference[:3])
    with pytest.raises(MeasureError):
        measure.phase_offsets(reference, np.array([]))


def test_static_phase_error_counts_early_and_late_alike():
    late = np.full(20, 40e-12)
    assert measure.static_phase_error(late) == pytest.approx(40e-12)
    assert measure.static_phase_error(-late) == pytest.approx(40e-12)
    assert measure.static_phase_error(np.r_[np.full(4, 1e-9), np.full(16, 3e-12)]) == pytest.approx(3e-12)
    with pytest.raises(MeasureError):
        measure.static_phase_error(late[:10])


def test_lock_decision():
    reference = np.arange(40) * 4e-9
    steady = reference + 3e-12 + 0.5e-12 * np.sin(np.arange(40))
    assert measure.locked(reference, steady, 15e-12)
    moving = reference + np.linspace(0, 30e-12, 40)
    assert not measure.locked(reference, moving, 15e-12)
    fast = np.arange(41) * 4e-9 * 40 / 41
    assert not measure.locked(reference, fast, 15e-12)
    with pytest.raises(MeasureError):
        measure.locked(reference[:10], steady[:10], 15e-12)


def test_an_open_loop_with_a_steady_offset_is_not_locked():
    reference = np.arange(40) * 4e-9
    assert not measure.locked(reference, reference + 100e-12, 15e-12)
    assert not measure.locked(reference, reference - 100e-12, 15e-12)
    assert measure.locked(reference, reference + 14.5e-12, 15e-12)
    assert not measure.locked(reference, reference + 15.5e-12, 15e-12)
    assert measure.locked(reference, reference - 14.5e-12, 15e-12)
    assert not measure.locked(reference, reference - 15.5e-12, 15e-12)


def test_lock_needs_every_feedback_edge():
    reference = np.arange(40) * 4e-9
    missing = np.delete(reference + 3e-12, 30)
    assert not measure.locked(reference, missing, 15e-12)


def test_edges_between_marks():
    t, v = square(4e9, 20e-9)
    rises = measure.crossings(t, v, 0.35, "rise")
    marks = np.arange(1, 5) * 4e-9 + 0.1e-9
    assert list(measure.edges_between(rises, marks)) == [16, 16, 16]
    with pytest.raises(MeasureError):
        measure.edges_between(rises, marks[:1])


def test_power_of_a_known_current():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where(t < 5e-9, -1e-3, -3e-3)
    assert measure.average_power(t, current, 0.7, 0.0, 5e-9) == pytest.approx(0.7e-3, rel=5e-3)
    assert measure.average_power(t, current, 0.7, 5e-9, 10e-9) == pytest.approx(2.1e-3, rel=5e-3)
    assert measure.average_power(t, -current, 0.7, 0.0, 10e-9) == pytest.approx(-1.4e-3, rel=1e-2)
    with pytest.raises(MeasureError):
        measure.average_power(t, current, 0.7, 0.0, 20e-9)


def test_slope():
    assert measure.slope([0.25, 0.27], [3.9e9, 3.93e9]) == pytest.approx(1.5e9)
    assert measure.slope([0.27, 0.25], [3.93e9, 3.9e9]) == pytest.approx(1.5e9)
    assert measure.slope([0.25, 0.27], [3.93e9, 3.9e9]) == pytest.approx(-1.5e9)
    with pytest.raises(MeasureError):
        measure.slope([0.3, 0.3], [1, 2])


def test_overlap_takes_the_worst_pair_in_either_order():
    spans = [(3.0, 3.3), (3.15, 3.45), (3.40, 3.70)]
    assert measure.overlap_pct(spans) == pytest.approx(100 * 0.05 / 0.3)
    spans = [(3.0, 3.3), (3.25, 3.55), (3.40, 3.70)]
    assert measure.overlap_pct(spans) == pytest.approx(100 * 0.05 / 0.3)
    assert measure.overlap_pct([(3.0, 3.3), (3.4, 3.7)]) < 0
    with pytest.raises(MeasureError):
        measure.overlap_pct([(3.0, 3.3)])
    with pytest.raises(MeasureError):
        measure.overlap_pct([(3.0, 2.9), (3.1, 3.3)])


def test_read_table(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a)\n0 0.1\n1e-12 0.2\n2e-12 0.3\n")
    table = measure.read_table(good)
    assert list(table) == ["time", "v(a)"]
    assert table["v(a)"] == pytest.approx([0.1, 0.2, 0.3])
    for name, text in {"ragged": "time v(a)\n0 0.1\n1 \n2 0.3\n", "words": "time v(a)\n0 x\n1 0.2\n2 0.3\n",
                       "short": "time v(a)\n0 0.1\n", "nan": "time v(a)\n0 nan\n1 0.2\n2 0.3\n"}.items():
        path = tmp_path / f"{name}.txt"
        path.write_text(text)
        with pytest.raises(MeasureError):
            measure.read_table(path)
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "missing.txt")


def test_tuning_fit_finds_the_voltage_for_the_target():
    volts = np.array([0.25, 0.30, 0.35, 0.40, 0.45])
    frequencies = 4.0e9 + 1.5e9 * (volts - 0.33) - 2e9 * (volts - 0.33) ** 2
    f0, k1, k2, v = measure.tuning_fit(volts, frequencies, 4.0e9)
    assert v == pytest.approx(0.33, abs=1e-6)
    assert k2 == pytest.approx(-2e9, rel=1e-6)
    _, _, _, v = measure.tuning_fit(volts, frequencies, 4.075e9)
    assert v == pytest.approx(0.33 + 0.05387, abs=1e-4)
    with pytest.raises(MeasureError):
        measure.tuning_fit(volts, frequencies, 8e9)
    with pytest.raises(MeasureError):
        measure.tuning_fit(volts[:2], frequencies[:2], 4e9)


def test_correction_sign():
    late = np.array([50e-12, 40e-12, 30e-12])
    assert measure.correction_right(late, np.array([0.35, 0.351, 0.352]))
    assert not measure.correction_right(late, np.array([0.35, 0.349, 0.348]))
    assert measure.correction_right(-late, np.array([0.35, 0.349, 0.348]))
    assert not measure.correction_right(-late, np.array([0.35, 0.351, 0.352]))
    assert not measure.correction_right(late[::-1], np.array([0.35, 0.351, 0.352]))
    with pytest.raises(MeasureError):
        measure.correction_right(np.zeros(3), np.zeros(3))
    with pytest.raises(MeasureError):
        measure.correction_right(late, np.zeros(2))


LOG = """Note: No compatibility mode selected!
v(xbias.set) = 3.4831819949e-01
v(ibias) = 3.3986055562e-01
"""


def test_printed_value_reads_the_named_line():
    assert measure.printed_value(LOG, "v(xbias.set)") == pytest.approx(0.34831819949)
    assert measure.printed_value(LOG, "v(ibias)") == pytest.approx(0.33986055562)


def test_printed_value_missing_repeated_or_garbled_fails():
    with pytest.raises(MeasureError):
        measure.printed_value(LOG, "v(vmid)")
    with pytest.raises(MeasureError):
        measure.printed_value(LOG + "v(ibias) = 0.3\n", "v(ibias)")
    with pytest.raises(MeasureError):
        measure.printed_value("v(ibias) = 3.39e-01x\n", "v(ibias)")
    with pytest.raises(MeasureError):
        measure.printed_value("v(ibias) = nan\n", "v(ibias)")


def test_settle_time_counts_from_begin_to_the_last_entry():
    t = np.arange(0.0, 10.0, 1.0)
    inside = np.array([0, 0, 1, 0, 0, 1, 1, 1, 1, 1], dtype=bool)
    assert measure.settle_time(t, inside, 1.0) == pytest.approx(4.0)
    assert measure.settle_time(t, inside, 3.0) == pytest.approx(2.0)
    assert measure.settle_time(t, np.ones(10, dtype=bool), 2.0) == pytest.approx(0.0)


def test_settle_time_of_a_wave_that_leaves_at_the_end_fails():
    t = np.arange(0.0, 10.0, 1.0)
    with pytest.raises(MeasureError):
        measure.settle_time(t, np.array([1] * 9 + [0], dtype=bool), 0.0)
    with pytest.raises(MeasureError):
        measure.settle_time(t, np.ones(10, dtype=bool), 12.0)
    with pytest.raises(MeasureError):
        measure.settle_time(t, np.ones(9, dtype=bool), 0.0)


def test_within_straddles_its_share():
    assert measure.within(0.33, 0.35, 0.34, 0.1)
    assert not measure.within(0.30, 0.35, 0.34, 0.1)
    assert not measure.within(0.33, 0.38, 0.34, 0.1)
    assert measure.within(0.307, 0.373, 0.34, 0.1)
    assert not measure.within(0.07, 0.34, 0.34, 0.1)


def test_within_garbled_fails():
    with pytest.raises(MeasureError):
        measure.within(0.35, 0.33, 0.34, 0.1)
    with pytest.raises(MeasureError):
        measure.within(np.nan, 0.33, 0.34, 0.1)
    with pytest.raises(MeasureError):
        measure.within(0.33, 0.35, 0.0, 0.1)


def test_charge_of_a_live_pump():
    offsets = np.array([50e-12, 40e-12, 30e-12, 20e-12])
    step = 50e-6 * 120e-12 / 10.5e-12
    held = 0.35 + np.array([0.0, 0.3, 0.6, 1.0]) * step
    assert measure.charge_right(offsets, held, 50e-6, 10.5e-12)
    assert measure.charge_right(offsets, 0.35 + np.array([0.0, 0.1, 0.3, 0.55]) * step, 50e-6, 10.5e-12)
    assert not measure.charge_right(offsets, 0.35 + np.array([0.0, 0.1, 0.3, 0.45]) * step, 50e-6, 10.5e-12)
    assert measure.charge_right(-offsets, 0.35 - np.array([0.0, 0.3, 0.6, 1.0]) * step, 50e-6, 10.5e-12)


def test_a_dead_pump_or_a_wrong_sign_moves_no_expected_charge():
    offsets = np.array([50e-12, 40e-12, 30e-12, 20e-12])
    step = 50e-6 * 120e-12 / 10.5e-12
    assert not measure.charge_right(offsets, np.full(4, 0.35), 50e-6, 10.5e-12)
    assert not measure.charge_right(offsets, 0.35 - np.array([0.0, 0.3, 0.6, 1.0]) * step, 50e-6, 10.5e-12)
    assert not measure.charge_right(offsets, 0.35 + np.array([0.0, 0.3, 0.6, 1.0]) * step, 150e-6, 10.5e-12)


def test_charge_garbled_fails():
    with pytest.raises(MeasureError):
        measure.charge_right(np.array([1e-12, 1e-12]), np.zeros(3), 50e-6, 10.5e-12)
    with pytest.raises(MeasureError):
        measure.charge_right(np.array([1e-12, np.nan]), np.zeros(2), 50e-6, 10.5e-12)
    with pytest.raises(MeasureError):
        measure.charge_right(np.array([0.0, 1e-12]), np.zeros(2), 50e-6, 10.5e-12)
    with pytest.raises(MeasureError):
        measure.charge_right(np.array([1e-12, 1e-12]), np.zeros(2), -50e-6, 10.5e-12)
