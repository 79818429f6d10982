import importlib.util
from pathlib import Path

import pytest

from lugsail import datasheet, records

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("datasheet_bench", ROOT / "benches" / "datasheet.py")
generator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generator)

ROWS = [
    {"name": "spe", "figure": "loop.spe_ps", "min": None, "max": 15.0, "unit": "ps", "stretch": False,
     "corners": ("tt", "ss", "ff"), "owner": "specification"},
    {"name": "bw", "figure": "model.bw_mhz", "min": 5.0, "max": 15.0, "unit": "MHz", "stretch": False,
     "corners": ("tt", "ss", "ff"), "owner": "specification"},
    {"name": "relock", "figure": "model.relock_us", "min": None, "max": 1.0, "unit": "us", "stretch": False,
     "corners": ("tt", "ss", "ff"), "owner": "specification"},
    {"name": "jitter", "figure": "model.jitter_ps", "min": None, "max": 4.0, "unit": "ps", "stretch": False,
     "corners": ("tt",), "owner": "specification"},
]

DECK = """.subckt amp in out vdd vss
Nin out in vss vss nmos_lvt l=20n nfin=4 $ 4 fins
Ntail out in vdd vdd pmos_lvt l=40n nfin=3
cload out vss {2p*cscale}
cw_out out vss {cwire}
.ends
.subckt pair a b vss
Npair a b vss vss nmos_lvt l=20n nfin=2
.ends
"""
CORE = """.subckt top in out vdd vss
xamp1 in mid vdd vss amp
xamp2 mid out vdd vss amp
xpair in out vss pair
.ends top
"""


def test_margin_and_state_of_each_row():
    values = [("spe", "tt", 1.2, "ps"), ("spe", "ss", 16.0, "ps"), ("spe", "ff", 1.4, "ps"),
              ("bw", "tt", 7.6, "MHz"), ("bw", "ss", 5.9, "MHz"), ("bw", "ff", 14.2, "MHz"),
              ("relock", "ss", 0.83, "us"), ("relock", "ff", 0.70, "us"), ("jitter", "tt", 2.4, "ps")]
    doubled = [("spe", "ss cwire=3e-16", 14.0, "ps"), ("bw", "ff cwire=3e-16", 14.5, "MHz")]
    pending = {"relock": "missed at tt after three attempts (record): band stepped"}
    text = datasheet.row_table(ROWS, values, doubled, {"spe": "met at all four"}, pending)
    lines = text.splitlines()
    assert lines[2] == ("| spe | `loop.spe_ps` | 1.2 | 16 | 1.4 | at most 15 ps | -1 at ss | 1 at ss, +2 | met at all four "
                        "| schematic | missed at ss |")
    assert lines[3] == ("| bw | `model.bw_mhz` | 7.6 | 5.9 | 14.2 | 5 to 15 MHz | 0.8 at ff | 0.5 at ff, -0.3 | not run "
                        "| model | met |")
    assert lines[4].endswith("| model | not measured at tt (pending: missed at tt after three attempts) |")
    assert "| not measured | 0.83 | 0.7 |" in lines[4]
    assert lines[5].startswith("| jitter | `model.jitter_ps` | 2.4 | not judged | not judged |")
    assert "| not in the records |" in lines[5]


def test_values_left_out_are_taken_as_printed():
    values = [("relock", "ss", 0.83, "us")]
    figures = [("model", "tt", "relock_stepped_us", 1.152), ("model", "ff", "relock_us", 0.704),
               ("model", "ss", "relock_us", 0.5)]
    filled = datasheet.fill_values(ROWS, values, figures)
    assert ("relock", "ff", 0.704, "us") in filled
    assert ("relock", "ss", 0.5, "us") not in filled
    assert not [row for row in filled if row[0] == "relock" and row[1] == "tt"]


def test_crossings_in_a_few_words():
    met = "row bias_start, met on the schematic: 3.094 ns (at most 20) at {0}\n"
    found = {("bias", corner): (f"bias-{corner}.txt", met.format(corner)) for corner in datasheet.CROSSINGS}
    found[("bias", "ss_cold")] = ("bias-ss_cold.txt",
                                  "row bias_start, missed on the schematic: 26.0 ns (at most 20) at ss_cold\n")
    assert datasheet.crossing_summary(found) == {"bias_start": "missed at ss_cold (26.0 ns)"}
    del found[("bias", "ff_slow_rc")]
    assert datasheet.crossing_summary(found)["bias_start"] == "missed at ss_cold (26.0 ns) and no record at ff_slow_rc"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.crossing_summary({("bias", "tt"): ("bias-tt.txt", met.format("tt"))})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.crossing_summary({("bias", "ss_cold"): ("bias-ss_cold.txt", "timed out\n")})


def test_short_reason_is_the_first_clause():
    assert datasheet.short_reason("missed at ss after four recorded attempts (doc): spacing_ps = 4.5") == \
        "missed at ss after four recorded attempts"
    assert datasheet.short_reason("the logic has not been taken through the OpenROAD flow yet") == \
        "the logic has not been taken through the OpenROAD flow yet"


def test_area_from_fins_and_capacitors():
    fins = datasheet.device_fins(DECK)
    assert fins == {"amp": pytest.approx(4 + 3 * 2), "pair": pytest.approx(2)}
    assert datasheet.capacitors_ff(DECK) == {"amp": pytest.approx(2000.0), "pair": 0.0}
    rows = datasheet.area_estimate([DECK], CORE)
    amp = next(row for row in rows if row[0] == "amp")
    assert amp[:4] == ("amp", 2, pytest.approx(20), pytest.approx(4000.0))
    assert amp[4] == pytest.approx(20 * datasheet.FIN_AREA_UM2 + 4000.0 / datasheet.CAPACITOR_DENSITY_FF_PER_UM2)


def test_garbled_decks_are_refused():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.device_fins(DECK.replace(" nfin=4", ""))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.capacitors_ff(DECK.replace("{2p*cscale}", "2p"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.area_estimate([DECK.replace(".subckt pair", ".subckt other")], CORE)


def test_pins_of_the_core_and_the_logic():
    core = datasheet.core_ports((ROOT / "analog" / "pll_core.sp").read_text())
    assert core[:3] == ["ref", "bias_en", "pump_en"] and core[-2:] == ["vdd", "vss"] and len(core) == 75
    ports = datasheet.logic_ports((ROOT / "rtl" / "lugsail_logic.sv").read_text())
    assert ports[0] == ("ref", "input", 1)
    assert ("wdata", "input", 16) in ports and ("rdata", "output", 16) in ports
    assert datasheet.group_ports(["ref", "band0", "band1", "band2", "nsel0", "out0"]) == [
        ("ref", "ref", 1), ("band0", "band2", 3), ("nsel0", "nsel0", 1), ("out0", "out0", 1)]
    text = datasheet.pin_table([("addr", "input", 5), ("band0", "output", 1), ("band1", "output", 1)],
                               {"addr": "address", "band#": "band code"})
    assert "| `addr` [4:0] | input | address |" in text
    assert "| `band0` to `band1` | output | band code |" in text
    with pytest.raises(datasheet.DatasheetError):
        datasheet.pin_table([("addr", "input", 5)], {})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.core_pin_list(["ref", "spare"], {"ref": "in"})


def test_every_pin_and_register_of_the_design_is_described():
    core = datasheet.core_ports((ROOT / "analog" / "pll_core.sp").read_text())
    directions = {key: value[0] for key, value in generator.CORE_PINS.items()}
    datasheet.pin_table(datasheet.core_pin_list(core, directions),
                        {key: value[1] for key, value in generator.CORE_PINS.items()})
    datasheet.pin_table(datasheet.logic_ports((ROOT / "rtl" / "lugsail_logic.sv").read_text()), generator.LOGIC_PINS)
    text = datasheet.register_table((ROOT / "rtl" / "registers.sv").read_text(), generator.REGISTERS)
    assert "| 4 | preset_wait | read and write | 11:0 | 640 |" in text
    assert "| 8 to 15 | trim_set | read and write | 4:0 | 16 |" in text


def test_register_table_follows_the_rtl():
    text = (ROOT / "rtl" / "registers.sv").read_text()
    resets, widths = datasheet.register_resets(text)
    assert resets["ratio"] == 16 and resets["lock_timeout"] == 2048 and resets["trim_set"] == 16
    assert widths["preset_wait"] == 12
    changed = text.replace("preset_wait <= 12'd640;", "preset_wait <= 12'd320;")
    assert "| 4 | preset_wait | read and write | 11:0 | 320 |" in datasheet.register_table(changed, generator.REGISTERS)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.register_table(text.replace("output logic [7:0]  bias_wait", "output logic [5:0]  bias_wait"),
                                 generator.REGISTERS)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.register_table(text.replace("5'd6:", "5'd7:"), generator.REGISTERS)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.register_resets(text.replace("if (!reset_n) begin", "if (reset) begin"))


def test_trim_spread_of_a_small_table():
    rows = records.read_table(CASES / "duty-codes.csv", ["corner", "seed", "output", "code", "untrimmed_pct", "trimmed_pct"])
    spread, summary = datasheet.trim_spread(rows)
    assert sorted(spread) == ["ss", "tt"]
    assert spread["tt"][5] == ([50.6, 49.4], [50.1, 50.3])
    assert summary["tt"] == (48.6, 51.4, 49.9, 50.3, 50.3)
    assert summary["ss"][:2] == (49.1, 51.9)


def test_trim_plot_is_small(tmp_path):
    rows = records.read_table(CASES / "duty-codes.csv", ["corner", "seed", "output", "code", "untrimmed_pct", "trimmed_pct"])
    generator.plot_trim(rows, tmp_path / "trim.png")
    size = (tmp_path / "trim.png").stat().st_size
    assert 1000 < size < 100_000


def test_lock_transient_of_a_small_table(tmp_path):
    rows = records.read_table(CASES / "agreement.csv", ["corner", "cycle", "settling_run_ps", "model_ps",
                                                         "model_from_preset_ps"])
    curves = datasheet.lock_transient(rows)
    assert curves["ff"][0] == [0, 1, 2, 3, 4]
    assert curves["ff"][1][1] == pytest.approx(20.0) and curves["tt"][2][0] == pytest.approx(51.0)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.lock_transient([row for row in rows if row["cycle"] != 2])
    generator.plot_lock(rows, tmp_path / "lock.png")
    assert (tmp_path / "lock.png").stat().st_size < 100_000


def test_tuning_table_needs_every_band():
    rows = [{"corner": "tt", "band": float(band), "ctrl_low_v": 0.22, "f_low_ghz": 2.4 + 0.2 * band, "ctrl_high_v": 0.48,
             "f_high_ghz": 2.7 + 0.2 * band} for band in range(16)]
    curves = datasheet.tuning_lines(rows[::-1])
    assert curves["tt"][15] == (15, (0.22, 0.48), (pytest.approx(5.4), pytest.approx(5.7)))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.tuning_lines(rows[1:])


def test_budget_figures_need_the_printed_part():
    text = "$ signoff sim benches/budget.toml budget --corner tt\nprinted by benches/budget.py:\njitter_ps = 2.302\n"
    assert datasheet.budget_figures(text) == {"jitter_ps": 2.302}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.budget_figures("jitter_ps = 2.302\n")
    with pytest.raises(records.RecordError):
        datasheet.budget_figures(text.replace("2.302", "low"))


def test_standby_currents_by_corner():
    text = ("# generated by make standby\ncorner,block,current_ua\ntt,ring,0.0656\ntt,bias,83.044\ntt,total,83.11\n"
            "ss,ring,1.8586\nss,total,1.8586\n")
    corners = datasheet.standby_currents(text)
    assert list(corners) == ["tt", "ss"]
    assert corners["tt"] == [("ring", 0.0656), ("bias", 83.044), ("total", 83.11)]
    assert corners["ss"][-1] == ("total", 1.8586)


def test_garbled_standby_tables_are_refused():
    for text in ("", "block,current_ua\nring,1\n", "corner,block,current_ua\ntt,ring,x\ntt,total,1\n",
                 "corner,block,current_ua\ntt,ring,1\n", "corner,block,current_ua\ntt,ring,1,2\ntt,total,1\n",
                 "corner,block,current_ua\n"):
        with pytest.raises(datasheet.DatasheetError):
            datasheet.standby_currents(text)
