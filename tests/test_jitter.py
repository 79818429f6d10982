import math

import numpy as np
import pytest

from lugsail import jitter

KV = 1.6e9
IP = 50e-6
R = 8.5e3
C1 = 10e-12
C2 = 0.5e-12
N = 16


def nominal():
    return {"vdd": 0.7, "temperature": 25, "tref": 4e-9, "vlo": 0.25, "vhi": 0.45, "vmid": 0.35,
            "r": R, "c1": C1, "c2": C2, "ip_up": IP, "ip_dn": IP, "pfd_reset": 45e-12,
            "f_lo_10": 3.70e9, "f_hi_10": 4.02e9, "f_lo_11": 3.90e9, "f_hi_11": 4.26e9}


# integration

def test_flat_density_integrates_to_its_width():
    f = np.logspace(5, 9, 101)
    total = jitter.integrate(f, np.full(f.size, 1e-12))
    assert total == pytest.approx(1e-12 * (125e6 - 1e6), rel=1e-4)


def test_falling_density_integrates_to_known_answer():
    f = np.logspace(5, 9, 101)
    total = jitter.integrate(f, 1e3 / f ** 2)
    assert total == pytest.approx(1e3 * (1 / 1e6 - 1 / 125e6), rel=1e-3)


def test_jitter_of_flat_density():
    # 1 ps at 4 GHz is 2.513e-2 rad, spread evenly over 124 MHz
    density = (2 * math.pi * 4e9 * 1e-12) ** 2 / 124e6
    f = np.logspace(5, 9, 41)
    assert jitter.jitter_seconds(f, np.full(f.size, density), 4e9) == pytest.approx(1e-12, rel=1e-4)


@pytest.mark.parametrize("change", ["short", "nan", "negative", "unsorted", "ragged"])
def test_garbled_density_fails(change):
    f = np.logspace(5, 9, 41)
    density = np.full(f.size, 1e-12)
    if change == "short":
        f = np.logspace(5, 7.5, 41)
    elif change == "nan":
        density[10] = np.nan
    elif change == "negative":
        density[10] = -1e-12
    elif change == "unsorted":
        f = f[::-1].copy()
    else:
        density = density[:-1]
    with pytest.raises(jitter.JitterError):
        jitter.integrate(f, density)


# transfer functions

def test_filter_without_shunt_is_series_rc():
    f = np.array([1e5, 1.872e6, 3e7])
    expected = R + 1 / (2j * np.pi * f * C1)
    assert np.allclose(jitter.filter_impedance(f, R, C1, 0.0), expected, rtol=1e-12)


def test_filter_ends_on_each_capacitor():
    # far below the zero the two capacitors add, far above the pole only the shunt is left, so
    # swapping C1 and C2 moves the top end twentyfold
    low, high = 1e3, 1e11
    z_low = jitter.filter_impedance(low, R, C1, C2)
    z_high = jitter.filter_impedance(high, R, C1, C2)
    assert abs(z_low) * 2 * math.pi * low * (C1 + C2) == pytest.approx(1, rel=1e-3)
    assert abs(z_high) * 2 * math.pi * high * C2 == pytest.approx(1, rel=1e-3)
    swapped = jitter.filter_impedance(high, R, C2, C1)
    assert abs(swapped) * 2 * math.pi * high * C2 < 0.1


def test_second_order_loop_matches_closed_form():
    # with C2 = 0: wn^2 = Ip Kv / (N C1), 2 zeta wn = Ip Kv R / N, Kv in Hz/V
    wn2 = IP * KV / (N * C1)
    damping = IP * KV * R / N
    f = np.array([1e6, 5e6, 2e7, 1e8])
    s = 2j * np.pi * f
    expected = N * (damping * s + wn2) / (s ** 2 + damping * s + wn2)
    paths = jitter.transfers(f, KV, IP, R, C1, 0.0, N)
    assert np.allclose(paths["reference"], expected, rtol=1e-9)
    assert np.allclose(paths["oscillator"], s ** 2 / (s ** 2 + damping * s + wn2), rtol=1e-9)


def test_transfer_limits():
    paths = jitter.transfers(np.array([1e2, 1e11]), KV, IP, R, C1, C2, N)
    assert abs(paths["reference"][0]) == pytest.approx(N, rel=1e-3)
    assert abs(paths["pump"][0]) == pytest.approx(2 * math.pi * N / IP, rel=1e-3)
    assert abs(paths["oscillator"][0]) < 1e-6
    assert abs(paths["oscillator"][1]) == pytest.approx(1, rel=1e-3)
    # the filter's noise reaches the oscillator as a control voltage, Kv / f in phase per volt
    assert abs(paths["control"][1]) == pytest.approx(KV / 1e11, rel=1e-3)


def test_loop_bandwidth_near_plan():
    # the architecture gives about 10 MHz closed-loop bandwidth at Kv/N near 95 MHz/V
    f = np.logspace(5, 9, 4001)
    paths = jitter.transfers(f, 95e6 * N, IP, R, C1, C2, N)
    response = np.abs(paths["reference"]) / N
    bandwidth = f[np.nonzero(response < 1 / math.sqrt(2))[0][0]]
    assert 7e6 < bandwidth < 14e6


# cyclostationary folding

def test_folding_of_stationary_white_source():
    h = np.full(8, 3.0)
    white = np.full(8, 2.0)
    low = np.full((8, 5), 2.0)
    assert np.allclose(jitter.folded(h, low, white), 36.0)


def test_folding_of_gated_source():
    # on for a quarter of the cycle: flicker enters as d^2, the white part as d
    h = np.array([1.0, 0, 0, 0] * 4)
    low = np.tile(np.array([[10.0, 1.0]]).T, 16).T
    white = np.full(16, 1.0)
    duty = 0.25
    expected = duty ** 2 * np.array([100.0, 1.0]) + (duty - duty ** 2)
    assert np.allclose(jitter.folded(h, low, white), expected)


def test_folding_cancels_flicker_of_odd_sensitivity():
    x = np.arange(32) / 32
    h = np.sin(2 * np.pi * x)
    low = np.tile(np.array([[100.0, 1.0]]).T, 32).T
    white = np.ones(32)
    assert np.allclose(jitter.folded(h, low, white), 0.5)


def test_folding_refuses_mismatched_points():
    with pytest.raises(jitter.JitterError):
        jitter.folded(np.ones(8), np.ones((7, 3)), np.ones(8))


# impulse sensitivity

def synthetic_runs(shifts, period=250e-12):
    kicks = jitter.kick_times(period, count=len(shifts), start=1e-9)
    keys = [(f"p{phase}", sense) for phase in range(8) for sense in ("rise", "fall")]
    kicked = {}
    last = {}
    for index, key in enumerate(keys):
        base = index * period / 16 + period * np.arange(0, 40)
        delay = np.zeros(base.size)
        for start, shift in zip(kicks, shifts):
            delay[base > start + 0.3 * period] += shift
        kicked[key] = base + delay
        last[key] = base[3]
    return kicked, last, period, kicks


def test_phase_shifts_have_sign_and_size():
    # a later edge is a phase lag, so a 1 ps delay at 250 ps reads -2 pi / 250
    delays = [1e-12, -0.5e-12, 0.0, 2e-12]
    kicked, last, period, kicks = synthetic_runs(delays)
    shifts = jitter.phase_shifts(kicked, last, period, kicks, post=0.6)
    assert np.allclose(shifts, -2 * np.pi * np.array(delays) / period, rtol=1e-6, atol=1e-9)


def test_phase_shifts_refuse_runs_that_differ_before_the_kicks():
    kicked, last, period, kicks = synthetic_runs([1e-12, 1e-12])
    moved = {key: edges + 0.2e-12 for key, edges in kicked.items()}
    with pytest.raises(jitter.JitterError):
        jitter.phase_shifts(moved, last, period, kicks)


def test_phase_shifts_refuse_missing_crossings():
    kicked, last, period, kicks = synthetic_runs([1e-12, 1e-12])
    with pytest.raises(jitter.JitterError):
        jitter.phase_shifts({key: edges[:3] for key, edges in kicked.items()}, last, period, kicks)


def test_kicks_cover_the_cycle_evenly():
    period = 250e-12
    kicks = jitter.kick_times(period, count=32, start=0.0)
    phases = np.sort(np.mod(kicks / period, 1.0))
    assert np.allclose(np.diff(phases), 1 / 32)


def test_periodic_interpolation_wraps():
    values = jitter.periodic([0.75, 0.25], [1.0, 3.0], np.array([0.0, 0.5, 1.0 - 1e-9]))
    assert np.allclose(values, [2.0, 2.0, 2.0], atol=1e-6)


# parameters and assumptions

def test_band_nearest_window_middle():
    values = jitter.check_params(nominal(), 16)
    band, volts = jitter.band_for(values, 4.0e9)
    assert band == 11
    assert volts == pytest.approx(0.25 + 0.2 * 0.1 / 0.36)
    assert jitter.kvco(values, 11) == pytest.approx(0.36e9 / 0.2)


def test_no_band_holds_target():
    values = jitter.check_params(nominal(), 16)
    with pytest.raises(jitter.JitterError):
        jitter.band_for(values, 4.5e9)


@pytest.mark.parametrize("change", [
    {"c1": None}, {"r": "8.5k ohm"}, {"ip_up": float("nan")}, {"vlo": 0.5}, {"c2": -1e-12},
    {"f_lo_10": None, "f_lo_11": None}, {"f_hi_11": 3.0e9}, {"f_lo_20": 1e9, "f_hi_20": 2e9},
])
def test_garbled_parameters_fail(change):
    params = nominal()
    for key, value in change.items():
        if value is None:
            params.pop(key)
        else:
            params[key] = value
    with pytest.raises(jitter.JitterError):
        jitter.check_params(params, 16)


def test_estimate_fails_on_garbled_parameters_before_any_run(tmp_path):
    params = nominal()
    params.pop("pfd_reset")
    with pytest.raises(jitter.JitterError):
        jitter.estimate(tmp_path, params, 16)
    with pytest.raises(jitter.JitterError):
        jitter.estimate(tmp_path, nominal(), 15)


def test_reference_assumption():
    assert jitter.reference_phase_noise(1e9) == pytest.approx(2e-15, rel=1e-6)
    assert jitter.reference_phase_noise(1e4) == pytest.approx(2 * (1e-15 + 1e-13), rel=1e-6)


def test_divider_edge_jitter_returns_its_sigma():
    # white over the reference's Nyquist band, so the whole band gives back the edge jitter
    tref = 4e-9
    f = np.logspace(5, 9, 41)
    density = jitter.divider_timing_noise(f, tref, 0.5e-12)
    assert math.sqrt(density[0] * 0.5 / tref) == pytest.approx(0.5e-12)


def test_noise_table_without_its_column_fails(tmp_path):
    path = tmp_path / "ring_point0.txt"
    path.write_text("frequency other\n1e5 1e-12\n1e6 1e-12\n")
    with pytest.raises(jitter.JitterError):
        jitter._noise_table(path, ["onoise_spectrum"])


def test_log_without_run_time_fails():
    with pytest.raises(jitter.JitterError):
        jitter.run_seconds("Note: Simulation executed from .control section\n")


def test_steady_current_sets_the_mean():
    # mean 1e13 rad/C and 2 uA give 2e7 / 2 pi Hz
    sensitivity = np.array([3e13, -1e13])
    moved, predicted = jitter.check_mean(sensitivity, 2e-6, 3.1e6)
    assert predicted == pytest.approx(2e7 / (2 * math.pi))
    assert np.mean(moved) * 2e-6 / (2 * math.pi) == pytest.approx(3.1e6)
    assert moved[0] - moved[1] == pytest.approx(4e13)
    moved, _ = jitter.check_mean(sensitivity, 2e-6, 1.7e6)
    assert np.mean(moved) * 2e-6 / (2 * math.pi) == pytest.approx(1.7e6)
    for shift in (-3.18e6, 6.37e6, 1.5e6, 0.0, float("nan")):
        with pytest.raises(jitter.JitterError):
            jitter.check_mean(sensitivity, 2e-6, shift)


def test_kick_source_carries_its_charge():
    line = jitter.kick_source([1e-9, 2e-9], 0.5e-15)
    values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    times, currents = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) > 0)
    assert line.startswith("ikick 0 p0 ")
    assert np.trapezoid(currents, times) == pytest.approx(2 * 0.5e-15, rel=1e-6)
