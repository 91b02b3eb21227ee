import shutil
from pathlib import Path

import numpy as np
import pytest

from lorgate import retention, waves

CASES = Path(__file__).parent / "cases"
TIME = np.linspace(0, 400e-9, 81)
# drawn current of each block in nA, all unequal
DRAWN = {"core": 230.0, "colio": 60.0, "sa": 410.0, "rowdec": 390.0, "replica": 45.0, "buffers": 150.0,
         "sequencer": 80.0}


def make_run(folder, drawn=DRAWN, drop=None, cells="hold_cells.txt"):
    columns = {}
    for block, source in retention.BLOCKS.items():
        if block != drop:
            # 5x the current before the window opens at 200 ns, which must not count
            columns[source] = -1e-9 * drawn[block] * np.where(TIME < 150e-9, 5.0, 1.0)
    columns["v(vddcore)"] = np.full_like(TIME, 1.32)
    for column in range(16):
        columns[f"v(bl{column})"] = np.full_like(TIME, 0.41)
        columns[f"v(blb{column})"] = np.full_like(TIME, 0.40)
    names = ["time", *columns]
    rows = np.column_stack([TIME, *columns.values()])
    (folder / "retention_supply.txt").write_text(
        " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.10e}" for v in row) for row in rows) + "\n")
    shutil.copy(CASES / cells, folder / "retention_cells.txt")
    return folder


def test_each_block_and_the_sum(tmp_path):
    figures = retention.measure(make_run(tmp_path))
    for block, drawn in DRAWN.items():
        assert figures[f"{block}_na"] == pytest.approx(drawn, rel=1e-3)
    assert figures["leak_per_bit_na"] == pytest.approx(sum(DRAWN.values()) / 256, rel=1e-3)


def test_block_returning_current_fails(tmp_path):
    with pytest.raises(waves.WaveError, match="sequencer returns"):
        retention.measure(make_run(tmp_path, drawn={**DRAWN, "sequencer": -5.0}))


def test_missing_block_fails(tmp_path):
    with pytest.raises(waves.WaveError, match="i\\(vdec\\)"):
        retention.measure(make_run(tmp_path, drop="rowdec"))


def test_collapsed_cell_fails(tmp_path):
    with pytest.raises(waves.WaveError, match="xr5c9"):
        retention.measure(make_run(tmp_path, cells="hold_cells_collapsed.txt"))


def test_garbled_supply_fails(tmp_path):
    make_run(tmp_path)
    shutil.copy(CASES / "wrdata_garbled.txt", tmp_path / "retention_supply.txt")
    with pytest.raises(waves.WaveError):
        retention.measure(tmp_path)
