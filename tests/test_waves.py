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


def test_supply_is_the_median_and_must_be_positive():
    table = {"v(vddm)": np.array([1.2, 1.2, 0.0, 1.2, 2.4])}
    assert waves.supply(table) == pytest.approx(1.2)
    with pytest.raises(waves.WaveError):
        waves.supply({"v(vddm)": np.array([0.0, -0.1, 0.0])})
    with pytest.raises(waves.WaveError):
        waves.supply({"v(vdd)": np.array([1.2])})


def test_plan_reads_its_fields_and_fails_on_a_bad_plan(tmp_path):
    good = tmp_path / "good.json"
    good.write_text('{"phase": 2.5e-9}')
    assert waves.plan(good, "test", lambda plan: float(plan["phase"])) == pytest.approx(2.5e-9)
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"phase": ')
    for path in (garbled, good, tmp_path / "absent.json"):
        with pytest.raises(waves.WaveError):
            waves.plan(path, "test", lambda plan: plan["window"])


def test_table_cut_mid_line_fails_with_its_line(tmp_path):
    lines = (CASES / "wrdata_ok.txt").read_text().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines[:-1] + [lines[-1][:25]]) + "\n")
    with pytest.raises(waves.WaveError, match=f"line {len(lines)} has 2 values, not 3"):
        waves.read(cut)


def test_main_measures_the_folder_it_is_given(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    seen = []
    waves.main(lambda folder: seen.append(folder) or {"x": 1.5}, [str(tmp_path)])
    assert seen == [tmp_path]
    assert capsys.readouterr().out == "x = 1.5\n"


def test_main_fails_without_a_folder(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    for argv in ([], [str(tmp_path / "absent")], [str(tmp_path), str(tmp_path)]):
        with pytest.raises(SystemExit) as stop:
            waves.main(lambda folder: {"x": 1.0}, argv)
        assert stop.value.code == 1

