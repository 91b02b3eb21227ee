import shutil
from pathlib import Path

import pytest

from lorgate import ncurve, waves

CASES = Path(__file__).parent / "cases"


def trip_current(name):
    return ncurve.write_trip(*ncurve.curve(waves.read(CASES / f"ncurve_{name}.txt")))


def test_rising_after_trip_gives_current_at_trip():
    assert trip_current("rising") == pytest.approx(5e-6, rel=0.02)


def test_dip_below_zero_is_negative():
    assert trip_current("dip") == pytest.approx(-15e-6, rel=0.02)


def test_dip_before_trip_is_ignored():
    assert trip_current("before_trip") == pytest.approx(8e-6, rel=0.02)


@pytest.mark.parametrize("name", ["dips_early", "dips_late"])
def test_deeper_of_two_dips_either_order(name):
    assert trip_current(name) == pytest.approx(-7e-6, rel=0.03)


def test_no_crossing_fails():
    with pytest.raises(waves.WaveError):
        trip_current("no_cross")


def folder(tmp_path):
    shutil.copy(CASES / "ncurve_plain.txt", tmp_path / "ncurve_plain.txt")
    shutil.copy(CASES / "ncurve_assist.txt", tmp_path / "ncurve_assist.txt")
    shutil.copy(CASES / "ncurve_tran.txt", tmp_path / "ncurve_tran.txt")
    return tmp_path


def test_measure_figures(tmp_path):
    figures = ncurve.measure(folder(tmp_path))
    assert figures["iw_assist_ua"] == pytest.approx(5.0, rel=0.02)
    assert figures["iw_plain_ua"] == pytest.approx(12.0, rel=0.02)
    assert figures["vddr_lowered_v"] == pytest.approx(0.6 + 0.4 * 0.0821, abs=2e-3)
    assert figures["vddr_at_trip_v"] == pytest.approx(0.6328, abs=1e-4)
    assert figures["assist_gain_pct"] == pytest.approx(100.0 * (5.0 / 12.0 - 1.0), abs=1.0)


def rewrite_assist(tmp_path, row):
    """The assisted case with each (q, qb, current, vddr) row passed through row."""
    path = folder(tmp_path) / "ncurve_assist.txt"
    table = waves.read(path)
    names = ("v(xcut_q)", "v(xcut_qb)", "i(vq)", "v(vddr)")
    lines = [" v-sweep " + " ".join(names)]
    for values in zip(*(table[name] for name in names)):
        q, qb, current, vddr = row(*values)
        lines.append(f" {q} {q} {qb} {current} {vddr}")
    path.write_text("\n".join(lines) + "\n")


def test_assisted_curve_held_at_another_level_fails(tmp_path):
    rewrite_assist(tmp_path, lambda q, qb, i, v: (q, qb, i, v - 0.0128))
    with pytest.raises(waves.WaveError, match="not at the write's level"):
        ncurve.measure(tmp_path)


def test_plain_curve_that_does_not_write_has_no_gain(tmp_path):
    path = folder(tmp_path) / "ncurve_plain.txt"
    table = waves.read(path)
    names = ("v(xcut_q)", "v(xcut_qb)", "i(vq)", "v(vddr)")
    lines = [" v-sweep " + " ".join(names)]
    for q, qb, current, vddr in zip(*(table[name] for name in names)):
        lines.append(f" {q} {q} {qb} {abs(current)} {vddr}")
    path.write_text("\n".join(lines) + "\n")
    figures = ncurve.measure(tmp_path)
    assert figures["iw_plain_ua"] < 0
    assert figures["iw_assist_ua"] == pytest.approx(5.0, rel=0.02)
    assert "assist_gain_pct" not in figures


def test_assisted_curve_cut_short_fails(tmp_path):
    path = folder(tmp_path) / "ncurve_assist.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-5]) + "\n")
    with pytest.raises(waves.WaveError, match="ends at q"):
        ncurve.measure(tmp_path)


def test_assisted_curve_without_trip_fails(tmp_path):
    rewrite_assist(tmp_path, lambda q, qb, i, v: (q, q + 0.1, i, v))
    with pytest.raises(waves.WaveError, match="never crosses"):
        ncurve.measure(tmp_path)


def test_missing_transient_fails(tmp_path):
    folder(tmp_path).joinpath("ncurve_tran.txt").unlink()
    with pytest.raises(waves.WaveError):
        ncurve.measure(tmp_path)


@pytest.mark.parametrize("name", ["ncurve_plain.txt", "ncurve_assist.txt"])
def test_garbled_curve_fails(tmp_path, name):
    shutil.copy(CASES / "wrdata_garbled.txt", folder(tmp_path) / name)
    with pytest.raises(waves.WaveError):
        ncurve.measure(tmp_path)
