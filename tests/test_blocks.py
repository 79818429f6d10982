import numpy as np
import pytest

from lugsail import blocks
from lugsail.measure import MeasureError

LPF = """.subckt lpf ctrl held hold preset vmid vss
rzero ctrl series {8.5k*rscale}
Nhold series hold held held pmos_lvt l=20n nfin=240
c1 held vss {10p*cscale}
c2 ctrl vss {0.5p*cscale}
.ends
"""


def square(period, high, start, stop, step=1e-13, vdd=0.7):
    t = np.arange(start, stop, step)
    v = np.where(np.mod(t, period) < high, vdd, 0.0)
    return t, v


def test_filter_values_take_the_corner_scales():
    r, c1, c2 = blocks.filter_values(LPF, 1.2, 0.8)
    assert r == pytest.approx(10.2e3)
    assert c1 == pytest.approx(8e-12)
    assert c2 == pytest.approx(0.4e-12)


@pytest.mark.parametrize("text", [LPF.replace("{10p*cscale}", "10p"), LPF.replace("c2 ctrl", "c3 ctrl"),
                                  LPF.replace("{8.5k*rscale}", "{8.5k*wscale}"),
                                  LPF.replace(".ends", "c1 held vss {1p*cscale}\n.ends")])
def test_filter_values_refuse_a_garbled_netlist(text):
    with pytest.raises(MeasureError):
        blocks.filter_values(text, 1.0, 1.0)


def test_duty_cycle_of_a_known_wave():
    t, v = square(250e-12, 100e-12, 0.0, 3e-9)
    assert blocks.duty_cycle(t, v, 0.35, 0.0) == pytest.approx(0.4, abs=2e-3)
    t, v = square(250e-12, 150e-12, 0.0, 3e-9)
    assert blocks.duty_cycle(t, v, 0.35, 0.0) == pytest.approx(0.6, abs=2e-3)


def test_duty_cycle_needs_edges():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        blocks.duty_cycle(t, np.zeros_like(t), 0.35, 0.0)


def test_edge_delay_of_a_known_divider():
    clock = np.arange(0, 20e-9, 250e-12)
    events = clock[8::16] + 60e-12
    assert blocks.edge_delay(clock, events, 250e-12) == pytest.approx(60e-12)
    with pytest.raises(MeasureError):
        blocks.edge_delay(clock, clock[8::16] + 240e-12, 250e-12)
    with pytest.raises(MeasureError):
        blocks.edge_delay(clock, np.array([-1e-9]), 250e-12)


def pulses(up_first, widths, period=4e-9, cycles=3, step=1e-13, vdd=0.7):
    """UP and DN trains with rises at up_first and up_first + skew, both falling at the given widths."""
    t = np.arange(0, cycles * period, step)
    up = np.zeros_like(t)
    dn = np.zeros_like(t)
    (up_rise, up_width), (dn_rise, dn_width) = widths
    for k in range(cycles):
        base = k * period + up_first
        up[(t >= base + up_rise) & (t < base + up_rise + up_width)] = vdd
        dn[(t >= base + dn_rise) & (t < base + dn_rise + dn_width)] = vdd
    return t, up, dn


def test_detector_delays_of_known_pulses():
    t, up, dn = pulses(1e-9, ((20e-12, 45e-12), (20e-12, 45e-12)))
    reference = np.arange(3) * 4e-9 + 1e-9
    pairs = blocks.pulse_pairs(t, up, dn, 0.35)
    delay, overlap = blocks.detector_delays(reference, pairs)
    assert delay == pytest.approx(20e-12, abs=0.2e-12)
    assert overlap == pytest.approx(45e-12, abs=0.2e-12)


def test_detector_overlap_with_unequal_pulses_in_both_orders():
    t, up, dn = pulses(1e-9, ((20e-12, 145e-12), (120e-12, 45e-12)))
    overlap = blocks.detector_delays([1e-9], blocks.pulse_pairs(t, up, dn, 0.35))[1]
    assert overlap == pytest.approx(45e-12, abs=0.2e-12)
    t, up, dn = pulses(1e-9, ((120e-12, 45e-12), (20e-12, 145e-12)))
    overlap = blocks.detector_delays([0.9e-9], blocks.pulse_pairs(t, up, dn, 0.35))[1]
    assert overlap == pytest.approx(45e-12, abs=0.2e-12)


def test_detector_refuses_pulses_that_do_not_overlap():
    t, up, dn = pulses(1e-9, ((20e-12, 30e-12), (120e-12, 30e-12)))
    with pytest.raises(MeasureError):
        blocks.detector_delays([1e-9], blocks.pulse_pairs(t, up, dn, 0.35))


def test_pump_current_less_idle():
    t = np.linspace(0, 4e-9, 4001)
    current = np.where((t > 1e-9) & (t < 1.5e-9), -50e-6, 2e-6)
    assert -blocks.pump_current(t, current, 1e-9, 1.5e-9, 2e-6) == pytest.approx(52e-6)
    with pytest.raises(MeasureError):
        blocks.pump_current(t, current, 1e-9, 1.0001e-9, 0.0)


def test_compliance_of_a_known_sweep():
    volts = np.array([0.1, 0.2, 0.3, 0.4, 0.5, 0.6])
    up = np.array([50, 50, 50, 50, 50, 30]) * 1e-6
    dn = np.array([30, 50, 50, 50, 50, 50]) * 1e-6
    low, high = blocks.compliance(volts, up, dn, 0.35)
    assert low == pytest.approx(0.2 - 0.1 * 0.1 / 0.4)
    assert high == pytest.approx(0.5 + 0.1 * 0.1 / 0.4)
    # the worse of the two currents sets each end, whichever it is
    low, high = blocks.compliance(volts, dn, up, 0.35)
    assert (low, high) == pytest.approx((0.2 - 0.1 * 0.1 / 0.4, 0.5 + 0.1 * 0.1 / 0.4))


def test_compliance_refuses_garbled_sweeps():
    volts = np.array([0.1, 0.2, 0.3])
    with pytest.raises(MeasureError):
        blocks.compliance(volts[::-1], np.ones(3), np.ones(3), 0.2)
    with pytest.raises(MeasureError):
        blocks.compliance(volts, np.ones(3), np.ones(2), 0.2)
    with pytest.raises(MeasureError):
        blocks.compliance(volts, np.ones(3), np.ones(3), 0.5)


def test_drift_per_degree():
    assert blocks.drift_per_degree(4.0e9, 3.96e9, 125, 105) == pytest.approx(5e-4)
    assert blocks.drift_per_degree(3.96e9, 4.0e9, 105, 125) == pytest.approx(0.04 / 3.96 / 20)
    with pytest.raises(MeasureError):
        blocks.drift_per_degree(4e9, 4e9, 25, 25)


def test_trip_points_of_a_known_ramp():
    plus = np.concatenate([np.linspace(0.24, 0.26, 41), np.linspace(0.26, 0.24, 41)])
    decisions = np.concatenate([plus[:41] > 0.2520, plus[41:] > 0.2480])
    up, down = blocks.trip_points(np.arange(plus.size), decisions, plus)
    assert up == pytest.approx(0.25225, abs=1e-6)
    assert down == pytest.approx(0.24825, abs=1e-6)


def test_trip_points_refuse_a_stuck_or_inverted_decision():
    plus = np.linspace(0.24, 0.26, 20)
    with pytest.raises(MeasureError):
        blocks.trip_points(np.arange(20), np.zeros(20, dtype=bool), plus)
    with pytest.raises(MeasureError):
        blocks.trip_points(np.arange(20), plus < 0.25, plus)


def _window_log(monkeypatch, current):
    text = "" if current is None else f"window_re = {current.real:.9e}\nwindow_im = {current.imag:.9e}\n"
    monkeypatch.setattr(blocks.spice, "includes", lambda merged=True: "")
    monkeypatch.setattr(blocks.spice, "run_deck", lambda text_, folder, name, tstop=None: text)


def test_window_load_of_a_series_r_c(monkeypatch):
    omega = 2 * np.pi * 100e6
    _window_log(monkeypatch, -1 / (20e3 + 1 / (1j * omega * 25e-15)))
    resistance, capacitance = blocks.window_load(None, 0.35)
    assert resistance == pytest.approx(20e3, rel=1e-6)
    assert capacitance == pytest.approx(25e-15, rel=1e-6)


@pytest.mark.parametrize("current", [None, 1 / (20e3 + 1 / (1j * 2 * np.pi * 100e6 * 25e-15))])
def test_window_load_refuses_a_missing_or_reversed_current(monkeypatch, current):
    _window_log(monkeypatch, current)
    with pytest.raises(MeasureError):
        blocks.window_load(None, 0.35)


def test_breakpoints_of_known_windows():
    line, count = blocks.breakpoints("breaks", [(1e-9, 1.01e-9), (0.0, 5e-12), (1.005e-9, 1.02e-9)], 5e-12)
    assert count == 6
    assert line == ("vbreaks breaks 0 pwl(0 0 5.000000e-12 0 1.000000e-09 0 1.005000e-09 0 1.010000e-09 0 "
                    "1.015000e-09 0 1.020000e-09 0)")


@pytest.mark.parametrize("windows, spacing", [([(1e-9, 2e-9)], 0.0), ([(2e-9, 1e-9)], 5e-12), ([(-1e-9, 1e-9)], 5e-12),
                                              ([], 5e-12), ([(0.0, 0.0)], 5e-12)])
def test_breakpoints_refuse_garbled_windows(windows, spacing):
    with pytest.raises(MeasureError):
        blocks.breakpoints("breaks", windows, spacing)


def test_restart_ends_the_given_share_of_a_period_after_the_due_edge(monkeypatch):
    stops = []

    def run(folder, n, ring_en, release, stop, tmax, name, first_fall=False):
        stops.append(stop)
        return np.array([release + 2e-9]), np.array([release + 4.25e-9])

    monkeypatch.setattr(blocks, "divider_restart", run)
    rise, fall, error = blocks.restart("unused", 16, (4e-9, 2e-9, 10e-9), 0.25)
    assert stops == [pytest.approx(13.2e-9, abs=1e-15)]
    assert (rise, fall, error) == (pytest.approx(2e-9), pytest.approx(4.25e-9), pytest.approx(0.25e-9))
    with pytest.raises(MeasureError):
        monkeypatch.setattr(blocks, "divider_restart", lambda *args, **kwargs: (np.array([]), np.array([])))
        blocks.restart("unused", 16, (4e-9, 2e-9, 10e-9), 0.25)


def test_restart_goes_again_at_the_next_step(monkeypatch):
    runs = []

    def run(folder, n, ring_en, release, stop, tmax, name, first_fall=False):
        runs.append((tmax, name))
        if tmax > 3e-12:
            raise blocks.spice.SimulationError("time step too small")
        return np.array([release + 2e-9]), np.array([release + 4.25e-9])

    monkeypatch.setattr(blocks, "divider_restart", run)
    assert blocks.restart("unused", 12, (4e-9, 2e-9, 10e-9), 0.25, (4e-12, 2e-12))[1] == pytest.approx(4.25e-9)
    assert runs == [(4e-12, "divider_restart_12"), (2e-12, "divider_restart_12_2ps")]
    runs.clear()
    with pytest.raises(blocks.spice.SimulationError):
        blocks.restart("unused", 12, (4e-9, 2e-9, 10e-9), 0.25, (4e-12,))


def _comparator_wave(vlo, offset, step=10e-12):
    period, settle, cycles, span = 4e-9, 16e-9, 25, 10e-3
    time = np.arange(0.0, settle + 2 * cycles * period + step / 2, step)
    ramp = (np.clip(time - settle, 0, cycles * period) - np.clip(time - settle - cycles * period, 0, cycles * period))
    ctrl = vlo - span + 2 * span * ramp / (cycles * period)
    clk = 0.7 * (np.sin(2 * np.pi * (time + 1e-9) / period) > 0)
    return {"time": time, "v(clk)": clk, "v(dec)": 0.7 * (ctrl > vlo - offset), "v(ctrl)": ctrl}


@pytest.mark.parametrize("offset", [1e-3, -1.5e-3])
def test_comparator_offset_of_a_known_comparator_and_its_retry(monkeypatch, tmp_path, offset):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    runs = []

    def run(body, folder, name, stop, tmax, steps, vectors, uic=True):
        runs.append((name, tmax, "vbreaks breaks 0 pwl(" in body, ".ic v(xduty.xp)=0 v(xduty.xm)=0.7" in body))
        if len(runs) == 1:
            raise blocks.spice.SimulationError("time step too small")
        return _comparator_wave(0.22, offset)

    monkeypatch.setattr(blocks.spice, "run_transient", run)
    assert blocks.comparator_offset(tmp_path, 0.22) == pytest.approx(offset, abs=0.25e-3)
    assert runs == [("comparator", 20e-12, True, True), ("comparator_2ps", 2e-12, False, True)]


def test_comparator_offset_refuses_a_stuck_decision(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    wave = _comparator_wave(0.22, 0.0)
    wave["v(dec)"] = np.zeros_like(wave["time"])
    monkeypatch.setattr(blocks.spice, "run_transient", lambda *args, **kwargs: wave)
    with pytest.raises(MeasureError):
        blocks.comparator_offset(tmp_path, 0.22)


def test_restart_run_pauses_at_the_rise_and_ends_at_the_fall():
    lines = blocks.restart_stops(15.2e-9, 2e-12, 8.2e-9, 0.35, ["v(fb)"], "run.txt").splitlines()
    rise = lines.index("stop when time > 8.200000e-09 when v(fb) > 0.350000")
    run = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    fall = lines.index("stop when v(fb) < 0.350000")
    assert rise < run < fall < lines.index("resume")
    assert lines.count("stop after 30400") == 2
    assert lines[run] == "tran 2e-12 1.52e-08 0 2e-12 uic"


def test_restart_run_refuses_a_release_outside_it():
    with pytest.raises(MeasureError):
        blocks.restart_stops(8e-9, 2e-12, 8.2e-9, 0.35, ["v(fb)"], "run.txt")


def test_the_planted_zero_resistor_is_half_the_drawn_one(tmp_path):
    import shutil
    import subprocess
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    (tmp_path / "analog").mkdir()
    shutil.copy(root / "analog" / "lpf.sp", tmp_path / "analog" / "lpf.sp")
    drawn = blocks.filter_values((tmp_path / "analog" / "lpf.sp").read_text(), 1.0, 1.0)
    result = subprocess.run(["patch", "-p1", "-F", "0", "-d", str(tmp_path), "-i",
                             str(root / "tests" / "cases" / "lpf-rzero-half.patch")], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    planted = blocks.filter_values((tmp_path / "analog" / "lpf.sp").read_text(), 1.0, 1.0)
    assert planted[0] == pytest.approx(drawn[0] / 2)
    assert planted[1:] == drawn[1:]
