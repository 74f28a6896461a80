import math
from pathlib import Path

import numpy as np
import pytest

from coctile import cpmeasure

CASES = Path(__file__).parent / "cases"


def steps():
    table = np.loadtxt(CASES / "cp_held_steps.txt")
    return table[:, 0], table[:, 1]


def test_held_current_of_each_plateau():
    time, current = steps()
    assert cpmeasure.held_current(time, current, 2e-9, 9e-9) == pytest.approx(3e-6, rel=1e-9)
    assert cpmeasure.held_current(time, current, 12e-9, 19e-9) == pytest.approx(-5e-6, rel=1e-9)


def test_held_current_averages_a_ramp_between_samples():
    time = np.array([0.0, 1.0, 2.0])
    current = np.array([0.0, 2.0, 4.0])
    assert cpmeasure.held_current(time, current, 0.5, 1.5) == pytest.approx(2.0)
    assert cpmeasure.held_current(time, current, 0.0, 2.0) == pytest.approx(2.0)


def test_held_current_refuses_bad_input():
    time, current = steps()
    with pytest.raises(cpmeasure.MeasurementError):
        cpmeasure.held_current(time, current, 9e-9, 2e-9)
    with pytest.raises(cpmeasure.MeasurementError):
        cpmeasure.held_current(time, current, 15e-9, 25e-9)
    with pytest.raises(cpmeasure.MeasurementError):
        cpmeasure.held_current(time, current[:-1], 2e-9, 9e-9)
    garbled = current.copy()
    garbled[50] = math.nan
    with pytest.raises(cpmeasure.MeasurementError):
        cpmeasure.held_current(time, garbled, 2e-9, 9e-9)
    with pytest.raises(cpmeasure.MeasurementError):
        cpmeasure.held_current([], [], 0, 1)


def test_deviation_sign_and_size():
    assert cpmeasure.deviation_pct(1.1e-6, 1.0e-6) == pytest.approx(10.0)
    assert cpmeasure.deviation_pct(0.95e-6, 1.0e-6) == pytest.approx(-5.0)
    assert cpmeasure.deviation_pct(-1.1e-6, -1.0e-6) == pytest.approx(10.0)
    with pytest.raises(cpmeasure.MeasurementError):
        cpmeasure.deviation_pct(1e-6, 0.0)
    with pytest.raises(cpmeasure.MeasurementError):
        cpmeasure.deviation_pct(math.nan, 1e-6)


def test_mismatch_sign_and_size():
    assert cpmeasure.mismatch_pct(21e-6, -19e-6) == pytest.approx(10.0)
    assert cpmeasure.mismatch_pct(19e-6, -21e-6) == pytest.approx(-10.0)
    assert cpmeasure.mismatch_pct(28e-6, -28e-6) == pytest.approx(0.0)


def test_mismatch_refuses_swapped_directions():
    with pytest.raises(cpmeasure.MeasurementError):
        cpmeasure.mismatch_pct(-20e-6, 20e-6)
    with pytest.raises(cpmeasure.MeasurementError):
        cpmeasure.mismatch_pct(20e-6, 20e-6)
    with pytest.raises(cpmeasure.MeasurementError):
        cpmeasure.mismatch_pct(math.nan, -20e-6)


def test_worst_keeps_sign_in_either_order():
    assert cpmeasure.worst({"a": 1.0, "b": -3.0, "c": 2.0}) == ("b", -3.0)
    assert cpmeasure.worst({"c": 2.0, "b": -3.0, "a": 1.0}) == ("b", -3.0)
    assert cpmeasure.worst({"a": -1.0, "b": 4.0}) == ("b", 4.0)
    assert cpmeasure.worst({"b": 4.0, "a": -1.0}) == ("b", 4.0)


def test_worst_refuses_empty_or_garbled():
    with pytest.raises(cpmeasure.MeasurementError):
        cpmeasure.worst({})
    with pytest.raises(cpmeasure.MeasurementError):
        cpmeasure.worst({"a": 1.0, "b": math.nan})


def test_net_charge_from_both_capacitors():
    charge = cpmeasure.net_charge(44e-12, 1.1e-12, 0.39, 0.391, 0.39, 0.392)
    assert charge == pytest.approx(44e-12 * 1e-3 + 1.1e-12 * 2e-3)
    assert cpmeasure.net_charge(44e-12, 1.1e-12, 0.391, 0.39, 0.39, 0.39) == pytest.approx(-44e-15)
    with pytest.raises(cpmeasure.MeasurementError):
        cpmeasure.net_charge(0.0, 1.1e-12, 0.39, 0.39, 0.39, 0.39)
    with pytest.raises(cpmeasure.MeasurementError):
        cpmeasure.net_charge(44e-12, 1.1e-12, math.nan, 0.39, 0.39, 0.39)


def test_ripple_of_a_known_sine():
    time = np.linspace(0, 4e-9, 4001)
    voltage = 0.39 + 1e-3 * np.sin(2 * np.pi * time / 4e-9)
    assert cpmeasure.ripple(time, voltage, 0, 4e-9) == pytest.approx(2e-3, rel=1e-4)
    assert cpmeasure.ripple(time, voltage, 0, 1e-9) == pytest.approx(1e-3, rel=1e-4)
    with pytest.raises(cpmeasure.MeasurementError):
        cpmeasure.ripple(time, voltage, 3e-9, 5e-9)
    with pytest.raises(cpmeasure.MeasurementError):
        cpmeasure.ripple(time[:10], voltage, 0, 1e-12)


def test_settle_time_of_a_decay():
    time = np.linspace(0, 100e-9, 10001)
    error = 0.2 * np.exp(-time / 10e-9)
    expected = 10e-9 * math.log(0.2 / 5e-3)
    assert cpmeasure.settle_time(time, error, 5e-3, 0, 100e-9) == pytest.approx(expected, abs=2e-11)
    assert cpmeasure.settle_time(time, -error, 5e-3, 0, 100e-9) == pytest.approx(expected, abs=2e-11)
    assert cpmeasure.settle_time(time, error, 0.5, 0, 100e-9) == 0.0


def test_settle_time_refuses_an_unsettled_run():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(cpmeasure.MeasurementError):
        cpmeasure.settle_time(time, np.full(101, 0.1), 5e-3, 0, 10e-9)
    with pytest.raises(cpmeasure.MeasurementError):
        cpmeasure.settle_time(time, np.zeros(101), 0.0, 0, 10e-9)
    with pytest.raises(cpmeasure.MeasurementError):
        cpmeasure.settle_time(time, np.zeros(100), 5e-3, 0, 10e-9)
