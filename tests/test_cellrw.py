from pathlib import Path

import numpy as np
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


@pytest.mark.parametrize("read", [0, 1])
def test_cell_disturbed_by_a_read_is_not_ok(read):
    # the cell flips 0.3 ns after SAE rises while Q reads right, in the first or the second read,
    # and is back before the next write
    table = waves.read(CASES / "cellrw_ok.txt")
    time, supply, sae = table["time"], 0.9, table["v(sae)"]
    fire = waves.crossings(time, sae, supply / 2, rising=True)[read]
    flip = np.clip((time - fire - 0.3e-9) / 50e-12, 0, 1) * (time < fire + 3.0e-9)
    q, qb = table["v(xcut_q)"], table["v(xcut_qb)"]
    table["v(xcut_q)"], table["v(xcut_qb)"] = q + (qb - q) * flip, qb + (q - qb) * flip
    assert cellrw.measure_table(table)["ok"] == 0
    # the same waveforms without the flip are ok
    assert figures("ok")["ok"] == 1
