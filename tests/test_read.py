import json

import numpy as np
import pytest

from lorgate import read, waves

CASES = __import__("pathlib").Path(__file__).parent / "cases"
PLAN = CASES / "read_plan.json"
WORD = 0xA5C3
# the plan's other rows: the complement in row 10, 0x00FF in row 3 and 0 elsewhere
ARRAY = [0, 0, 0, 0x00FF, 0, WORD, 0, 0, 0, 0, WORD ^ 0xFFFF, 0, 0, 0, 0, 0]
EDGE = 12.6e-9  # the plan's phase-1 edge at 12.5 ns, 100 ps late through the bench's CLK buffer


def ramp(time, start, low, high, width=40e-12):
    """A 40 ps linear ramp from low to high whose middle is at start."""
    return np.interp(time, [start - width / 2, start + width / 2], [low, high])


def write_table(folder, q_times=None, splits=None, word=WORD, vdd=1.0, drop=(), release=0.2e-9,
                wl_fall=2.0e-9, flipped=(), sae_rise=2.8e-9, sag=()):
    q_times = q_times or [3.0e-9 + 0.01e-9 * bit for bit in range(16)]
    splits = splits or [0.30 + 0.01 * bit for bit in range(16)]
    time = np.union1d(np.linspace(0, 25e-9, 2501), [EDGE + t for t in q_times])
    columns = {"v(vddm)": np.full_like(time, vdd)}
    clock = np.zeros_like(time)
    for edge in np.arange(0.1e-9, 25e-9, 2.5e-9):
        clock += ramp(time, edge, 0, vdd) - ramp(time, edge + 1.25e-9, 0, vdd)
    columns["v(clk)"] = clock
    # precharge from the phase-0 edge, released after the phase-1 edge
    columns["v(xmem.pre_n)"] = (vdd - ramp(time, EDGE - 2.5e-9 + 0.2e-9, 0, vdd)
                                + ramp(time, EDGE + release, 0, vdd))
    columns["v(xmem.wl5)"] = ramp(time, EDGE + 0.5e-9, 0, vdd) - ramp(time, EDGE + wl_fall, 0, vdd)
    columns["v(xmem.sae)"] = ramp(time, EDGE + sae_rise, 0, vdd) - ramp(time, EDGE + 5.0e-9, 0, vdd)
    for bit in range(16):
        value = word >> bit & 1
        start, stop = (0, vdd) if value else (vdd, 0)
        columns[f"v(q{bit})"] = ramp(time, EDGE + q_times[bit], start, stop)
    columns["v(xmem.rdone_n)"] = vdd - ramp(time, EDGE + wl_fall - 0.4e-9, 0, vdd) + ramp(time, EDGE + 5.0e-9, 0, vdd)
    columns["v(xmem.fire)"] = ramp(time, EDGE + sae_rise - 0.1e-9, 0, vdd) - ramp(time, EDGE + 5.0e-9, 0, vdd)
    # every cell holds its row's word, except flipped ones (row, bit), which lose it just after SAE,
    # and sagging ones (row, bit, volts), whose nodes end that much closer together
    for row in range(16):
        for bit in range(16):
            high = ARRAY[row] >> bit & 1
            level = ramp(time, EDGE + 3.0e-9, vdd, 0) if (row, bit) in flipped else np.full_like(time, vdd)
            low = vdd - level
            for where, which, volts in sag:
                if (where, which) == (row, bit):
                    level = ramp(time, EDGE + 3.0e-9, vdd, (vdd + volts) / 2)
                    low = ramp(time, EDGE + 3.0e-9, 0, (vdd - volts) / 2)
            columns[f"v(xmem.xcore.xr{row}c{bit}_q)"] = level if high else low
            columns[f"v(xmem.xcore.xr{row}c{bit}_qb)"] = low if high else level
    # the low bitline falls linearly from the wordline on and reaches VDD - split at SAE
    for bit in range(16):
        slope = splits[bit] / 2.3e-9
        fall = np.clip(vdd - slope * np.clip(time - EDGE - 0.5e-9, 0, None), 0, None)
        high = np.full_like(time, vdd)
        low_on_bl = not (WORD >> bit & 1)
        columns[f"v(xmem.bl{bit})"] = fall if low_on_bl else high
        columns[f"v(xmem.blb{bit})"] = high if low_on_bl else fall
    for name in drop:
        del columns[name]
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    with open(folder / "read.txt", "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in rows:
            stream.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    return folder


def test_known_answer(tmp_path):
    figures = read.measure(write_table(tmp_path), PLAN)
    assert figures["t_access_ns"] == pytest.approx(3.15, abs=1e-3)
    assert figures["q_ns"] == pytest.approx(3.00, abs=1e-3)
    assert figures["wl_ns"] == pytest.approx(0.50, abs=1e-3)
    assert figures["sae_ns"] == pytest.approx(2.80, abs=1e-3)
    assert figures["split_mv"] == pytest.approx(300, abs=0.5)
    # 40 ps ramps: PRE_N at 85 % 14 ps after its middle, WL at 15 % 14 ps before its own
    assert figures["precharge_wl_gap_ps"] == pytest.approx(500 - 14 - 200 - 14, abs=0.5)
    # WL at 10 % 16 ps after the middle of its fall, SAE at 10 % 16 ps before the middle of its rise
    assert figures["wl_sae_margin_ps"] == pytest.approx(2800 - 16 - 2000 - 16, abs=0.5)
    assert figures["column_hold_pct"] == pytest.approx(100.0, abs=1e-4)
    # RDONE_N falls 0.4 ns before WL, FIRE rises 0.1 ns before SAE
    assert figures["rdone_ns"] == pytest.approx(1.6, abs=1e-3)
    assert figures["fire_ns"] == pytest.approx(2.7, abs=1e-3)


def test_late_edges_give_negative_figures(tmp_path):
    # the wordline still on as SAE fires, and the precharge released after the wordline rises
    figures = read.measure(write_table(tmp_path, release=0.6e-9, wl_fall=2.9e-9), PLAN)
    assert figures["wl_sae_margin_ps"] == pytest.approx(2800 - 16 - 2900 - 16, abs=0.5)
    assert figures["precharge_wl_gap_ps"] == pytest.approx(500 - 14 - 600 - 14, abs=0.5)


@pytest.mark.parametrize("cell", [(5, 0), (5, 15), (10, 2), (3, 7), (0, 9)])
def test_cell_that_flips_in_the_read_goes_negative(tmp_path, cell):
    # cells holding 1 and 0, in the read row and in other rows of the read columns
    figures = read.measure(write_table(tmp_path, flipped=[cell]), PLAN)
    assert figures["column_hold_pct"] == pytest.approx(-100.0, abs=1e-4)


@pytest.mark.parametrize("cells", [[(2, 4, 0.6), (12, 4, 0.9)], [(12, 4, 0.9), (2, 4, 0.6)]])
def test_column_hold_is_the_worst_cell_in_either_order(tmp_path, cells):
    figures = read.measure(write_table(tmp_path, sag=cells), PLAN)
    assert figures["column_hold_pct"] == pytest.approx(60.0, abs=1e-3)


def test_plan_whose_array_disagrees_with_the_read_fails(tmp_path):
    plan = json.loads(PLAN.read_text())
    plan["timed"]["array"][5] = WORD ^ 0xFFFF
    wrong = tmp_path / "wrong.json"
    wrong.write_text(json.dumps(plan))
    with pytest.raises(waves.WaveError, match="not the read's word"):
        read.measure(write_table(tmp_path), wrong)
    short = tmp_path / "short.json"
    short.write_text(PLAN.read_text().replace(", 0]", "]"))
    with pytest.raises(waves.WaveError, match="15 rows"):
        read.measure(write_table(tmp_path), short)


def test_wordline_that_never_falls_fails(tmp_path):
    with pytest.raises(waves.WaveError, match="does not fall"):
        read.measure(write_table(tmp_path, wl_fall=9.0e-9), PLAN)


@pytest.mark.parametrize("slow_bit", [0, 15])
def test_slowest_bit_in_either_place(tmp_path, slow_bit):
    q_times = [3.0e-9] * 16
    q_times[slow_bit] = 3.4e-9
    splits = [0.4] * 16
    splits[15 - slow_bit] = 0.25
    figures = read.measure(write_table(tmp_path, q_times, splits), PLAN)
    assert figures["t_access_ns"] == pytest.approx(3.4, abs=1e-3)
    assert figures["q_ns"] == pytest.approx(3.0, abs=1e-3)
    assert figures["split_mv"] == pytest.approx(250, abs=0.5)


def test_wrong_data_fails(tmp_path):
    # Q moves to the complement: every bit crosses the wrong way
    with pytest.raises(waves.WaveError):
        read.measure(write_table(tmp_path, word=WORD ^ 0xFFFF), PLAN)


def test_one_bit_never_crossing_fails(tmp_path):
    q_times = [3.0e-9] * 16
    q_times[6] = 9.0e-9  # after the access ends
    with pytest.raises(waves.WaveError, match="Q6"):
        read.measure(write_table(tmp_path, q_times), PLAN)


def test_missing_signal_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        read.measure(write_table(tmp_path, drop=["v(xmem.blb3)"]), PLAN)
    for name in ("v(xmem.sae)", "v(xmem.pre_n)", "v(xmem.xcore.xr5c9_qb)", "v(xmem.xcore.xr14c3_q)",
                 "v(xmem.rdone_n)", "v(xmem.fire)"):
        with pytest.raises(waves.WaveError, match="no column"):
            read.measure(write_table(tmp_path, drop=[name]), PLAN)


def test_garbled_or_missing_input_fails(tmp_path):
    (tmp_path / "read.txt").write_text((CASES / "read_garbled.txt").read_text())
    with pytest.raises(waves.WaveError):
        read.measure(tmp_path, PLAN)
    with pytest.raises(waves.WaveError):
        read.measure(tmp_path / "absent", PLAN)
    with pytest.raises(waves.WaveError):
        read.measure(write_table(tmp_path), tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(PLAN.read_text().replace("1.25e-08", '"soon"'))
    with pytest.raises(waves.WaveError, match="not a read plan"):
        read.measure(write_table(tmp_path), garbled)


def test_main_exits_non_zero_without_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        waves.main(read.measure)
    assert stop.value.code != 0
