import math
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from benches import reg as bench
from coctile import ngspice, regmeasure
from coctile.regmeasure import MeasurementError

CASES = Path(__file__).parent / "cases"


def first_order(corner_hz, start=10e-9, stop=60e-9, step=2e-12, amplitude=1.0):
    time = np.arange(0, stop, step)
    tau = 1 / (2 * np.pi * corner_hz)
    stimulus = np.where(time >= start, amplitude, 0.0)
    response = np.where(time >= start, amplitude * (1 - np.exp(-(time - start) / tau)), 0.0)
    return time, stimulus, response


def second_order(natural_hz, damping, start=10e-9, stop=60e-9, step=2e-12):
    omega = 2 * np.pi * natural_hz
    system = signal.lti([omega**2], [1, 2 * damping * omega, omega**2])
    time = np.arange(0, stop, step)
    _, shape = signal.step(system, T=time[time >= start] - start)
    response = np.concatenate([np.zeros(np.sum(time < start)), shape])
    return time, np.where(time >= start, 1.0, 0.0), response


# tracking error

def test_tracking_error_is_vreg_minus_vctrl():
    error = regmeasure.tracking_error([0.325, 0.388], [0.32, 0.39])
    assert error == pytest.approx([0.005, -0.002])


def test_worst_keeps_the_sign_of_the_largest_error_in_both_orders():
    assert regmeasure.worst([-0.003, 0.002]) == (pytest.approx(-0.003), 0)
    assert regmeasure.worst([0.002, -0.003]) == (pytest.approx(-0.003), 1)
    assert regmeasure.worst([0.001, 0.005])[0] == pytest.approx(0.005)
    assert regmeasure.worst([0.005, 0.001])[0] == pytest.approx(0.005)


def test_tracking_refuses_missing_or_garbled_points():
    with pytest.raises(MeasurementError):
        regmeasure.tracking_error([0.32, 0.35], [0.32])
    with pytest.raises(MeasurementError):
        regmeasure.tracking_error([0.32, math.nan], [0.32, 0.35])
    with pytest.raises(MeasurementError):
        regmeasure.worst([])


# step response

def test_rise_time_of_a_first_order_step():
    time, _, response = first_order(100e6)
    rise, overshoot = regmeasure.step_response(time, response, 10e-9)
    assert rise == pytest.approx(math.log(9) / (2 * np.pi * 100e6), rel=0.01)
    assert overshoot == pytest.approx(0, abs=1e-6)


def test_falling_step_gives_the_same_rise_time():
    time, _, response = first_order(100e6)
    rising, _ = regmeasure.step_response(time, 0.39 + 0.005 * response, 10e-9)
    falling, _ = regmeasure.step_response(time, 0.39 - 0.005 * response, 10e-9)
    assert falling == pytest.approx(rising, rel=1e-6)


def test_overshoot_of_an_underdamped_step():
    time, _, response = second_order(200e6, 0.5)
    _, overshoot = regmeasure.step_response(time, response, 10e-9)
    assert overshoot == pytest.approx(100 * math.exp(-math.pi * 0.5 / math.sqrt(1 - 0.25)), rel=0.01)


def test_step_response_refuses_a_flat_or_short_record():
    time = np.linspace(0, 50e-9, 100)
    with pytest.raises(MeasurementError):
        regmeasure.step_response(time, np.full(100, 0.39), 10e-9)
    with pytest.raises(MeasurementError):
        regmeasure.step_response(time[:4], np.arange(4.0), 10e-9)
    with pytest.raises(MeasurementError):
        regmeasure.step_response(time, np.linspace(0, 1, 100), -1.0)


# f-3dB

def test_f3db_from_a_first_order_step():
    time, stimulus, response = first_order(150e6, step=10e-12)
    assert regmeasure.f3db_from_step(time, stimulus, response) == pytest.approx(150e6, rel=0.01)


def test_f3db_from_a_butterworth_step_is_its_natural_frequency():
    time, stimulus, response = second_order(300e6, 1 / math.sqrt(2), step=5e-12)
    assert regmeasure.f3db_from_step(time, stimulus, response) == pytest.approx(300e6, rel=0.01)


def test_f3db_from_step_refuses_swapped_stimulus_and_response():
    time, stimulus, response = first_order(150e6, step=10e-12)
    with pytest.raises(MeasurementError):
        regmeasure.f3db_from_step(time, response, stimulus)


def test_f3db_from_step_refuses_no_step():
    time, stimulus, _ = first_order(150e6, step=10e-12)
    with pytest.raises(MeasurementError):
        regmeasure.f3db_from_step(time, stimulus, np.zeros_like(time))


def test_f3db_of_an_ac_response():
    frequency = np.geomspace(1e5, 1e10, 400)
    transfer = 1 / (1 + 1j * frequency / 80e6)
    assert regmeasure.f3db(frequency, transfer) == pytest.approx(80e6, rel=0.01)
    with pytest.raises(MeasurementError):
        regmeasure.f3db(frequency, np.ones_like(frequency))


# loop gain

def integrator_with_pole(unity_hz, margin_deg):
    frequency = np.geomspace(1e5, 1e11, 800)
    pole = unity_hz / math.tan(math.radians(90 - margin_deg))
    gain = unity_hz * math.sqrt(1 + (unity_hz / pole) ** 2)
    return frequency, gain / (1j * frequency * (1 + 1j * frequency / pole))


def test_phase_margin_of_exact_cases():
    for unity, margin in ((200e6, 45.0), (500e6, 60.0), (80e6, 75.0)):
        found_unity, found_margin = regmeasure.phase_margin(*integrator_with_pole(unity, margin))
        assert found_unity == pytest.approx(unity, rel=0.01)
        assert found_margin == pytest.approx(margin, abs=0.5)


def test_phase_margin_of_a_two_pole_loop_with_dc_gain():
    frequency = np.geomspace(1e3, 1e11, 800)
    loop = 1000 / ((1 + 1j * frequency / 1e6) * (1 + 1j * frequency / 1e9))
    unity, margin = regmeasure.phase_margin(frequency, loop)
    assert unity == pytest.approx(786e6, rel=0.01)
    assert margin == pytest.approx(180 - 90 - math.degrees(math.atan(786e6 / 1e9)), abs=0.5)


def test_phase_margin_refuses_a_wrong_sign_or_no_crossing():
    frequency, loop = integrator_with_pole(200e6, 60)
    with pytest.raises(MeasurementError):
        regmeasure.phase_margin(frequency, -loop)
    with pytest.raises(MeasurementError):
        regmeasure.phase_margin(frequency, loop / 1e6)
    with pytest.raises(MeasurementError):
        regmeasure.phase_margin(frequency[:100], loop[:100])
    with pytest.raises(MeasurementError):
        regmeasure.phase_margin(frequency, np.where(frequency > 1e9, math.nan, loop))


# ring cycles

def test_frequency_and_cycle_mean_of_a_sine():
    time = np.arange(0, 10e-9, 1e-12)
    wave = 0.2 + 0.2 * np.sin(2 * np.pi * 3e9 * time)
    assert regmeasure.frequency(time, wave, start=2e-9) == pytest.approx(3e9, rel=1e-4)
    edges = regmeasure.rising_crossings(time, wave, start=2e-9)
    assert regmeasure.cycle_mean(time, wave, edges) == pytest.approx(0.2, abs=1e-5)
    assert regmeasure.cycle_mean(time, 0.4 - wave + 0.1, edges) == pytest.approx(0.3, abs=1e-5)


def test_frequency_refuses_a_stopped_ring():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(MeasurementError):
        regmeasure.frequency(time, np.where(time > 5e-9, 0.4, 0.0))
    with pytest.raises(MeasurementError):
        regmeasure.cycle_mean(time, np.ones_like(time), [1e-9])


# open-loop copy for the loop-gain run

def test_open_loop_copy_moves_only_the_sensing_gate():
    copy = bench.open_loop_copy((CASES / "reg_sense_once.sp").read_text())
    lines = copy.splitlines()
    assert lines[0] == ".subckt reg_open vctrl vreg vbn en vdd vss sense"
    assert lines[1].split()[:4] == ["Nsense", "mirror", "sense", "tail"]
    assert lines[3].split()[:3] == ["Npass", "vreg", "drive"]
    assert lines[-1] == ".ends reg_open"


def test_open_loop_copy_refuses_two_sensing_gates_or_no_block():
    with pytest.raises(ngspice.SimulationError):
        bench.open_loop_copy((CASES / "reg_sense_twice.sp").read_text())
    with pytest.raises(ngspice.SimulationError):
        bench.open_loop_copy(".subckt nokit a b\n.ends nokit\n")


# wake

def test_settling_time_of_an_exponential():
    time = np.arange(0, 100e-9, 10e-12)
    rail = np.where(time >= 5e-9, 0.39 * (1 - np.exp(-(time - 5e-9) / 10e-9)), 0.0)
    expected = 10e-9 * math.log(0.39 / 1e-3)
    assert regmeasure.settling_time(time, rail, 0.39, 1e-3, 5e-9) == pytest.approx(expected, rel=0.01)
    falling = 0.39 - rail
    assert regmeasure.settling_time(time, falling, 0.0, 1e-3, 5e-9) == pytest.approx(expected, rel=0.01)


def test_settling_time_takes_the_last_excursion():
    time = np.arange(0, 100e-9, 1e-9)
    rail = np.full(time.size, 0.39)
    rail[20] = 0.40
    rail[60] = 0.38
    assert regmeasure.settling_time(time, rail, 0.39, 1e-3, 0.0) == pytest.approx(61e-9)


def test_settling_time_refuses_an_unsettled_record():
    time = np.arange(0, 100e-9, 1e-9)
    with pytest.raises(MeasurementError):
        regmeasure.settling_time(time, np.linspace(0, 0.39, time.size), 0.5, 1e-3, 0.0)
    with pytest.raises(MeasurementError):
        regmeasure.settling_time(time, np.full(time.size, 0.39), 0.39, 0.0, 0.0)
    with pytest.raises(MeasurementError):
        regmeasure.settling_time(time, np.full(time.size, 0.39), 0.39, 1e-3, 1.0)


# closed-loop poles

def two_pole_response(first, second, gain=0.99, points=40):
    frequency = np.logspace(6, np.log10(20e9), points * 4 + 1)
    return frequency, gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def test_two_poles_of_a_known_response():
    frequency, response = two_pole_response(120e6, 900e6)
    assert regmeasure.two_poles(frequency, response) == pytest.approx([120e6, 900e6], rel=0.01)


def test_two_poles_of_coincident_and_single_poles():
    frequency, response = two_pole_response(300e6, 300e6)
    assert regmeasure.two_poles(frequency, response) == pytest.approx([300e6, 300e6], rel=0.02)
    frequency, response = two_pole_response(80e6, 1e12)
    assert regmeasure.two_poles(frequency, response) == pytest.approx([80e6], rel=0.01)


def test_two_poles_come_out_lower_first_and_at_their_own_frequency():
    frequency, response = two_pole_response(2e9, 150e6)
    assert regmeasure.two_poles(frequency, response) == pytest.approx([150e6, 2e9], rel=0.01)
    frequency, doubled = two_pole_response(300e6, 4e9)
    assert regmeasure.two_poles(frequency, doubled)[0] == pytest.approx(2 * 150e6, rel=0.01)


def test_two_poles_below_a_limit_give_the_equivalent_pole():
    frequency, response = two_pole_response(120e6, 900e6)
    found = regmeasure.two_poles(frequency, response, limit=25e6)
    assert found == pytest.approx([1 / (1 / 120e6 + 1 / 900e6)], rel=0.01)
    frequency, response = two_pole_response(40e6, 80e6)
    assert regmeasure.two_poles(frequency, response, limit=25e6) == pytest.approx([40e6, 80e6], rel=0.01)


def test_two_poles_refuse_a_response_they_cannot_fit():
    frequency, response = two_pole_response(100e6, 1e9)
    with pytest.raises(MeasurementError):
        regmeasure.two_poles(frequency, response * (1 + 1j * frequency / 50e6))
    with pytest.raises(MeasurementError):
        regmeasure.two_poles(frequency[:5], response[:5])
    with pytest.raises(MeasurementError):
        regmeasure.two_poles(frequency, response, limit=1.1e6)
    garbled = response.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasurementError):
        regmeasure.two_poles(frequency, garbled)
    with pytest.raises(MeasurementError):
        regmeasure.two_poles(frequency[::-1], response[::-1])


def test_hreg_refuses_a_load_it_cannot_serve():
    from coctile.corners import corner
    with pytest.raises(ValueError):
        bench.hreg(corner("tt"), 0.0, 0.39)
    with pytest.raises(ValueError):
        bench.hreg(corner("tt"), 0.5e-3, 0.9)
