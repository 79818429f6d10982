import subprocess

import pytest

from lugsail import logicsim


def ladder(first, ratio=1.045):
    """Counts of sixteen bands, each about 4.5 % faster than the one below."""
    return {band: round(first * ratio ** band) for band in range(16)}


def search_asking(counts, folder):
    """The search run as the loop bench runs it, giving a band's count only when the search asks."""
    given = {}
    for _ in range(17):
        try:
            return logicsim.band_search(given, folder), sorted(given)
        except logicsim.MissingCount as missing:
            given[missing.band] = counts[missing.band]
    raise AssertionError("the search kept asking")


def test_counts_of_the_target_at_each_ratio():
    assert logicsim.window_count(4.0e9, 16) == 256
    assert logicsim.window_count(3.5e9, 14) == 256
    assert logicsim.window_count(3.0e9, 12) == 256
    assert logicsim.window_count(2.0e9, 16) == 128
    assert logicsim.window_count(4.0e9 * 1.01, 16) == 259
    assert logicsim.window_count(40e9, 16) == 1023


@pytest.mark.parametrize("frequency", [float("nan"), -4e9, 0.0, float("inf"), "4 GHz"])
def test_a_garbled_frequency_fails(frequency):
    with pytest.raises(RuntimeError):
        logicsim.window_count(frequency, 16)


def test_a_garbled_ratio_fails():
    with pytest.raises(RuntimeError):
        logicsim.window_count(4e9, 0)
    with pytest.raises(RuntimeError):
        logicsim.window_count(4e9, 16.0)


def test_the_lower_neighbour_when_it_is_nearer(tmp_path):
    counts = ladder(200)
    counts[6] = 265
    assert logicsim.band_search(counts, tmp_path) == 5


def test_the_upper_neighbour_when_it_is_nearer(tmp_path):
    counts = ladder(200)
    assert (counts[5], counts[6]) == (249, 260)
    assert logicsim.band_search(counts, tmp_path) == 6


def test_a_tie_keeps_the_lower_band(tmp_path):
    counts = ladder(200)
    counts[5], counts[6] = 250, 262
    assert logicsim.band_search(counts, tmp_path) == 5


def test_a_band_at_the_target_is_kept(tmp_path):
    counts = ladder(200)
    counts[6] = 256
    assert logicsim.band_search(counts, tmp_path) == 6


def test_the_end_bands(tmp_path):
    assert logicsim.band_search(ladder(100), tmp_path) == 15
    assert logicsim.band_search(ladder(300), tmp_path) == 0
    slow = ladder(130)
    assert slow[15] == 252
    assert logicsim.band_search(slow, tmp_path) == 15


def test_the_search_asks_for_no_more_than_six_bands(tmp_path):
    band, asked = search_asking(ladder(200), tmp_path)
    assert band == 6
    assert asked == [4, 5, 6, 8]
    band, asked = search_asking(ladder(100), tmp_path)
    assert band == 15
    assert asked == [8, 12, 14, 15]
    band, asked = search_asking(ladder(300), tmp_path)
    assert band == 0
    assert asked == [0, 1, 2, 4, 8]


def test_a_missing_count_names_the_band(tmp_path):
    with pytest.raises(logicsim.MissingCount) as missing:
        logicsim.band_search({}, tmp_path)
    assert missing.value.band == 8
    counts = ladder(200)
    del counts[6]
    with pytest.raises(logicsim.MissingCount) as missing:
        logicsim.band_search(counts, tmp_path)
    assert missing.value.band == 6


@pytest.mark.parametrize("counts", [{8: 1024}, {8: -1}, {8: 256.0}, {8: "256"}, {16: 256}, {"8": 256}, {8: True}])
def test_a_garbled_count_fails(counts, tmp_path):
    with pytest.raises(RuntimeError) as failure:
        logicsim.band_search(counts, tmp_path)
    assert not isinstance(failure.value, logicsim.MissingCount)


@pytest.mark.parametrize("text", ["8 256x\n", "8\n", "16 256\n", "8 256\n8 250\n", "eight 256\n"])
def test_the_testbench_refuses_a_garbled_table(text, tmp_path):
    target = tmp_path / "band.vvp"
    logicsim.build(["iverilog", "-g2012", "-o", str(target), *map(str, [*logicsim.rtl(), logicsim.BAND_BENCH])],
                   tmp_path, "iverilog.log")
    table = tmp_path / "counts.txt"
    table.write_text(text)
    result = subprocess.run(["vvp", "-n", str(target), f"+counts={table}"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "band = " not in result.stdout
