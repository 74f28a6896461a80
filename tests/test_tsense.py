import math
from pathlib import Path

import numpy as np
import pytest

from benches import dac
from benches import tsense as bench
from coctile import ngspice
from coctile.corners import corner

CASES = Path(__file__).parent / "cases" / "tsense"


def logged(name):
    return (CASES / name).read_text()


def fake_run(log, decks):
    def run(deck, folder, name="run"):
        decks.append(deck)
        return log, 0.07
    return run


# codes

def test_a_voltage_reads_as_a_continuous_dac_code():
    assert bench.as_code(dac.tap(0)) == pytest.approx(0.0, abs=1e-12)
    assert bench.as_code(dac.tap(63)) == pytest.approx(63.0)
    assert bench.as_code(0.39) == pytest.approx(31.5)
    # a code is 2.222 mV, so 1 mV above code 10 is 10.45 codes
    assert bench.as_code(dac.tap(10) + 1e-3) == pytest.approx(10.45)
    with pytest.raises(ValueError):
        bench.as_code(float("nan"))


# the reading's run

def test_reading_is_the_printed_output_as_a_code(monkeypatch):
    decks = []
    monkeypatch.setattr(ngspice, "timed_run", fake_run(logged("op.log"), decks))
    assert bench.reading(corner("tt", 125)) == pytest.approx(31.5)
    assert ".param supply=1 level=0.39\n" in decks[0]
    assert ".temp 125" in decks[0] and "blocks/tsense.sp" in decks[0]


def test_reading_at_another_supply_scales_the_corner_supply(monkeypatch):
    decks = []
    monkeypatch.setattr(ngspice, "timed_run", fake_run(logged("op.log"), decks))
    bench.reading(corner("tt"), 0.665)
    bench.reading(corner("ss"), 0.735)
    assert ".param supply=0.95 level=0.39\n" in decks[0]
    assert f".param supply={0.735 / 0.665:.9g} level=0.39\n" in decks[1]
    with pytest.raises(ValueError):
        bench.reading(corner("tt"), 7.0)


@pytest.mark.parametrize("name", ["op_garbled.log", "op_missing.log"])
def test_a_garbled_or_missing_figure_fails(monkeypatch, name):
    monkeypatch.setattr(ngspice, "timed_run", fake_run(logged(name), []))
    with pytest.raises(ngspice.SimulationError):
        bench.operating_point(corner("tt"))


def test_a_run_without_a_reading_fails(monkeypatch):
    monkeypatch.setattr(ngspice, "timed_run", fake_run("coctile_run_complete\n", []))
    with pytest.raises(ngspice.SimulationError):
        bench.reading(corner("tt"))


def test_a_failed_run_fails_the_reading(monkeypatch):
    def failed(deck, folder, name="run"):
        raise ngspice.SimulationError("ngspice exited with 1")
    monkeypatch.setattr(ngspice, "timed_run", failed)
    with pytest.raises(ngspice.SimulationError):
        bench.reading(corner("ff"))


def test_the_deck_sets_every_parameter_once(tmp_path):
    text = bench.compose(bench.DECK, corner("tt"), {"supply": 0.95, "level": 0.32})
    assert ".param supply=0.95 level=0.32\n" in text
    copy = tmp_path / "tsense.sp"
    copy.write_text(bench.DECK.read_text().replace(".param supply=1 level=0.39\n", ".param level=0.39\n"))
    with pytest.raises(ngspice.SimulationError):
        bench.compose(copy, corner("tt"), {"supply": 0.95, "level": 0.32})


def test_the_printed_figures_are_read_with_their_signs():
    figures = bench.printed(logged("op.log"))
    assert figures["supply_current_a"] == pytest.approx(1.63787e-6)
    assert figures["vctrl_leak_a"] == pytest.approx(-6.25278e-13)


# arithmetic

def test_slope_resolution_and_millivolts_a_kelvin():
    codes, millivolts, kelvin = bench.slope(10.0, 43.0)
    assert codes == pytest.approx(0.2)
    assert millivolts == pytest.approx(0.2 * 0.14 / 63 * 1e3)
    assert kelvin == pytest.approx(5.0)
    assert bench.slope(10.0, 43.0, 110.0)[0] == pytest.approx(0.3)
    with pytest.raises(ValueError):
        bench.slope(43.0, 10.0)
    with pytest.raises(ValueError):
        bench.slope(10.0, float("nan"))
    with pytest.raises(ValueError):
        bench.slope(10.0, 43.0, 0.0)


def test_spread_of_the_seeds():
    low, high, mean, sigma = bench.spread([40.0, 42.0, 41.0])
    assert (low, high, mean) == (40.0, 42.0, 41.0)
    assert sigma == pytest.approx(1.0)
    with pytest.raises(ValueError):
        bench.spread([41.0])
    with pytest.raises(ValueError):
        bench.spread([41.0, float("inf")])


def exponential(tau, final=30.0, initial=-140.0, start=100e-9, stop=8e-6, step=1e-9):
    time = np.arange(0, stop + step / 2, step)
    code = np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))
    return time, code


def test_settling_time_of_an_exponential_is_tau_ln_of_the_band():
    tau = 0.3e-6
    time, code = exponential(tau)
    settled, moment = bench.settling_time(time, code, 100e-9)
    assert settled == pytest.approx(30.0, abs=1e-6)
    assert moment == pytest.approx(tau * math.log(170 / 0.1), abs=2e-9)
    # twice the time constant takes twice as long, and a fall settles as a rise does
    assert bench.settling_time(*exponential(2 * tau), 100e-9)[1] == pytest.approx(2 * moment, rel=2e-3)
    assert bench.settling_time(*exponential(tau, final=-30.0, initial=140.0), 100e-9)[1] == pytest.approx(moment)


def test_settling_time_fails_where_the_run_has_not_settled_or_is_garbled():
    time, code = exponential(3e-6)
    with pytest.raises(ValueError):
        bench.settling_time(time, code, 100e-9)
    time, code = exponential(0.3e-6)
    code[500] = np.nan
    with pytest.raises(ValueError):
        bench.settling_time(time, code, 100e-9)
    with pytest.raises(ValueError):
        bench.settling_time(time[:2], code[:2], 0.0)
    with pytest.raises(ValueError):
        bench.settling_time(time, np.zeros_like(time), 7.9e-6)


# the read through the comparator

def test_expected_decisions_follow_the_tap_and_the_swap():
    assert bench.expected_decisions() == [1, 0, 1, 0, 1, 0, 0, 1, 0, 1, 0, 1]
    assert bench.expected_decisions(4) == [1, 0, 0, 1]
    with pytest.raises(ValueError):
        bench.expected_decisions(5)


def test_read_figures_give_inputs_and_decisions():
    inputs, decisions, found = bench.read_figures(logged("read.log"), 0.7)
    assert inputs[0] == pytest.approx(0.3812) and inputs[11] == pytest.approx(0.38109)
    assert decisions == bench.expected_decisions()
    assert found["vctrl_before_v"] == pytest.approx(0.46)
    middle = logged("read.log").replace("decision3_v = 0.004", "decision3_v = 0.35")
    assert bench.read_figures(middle, 0.7)[1][3] is None
    with pytest.raises(ngspice.SimulationError):
        bench.read_figures(logged("read.log").replace("decision11_v = 0.69\n", ""), 0.7)
