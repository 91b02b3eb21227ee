import shutil
import subprocess
from pathlib import Path

import pytest

from lorgate import model, seq_check
from lorgate.seq_check import BenchError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

# Made-up typical values under the model's parameter names, so that the bench runs without SPICE
PARAMETERS = {
    "VDD_V": 1.2, "I_READ_UA": 50.0, "C_BL_FF": 19.0, "C_WL_FF": 24.0,
    "REPLICA_CELLS": 4.0, "C_RBL_FF": 16.0, "V_TRIP_V": 0.62, "T_CELL_ON_NS": 0.035,
    "T_WA_ON_NS": 0.42, "T_WA_OFF_NS": 0.46, "T_WEN_ON_NS": 0.34, "T_WEN_OFF_NS": 0.32,
    "T_WL_ON_NS": 0.46, "T_WL_OFF_NS": 0.53, "T_RWL_ON_NS": 0.46, "T_RWL_OFF_NS": 0.54,
    "T_TRIP_WL_OFF_NS": 0.49, "T_TRIP_RWL_OFF_NS": 0.50, "T_RWL_SAE_NS": 0.32, "T_SAE_OFF_NS": 0.48,
    "T_SAT_RISE_NS": 0.19, "TAU_RISE_NS": 0.1, "S_REF_RISE_V": 0.025,
    "T_SAT_FALL_NS": 0.16, "TAU_FALL_NS": 0.04, "S_REF_FALL_V": 0.062,
    "SPLIT_MIN_V": 0.012, "T_WRITE_NS": 0.17, "T_WRITE_ASSIST_NS": 0.13, "VDDR_ASSIST_V": 0.63,
}
SOURCES = [ROOT / source for source in seq_check.SOURCES]


def package(folder):
    path = folder / seq_check.PACKAGE
    model.write_package(PARAMETERS, path, "typical")
    return path


def parse_file(name):
    return seq_check.parse((CASES / name).read_text())


def test_known_answer():
    assert parse_file("seq_check_ok.log") == {"failures": 3, "unknown_outputs": 7}


def test_reset_miss_alone():
    text = "RESET at 0.938 ns: WAEN is x in reset, expected 0\nfailures = 0\nunknown_outputs = 1\nseq_check finished\n"
    assert seq_check.parse(text) == {"failures": 0, "unknown_outputs": 1}


def test_figures_in_either_order():
    text = "unknown_outputs = 2\nfailures = 5\nseq_check finished\n"
    assert seq_check.parse(text) == {"failures": 5, "unknown_outputs": 2}


def test_unfinished_run_fails():
    with pytest.raises(BenchError, match="did not finish"):
        parse_file("seq_check_unfinished.log")


def test_garbled_figure_fails():
    with pytest.raises(BenchError, match="not a count"):
        parse_file("seq_check_garbled.log")


@pytest.mark.parametrize("text, reason", [
    ("failures = 0\nseq_check finished\n", "unknown_outputs"),
    ("failures = 0\nfailures = 1\nunknown_outputs = 0\nseq_check finished\n", "twice"),
    ("failures = 0\nseq_check finished\nunknown_outputs = 0\n", "unknown_outputs"),
    ("FAIL at 5.000 ns: SAE rose outside a read\nfailures = 0\nunknown_outputs = 0\nseq_check finished\n",
     "counts none"),
    ("RESET at 0.938 ns: WAEN is x in reset, expected 0\nfailures = 0\nunknown_outputs = 0\nseq_check finished\n",
     "counts none"),
    ("RESET: no sample of the outputs before CLK started\nfailures = 0\nunknown_outputs = 0\nseq_check finished\n",
     "counts none"),
    ("UNKNOWN at 46.250 ns: Q3\nfailures = 0\nunknown_outputs = 0\nseq_check finished\n", "counts none"),
    ("failures = -1\nunknown_outputs = 0\nseq_check finished\n", "not a count"),
    ("", "did not finish"),
])
def test_bad_logs_fail(text, reason):
    with pytest.raises(BenchError, match=reason):
        seq_check.parse(text)


def test_missing_tool_fails(tmp_path, monkeypatch):
    path = package(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="iverilog is not on PATH"):
        seq_check.simulate(tmp_path, path, SOURCES)


def test_missing_source_fails(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        seq_check.simulate(tmp_path, tmp_path / seq_check.PACKAGE, SOURCES)


def test_compile_error_fails(tmp_path):
    path = tmp_path / seq_check.PACKAGE
    path.write_text("package lorgate_corner;\nendpackage\n")
    with pytest.raises(BenchError, match="iverilog failed"):
        seq_check.simulate(tmp_path, path, SOURCES)


def test_main_needs_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert seq_check.main([]) == 1
    assert "run folder" in capsys.readouterr().err


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    monkeypatch.setattr(model, "block_parameters", lambda folder: (PARAMETERS, {}))
    assert seq_check.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2:] == ["failures = 0", "unknown_outputs = 0"]
    assert any(line.startswith("reset: ") and line.endswith(" 0 outputs off the retention state") for line in lines)
    assert "VDD_V = 1.2" in (tmp_path / seq_check.PACKAGE).read_text()


def test_failed_block_run_fails(tmp_path, monkeypatch, capsys):
    def broken(folder):
        raise model.ModelError("the cell read run gave -1 uA")

    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    monkeypatch.setattr(model, "block_parameters", broken)
    assert seq_check.main([str(tmp_path)]) == 1
    assert "cell read run" in capsys.readouterr().err


def bench(folder, sequencer):
    sources = [sequencer, ROOT / "model/lorgate.sv", ROOT / "benches/seq_check_tb.sv"]
    return seq_check.parse(seq_check.simulate(folder, package(folder), sources))


def test_bench_passes_the_sequencer(tmp_path):
    assert bench(tmp_path, ROOT / "rtl/sequencer.sv") == {"failures": 0, "unknown_outputs": 0}


def patched(folder, name):
    (folder / "rtl").mkdir()
    shutil.copy(ROOT / "rtl/sequencer.sv", folder / "rtl")
    with open(ROOT / "tests/faults" / name) as patch:
        subprocess.run(["patch", "-p1", "--quiet"], stdin=patch, cwd=folder, check=True)
    return bench(folder, folder / "rtl/sequencer.sv")


def test_bench_catches_rden_phase(tmp_path):
    assert patched(tmp_path, "rden_phase.patch")["failures"] > 0


def test_reset_test_catches_waen_without_reset(tmp_path):
    assert patched(tmp_path, "waen_reset.patch")["unknown_outputs"] > 0
