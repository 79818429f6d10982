import pytest

from lugsail import tables

LIMITS = {"range_high": (4.0, None, "GHz", False), "spe": (None, 15.0, "ps", False),
          "duty": (48.0, 52.0, "%", False), "spur": (None, -35.0, "dBc", True)}


def test_margin_inside_and_outside_each_side():
    assert tables.margin(4.5, 4.0, None) == pytest.approx(0.5)
    assert tables.margin(3.5, 4.0, None) == pytest.approx(-0.5)
    assert tables.margin(10.0, None, 15.0) == pytest.approx(5.0)
    assert tables.margin(51.0, 48.0, 52.0) == pytest.approx(1.0)
    assert tables.margin(48.5, 48.0, 52.0) == pytest.approx(0.5)
    with pytest.raises(tables.TableError):
        tables.margin(1.0, None, None)


def test_worst_corner_in_both_orders():
    values = [("spe", "tt", 2.0, "ps"), ("spe", "ss", 9.0, "ps"), ("range_high", "ss", 4.1, "GHz"),
              ("range_high", "ff", 7.0, "GHz"), ("other", "tt", 1.0, "")]
    for ordered in (values, values[::-1]):
        found = tables.worst(ordered, LIMITS)
        assert found["spe"][:2] == ("ss", 9.0)
        assert found["range_high"][:2] == ("ss", 4.1)
        assert "other" not in found


def test_wireload_table_gives_the_change(tmp_path):
    normal = [("spe", "tt", 2.0, "ps"), ("duty", "ss", 50.5, "%")]
    doubled = [("spe", "tt", 4.0, "ps"), ("duty", "ss", 51.5, "%")]
    text = tables.wireload_table(normal, doubled, LIMITS)
    assert "| spe | at most 15 ps | 2 ps at tt | 13 | 4 ps at tt | 11 | -2 |" in text
    assert "| duty | 48 to 52 % | 50.5 % at ss | 1.5 | 51.5 % at ss | 0.5 | -1 |" in text


def test_values_file_is_read_and_a_garbled_one_refused(tmp_path):
    good = tmp_path / "values.csv"
    good.write_text("row,where,value,unit,netlist\nspe,tt,2.0,ps,schematic\n")
    assert tables.read_values(good) == [("spe", "tt", 2.0, "ps")]
    bad = tmp_path / "bad.csv"
    bad.write_text("row,where,value,unit,netlist\nspe,tt,two,ps,schematic\n")
    with pytest.raises(tables.TableError):
        tables.read_values(bad)
    empty = tmp_path / "empty.csv"
    empty.write_text("row,where\n")
    with pytest.raises(tables.TableError):
        tables.read_values(empty)
    with pytest.raises(tables.TableError):
        tables.read_values(tmp_path / "none.csv")


PRINTED = """bias ss_cold: the command of bench bias exited with 1
row bias_start, not measured: 1 of 1 runs gave no value: at ss_cold, the command exited with 1
"""
PRINTED_MET = """bias ff_hot_low: start_ns=3.094
row bias_start, met on the schematic: 3.094 ns (at most 20) at ff_hot_low
row kv_n_window, missed on the schematic: 140.2 MHz/V (at least 65, at most 130) at ff_hot_low; 6 values from 90 to 140.2
"""


def test_printed_rows_are_read():
    rows = tables.read_printed(PRINTED_MET)
    assert rows[0][:3] == ("bias_start", "met", 3.094)
    assert rows[1][:3] == ("kv_n_window", "missed", 140.2)
    assert tables.read_printed(PRINTED)[0][:3] == ("bias_start", "not measured", None)
    with pytest.raises(tables.TableError):
        tables.read_printed("row bias_start, met on the schematic: fast (at most 20) at tt\n")


def test_crossings_table_needs_every_record():
    records = {("bias", "a"): ("bias-a.txt", PRINTED), ("bias", "b"): ("bias-b.txt", PRINTED_MET)}
    text = tables.crossings_table(records, ["a", "b"])
    assert "not measured (bias-a.txt)" in text
    assert "3.094 ns, met (bias-b.txt)" in text
    with pytest.raises(tables.TableError):
        tables.crossings_table(records, ["a", "b", "c"])
    with pytest.raises(tables.TableError):
        tables.crossings_table({("bias", "a"): ("bias-a.txt", "no rows here\n")}, ["a"])


def test_limits_are_read_through_the_include(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "a"\nfigure = "x.a"\nmax = 2\nunit = "ps"\n')
    (tmp_path / "own.toml").write_text('include = "limits.toml"\n[[spec]]\nname = "b"\nfigure = "x.b"\nmin = 1\n')
    assert tables.rows_of(tmp_path / "own.toml") == {"a": (None, 2, "ps", False), "b": (1, None, "", False)}


def test_rows_judged_at_named_corners_are_found_and_left_out(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "a"\nmax = 2\ncorners = ["tt"]\n')
    (tmp_path / "own.toml").write_text('include = "limits.toml"\n[[spec]]\nname = "b"\nmin = 1\n')
    assert tables.named_corners(tmp_path / "own.toml") == {"a": ["tt"]}
    text = "row a, not measured: no value\nrow b, met on the schematic: 3 ns (at least 1) at x\n"
    table = tables.crossings_table({("bench", "x"): ("bench-x.txt", text)}, ["x"], skip={"a"})
    assert "| bench | b | 3 ns, met (bench-x.txt) |" in table and "| a |" not in table
    (tmp_path / "bad.toml").write_text('[[spec]]\nname = "a"\nmax = 2\ncorners = []\n')
    with pytest.raises(tables.TableError):
        tables.named_corners(tmp_path / "bad.toml")
    with pytest.raises(tables.TableError):
        tables.named_corners(tmp_path / "absent.toml")
