import math

import pytest

from benches import slopes
from coctile import driftrule

# band b runs at BASE_GHZ[b] + 25 MHz a code at the cold end; the warm end runs 10 codes later
BASE_GHZ = (2.2, 1.9, 1.6, 1.3, 1.0, 0.8, 0.6, 0.4)


def hertz(band, code, shift):
    return (BASE_GHZ[band] + 0.025 * (code - shift)) * 1e9


def levels_text(shifts, readings, drop=None):
    lines = ["# test levels", "corner,temp,kind,band,code,value"]
    for (name, temp), shift in shifts.items():
        for band in slopes.BANDS:
            for code in slopes.CODES:
                if (name, temp, band, code) != drop:
                    lines.append(f"{name},{temp:g},frequency,{band},{code},{hertz(band, code, shift):.9g}")
        lines.append(f"{name},{temp:g},reading,-1,-1,{readings[(name, temp)]}")
    return "\n".join(lines) + "\n"


POINTS = {("tt", -40.0): 0.0, ("tt", 125.0): 10.0}
READINGS = {("tt", -40.0): 12.0, ("tt", 125.0): 52.0}


@pytest.fixture
def levels(tmp_path):
    path = tmp_path / "levels.csv"
    path.write_text(levels_text(POINTS, READINGS))
    return slopes.Levels(path)


def test_code_of_a_linear_band(levels):
    assert levels.code(("tt", -40.0), 2, 2.1e9) == pytest.approx(20.0, abs=1e-6)
    assert levels.code(("tt", 125.0), 2, 2.1e9) == pytest.approx(30.0, abs=1e-6)
    assert levels.code(("tt", -40.0), 2, 9e9) is None


def test_calibrated_takes_the_band_nearer_mid_window(levels):
    # 2.0 GHz: band 2 at code 16, band 3 at code 28, nearer 32
    band, code = levels.calibrated(("tt", -40.0), 8)
    assert band == 3 and code == pytest.approx(28.0, abs=1e-6)


def test_moves_pair_every_point_both_ways(levels):
    found = slopes.moves(levels)
    directions = {(sample[4], sample[5]) for sample in found}
    assert directions == {(12.0, 52.0), (52.0, 12.0)}
    for name, ratio, band, code, reference, reading, there in found:
        assert there - code == pytest.approx(10.0 if reading > reference else -10.0, abs=1e-6)


def test_a_rule_fitted_to_an_even_move_presets_within_rounding(tmp_path):
    path = tmp_path / "levels.csv"
    shifts = {**POINTS, ("tt", 25.0): 65 / 165 * 10}
    path.write_text(levels_text(shifts, {**READINGS, ("tt", 25.0): 12 + 65 / 165 * 40}))
    levels = slopes.Levels(path)
    found = slopes.moves(levels, every_band=True)
    rule = slopes.chosen_rule(found)
    errors = slopes.chosen_errors(rule, found)
    assert max(abs(e) for e in errors) <= 1.0 + 1e-9
    # the shared drift is exact when every band moves alike
    assert max(abs(e) for e in slopes.shared_drift_errors(found)) <= 1.0 + 1e-9


def test_shared_drift_takes_the_worst_source_in_either_order():
    samples = [("tt", 6, 0, 20.0, 10.0, 50.0, 24.0), ("tt", 7, 0, 30.0, 10.0, 50.0, 31.0),
               ("tt", 8, 0, 40.0, 10.0, 50.0, 48.0)]
    errors = slopes.shared_drift_errors(samples)
    assert errors[1] == pytest.approx(7.0)
    errors = slopes.shared_drift_errors(list(reversed(samples)))
    assert errors[1] == pytest.approx(7.0)


def test_table_reports_the_worst_of_each_corner():
    samples = [("tt", 6, 0, 20.0, 10.0, 50.0, 24.0), ("ss", 6, 0, 20.0, 10.0, 50.0, 29.0)]
    rule = {ratio: driftrule.quantised([0.1, 0, 0, 0, 0, 0, 0]) for ratio in driftrule.RATIOS}
    rows = {(candidate, name): worst for candidate, name, worst in slopes.table(samples + [("ff", 6, 0, 20.0, 10.0,
                                                                                            50.0, 24.0)], rule)}
    chosen = "per ratio, on code, band and reading, second order (chosen)"
    assert rows[(chosen, "tt")] == pytest.approx(0.0)
    assert rows[(chosen, "ss")] == pytest.approx(5.0)


def test_dither_spans_the_neighbouring_codes():
    assert slopes.readings(20.5) == [20]
    assert slopes.readings(20.1) == [19, 20]
    assert slopes.readings(20.8) == [20, 21]


@pytest.mark.parametrize("edit", [
    lambda text: text.replace(",frequency,3,19,", ",frequency,3,x,"),
    lambda text: text.replace("tt,125,reading", "tt,125,voltage"),
    lambda text: "\n".join(line for line in text.splitlines() if "reading" not in line or "125" not in line),
])
def test_garbled_levels_fail(tmp_path, edit):
    path = tmp_path / "levels.csv"
    path.write_text(edit(levels_text(POINTS, READINGS)))
    with pytest.raises(ValueError):
        slopes.Levels(path)


def test_a_missing_code_fails(tmp_path):
    path = tmp_path / "levels.csv"
    path.write_text(levels_text(POINTS, READINGS, drop=("tt", 125.0, 4, 32)))
    with pytest.raises(ValueError):
        slopes.Levels(path)


def test_a_band_that_falls_fails(tmp_path):
    path = tmp_path / "levels.csv"
    text = levels_text(POINTS, READINGS)
    falling = f"tt,-40,frequency,5,58,{hertz(5, 0, 0):.9g}"
    path.write_text(text.replace(f"tt,-40,frequency,5,58,{hertz(5, 58, 0):.9g}", falling))
    with pytest.raises(ValueError):
        slopes.Levels(path)


def test_module_holds_every_ratio_and_refuses_a_wide_constant():
    rule = {ratio: driftrule.Constants(-ratio, ratio, 1, 2, 3, 4, 5) for ratio in driftrule.RATIOS}
    text = slopes.module_text(rule)
    assert text.count("slope_per_code = 16'sd") == len(driftrule.RATIOS)
    assert "slope = -20'sd12;" in text
    rule[9] = driftrule.Constants(1 << 20, 0, 0, 0, 0, 0, 0)
    with pytest.raises(ValueError):
        slopes.module_text(rule)


def test_committed_rule_matches_its_levels():
    levels = slopes.Levels()
    rule = slopes.chosen_rule(slopes.moves(levels, every_band=True))
    assert rule == driftrule.load()
    assert slopes.module_text(rule) == slopes.RULE_MODULE.read_text()
    assert math.isfinite(max(abs(e) for e in slopes.chosen_errors(rule, slopes.moves(levels))))


def test_worst_takes_the_largest_magnitude_in_either_order():
    assert slopes.worst([1.2, -1.5, 0.3]) == pytest.approx(1.5)
    assert slopes.worst([0.3, -1.5, 1.2][::-1]) == pytest.approx(1.5)
    assert slopes.worst([-0.2, 0.7]) == pytest.approx(0.7)
    with pytest.raises(ValueError):
        slopes.worst([])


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
