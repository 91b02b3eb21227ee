import json
import re

import numpy as np
import pytest

from lorgate import stimulus
from lorgate.stimulus import Access

VDD = 1.0


def parse(text):
    """{node: (times, levels)} of every PWL source in a stimulus deck, with {vdd} read as VDD."""
    sources = {}
    for name, body in re.findall(r"(?m)^v(\w+) s_\w+ 0 pwl\((.*)\)$", text):
        words = body.replace("{vdd}", str(VDD)).split()
        times = [float(word.rstrip("n")) * (1e-9 if word.endswith("n") else 1) for word in words[::2]]
        sources[name] = (np.array(times), np.array([float(word) for word in words[1::2]]))
    return sources


def level(source, time):
    return np.interp(time, *source)


@pytest.mark.parametrize("bench", ["macro", "read", "energy"])
def test_inputs_hold_through_every_access(bench):
    accesses, options = stimulus.benches()[bench]
    text, meta = stimulus.plan(bench, accesses, **options)
    sources = parse(text)
    assert set(sources) == {name.lower() for name in stimulus.INPUTS} | {"rst"}
    previous = Access("idle")
    for index, access in enumerate(accesses):
        edge = stimulus.phase0(index)
        assert meta["accesses"][index]["phase0"] == pytest.approx(edge)
        # the next change's ramp starts 25 ps before 1.0 ns after the phase-3 edge
        window = np.linspace(edge - 0.5e-9, edge + 3 * 2.5e-9 + 1.0e-9 - 25e-12, 200)
        for name, wanted in stimulus.levels(access, previous).items():
            values = level(sources[name.lower()], window)
            assert np.allclose(values, wanted * VDD, rtol=0, atol=1e-9), (bench, index, name)
        if access.op != "idle":
            previous = access


def test_changes_sit_1p5_ns_before_phase0():
    accesses = [Access("write", 3, 0x00FF), Access("read", 3, 0x00FF), Access("idle")]
    sources = parse(stimulus.plan("case", accesses)[0])
    times, levels = sources["ce"]
    # CE rises for access 0 and falls for access 2, each 1.5 ns ahead of its phase-0 edge
    rising = (times[1] + times[2]) / 2
    falling = (times[3] + times[4]) / 2
    assert rising == pytest.approx(5.0e-9 - 1.5e-9, abs=1e-13)
    assert falling == pytest.approx(25.0e-9 - 1.5e-9, abs=1e-13)
    assert list(levels) == [0, 0, VDD, VDD, 0]
    assert times[2] - times[1] == pytest.approx(50e-12)
    # WE falls for the read, one access later
    times, levels = sources["we"]
    assert (times[3] + times[4]) / 2 == pytest.approx(15.0e-9 - 1.5e-9, abs=1e-13)


def test_clock_and_reset_line_up():
    text, meta = stimulus.plan("case", [Access("write", 1, 1)])
    delay, rise, fall, width, period = re.search(r"pulse\(0 \{vdd\} (\S+) (\S+) (\S+) (\S+) (\S+)\)", text).groups()
    seconds = lambda word: float(word.rstrip("n")) * 1e-9
    first = seconds(delay) + seconds(rise) / 2
    assert seconds(period) == pytest.approx(2.5e-9)
    assert seconds(rise) == pytest.approx(50e-12) and seconds(fall) == pytest.approx(50e-12)
    assert seconds(width) + seconds(rise) == pytest.approx(1.25e-9)
    # the first access's phase-0 edge is a rising CLK edge, and the first after reset
    edge = meta["first_edge"]
    assert ((edge - first) / 2.5e-9) == pytest.approx(round((edge - first) / 2.5e-9))
    release = meta["reset_release"]
    assert edge - 2.5e-9 < release < edge - 0.5e-9


def test_cells_start_opposite_to_first_write():
    accesses = [Access("write", 4, 0x8001), Access("write", 4, 0xFFFF), Access("read", 4, 0xFFFF)]
    text, _ = stimulus.plan("case", accesses)
    assert ".ic v(xmem.xcore.xr4c0_q)={0*vdd} v(xmem.xcore.xr4c0_qb)={1*vdd}" in text
    assert ".ic v(xmem.xcore.xr4c1_q)={1*vdd} v(xmem.xcore.xr4c1_qb)={0*vdd}" in text
    assert ".ic v(xmem.xcore.xr4c15_q)={0*vdd} v(xmem.xcore.xr4c15_qb)={1*vdd}" in text
    # Q starts opposite to the first read
    assert ".ic v(q0)={0*vdd} v(xmem.xsa0.qbint)={1*vdd}" in text
    assert len(re.findall(r"(?m)^\.ic v\(xmem\.xcore\.", text)) == 256


def test_macro_plan_reads_every_word_once_a_pass():
    accesses, options = stimulus.benches()["macro"]
    _, meta = stimulus.plan("macro", accesses, **options)
    reads = meta["reads"]
    assert len(reads) == 32 and len(accesses) == 65
    assert meta["accesses"][0]["op"] == "write" and meta["accesses"][0]["phase0"] == meta["first_edge"]
    # checkerboard upwards, then its inverse downwards
    assert [read["address"] for read in reads] == [*range(16), *range(15, -1, -1)]
    assert [read["word"] for read in reads[:3]] == [0x5555, 0xAAAA, 0x5555]
    assert [read["word"] for read in reads[14:18]] == [0x5555, 0xAAAA, 0x5555, 0xAAAA]
    assert reads[16]["address"] == 15 and reads[31]["address"] == 0
    # every word was written in its own pass, and each write is read back once
    for read in reads:
        write = meta["accesses"][read["written"]]
        assert write["op"] == "write" and write["address"] == read["address"] and write["data"] == read["word"]
        assert read["written"] < read["access"] < read["written"] + 32
    counts = {}
    for read in reads:
        counts[read["written"]] = counts.get(read["written"], 0) + 1
    assert len(counts) == 32 and set(counts.values()) == {1}
    assert meta["stop"] >= reads[-1]["sample"]


@pytest.mark.parametrize("bench", ["macro", "read", "energy"])
def test_every_read_moves_every_q_bit(bench):
    accesses, options = stimulus.benches()[bench]
    text, meta = stimulus.plan(bench, accesses, **options)
    words = [read["word"] for read in meta["reads"]]
    assert all(word ^ before == 0xFFFF for before, word in zip(words, words[1:]))
    # Q starts opposite to the first read
    for bit in range(16):
        assert f".ic v(q{bit})={{{1 - (words[0] >> bit & 1)}*vdd}}" in text
    assert stimulus.complementary(accesses)


def test_read_windows():
    accesses = [Access("write", 2, 0x00FF), Access("read", 2, 0x00FF), Access("idle"), Access("read", 2, 0xFF00)]
    _, meta = stimulus.plan("case", accesses)
    first, second = meta["reads"]
    # Q may move from the read's phase-1 edge and is sampled at the next access's phase-1 edge
    assert first["fire"] == pytest.approx(17.5e-9) and first["sample"] == pytest.approx(27.5e-9)
    assert second["fire"] == pytest.approx(37.5e-9) and second["sample"] == pytest.approx(47.5e-9)
    assert first["written"] == 0 and second["written"] == 0


def test_timed_read_plans_every_row_and_the_duty_cycle():
    accesses = [Access("write", 2, 0x00FF), Access("write", 7, 0x1234), Access("write", 2, 0xF0F0),
                Access("read", 2, 0xF0F0), Access("idle")]
    text, meta = stimulus.plan("case", accesses, timed=3, duty=True)
    array = meta["timed"]["array"]
    # rows start opposite to their first write, and the writes before the timed read land
    assert array[2] == 0xF0F0 and array[7] == 0x1234
    assert array[:2] + array[3:7] + array[8:] == [0] * 14
    assert "{(clk_high*2.5000-0.0500)*1e-9}" in text
    plain, _ = stimulus.plan("case", accesses, timed=3)
    assert "clk_high" not in plain and " 1.2000n 2.5000n)" in plain


@pytest.mark.parametrize("words", [(0x5555, 0x5555), (0x5555, 0xAAAB), (0xAAAB, 0x5555), (0x0001, 0xFFFE, 0xFFFE)])
def test_reads_that_leave_a_bit_still_are_not_complementary(words):
    accesses = [Access("write", 0, 0)] + [Access("read", 0, word) for word in words]
    assert not stimulus.complementary(accesses)
    assert stimulus.complementary([Access("write", 0, 0), Access("read", 0, 0x1234), Access("idle"),
                                   Access("write", 1, 0), Access("read", 1, 0x1234 ^ 0xFFFF)])


@pytest.mark.parametrize("access", [Access("write", 16, 0), Access("read", -1, 0),
                                    Access("write", 0, 0x10000), Access("write", 0, -1), Access("erase", 0, 0)])
def test_requests_outside_the_macro_fail(access):
    with pytest.raises(stimulus.StimulusError):
        stimulus.plan("case", [Access("write", 0, 0), access])


def test_main_writes_every_bench(tmp_path):
    assert stimulus.main([str(tmp_path)]) == 0
    for name in ("macro", "read", "energy"):
        assert (tmp_path / f"{name}.spice").read_text().startswith(f"* stimulus of bench {name}")
        assert json.loads((tmp_path / f"{name}.json").read_text())["bench"] == name
    assert stimulus.main([]) != 0
