from pathlib import Path

import pytest

from lorgate import cellrw, waves

CASES = Path(__file__).parent / "cases"


def figures(name):
    return cellrw.measure_table(waves.read(CASES / f"cellrw_{name}.txt"))


@pytest.mark.parametrize("name", ["ok", "ok_swapped"])
def test_good_cell_and_smaller_split_either_order(name):
    result = figures(name)
    assert result["ok"] == 1
    assert result["split_mv"] == pytest.approx(300, abs=5)


def test_wrong_read_is_not_ok():
    assert figures("bad_read")["ok"] == 0


def test_cell_that_keeps_its_value_is_not_ok():
    assert figures("no_write")["ok"] == 0


def test_missing_table_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        cellrw.measure(tmp_path)


def test_missing_signal_fails():
    with pytest.raises(waves.WaveError):
        cellrw.measure_table(waves.read(CASES / "wrdata_ok.txt"))
