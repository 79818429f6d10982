import numpy as np
import pytest

from lugsail import detector
from lugsail.measure import MeasureError

PERIOD = 4e-9


def sequence(errors, delay=50e-12, reset=40e-12, dn_extra=0.0):
    """Edges of an ideal detector: UP rises delay after the reference edge, DN delay (plus dn_extra)
    after the feedback edge, and both fall reset after the later of the two rises."""
    edges = {name: [] for name in detector.FIELDS}
    for index, error in enumerate(errors):
        reference = 1e-9 + index * PERIOD
        feedback = reference + error
        up = reference + delay
        dn = feedback + delay + dn_extra
        end = max(up, dn) + reset
        for name, value in zip(detector.FIELDS, (reference, feedback, up, end, dn, end)):
            edges[name].append(value)
    return {name: np.array(values) for name, values in edges.items()}


def test_known_delays_reset_and_skew():
    table = detector.cycles(period=PERIOD, **sequence([0, 0, 10e-12, -10e-12], dn_extra=1.5e-12))
    up, dn = detector.delays(table)
    assert up == pytest.approx([50e-12] * 4)
    assert dn == pytest.approx([51.5e-12] * 4)
    assert detector.skews(table) == pytest.approx([-1.5e-12] * 4)
    assert detector.overlaps(table)[:2] == pytest.approx([40e-12, 40e-12])


def test_swapped_outputs_give_the_opposite_skew_and_gain():
    edges = sequence([0, 10e-12, -10e-12], dn_extra=1.5e-12)
    swapped = dict(edges, up_rise=edges["dn_rise"], up_fall=edges["dn_fall"],
                   dn_rise=edges["up_rise"], dn_fall=edges["up_fall"])
    table = detector.cycles(period=PERIOD, **swapped)
    # at zero error the skew changes sign, and away from it the swapped UP answers the feedback edge
    skews = detector.skews(table)
    assert skews[0] == pytest.approx(1.5e-12)
    assert abs(skews[1]) > 10e-12 and abs(skews[2]) > 10e-12
    gains, _ = detector.gains([0, 10e-12, -10e-12], detector.net_widths(table))
    assert gains == pytest.approx([-1, -1])


def test_an_ideal_detector_has_unit_gain():
    errors = [0, 2e-12, -2e-12, 20e-12, -20e-12]
    table = detector.cycles(period=PERIOD, **sequence(errors))
    gains, used = detector.gains(errors, detector.net_widths(table))
    assert gains == pytest.approx([1, 1, 1, 1])
    assert used == pytest.approx(errors[1:])


def test_a_dead_zone_gives_a_small_gain_and_an_offset_is_removed():
    errors = np.array([0, 2e-12, -2e-12, 20e-12, -20e-12])
    # pulses under 5 ps vanish, and a 3 ps offset sits on every net width
    net = np.where(np.abs(errors) < 5e-12, 0, errors) + 3e-12
    gains, _ = detector.gains(errors, net)
    assert gains == pytest.approx([0, 0, 1, 1])


def test_gains_refuse_garbled_input():
    with pytest.raises(MeasureError):
        detector.gains([1e-12, 2e-12], [1e-12, 2e-12])
    with pytest.raises(MeasureError):
        detector.gains([0, 0], [1e-12, 2e-12])
    with pytest.raises(MeasureError):
        detector.gains([0, 1e-12], [1e-12])
    with pytest.raises(MeasureError):
        detector.gains([0, 1e-12], [1e-12, np.nan])


def test_a_missing_or_doubled_edge_fails():
    edges = sequence([0, 0, 0])
    for name in detector.FIELDS[1:]:
        short = dict(edges, **{name: np.delete(edges[name], 1)})
        with pytest.raises(MeasureError):
            detector.cycles(period=PERIOD, **short)
        doubled = dict(edges, **{name: np.sort(np.append(edges[name], edges[name][1] + 5e-12))})
        with pytest.raises(MeasureError):
            detector.cycles(period=PERIOD, **doubled)
    with pytest.raises(MeasureError):
        detector.cycles(period=PERIOD, **dict(edges, reference=edges["reference"][::-1]))
    with pytest.raises(MeasureError):
        detector.cycles(period=PERIOD, **dict(edges, up_fall=edges["up_rise"] - 1e-12))
    with pytest.raises(MeasureError):
        detector.cycles(period=0, **edges)


def test_wide_levels_are_read_over_each_window():
    t = np.linspace(0, 10e-9, 10001)
    wide = np.where((t > 2e-9) & (t < 6e-9), 0.7, 0.0)
    high, low = detector.held(t, wide, [(2.5e-9, 5.5e-9), (6.5e-9, 9.5e-9), (2.5e-9, 6.5e-9)], 0.35)
    assert high.tolist() == [True, False, False]
    assert low.tolist() == [False, True, False]
    with pytest.raises(MeasureError):
        detector.held(t, wide, [(9e-9, 11e-9)], 0.35)
    with pytest.raises(MeasureError):
        detector.held(t, wide, [], 0.35)


def test_wide_is_judged_by_pulse_width_in_either_order():
    widths = [40e-12, 200e-12, 100e-12]
    right = detector.wide_wrong(widths, [False, True, True], [True, False, False], 130e-12, 70e-12)
    assert right == []
    assert detector.wide_wrong(widths, [True, False, False], [False, True, True], 130e-12, 70e-12) == [0, 1]
    assert detector.wide_wrong(widths[::-1], [True, True, False], [False, False, True], 130e-12, 70e-12) == []
    assert detector.wide_wrong(widths[::-1], [True, False, False], [False, True, True], 130e-12, 70e-12) == [1]
    # a flag that never sets, or never clears, is caught
    assert detector.wide_wrong(widths, [False] * 3, [True] * 3, 130e-12, 70e-12) == [1]
    assert detector.wide_wrong(widths, [True] * 3, [False] * 3, 130e-12, 70e-12) == [0]


def test_wide_refuses_garbled_input():
    with pytest.raises(MeasureError):
        detector.wide_wrong([40e-12], [True, False], [False, True], 130e-12, 70e-12)
    with pytest.raises(MeasureError):
        detector.wide_wrong([np.nan], [True], [False], 130e-12, 70e-12)
    with pytest.raises(MeasureError):
        detector.wide_wrong([40e-12], [True], [False], 70e-12, 130e-12)
