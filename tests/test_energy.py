import numpy as np
import pytest

from lorgate import energy, waves

CASES = __import__("pathlib").Path(__file__).parent / "cases"
PLAN = CASES / "energy_plan.json"
VDD = 1.2


def write(path, columns):
    names = ["time", *columns]
    rows = np.column_stack([TIME, *columns.values()])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.10e}" for v in row) for row in rows) + "\n")


TIME = np.linspace(0, 40e-9, 801)


def make_run(folder, current, weak=None, drop_row=None):
    """A run with the given supply current; weak = (row, column, |q - qb| in VDD) at the window's start."""
    write(folder / "energy.txt", {"v(vddm)": np.full_like(TIME, VDD), "i(vmem)": current})
    for row in range(16):
        if row == drop_row:
            continue
        columns = {}
        for column in range(16):
            held = weak[2] if weak and weak[:2] == (row, column) else 1.0
            columns[f"v(xmem.xcore.xr{row}c{column}_q)"] = np.full_like(TIME, VDD * (0.5 + held / 2))
            columns[f"v(xmem.xcore.xr{row}c{column}_qb)"] = np.full_like(TIME, VDD * (0.5 - held / 2))
        write(folder / f"energy_row{row}.txt", columns)
    return folder


def test_known_answer(tmp_path):
    # 1 mA from 10 to 30 ns, and a 5 mA pulse outside the window that must not count
    current = -np.where((TIME >= 10e-9) & (TIME <= 30e-9), 1e-3, 0.0)
    current -= np.where((TIME > 32e-9) & (TIME < 36e-9), 5e-3, 0.0)
    figures = energy.measure(make_run(tmp_path, current), PLAN)
    assert figures["e_write_read_pj"] == pytest.approx(1.2e-3 * 20e-9 * 1e12, rel=2e-3)


def test_triangle_inside_the_window(tmp_path):
    current = -np.interp(TIME, [14e-9, 16e-9, 18e-9], [0, 2e-3, 0])
    figures = energy.measure(make_run(tmp_path, current), PLAN)
    assert figures["e_write_read_pj"] == pytest.approx(VDD * 0.5 * 2e-3 * 4e-9 * 1e12, rel=1e-6)


def test_supply_taking_energy_back_fails(tmp_path):
    current = np.full_like(TIME, 1e-3)
    with pytest.raises(waves.WaveError, match="returns"):
        energy.measure(make_run(tmp_path, current), PLAN)


@pytest.mark.parametrize("cell", [(0, 0), (15, 15)])
def test_weak_cell_fails_wherever_it_sits(tmp_path, cell):
    current = -np.full_like(TIME, 1e-4)
    with pytest.raises(waves.WaveError, match=f"xr{cell[0]}c{cell[1]}"):
        energy.measure(make_run(tmp_path, current, weak=(*cell, 0.7)), PLAN)
    assert energy.measure(make_run(tmp_path, current, weak=(*cell, 0.85)), PLAN)["e_write_read_pj"] > 0


def test_missing_rows_or_columns_fail(tmp_path):
    current = -np.full_like(TIME, 1e-4)
    with pytest.raises(waves.WaveError, match="row7"):
        energy.measure(make_run(tmp_path, current, drop_row=7), PLAN)
    write(tmp_path / "energy.txt", {"v(vddm)": np.full_like(TIME, VDD)})
    with pytest.raises(waves.WaveError, match="i\\(vmem\\)"):
        energy.measure(tmp_path, PLAN)


def test_window_outside_the_run_fails(tmp_path):
    (tmp_path / "plan.json").write_text('{"window": [10e-9, 50e-9]}')
    with pytest.raises(waves.WaveError, match="outside"):
        energy.measure(make_run(tmp_path, -np.full_like(TIME, 1e-4)), tmp_path / "plan.json")


def test_garbled_or_missing_input_fails(tmp_path):
    (tmp_path / "energy.txt").write_text((CASES / "read_garbled.txt").read_text())
    with pytest.raises(waves.WaveError):
        energy.measure(tmp_path, PLAN)
    with pytest.raises(waves.WaveError):
        energy.measure(tmp_path / "absent", PLAN)


def test_probes_inside_the_bitcell_read_alike(tmp_path):
    # xmem.xcore.xr0c0.q, as a probe into a bitcell instance names the storage net
    current = -np.where((TIME >= 10e-9) & (TIME <= 30e-9), 1e-3, 0.0)
    make_run(tmp_path, current)
    for row in range(16):
        path = tmp_path / f"energy_row{row}.txt"
        path.write_text(path.read_text().replace("_q)", ".q)").replace("_qb)", ".qb)"))
    assert energy.measure(tmp_path, PLAN)["e_write_read_pj"] == pytest.approx(24.0, rel=2e-3)
