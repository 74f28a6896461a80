import pytest

from coctile import driftrule
from coctile.driftrule import Constants

HALF = 1 << (driftrule.CONSTANT_FRACTION - 1)


def flat(slope=0.0, curve=0.0):
    """A rule with one slope and curvature at every code, band and reading."""
    return Constants(round(slope * (1 << driftrule.CONSTANT_FRACTION)), 0, 0, 0,
                     round(curve * (1 << driftrule.CURVE_CONSTANT_FRACTION)), 0, 0)


def test_rounded_shift_rounds_half_up_on_both_signs():
    assert driftrule.rounded_shift(3, 1) == 2
    assert driftrule.rounded_shift(-3, 1) == -1
    assert driftrule.rounded_shift(-5, 1) == -2
    assert driftrule.rounded_shift(20, 3) == 3


def test_saturated_holds_both_ends():
    assert driftrule.saturated(5000, 13) == 4095
    assert driftrule.saturated(-5000, 13) == -4096
    assert driftrule.saturated(-17, 13) == -17


def test_slope_follows_code_band_and_reading():
    constants = Constants(1 << 15, 1 << 10, -(1 << 12), 1 << 9, 0, 1 << 8, 0)
    slope, curve = driftrule.slopes(constants, band=2, code=10, reading=40)
    # 0.5 + 10/64 - 2/16 + 8/128 = 0.59375 in Q11
    assert slope == round(0.59375 * 2048)
    # 10 * 2^8 in Q20 is 10/4096, in Q15 80
    assert curve == 80
    swapped, _ = driftrule.slopes(constants, band=2, code=10, reading=24)
    assert swapped == round((0.5 + 10 / 64 - 2 / 16 - 8 / 128) * 2048)


def test_slopes_saturate_in_their_fields():
    slope, curve = driftrule.slopes(Constants(1 << 20, 0, 0, 0, 1 << 20, 0, 0), 0, 0, 32)
    assert slope == (1 << (driftrule.SLOPE_BITS - 1)) - 1
    assert curve == (1 << (driftrule.CURVE_BITS - 1)) - 1


def test_corrected_moves_by_slope_times_move_with_sign():
    slope, curve = driftrule.slopes(flat(0.5), 0, 30, 20)
    assert driftrule.corrected(30, 20, slope, curve, 30) == 35
    assert driftrule.corrected(30, 20, slope, curve, 10) == 25
    assert driftrule.corrected(30, 20, slope, curve, 20) == 30


def test_corrected_adds_the_curvature_on_the_square_of_the_move():
    slope, curve = driftrule.slopes(flat(0.25, 0.004), 0, 30, 20)
    # 20 x 0.25 + 400 x 0.004 = 6.6 up, -5 + 1.6 = -3.4 down
    assert driftrule.corrected(30, 20, slope, curve, 40) == 37
    assert driftrule.corrected(30, 20, slope, curve, 0) == 27


def test_corrected_rounds_once():
    # 0.3 a code over three codes of move is 0.9, one code; rounding each code's 0.3 would give none
    slope, curve = driftrule.slopes(flat(0.3), 0, 30, 20)
    assert driftrule.corrected(30, 20, slope, curve, 23) == 31


def test_fit_recovers_known_coefficients():
    known = [-0.2, 0.01, 0.02, -0.003, 0.001, 0.00002, -0.0001]
    samples = []
    for band in (0, 3, 6):
        for code in (15, 30, 45):
            for reference in (12, 30, 50):
                for reading in (11, 27, 52):
                    if reading == reference:
                        continue
                    move = reading - reference
                    there = code + move * (known[0] + known[1] * code + known[2] * band + known[3] * (reference - 32))
                    there += move * move * (known[4] + known[5] * code + known[6] * band)
                    samples.append((band, code, reference, reading, there))
    assert driftrule.fit(samples) == pytest.approx(known, abs=1e-9)


def test_fit_needs_enough_samples():
    with pytest.raises(ValueError):
        driftrule.fit([(0, 30, 20, 30, 35)] * 3)


def test_quantised_scales_slope_and_curvature_apart():
    constants = driftrule.quantised([0.5, 0, 0, 0, 0.5, 0, 0])
    assert constants.slope == 1 << 15
    assert constants.curve == 1 << 19


def test_table_round_trip(tmp_path):
    table = {ratio: Constants(ratio, -ratio, 3, -4, 5, 6, -7) for ratio in driftrule.RATIOS}
    path = tmp_path / "rule.csv"
    driftrule.write(table, path)
    assert driftrule.load(path) == table


@pytest.mark.parametrize("edit", [
    lambda text: text.replace(",curve_per_band", ""),
    lambda text: text.replace("\n12,", "\n13,"),
    lambda text: text.replace("\n9,9,", "\n9,9.5,"),
    lambda text: text.replace("\n7,7,-7,3,-4,5,6,-7\n", "\n"),
])
def test_garbled_table_fails(tmp_path, edit):
    table = {ratio: Constants(ratio, -ratio, 3, -4, 5, 6, -7) for ratio in driftrule.RATIOS}
    path = tmp_path / "rule.csv"
    driftrule.write(table, path)
    path.write_text(edit(path.read_text()))
    with pytest.raises(ValueError):
        driftrule.load(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        driftrule.load(tmp_path / "none.csv")


def test_committed_table_loads():
    assert sorted(driftrule.load()) == list(driftrule.RATIOS)
