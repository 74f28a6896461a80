import numpy as np
import pytest

from benches import lock_point


def test_lock_point_of_a_known_line_in_both_orders():
    errors = np.array([-12e-12, 3e-12])
    charges = 17.5e-6 * (errors + 7e-12)
    found, slope = lock_point.lock_point(errors, charges)
    assert found == pytest.approx(-7e-12, abs=1e-16)
    assert slope == pytest.approx(17.5e-6)
    assert lock_point.lock_point(errors[::-1], charges[::-1])[0] == pytest.approx(-7e-12, abs=1e-16)
    # a lock point late by the same amount has the other sign
    assert lock_point.lock_point(errors, 17.5e-6 * (errors - 7e-12))[0] == pytest.approx(7e-12, abs=1e-16)


def test_lock_point_refuses_bad_input():
    with pytest.raises(ValueError):
        lock_point.lock_point([1e-12], [1e-17])
    with pytest.raises(ValueError):
        lock_point.lock_point([1e-12, 1.5e-12], [1e-17, 2e-17])
    with pytest.raises(ValueError):
        lock_point.lock_point([-10e-12, 5e-12], [0.2e-15, -0.1e-15])
    with pytest.raises(ValueError):
        lock_point.lock_point([-10e-12, np.nan], [0.1e-15, 0.2e-15])


def pins_and_current(error, charge, period=4e-9, cycles=8, step=0.5e-12):
    """Reference and feedback pins with rising edges every period, fb later by error, and a 50 ps current pulse
    of the given charge at each reference edge."""
    time = np.arange(0.0, (cycles + 1) * period, step)
    ref_edges = 1e-9 + period * np.arange(cycles)
    phase = (time - 1e-9) % period
    ref = 0.7 * (phase < period / 2) * (time >= 1e-9)
    fb_phase = (time - 1e-9 - error) % period
    fb = 0.7 * (fb_phase < 0.6e-9) * (time >= 1e-9 + error)
    current = np.zeros_like(time)
    for edge in ref_edges:
        current[(time >= edge) & (time < edge + 50e-12)] = charge / 50e-12
    return time, ref, fb, current


def test_cycle_charges_reads_each_cycle():
    time, ref, fb, current = pins_and_current(-7e-12, 0.3e-15)
    errors, charges = lock_point.cycle_charges(time, ref, fb, current, 0.7)
    assert len(errors) >= 4
    assert errors == pytest.approx(np.full(len(errors), -7e-12), abs=0.6e-12)
    assert charges == pytest.approx(np.full(len(charges), 0.3e-15), rel=0.02)


def test_cycle_charges_needs_feedback_and_whole_cycles():
    time, ref, fb, current = pins_and_current(-7e-12, 0.3e-15)
    with pytest.raises(ValueError):
        lock_point.cycle_charges(time, ref, np.zeros_like(fb), current, 0.7)
    short = time < 10e-9
    with pytest.raises(ValueError):
        lock_point.cycle_charges(time[short], ref[short], fb[short], current[short], 0.7)


def test_halving_moves_and_the_converged_step():
    steps = [4e-12, 2e-12, 1e-12, 0.5e-12]
    points = [5.62e-12, 2.10e-12, 1.88e-12, 1.80e-12]
    assert lock_point.halving_moves(steps, points) == pytest.approx([3.52e-12, 0.22e-12, 0.08e-12], abs=1e-16)
    assert lock_point.converged_step(steps, points) == pytest.approx(1e-12)
    assert lock_point.converged_step(steps, [1.0e-12, 1.1e-12, 1.15e-12, 1.16e-12]) == pytest.approx(4e-12)
    assert lock_point.converged_step(steps, [5e-12, 3e-12, 1e-12, -1e-12]) is None
    # a small move at a coarse step does not count while a finer halving still moves it
    assert lock_point.converged_step(steps, [5.0e-12, 5.1e-12, 2.0e-12, 1.99e-12]) == pytest.approx(1e-12)
    # a move of either sign counts
    assert lock_point.converged_step(steps[:2], [2.0e-12, 2.3e-12]) is None


def test_halving_refuses_steps_that_do_not_halve_and_bad_input():
    with pytest.raises(ValueError):
        lock_point.halving_moves([4e-12, 3e-12], [1e-12, 1e-12])
    with pytest.raises(ValueError):
        lock_point.halving_moves([2e-12, 4e-12], [1e-12, 1e-12])
    with pytest.raises(ValueError):
        lock_point.halving_moves([4e-12], [1e-12])
    with pytest.raises(ValueError):
        lock_point.halving_moves([4e-12, 2e-12], [1e-12, np.nan])


def test_third_delay_lands_past_the_lock_point_on_either_side():
    delays = (1.0837e-9, 1.0687e-9)
    # errors of -20.6 and -5.7 ps with the lock point at +4.5 ps: the nearer is the later delay's
    delay, nearest = lock_point.third_delay(delays, [-20.6e-12, -5.7e-12], 4.5e-12)
    assert nearest == 1 and delay == pytest.approx(1.0687e-9 - 15.2e-12, abs=1e-16)
    # the same the other way round, errors above the lock point
    delay, nearest = lock_point.third_delay(delays, [12e-12, 3e-12], -1e-12)
    assert nearest == 1 and delay == pytest.approx(1.0687e-9 + 9e-12, abs=1e-16)
    assert lock_point.third_delay(delays, [-12e-12, 3e-12], 1.8e-12) is None
