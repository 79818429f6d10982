import pytest

from lugsail import ringwindow
from lugsail.measure import MeasureError


def test_slopes_of_a_known_curve():
    curve = {volts: 3.0e9 + 2.0e9 * volts + 1.0e9 * volts ** 2 for volts in (0.22, 0.24, 0.35, 0.37, 0.46, 0.48)}
    gains = ringwindow.slopes(curve, (0.22, 0.35, 0.46), 0.02)
    assert gains == pytest.approx([2.0e9 + 1.0e9 * 0.46, 2.0e9 + 1.0e9 * 0.72, 2.0e9 + 1.0e9 * 0.94], rel=1e-9)


def test_slopes_refuse_missing_and_bad_points():
    curve = {0.22: 3.0e9, 0.24: 3.1e9, 0.35: 3.5e9}
    with pytest.raises(MeasureError):
        ringwindow.slopes(curve, (0.22, 0.35), 0.02)
    with pytest.raises(MeasureError):
        ringwindow.slopes({0.22: 3.0e9, 0.24: float("nan"), 0.35: 3.5e9, 0.37: 3.6e9}, (0.22, 0.35), 0.02)
    with pytest.raises(MeasureError):
        ringwindow.slopes(curve, (0.22,), 0.02)
    with pytest.raises(MeasureError):
        ringwindow.slopes(curve, (0.22, 0.35), 0.0)


def test_drift_temperatures_stay_inside_the_range():
    assert ringwindow.drift_temperatures(25) == [5, 45]
    assert ringwindow.drift_temperatures(125) == [105]
    assert ringwindow.drift_temperatures(-40) == [-20]
    with pytest.raises(MeasureError):
        ringwindow.drift_temperatures(150)


def test_drift_takes_the_worse_direction_with_its_sign():
    drift = ringwindow.drift_per_degree(4.0e9, 25, {5: 4.08e9, 45: 3.96e9})
    assert drift == pytest.approx(-0.02 / 20)
    assert ringwindow.drift_per_degree(4.0e9, -40, {-20: 4.04e9}) == pytest.approx(0.01 / 20)
    with pytest.raises(MeasureError):
        ringwindow.drift_per_degree(4.0e9, 25, {})
    with pytest.raises(MeasureError):
        ringwindow.drift_per_degree(4.0e9, 25, {25: 4.1e9})
    with pytest.raises(MeasureError):
        ringwindow.drift_per_degree(0.0, 25, {5: 4.1e9})


def test_window_use_of_a_known_band():
    # step 5.5 %, drift 1304 ppm/C over 20 C, window span 10 % of the band
    use = ringwindow.window_use_pct(4.0e9, (3.8e9, 4.22e9), 3.8e9, 4.2e9, -1304e-6)
    assert use == pytest.approx(100 * (0.0275 + 0.02608) / 0.05, rel=1e-9)
    assert ringwindow.window_use_pct(4.0e9, (4.22e9,), 3.8e9, 4.2e9, 0.0) == pytest.approx(55.0, rel=1e-9)


def test_window_use_refuses_a_bad_band():
    with pytest.raises(MeasureError):
        ringwindow.window_use_pct(4.0e9, (), 3.8e9, 4.2e9, 0.0)
    with pytest.raises(MeasureError):
        ringwindow.window_use_pct(4.0e9, (3.8e9,), 4.2e9, 3.8e9, 0.0)
    with pytest.raises(MeasureError):
        ringwindow.window_use_pct(4.0e9, (3.8e9,), 3.8e9, 4.2e9, float("nan"))
    with pytest.raises(MeasureError):
        ringwindow.window_use_pct(-4.0e9, (3.8e9,), 3.8e9, 4.2e9, 0.0)


def test_pushing_of_known_bands_with_its_sign():
    pushed = ringwindow.pushing({11: 4.00e9, 12: 4.20e9}, {11: 4.03e9, 12: 4.19e9}, 0.01)
    assert pushed[11] == pytest.approx(3.0e9)
    assert pushed[12] == pytest.approx(-1.0e9)
    assert ringwindow.pushing({11: 4.03e9}, {11: 4.00e9}, -0.01)[11] == pytest.approx(3.0e9)


def test_pushing_refuses_missing_bands_and_bad_values():
    with pytest.raises(MeasureError):
        ringwindow.pushing({11: 4.0e9}, {12: 4.0e9}, 0.01)
    with pytest.raises(MeasureError):
        ringwindow.pushing({}, {}, 0.01)
    with pytest.raises(MeasureError):
        ringwindow.pushing({11: 4.0e9}, {11: float("nan")}, 0.01)
    with pytest.raises(MeasureError):
        ringwindow.pushing({11: 4.0e9}, {11: 4.1e9}, 0.0)
