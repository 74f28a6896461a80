import re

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
    flat = np.full_like(time, 0.3986)
    errors, charges = lock_point.cycle_charges(time, ref, fb, current, flat, 1.1e-12, 0.7)
    assert len(errors) >= 4
    assert errors == pytest.approx(np.full(len(errors), -7e-12), abs=0.6e-12)
    assert charges == pytest.approx(np.full(len(charges), 0.3e-15), rel=0.02)


@pytest.mark.parametrize("sign", [1, -1])
def test_cycle_charges_count_what_c2_gains(sign):
    # 0.3 fC a cycle into VCTRL, while C2 charges to 0.2 fC with 0.23 of the rest left after each cycle, as the
    # ripple settles over R1 C2, so that the holding source sees less in the first cycles and VCTRL still moves
    period, capacitance, pumped = 4e-9, 1.1e-12, sign * 0.3e-15
    time, ref, fb, pulses = pins_and_current(-7e-12, pumped)
    kept = sign * 0.2e-15 * (1 - 0.23 ** ((time - 1e-9) / period)) * (time >= 1e-9)
    vctrl = 0.3986 + kept / capacitance
    held = pulses - np.gradient(kept, time)
    _, charges = lock_point.cycle_charges(time, ref, fb, held, vctrl, capacitance, 0.7)
    assert charges == pytest.approx(np.full(len(charges), pumped), rel=0.03)
    # without C2's share, or with its sign swapped, the first cycle read lies far from the pumped charge
    _, alone = lock_point.cycle_charges(time, ref, fb, held, np.full_like(time, 0.3986), capacitance, 0.7)
    _, swapped = lock_point.cycle_charges(time, ref, fb, held, 2 * 0.3986 - vctrl, capacitance, 0.7)
    assert abs(alone[0] - pumped) > 0.05 * abs(pumped) and abs(swapped[0] - pumped) > 0.1 * abs(pumped)


def test_cycle_charges_needs_feedback_whole_cycles_vctrl_and_a_capacitance():
    time, ref, fb, current = pins_and_current(-7e-12, 0.3e-15)
    flat = np.full_like(time, 0.3986)
    with pytest.raises(ValueError):
        lock_point.cycle_charges(time, ref, np.zeros_like(fb), current, flat, 1.1e-12, 0.7)
    short = time < 6e-9
    with pytest.raises(ValueError):
        lock_point.cycle_charges(time[short], ref[short], fb[short], current[short], flat[short], 1.1e-12, 0.7)
    with pytest.raises(ValueError):
        lock_point.cycle_charges(time, ref, fb, current, flat[:-1], 1.1e-12, 0.7)
    for capacitance in (0.0, -1.1e-12, np.nan):
        with pytest.raises(ValueError):
            lock_point.cycle_charges(time, ref, fb, current, flat, capacitance, 0.7)


def test_capacitance_on_vctrl_follows_the_corner():
    point = lock_point.find_corner("tt")
    assert lock_point.vctrl_capacitance(point) == pytest.approx(1.1e-12 * point.cscale + point.cwire)


def test_brackets_lie_either_side_of_the_target_and_follow_the_divider():
    # the error is zero at the origin plus the divider's delay and falls one for one as the delay grows
    early, late = lock_point.bracket_delays(2e-12, 50e-12, origin=1.021e-9, spread=8e-12)
    assert early == pytest.approx(1.071e-9 + 6e-12, abs=1e-18)
    assert late == pytest.approx(1.071e-9 - 10e-12, abs=1e-18)
    # a later target moves both delays earlier, a longer divider delay both later
    assert lock_point.bracket_delays(-2e-12, 50e-12)[0] > lock_point.bracket_delays(2e-12, 50e-12)[0]
    assert lock_point.bracket_delays(2e-12, 60e-12)[1] == pytest.approx(
        lock_point.bracket_delays(2e-12, 50e-12)[1] + 10e-12, abs=1e-18)


@pytest.mark.parametrize("target, divider", [(np.nan, 50e-12), (2e-12, np.nan), (2e-12, -5e-12), (2e-12, 2e-9)])
def test_brackets_refuse_bad_input(target, divider):
    with pytest.raises(ValueError):
        lock_point.bracket_delays(target, divider)


def test_halving_move_of_one_delay():
    slope = 17.7e-6
    # at the full step the delay's error of -6 ps with 0.1593 fC implies a lock point at -15 ps
    full = (-6e-12, slope * 9e-12)
    assert lock_point.implied_point(*full, slope) == pytest.approx(-15e-12, abs=1e-17)
    # at half the step its charge is 0.3 ps of pump current more: the point moves 0.3 ps earlier
    half = (-6e-12, slope * 9.3e-12)
    assert lock_point.halving_move(full, half, slope) == pytest.approx(0.3e-12, abs=1e-17)
    assert lock_point.halving_move(half, full, slope) == pytest.approx(0.3e-12, abs=1e-17)
    # a move of the error alone counts as well
    assert lock_point.halving_move(full, (-5.9e-12, full[1]), slope) == pytest.approx(0.1e-12, abs=1e-17)
    with pytest.raises(ValueError):
        lock_point.halving_move(full, (np.nan, 0.0), slope)
    with pytest.raises(ValueError):
        lock_point.implied_point(-6e-12, 1e-16, -slope)


def test_value_at_the_lock_point_along_its_line():
    assert lock_point.at_point([-10e-12, 6e-12], [0.398, 0.402], 2e-12) == pytest.approx(0.401)
    assert lock_point.at_point([6e-12, -10e-12], [0.402, 0.398], 2e-12) == pytest.approx(0.401)
    with pytest.raises(ValueError):
        lock_point.at_point([1e-12, 1.5e-12], [0.4, 0.41], 1e-12)
    with pytest.raises(ValueError):
        lock_point.at_point([1e-12], [0.4], 1e-12)


def test_deck_sets_every_parameter():
    point = lock_point.find_corner("tt")
    text = lock_point.deck(point, 0.39863, 9, 36, [3.9e-3, -1.1e-3], 1.0715e-9, 0.0075, 8e-12)
    assert ".param level=0.398630\n" in text and ".param delay=1.071500e-09\n" in text
    assert ".param c0=1 c1=0 c2=0 c3=1 c4=0\n" in text
    # code 36 is 100100, least significant bit first
    assert ".param d0=0 d1=0 d2=1 d3=0 d4=0 d5=1\n" in text
    # a line through the ring's current has no square term
    assert ".param ring0=-1.100000000e-03 ring1=3.900000000e-03 ring2=0.000000000e+00\n" in text
    assert "set largest = 8.0000e-12\n" in text
    for block in ("pfd", "cp", "lf", "dac", "tsense", "cmp", "reg", "div"):
        assert f"blocks/{block}.sp" in text
    # the comparator sees vctrl through the temperature sensor's select, held low
    assert "\nXtsense vctrl 0 vdd vref cmp_inp vdd 0 tsense\nXcmp cmp_inp tap " in text
    # the integrating node is held, not VCTRL
    assert "\nVhold vc1 0 {level}\n" in text and "Vvctrl" not in text
    # the comparator's latch is pulled to a decision after the operating point, not in it
    assert "\nIdecision decision 0 pwl(0 0 5p 5u 25p 5u 30p 0)\n" in text


def test_run_holds_the_averaged_cycles_at_the_latest_delay():
    # the reference's first edge comes a period after the delay, and the last averaged cycle ends half a period
    # after its own edge
    end = float(re.search(r"(?m)^tran 1p (\S+)n ", lock_point.DECK.read_text())[1]) * 1e-9
    latest = max(lock_point.bracket_delays(-30e-12, 60e-12))
    last = latest + lock_point.PERIOD * (lock_point.FIRST_CYCLE + 2) + lock_point.PERIOD / 2
    assert last < end < last + lock_point.PERIOD


def test_deck_refuses_a_bad_ring_current_and_a_missing_parameter(tmp_path, monkeypatch):
    point = lock_point.find_corner("tt")
    for current in ([1e-3], [1e-3, np.nan], [1.0, 2.0, 3.0, 4.0]):
        with pytest.raises(ValueError):
            lock_point.deck(point, 0.4, 9, 36, current, 1.07e-9, 0.0075, 8e-12)
    copy = tmp_path / "lock_point.sp"
    copy.write_text(lock_point.DECK.read_text().replace(".param d0=0 d1=0 d2=1 d3=0 d4=0 d5=1\n", ""))
    monkeypatch.setattr(lock_point, "DECK", copy)
    with pytest.raises(lock_point.ngspice.SimulationError):
        lock_point.deck(point, 0.4, 9, 36, [3.9e-3, -1.1e-3], 1.07e-9, 0.0075, 8e-12)


def test_cycle_mean_over_the_whole_cycles():
    time, ref, fb, current = pins_and_current(-7e-12, 0.3e-15)
    level = np.where(time < 2.5e-9, 0.30, 0.40)
    assert lock_point.cycle_mean(time, ref, fb, level, 0.7) == pytest.approx(0.40, abs=1e-4)
    with pytest.raises(ValueError):
        lock_point.cycle_mean(time, ref, fb, level[:-1], 0.7)


@pytest.mark.parametrize("delays, nearest", [((1.080e-9, 1.056e-9), 0), ((1.056e-9, 1.080e-9), 1)])
def test_balance_halves_the_step_of_the_delay_nearest_the_point(monkeypatch, delays, nearest):
    slope, found_point = 18.5e-6, 2.6e-12
    runs = []

    def delay_run(point, simulations, level, code, dac_code, current, lead, delay, step, name):
        runs.append((delay, step))
        error = 1.0715e-9 - delay
        # the half step's charge is 0.05 ps of pump current more
        charge = slope * (error - found_point + (0.05e-12 if step < 8e-12 else 0.0))
        return error, charge, 0.3986 + error, 0.3973 + error

    monkeypatch.setattr(lock_point, "delay_run", delay_run)
    result = lock_point.balance(None, None, 0.3986, 9, 36, [3.7e-3, -1e-3], 0.0074, delays, 8e-12)
    assert result["point"] == pytest.approx(found_point, abs=1e-17)
    assert result["move"] == pytest.approx(0.05e-12, abs=1e-17) and result["converged"] and result["inside"]
    # the later delay puts the error at -8.5 ps, nearer the point than the earlier one's +15.5 ps
    assert runs[-1] == (delays[nearest], 4e-12)
    assert result["vctrl"] == pytest.approx(0.3986 + found_point, abs=1e-15)


class Sentinel(Exception):
    pass


@pytest.mark.parametrize("message, repeated", [
    ("doAnalyses: TRAN:  Timestep too small; trouble with node \"ibias\"", True), ("Error: unknown subckt", False),
])
def test_a_stopped_delay_goes_again_damped_at_its_own_step(tmp_path, monkeypatch, message, repeated):
    decks = []

    class Simulations:
        def __init__(self, folder):
            self.folder = tmp_path

        def run(self, deck, name):
            decks.append(deck)
            if len(decks) == 1:
                (tmp_path / f"{name}.log").write_text(message)
                raise lock_point.ngspice.SimulationError("stopped")
            return ""

    def columns(path, names):
        raise Sentinel

    monkeypatch.setattr(lock_point.loop, "Simulations", Simulations)
    monkeypatch.setattr(lock_point.ngspice, "read_columns", columns)
    simulations = Simulations(tmp_path)
    with pytest.raises(Sentinel if repeated else lock_point.ngspice.SimulationError):
        lock_point.delay_run(lock_point.find_corner("tt"), simulations, 0.3986, 9, 36, [3.7e-3, -1e-3], 0.0074,
                             1.07e-9, 8e-12, "delay")
    assert len(decks) == (2 if repeated else 1)
    if repeated:
        assert ".options method=trap xmu=0.45 chgtol=1e-18" in decks[1]
        assert "set largest = 8.0000e-12" in decks[1]
