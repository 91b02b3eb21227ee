import shutil
from pathlib import Path

import pytest

from lorgate import seq_flow
from lorgate.seq_flow import FlowError

CASES = Path(__file__).parent / "cases"
SETUP_WORST = CASES / "seq_flow_setup_worst.rpt"
HOLD_WORST = CASES / "seq_flow_hold_worst.rpt"
DERATE = CASES / "seq_flow_derate.sdc"


def work_folder(tmp_path, slow=SETUP_WORST, fast=HOLD_WORST):
    """A run folder laid out as the flow leaves it, from the case files."""
    logs = seq_flow.folders(tmp_path)[1]
    logs.mkdir(parents=True)
    shutil.copy(CASES / "seq_flow_route.json", logs / "5_2_route.json")
    shutil.copy(CASES / "seq_flow_drc.lyrdb", tmp_path / "drc.lyrdb")
    for corner, report in (("slow", slow), ("fast", fast)):
        shutil.copy(report, tmp_path / f"timing_{corner}.rpt")
        shutil.copy(DERATE, tmp_path / f"timing_{corner}.sdc")
    return tmp_path


def test_known_answer(tmp_path):
    figures = seq_flow.measure(work_folder(tmp_path))
    # 3 from the router's last iteration (not its first, 12), 2 markers from KLayout
    assert figures["drc_violations"] == 5
    assert figures["slack_slow_ns"] == pytest.approx(-0.12, abs=1e-6)
    assert figures["slack_fast_ns"] == pytest.approx(-0.05, abs=1e-6)
    assert figures["derate_pct"] == pytest.approx(5.0, abs=1e-6)
    assert list(figures) == ["drc_violations", "slack_slow_ns", "slack_fast_ns", "derate_pct"]


def test_worst_of_setup_and_hold(tmp_path):
    # setup -0.12 against hold 0.30, then hold -0.05 against setup 0.25
    assert seq_flow.read_slack(SETUP_WORST) == pytest.approx(-0.12, abs=1e-6)
    assert seq_flow.read_slack(HOLD_WORST) == pytest.approx(-0.05, abs=1e-6)
    # both met: the smaller positive one, from within its group
    met = tmp_path / "met.rpt"
    met.write_text(SETUP_WORST.read_text().replace("-0.1200   slack (VIOLATED)", " 0.4100   slack (MET)"))
    assert seq_flow.read_slack(met) == pytest.approx(0.2237, abs=1e-6)


def test_report_without_hold_or_setup_fails(tmp_path):
    paths = SETUP_WORST.read_text().split("Startpoint:")
    for kind in ("max", "min"):
        one_kind = tmp_path / f"{kind}.rpt"
        one_kind.write_text("Startpoint:".join(path for path in paths if f"Path Type: {kind}" not in path))
        with pytest.raises(FlowError, match="both needed"):
            seq_flow.read_slack(one_kind)


def test_missing_or_garbled_timing_fails(tmp_path):
    with pytest.raises(FlowError, match="no timing report"):
        seq_flow.read_slack(tmp_path / "absent.rpt")
    with pytest.raises(FlowError, match="one slack line"):
        seq_flow.read_slack(CASES / "seq_flow_garbled.rpt")
    empty = tmp_path / "empty.rpt"
    empty.write_text("No paths found.\n")
    with pytest.raises(FlowError, match="no timing path"):
        seq_flow.read_slack(empty)
    with pytest.raises(FlowError):
        seq_flow.measure(work_folder(tmp_path, fast=CASES / "seq_flow_garbled.rpt"))


def test_derate_is_the_smaller_side(tmp_path):
    early = tmp_path / "early.sdc"
    early.write_text(DERATE.read_text().replace("-early 0.9500", "-early 0.9700"))
    assert seq_flow.read_derate(early) == pytest.approx(3.0, abs=1e-6)
    late = tmp_path / "late.sdc"
    late.write_text(DERATE.read_text().replace("-late 1.0500", "-late 1.1000"))
    assert seq_flow.read_derate(late) == pytest.approx(5.0, abs=1e-6)


def test_missing_or_garbled_derate_fails(tmp_path):
    with pytest.raises(FlowError, match="no written SDC"):
        seq_flow.read_derate(tmp_path / "absent.sdc")
    no_late = tmp_path / "no_late.sdc"
    no_late.write_text(DERATE.read_text().replace("set_timing_derate -late 1.0500\n", ""))
    with pytest.raises(FlowError, match="no late derate"):
        seq_flow.read_derate(no_late)
    garbled = tmp_path / "garbled.sdc"
    garbled.write_text(DERATE.read_text().replace("-late 1.0500", "-late 1.05x"))
    with pytest.raises(FlowError, match="unread derate"):
        seq_flow.read_derate(garbled)


def test_drc_counts(tmp_path):
    assert seq_flow.read_route_drc(CASES / "seq_flow_route.json") == 3
    assert seq_flow.read_klayout_drc(CASES / "seq_flow_drc.lyrdb") == 2
    clean = tmp_path / "clean.lyrdb"
    text = (CASES / "seq_flow_drc.lyrdb").read_text()
    clean.write_text(text[:text.index("<items>")] + "<items>\n </items>\n</report-database>\n")
    assert seq_flow.read_klayout_drc(clean) == 0


def test_missing_or_garbled_drc_fails(tmp_path):
    with pytest.raises(FlowError, match="no route metrics"):
        seq_flow.read_route_drc(tmp_path / "absent.json")
    no_count = tmp_path / "no_count.json"
    no_count.write_text('{"detailedroute__route__drc_errors__iter:0": 12}')
    with pytest.raises(FlowError, match="no detailed-route violation count"):
        seq_flow.read_route_drc(no_count)
    with pytest.raises(FlowError, match="not a report database"):
        seq_flow.read_klayout_drc(CASES / "seq_flow_drc_garbled.lyrdb")
    with pytest.raises(FlowError, match="no KLayout DRC report"):
        seq_flow.read_klayout_drc(tmp_path / "absent.lyrdb")


def test_main_exits_non_zero_without_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        seq_flow.main([])
    assert stop.value.code != 0
