import numpy as np
import pytest

from lugsail import seeds
from lugsail.measure import MeasureError


@pytest.fixture
def tool(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt a x\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_the_seed_comes_before_the_header_and_the_offsets_replace_the_netlist(tool):
    text = seeds.includes(tool / "offsets.spice", 7)
    lines = text.splitlines()
    assert lines[0] == ".option seed=7"
    assert "header.spice" in lines[1]
    assert "offsets.spice" in lines[2] and "cells.spice" not in text


def test_without_a_seed_the_merged_netlist_is_read(tool):
    text = seeds.includes()
    assert ".option seed" not in text and "cells_merged.spice" in text
    assert (tool / "cells_merged.spice").read_text() == ".subckt a x\n.ends\n"


def test_a_deck_that_reads_single_devices_gets_the_tool_netlist(tool):
    text = seeds.includes(merged=False)
    assert "cells.spice" in text and "cells_merged" not in text


def test_a_seed_without_offsets_or_offsets_without_a_seed_fail(tool):
    with pytest.raises(MeasureError):
        seeds.includes(None, 3)
    with pytest.raises(MeasureError):
        seeds.includes(tool / "offsets.spice", None)


def test_extremes_and_worst_seed_in_either_order():
    assert seeds.extremes([3.0, 1.0, 2.0]) == (1.0, 3.0)
    assert seeds.extremes([2.0, 3.0, 1.0]) == (1.0, 3.0)
    assert seeds.worst_seed([0.5, -2.0, 1.0], (1, 2, 3)) == (2, -2.0)
    assert seeds.worst_seed([1.0, -2.0, 0.5][::-1], (1, 2, 3)) == (2, -2.0)


def test_a_seed_without_a_figure_fails():
    with pytest.raises(MeasureError):
        seeds.extremes([])
    with pytest.raises(MeasureError):
        seeds.extremes([1.0, np.nan])
    with pytest.raises(MeasureError):
        seeds.worst_seed([1.0, np.inf], (1, 2))
    with pytest.raises(MeasureError):
        seeds.worst_seed([1.0], (1, 2))
