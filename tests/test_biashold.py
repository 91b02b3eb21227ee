from pathlib import Path

import numpy as np
import pytest

from lorgate import biashold, waves

CASES = Path(__file__).parent / "cases"
NAMES = ["v(xcell_q)", "v(xcell_qb)"] + [f"v(xc{i}_{side})" for i in range(1, 16) for side in ("q", "qb")]


def write_sweep(path, bias=1.0, flip=None, top=1.32):
    """VDDR stepped from top down to 0.4 V; the source on it carries no current at bias. Every cell
    holds its alternating state at VDDR, and the cell named by flip (index, VDDR) loses it below that
    VDDR."""
    vddr = np.round(np.arange(top, 0.4 - 1e-9, -0.01), 6)
    current = -1e-9 * (vddr - bias) / 0.1
    columns = [vddr, vddr, current]
    for index in range(16):
        high = index % 2 == 0
        q = np.where(high, vddr, 0.0) * np.ones_like(vddr)
        qb = np.where(high, 0.0, vddr) * np.ones_like(vddr)
        if flip and flip[0] == index:
            q, qb = np.where(vddr < flip[1], qb, q), np.where(vddr < flip[1], q, qb)
        columns += [q, qb]
    header = " v-sweep v(vddr) i(vlevel) " + " ".join(NAMES)
    rows = [" ".join(f"{value:.10e}" for value in row) for row in np.column_stack(columns)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def folder(tmp_path, **sweep):
    write_sweep(tmp_path / "biashold_sweep.txt", **sweep)
    for side in ("q", "qb"):
        (tmp_path / f"butterfly_{side}.txt").write_text((CASES / f"butterfly_small_left_{side}.txt").read_text())
    return tmp_path


def test_bias_cells_and_hold_snm(tmp_path):
    figures = biashold.measure(folder(tmp_path))
    assert figures["vddr_bias_v"] == pytest.approx(1.0, abs=1e-4)
    assert figures["cells_kept"] == 16
    assert figures["hold_snm_mv"] == pytest.approx(300, abs=10)


@pytest.mark.parametrize("index", [0, 15])
def test_cell_that_flips_above_the_bias_is_lost(tmp_path, index):
    assert biashold.measure(folder(tmp_path, flip=(index, 1.1)))["cells_kept"] == 15


def test_cell_that_flips_below_the_bias_is_kept(tmp_path):
    assert biashold.measure(folder(tmp_path, flip=(3, 0.9)))["cells_kept"] == 16


def test_bias_between_points_is_interpolated():
    vddr = np.array([1.3, 1.2, 1.1, 1.0])
    current = np.array([-3e-9, -1e-9, 1e-9, 3e-9])
    assert biashold.bias_level(vddr, current) == pytest.approx(1.15, abs=1e-6)


def test_row_with_no_bias_fails(tmp_path):
    with pytest.raises(waves.WaveError, match="never stops"):
        biashold.measure(folder(tmp_path, bias=0.2))


def test_butterfly_at_another_level_fails(tmp_path):
    with pytest.raises(waves.WaveError, match="not at the bias"):
        biashold.measure(folder(tmp_path, bias=1.1))


def test_cell_not_set_at_vdd_fails(tmp_path):
    path = folder(tmp_path) / "biashold_sweep.txt"
    lines = path.read_text().splitlines()
    words = lines[1].split()
    words[4] = words[3]
    lines[1] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(waves.WaveError, match="not set"):
        biashold.measure(tmp_path)


def test_missing_or_garbled_sweep_fails(tmp_path):
    folder(tmp_path)
    (tmp_path / "biashold_sweep.txt").write_text((CASES / "wrdata_garbled.txt").read_text())
    with pytest.raises(waves.WaveError):
        biashold.measure(tmp_path)
    (tmp_path / "biashold_sweep.txt").unlink()
    with pytest.raises(waves.WaveError):
        biashold.measure(tmp_path)
