import math

import numpy as np
import pytest

from coctile import measure, ringmeasure

TARGETS = (1.5, 1.75, 2.0, 2.25, 2.5, 2.75, 3.0)
AIM = (0.35, 0.43)


def square(period, high_share, cycles=12, points=400):
    time = np.linspace(0, cycles * period, cycles * points + 1)
    phase = (time / period) % 1.0
    return time, np.where(phase < high_share, 0.7, 0.0)


# duty cycle and settled frequency

def test_duty_cycle_of_a_known_square():
    time, signal = square(0.5e-9, 0.3)
    assert ringmeasure.duty_cycle(time, signal, 0.35) == pytest.approx(0.3, abs=0.005)


def test_duty_cycle_of_the_inverted_square():
    time, signal = square(0.5e-9, 0.3)
    assert ringmeasure.duty_cycle(time, 0.7 - signal, 0.35) == pytest.approx(0.7, abs=0.005)


def test_duty_cycle_without_edges_raises():
    time = np.linspace(0, 5e-9, 1001)
    with pytest.raises(ValueError):
        ringmeasure.duty_cycle(time, np.zeros_like(time), 0.35)


def clock(edges, period, stop):
    """0.7 V for the first half of each period that starts at edges, 0 V between, sampled finely to stop."""
    time = np.linspace(-0.2 * period, stop, 20001)
    signal = np.zeros_like(time)
    for edge in edges:
        signal[(time >= edge) & (time < edge + period / 2)] = 0.7
    return time, signal


def test_symmetric_frequency_of_a_clean_clock_and_its_inverse():
    period = 1 / 2.5e9
    time, signal = square(period, 0.5, cycles=3)
    for shown in (signal, 0.7 - signal):
        frequency, first, last = ringmeasure.symmetric_frequency(time, shown, 0.35, 0.1 * period, 0.005)
        assert frequency == pytest.approx(2.5e9, rel=1e-3)
        assert last - first == pytest.approx(2 * period, rel=1e-3)


def test_symmetric_frequency_of_a_cycle_and_a_half():
    period = 1 / 2.5e9
    time, signal = square(period, 0.5, cycles=2)
    frequency, first, last = ringmeasure.symmetric_frequency(time, signal, 0.35, 0.1 * period, 0.005)
    assert frequency == pytest.approx(2.5e9, rel=1e-3)
    assert last - first == pytest.approx(period, rel=1e-3)


def test_symmetric_frequency_catches_a_long_first_period_in_either_order():
    # rises at 0, first and first + second, falls half a period after each: the periods from rise to rise and
    # from fall to fall differ by 1%, caught at 0.5% and passed at 2% with their mean
    period = 1 / 2.5e9
    for first, second in ((1.01 * period, period), (period, 1.01 * period)):
        time, signal = clock([0.0, first, first + second], period, first + second + 0.25 * period)
        with pytest.raises(ValueError):
            ringmeasure.symmetric_frequency(time, signal, 0.35, 0.25 * period, 0.005)
        frequency, _, _ = ringmeasure.symmetric_frequency(time, signal, 0.35, 0.25 * period, 0.02)
        assert frequency == pytest.approx(2 / (first + second), rel=1e-3)


def test_symmetric_frequency_of_a_drifting_clock_raises():
    time = np.linspace(0, 10e-9, 20001)
    # 2 GHz sweeping to 2.4 GHz: the first and last periods differ by far more than 0.5%
    phase = 2e9 * time + 0.5 * 0.4e9 / 10e-9 * time ** 2
    signal = np.where(phase % 1.0 < 0.5, 0.7, 0.0)
    with pytest.raises(ValueError):
        ringmeasure.symmetric_frequency(time, signal, 0.35, 0.0, 0.005)


def test_symmetric_frequency_with_too_few_or_garbled_crossings_raises():
    period = 1 / 2.5e9
    time, signal = square(period, 0.5, cycles=2)
    with pytest.raises(ValueError):
        ringmeasure.symmetric_frequency(time, signal, 0.35, 0.1 * period, 0.005, least=3)
    with pytest.raises(ValueError):
        ringmeasure.symmetric_frequency(time, signal, 0.35, 1.2 * period, 0.005)
    # a touch of the level from below, mid-run, counts as a fall with no rise before it, while the first and
    # last periods stay whole
    time, signal = square(period, 0.5, cycles=4)
    touched = signal.copy()
    touched[np.argmin(np.abs(time - 1.75 * period))] = 0.35
    assert len(measure.crossings(time, touched, 0.35, rising=False)) == len(measure.crossings(time, signal, 0.35,
                                                                                               rising=False)) + 1
    with pytest.raises(ValueError):
        ringmeasure.symmetric_frequency(time, touched, 0.35, 0.1 * period, 0.005)
    with pytest.raises(ValueError):
        ringmeasure.symmetric_frequency(time, np.full_like(time, np.nan), 0.35, 0.0, 0.005)


def test_duty_cycle_over_one_cycle():
    time, signal = square(0.5e-9, 0.3, cycles=2)
    assert ringmeasure.duty_cycle(time, signal, 0.35, 0.1e-9, least=2) == pytest.approx(0.3, abs=0.005)
    with pytest.raises(ValueError):
        ringmeasure.duty_cycle(time, signal, 0.35, 0.1e-9, least=1)
    with pytest.raises(ValueError):
        ringmeasure.duty_cycle(time, signal, 0.35, 0.1e-9)


# quadratic fit, level and gain

LEVELS = np.array([0.32, 0.39, 0.46])
CODES = (0.32 + 6 * 0.14 / 63, 0.32 + 58 * 0.14 / 63)


def parabola(at_middle, slope, bend=0.0):
    """Frequency in GHz through at_middle at 0.39 V, with slope GHz/V there and bend GHz/V^2."""
    return LEVELS, at_middle + slope * (LEVELS - 0.39) + bend * (LEVELS - 0.39) ** 2


def test_fit_passes_through_a_parabola():
    coefficients, span = ringmeasure.fit(*parabola(2.0, 10.0, -20.0))
    assert np.polyval(coefficients, 0.35) == pytest.approx(2.0 - 0.4 - 20 * 0.0016)
    assert span == (0.32, 0.46)


def test_level_and_gain_on_a_parabola():
    vctrl, freq = parabola(2.0, 10.0, -20.0)
    # 2.0 + 10 x - 20 x^2 = 2.3 at x = 0.0326 V (the root below the vertex)
    x = (10 - math.sqrt(100 - 4 * 20 * 0.3)) / 40
    assert ringmeasure.level_at(vctrl, freq, 2.3) == pytest.approx(0.39 + x, abs=1e-9)
    assert ringmeasure.gain_at(vctrl, freq, 0.39 + x) == pytest.approx(10 - 40 * x)
    assert ringmeasure.level_at(vctrl, freq, 3.5) is None
    assert ringmeasure.level_at(vctrl, freq, 1.0) is None


def test_fit_of_a_falling_or_folded_curve_raises():
    vctrl, freq = parabola(2.0, 10.0)
    with pytest.raises(ValueError):
        ringmeasure.fit(vctrl, freq[::-1])
    # rises through the samples but folds back before the window ends
    with pytest.raises(ValueError):
        ringmeasure.fit([0.32, 0.39, 0.46], [1.0, 1.6, 1.61])
    with pytest.raises(ValueError):
        ringmeasure.fit([0.32, 0.39, 0.46], [1.0, float("nan"), 1.5])
    with pytest.raises(ValueError):
        ringmeasure.fit([0.32], [1.0])


# band choice and the two-temperature aim rule

def ladder(shift=0.0, gain=10.0):
    """Eight bands 0.25 GHz apart at 0.39 V, band 0 fastest at 3.0 GHz, moved by shift volts."""
    return [(LEVELS, 3.0 - 0.25 * band + gain * (LEVELS - 0.39 - shift)) for band in range(8)]


def test_choose_band_nearest_middle_in_both_orders():
    fast, slow = parabola(3.1, 10.0), parabola(2.95, 10.0)
    # 3.0 GHz lies at 0.38 V on fast and 0.395 V on slow
    assert ringmeasure.choose_band([fast, slow], 3.0, 0.39) == (1, pytest.approx(0.395))
    assert ringmeasure.choose_band([slow, fast], 3.0, 0.39) == (0, pytest.approx(0.395))


def test_choose_band_needs_the_neighbours_of_the_nearest():
    bands = ladder()
    bands[3] = None
    # 2.25 GHz is band 3's middle; with band 3 left out, bands 2 and 4 cannot show which is nearest
    with pytest.raises(ValueError):
        ringmeasure.choose_band(bands, 2.25, 0.39)
    # 3.0 GHz is band 0's, and band 1 beside it was run, so band 3 may be left out
    assert ringmeasure.choose_band(bands, 3.0, 0.39)[0] == 0
    assert ringmeasure.needed_bands(bands, 2.25, 0.39) == {3}
    assert ringmeasure.needed_bands(bands, 3.0, 0.39) == set()


def test_choose_band_needs_only_the_neighbour_on_the_side_of_middle():
    # 2.3 GHz lies at 0.37, 0.395 and 0.42 V on bands 2, 3 and 4: band 3 is nearest, above 0.39 V, so band 2 below
    # it is needed and band 4, which can only reach the target higher still, is not
    bands = ladder()
    assert ringmeasure.choose_band(bands, 2.3, 0.39) == (3, pytest.approx(0.395))
    for left, needed in ((4, set()), (2, {2})):
        partial = list(bands)
        partial[left] = None
        assert ringmeasure.needed_bands(partial, 2.3, 0.39) == needed
    partial = list(bands)
    partial[4] = None
    assert ringmeasure.choose_band(partial, 2.3, 0.39) == (3, pytest.approx(0.395))
    partial = list(bands)
    partial[2] = None
    with pytest.raises(ValueError):
        ringmeasure.choose_band(partial, 2.3, 0.39)
    # below middle the other way round: 2.2 GHz lies at 0.385 V on band 3
    for left, needed in ((2, set()), (4, {4})):
        partial = list(bands)
        partial[left] = None
        assert ringmeasure.needed_bands(partial, 2.2, 0.39) == needed


def test_margin_with_no_temperature_move():
    # every target sits at mid-window on its band: 40 mV inside the aim window, more inside codes 6 to 58
    bands = ladder()
    margin = ringmeasure.temperature_margin_mv(bands, bands, TARGETS, AIM, CODES, 0.39)
    assert margin == pytest.approx(40.0)


def reaching(level, target=2.0, gain=10.0):
    """A band that reaches target (GHz) at level (V), gain GHz/V."""
    return LEVELS, target + gain * (LEVELS - level)


def test_margin_set_by_the_other_end():
    # cold: 2.0 GHz at 0.34 V on the fast band and 0.385 V on the slow one, so the slow band is chosen, 35 mV in;
    # hot: 0.365 V and 0.425 V, so the fast band is chosen, 15 mV in, and it needs 0.34 V cold, 6.7 mV above code 6
    cold = [reaching(0.34), reaching(0.385)]
    hot = [reaching(0.365), reaching(0.425)]
    assert ringmeasure.carried_margin_mv(cold, hot, [2.0], AIM, CODES, 0.39) == pytest.approx((CODES[1] - 0.425) * 1e3)
    assert ringmeasure.carried_margin_mv(hot, cold, [2.0], AIM, CODES, 0.39) == pytest.approx((0.34 - CODES[0]) * 1e3)
    # the worst of the two directions, whichever end is given first
    forward = ringmeasure.temperature_margin_mv(cold, hot, [2.0], AIM, CODES, 0.39)
    backward = ringmeasure.temperature_margin_mv(hot, cold, [2.0], AIM, CODES, 0.39)
    assert forward == pytest.approx((0.34 - CODES[0]) * 1e3)
    assert backward == pytest.approx(forward)


def test_band_chosen_at_one_end_fails_at_the_other():
    # as above with the fast band at 0.33 V cold: chosen hot, it cannot reach 2.0 GHz above code 6 cold
    cold = [reaching(0.33), reaching(0.385)]
    hot = [reaching(0.365), reaching(0.425)]
    margin = ringmeasure.temperature_margin_mv(cold, hot, [2.0], AIM, CODES, 0.39)
    assert margin == pytest.approx((0.33 - CODES[0]) * 1e3)
    assert margin < 0
    # the single-temperature rule passes the same bands at both ends
    assert ringmeasure.carried_margin_mv(cold, cold, [2.0], AIM, CODES, 0.39) == pytest.approx(35.0)
    assert ringmeasure.carried_margin_mv(hot, hot, [2.0], AIM, CODES, 0.39) == pytest.approx(15.0)


def test_worst_target_in_both_orders():
    cold = ladder()
    hot = ladder()
    # band 2 alone moves 20 mV hot, so only 2.5 GHz loses margin: 0.41 V against code 58
    hot[2] = (LEVELS, 2.5 + 10.0 * (LEVELS - 0.41))
    forward = ringmeasure.temperature_margin_mv(cold, hot, TARGETS, AIM, CODES, 0.39)
    backward = ringmeasure.temperature_margin_mv(cold, hot, TARGETS[::-1], AIM, CODES, 0.39)
    assert forward == pytest.approx(min((CODES[1] - 0.41) * 1e3, 40.0 - 20.0))
    assert backward == pytest.approx(forward)


def test_target_beyond_every_band_is_minus_infinity():
    bands = ladder()
    assert ringmeasure.temperature_margin_mv(bands, bands, [3.9], AIM, CODES, 0.39) == -math.inf


def test_chosen_band_missing_at_the_other_end_raises():
    cold, hot = ladder(), ladder()
    hot[0] = None
    with pytest.raises(ValueError):
        ringmeasure.carried_margin_mv(cold, hot, [3.0], AIM, CODES, 0.39)


def test_garbled_aim_rule_inputs_raise():
    bands = ladder()
    with pytest.raises(ValueError):
        ringmeasure.temperature_margin_mv(bands, bands[:7], TARGETS, AIM, CODES, 0.39)
    with pytest.raises(ValueError):
        ringmeasure.temperature_margin_mv(bands, bands, TARGETS, (0.43, 0.35), CODES, 0.39)
    with pytest.raises(ValueError):
        ringmeasure.temperature_margin_mv(bands, bands, [], AIM, CODES, 0.39)
    garbled = list(bands)
    garbled[4] = (LEVELS, np.array([2.0, float("nan"), 2.4]))
    with pytest.raises(ValueError):
        ringmeasure.temperature_margin_mv(bands, garbled, TARGETS, AIM, CODES, 0.39)
