import importlib.util
from pathlib import Path

import numpy as np
import pytest

from lugsail import netlist, power
from lugsail.measure import MeasureError, read_table

ROOT = Path(__file__).resolve().parent.parent
VDD = 0.7
PERIOD = 4e-9
REFERENCE = 1e-9 + PERIOD * np.arange(11)

spec = importlib.util.spec_from_file_location("power_bench", ROOT / "benches" / "power.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def wave():
    """Ring at 4 GHz drawing 200 uA with a ripple, and a pump drawing 10 uA with a 500 uA, 0.2 ns pulse
    after each reference fall."""
    t = np.linspace(0, 45e-9, 90001)
    ring = -200e-6 - 300e-6 * np.sin(2 * np.pi * 4e9 * t)
    since = np.mod(t - REFERENCE[0], PERIOD)
    pump = -10e-6 - np.where(since < 0.2e-9, 500e-6, 0.0)
    ref = np.where(since < PERIOD / 2, 0.0, VDD)
    tap = np.where(np.mod(t, 0.25e-9) < 0.125e-9, VDD, 0.0)
    return {"time": t, "v(ref)": ref, "v(tap)": tap, "i(vsupply_ring)": ring, "i(vsupply_pump)": pump,
            "i(vdd)": ring + pump}


def test_known_currents_give_their_power_over_whole_periods():
    data = wave()
    begin, end = power.reference_window(REFERENCE, 4e-9, 2)
    assert (begin, end) == pytest.approx((5e-9, 13e-9))
    powers = power.block_power(data, {"ring": "vsupply_ring", "pump": "vsupply_pump"}, VDD, begin, end)
    assert powers["ring"] == pytest.approx(VDD * 200e-6, rel=2e-3)
    assert powers["pump"] == pytest.approx(VDD * 35e-6, rel=2e-3)
    total = power.block_power(data, {"supply": "vdd"}, VDD, begin, end)["supply"]
    assert power.check_total(powers, total) == pytest.approx(VDD * 235e-6, rel=2e-3)


def test_window_needs_enough_reference_edges():
    with pytest.raises(MeasureError):
        power.reference_window(REFERENCE, 30e-9, 3)
    with pytest.raises(MeasureError):
        power.reference_window(REFERENCE[::-1], 0, 2)
    with pytest.raises(MeasureError):
        power.reference_window(REFERENCE, 0, 0)


def test_a_missing_or_garbled_current_fails(tmp_path):
    data = wave()
    with pytest.raises(MeasureError):
        power.block_power(data, {"ring": "vsupply_ring", "bias": "vsupply_bias"}, VDD, 5e-9, 13e-9)
    data["i(vsupply_ring)"][20000] = np.nan
    with pytest.raises(MeasureError):
        power.block_power(data, {"ring": "vsupply_ring"}, VDD, 5e-9, 13e-9)
    table = tmp_path / "power.txt"
    table.write_text("time i(vsupply_ring)\n0 -1e-4\n1e-9 -1e-4\n2e-9 garbled\n")
    with pytest.raises(MeasureError):
        read_table(table)


def test_groups_that_miss_part_of_the_supply_fail():
    assert power.check_total({"ring": 1.0e-4, "pump": 2.0e-5}, 1.2e-4) == pytest.approx(1.2e-4)
    with pytest.raises(MeasureError):
        power.check_total({"ring": 1.0e-4}, 1.2e-4)
    with pytest.raises(MeasureError):
        power.check_total({"ring": 1.0e-4}, 0.0)


def test_bench_measures_blocks_ring_and_total():
    data = wave()
    idle = {f"i(vsupply_{group})": np.zeros(data["time"].size) for group in bench.GROUPS if group not in ("ring", "pump")}
    groups, total, ring, window, drift = bench.measure_power(dict(data, **idle), VDD)
    assert window == pytest.approx((25e-9, 41e-9), abs=1e-12)
    assert drift == pytest.approx(0, abs=1e-7)
    fading = -100e-6 * (45e-9 - data["time"]) / 45e-9
    data["i(vsupply_ring)"] = data["i(vsupply_ring)"] + fading
    data["i(vdd)"] = data["i(vdd)"] + fading
    _, _, _, _, drift = bench.measure_power(dict(data, **idle), VDD)
    assert drift == pytest.approx(VDD * 100e-6 * (4 - 16) / 45, rel=1e-2)
    assert ring == pytest.approx(4e9, rel=1e-3)
    assert groups["ring"] == pytest.approx(VDD * 200e-6, rel=2e-3)
    assert sum(groups.values()) == pytest.approx(total, rel=1e-6)


def test_bench_fails_on_an_unparsed_current_or_a_ring_off_4ghz():
    data = wave()
    with pytest.raises(MeasureError):
        bench.measure_power(data, VDD)
    idle = {f"i(vsupply_{group})": np.zeros(data["time"].size) for group in bench.GROUPS if group not in ("ring", "pump")}
    data["v(tap)"] = np.where(np.mod(data["time"], 1 / 4.05e9) < 0.5 / 4.05e9, VDD, 0.0)
    with pytest.raises(MeasureError):
        bench.measure_power(dict(data, **idle), VDD)
    data["v(tap)"] = np.where(np.mod(data["time"], 1 / 4.03e9) < 0.5 / 4.03e9, VDD, 0.0)
    assert bench.measure_power(dict(data, **idle), VDD)[2] == pytest.approx(4.03e9, rel=1e-3)


def core_text():
    return (ROOT / "analog" / "pll_core.sp").read_text()


def test_split_top_puts_each_block_on_its_own_supply():
    split = power.split_supplies(core_text())
    lines = netlist.subcircuits(split)[power.SPLIT_CELL]
    for group, instances in power.BLOCKS.items():
        for instance in instances:
            words = next(words for words in lines if words[0] == instance)
            assert f"vdd_{group}" in words and "vdd" not in words
    assert "vdd_pump" in next(words for words in lines if words[0] == "xlpf")
    leaves = "\n".join(path.read_text() for path in (ROOT / "analog").glob("*.sp") if path.stem != "pll_core")
    assert netlist.device_count(netlist.subcircuits(leaves + split), power.SPLIT_CELL) == \
        netlist.device_count(netlist.subcircuits(leaves + core_text()), "pll_core")


def test_split_refuses_a_block_left_out_or_named_twice():
    text = core_text().replace(".ends pll_core", "xspare p0 spare vdd vss outbuf\n.ends pll_core")
    with pytest.raises(MeasureError):
        power.split_supplies(text)
    with pytest.raises(MeasureError):
        power.split_supplies(core_text(), dict(power.BLOCKS, spare=("xspare",)))
    with pytest.raises(MeasureError):
        power.split_supplies(core_text(), dict(power.BLOCKS, again=("xbias",)))
    with pytest.raises(MeasureError):
        power.split_supplies(core_text().replace("xdiv2 tap div_en half halfb vdd", "xdiv2 tap vdd half halfb vdd"))


def test_table_has_its_header_and_total():
    text = power.table({"ring": 4.5e-4, "pump": 2.5e-5})
    assert text.splitlines() == ["block,power_uw", "ring,450.00", "pump,25.00", "total,475.00"]
