import pytest

from benches import slopes
from coctile import driftrule
from coctile.corners import ROOT


def test_worst_takes_the_largest_magnitude_in_either_order():
    assert slopes.worst([1.2, -1.5, 0.3]) == pytest.approx(1.5)
    assert slopes.worst([0.3, -1.5, 1.2][::-1]) == pytest.approx(1.5)
    assert slopes.worst([-0.2, 0.7]) == pytest.approx(0.7)
    with pytest.raises(ValueError):
        slopes.worst([])


def test_rule_and_module_are_the_fit_of_the_levels():
    levels = slopes.Levels()
    rule = driftrule.load()
    assert slopes.chosen_rule(slopes.moves(levels, every_band=True)) == rule
    assert (ROOT / "rtl" / "drift_rule.sv").read_text() == slopes.module_text(rule)
    worst = slopes.rule_worst_error(levels, rule)
    # the stored code's rounding alone can take half a code, and the table's rows stay within two
    assert 0.5 < worst < 2.0
    assert worst == pytest.approx(slopes.worst(slopes.chosen_errors(rule, slopes.moves(levels))))


def test_levels_fail_on_a_missing_or_garbled_table(tmp_path):
    with pytest.raises(FileNotFoundError):
        slopes.Levels(tmp_path / "none.csv")
    garbled = tmp_path / "garbled.csv"
    lines = slopes.LEVELS_TABLE.read_text().splitlines()
    garbled.write_text("\n".join(lines[:40]) + "\n")
    with pytest.raises(ValueError):
        slopes.Levels(garbled)
    broken = tmp_path / "broken.csv"
    broken.write_text("\n".join(lines[:2] + [lines[2].replace("frequency", "freq")] + lines[3:]) + "\n")
    with pytest.raises(ValueError):
        slopes.Levels(broken)
