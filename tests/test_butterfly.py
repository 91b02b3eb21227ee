from pathlib import Path

import pytest

from lorgate import butterfly, waves

CASES = Path(__file__).parent / "cases"


def curves(name):
    q_table = waves.read(CASES / f"butterfly_{name}_q.txt")
    qb_table = waves.read(CASES / f"butterfly_{name}_qb.txt")
    return (butterfly.forced(q_table, butterfly.Q, butterfly.QB),
            butterfly.forced(qb_table, butterfly.QB, butterfly.Q))


def test_step_inverters_at_mid_supply():
    # the finite slope at the shared corner costs about 15 mV against ideal steps
    assert butterfly.snm(*curves("even")) == pytest.approx(0.5, abs=0.02)


@pytest.mark.parametrize("name", ["small_left", "small_right"])
def test_smaller_lobe_either_side(name):
    # lobes of 0.3 V and 0.5 V, the small one first on one side, then on the other
    assert butterfly.snm(*curves(name)) == pytest.approx(0.3, abs=0.01)


def test_measure_prints_millivolts(tmp_path):
    for side in ("q", "qb"):
        (tmp_path / f"butterfly_{side}.txt").write_text((CASES / f"butterfly_small_left_{side}.txt").read_text())
    assert butterfly.measure(tmp_path)["snm_mv"] == pytest.approx(300, abs=10)


def test_swapped_tables_fail(tmp_path):
    (tmp_path / "butterfly_q.txt").write_text((CASES / "butterfly_even_qb.txt").read_text())
    (tmp_path / "butterfly_qb.txt").write_text((CASES / "butterfly_even_q.txt").read_text())
    with pytest.raises(waves.WaveError):
        butterfly.measure(tmp_path)


def test_missing_curve_fails(tmp_path):
    (tmp_path / "butterfly_q.txt").write_text((CASES / "butterfly_even_q.txt").read_text())
    with pytest.raises(waves.WaveError):
        butterfly.measure(tmp_path)


def test_garbled_curve_fails(tmp_path):
    (tmp_path / "butterfly_q.txt").write_text((CASES / "wrdata_garbled.txt").read_text())
    (tmp_path / "butterfly_qb.txt").write_text((CASES / "butterfly_even_qb.txt").read_text())
    with pytest.raises(waves.WaveError):
        butterfly.measure(tmp_path)
