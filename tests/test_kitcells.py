from pathlib import Path

from lorgate import kitcells

CASES = Path(__file__).parent / "cases"
MACRO = str(CASES / "kitcells_macro.spice")


def test_instances_on_continued_lines():
    assert kitcells.instantiated(MACRO) == {"sg13g2_buf_8", "sg13g2_inv_1"}


def test_all_listed(capsys):
    assert kitcells.main([str(CASES / "kitcells_listed.toml"), MACRO]) == 0
    assert "all 2 kit cells" in capsys.readouterr().out


def test_cell_without_layout_fails(capsys):
    assert kitcells.main([str(CASES / "kitcells_plain.toml"), MACRO]) == 1
    error = capsys.readouterr().err
    assert "not simulated from their layout" in error
    assert "sg13g2_inv_1" in error and "sg13g2_buf_8" not in error


def test_bench_given_every_cell(capsys):
    assert kitcells.main([str(CASES / "kitcells_listed.toml"), MACRO, "--bench", "model"]) == 0


def test_bench_short_of_a_cell_fails(capsys):
    assert kitcells.main([str(CASES / "kitcells_listed.toml"), MACRO, "--bench", "model", "--bench", "short"]) == 1
    error = capsys.readouterr().err
    assert "not given to the bench short: sg13g2_inv_1" in error and "bench model" not in error


def test_unknown_bench_fails(capsys):
    assert kitcells.main([str(CASES / "kitcells_listed.toml"), MACRO, "--bench", "nobench"]) == 1
    assert "no bench nobench" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    assert kitcells.main([str(CASES / "kitcells_listed.toml"), str(tmp_path / "none.spice")]) == 1
    assert "no such netlist" in capsys.readouterr().err


def test_netlist_without_kit_cells_fails(tmp_path, capsys):
    netlist = tmp_path / "own.spice"
    netlist.write_text("xseq A Y VDD VSS seq\n")
    assert kitcells.main([str(CASES / "kitcells_listed.toml"), str(netlist)]) == 1
    assert "no kit cell" in capsys.readouterr().err


def test_garbled_configuration_fails(tmp_path, capsys):
    config = tmp_path / "bad.toml"
    config.write_text("[[cell]\nname = \"sg13g2_buf_8\"\n")
    assert kitcells.main([str(config), MACRO]) == 1
    assert "bad.toml" in capsys.readouterr().err


def test_instance_without_cell_fails(tmp_path, capsys):
    netlist = tmp_path / "cut.spice"
    netlist.write_text("xbuf\n")
    assert kitcells.main([str(CASES / "kitcells_listed.toml"), str(netlist)]) == 1
    assert "without a cell" in capsys.readouterr().err
