import numpy as np
import pytest

from lorgate import waves

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_reads_named_columns():
    table = waves.read(CASES / "wrdata_ok.txt")
    assert list(table) == ["time", "v(x1.q)", "v(x1.qb)"]
    assert table["v(x1.q)"][2] == pytest.approx(0.9)


def test_garbled_row_fails():
    with pytest.raises(waves.WaveError):
        waves.read(CASES / "wrdata_garbled.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read(tmp_path / "absent.txt")


def test_missing_column_fails():
    with pytest.raises(waves.WaveError):
        waves.need(waves.read(CASES / "wrdata_ok.txt"), "v(x1.bl)")


def test_crossings_direction_and_time():
    time = np.linspace(0, 4e-9, 401)
    signal = np.where(time < 1e-9, 0.0, np.where(time < 3e-9, 1.2, 0.0))
    up = waves.crossings(time, signal, 0.6, rising=True)
    down = waves.crossings(time, signal, 0.6, rising=False)
    assert up == pytest.approx([1e-9], abs=1.1e-11)
    assert down == pytest.approx([3e-9], abs=1.1e-11)
