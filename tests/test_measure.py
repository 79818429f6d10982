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


def test_overlap_divides_by_the_slower_band_span():
    assert measure.overlap_pct([(3.0, 3.4), (3.3, 3.5)]) == pytest.approx(25.0)
    assert measure.overlap_pct([(3.0, 3.2), (3.1, 3.5)]) == pytest.approx(50.0)
    assert measure.overlap_pct([(3.0, 3.4), (3.3, 3.5), (3.4, 3.9)]) == pytest.approx(25.0)
    assert measure.overlap_pct([(3.0, 3.2), (3.1, 3.5), (3.45, 3.6)]) == pytest.approx(100 * 0.05 / 0.4)


def test_overlap_refuses_bands_out_of_order():
    with pytest.raises(MeasureError):
        measure.overlap_pct([(3.3, 3.5), (3.0, 3.4)])
    with pytest.raises(MeasureError):
        measure.overlap_pct([(3.0, 3.4), (3.0, 3.5)])
    with pytest.raises(MeasureError):
        measure.overlap_pct([(3.0, 3.5), (3.1, 3.4)])
    with pytest.raises(MeasureError):
        measure.overlap_pct([(3.0, 3.4), (3.3, np.nan)])


def test_kv_n_of_a_known_tuning_curve():
    def tune(volts):
        return 4.0e9 + 2.0e9 * (volts - 0.25) - 2.5e9 * (volts - 0.25) ** 2
    ends = [tune(volts) for volts in (0.25, 0.27, 0.43, 0.45)]
    at_low, at_high = measure.kv_n(*ends, (0.25, 0.45), 0.02, 16)
    assert at_low == pytest.approx((2.0e9 - 2.5e9 * 0.02) / 16)
    assert at_high == pytest.approx((2.0e9 - 2.5e9 * 0.38) / 16)
    assert at_low > at_high
    at_low_12, _ = measure.kv_n(*ends, (0.25, 0.45), 0.02, 12)
    assert at_low_12 == pytest.approx(at_low * 16 / 12)


def test_kv_n_keeps_the_sign_of_a_falling_curve():
    at_low, at_high = measure.kv_n(4.0e9, 3.97e9, 3.8e9, 3.79e9, (0.25, 0.45), 0.02, 16)
    assert at_low == pytest.approx(-1.5e9 / 16)
    assert at_high == pytest.approx(-0.5e9 / 16)


def test_kv_n_garbled_fails():
    with pytest.raises(MeasureError):
        measure.kv_n(4.0e9, np.nan, 4.2e9, 4.3e9, (0.25, 0.45), 0.02, 16)
    with pytest.raises(MeasureError):
        measure.kv_n(4.0e9, 4.1e9, 4.2e9, 4.3e9, (0.25, 0.45), 0.0, 16)
    with pytest.raises(MeasureError):
        measure.kv_n(4.0e9, 4.1e9, 4.2e9, 4.3e9, (0.25, 0.45), 0.15, 16)
    with pytest.raises(MeasureError):
        measure.kv_n(4.0e9, 4.1e9, 4.2e9, 4.3e9, (0.25, 0.45), 0.02, 0)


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


def test_offsets_refuse_an_extra_feedback_edge():
    reference = np.arange(10) * 4e-9
    feedback = reference + 5e-12
    with pytest.raises(MeasureError):
        measure.phase_offsets(reference, np.sort(np.r_[feedback, 17e-9]))
    with pytest.raises(MeasureError):
        measure.phase_offsets(reference, np.sort(np.r_[feedback, 4e-9 + 1.9e-9]))
    with pytest.raises(MeasureError):
        measure.phase_offsets(reference, np.arange(20) * 2e-9 + 5e-12)
    assert measure.phase_offsets(reference, np.r_[-3e-9, feedback, 38.5e-9]) == pytest.approx(np.full(10, 5e-12))


def test_offsets_pair_each_edge_with_its_own_period():
    reference = np.arange(10) * 4e-9
    assert measure.phase_offsets(reference, reference + 1.9e-9) == pytest.approx(np.full(10, 1.9e-9))
    assert measure.phase_offsets(reference, reference - 1.9e-9) == pytest.approx(np.full(10, -1.9e-9))
    with pytest.raises(MeasureError):
        measure.phase_offsets(reference, reference + 2.1e-9)


def test_nan_or_unsorted_edges_fail():
    reference = np.arange(20) * 4e-9
    feedback = reference + 3e-12
    garbled = feedback.copy()
    garbled[7] = np.nan
    with pytest.raises(MeasureError):
        measure.phase_offsets(reference, garbled)
    with pytest.raises(MeasureError):
        measure.phase_offsets(garbled, feedback)
    with pytest.raises(MeasureError):
        measure.locked(reference, garbled, 15e-12)
    with pytest.raises(MeasureError):
        measure.counts_agree(reference, garbled, 0.0, 80e-9)
    with pytest.raises(MeasureError):
        measure.frequency(garbled)
    swapped = feedback.copy()
    swapped[[3, 4]] = swapped[[4, 3]]
    with pytest.raises(MeasureError):
        measure.phase_offsets(reference, swapped)
    with pytest.raises(MeasureError):
        measure.edges_between(swapped, reference[:4])


def test_edges_between_refuses_unsorted_marks():
    edges = np.arange(64) * 0.25e-9
    marks = np.array([0.1e-9, 4.1e-9, 8.1e-9])
    assert list(measure.edges_between(edges, marks)) == [16, 16]
    with pytest.raises(MeasureError):
        measure.edges_between(edges, marks[::-1])
    with pytest.raises(MeasureError):
        measure.edges_between(edges, np.array([0.1e-9, 8.1e-9, 4.1e-9]))
    with pytest.raises(MeasureError):
        measure.edges_between(edges, np.array([0.1e-9, np.nan]))


def test_lock_straddles_the_peak_to_peak_limit():
    reference = np.arange(40) * 4e-9
    wobble = np.where(np.arange(40) % 2 == 0, 0.0, 1.0)
    assert measure.locked(reference, reference + 5e-12 + 1.9e-12 * wobble, 15e-12)
    assert not measure.locked(reference, reference + 5e-12 + 2.1e-12 * wobble, 15e-12)
    assert measure.locked(reference, reference - 5e-12 - 1.9e-12 * wobble, 15e-12)
    assert not measure.locked(reference, reference - 5e-12 - 2.1e-12 * wobble, 15e-12)


def test_lock_looks_at_the_last_16_cycles_only():
    reference = np.arange(40) * 4e-9
    for index, expected in ((23, True), (24, False), (39, False)):
        feedback = reference + 3e-12
        feedback[index] += 5e-12
        assert measure.locked(reference, feedback, 15e-12) is expected, index
    early = reference + 3e-12
    early[:24] += 100e-12
    assert measure.locked(reference, early, 15e-12)


def test_lock_refuses_an_extra_feedback_edge_in_the_window():
    reference = np.arange(40) * 4e-9
    feedback = reference + 3e-12
    assert not measure.locked(reference, np.sort(np.r_[feedback, 130e-9]), 15e-12)
    assert measure.locked(reference, np.sort(np.r_[feedback, 90e-9]), 15e-12)


def test_static_phase_error_window_straddles_16_cycles():
    offsets = np.full(20, 3e-12)
    offsets[3] = 1e-9
    assert measure.static_phase_error(offsets) == pytest.approx(3e-12)
    offsets[4] = 1e-9
    assert measure.static_phase_error(offsets) == pytest.approx(3e-12 + (1e-9 - 3e-12) / 16)
    assert measure.static_phase_error(np.full(16, -7e-12)) == pytest.approx(7e-12)
    with pytest.raises(MeasureError):
        measure.static_phase_error(np.full(15, 3e-12))


def test_tuning_fit_coefficients():
    volts = np.array([0.25, 0.30, 0.35, 0.40, 0.45])
    frequencies = 4.1e9 + 1.5e9 * (volts - 0.35) - 2e9 * (volts - 0.35) ** 2
    f0, k1, k2, _ = measure.tuning_fit(volts, frequencies, 4.0e9)
    assert f0 == pytest.approx(4.1e9, rel=1e-9)
    assert k1 == pytest.approx(1.5e9, rel=1e-6)
    assert k2 == pytest.approx(-2e9, rel=1e-6)
    f0, k1, k2, _ = measure.tuning_fit(volts[::-1], frequencies[::-1], 4.0e9)
    assert (f0, k1, k2) == pytest.approx((4.1e9, 1.5e9, -2e9), rel=1e-6)


def test_tuning_fit_takes_the_root_nearer_the_middle():
    volts = np.array([0.20, 0.30, 0.35, 0.40, 0.55])
    frequencies = 4.1e9 + 1e9 * (volts - 0.35) - 10e9 * (volts - 0.35) ** 2
    lower = 0.35 + (1 - np.sqrt(5)) / 20
    upper = 0.35 + (1 + np.sqrt(5)) / 20
    assert measure.tuning_fit(volts, frequencies, 4.0e9)[3] == pytest.approx(lower, abs=1e-6)
    assert measure.tuning_fit(volts, frequencies, 4.0e9, low=0.3)[3] == pytest.approx(upper, abs=1e-6)
    assert measure.tuning_fit(volts, frequencies, 4.0e9, high=0.5)[3] == pytest.approx(lower, abs=1e-6)
    with pytest.raises(MeasureError):
        measure.tuning_fit(volts, frequencies, 4.0e9, low=0.3, high=0.5)


def test_tuning_fit_of_a_straight_line():
    volts = np.array([0.25, 0.35, 0.45])
    _, k1, k2, v = measure.tuning_fit(volts, 4.0e9 + 1.5e9 * (volts - 0.35), 3.85e9)
    assert k1 == pytest.approx(1.5e9, rel=1e-6)
    assert abs(k2) < 1e-3 * 1.5e9
    assert v == pytest.approx(0.25, abs=1e-6)


def test_below_free_run_compares_the_last_offsets_in_size():
    reference = np.arange(11) * 4e-9
    shrinking = np.linspace(43e-12, 13.5e-12, 11)
    drifting = np.linspace(41e-12, 70e-12, 11)
    assert measure.below_free_run(reference, shrinking, reference, drifting)
    assert not measure.below_free_run(reference, drifting, reference, shrinking)
    assert not measure.below_free_run(reference, shrinking, reference, shrinking)
    assert measure.below_free_run(reference, -shrinking, reference, drifting)
    assert not measure.below_free_run(reference, np.r_[shrinking[:-1], 20e-12], reference, np.r_[drifting[:-1], -15e-12])


def test_a_ring_drifting_toward_the_reference_is_no_correction():
    reference = np.arange(11) * 4e-9
    on_its_own = np.linspace(43e-12, 12e-12, 11)
    dead_pump = np.linspace(43e-12, 12.5e-12, 11)
    assert not measure.below_free_run(reference, dead_pump, reference, on_its_own)
    assert measure.correction_right(dead_pump, np.linspace(0.35, 0.3502, 11))


def test_below_free_run_garbled_fails():
    reference = np.arange(11) * 4e-9
    offsets = np.full(11, 5e-12)
    with pytest.raises(MeasureError):
        measure.below_free_run(reference, offsets, reference + 2e-12, offsets)
    with pytest.raises(MeasureError):
        measure.below_free_run(reference, offsets, reference[:10], offsets[:10])
    with pytest.raises(MeasureError):
        measure.below_free_run(reference, np.r_[offsets[:-1], np.nan], reference, offsets)


def free_edges(step, stop, ratio=16, period=4e-9, first=3.87e-9):
    """Feedback and tap edges of a free run whose feedback falls step later every reference period."""
    feedback = first + (period + step) * np.arange(11)
    tap = first + (period + step) / ratio * np.arange(-15, 11 * ratio)
    return feedback[feedback < stop], tap[tap < stop]


def test_free_run_offsets_carry_the_last_period_on():
    reference = 3.83e-9 + 4e-9 * np.arange(11)
    feedback, tap = free_edges(1.5e-12, 12.8e-9)
    offsets = measure.free_run_offsets(reference, feedback, tap, 16)
    assert offsets.size == 11
    assert offsets[0] == pytest.approx(40e-12, abs=1e-15)
    assert offsets[-1] == pytest.approx(55e-12, abs=1e-15)
    feedback, tap = free_edges(-2e-12, 12.8e-9)
    assert measure.free_run_offsets(reference, feedback, tap, 16)[-1] == pytest.approx(20e-12, abs=1e-15)


def test_free_run_offsets_keep_the_run_own_edges():
    reference = 3.83e-9 + 4e-9 * np.arange(11)
    feedback, tap = free_edges(1.5e-12, 12.8e-9)
    feedback[1] += 3e-12
    offsets = measure.free_run_offsets(reference, feedback, tap, 16)
    assert offsets[1] == pytest.approx(44.5e-12, abs=1e-15)
    assert offsets[-1] == pytest.approx(55e-12, abs=1e-15)


def test_free_run_offsets_refuse_a_short_or_garbled_run():
    reference = 3.83e-9 + 4e-9 * np.arange(11)
    feedback, tap = free_edges(1.5e-12, 12.8e-9)
    with pytest.raises(MeasureError):
        measure.free_run_offsets(reference, feedback, tap[:16], 16)
    with pytest.raises(MeasureError):
        measure.free_run_offsets(reference, feedback[1:], tap[tap < 4.5e-9], 16)
    with pytest.raises(MeasureError):
        measure.free_run_offsets(reference, feedback, tap[::-1], 16)
    with pytest.raises(MeasureError):
        measure.free_run_offsets(reference, [], tap, 16)
    with pytest.raises(MeasureError):
        measure.free_run_offsets(reference, np.r_[feedback[0], feedback[0] + 1e-12, feedback[1:]], tap, 16)
