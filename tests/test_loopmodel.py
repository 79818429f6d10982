import importlib.util
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lugsail import loopmodel
from lugsail.loopmodel import Loop, ModelError, Pump

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# hand case: Kv/N 100 MHz/V, 50 uA, 4 ns, 10 kohm, 10 pF
HAND = Loop(kv=100e6, ip=50e-6, r=10e3, c1=10e-12, c2=0.0)
DESIGN = Loop(kv=95e6, ip=50e-6, r=8.5e3, c1=10e-12, c2=0.5e-12)


def hand_sampled_loop():
    """Crossover, phase margin and -3 dB point of the sampled loop with C2 = 0, worked by hand.

    On the unit circle the loop gain is -alpha/2 - beta/(2 x) - j alpha c/(2 s) with s = sin(w T/2),
    c = cos(w T/2) and x = s². |L| = 1 gives 4x² - (alpha² + 2 alpha beta) x - beta² = 0, and
    |L/(1 + L)|² = 1/2 gives 4(1 - alpha) x² - (alpha² + 2 alpha beta + 4 beta) x - beta² = 0."""
    a, b, period = 0.2, 0.004, 4e-9
    x = ((a * a + 2 * a * b) + math.sqrt((a * a + 2 * a * b) ** 2 + 16 * b * b)) / 8
    s, c = math.sqrt(x), math.sqrt(1 - x)
    crossing = 2 * math.asin(s) / (2 * math.pi * period)
    margin = math.degrees(math.atan(a * c * s / (a * x + b)))
    q = a * a + 2 * a * b + 4 * b
    x = (q + math.sqrt(q * q + 16 * (1 - a) * b * b)) / (8 * (1 - a))
    bandwidth = 2 * math.asin(math.sqrt(x)) / (2 * math.pi * period)
    return crossing, margin, bandwidth


def check_map(module):
    """Known answers of one map step, each worked by hand from the definitions of p and u."""
    a, b = 0.2, 0.004

    # oscillator 1 % fast: its edge comes first, a DN pulse until the reference edge
    p, u = module.map_step(0.0, 0.01, a, b)
    assert p == pytest.approx(1 / 1.01 - 1, rel=1e-9)
    assert u == pytest.approx(0.01 + 2 * b * (1 / 1.01 - 1), rel=1e-9)

    # oscillator 1 % slow: an UP pulse ended by the oscillator edge, b p² + (1 + u + a) p = 0.01
    p, u = module.map_step(0.0, -0.01, a, b)
    width = (-(0.99 + a) + math.sqrt((0.99 + a) ** 2 + 4 * b * 0.01)) / (2 * b)
    assert p == pytest.approx(width, rel=1e-9)
    assert u == pytest.approx(-0.01 + 2 * b * width, rel=1e-9)

    # after an UP pulse of 0.02 the reference edge is 0.98 away and the oscillator's 1/(1 + u)
    p, u = module.map_step(0.02, 0.0, a, b)
    assert p == pytest.approx(0.02 / (1 + a), rel=2e-3)
    assert p > 0


def load_patched(tmp_path, patch):
    folder = tmp_path / "lugsail"
    folder.mkdir()
    (folder / "loopmodel.py").write_text((ROOT / "lugsail" / "loopmodel.py").read_text())
    result = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(CASES / patch)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    spec = importlib.util.spec_from_file_location("patched_loopmodel", folder / "loopmodel.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_alpha_and_beta_of_the_hand_case():
    assert loopmodel.alpha(HAND) == pytest.approx(0.2, rel=1e-12)
    assert loopmodel.beta(HAND) == pytest.approx(0.004, rel=1e-12)


def test_kv_is_referred_to_the_divider_output():
    values = {"ip_up": 40e-6, "ip_dn": 60e-6, "r": 10e3, "c1": 10e-12, "c2": 0.0, "tref": 4e-9, "rw": 0.0, "cw": 0.0}
    loop = loopmodel.loop_from_parameters(values, 16, 1.6e9)
    assert loop.kv == pytest.approx(100e6)
    assert loopmodel.alpha(loop) == pytest.approx(0.2)


def test_phase_margin_and_bandwidth_of_the_hand_case():
    crossing, margin, bandwidth = hand_sampled_loop()
    assert crossing == pytest.approx(8.274e6, rel=1e-3)
    assert margin == pytest.approx(73.40, abs=0.01)
    assert bandwidth == pytest.approx(10.79e6, rel=1e-3)
    found_margin, found_crossing = loopmodel.phase_margin(HAND)
    assert found_margin == pytest.approx(margin, abs=0.01)
    assert found_crossing == pytest.approx(crossing, rel=1e-4)
    assert loopmodel.bandwidth(HAND) == pytest.approx(bandwidth, rel=1e-4)


def test_c2_costs_phase_margin():
    with_c2 = Loop(kv=100e6, ip=50e-6, r=10e3, c1=10e-12, c2=0.5e-12)
    assert loopmodel.phase_margin(with_c2)[0] < loopmodel.phase_margin(HAND)[0] - 5


def test_window_load_through_a_small_resistor_adds_to_c2():
    loaded = Loop(kv=100e6, ip=50e-6, r=7.2e3, c1=10e-12, c2=0.5e-12, rw=1.0, cw=0.25e-12)
    plain = Loop(kv=100e6, ip=50e-6, r=7.2e3, c1=10e-12, c2=0.75e-12)
    assert loopmodel.phase_margin(loaded)[0] == pytest.approx(loopmodel.phase_margin(plain)[0], abs=0.01)
    assert loopmodel.bandwidth(loaded) == pytest.approx(loopmodel.bandwidth(plain), rel=1e-4)
    # 50 uA for 100 ps lands on 0.75 pF first
    assert loopmodel.pulse_peak(loaded, 100e-12, 0.35) - 0.35 == pytest.approx(
        loopmodel.pulse_peak(plain, 100e-12, 0.35) - 0.35, rel=1e-3)
    assert loopmodel.pulse_peak(plain, 100e-12, 0.35) - 0.35 == pytest.approx(6.5e-3, rel=0.03)


def test_window_load_through_a_large_resistor_is_not_seen():
    loaded = Loop(kv=100e6, ip=50e-6, r=7.2e3, c1=10e-12, c2=0.5e-12, rw=1e12, cw=25e-15)
    plain = Loop(kv=100e6, ip=50e-6, r=7.2e3, c1=10e-12, c2=0.5e-12)
    assert loopmodel.phase_margin(loaded)[0] == pytest.approx(loopmodel.phase_margin(plain)[0], abs=0.01)
    assert loopmodel.bandwidth(loaded) == pytest.approx(loopmodel.bandwidth(plain), rel=1e-3)


def test_window_load_of_the_detector_costs_a_little_phase_margin():
    loaded = Loop(kv=100e6, ip=50e-6, r=7.2e3, c1=10e-12, c2=0.5e-12, rw=20e3, cw=27e-15)
    plain = Loop(kv=100e6, ip=50e-6, r=7.2e3, c1=10e-12, c2=0.5e-12)
    difference = loopmodel.phase_margin(plain)[0] - loopmodel.phase_margin(loaded)[0]
    assert 0.05 < difference < 1.0
    # a unit charge lands on C2 alone at first, and spreads over every capacitor at last
    rates = loopmodel.modes(loaded)
    assert len(rates) == 2 and all(rate < 0 for rate, _ in rates)
    assert 1 / loaded.total + sum(weight for _, weight in rates) == pytest.approx(1 / 0.5e-12, rel=1e-9)


def test_time_domain_model_with_a_window_load_through_a_small_resistor():
    loaded = Loop(kv=95e6, ip=50e-6, r=7.2e3, c1=10e-12, c2=0.5e-12, rw=1.0, cw=0.25e-12)
    plain = Loop(kv=95e6, ip=50e-6, r=7.2e3, c1=10e-12, c2=0.75e-12)
    pump = Pump(50e-6, 50e-6, 20e-12, 40e-12)
    a = loopmodel.step_response(loaded, pump, 100e-12, 40, 0.35, 250e6)
    b = loopmodel.step_response(plain, pump, 100e-12, 40, 0.35, 250e6)
    assert np.max(np.abs(a - b)) < 0.05e-12


@pytest.mark.parametrize("load", [(20e3, 0.0), (0.0, 25e-15), (-20e3, 25e-15), (20e3, float("nan"))])
def test_window_load_refuses_half_a_load(load):
    with pytest.raises(ModelError):
        Loop(kv=100e6, ip=50e-6, r=7.2e3, c1=10e-12, c2=0.5e-12, rw=load[0], cw=load[1])


def test_map_known_answers():
    check_map(loopmodel)


def test_map_catches_a_swapped_edge(tmp_path):
    with pytest.raises(AssertionError):
        check_map(load_patched(tmp_path, "loopmodel-swapped-edge.patch"))


def test_map_catches_a_doubled_gain(tmp_path):
    with pytest.raises(AssertionError):
        check_map(load_patched(tmp_path, "loopmodel-double-gain.patch"))


@pytest.mark.parametrize("state", [(float("nan"), 0.0), (0.0, float("inf")), (1.0, 0.0), (-1.2, 0.0), (0.1, -1.0),
                                   ("0.1", 0.0), (None, 0.0)])
def test_map_refuses_a_garbled_state(state):
    with pytest.raises(ModelError):
        loopmodel.map_step(state[0], state[1], 0.2, 0.004)


@pytest.mark.parametrize("gains", [(-0.2, 0.004), (0.2, 0.0), (float("nan"), 0.004)])
def test_map_refuses_garbled_gains(gains):
    with pytest.raises(ModelError):
        loopmodel.map_step(0.01, 0.0, *gains)


def test_only_fixed_point_is_zero():
    found = loopmodel.fixed_points(loopmodel.alpha(DESIGN), loopmodel.beta(DESIGN), grid=9)
    assert len(found) == 1
    assert found[0] == pytest.approx((0.0, 0.0), abs=1e-9)


def test_map_settles_from_both_signs():
    for step in (0.1, -0.1):
        widths = loopmodel.map_step_response(0.2, 0.004, step, 200)
        assert abs(widths[-1]) < 1e-3 * abs(step)
        assert np.sign(widths[0]) == np.sign(step)


def test_overload_bounds():
    a, b = 0.2, 0.004
    assert loopmodel.overloaded(0.5, -0.997, a, b)
    assert not loopmodel.overloaded(0.5, -0.99, a, b)
    assert loopmodel.overloaded(-0.5, -0.81, a, b)
    assert not loopmodel.overloaded(-0.5, -0.79, a, b)
    assert loopmodel.overload_margin(a, b, -0.05) == pytest.approx(0.75)
    assert loopmodel.overload_margin(a, b, -0.85) < 0


def test_gardner_agrees_for_small_errors_of_both_signs():
    up = loopmodel.gardner_difference(DESIGN, 0.002)
    down = loopmodel.gardner_difference(DESIGN, -0.002)
    assert up < 0.2 and down < 0.2
    # an UP pulse ends on the oscillator edge that its own proportional kick brings forward
    assert up > down


def test_gardner_response_starts_at_the_step_and_decays():
    times = np.arange(200) * 4e-9
    response = loopmodel.gardner_step_response(DESIGN, 100e-12, times)
    assert response[0] == pytest.approx(100e-12, rel=1e-6)
    assert abs(response[-1]) < 1e-12


def test_time_domain_model_matches_the_map_as_c2_vanishes():
    loop = Loop(kv=100e6, ip=50e-6, r=10e3, c1=10e-12, c2=1e-16)
    offsets = loopmodel.step_response(loop, Pump(50e-6, 50e-6), 100e-12, 30, 0.35, 250e6)
    widths = loopmodel.map_step_response(0.2, 0.004, 0.025, 30) * 4e-9
    assert np.max(np.abs(offsets - widths)) < 0.01 * 100e-12


def test_time_domain_model_of_both_signs_and_unequal_currents():
    late = loopmodel.step_response(DESIGN, Pump(50e-6, 50e-6, 20e-12, 40e-12), 100e-12, 150, 0.35, 250e6)
    early = loopmodel.step_response(DESIGN, Pump(50e-6, 50e-6, 20e-12, 40e-12), -100e-12, 150, 0.35, 250e6)
    assert late[0] == pytest.approx(100e-12, abs=1e-12)
    assert early[0] == pytest.approx(-100e-12, abs=1e-12)
    assert abs(late[-1]) < 1e-12 and abs(early[-1]) < 1e-12
    # a stronger source settles with the feedback early, so the longer DN pulse cancels the overlap's charge
    strong_up = loopmodel.step_response(DESIGN, Pump(55e-6, 50e-6, 20e-12, 40e-12), 100e-12, 150, 0.35, 250e6)
    strong_dn = loopmodel.step_response(DESIGN, Pump(50e-6, 55e-6, 20e-12, 40e-12), 100e-12, 150, 0.35, 250e6)
    assert strong_up[-1] == pytest.approx(-4e-12, rel=0.05)
    assert strong_dn[-1] == pytest.approx(4e-12, rel=0.05)


def test_start_voltage_recovers_a_preset_offset():
    pump = Pump(50e-6, 50e-6, 20e-12, 40e-12)
    offsets = loopmodel.step_response(DESIGN, pump, 100e-12, 2, 0.355, 250e6 + 95e6 * 0.005)
    first_period = offsets[1] - offsets[0] + 4e-9
    found = loopmodel.start_voltage(DESIGN, pump, 100e-12, first_period, 0.35, 250e6)
    assert found == pytest.approx(0.355, abs=1e-6)


def test_clipping_of_a_2ns_pulse():
    assert loopmodel.clipped(DESIGN, 2e-9, 0.25, 0.45, 0.15, 0.55)
    assert not loopmodel.clipped(DESIGN, 100e-12, 0.25, 0.45, 0.15, 0.55)
    # C2 alone takes the first charge: 50 uA for 100 ps on 0.5 pF is 10 mV
    assert loopmodel.pulse_peak(DESIGN, 100e-12, 0.35) - 0.35 == pytest.approx(9.8e-3, rel=0.03)
    assert loopmodel.pulse_peak(DESIGN, 100e-12, 0.35, -1) - 0.35 == pytest.approx(-9.8e-3, rel=0.03)
    width = loopmodel.unclipped_width(DESIGN, 0.25, 0.45, 0.15, 0.55)
    assert 100e-12 < width < 2e-9
    assert loopmodel.pulse_peak(DESIGN, width, 0.45) == pytest.approx(0.55, abs=1e-6)
    # without C2 the full Ip·R lands at once
    assert loopmodel.pulse_peak(HAND, 0.0, 0.35) == pytest.approx(0.85)


def test_agreement_arithmetic():
    measured = np.array([100e-12, 50e-12, 10e-12])
    modelled = np.array([100e-12, 40e-12, 20e-12])
    assert loopmodel.agreement_pct(measured, modelled, 100e-12) == pytest.approx(10.0)
    assert loopmodel.agreement_pct(modelled, measured, 100e-12) == pytest.approx(10.0)
    assert loopmodel.agreement_pct(measured, modelled, -100e-12) == pytest.approx(10.0)
    # swapped edges turn the trajectory over
    assert loopmodel.agreement_pct(-measured, modelled, 100e-12) == pytest.approx(200.0)


@pytest.mark.parametrize("case", [([1.0, 2.0], [1.0], 1.0), ([1.0, float("nan")], [1.0, 2.0], 1.0),
                                  ([1.0, 2.0], [1.0, 2.0], 0.0), ([1.0], [1.0], 1.0)])
def test_agreement_refuses_garbled_input(case):
    with pytest.raises(ModelError):
        loopmodel.agreement_pct(*case)


def nominal_values():
    values = {key: 1.0 for key in loopmodel.KEYS}
    values.update({"tref": 4e-9, "c1": 10e-12})
    return values


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "loop.params"
    loopmodel.write_parameters(path, nominal_values(), "written by a test")
    values = loopmodel.read_parameters(path)
    assert values["tref"] == 4e-9 and values["c1"] == 10e-12
    assert set(values) == set(loopmodel.KEYS)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("tref 4e-09", "tref 4e-O9"),
    lambda text: text.replace("c1 1e-11\n", ""),
    lambda text: text + "c1 1e-11\n",
    lambda text: text.replace("tref 4e-09", "tref = 4e-09"),
    lambda text: text.replace("tref 4e-09", "tref nan"),
])
def test_parameter_file_refuses_garbled_lines(tmp_path, edit):
    path = tmp_path / "loop.params"
    loopmodel.write_parameters(path, nominal_values())
    path.write_text(edit(path.read_text()))
    with pytest.raises(ModelError):
        loopmodel.read_parameters(path)


def test_parameter_file_missing(tmp_path):
    with pytest.raises(ModelError):
        loopmodel.read_parameters(tmp_path / "none.params")


def band_values(temperature, sides, bend=0.0):
    """Every band at 4.0 and 4.2 GHz at the window ends at temperature, and the tables of sides (side: (at, lo, hi)),
    each raised by bend at vmid above the straight line."""
    values = {"temperature": temperature, "vdd": 0.7, "vlo": 0.25, "vmid": 0.35, "vhi": 0.45}
    for band in range(16):
        values[f"f_lo_{band}"], values[f"f_hi_{band}"] = 4.0e9, 4.2e9
        values[f"f_mid_{band}"] = 4.1e9 + bend
        for side, (at, low, high) in sides.items():
            values[f"t_{side}"] = at
            values[f"f_lo_{side}_{band}"], values[f"f_hi_{side}_{band}"] = low, high
            values[f"f_mid_{side}_{band}"] = 0.5 * (low + high) + bend
    return values


def test_band_frequency_between_and_beyond_the_tables():
    values = band_values(25, {"cold": (-40, 4.4e9, 4.6e9), "near": (45, 3.9e9, 4.1e9), "hot": (125, 3.5e9, 3.7e9)})
    assert loopmodel.band_frequency(values, 3, 0.25, 25) == pytest.approx(4.0e9)
    assert loopmodel.band_frequency(values, 3, 0.45, 25) == pytest.approx(4.2e9)
    assert loopmodel.band_frequency(values, 3, 0.35, 35) == pytest.approx(4.05e9)
    assert loopmodel.band_frequency(values, 3, 0.25, 85) == pytest.approx(3.7e9)
    assert loopmodel.band_frequency(values, 3, 0.25, -7.5) == pytest.approx(4.2e9)
    # beyond the outer tables the end segments continue
    assert loopmodel.band_frequency(values, 3, 0.25, 165) == pytest.approx(3.3e9)
    assert loopmodel.band_frequency(values, 3, 0.25, -105) == pytest.approx(4.8e9)


def test_band_frequency_with_the_corner_at_a_range_end_in_either_order():
    hot = band_values(125, {"cold": (-40, 4.8e9, 5.0e9), "near": (105, 4.1e9, 4.3e9), "hot": (125, 4.0e9, 4.2e9)})
    assert loopmodel.band_frequency(hot, 0, 0.25, 115) == pytest.approx(4.05e9)
    assert loopmodel.band_frequency(hot, 0, 0.25, 32.5) == pytest.approx(4.45e9)
    cold = band_values(-40, {"cold": (-40, 4.0e9, 4.2e9), "near": (-20, 3.9e9, 4.1e9), "hot": (125, 3.0e9, 3.2e9)})
    assert loopmodel.band_frequency(cold, 0, 0.25, -30) == pytest.approx(3.95e9)
    assert loopmodel.band_frequency(cold, 0, 0.25, 52.5) == pytest.approx(3.45e9)


def test_band_frequency_bends_at_the_middle_point():
    values = band_values(25, {"cold": (-40, 4.4e9, 4.6e9), "near": (45, 3.9e9, 4.1e9), "hot": (125, 3.5e9, 3.7e9)},
                         bend=0.05e9)
    assert loopmodel.band_frequency(values, 3, 0.35, 25) == pytest.approx(4.15e9)
    # 1.5 GHz/V below the middle and 0.5 GHz/V above it
    assert loopmodel.band_frequency(values, 3, 0.30, 25) == pytest.approx(4.075e9)
    assert loopmodel.band_frequency(values, 3, 0.40, 25) == pytest.approx(4.175e9)
    assert loopmodel.band_frequency(values, 3, 0.20, 25) == pytest.approx(3.925e9)
    assert loopmodel.band_frequency(values, 3, 0.50, 25) == pytest.approx(4.225e9)
    assert loopmodel.band_frequency(values, 3, 0.35, 35) == pytest.approx(4.1e9)


def test_band_frequency_refuses_table_points_out_of_order():
    values = band_values(25, {"cold": (-40, 4.4e9, 4.6e9), "near": (45, 3.9e9, 4.1e9), "hot": (125, 3.5e9, 3.7e9)})
    values["vmid"] = 0.46
    with pytest.raises(ModelError):
        loopmodel.band_frequency(values, 3, 0.35, 25)


def test_keeper_offset_between_the_window_ends():
    values = {"vlo": 0.22, "vhi": 0.48, "keeper_lo": 1.7e-3, "keeper_hi": 2.5e-3}
    assert loopmodel.keeper_offset(values, 0.22) == pytest.approx(1.7e-3)
    assert loopmodel.keeper_offset(values, 0.35) == pytest.approx(2.1e-3)
    assert loopmodel.keeper_offset(values, 0.48) == pytest.approx(2.5e-3)


def test_band_frequency_refuses_one_temperature():
    values = band_values(25, {side: (25, 4.0e9, 4.2e9) for side in loopmodel.SIDES})
    with pytest.raises(ModelError):
        loopmodel.band_frequency(values, 0, 0.3, 30)


def test_linear_drift_of_a_hand_written_file():
    values = band_values(25, {})
    table = loopmodel.linear_drift(values, -1e-3, (-40, 45, 125))
    assert table["t_near"] == 45
    assert table["f_lo_cold_5"] == pytest.approx(4.0e9 * 1.065)
    assert table["f_hi_hot_5"] == pytest.approx(4.2e9 * 0.9)
    assert table["f_mid_near_5"] == pytest.approx(4.1e9 * 0.98)
    values.update(table)
    assert loopmodel.band_frequency(values, 5, 0.25, 35) == pytest.approx(4.0e9 * 0.99)


def test_parameter_file_needs_every_band_table(tmp_path):
    text = (CASES / "nominal.params").read_text()
    for key in ("t_near", "f_hi_hot_15", "f_lo_cold_0", "f_mid_7", "f_mid_hot_3", "keeper_hi", "cw"):
        edited = "\n".join(line for line in text.splitlines() if not line.startswith(key + " "))
        path = tmp_path / f"{key}.params"
        path.write_text(edited + "\n")
        with pytest.raises(ModelError):
            loopmodel.read_parameters(path)
