import importlib.util
from pathlib import Path

import numpy as np
import pytest

from lugsail import power, standby
from lugsail.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
VDD = 0.7

spec = importlib.util.spec_from_file_location("standby_bench", ROOT / "benches" / "standby.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def wave():
    """2 ns settling to a ring drawing 0.5 uA and a bias drawing 80 uA, both from the supply."""
    time = np.linspace(0, 2e-9, 1001)
    settle = np.exp(-time / 0.1e-9)
    ring = -0.5e-6 - 20e-6 * settle
    bias = -80e-6 + 5e-6 * settle
    return {"time": time, "i(vdd)": ring + bias, "i(vsupply_ring)": ring, "i(vsupply_bias)": bias}


def test_known_currents_are_read_at_the_end_and_add_up():
    data = wave()
    values = standby.last_values(data, ["i(vdd)", "i(vsupply_ring)", "i(vsupply_bias)"])
    parts = standby.drawn_ua(values, {"ring": "vsupply_ring", "bias": "vsupply_bias"})
    assert parts["ring"] == pytest.approx(0.5, rel=1e-3)
    assert parts["bias"] == pytest.approx(80.0, rel=1e-3)
    assert standby.check_total(parts, -values["i(vdd)"] * 1e6) == pytest.approx(80.5, rel=1e-3)
    assert standby.check_steady(data, "i(vdd)", 0.5e-9, 0.05e-6) < 0.05e-6


def test_a_missing_garbled_or_unsettled_current_fails():
    data = wave()
    with pytest.raises(MeasureError):
        standby.last_values(data, ["i(vsupply_pump)"])
    data["i(vsupply_ring)"][-1] = np.nan
    with pytest.raises(MeasureError):
        standby.last_values(data, ["i(vsupply_ring)"])
    with pytest.raises(MeasureError):
        standby.check_steady(wave(), "i(vdd)", 1.8e-9, 0.05e-6)
    with pytest.raises(MeasureError):
        standby.check_steady(wave(), "i(vdd)", 3e-9, 0.05e-6)


def test_groups_that_miss_the_supply_total_fail():
    with pytest.raises(MeasureError):
        standby.check_total({"ring": 0.5, "bias": 80.0}, 160.5)
    with pytest.raises(MeasureError):
        standby.check_total({"ring": 0.5}, -0.5)


def test_a_ring_out_of_its_held_state_fails():
    held = [0.0] * 4 + [VDD] * 4
    standby.check_held(held, VDD)
    fight = [0.074, 0.08, 0.096, 0.096, 0.527, VDD, VDD, VDD]
    standby.check_held(fight, VDD)
    with pytest.raises(MeasureError):
        standby.check_held(held[:3] + [0.4] + held[4:], VDD)
    with pytest.raises(MeasureError):
        standby.check_held(held[4:] + held[:4], VDD)
    with pytest.raises(MeasureError):
        standby.check_rails({"xcore.xpfd.up_q": 0.39}, VDD)


def test_the_held_source_goes_inside_the_named_top():
    text = ".subckt top a held vss\nc1 held vss 1p\n.ends top\n.subckt other held\n.ends other"
    placed = standby.hold_node(text, "top", "held", 0.35)
    lines = placed.splitlines()
    assert lines[2] == "vstandby_held held vss 0.35"
    assert lines[3] == ".ends top"
    with pytest.raises(MeasureError):
        standby.hold_node(text, "top", "ctrl", 0.35)
    with pytest.raises(MeasureError):
        standby.hold_node(text, "missing", "held", 0.35)


def test_the_deck_feeds_every_block_through_its_own_source():
    text = bench.deck()
    for group in bench.GROUPS:
        assert f"{bench.source(group)} {power.supply_net(group)} vdd 0" in text
    assert "vstandby_held held vss 0.35" in text
    instance = next(line for line in text.splitlines() if line.startswith("xcore "))
    words = instance.split()
    assert words[-1] == power.SPLIT_CELL
    # ref, bias_en, pump_en, ring_en, div_en, hold and preset as the sequencer holds them
    assert words[1:8] == ["lo", "hi", "hi", "lo", "lo", "hi", "lo"]
