import math

import numpy as np
import pytest

from lorgate import model
from lorgate.model import ModelError

WORD = 0xA5C3
PHASE1 = 37.5


def q_log(times, word=WORD, start=None, extra=(), sense=((40.0, 0.95),), done=55.0):
    """A model run's log: Q starts at the complement of word at 30 ns, and bit k moves at PHASE1 + times[k]."""
    start = word ^ 0xFFFF if start is None else start
    lines = ["VCD info: nothing"]
    lines += [f"q {bit} {start >> bit & 1} 30.5000" for bit in range(16)]
    lines += [f"q {bit} {word >> bit & 1} {PHASE1 + time:.4f}" for bit, time in enumerate(times)]
    lines += list(extra)
    lines += [f"sense {time:.4f} {split:.6f}" for time, split in sense]
    if done is not None:
        lines.append(f"done {done:.4f}")
    return "\n".join(lines) + "\n"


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


def test_spice_values_read_printed_figures():
    text = "Note: ok\ni_bl = -2.0e-05 from= 2e-10 to= 1.2e-09\ni_read_ua = 2.0174780000e+01\nq_end_v = 9.17e-02\n"
    assert model.spice_values(text, ["i_read_ua", "q_end_v"]) == {"i_read_ua": 20.17478, "q_end_v": 0.0917}


@pytest.mark.parametrize("text, message", [
    ("i_read_ua = 1.0\n", "q_end_v was printed 0 times"),
    ("i_read_ua = 1.0\ni_read_ua = 2.0\nq_end_v = 0.1\n", "i_read_ua was printed 2 times"),
    ("i_read_ua = garbled\nq_end_v = 0.1\n", "i_read_ua was printed 0 times"),
    ("meas tran t_q3 failed!\ni_read_ua = 1.0\nq_end_v = 0.1\n", "t_q3 failed"),
])
def test_spice_values_fail_on_missing_doubled_garbled_or_failed(text, message):
    with pytest.raises(ModelError, match=message):
        model.spice_values(text, ["i_read_ua", "q_end_v"])


def test_model_access_is_the_last_bit_from_the_phase1_edge():
    times = [3.0 + 0.01 * bit for bit in range(16)]
    access, split = model.model_access(q_log(times), PHASE1, WORD)
    assert access == pytest.approx(3.15)
    assert split == pytest.approx(0.95)


@pytest.mark.parametrize("slow_bit", [0, 15])
def test_model_access_picks_the_slowest_bit_wherever_it_is(slow_bit):
    times = [3.0] * 16
    times[slow_bit] = 3.4
    access, _ = model.model_access(q_log(times), PHASE1, WORD)
    assert access == pytest.approx(3.4)


def test_model_access_fails_when_a_bit_never_moves():
    log = q_log([3.0] * 15)
    with pytest.raises(ModelError, match="Q15 does not end"):
        model.model_access(log, PHASE1, WORD)


def test_model_access_fails_on_an_unknown_q():
    log = q_log([3.0] * 16, extra=[f"q 4 x {PHASE1 + 3.5:.4f}"])
    with pytest.raises(ModelError, match="Q4"):
        model.model_access(log, PHASE1, WORD)


def test_model_access_fails_on_an_unfinished_or_garbled_run():
    with pytest.raises(ModelError, match="did not finish"):
        model.model_access(q_log([3.0] * 16, done=None), PHASE1, WORD)
    with pytest.raises(ModelError, match="garbled"):
        model.model_access(q_log([3.0] * 16, extra=["q 4 1 soon"]), PHASE1, WORD)
    with pytest.raises(ModelError, match="before the timed read ends"):
        model.model_access(q_log([3.0] * 16, done=40.0), PHASE1, WORD)


def test_model_access_needs_one_sense_in_the_timed_read():
    with pytest.raises(ModelError, match="sensed 0 times"):
        model.model_access(q_log([3.0] * 16, sense=()), PHASE1, WORD)


def test_errors_on_the_whole_access_and_on_the_circuit_part():
    figures = model.errors(3.6, 4.0, phase_ns=2.5)
    assert figures["access_error_pct"] == pytest.approx(10.0)
    assert figures["circuit_error_pct"] == pytest.approx(100 * 0.4 / 1.5)
    assert model.errors(4.4, 4.0, phase_ns=2.5) == pytest.approx(figures)


def test_errors_need_an_access_longer_than_the_phase():
    with pytest.raises(ModelError):
        model.errors(3.0, 2.4, phase_ns=2.5)


def test_plan_text_lists_timing_and_accesses():
    plan = {"phase": 2.5e-9, "first_edge": 5e-9, "reset_release": 3.75e-9, "stop": 55e-9,
            "accesses": [{"op": "write", "address": 5, "data": WORD}, {"op": "read", "address": 5, "data": WORD},
                         {"op": "idle", "address": 0, "data": 0}]}
    lines = model.plan_text(plan).splitlines()
    assert lines[0] == "2.5000 5.0000 1.5000 3.7500 55.0000 3"
    assert lines[1:] == [f"2 5 {WORD}", f"1 5 {WORD}", "0 0 0"]


@pytest.mark.parametrize("line, fatal", [
    ("Warning : IC on non-existent node xcore.xr0c0_q", True),
    ("Error: unknown subckt: xbsae sae sae_seq vdd 0 sg13g2_buf_3", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-09", True),
    ("Warning: singular matrix:  check node wl0", False),
    ("Note: Simulation executed from .control section", False),
])
def test_ngspice_errors_that_void_a_block_run(line, fatal):
    assert bool(model.ERRORS.search(f"Circuit: deck\n{line}\n")) == fatal
