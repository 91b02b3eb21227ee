import csv
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
spec = importlib.util.spec_from_file_location("gen_crossings", ROOT / "benches/gen_crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

NAMES = [corner[0] for corner in crossings.corners()]


def passing(name):
    """A value inside every bar of a row."""
    low, high = next((row[4], row[5]) for row in crossings.ROWS if row[1] == name)
    if low is None:
        return 0.5 * high if not isinstance(high, str) else 0.5
    return (low if not isinstance(low, str) else 0.5) + (0.1 if high is not None else 100)


def write_values(path, changes=None, drop=()):
    changes = changes or {}
    with open(path, "w", newline="") as stream:
        out = csv.writer(stream)
        out.writerow(["row", "where", "value", "unit", "netlist"])
        for row in crossings.ROWS:
            for corner in NAMES:
                if (row[1], corner) in drop:
                    continue
                out.writerow([row[1], corner, changes.get((row[1], corner), passing(row[1])), row[3], "schematic"])
    return path


def result(text, name, crossing):
    about = next(f"{row[6]} ({row[3]})" for row in crossings.ROWS if row[1] == name)
    lines = [line for line in text.splitlines() if crossing in line and about in line]
    assert len(lines) == 1
    return lines[0].split()[-2:]


def test_sixteen_crossings():
    assert len(NAMES) == len(set(NAMES)) == 16
    text = crossings.config()
    assert text.count("[[corner]]") == 16
    assert 'name = "ss_1v00_m40"' in text and 'name = "fs_1v32_85"' in text
    # passives follow the process: four ss and four ff crossings carry them
    assert text.count('res = "wcs"') == 4 and text.count('res = "bcs"') == 4


def test_all_passing(tmp_path):
    text, failures = crossings.table(write_values(tmp_path / "values.csv"), "the command")
    assert failures == 0 and "All 272 figures pass." in text and "   the command" in text


@pytest.mark.parametrize("vdd, corner, verdict", [(1.0, "ss_1v00_85", "fail"), (1.32, "ss_1v32_85", "pass")])
def test_bar_that_follows_vdd(tmp_path, vdd, corner, verdict):
    # 0.80 V of lowered VDDR is above 0.7 VDD at 1.0 V and below it at 1.32 V
    values = write_values(tmp_path / "values.csv", {("rowsupply_lowered", corner): 0.80})
    text, failures = crossings.table(values, "the command")
    assert result(text, "rowsupply_lowered", f"ss, {vdd:.2f} V, 85 C") == ["0.8", verdict]
    assert failures == (verdict == "fail")


@pytest.mark.parametrize("name, value", [("macro_wl_before_sae", -5), ("rowsupply_bias_kept", 15), ("macro_read_access", 4.01),
                                         ("sa_offset", -5.2), ("sa_offset", 5.2)])
def test_a_figure_past_its_bar_fails(tmp_path, name, value):
    values = write_values(tmp_path / "values.csv", {(name, "fs_1v00_m40"): value})
    text, failures = crossings.table(values, "the command")
    assert failures == 1 and "1 of 272 figures fail." in text
    assert result(text, name, "fs, 1.00 V, -40 C")[1] == "fail"


def test_missing_figure_fails(tmp_path):
    values = write_values(tmp_path / "values.csv", drop={("bitcell_write", "ff_1v32_m40")})
    text, failures = crossings.table(values, "the command")
    assert failures == 1
    assert result(text, "bitcell_write", "ff, 1.32 V, -40 C") == ["none", "fail"]


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        crossings.table(tmp_path / "absent.csv", "the command")
    (tmp_path / "garbled.csv").write_text("row,where,value\nbitcell_write,ss_1v00_m40,soon\n")
    with pytest.raises(ValueError):
        crossings.table(tmp_path / "garbled.csv", "the command")
