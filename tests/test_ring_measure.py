import math

import numpy as np
import pytest

from coctile import ringmeasure

VCTRL = np.array([0.32, 0.35, 0.39, 0.43, 0.46])
TARGETS = (1.5, 1.75, 2.0, 2.25, 2.5, 2.75, 3.0)
AIM = (0.35, 0.43)


def line(low, high):
    return VCTRL, low + (high - low) * (VCTRL - VCTRL[0]) / (VCTRL[-1] - VCTRL[0])


def square(period, high_share, cycles=12, points=400):
    time = np.linspace(0, cycles * period, cycles * points + 1)
    phase = (time / period) % 1.0
    return time, np.where(phase < high_share, 0.7, 0.0)


# slope and crossing

def test_slope_of_a_line():
    assert ringmeasure.slope(*line(1.0, 2.4), 0.39) == pytest.approx(10.0)


def test_slope_of_a_parabola_at_mid_window():
    freq = 20 * (VCTRL - 0.2) ** 2
    # 2nd-order gradient on the even 0.35 / 0.39 / 0.43 points is exact for a parabola
    assert ringmeasure.slope(VCTRL, freq, 0.39) == pytest.approx(40 * (0.39 - 0.2), rel=1e-9)


def test_slope_sign_follows_the_curve():
    vctrl, freq = line(1.0, 2.4)
    assert ringmeasure.slope(vctrl, freq[::-1], 0.39) == pytest.approx(-10.0)


def test_slope_outside_the_curve_raises():
    with pytest.raises(ValueError):
        ringmeasure.slope(*line(1.0, 2.4), 0.50)


def test_vctrl_at_target():
    assert ringmeasure.vctrl_at(*line(1.0, 2.4), 1.7) == pytest.approx(0.39)
    assert ringmeasure.vctrl_at(*line(1.0, 2.4), 2.5) is None


def test_falling_curve_raises():
    vctrl, freq = line(1.0, 2.4)
    with pytest.raises(ValueError):
        ringmeasure.vctrl_at(vctrl, freq[::-1], 1.7)


def test_garbled_curves_raise():
    with pytest.raises(ValueError):
        ringmeasure.slope(VCTRL, [1.0, 1.2, float("nan"), 1.6, 1.8], 0.39)
    with pytest.raises(ValueError):
        ringmeasure.slope(VCTRL, [1.0, 1.2, 1.4], 0.39)
    with pytest.raises(ValueError):
        ringmeasure.slope(VCTRL[::-1], [1.0, 1.2, 1.4, 1.6, 1.8], 0.39)
    with pytest.raises(ValueError):
        ringmeasure.slope(VCTRL, [0.0, 1.2, 1.4, 1.6, 1.8], 0.39)


def test_nearest_band_picks_the_middle_in_both_orders():
    fast, slow = line(2.6, 3.6), line(2.2, 3.1)
    # 3.0 GHz sits at 0.376 V on fast and at 0.444 V on slow
    assert ringmeasure.nearest_band([fast, slow], 3.0, 0.39)[0] == 0
    assert ringmeasure.nearest_band([slow, fast], 3.0, 0.39)[0] == 1
    assert ringmeasure.nearest_band([fast, slow], 3.0, 0.39)[1] == pytest.approx(0.32 + 0.4 * 0.14)


def test_nearest_band_without_a_band_raises():
    with pytest.raises(ValueError):
        ringmeasure.nearest_band([line(1.0, 2.0), line(1.5, 2.5)], 3.0, 0.39)


# band set figures

def test_tuning_figures_of_a_known_band_set():
    bands = [line(2.6, 4.0), line(2.0, 3.2), line(1.4, 2.2)]
    found = ringmeasure.tuning_figures(bands, TARGETS, AIM)
    assert found["f_min"] == pytest.approx(1.4)
    assert found["f_max"] == pytest.approx(4.0)
    # 2.6..3.2 of the 1.4 GHz span, and 2.0..2.2 of the 1.2 GHz span
    assert found["overlap_pct"] == pytest.approx(0.2 / 1.2 * 100)
    # 1.5 GHz is the worst target: 0.3375 V on the slow band, 12.5 mV below the aim window
    assert found["aim_margin_mv"] == pytest.approx(-12.5)


def test_overlap_of_unequal_bands_against_the_wider_span_in_both_orders():
    narrow, wide = line(2.0, 2.6), line(2.5, 3.7)
    forward = ringmeasure.tuning_figures([narrow, wide], [2.55], AIM)["overlap_pct"]
    backward = ringmeasure.tuning_figures([wide, narrow], [2.55], AIM)["overlap_pct"]
    assert forward == pytest.approx(0.1 / 1.2 * 100)
    assert backward == pytest.approx(forward)


def test_gap_between_bands_is_negative():
    found = ringmeasure.tuning_figures([line(1.5, 2.0), line(2.2, 3.0)], [1.8], AIM)
    assert found["overlap_pct"] == pytest.approx(-0.2 / 0.8 * 100)


def test_target_outside_every_band_gives_minus_infinity():
    found = ringmeasure.tuning_figures([line(1.5, 2.0), line(1.9, 2.6)], TARGETS, AIM)
    assert found["aim_margin_mv"] == -math.inf


def test_one_band_raises():
    with pytest.raises(ValueError):
        ringmeasure.tuning_figures([line(1.5, 3.0)], TARGETS, AIM)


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


def test_steady_frequency_of_a_clean_clock():
    time, signal = square(1 / 2.5e9, 0.5, cycles=20)
    frequency, first, last = ringmeasure.steady_frequency(time, signal, 0.35, 1e-9, 0.01)
    assert frequency == pytest.approx(2.5e9, rel=1e-3)
    assert first >= 1e-9 and last > first


def test_steady_frequency_of_a_drifting_clock_raises():
    time = np.linspace(0, 10e-9, 20001)
    # 2 GHz sweeping to 2.4 GHz: the two halves differ by far more than 1%
    phase = 2e9 * time + 0.5 * 0.4e9 / 10e-9 * time ** 2
    signal = np.where(phase % 1.0 < 0.5, 0.7, 0.0)
    with pytest.raises(ValueError):
        ringmeasure.steady_frequency(time, signal, 0.35, 0.0, 0.01)


def test_steady_frequency_with_too_few_edges_raises():
    time, signal = square(1e-9, 0.5, cycles=4)
    with pytest.raises(ValueError):
        ringmeasure.steady_frequency(time, signal, 0.35, 0.0, 0.01)
