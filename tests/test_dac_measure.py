import numpy as np
import pytest

from coctile import dacmeasure

VDD = 0.7


def exponential_step(start=0.33, final=0.45, tau=8e-9, stop=300e-9, points=3001):
    time = np.linspace(0.0, stop, points)
    return time, final + (start - final) * np.exp(-time / tau)


# settling

def test_settling_error_of_an_exponential_matches_its_formula():
    time, signal = exponential_step()
    expected = (0.33 - 0.45) * np.exp(-60e-9 / 8e-9)
    assert dacmeasure.settling_error(time, signal, 60e-9, 300e-9) == pytest.approx(expected, rel=1e-3)


def test_settling_error_keeps_the_sign_of_the_direction():
    time, rising = exponential_step(0.33, 0.45)
    _, falling = exponential_step(0.45, 0.33)
    assert dacmeasure.settling_error(time, rising, 30e-9, 300e-9) < 0
    assert dacmeasure.settling_error(time, falling, 30e-9, 300e-9) > 0


def test_settling_error_needs_the_final_value_after_the_check():
    time, signal = exponential_step()
    with pytest.raises(ValueError):
        dacmeasure.settling_error(time, signal, 60e-9, 50e-9)


def test_value_outside_the_trace_raises():
    time, signal = exponential_step()
    with pytest.raises(ValueError):
        dacmeasure.value_at(time, signal, 400e-9)


def test_garbled_trace_raises():
    time, signal = exponential_step()
    signal[10] = np.nan
    with pytest.raises(ValueError):
        dacmeasure.value_at(time, signal, 60e-9)
    with pytest.raises(ValueError):
        dacmeasure.value_at(time[:5], signal[:4], 1e-10)


def test_largest_excursion_finds_the_peak_either_side():
    time = np.linspace(0, 10, 11)
    signal = np.full(11, 0.4)
    signal[3], signal[7] = 0.4005, 0.3988
    assert dacmeasure.largest_excursion(time, signal, 0, 10, 0.4) == pytest.approx(1.2e-3)
    signal[3], signal[7] = 0.3988, 0.4005
    assert dacmeasure.largest_excursion(time, signal, 0, 10, 0.4) == pytest.approx(1.2e-3)
    with pytest.raises(ValueError):
        dacmeasure.largest_excursion(time, signal, 5, 12, 0.4)


# inl and dnl

def test_ideal_ramp_has_no_inl_or_dnl():
    lsb, inl, dnl = dacmeasure.inl_dnl(0.32 + 0.14 / 63 * np.arange(64))
    assert lsb == pytest.approx(0.14 / 63)
    assert np.max(np.abs(inl)) < 1e-9 and np.max(np.abs(dnl)) < 1e-9


def test_one_wide_step_gives_its_dnl_and_inl():
    levels = np.arange(8, dtype=float)
    levels[4:] += 0.5
    lsb, inl, dnl = dacmeasure.inl_dnl(levels)
    assert lsb == pytest.approx(7.5 / 7)
    assert dnl[3] == pytest.approx(1.5 / lsb - 1)
    assert dnl[0] == pytest.approx(1 / lsb - 1)
    assert inl[0] == 0 and inl[-1] == pytest.approx(0)
    assert inl[4] == pytest.approx(4.5 / lsb - 4)


def test_falling_or_short_or_garbled_levels_raise():
    with pytest.raises(ValueError):
        dacmeasure.inl_dnl([0.46, 0.40, 0.32])
    with pytest.raises(ValueError):
        dacmeasure.inl_dnl([0.32, 0.46])
    with pytest.raises(ValueError):
        dacmeasure.inl_dnl([0.32, np.nan, 0.46])


# decisions

def test_decision_reads_either_output():
    assert dacmeasure.decision(0.69, 0.01, VDD) == 1
    assert dacmeasure.decision(0.01, 0.69, VDD) == -1


@pytest.mark.parametrize("outp, outn", [(0.69, 0.69), (0.01, 0.01), (0.35, 0.02), (np.nan, 0.0)])
def test_unresolved_decision_raises(outp, outn):
    with pytest.raises(ValueError):
        dacmeasure.decision(outp, outn, VDD)


def test_decisions_are_read_at_the_given_times():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    outp = np.array([0.7, 0.7, 0.0, 0.0])
    outn = VDD - outp
    assert dacmeasure.decisions_at(time, outp, outn, [0.5, 2.5], VDD) == [1, -1]


# threshold and cancellation

def test_threshold_is_the_midpoint_of_the_turn():
    inputs = np.arange(-5, 6) * 1e-3
    decisions = np.where(inputs > 2.2e-3, 1, -1)
    assert dacmeasure.threshold(inputs, decisions) == pytest.approx(2.5e-3)


def test_threshold_of_a_negative_offset():
    inputs = np.arange(-5, 6) * 1e-3
    decisions = np.where(inputs > -3.1e-3, 1, -1)
    assert dacmeasure.threshold(inputs, decisions) == pytest.approx(-3.5e-3)


@pytest.mark.parametrize("decisions", [[1, 1, -1, -1], [-1, 1, -1, 1], [-1, -1, -1, -1], [-1, 0, 1, 1]])
def test_threshold_needs_one_clean_turn_upward(decisions):
    with pytest.raises(ValueError):
        dacmeasure.threshold([0.0, 1.0, 2.0, 3.0], decisions)


def test_threshold_needs_a_rising_staircase():
    with pytest.raises(ValueError):
        dacmeasure.threshold([3.0, 2.0, 1.0, 0.0], [-1, -1, 1, 1])


def test_swapped_conversions_cancel_a_pure_offset():
    assert dacmeasure.cancelled_offset(-6e-3, 6e-3) == pytest.approx(0)
    assert dacmeasure.cancelled_offset(-6e-3, 7e-3) == pytest.approx(0.5e-3)
    assert dacmeasure.cancelled_offset(7e-3, -6e-3) == pytest.approx(0.5e-3)
    with pytest.raises(ValueError):
        dacmeasure.cancelled_offset(np.nan, 1e-3)


# clock to output

def test_clock_to_output_measures_from_the_rising_clock_edge():
    time = np.linspace(0, 8e-9, 8001)
    clock = np.where((time % 4e-9) >= 2e-9, VDD, 0.0)
    output = np.where(time >= 2.05e-9, VDD, 0.0) * (time < 6.03e-9)
    assert dacmeasure.clock_to_output(time, clock, output, VDD, 0.0) == pytest.approx(50e-12, abs=2e-12)
    assert dacmeasure.clock_to_output(time, clock, output, VDD, 3e-9) == pytest.approx(30e-12, abs=2e-12)


def test_clock_to_output_counts_from_the_rising_edge_not_the_falling_one():
    time = np.linspace(0, 8e-9, 8001)
    clock = np.where((time % 4e-9) >= 2e-9, VDD, 0.0)
    output = np.where(time >= 4.1e-9, VDD, 0.0)
    assert dacmeasure.clock_to_output(time, clock, output, VDD, 0.0) == pytest.approx(2.1e-9, abs=2e-12)


def test_clock_to_output_that_misses_its_cycle_raises():
    time = np.linspace(0, 8e-9, 8001)
    clock = np.where((time % 4e-9) >= 2e-9, VDD, 0.0)
    output = np.where(time >= 6.5e-9, VDD, 0.0)
    with pytest.raises(ValueError):
        dacmeasure.clock_to_output(time, clock, output, VDD, 0.0)


def test_clock_to_output_without_a_clock_edge_raises():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        dacmeasure.clock_to_output(time, np.zeros(11), np.zeros(11), VDD, 0.0)


# supply sweep

def sweep_log(levels, name="tap"):
    lines = ["Doing analysis at TEMP = 25.000000"]
    for supply, values in levels.items():
        lines += [f"{name}_mv {supply} {code} = {value * 1e3:.6g}" for code, value in enumerate(values)]
    return "\n".join(lines) + "\n"


def test_read_sweep_gives_every_code_at_every_supply():
    ramp = 0.32 + 0.14 / 63 * np.arange(64)
    log = sweep_log({"0.70": ramp, "0.665": ramp - 1e-4}) + "vc1_mv 0.70 0 = 1.0\n"
    table = dacmeasure.read_sweep(log, "tap", 64)
    assert sorted(table) == [0.665, 0.70]
    assert table[0.70] == pytest.approx(ramp, abs=1e-6)
    assert table[0.665][10] == pytest.approx(ramp[10] - 1e-4, abs=1e-6)


def test_read_sweep_rejects_a_missing_or_repeated_code():
    ramp = 0.32 + 0.14 / 63 * np.arange(64)
    log = sweep_log({"0.70": ramp})
    with pytest.raises(ValueError):
        dacmeasure.read_sweep(log.replace("tap_mv 0.70 17 ", "tap_mv 0.70 18 "), "tap", 64)
    with pytest.raises(ValueError):
        dacmeasure.read_sweep("\n".join(log.splitlines()[:-1]), "tap", 64)


def test_read_sweep_rejects_garbled_or_absent_lines():
    ramp = 0.32 + 0.14 / 63 * np.arange(64)
    log = sweep_log({"0.70": ramp})
    with pytest.raises(ValueError):
        dacmeasure.read_sweep(log.replace("tap_mv 0.70 5 = ", "tap_mv 0.70 5 = x"), "tap", 64)
    with pytest.raises(ValueError):
        dacmeasure.read_sweep(log.replace("tap_mv 0.70 5 = ", "tap_mv 0.70 5.5 = "), "tap", 64)
    with pytest.raises(ValueError):
        dacmeasure.read_sweep(log, "vc1", 64)


def test_supply_spread_finds_the_worst_code_and_supply_in_either_order():
    step = 0.14 / 63
    base = 0.32 + step * np.arange(64)
    low, high = base.copy(), base.copy()
    low[5] += 0.2 * step
    high[40] -= 0.3 * step
    assert dacmeasure.supply_spread({0.665: low, 0.70: base, 0.735: high}, 0.70, step) == \
        pytest.approx((0.3, 0.735, 40))
    low[5], high[40] = base[5] + 0.3 * step, base[40] - 0.2 * step
    assert dacmeasure.supply_spread({0.735: high, 0.70: base, 0.665: low}, 0.70, step) == \
        pytest.approx((0.3, 0.665, 5))
    assert dacmeasure.supply_spread({0.665: low, 0.70: base}, 0.70, step / 2)[0] == pytest.approx(0.6)


def test_supply_spread_needs_the_reference_and_another_supply():
    base = np.linspace(0.32, 0.46, 64)
    with pytest.raises(ValueError):
        dacmeasure.supply_spread({0.665: base, 0.735: base}, 0.70, 1e-3)
    with pytest.raises(ValueError):
        dacmeasure.supply_spread({0.70: base}, 0.70, 1e-3)
    with pytest.raises(ValueError):
        dacmeasure.supply_spread({0.70: base, 0.665: base[:10]}, 0.70, 1e-3)


# idle current

def test_idle_current_adds_both_nodes():
    assert dacmeasure.idle_current({"vctrl_current": 5e-9, "vc1_current": 31e-9}) == pytest.approx(36e-9)
    assert dacmeasure.idle_current({"vctrl_current": -1e-9, "vc1_current": 0.25e-9}) == pytest.approx(-0.75e-9)


def test_idle_current_needs_both_readings():
    with pytest.raises(ValueError):
        dacmeasure.idle_current({"vctrl_current": 5e-9})
    with pytest.raises(ValueError):
        dacmeasure.idle_current({"vctrl_current": float("nan"), "vc1_current": 0.0})


def test_phase_shift_of_a_known_current():
    # 36 nA for 4 ns is 144 aC, which 18 uA takes out in 8 ps of extra down pulse: feedback early
    assert dacmeasure.phase_shift([36e-9], 4e-9, 18e-6) == pytest.approx(-8e-12)
    assert dacmeasure.phase_shift([-9e-9], 4e-9, 18e-6) == pytest.approx(2e-12)


def test_phase_shift_takes_the_largest_current_in_either_order():
    assert dacmeasure.phase_shift([1e-9, -3e-9, 2e-9], 4e-9, 10e-6) == pytest.approx(1.2e-12)
    assert dacmeasure.phase_shift([2e-9, -3e-9, 1e-9][::-1], 4e-9, 10e-6) == pytest.approx(1.2e-12)
    assert dacmeasure.phase_shift([-1e-9, 3e-9], 4e-9, 10e-6) == pytest.approx(-1.2e-12)


def test_phase_shift_refuses_missing_or_bad_input():
    with pytest.raises(ValueError):
        dacmeasure.phase_shift([], 4e-9, 10e-6)
    with pytest.raises(ValueError):
        dacmeasure.phase_shift([1e-9, float("nan")], 4e-9, 10e-6)
    with pytest.raises(ValueError):
        dacmeasure.phase_shift([1e-9], 4e-9, 0.0)
