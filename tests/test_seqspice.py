import copy
import json
import os
from pathlib import Path

import pytest

from lorgate import seqspice

CASES = Path(__file__).parent / "cases"
OPTIONS = ["--top", "toggle", "--ports", "CLK RST_N Q",
           "--cells", str(CASES / "seq_cells.spice"), "--liberty", str(CASES / "seq_cells.lib")]


def tiny():
    return json.loads((CASES / "seq_tiny.json").read_text())


def run(tmp_path, design, capsys, options=OPTIONS):
    path = tmp_path / "netlist.json"
    path.write_text(json.dumps(design))
    code = seqspice.main([str(path), *options])
    return code, capsys.readouterr()


def test_known_answer(capsys):
    assert seqspice.main([str(CASES / "seq_tiny.json"), *OPTIONS]) == 0
    assert capsys.readouterr().out == (CASES / "seq_tiny.spice").read_text()


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs the kit")
def test_kit_port_order(capsys):
    options = ["--top", "toggle", "--ports", "CLK RST_N Q"]
    assert seqspice.main([str(CASES / "seq_tiny.json"), *options]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "x0 Q count_1 CLK next RST_N VDD VSS sg13g2_dfrbp_1" in lines
    assert "x3 n8 VDD VSS sg13g2_tiehi" in lines


def test_unknown_cell_fails(tmp_path, capsys):
    design = tiny()
    design["modules"]["toggle"]["cells"]["$inv"]["type"] = "$_NOT_"
    code, out = run(tmp_path, design, capsys)
    assert code != 0 and "$_NOT_" in out.err and out.out == ""


def test_unconnected_pin_fails(tmp_path, capsys):
    design = tiny()
    del design["modules"]["toggle"]["cells"]["$gate"]["connections"]["B"]
    code, out = run(tmp_path, design, capsys)
    assert code != 0 and "not connected" in out.err


def test_constant_fails(tmp_path, capsys):
    # constants must reach the converter as tie cells from synthesis
    for constant in ("1", "0", "x"):
        design = tiny()
        design["modules"]["toggle"]["cells"]["$gate"]["connections"]["B"] = [constant]
        code, out = run(tmp_path, design, capsys)
        assert code != 0 and "hilomap" in out.err and out.out == ""


def test_undriven_net_fails(tmp_path, capsys):
    design = tiny()
    design["modules"]["toggle"]["cells"]["$gate"]["connections"]["A"] = [99]
    code, out = run(tmp_path, design, capsys)
    assert code != 0 and "undriven" in out.err


def test_two_drivers_fail(tmp_path, capsys):
    design = tiny()
    design["modules"]["toggle"]["cells"]["$inv"]["connections"]["Y"] = [4]
    code, out = run(tmp_path, design, capsys)
    assert code != 0 and "two drivers" in out.err


def test_wrong_ports_fail(tmp_path, capsys):
    options = copy.copy(OPTIONS)
    options[3] = "CLK RST_N Q SAE"
    code, out = run(tmp_path, tiny(), capsys, options)
    assert code != 0


def test_garbled_or_missing_netlist_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.json"
    garbled.write_text((CASES / "seq_tiny.json").read_text()[:300])
    assert seqspice.main([str(garbled), *OPTIONS]) != 0
    assert seqspice.main([str(tmp_path / "absent.json"), *OPTIONS]) != 0
    assert capsys.readouterr().out == ""
