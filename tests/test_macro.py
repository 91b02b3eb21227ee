import json
import shutil

import pytest

from lorgate import macro, waves

CASES = __import__("pathlib").Path(__file__).parent / "cases"
PLAN = CASES / "macro_plan.json"


def folder_with(tmp_path, case="macro_q.txt"):
    shutil.copy(CASES / case, tmp_path / "macro.txt")
    return tmp_path


def test_known_answer(tmp_path):
    # reads 1 and 2 are right; in read 3 Q0 sits at mid-rail and Q2 at a quarter of VDD
    assert macro.measure(folder_with(tmp_path), PLAN) == {"bits_ok": 46}


def test_words_in_the_other_order_score_lower(tmp_path, monkeypatch):
    first, phase, reads = macro.load_plan(PLAN)
    swapped = [(reads[0][0], reads[1][1]), (reads[1][0], reads[0][1]), reads[2]]
    monkeypatch.setattr(macro, "load_plan", lambda path: (first, phase, swapped))
    assert macro.measure(folder_with(tmp_path), PLAN) == {"bits_ok": 14}


def shifted_plan(tmp_path, first_edge):
    plan = json.loads(PLAN.read_text()) | {"first_edge": first_edge}
    (tmp_path / "plan.json").write_text(json.dumps(plan))
    return tmp_path / "plan.json"


@pytest.mark.parametrize("first_edge", [2.5e-9, 7.5e-9])
def test_first_access_a_phase_off_fails(tmp_path, first_edge):
    # WL0 rises at 8.1 ns, in the phase 1 that follows the 5.0 ns edge and no other
    with pytest.raises(waves.WaveError, match="WL0"):
        macro.measure(folder_with(tmp_path), shifted_plan(tmp_path, first_edge))


def test_run_ending_before_last_sample_fails(tmp_path):
    text = (CASES / "macro_q.txt").read_text().splitlines()
    (tmp_path / "macro.txt").write_text("\n".join(text[:-2]) + "\n")
    with pytest.raises(waves.WaveError, match="before the last read"):
        macro.measure(tmp_path, PLAN)


def test_missing_output_fails(tmp_path):
    lines = [line.split() for line in (CASES / "macro_q.txt").read_text().splitlines()]
    (tmp_path / "macro.txt").write_text("\n".join(" ".join(words[:-1]) for words in lines) + "\n")
    with pytest.raises(waves.WaveError, match="q15"):
        macro.measure(tmp_path, PLAN)


def test_garbled_or_missing_input_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        macro.measure(folder_with(tmp_path, "read_garbled.txt"), PLAN)
    with pytest.raises(waves.WaveError):
        macro.measure(tmp_path / "absent", PLAN)
    (tmp_path / "plan.json").write_text('{"reads": [{"sample": 1e-8}]}')
    with pytest.raises(waves.WaveError):
        macro.measure(folder_with(tmp_path), tmp_path / "plan.json")
