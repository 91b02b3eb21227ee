import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

spec = importlib.util.spec_from_file_location("draw_rule_cases", ROOT / "tests" / "cases" / "draw_rule_cases.py")
drawing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drawing)


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rules")
    drawing.main([str(folder)])
    return folder


def violations(layouts, name):
    return {rule: places for rule, places in rules.check(layouts / f"{name}.gds").items() if places}


def test_far_n_plus_fails_lub_at_its_far_end(layouts):
    found = violations(layouts, "latchup_far")
    assert list(found) == ["LU.b"]
    (left, bottom, right, top), = found["LU.b"]
    # beyond 20 um of the tie's corner (0.5, 0.5): 20.42 um at the strip's top edge, less the
    # inscribed circle's 0.1 %
    assert 20.38 <= left <= 20.45 and right == pytest.approx(26.0)
    assert (bottom, top) == pytest.approx((2.0, 2.3))


def test_second_tie_mends_lub(layouts):
    assert violations(layouts, "latchup_mended") == {}


def test_n_active_inside_a_well_is_not_lub(layouts):
    assert violations(layouts, "latchup_in_well") == {}


def test_wide_metal1_too_close_fails_m1e(layouts):
    found = violations(layouts, "metal1_wide")
    assert list(found) == ["M1.e"]
    (left, bottom, right, top), = found["M1.e"]
    assert (left, right) == pytest.approx((0, 5)) and (bottom, top) == pytest.approx((5.5, 5.7))


def test_mended_metal1_passes(layouts):
    assert violations(layouts, "metal1_mended") == {}


def test_narrow_lines_and_short_runs_pass(layouts):
    assert violations(layouts, "metal1_narrow_or_short") == {}


def test_wide_metal2_fails_m2e_and_mended_passes(layouts):
    found = violations(layouts, "metal2_wide")
    assert list(found) == ["M2.e"]
    (left, bottom, right, top), = found["M2.e"]
    assert (bottom, top) == pytest.approx((5.5, 5.72))
    assert violations(layouts, "metal2_mended") == {}


def test_missing_layout_fails(tmp_path):
    with pytest.raises(rules.RuleError):
        rules.check(tmp_path / "absent.gds")
    assert rules.main([str(tmp_path / "absent.gds")]) == 1


def test_garbled_layout_fails(tmp_path, layouts):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes((layouts / "metal1_wide.gds").read_bytes()[:100])
    with pytest.raises(rules.RuleError):
        rules.check(garbled)
    assert rules.main([str(garbled)]) == 1


def test_main_fails_on_a_violation_and_passes_a_clean_layout(layouts, capsys):
    assert rules.main([str(layouts / "metal1_wide.gds")]) == 1
    assert "M1.e: 1 violation" in capsys.readouterr().out
    assert rules.main([str(layouts / "metal1_mended.gds")]) == 0
