import math
import re
from pathlib import Path

import numpy as np
import pytest

from benches import lock_leak, settling
from coctile import loopmodel
from tests.test_settling import model_parameters

CASES = Path(__file__).resolve().parent / "cases" / "leak"


def test_closed_loop_poles_of_a_second_order_loop():
    # with no ripple capacitor, regulator or delay the loop is s^2 C1 + K (1 + s R1 C1) = 0, K = Icp Kvco / N
    icp, kvco, ratio, r1, c1 = 17.7e-6, 13.94e9, 12, 2.5e3, 44e-12
    gain = icp * kvco / ratio
    found = loopmodel.closed_loop_poles(icp, kvco, ratio, r1, c1, 0.0, [], 0.0)
    expected = np.sort(np.roots([1.0, gain * r1, gain / c1]))[::-1]
    assert found == pytest.approx(expected, rel=1e-9)
    assert abs(found[0]) < abs(found[1])
    # more gain speeds the fast pole and pulls the slow one towards the filter's zero at 1 / R1 C1
    stronger = loopmodel.closed_loop_poles(4 * icp, kvco, ratio, r1, c1, 0.0, [], 0.0)
    assert abs(stronger[0]) < abs(found[0]) and abs(stronger[0]) > 1 / (r1 * c1)
    assert abs(stronger[-1]) > abs(found[-1])


def test_closed_loop_poles_with_the_ripple_pole_regulator_and_delay():
    found = loopmodel.closed_loop_poles(17.7e-6, 13.94e9, 12, 2.5e3, 44e-12, 1.1e-12, [468e6], 2e-9)
    assert len(found) == 5 and np.all(found.real < 0)
    # the slow pole stays near the second-order loop's, a little slower than the filter's zero
    assert 1 / abs(found[0]) == pytest.approx(1 / 11.8e6, rel=0.05)


@pytest.mark.parametrize("values", [
    (0.0, 13.94e9, 12, 2.5e3, 44e-12, 1.1e-12, [], 2e-9), (17.7e-6, math.nan, 12, 2.5e3, 44e-12, 0.0, [], 0.0),
    (17.7e-6, 13.94e9, 12, 2.5e3, 44e-12, -1e-12, [], 0.0), (17.7e-6, 13.94e9, 12, 2.5e3, 44e-12, 0.0, [], -1e-9),
])
def test_closed_loop_poles_refuse_bad_values(values):
    with pytest.raises(ValueError):
        loopmodel.closed_loop_poles(*values)


def test_slow_time_constant_lies_inside_the_filters_zero_and_grows_with_gain():
    slow = loopmodel.slow_time_constant(model_parameters(), 12, 1, 8, 0.40)
    assert 110e-9 * 0.5 < slow < 110e-9
    # a stronger loop pulls the slow pole onto the zero at 1 / R1 C1
    stronger = loopmodel.slow_time_constant(model_parameters(), 12, 1, 16, 0.40)
    assert slow < stronger < 110e-9
    # a weak loop's slowest poles are a complex pair, with no single tail
    with pytest.raises(ValueError):
        loopmodel.slow_time_constant(model_parameters(), 12, 1, 2, 0.40)


def test_heading_adds_the_tail_with_its_sign():
    point = settling.corner("tt")
    # R1 C1 is 27.5 reference cycles at tt
    rising = {"final_mean_ps": -3.32, "final_drift_ps_per_cycle": 0.3}
    assert settling.heading(rising, point, 4e-9) == pytest.approx((-3.32 + 8.25) * 1e-12)
    falling = {"final_mean_ps": -3.32, "final_drift_ps_per_cycle": -0.3}
    assert settling.heading(falling, point, 4e-9) == pytest.approx((-3.32 - 8.25) * 1e-12)


def tail(settled, start, slow, period=4e-9, cycles=15):
    times = period * np.arange(1, cycles + 1)
    return settled + (start - settled) * np.exp(-times / slow)


@pytest.mark.parametrize("settled, start", [(4e-12, 1e-12), (-6e-12, 2e-12), (2e-12, 2e-12)])
def test_agreement_value_extrapolates_a_slow_tail(settled, start):
    errors = tail(settled, start, 90e-9)
    mean, drift, agreed = settling.agreement_value(errors, 4e-9, 90e-9)
    assert agreed == pytest.approx(settled, abs=0.05e-12)
    assert mean == pytest.approx(np.mean(errors[-settling.AGREEMENT_FIT:]), abs=0.01e-12)
    assert np.sign(drift) == np.sign(settled - start)
    # an extrapolation at twice the time constant overshoots, at half of it falls short
    if settled != start:
        assert abs(settling.agreement_value(errors, 4e-9, 180e-9)[2] - start) > abs(settled - start) * 1.3
        assert abs(settling.agreement_value(errors, 4e-9, 45e-9)[2] - start) < abs(settled - start) * 0.8


def test_agreement_value_refuses_short_or_bad_input():
    errors = tail(4e-12, 1e-12, 90e-9)
    with pytest.raises(ValueError):
        settling.agreement_value(errors[:5], 4e-9, 90e-9)
    with pytest.raises(ValueError):
        settling.agreement_value(np.where(np.arange(15) == 12, np.nan, errors), 4e-9, 90e-9)
    with pytest.raises(ValueError):
        settling.agreement_value(errors, 4e-9, -90e-9)


@pytest.mark.parametrize("lock, agreed, row", [
    (1.8e-12, 3.1e-12, 3.1e-12), (3.1e-12, 1.8e-12, 3.1e-12), (-4e-12, 3e-12, -4e-12), (3e-12, -4e-12, -4e-12),
])
def test_row_takes_the_larger_in_magnitude_in_either_order(lock, agreed, row):
    assert settling.row_value(lock, agreed) == row


def test_row_refuses_a_missing_value():
    with pytest.raises(ValueError):
        settling.row_value(1.8e-12, math.nan)


def pins(errors, release=9e-9, period=4e-9, step=2e-12):
    time = np.arange(0.0, release + (len(errors) + 1) * period, step)
    ref = np.zeros_like(time)
    fb = np.zeros_like(time)
    for index, error in enumerate(errors):
        edge = release + (index + 1) * period
        ref[(time >= edge) & (time < edge + period / 2)] = 0.7
        fb[(time >= edge + error) & (time < edge + error + period / 2)] = 0.7
    return {"time": time, "ref": ref, "fb": fb}


def test_agreement_errors_read_each_cycle_after_the_release():
    timeline = settling.Timeline(**{**settling.SETTLING_TIMELINE, "stop": 9e-9 + 15.5 * 4e-9})
    errors = np.linspace(-3e-12, 5e-12, 15)
    found = settling.agreement_errors(pins(errors), 0.7, timeline)
    assert found == pytest.approx(errors, abs=2.1e-12)
    assert np.polyfit(np.arange(15), found, 1)[0] > 0
    with pytest.raises(ValueError):
        settling.agreement_errors(pins(errors[:10]), 0.7, timeline)
    lost = pins(errors)
    lost["fb"][lost["time"] > 40e-9] = 0.0
    with pytest.raises(ValueError):
        settling.agreement_errors(lost, 0.7, timeline)


def test_agreement_deck_starts_at_the_lock_points_state():
    point = settling.corner("tt")
    timeline = settling.Timeline(**{**settling.SETTLING_TIMELINE, "step": 80e-12, "stop": 71e-9})
    ring = {"frequency": [(0.36, 2.47e9), (0.42, 3.31e9)], "current": [(0.36, 3.0e-4), (0.42, 5.3e-4)],
            "prescaled_delay": 30e-12}
    state = {"vctrl": 0.398712, "level": 0.398630, "vreg": 0.401234}
    deck = settling.agreement_deck(point, 1, 36, 9, ring, timeline, {"vbn": 0.372, "xcp.dump": 0.3988}, 8e-12,
                                   state)
    assert ".ic v(vctrl)=0.398712 v(vc1)=0.398630 v(vreg)=0.401234 " in deck
    assert ".tran 8.0000e-12 7.100000e-08 " in deck
    assert "xmu" not in deck
    damped = settling.agreement_deck(point, 1, 36, 9, ring, timeline, {"vbn": 0.372, "xcp.dump": 0.3988}, 8e-12,
                                     state, settling.REPEAT_DAMPING)
    assert re.search(r"(?m)^\.options method=trap chgtol=1e-18 xmu=0\.45$", damped)
    assert ".ic v(vctrl)=0.398712 v(vc1)=0.398630 v(vreg)=0.401234 " in damped


def test_agreement_step_follows_the_first_error_and_the_rail():
    frequency = [(0.36, 2.46e9), (0.42, 3.30e9)]
    # at one rail the step is the settling run's first error and step less the target
    same = settling.agreement_step(-446.2e-12, 500e-12, frequency, 0.3987, 0.3987, 2.7e-12, 0.0074)
    assert same == pytest.approx(51.1e-12, abs=1e-16)
    # a later target needs an earlier reference
    assert settling.agreement_step(-446.2e-12, 500e-12, frequency, 0.3987, 0.3987, 4.7e-12, 0.0074) == \
        pytest.approx(same - 2e-12, abs=1e-16)
    # a lower rail runs the oscillator slower, so its first feedback edge comes later by 1 + lead periods' change
    slow, fast = (float(np.polyval(np.polyfit([0.36, 0.42], [2.46e9, 3.30e9], 1), volts)) for volts in (0.3973, 0.3987))
    lower = settling.agreement_step(-446.2e-12, 500e-12, frequency, 0.3987, 0.3973, 2.7e-12, 0.0074)
    assert lower - same == pytest.approx(1.0074 * 12 * (1 / slow - 1 / fast), rel=1e-6)
    assert lower - same > 25e-12
    with pytest.raises(ValueError):
        settling.agreement_step(np.nan, 500e-12, frequency, 0.3987, 0.3987, 2.7e-12, 0.0074)
    with pytest.raises(ValueError):
        settling.agreement_step(-446.2e-12, 500e-12, [(0.36, 2.46e9)], 0.3987, 0.3987, 2.7e-12, 0.0074)


def test_leak_moves_the_row_by_its_charge():
    assert lock_leak.expected_move(17.7e-6) == pytest.approx(11.30e-12, abs=0.01e-12)
    move, expected, passed = lock_leak.leak_check((CASES / "without.txt").read_text(),
                                                  (CASES / "with.txt").read_text())
    assert move == pytest.approx(11.072e-12, abs=1e-16) and passed
    # a figure that does not move, or moves the other way, fails
    assert not lock_leak.leak_check((CASES / "without.txt").read_text(), (CASES / "unmoved.txt").read_text())[2]
    assert not lock_leak.leak_check((CASES / "with.txt").read_text(), (CASES / "without.txt").read_text())[2]


@pytest.mark.parametrize("case", ["no_figure.txt", "garbled.txt"])
def test_leak_check_fails_without_its_figures(case):
    with pytest.raises(ValueError):
        lock_leak.leak_check((CASES / "without.txt").read_text(), (CASES / case).read_text())
    assert lock_leak.main([str(CASES / "without.txt"), str(CASES / "with.txt")]) == 0
    assert lock_leak.main([str(CASES / "without.txt"), str(CASES / "unmoved.txt")]) == 1
