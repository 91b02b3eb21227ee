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


def scaled_cells(tmp_path, high, rail, row=None):
    """The checkerboard case with every high node at high and every row supply at rail, or only
    row's where row is given."""
    text = (CASES / "hold_cells.txt").read_text().splitlines()
    names = text[0].split()
    rows = [line.split() for line in text[1:]]
    for column, name in enumerate(names):
        for values in rows:
            if name.startswith("v(xcore.vddr") and (row is None or name == f"v(xcore.vddr{row})"):
                values[column] = str(rail)
            elif (name.endswith(".q)") or name.endswith(".qb)")) and float(values[column]) > 0.5:
                values[column] = str(high)
    (tmp_path / "hold_cells.txt").write_text("\n".join(" ".join(line) for line in [names, *rows]) + "\n")
    shutil.copy(CASES / "hold_supply.txt", tmp_path / "hold_supply.txt")
    return tmp_path


def test_cells_at_the_retention_bias_pass(tmp_path):
    # rows at 0.74 VDD, below 0.8 VDD, with every cell fully set on its own row supply
    assert hold.measure(scaled_cells(tmp_path, 0.98, 0.98))["leak_per_bit_na"] == pytest.approx(1.2, rel=0.01)


def test_cell_short_of_its_row_supply_fails(tmp_path):
    with pytest.raises(waves.WaveError, match="row supply"):
        hold.measure(scaled_cells(tmp_path, 1.0, 1.32))


@pytest.mark.parametrize("row", [0, 15])
def test_collapsed_row_supply_fails(tmp_path, row):
    with pytest.raises(waves.WaveError, match=f"supply of row {row} is at 0.600"):
        hold.measure(scaled_cells(tmp_path, 1.32, 0.6, row=row))


def test_missing_row_supply_fails(tmp_path):
    text = (CASES / "hold_cells.txt").read_text().splitlines()
    names = text[0].split()
    keep = [column for column, name in enumerate(names) if name != "v(xcore.vddr3)"]
    lines = [" ".join(line.split()[column] for column in keep) for line in text]
    (tmp_path / "hold_cells.txt").write_text("\n".join(lines) + "\n")
    shutil.copy(CASES / "hold_supply.txt", tmp_path / "hold_supply.txt")
    with pytest.raises(waves.WaveError, match="vddr3"):
        hold.measure(tmp_path)
