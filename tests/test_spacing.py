"""Wide-line spacing check of the drawn core."""

import json

import pytest
from test_density import shapes

from layout import spacing

M1, M2, M3 = (8, 0), (10, 0), (30, 0)


def two_lines(path, layer, gap, width=1.4, other=1.4, run=3.0):
    """A line of width along x, and above it another of width other, gap apart, over run."""
    return shapes(path, [(layer, (0, 0, max(3.0, run), width)), (layer, (0, width + gap, run, width + gap + other))])


def found(gds):
    return {name: len(where) for name, where in spacing.check(gds, spacing.rule_values()).items() if where}


def test_two_wide_lines_close(tmp_path):
    assert found(two_lines(tmp_path / "a.gds", M2, 0.215)) == {"M2.e": 1}


def test_two_wide_lines_at_the_space(tmp_path):
    assert found(two_lines(tmp_path / "a.gds", M2, 0.24)) == {}


def test_narrow_beside_wide(tmp_path):
    assert found(two_lines(tmp_path / "a.gds", M3, 0.215, other=0.3)) == {"M3.e": 1}


def test_two_narrow_lines(tmp_path):
    assert found(two_lines(tmp_path / "a.gds", M2, 0.215, width=0.3, other=0.3)) == {}


@pytest.mark.parametrize("run, places", [(1.0, 0), (1.2, 1)])
def test_parallel_run(tmp_path, run, places):
    assert found(two_lines(tmp_path / "a.gds", M2, 0.215, run=run)).get("M2.e", 0) == places


def test_metal1_has_its_own_values(tmp_path):
    # 0.23 um meets M1.e's 0.22 um and misses Metal2's 0.24 um
    assert found(two_lines(tmp_path / "a.gds", M1, 0.21)) == {"M1.e": 1}
    assert found(two_lines(tmp_path / "b.gds", M1, 0.23)) == {}


def test_very_wide_lines(tmp_path):
    assert found(two_lines(tmp_path / "a.gds", M2, 0.5, width=11.0, other=11.0, run=12.0)) == {"M2.f": 1}


def test_main_fails_on_a_short_space(tmp_path, capsys):
    assert spacing.main([str(two_lines(tmp_path / "a.gds", M2, 0.215))]) == 1
    assert "FAIL a.gds M2.e: 1 places under 0.24 um" in capsys.readouterr().err


def test_main_passes_a_clean_drawing(tmp_path):
    assert spacing.main([str(two_lines(tmp_path / "a.gds", M2, 0.3))]) == 0


def test_missing_drawing_fails(tmp_path):
    assert spacing.main([str(tmp_path / "none.gds")]) == 1


def test_rule_missing_from_the_table_fails(tmp_path):
    table = tmp_path / "rules.json"
    table.write_text(json.dumps({"drc_rules": {"M1_e": 0.22}}))
    with pytest.raises(spacing.SpacingError, match="M1_e_w"):
        spacing.rule_values(table)
    assert spacing.main([str(two_lines(tmp_path / "a.gds", M2, 0.3)), "--rules", str(table)]) == 1


def test_kit_not_found(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spacing.SpacingError, match="PDK_ROOT"):
        spacing.rule_values()
