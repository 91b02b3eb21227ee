import shutil
from pathlib import Path

import pytest

from lorgate import hold, waves

CASES = Path(__file__).parent / "cases"


def folder(tmp_path, supply="hold_supply.txt", cells="hold_cells.txt"):
    shutil.copy(CASES / supply, tmp_path / "hold_supply.txt")
    shutil.copy(CASES / cells, tmp_path / "hold_cells.txt")
    return tmp_path


def test_core_and_columns_add_over_the_window(tmp_path):
    # 0.9 nA a bit in the core and 0.3 in the columns; the 2 nA start lies before the window
    assert hold.measure(folder(tmp_path))["leak_per_bit_na"] == pytest.approx(1.2, rel=0.01)


def test_core_net_names_read_alike(tmp_path):
    # the core's own names (xcore.xr0c0_q), as the flat extracted core has them
    text = (CASES / "hold_cells.txt").read_text()
    (tmp_path / "hold_cells.txt").write_text(text.replace(".q)", "_q)").replace(".qb)", "_qb)"))
    shutil.copy(CASES / "hold_supply.txt", tmp_path / "hold_supply.txt")
    assert hold.measure(tmp_path)["leak_per_bit_na"] == pytest.approx(1.2, rel=0.01)


def test_collapsed_cell_fails(tmp_path):
    with pytest.raises(waves.WaveError, match="xr5c9"):
        hold.measure(folder(tmp_path, cells="hold_cells_collapsed.txt"))


def test_cell_off_the_checkerboard_fails(tmp_path):
    # every cell at q = 1, as an operating point without .ic can leave them
    text = (CASES / "hold_cells.txt").read_text().splitlines()
    names = text[0].split()
    rows = [line.split() for line in text[1:]]
    for column, name in enumerate(names):
        if name.endswith(".q)") or name.endswith(".qb)"):
            for row in rows:
                row[column] = "1.32" if name.endswith(".q)") else "0"
    (tmp_path / "hold_cells.txt").write_text("\n".join(" ".join(line) for line in [names, *rows]) + "\n")
    shutil.copy(CASES / "hold_supply.txt", tmp_path / "hold_supply.txt")
    with pytest.raises(waves.WaveError, match="xr0c1 holds 1"):
        hold.measure(tmp_path)


def test_drifting_bitline_fails(tmp_path):
    with pytest.raises(waves.WaveError, match="blb7"):
        hold.measure(folder(tmp_path, supply="hold_supply_drift.txt"))


def test_missing_cells_fail(tmp_path):
    folder(tmp_path).joinpath("hold_cells.txt").unlink()
    with pytest.raises(waves.WaveError):
        hold.measure(tmp_path)


def test_garbled_supply_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        hold.measure(folder(tmp_path, supply="wrdata_garbled.txt"))
