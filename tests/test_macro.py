import json

import numpy as np
import pytest

from lorgate import macro, waves

CASES = __import__("pathlib").Path(__file__).parent / "cases"
PLAN = CASES / "macro_plan.json"
READS = [read for read in json.loads(PLAN.read_text())["reads"]]
VDD = 1.0
LATCH = 0.8e-9


def ramp(time, middle, low, high, width=50e-12):
    return np.interp(time, [middle - width / 2, middle + width / 2], [low, high])


def write_table(folder, stuck=(), levels=None, wordline_rise=8.1e-9, stop=75e-9, drop=()):
    """The plan's reads on every Q bit, 0.8 ns after each read's phase-1 edge.

    stuck holds (read, bit) pairs whose Q stays put; levels maps (read, bit) to where Q settles instead."""
    levels = levels or {}
    moves = [read["fire"] + LATCH for read in READS]
    time = np.union1d(np.linspace(0, stop, 1501), [t + d for t in moves for d in (-25e-12, 25e-12)])
    columns = {"v(vddm)": np.full_like(time, VDD)}
    clock = np.zeros_like(time)
    for edge in np.arange(5e-9, stop, 2.5e-9):
        clock += ramp(time, edge, 0, VDD) - ramp(time, edge + 1.25e-9, 0, VDD)
    columns["v(clk)"] = clock
    columns["v(xmem.wl0)"] = ramp(time, wordline_rise, 0, VDD) - ramp(time, wordline_rise + 2.4e-9, 0, VDD)
    for bit in range(16):
        level = VDD * (1 - (READS[0]["word"] >> bit & 1))
        points = [(0.0, level)]
        for index, (read, when) in enumerate(zip(READS, moves)):
            target = level if (index, bit) in stuck else VDD * (read["word"] >> bit & 1)
            target = levels.get((index, bit), target)
            points += [(when - 25e-12, level), (when + 25e-12, target)]
            level = target
        columns[f"v(q{bit})"] = np.interp(time, *zip(*points))
    for name in drop:
        del columns[name]
    rows = np.column_stack([time, *columns.values()])
    with open(folder / "macro.txt", "w") as stream:
        stream.write(" ".join(["time", *columns]) + "\n")
        for row in rows:
            stream.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    return folder


def test_known_answer(tmp_path):
    assert macro.measure(write_table(tmp_path), PLAN) == {"bits_ok": 32}
    # the second read of row 1 leaves Q1 at mid-rail and Q3 at a quarter of VDD
    levels = {(3, 1): 0.5 * VDD, (3, 3): 0.25 * VDD}
    assert macro.measure(write_table(tmp_path, levels=levels), PLAN) == {"bits_ok": 30}


@pytest.mark.parametrize("read", [0, 2])
def test_either_read_of_a_word_loses_the_bit(tmp_path, read):
    # Q6 settles at 0.75 VDD, short of the 0.8 VDD that a 1 needs, in the first or the second read
    assert macro.measure(write_table(tmp_path, levels={(read, 6): 0.75 * VDD}), PLAN) == {"bits_ok": 31}
    assert macro.measure(write_table(tmp_path, levels={(read, 6): 0.85 * VDD}), PLAN) == {"bits_ok": 32}


def test_stuck_q_fails(tmp_path):
    # Every latch stops after the first read. The second read of row 0 then finds the right word on Q,
    # but Q did not move, so no bit of either word counts.
    stuck = {(read, bit) for read in (1, 2, 3) for bit in range(16)}
    assert macro.measure(write_table(tmp_path, stuck=stuck), PLAN) == {"bits_ok": 0}


def test_one_q_bit_stuck_for_two_reads(tmp_path):
    # Q5 misses reads 1 and 2: read 1 is wrong, and read 2 holds the right value without moving
    assert macro.measure(write_table(tmp_path, stuck={(1, 5), (2, 5)}), PLAN) == {"bits_ok": 30}


def test_plan_without_complementary_reads_fails(tmp_path):
    plan = json.loads(PLAN.read_text())
    plan["reads"][2]["word"] = 0xAAAA
    (tmp_path / "plan.json").write_text(json.dumps(plan))
    with pytest.raises(waves.WaveError, match="complement"):
        macro.measure(write_table(tmp_path), tmp_path / "plan.json")


@pytest.mark.parametrize("first_edge", [2.5e-9, 7.5e-9])
def test_first_access_a_phase_off_fails(tmp_path, first_edge):
    # WL0 rises at 8.1 ns, in the phase 1 that follows the 5.0 ns edge and no other
    plan = json.loads(PLAN.read_text()) | {"first_edge": first_edge}
    (tmp_path / "plan.json").write_text(json.dumps(plan))
    with pytest.raises(waves.WaveError, match="WL0"):
        macro.measure(write_table(tmp_path), tmp_path / "plan.json")


def test_run_ending_before_last_sample_fails(tmp_path):
    with pytest.raises(waves.WaveError, match="before the last read"):
        macro.measure(write_table(tmp_path, stop=69e-9), PLAN)


def test_missing_output_fails(tmp_path):
    with pytest.raises(waves.WaveError, match="q15"):
        macro.measure(write_table(tmp_path, drop=["v(q15)"]), PLAN)


def test_garbled_or_missing_input_fails(tmp_path):
    (tmp_path / "macro.txt").write_text((CASES / "read_garbled.txt").read_text())
    with pytest.raises(waves.WaveError):
        macro.measure(tmp_path, PLAN)
    with pytest.raises(waves.WaveError):
        macro.measure(tmp_path / "absent", PLAN)
    for reads in ('[{"sample": 1e-8}]', '[{"fire": 1e-8, "sample": 2e-8, "word": 1, "written": null}]', "[]"):
        (tmp_path / "plan.json").write_text(f'{{"first_edge": 5e-9, "phase": 2.5e-9, "reads": {reads}}}')
        with pytest.raises(waves.WaveError):
            macro.measure(write_table(tmp_path), tmp_path / "plan.json")
