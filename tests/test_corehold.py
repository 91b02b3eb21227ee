import shutil
from pathlib import Path

import pytest

from lorgate import corehold, waves

CASES = Path(__file__).parent / "cases"


def folder(tmp_path, supply="hold_supply.txt", cells="hold_cells.txt"):
    shutil.copy(CASES / supply, tmp_path / "corehold_supply.txt")
    shutil.copy(CASES / cells, tmp_path / "corehold_cells.txt")
    return tmp_path


def test_core_alone(tmp_path):
    # the case holds 0.9 nA a bit in the core and 0.3 in the columns, which corehold leaves out
    assert corehold.measure(folder(tmp_path))["leak_per_bit_na"] == pytest.approx(0.9, rel=0.01)


def test_collapsed_cell_fails(tmp_path):
    with pytest.raises(waves.WaveError, match="xr5c9"):
        corehold.measure(folder(tmp_path, cells="hold_cells_collapsed.txt"))


def test_drifting_bitline_fails(tmp_path):
    with pytest.raises(waves.WaveError, match="blb7"):
        corehold.measure(folder(tmp_path, supply="hold_supply_drift.txt"))


def test_hold_tables_are_not_read(tmp_path):
    shutil.copy(CASES / "hold_supply.txt", tmp_path / "hold_supply.txt")
    shutil.copy(CASES / "hold_cells.txt", tmp_path / "hold_cells.txt")
    with pytest.raises(waves.WaveError, match="corehold_supply"):
        corehold.measure(tmp_path)
