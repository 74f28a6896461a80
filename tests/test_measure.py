import math

import numpy as np
import pytest

from coctile import measure

PERIOD = 4e-9
F_OUT = 3.0e9


def uneven_sine(frequency=F_OUT, periods=20, seed=1):
    """A sine sampled at random steps, from a tenth of a period before its first rising crossing at 0."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5, 1.5, size=periods * 60)
    time = (np.concatenate(([0.0], np.cumsum(steps))) / steps.sum() * periods - 0.1) / frequency
    return time, 0.35 + 0.3 * np.sin(2 * np.pi * frequency * time)


def decaying_edges(cycles=250, start_index=0, initial=500e-12, tau=50e-9, final=0.0):
    ref = np.arange(cycles) * PERIOD
    elapsed = np.clip(ref - ref[start_index], 0, None)
    fb = ref + final + initial * np.exp(-elapsed / tau)
    return ref, fb, ref[start_index]


# crossings

def test_crossings_of_ramp_interpolate_linearly():
    assert measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 0.25) == pytest.approx([0.25])
    assert len(measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 0.25, rising=False)) == 0


def test_crossings_of_triangle_tell_rising_from_falling():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    signal = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert measure.crossings(time, signal, 0.2) == pytest.approx([0.2, 2.2])
    assert measure.crossings(time, signal, 0.2, rising=False) == pytest.approx([1.8, 3.8])


def test_crossings_count_a_sample_on_the_level_once_and_a_touch_never():
    time = np.arange(7.0)
    through = [0.0, 0.5, 1.0, 1.0, 1.0, 0.5, 0.0]
    assert measure.crossings(time, through, 0.5) == pytest.approx([1.0])
    assert measure.crossings(time, through, 0.5, rising=False) == pytest.approx([5.0])
    touch = [0.0, 0.5, 0.0, 0.5, 0.0, 0.0, 0.0]
    assert len(measure.crossings(time, touch, 0.5)) == 0


def test_crossings_of_uneven_sine_fall_half_a_period_after_rising():
    time, signal = uneven_sine()
    rising = measure.crossings(time, signal, 0.35)
    falling = measure.crossings(time, signal, 0.35, rising=False)
    period = 1 / F_OUT
    assert rising == pytest.approx(np.arange(20) * period, abs=0.5e-12)
    assert falling - rising == pytest.approx(np.full(20, period / 2), abs=1e-12)


@pytest.mark.parametrize("time, signal", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0], [0.0]),
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0]),
    ([0.0, math.inf, 2.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([[0.0, 1.0]], [[0.0, 1.0]]),
])
def test_crossings_refuse_garbled_samples(time, signal):
    with pytest.raises(ValueError):
        measure.crossings(time, signal, 0.5)


def test_crossings_refuse_a_level_that_is_not_a_number():
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], math.nan)


# frequency

def test_frequency_of_uneven_sine():
    time, signal = uneven_sine()
    assert measure.frequency(time, signal, 0.35) == pytest.approx(F_OUT, rel=1e-3)


def test_frequency_counts_only_crossings_after_start():
    generator = np.random.default_rng(4)
    time = np.cumsum(generator.uniform(0.5, 1.5, size=4000)) * 5e-12
    change = 6.0e-9
    phase = 2 * np.pi * np.where(time < change, 1.5e9 * time, 1.5e9 * change + 3.0e9 * (time - change))
    signal = 0.35 + 0.3 * np.sin(phase)
    assert measure.frequency(time, signal, 0.35, start=change) == pytest.approx(3.0e9, rel=1e-3)
    assert measure.frequency(time, signal, 0.35) < 2.9e9


def test_frequency_needs_three_rising_crossings():
    time, signal = uneven_sine(periods=2)
    with pytest.raises(ValueError):
        measure.frequency(time, signal, 0.35)
    with pytest.raises(ValueError):
        measure.frequency(time, np.full(len(time), 0.2), 0.35)


# overlap

@pytest.mark.parametrize("bands, expected", [
    ([(1.0, 2.0), (1.9167, 2.6667)], 8.33),
    ([(1.9167, 2.6667), (1.0, 2.0)], 8.33),
    ([(1.0, 2.0), (1.9167, 2.1667)], 8.33),
    ([(1.9167, 2.1667), (1.0, 2.0)], 8.33),
])
def test_overlap_is_a_share_of_the_wider_span(bands, expected):
    assert measure.overlap_pct(bands) == pytest.approx(expected, abs=0.01)


def test_overlap_of_finding_ten_does_not_read_against_the_narrower_span():
    assert measure.overlap_pct([(1.0, 2.0), (1.9167, 2.6667)]) < 10.0


def test_overlap_of_a_gap_is_negative():
    assert measure.overlap_pct([(1.0, 2.0), (2.1, 3.0)]) == pytest.approx(-10.0)
    assert measure.overlap_pct([(2.1, 3.0), (1.0, 2.0)]) == pytest.approx(-10.0)


@pytest.mark.parametrize("bands", [
    [(1.0, 2.0), (1.5, 2.5), (2.4, 3.4)],
    [(2.4, 3.4), (1.5, 2.5), (1.0, 2.0)],
    [(1.9, 2.9), (1.0, 2.0), (1.5, 2.5)],
])
def test_overlap_returns_the_smallest_pair(bands):
    assert measure.overlap_pct(bands) == pytest.approx(10.0)


@pytest.mark.parametrize("bands", [
    [],
    [(1.0, 2.0)],
    [(1.0, 2.0), (2.5, 2.5)],
    [(2.0, 1.0), (1.5, 2.5)],
    [(1.0, 2.0), (math.nan, 2.5)],
])
def test_overlap_refuses_garbled_bands(bands):
    with pytest.raises(ValueError):
        measure.overlap_pct(bands)


# aim margin

def linear_band(v_at_target, target=2.0e9, gain=8e9):
    vctrl = np.linspace(0.32, 0.46, 15)
    return vctrl, target + gain * (vctrl - v_at_target)


def test_aim_margin_takes_the_best_band_first_or_last():
    best, poor = linear_band(0.39), linear_band(0.36)
    assert measure.aim_margin_mv([best, poor], [2.0e9]) == pytest.approx(40.0)
    assert measure.aim_margin_mv([poor, best], [2.0e9]) == pytest.approx(40.0)


def test_aim_margin_takes_the_worst_target_in_either_order():
    vctrl = np.linspace(0.32, 0.46, 15)
    band = (vctrl, 1.5e9 + 10e9 * (vctrl - 0.32))
    near_middle, near_edge = 1.5e9 + 10e9 * 0.07, 1.5e9 + 10e9 * 0.105
    assert measure.aim_margin_mv([band], [near_middle, near_edge]) == pytest.approx(5.0)
    assert measure.aim_margin_mv([band], [near_edge, near_middle]) == pytest.approx(5.0)


def test_aim_margin_is_negative_outside_the_window():
    assert measure.aim_margin_mv([linear_band(0.33)], [2.0e9]) == pytest.approx(-20.0)
    assert measure.aim_margin_mv([linear_band(0.45)], [2.0e9]) == pytest.approx(-20.0)


def test_aim_margin_follows_a_falling_curve_and_a_falling_sweep():
    vctrl, freq = linear_band(0.37, gain=-8e9)
    assert measure.aim_margin_mv([(vctrl, freq)], [2.0e9]) == pytest.approx(20.0)
    vctrl, freq = linear_band(0.37)
    assert measure.aim_margin_mv([(vctrl[::-1], freq[::-1])], [2.0e9]) == pytest.approx(20.0)


def test_aim_margin_of_an_unreached_target_is_minus_infinity():
    assert measure.aim_margin_mv([linear_band(0.39)], [2.0e9, 4.0e9]) == -math.inf


def test_aim_margin_uses_its_window():
    assert measure.aim_margin_mv([linear_band(0.39)], [2.0e9], window=(0.38, 0.46)) == pytest.approx(10.0)


@pytest.mark.parametrize("curves, targets", [
    ([], [2.0e9]),
    ([linear_band(0.39)], []),
    ([(np.array([0.32, 0.39, 0.46]), np.array([1.8e9, 2.2e9, 2.1e9]))], [2.0e9]),
    ([(np.array([0.32, 0.39, 0.46]), np.array([1.8e9, 2.2e9]))], [2.0e9]),
    ([(np.array([0.32, 0.39, 0.46]), np.array([1.8e9, math.nan, 2.2e9]))], [2.0e9]),
    ([(np.array([0.32, 0.46, 0.39]), np.array([1.8e9, 2.2e9, 2.0e9]))], [2.0e9]),
    ([linear_band(0.39)], [math.nan]),
])
def test_aim_margin_refuses_garbled_curves(curves, targets):
    with pytest.raises(ValueError):
        measure.aim_margin_mv(curves, targets)


def test_aim_margin_refuses_an_empty_window():
    with pytest.raises(ValueError):
        measure.aim_margin_mv([linear_band(0.39)], [2.0e9], window=(0.43, 0.35))


# phase errors

@pytest.mark.parametrize("lag", [12e-12, -12e-12])
def test_phase_error_has_the_sign_of_the_lag(lag):
    ref = np.arange(50) * PERIOD
    times, errors = measure.phase_errors(ref, ref + lag, PERIOD)
    assert times == pytest.approx(ref)
    assert errors == pytest.approx(np.full(50, lag), abs=1e-16)


def test_phase_error_takes_the_nearest_edge_within_half_a_period():
    ref = np.array([0.0, 4e-9, 8e-9, 12e-9])
    fb = np.array([-0.5e-9, 1.0e-9, 6.5e-9, 14.5e-9])
    _, errors = measure.phase_errors(ref, fb, PERIOD)
    assert errors[0] == pytest.approx(-0.5e-9)
    assert math.isnan(errors[1])
    assert errors[2] == pytest.approx(-1.5e-9)
    assert math.isnan(errors[3])


def test_phase_error_without_feedback_is_nan():
    _, errors = measure.phase_errors(np.arange(5) * PERIOD, [], PERIOD)
    assert np.all(np.isnan(errors))


@pytest.mark.parametrize("ref, fb, period", [
    ([0.0, 4e-9], [1e-9, 0.5e-9], PERIOD),
    ([4e-9, 0.0], [0.0, 4e-9], PERIOD),
    ([0.0, math.nan], [0.0, 4e-9], PERIOD),
    ([0.0, 4e-9], [0.0, 4e-9], 0.0),
    ([0.0, 4e-9], [0.0, 4e-9], -PERIOD),
])
def test_phase_error_refuses_garbled_edges(ref, fb, period):
    with pytest.raises(ValueError):
        measure.phase_errors(ref, fb, period)


# lock time

def test_lock_time_of_exponential_settling():
    ref, fb, start = decaying_edges()
    expected = 50e-9 * math.log(500 / 25)
    assert measure.lock_time(ref, fb, PERIOD, start) == pytest.approx(expected, abs=PERIOD)


def test_lock_time_counts_from_start():
    ref, fb, start = decaying_edges(cycles=300, start_index=25)
    expected = 50e-9 * math.log(500 / 25)
    assert measure.lock_time(ref, fb, PERIOD, start) == pytest.approx(expected, abs=PERIOD)


def test_lock_time_settles_to_the_final_mean():
    ref, fb, start = decaying_edges(final=12e-12)
    expected = 50e-9 * math.log(500 / 25)
    assert measure.lock_time(ref, fb, PERIOD, start) == pytest.approx(expected, abs=PERIOD)


def test_lock_time_against_a_given_final_value():
    ref, fb, start = decaying_edges(final=12e-12)
    own = measure.lock_time(ref, fb, PERIOD, start)
    assert measure.lock_time(ref, fb, PERIOD, start, final=12e-12) == pytest.approx(own, abs=1e-15)
    # judged against 30 ps the decay enters the window at 55 ps rather than 37 ps
    assert measure.lock_time(ref, fb, PERIOD, start, final=30e-12) == pytest.approx(
        50e-9 * math.log(500 / 43), abs=PERIOD)
    # a final value 32 ps from where the run ends is never reached, on either side
    with pytest.raises(ValueError):
        measure.lock_time(ref, fb, PERIOD, start, final=-20e-12)
    with pytest.raises(ValueError):
        measure.lock_time(ref, fb, PERIOD, start, final=44e-12)
    assert measure.lock_bound(ref, fb, PERIOD, start, final=-20e-12)[1] is False
    with pytest.raises(ValueError):
        measure.lock_time(ref, fb, PERIOD, start, final=float("nan"))


def test_lock_time_uses_its_window():
    ref, fb, start = decaying_edges()
    expected = 50e-9 * math.log(500 / 50)
    # the wider window also needs a looser period tolerance, or the period sets the lock
    assert measure.lock_time(ref, fb, PERIOD, start, window=50e-12, tolerance=2e-3) == pytest.approx(
        expected, abs=PERIOD)


def test_lock_time_of_fast_settling_is_set_by_the_period():
    tau = 15e-9
    ref, fb, start = decaying_edges(tau=tau)
    # the period falls short by e (1 - exp(-T / tau)) until that is under 0.1% of T
    expected = tau * math.log(500e-12 * (1 - math.exp(-PERIOD / tau)) / (1e-3 * PERIOD)) + PERIOD
    assert expected > tau * math.log(500 / 25) + PERIOD
    assert measure.lock_time(ref, fb, PERIOD, start) == pytest.approx(expected, abs=PERIOD)


def test_lock_time_waits_for_the_feedback_period():
    ref = np.arange(300) * PERIOD
    fb = np.sort(np.append(ref + 5e-12, ref[200] + 1.5e-9))
    assert measure.lock_time(ref, fb, PERIOD, 0.0) == pytest.approx(ref[202])


def test_lock_time_waits_for_a_slow_feedback_period():
    ref = np.arange(300) * PERIOD
    fb = ref + 5e-12
    fb[150:] += 20e-12
    assert measure.lock_time(ref, fb, PERIOD, 0.0) == pytest.approx(ref[151])
    assert measure.lock_time(ref, fb, PERIOD, 0.0, tolerance=6e-3) == pytest.approx(ref[1])


def test_lock_time_refuses_a_limit_cycle():
    ref = np.arange(250) * PERIOD
    fb = ref + 100e-12 * np.sin(2 * np.pi * np.arange(250) / 20)
    with pytest.raises(ValueError):
        measure.lock_time(ref, fb, PERIOD, 0.0)


def test_lock_time_refuses_a_run_that_loses_its_feedback():
    ref, fb, start = decaying_edges()
    with pytest.raises(ValueError):
        measure.lock_time(ref, fb[:-10], PERIOD, start)


def test_lock_time_refuses_a_run_that_settles_only_at_its_end():
    ref, fb, start = decaying_edges(cycles=60)
    with pytest.raises(ValueError):
        measure.lock_time(ref, fb, PERIOD, start)
    ref = np.arange(110) * PERIOD
    fb = ref + np.where(np.arange(110) < 70, 500e-12, 0.0)
    with pytest.raises(ValueError):
        measure.lock_time(ref, fb, PERIOD, 0.0)
    assert measure.lock_time(ref, fb, PERIOD, 0.0, final_cycles=30) == pytest.approx(ref[71])


def test_lock_time_refuses_too_few_cycles_after_start():
    ref = np.arange(100) * PERIOD
    with pytest.raises(ValueError):
        measure.lock_time(ref, ref, PERIOD, ref[60])
    with pytest.raises(ValueError):
        measure.lock_time([], [], PERIOD, 0.0)


def test_lock_bound_of_a_locked_run_is_its_lock_time():
    ref, fb, start = decaying_edges()
    assert measure.lock_bound(ref, fb, PERIOD, start) == (measure.lock_time(ref, fb, PERIOD, start), True)


def test_lock_bound_of_a_limit_cycle_opens_the_final_stretch():
    ref = np.arange(250) * PERIOD
    fb = ref + 100e-12 * np.sin(2 * np.pi * np.arange(250) / 20)
    assert measure.lock_bound(ref, fb, PERIOD, ref[10]) == (pytest.approx(ref[-40] - ref[10]), False)
    assert measure.lock_bound(ref, fb, PERIOD, ref[10], final_cycles=20) == (pytest.approx(ref[-20] - ref[10]), False)


def test_lock_bound_of_a_feedback_that_runs_fast():
    ref = np.arange(250) * PERIOD
    # 1% fast: the feedback slips a whole period every 100 cycles and leaves reference edges unmatched
    fb = np.arange(260) * PERIOD * 0.99
    bound, shown = measure.lock_bound(ref, fb, PERIOD, 0.0)
    assert not shown and bound == pytest.approx(ref[-40])
    # a run that locks late in its final stretch is not shown either
    late = ref + np.where(np.arange(250) < 230, 500e-12, 0.0)
    assert measure.lock_bound(ref, late, PERIOD, 0.0) == (pytest.approx(ref[-40]), False)


def test_lock_bound_refuses_what_lock_time_refuses():
    ref = np.arange(100) * PERIOD
    with pytest.raises(ValueError):
        measure.lock_bound(ref, ref, PERIOD, ref[60])
    with pytest.raises(ValueError):
        measure.lock_bound(ref, ref[::-1], PERIOD, 0.0)
    with pytest.raises(ValueError):
        measure.lock_bound(ref, ref, PERIOD, 0.0, window=0.0)


# static phase error

@pytest.mark.parametrize("lag", [12e-12, -12e-12])
def test_static_phase_error_is_signed(lag):
    ref, fb, _ = decaying_edges(final=lag)
    assert measure.static_phase_error(ref, fb, PERIOD) == pytest.approx(lag, abs=0.01e-12)


def test_static_phase_error_averages_the_last_cycles():
    ref = np.arange(100) * PERIOD
    fb = ref + np.where(np.arange(100) < 90, 10e-12, 20e-12)
    assert measure.static_phase_error(ref, fb, PERIOD, final_cycles=10) == pytest.approx(20e-12)
    assert measure.static_phase_error(ref, fb, PERIOD, final_cycles=20) == pytest.approx(15e-12)


def test_static_phase_error_refuses_missing_feedback():
    ref, fb, _ = decaying_edges()
    with pytest.raises(ValueError):
        measure.static_phase_error(ref, np.delete(fb, -5), PERIOD)
    with pytest.raises(ValueError):
        measure.static_phase_error(ref[:20], fb[:20], PERIOD)


# power

def test_power_of_a_constant_current():
    time = np.linspace(0, 100e-9, 11)
    assert measure.power(time, np.full(11, 2e-3), 0.7, 0.0, 100e-9) == pytest.approx(1.4e-3)


def test_power_averages_a_ramp_between_samples():
    time = np.array([0.0, 10e-9, 35e-9, 100e-9])
    current = time * 1e5
    expected = 0.7 * 1e5 * (12e-9 + 77e-9) / 2
    assert measure.power(time, current, 0.7, 12e-9, 77e-9) == pytest.approx(expected)


def test_power_of_pulses_uses_the_window():
    time = np.array([0.0, 1e-9, 1.001e-9, 2e-9, 2.001e-9, 4e-9])
    current = np.array([0.0, 0.0, 4e-3, 4e-3, 0.0, 0.0])
    assert measure.power(time, current, 0.7, 0.0, 4e-9) == pytest.approx(0.7e-3, rel=2e-3)
    assert measure.power(time, current, 0.7, 1.5e-9, 2e-9) == pytest.approx(2.8e-3)


@pytest.mark.parametrize("time, current, start, stop", [
    ([0.0, 1e-9], [1e-3, 1e-3], -1e-9, 1e-9),
    ([0.0, 1e-9], [1e-3, 1e-3], 0.0, 2e-9),
    ([0.0, 1e-9], [1e-3, 1e-3], 0.5e-9, 0.5e-9),
    ([0.0, 1e-9], [1e-3, 1e-3], 0.8e-9, 0.2e-9),
    ([0.0, 1e-9], [1e-3, math.nan], 0.0, 1e-9),
    ([0.0, 1e-9, 2e-9], [1e-3, 1e-3], 0.0, 1e-9),
    ([], [], 0.0, 1e-9),
    ([0.0, 1e-9], [-1e-3, -1e-3], 0.0, 1e-9),
])
def test_power_refuses_a_bad_window_or_garbled_current(time, current, start, stop):
    with pytest.raises(ValueError):
        measure.power(time, current, 0.7, start, stop)


@pytest.mark.parametrize("options", [
    dict(final_cycles=0), dict(final_cycles=2.5), dict(window=0.0), dict(window=-25e-12),
    dict(tolerance=0.0), dict(tolerance=math.nan),
])
def test_lock_time_refuses_bad_options(options):
    ref, fb, start = decaying_edges()
    with pytest.raises(ValueError):
        measure.lock_time(ref, fb, PERIOD, start, **options)


def test_trajectory_gap_of_a_known_pair():
    transistors = np.array([-300e-12, -200e-12, -100e-12, -50e-12])
    model = np.array([-300e-12, -230e-12, -100e-12, -50e-12])
    assert measure.trajectory_gap(model, transistors) == pytest.approx(0.1)
    assert measure.trajectory_gap(transistors, model) == pytest.approx(0.1)
    assert measure.trajectory_gap(model, transistors, initial=150e-12) == pytest.approx(0.2)


def test_trajectory_gap_takes_the_largest_in_either_place():
    transistors = np.array([400e-12, 100e-12, 0.0])
    early = np.array([400e-12, 140e-12, 0.0])
    late = np.array([400e-12, 100e-12, -20e-12])
    assert measure.trajectory_gap(early, transistors) == pytest.approx(0.1)
    assert measure.trajectory_gap(late, transistors) == pytest.approx(0.05)
    assert measure.trajectory_gap(early + late - transistors, transistors) == pytest.approx(0.1)


def test_trajectory_gap_sees_a_swapped_sign():
    transistors = np.array([-300e-12, -150e-12, -50e-12])
    assert measure.trajectory_gap(-transistors, transistors, initial=-300e-12) == pytest.approx(2.0)


@pytest.mark.parametrize("model, transistors", [
    ([1e-12, 2e-12], [1e-12]),
    ([1e-12], [1e-12]),
    ([1e-12, float("nan")], [1e-12, 2e-12]),
    ([[1e-12, 2e-12]], [[1e-12, 2e-12]]),
    ([1e-12, 2e-12], [0.0, 2e-12]),
])
def test_trajectory_gap_refuses_bad_input(model, transistors):
    with pytest.raises(ValueError):
        measure.trajectory_gap(model, transistors)
