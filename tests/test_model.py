import math
from pathlib import Path

import numpy as np
import pytest

from lorgate import model, waves
from lorgate.model import ModelError

CASES = Path(__file__).parent / "cases"
WORD = 0xA5C3
PHASE1 = 37.5


def model_log(times, word=WORD, start=None, extra=(), sense=((38.9, 0.95),), wordline=((37.95, 1), (38.6, 0)),
              samples=((37.5, 0.0), (37.95, 0.0), (38.6, 1.0), (42.5, 1.0)), done=50.0):
    """A model run's log: Q starts at the complement of word at 30 ns, and bit k moves at PHASE1 + times[k]."""
    start = word ^ 0xFFFF if start is None else start
    lines = ["VCD info: nothing"]
    lines += [f"q {bit} {start >> bit & 1} 30.5000" for bit in range(16)]
    lines += [f"wl {value} {time:.4f}" for time, value in wordline]
    lines += [f"q {bit} {word >> bit & 1} {PHASE1 + time:.4f}" for bit, time in enumerate(times)]
    lines += list(extra)
    lines += [f"sense {time:.4f} {split:.6f}" for time, split in sense]
    lines += [f"split {time:.4f} {split:.6f}" for time, split in samples]
    if done is not None:
        lines.append(f"done {done:.4f}")
    return "\n".join(lines) + "\n"


# sense latch fit

def test_latch_fit_recovers_a_known_curve():
    splits = np.array([0.01, 0.02, 0.05, 0.1, 0.2, 0.4, 0.7, 0.95])
    delays = 0.30 + 0.05 * np.log1p(0.08 / splits)
    saturated, tau, reference, residual = model.fit_latch(splits, delays)
    assert saturated == pytest.approx(0.30, abs=0.003)
    assert tau == pytest.approx(0.05, rel=0.05)
    assert reference == pytest.approx(0.08, rel=0.05)
    assert residual < 1e-3


def test_latch_fit_is_the_same_in_either_order():
    splits = np.array([0.01, 0.05, 0.2, 0.95])
    delays = 0.5 + 0.1 * np.log1p(0.02 / splits)
    forward = model.fit_latch(splits, delays)
    backward = model.fit_latch(splits[::-1], delays[::-1])
    assert forward == pytest.approx(backward)


def test_latch_fit_rejects_a_delay_that_grows_with_the_split():
    splits = [0.01, 0.1, 0.5, 0.9]
    with pytest.raises(ModelError, match="does not fall"):
        model.fit_latch(splits, [0.2, 0.3, 0.4, 0.5])


@pytest.mark.parametrize("splits, delays", [([0.1, 0.2], [0.3, 0.2]), ([0.1, 0.2, 0.3], [0.3, 0.2]),
                                            ([0.1, -0.2, 0.3], [0.3, 0.2, 0.1]), ([0.1, 0.2, 0.3], [0.3, math.nan, 0.1])])
def test_latch_fit_rejects_bad_input(splits, delays):
    with pytest.raises(ModelError):
        model.fit_latch(splits, delays)


def latch_run(order):
    """The latch run's figures with column k on a split of (k + 1) * 10 mV, BL high where order[k] is 1."""
    figures = {}
    for column, rising in enumerate(order):
        split = 0.01 * (column + 1)
        figures[f"split{column}_v"] = split if rising else -split
        figures[f"t_q{column}_ns"] = 0.2 + 0.001 * column
    return figures


def test_latch_directions_follow_the_sign_of_the_split():
    rising, falling = model.latch_directions(latch_run([1] * 8 + [0] * 8))
    assert rising[0] == pytest.approx([0.01 * (k + 1) for k in range(8)])
    assert rising[1] == pytest.approx([0.2 + 0.001 * k for k in range(8)])
    assert falling[0] == pytest.approx([0.01 * (k + 1) for k in range(8, 16)])
    assert falling[1] == pytest.approx([0.2 + 0.001 * k for k in range(8, 16)])


def test_latch_directions_with_the_sides_the_other_way_round():
    rising, falling = model.latch_directions(latch_run([0] * 8 + [1] * 8))
    assert rising[0] == pytest.approx([0.01 * (k + 1) for k in range(8, 16)])
    assert falling[0] == pytest.approx([0.01 * (k + 1) for k in range(8)])


def test_latch_directions_need_every_column():
    figures = latch_run([1] * 8 + [0] * 8)
    del figures["t_q15_ns"]
    with pytest.raises(KeyError):
        model.latch_directions(figures)


# ngspice output and decks

def test_spice_values_read_printed_figures():
    text = "Note: ok\ni_bl = -2.0e-05 from= 2e-10 to= 1.2e-09\ni_read_ua = 2.0174780000e+01\nq_end_v = 9.17e-02\n"
    assert model.spice_values(text, ["i_read_ua", "q_end_v"]) == {"i_read_ua": 20.17478, "q_end_v": 0.0917}


@pytest.mark.parametrize("text, message", [
    ("i_read_ua = 1.0\n", "q_end_v was printed 0 times"),
    ("i_read_ua = 1.0\ni_read_ua = 2.0\nq_end_v = 0.1\n", "i_read_ua was printed 2 times"),
    ("i_read_ua = garbled\nq_end_v = 0.1\n", "i_read_ua was printed 0 times"),
    ("meas tran t_q3 failed!\ni_read_ua = 1.0\nq_end_v = 0.1\n", "t_q3 failed"),
    (" meas dc v_trip when v(xtrip.trip)=vexprint1 failed!\ni_read_ua = 1.0\nq_end_v = 0.1\n", "v_trip failed"),
])
def test_spice_values_fail_on_missing_doubled_garbled_or_failed(text, message):
    with pytest.raises(ModelError, match=message):
        model.spice_values(text, ["i_read_ua", "q_end_v"])


@pytest.mark.parametrize("line, fatal", [
    ("Warning : IC on non-existent node xcore.xr0c0_q", True),
    ("Error: unknown subckt: xbsae sae sae_seq vdd 0 sg13g2_buf_3", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-09", True),
    ("Error: &half: no such variable.", True),
    ("Undefined parameter [c_wl_ff]", True),
    ("Warning: singular matrix:  check node wl0", False),
    ("Warning: redefinition of .subckt bitcell, ignored", False),
    ("Note: Simulation executed from .control section", False),
])
def test_ngspice_errors_that_void_a_block_run(line, fatal):
    assert bool(model.ERRORS.search(f"Circuit: deck\n{line}\n")) == fatal


@pytest.fixture
def corner(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(model, "MACRO", CASES / "model_macro.spice")
    return tmp_path


def test_deck_takes_the_corner_the_macro_and_the_parameters(corner):
    lines = model.deck("control", {"c_wl_ff": 24.38, "v_trip": 0.6197}).split("\n")
    assert lines[0].startswith("lorgate model: control timing")
    assert lines[1:6] == [f'.include "{corner / "header.spice"}"', f'.include "{corner / "cells.spice"}"',
                          ".param wire_column=0.61f", ".param c_wl_ff=24.38", ".param v_trip=0.6197"]
    assert f'.include "{model.ROOT / "build/seq/sequencer.spice"}"' in lines
    assert "xbsae sae fire vdd 0 sg13g2_buf_1" in lines
    assert "xbwen wen wen_seq vdd 0 sg13g2_buf_4" in lines
    assert "xbpre_n pre_n pre_n_seq vdd 0 sg13g2_buf_8" in lines
    assert not any(line.startswith(".include build") for line in lines)


def test_deck_leaves_the_bench_drivers_alone(corner):
    lines = model.deck("write").split("\n")
    assert "xswen wen_seq s_wen vdd 0 sg13g2_buf_1" in lines
    assert "xbwen wen wen_seq vdd 0 sg13g2_buf_4" in lines


def test_deck_needs_the_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ModelError, match="SIGNOFF_HEADER"):
        model.deck("cell")


def test_deck_needs_the_macro_buffers(corner, monkeypatch):
    monkeypatch.setattr(model, "MACRO", CASES / "model_macro_no_sae.spice")
    with pytest.raises(ModelError, match="no xbsae"):
        model.deck("latch", {"c_bl_ff": 19.1})


def test_deck_drives_inner_nets_that_the_cell_has(corner, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "model_cells.spice"))
    lines = model.deck("cell").split("\n")
    assert "vkeep xidle.trip 0 {vdd}" in lines


def test_deck_fails_on_an_inner_net_that_the_cell_lacks(corner, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "model_cells_renamed.spice"))
    with pytest.raises(ModelError, match="vkeep drives xidle.trip, but replica has no net trip"):
        model.deck("cell")
    with pytest.raises(ModelError, match="has no net trip"):
        model.deck("capacitance")


def test_deck_that_is_not_there(corner):
    with pytest.raises(ModelError, match="no such deck"):
        model.deck("sense")


# model run

def test_model_read_from_the_phase1_edge():
    times = [1.5 + 0.01 * bit for bit in range(16)]
    figures, (time, split) = model.model_read(model_log(times), PHASE1, WORD)
    assert figures["access_ns"] == pytest.approx(1.65)
    assert figures["wl_ns"] == pytest.approx(0.45)
    assert figures["split_v"] == pytest.approx(0.95)
    assert time == pytest.approx([0.0, 0.45, 1.1, 5.0])
    assert split == pytest.approx([0.0, 0.0, 1.0, 1.0])


@pytest.mark.parametrize("slow_bit", [0, 15])
def test_model_read_picks_the_slowest_bit_wherever_it_is(slow_bit):
    times = [1.5] * 16
    times[slow_bit] = 1.9
    figures, _ = model.model_read(model_log(times), PHASE1, WORD)
    assert figures["access_ns"] == pytest.approx(1.9)


def test_model_read_fails_when_a_bit_never_moves():
    with pytest.raises(ModelError, match="Q15 does not end"):
        model.model_read(model_log([1.5] * 15), PHASE1, WORD)


def test_model_read_fails_on_an_unknown_q():
    log = model_log([1.5] * 16, extra=[f"q 4 x {PHASE1 + 2.0:.4f}"])
    with pytest.raises(ModelError, match="Q4"):
        model.model_read(log, PHASE1, WORD)


@pytest.mark.parametrize("extra", ["q 4 1 soon", "wl 1", "wl on 38.0", "split 38.0", "sense 38.9 large"])
def test_model_read_fails_on_a_garbled_line(extra):
    with pytest.raises(ModelError, match="garbled"):
        model.model_read(model_log([1.5] * 16, extra=[extra]), PHASE1, WORD)


def test_model_read_fails_on_an_unfinished_or_short_run():
    with pytest.raises(ModelError, match="did not finish"):
        model.model_read(model_log([1.5] * 16, done=None), PHASE1, WORD)
    with pytest.raises(ModelError, match="before the timed read ends"):
        model.model_read(model_log([1.5] * 16, done=42.0), PHASE1, WORD)


def test_model_read_needs_one_sense_and_one_wordline_pulse():
    with pytest.raises(ModelError, match="sensed 0 times"):
        model.model_read(model_log([1.5] * 16, sense=()), PHASE1, WORD)
    with pytest.raises(ModelError, match="rises 0 times"):
        model.model_read(model_log([1.5] * 16, wordline=()), PHASE1, WORD)
    with pytest.raises(ModelError, match="rises 2 times"):
        model.model_read(model_log([1.5] * 16, wordline=((37.95, 1), (38.2, 0), (38.3, 1))), PHASE1, WORD)


def test_model_read_needs_the_split_samples():
    with pytest.raises(ModelError, match="split samples"):
        model.model_read(model_log([1.5] * 16, samples=((38.0, 0.1),)), PHASE1, WORD)
    with pytest.raises(ModelError, match="split samples"):
        model.model_read(model_log([1.5] * 16, samples=((38.0, 0.1), (38.0, 0.2))), PHASE1, WORD)


def test_plan_text_lists_timing_probe_window_and_accesses():
    plan = {"phase": 2.5e-9, "first_edge": 5e-9, "reset_release": 3.75e-9, "stop": 55e-9,
            "timed": {"phase1": 37.5e-9},
            "accesses": [{"op": "write", "address": 5, "data": WORD}, {"op": "read", "address": 5, "data": WORD},
                         {"op": "idle", "address": 0, "data": 0}]}
    lines = model.plan_text(plan).splitlines()
    assert lines[0] == "2.5000 5.0000 1.5000 3.7500 55.0000 37.5000 42.5000 0.0050 3"
    assert lines[1:] == [f"2 5 {WORD}", f"1 5 {WORD}", "0 0 0"]


# transistor split

def split_table(word=WORD, rates=None, sense_at=2.0, clock_edges=(1.0,)):
    """A read table in seconds: CLK rises at clock_edges (ns), the low bitline of column k falls from
    1.5 ns at rates[k] V/ns, and SAE rises at sense_at (ns)."""
    rates = rates if rates is not None else [1.0 + 0.1 * (bit % 4) for bit in range(16)]
    time = np.arange(0, 5.0, 0.01)
    ramp = lambda at: np.clip((time - at + 0.05) / 0.1, 0, 1) * 1.2
    table = {"time": time * 1e-9, "v(vddm)": np.full_like(time, 1.2),
             "v(clk)": sum((ramp(edge) - ramp(edge + 1.25) for edge in clock_edges), np.zeros_like(time)), "v(xmem.sae)": ramp(sense_at)}
    for bit in range(16):
        falling = np.clip(1.2 - rates[bit] * np.clip(time - 1.5, 0, None), 0, None)
        high = np.full_like(time, 1.2)
        bl, blb = (high, falling) if word >> bit & 1 else (falling, high)
        table[f"v(xmem.bl{bit})"], table[f"v(xmem.blb{bit})"] = bl, blb
    return table


def test_transistor_split_is_the_slowest_column_up_to_sae():
    time, volts, vdd = model.transistor_split(split_table(), 1e-9, WORD)
    assert vdd == pytest.approx(1.2)
    assert time[0] == pytest.approx(0.0, abs=0.011)
    assert time[-1] == pytest.approx(0.96, abs=0.011)
    assert np.interp(0.8, time, volts) == pytest.approx(0.3, abs=1e-6)


def test_transistor_split_takes_each_column_in_the_direction_of_its_bit():
    _, volts, _ = model.transistor_split(split_table(), 1e-9, WORD ^ 0x0001)
    assert volts.min() < -0.1


def test_transistor_split_finds_the_slowest_column_anywhere():
    for slow in (0, 15):
        rates = [2.0] * 16
        rates[slow] = 0.5
        time, volts, _ = model.transistor_split(split_table(rates=rates), 1e-9, WORD)
        assert np.interp(0.9, time, volts) == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("table, message", [
    (split_table(clock_edges=()), "0 rising CLK edges"),
    (split_table(sense_at=0.5), "SAE never rises"),
])
def test_transistor_split_needs_the_edge_and_sae(table, message):
    with pytest.raises(ModelError, match=message):
        model.transistor_split(table, 1e-9, WORD)


def test_transistor_split_needs_every_bitline():
    table = split_table()
    del table["v(xmem.blb7)"]
    with pytest.raises(waves.WaveError, match="blb7"):
        model.transistor_split(table, 1e-9, WORD)


def ramp(time, rate, start=0.5, ceiling=None):
    volts = rate * np.clip(np.asarray(time) - start, 0, None)
    return volts if ceiling is None else np.minimum(volts, ceiling)


TIME = np.linspace(0, 2, 2001)


def test_split_error_of_a_slope_ten_percent_high():
    error, at, volts = model.split_error((TIME, ramp(TIME, 2.2)), (TIME, ramp(TIME, 2.0)), 1.2)
    assert error == pytest.approx(10.0, abs=0.01)
    assert at == pytest.approx(0.68)
    assert volts == pytest.approx(0.36)


def test_split_error_of_a_late_start():
    error, _, _ = model.split_error((TIME, ramp(TIME, 2.0, start=0.52)), (TIME, ramp(TIME, 2.0)), 1.2)
    assert error == pytest.approx(100 * 0.04 / 0.36, abs=0.01)


def test_split_error_is_absolute():
    high, _, _ = model.split_error((TIME, ramp(TIME, 2.2)), (TIME, ramp(TIME, 2.0)), 1.2)
    low, _, _ = model.split_error((TIME, ramp(TIME, 1.8)), (TIME, ramp(TIME, 2.0)), 1.2)
    assert low == pytest.approx(high)


def test_split_error_at_the_largest_split_below_the_level():
    error, at, volts = model.split_error((TIME, ramp(TIME, 2.2)), (TIME, ramp(TIME, 2.0, ceiling=0.24)), 1.2)
    assert volts == pytest.approx(0.24)
    assert at == pytest.approx(0.62)
    assert error == pytest.approx(10.0, abs=0.01)


def test_split_error_needs_the_floor():
    with pytest.raises(ModelError, match="only 9.2 % of VDD"):
        model.split_error((TIME, ramp(TIME, 2.2)), (TIME, ramp(TIME, 2.0, ceiling=0.11)), 1.2)


def test_split_error_needs_model_samples_there():
    with pytest.raises(ModelError, match="no sample"):
        model.split_error((TIME[TIME > 0.7], ramp(TIME[TIME > 0.7], 2.0)), (TIME, ramp(TIME, 2.0)), 1.2)


@pytest.mark.parametrize("model_split, transistor, vdd", [
    ((TIME, ramp(TIME, 2.0)[:-1]), (TIME, ramp(TIME, 2.0)), 1.2),
    ((TIME[:1], ramp(TIME, 2.0)[:1]), (TIME, ramp(TIME, 2.0)), 1.2),
    ((TIME, ramp(TIME, 2.0)), (TIME, ramp(TIME, 2.0)), 0.0),
])
def test_split_error_rejects_garbled_input(model_split, transistor, vdd):
    with pytest.raises(ModelError):
        model.split_error(model_split, transistor, vdd)


# errors

def test_errors_on_the_whole_access_and_from_the_wordline():
    figures = model.errors({"access_ns": 1.8, "wl_ns": 0.5}, {"access_ns": 1.7, "wl_ns": 0.45})
    assert figures["access_error_pct"] == pytest.approx(100 * 0.1 / 1.7)
    assert figures["circuit_error_pct"] == pytest.approx(100 * 0.05 / 1.25)


def test_errors_are_absolute():
    figures = model.errors({"access_ns": 1.6, "wl_ns": 0.5}, {"access_ns": 1.7, "wl_ns": 0.45})
    assert figures["access_error_pct"] == pytest.approx(100 * 0.1 / 1.7)
    assert figures["circuit_error_pct"] == pytest.approx(100 * 0.15 / 1.25)


def test_errors_need_an_access_that_ends_after_the_wordline():
    with pytest.raises(ModelError):
        model.errors({"access_ns": 1.8, "wl_ns": 0.5}, {"access_ns": 0.4, "wl_ns": 0.45})


# write run

def write_table(flips=None, backs=None, wa=(2.1, 7.1), never=None):
    """A write run at 1.0 V: WL0 and WEN on from 3.3 to 5.8 ns and from 13.3 ns, column k's cell flips at
    flips[k] and back at backs[k] (ns), VDDR falls to 0.5 V by WL on, rises to 0.7 V with WL high, sinks to
    0.4 V once WL is off and is back at VDD 0.3 ns after WA falls."""
    vdd = 1.0
    time = np.round(np.arange(0, 15.0001, 0.01), 6)
    pulse = lambda on, off: np.where((time >= on) & (time < off), vdd, 0.0)
    flips = [3.5 + 0.01 * k for k in range(16)] if flips is None else flips
    backs = [13.5 + 0.02 * k for k in range(16)] if backs is None else backs
    vddr = np.interp(time, [0, wa[0], 3.3, 3.6, 5.8, 6.2, wa[1], wa[1] + 0.3, 15],
                     [vdd, vdd, 0.5, 0.7, 0.7, 0.4, 0.4, vdd, vdd])
    table = {"time": time * 1e-9, "v(vdd)": np.full_like(time, vdd), "v(wa0)": pulse(*wa),
             "v(wl0)": pulse(3.3, 5.8) + pulse(13.3, 99), "v(wen)": pulse(3.3, 5.8) + pulse(13.3, 99),
             "v(xcore.vddr0)": vddr}
    for column in range(16):
        # q - qb goes from +VDD to -VDD at the flip and back at the second write
        high = np.interp(time, [0, flips[column] - 0.05, flips[column] + 0.05, backs[column] - 0.05,
                                backs[column] + 0.05, 15], [vdd, vdd, 0, 0, vdd, vdd])
        if column == never:
            high = np.full_like(time, vdd)
        table[f"v(xcore.xr0c{column}_q)"], table[f"v(xcore.xr0c{column}_qb)"] = high, vdd - high
    return table


def test_write_figures_of_a_known_run():
    figures = model.write_figures(write_table())
    assert figures["t_write_assist_ns"] == pytest.approx(3.65 - 3.295, abs=2e-3)
    assert figures["t_write_ns"] == pytest.approx(13.8 - 13.295, abs=2e-3)
    assert figures["vddr_assist_v"] == pytest.approx(0.7, abs=1e-3)
    assert figures["vddr_plain_v"] == pytest.approx(1.0, abs=1e-6)
    # VDDR at VDD while it falls before WL rises is not part of the window
    assert figures["vddr_write_min_v"] == pytest.approx(0.4, abs=1e-3)
    assert figures["vddr_write_max_v"] == pytest.approx(0.7, abs=1e-3)
    assert figures["vddr_write_max_share"] == pytest.approx(0.7, abs=1e-3)


@pytest.mark.parametrize("slowest", [0, 15])
def test_write_time_is_the_last_cell_wherever_it_is(slowest):
    flips = [3.5] * 16
    flips[slowest] = 4.0
    backs = [13.5] * 16
    backs[15 - slowest] = 14.2
    figures = model.write_figures(write_table(flips, backs))
    assert figures["t_write_assist_ns"] == pytest.approx(4.0 - 3.295, abs=2e-3)
    assert figures["t_write_ns"] == pytest.approx(14.2 - 13.295, abs=2e-3)


def test_write_figures_fail_when_a_cell_never_flips():
    with pytest.raises(ModelError, match="column 7"):
        model.write_figures(write_table(never=7))


@pytest.mark.parametrize("wa", [(2.1, 15.5), (3.5, 7.1), (2.1, 5.0)])
def test_write_figures_need_a_wa_pulse_around_the_first_wl_pulse(wa):
    with pytest.raises(ModelError, match="WA0"):
        model.write_figures(write_table(wa=wa))


def test_write_figures_need_every_cell():
    table = write_table()
    del table["v(xcore.xr0c12_qb)"]
    with pytest.raises(waves.WaveError):
        model.write_figures(table)
