import numpy as np
import pytest

from lorgate import rowhold, waves

VDD = 1.32
BIAS = 1.13


def table(wa_edges=((1e-9, True),), stop=101.15e-9, dip=0.25, settle=0.40, slow=None, bias=None):
    """BIAS falls when WA first rises. Row 0's VDDR falls from VDD to dip by 10 ns after WA rises,
    then recovers to settle. Rows 1 to 15 rest at BIAS (bias maps a row to another level) and rise
    to VDD with a time constant of 0.5 ns, 2 ns for the row named by slow."""
    time = np.linspace(0, stop, 20001)
    wa = np.zeros_like(time)
    for when, rising in wa_edges:
        wa = np.where(time >= when, VDD if rising else 0.0, wa)
    start = wa_edges[0][0]
    after = np.clip(time - start, 0, None)
    fall = VDD - (VDD - dip) * np.clip(after / 10e-9, 0, 1)
    vddr = np.where(after < 10e-9, fall, dip + (settle - dip) * (1 - np.exp(-(after - 10e-9) / 5e-9)))
    data = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(wa0)": wa, "v(xcore.vddr0)": vddr,
            "v(bias)": np.where(time >= start, 0.0, VDD)}
    for row in range(1, 16):
        level = (bias or {}).get(row, BIAS)
        tau = 2e-9 if row == slow else 0.5e-9
        data[f"v(xcore.vddr{row})"] = np.where(time < start, level, VDD - (VDD - level) * np.exp(-after / tau))
    return data


def test_lowest_vddr_while_wa_is_high():
    figures = rowhold.measure_table(table())
    assert figures["vddr_min_v"] == pytest.approx(0.25, abs=2e-3)
    assert figures["vddr_end_v"] == pytest.approx(0.40, abs=2e-3)
    assert figures["wa_high_ns"] == pytest.approx(100.15, abs=0.05)


@pytest.mark.parametrize("dip, settle", [(0.20, 0.45), (0.45, 0.20)])
def test_lowest_vddr_in_either_order(dip, settle):
    assert rowhold.measure_table(table(dip=dip, settle=settle))["vddr_min_v"] == pytest.approx(min(dip, settle), abs=2e-3)


def test_vddr_before_wa_rises_is_left_out():
    data = table(wa_edges=((5e-9, True),), stop=105.15e-9)
    data["v(xcore.vddr0)"][data["time"] < 4e-9] = 0.9
    assert rowhold.measure_table(data)["vddr_min_v"] == pytest.approx(0.25, abs=2e-3)


def test_wake():
    figures = rowhold.measure_table(table())
    woken = VDD - (VDD - BIAS) * np.exp(-2.5e-9 / 0.5e-9)
    assert figures["vddr_wake_share"] == pytest.approx(woken / VDD, abs=1e-4)


@pytest.mark.parametrize("row", [1, 15])
def test_slowest_wake_of_any_row(row):
    figures = rowhold.measure_table(table(slow=row, bias={row: 1.05, 16 - row: 1.10}))
    woken = VDD - (VDD - 1.05) * np.exp(-2.5e-9 / 2e-9)
    assert figures["vddr_wake_share"] == pytest.approx(woken / VDD, abs=2e-4)


def test_bias_that_never_falls_fails():
    data = table()
    data["v(bias)"] = np.full_like(data["time"], VDD)
    with pytest.raises(waves.WaveError, match="BIAS"):
        rowhold.measure_table(data)


def test_bias_that_falls_too_late_for_the_wake_fails():
    data = table()
    data["v(bias)"] = np.where(data["time"] >= 100e-9, 0.0, VDD)
    with pytest.raises(waves.WaveError, match="BIAS"):
        rowhold.measure_table(data)


@pytest.mark.parametrize("edges", [((1e-9, True), (50e-9, False)), ((1e-9, True), (50e-9, False), (60e-9, True))])
def test_wa_that_falls_fails(edges):
    with pytest.raises(waves.WaveError):
        rowhold.measure_table(table(wa_edges=edges))


def test_wa_that_never_rises_fails():
    data = table()
    data["v(wa0)"] = np.zeros_like(data["time"])
    with pytest.raises(waves.WaveError):
        rowhold.measure_table(data)


def test_short_run_fails():
    with pytest.raises(waves.WaveError):
        rowhold.measure_table(table(stop=50e-9))


def test_missing_signal_fails():
    data = table()
    del data["v(xcore.vddr0)"]
    with pytest.raises(waves.WaveError):
        rowhold.measure_table(data)


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        rowhold.measure(tmp_path)
    (tmp_path / "rowhold.txt").write_text("time v(vdd) v(bias) v(wa0) v(xcore.vddr0)\n0 1.32 1.32 0 1.32\n1e-9 1.32\n")
    with pytest.raises(waves.WaveError):
        rowhold.measure(tmp_path)
