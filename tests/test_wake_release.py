from pathlib import Path

import numpy as np
import pytest

from benches import wake, wake_release as bench
from coctile import loopmodel, ngspice, releasemeasure

CASES = Path(__file__).parent / "cases"
PERIOD = 4e-9
RELEASE = 73.03e-9


def reference_edges(count=24, release=RELEASE):
    return release + PERIOD * np.arange(-3, count)


def feedback_edges(errors, phase=20e-12, release=RELEASE):
    """Feedback edges whose first lies phase after the first reference edge past the release and whose periods
    are the reference period times one plus each error."""
    edges = [release + PERIOD + phase]
    for error in errors:
        edges.append(edges[-1] + PERIOD * (1 + error))
    return np.array(edges)


# cycles from the edges

def test_cycles_read_the_period_error_and_the_frequency_error_of_each_feedback_period():
    errors = [0.004, -0.002, 0.001, 0.0]
    found = releasemeasure.cycles(reference_edges(), feedback_edges(errors), RELEASE, PERIOD, 5)
    assert found[0].period is None and found[0].frequency_error is None
    for cycle, error in zip(found[1:], errors):
        assert cycle.period_error == pytest.approx(error, abs=1e-9)
        assert cycle.frequency_error == pytest.approx(1 / (1 + error) - 1, abs=1e-9)
    assert found[1].period == pytest.approx(PERIOD * 1.004, rel=1e-9)
    assert found[1].end == pytest.approx(2 * PERIOD + 20e-12 + 0.004 * PERIOD, rel=1e-9)


def test_cycles_read_twice_the_error_as_twice():
    once = releasemeasure.cycles(reference_edges(), feedback_edges([0.003] * 4), RELEASE, PERIOD, 5)
    twice = releasemeasure.cycles(reference_edges(), feedback_edges([0.006] * 4), RELEASE, PERIOD, 5)
    assert twice[2].period_error / once[2].period_error == pytest.approx(2, rel=1e-6)


def test_phase_error_is_the_feedback_edge_less_its_reference_edge():
    late = releasemeasure.cycles(reference_edges(), feedback_edges([0.0] * 3, phase=35e-12), RELEASE, PERIOD, 4)
    early = releasemeasure.cycles(reference_edges(), feedback_edges([0.0] * 3, phase=-35e-12), RELEASE, PERIOD, 4)
    assert [cycle.phase_error for cycle in late] == pytest.approx([35e-12] * 4, abs=1e-15)
    assert [cycle.phase_error for cycle in early] == pytest.approx([-35e-12] * 4, abs=1e-15)
    # a feedback period one percent long moves each later edge later by 40 ps
    slow = releasemeasure.cycles(reference_edges(), feedback_edges([0.01] * 3, phase=0.0), RELEASE, PERIOD, 4)
    assert [cycle.phase_error for cycle in slow] == pytest.approx([0, 40e-12, 80e-12, 120e-12], abs=1e-15)


def test_cycles_fail_on_too_few_feedback_edges():
    with pytest.raises(ValueError, match="rising edges after the release"):
        releasemeasure.cycles(reference_edges(), feedback_edges([0.0] * 3), RELEASE, PERIOD, 5)


def test_cycles_fail_on_edges_out_of_order_or_not_numbers():
    edges = feedback_edges([0.0] * 6)
    edges[[2, 3]] = edges[[3, 2]]
    with pytest.raises(ValueError, match="out of time order"):
        releasemeasure.cycles(reference_edges(), edges, RELEASE, PERIOD, 5)
    edges = feedback_edges([0.0] * 6)
    edges[4] = np.nan
    with pytest.raises(ValueError, match="not a list of numbers"):
        releasemeasure.cycles(reference_edges(), edges, RELEASE, PERIOD, 5)


def test_cycles_fail_on_a_reference_off_its_period_or_a_feedback_edge_a_period_away():
    reference = reference_edges()
    reference[6:] += 0.1e-9
    with pytest.raises(ValueError, match="not one period apart"):
        releasemeasure.cycles(reference, feedback_edges([0.0] * 6), RELEASE, PERIOD, 5)
    with pytest.raises(ValueError, match="from its reference edge"):
        releasemeasure.cycles(reference_edges(), feedback_edges([0.0] * 6, phase=4.2e-9), RELEASE, PERIOD, 5)


# the oscillator over each reference cycle

def test_ring_errors_give_the_mean_frequency_over_each_reference_cycle():
    frequency = 12 / PERIOD * 1.002
    edges = np.arange(RELEASE - 1e-9, RELEASE + 30e-9, 1 / frequency)
    found = releasemeasure.ring_errors(edges, RELEASE, PERIOD, 12, 5)
    assert found == pytest.approx([0.002] * 5, abs=1e-9)
    doubled = np.arange(RELEASE - 1e-9, RELEASE + 30e-9, 1 / (12 / PERIOD * 1.004))
    assert releasemeasure.ring_errors(doubled, RELEASE, PERIOD, 12, 5)[0] == pytest.approx(2 * found[0], rel=1e-6)


def test_ring_errors_fail_where_the_edges_do_not_cover_the_cycles():
    edges = np.arange(RELEASE - 1e-9, RELEASE + 10e-9, 1 / 3e9)
    with pytest.raises(ValueError, match="do not cover"):
        releasemeasure.ring_errors(edges, RELEASE, PERIOD, 12, 5)


# the model's rule on measured cycles

def test_settling_takes_the_end_of_the_last_cycle_outside_in_either_order():
    ends = [4e-9 * k for k in range(1, 7)]
    late = releasemeasure.settling([0.0, 0.0, 0.0, 0.0015, 0.0, 0.0], ends, 1e-3, 2)
    early = releasemeasure.settling([0.0015, 0.0, 0.0, 0.0, 0.0, 0.0], ends, 1e-3, 2)
    assert late.last_outside == pytest.approx(16e-9) and early.last_outside == pytest.approx(4e-9)
    assert late.outside == early.outside == 1
    assert releasemeasure.settling([-0.0011] + [0.0] * 5, ends, 1e-3, 2).last_outside == pytest.approx(4e-9)
    assert releasemeasure.settling([0.0009] + [0.0] * 5, ends, 1e-3, 2).outside == 0


def test_settling_for_good_needs_the_run_within_a_quarter_of_the_tolerance():
    ends = [4e-9 * k for k in range(1, 6)]
    found = releasemeasure.settling([None, 0.0002, 0.0003, 0.0002, 0.0001], ends, 1e-3, 3)
    assert found.last_outside == pytest.approx(4e-9)
    assert found.inside_quarter == 2 and not found.for_good
    assert releasemeasure.settling([None, 0.0003, 0.0002, 0.0002, 0.0001], ends, 1e-3, 3).for_good


def test_settling_fails_on_unequal_lists():
    with pytest.raises(ValueError):
        releasemeasure.settling([0.0, 0.0], [4e-9], 1e-3, 1)
    with pytest.raises(ValueError):
        releasemeasure.settling([], [], 1e-3, 1)


# the bench's reading of a record

def record(phase=20e-12, error=0.002, fall=True, stop=160e-9, step=2e-12, vdd=0.7):
    time = np.arange(0, stop, step)
    release = 1e-9 + 18 * PERIOD
    enable = release - 17 * PERIOD + 45e-12

    def clock(edges, width, rise=10e-12):
        signal = np.zeros_like(time)
        for edge in edges:
            signal += vdd * (np.clip((time - edge) / rise, 0, 1) - np.clip((time - edge - width) / rise, 0, 1))
        return signal

    reference = 1e-9 + PERIOD * np.arange(0, 40)
    fed = release + PERIOD + phase + PERIOD * (1 + error) * np.arange(0, 22)
    ring = np.arange(release - 10e-9, stop, PERIOD / 12 * (1 + error))
    return {
        "time": time, "ref": clock(reference, PERIOD / 2), "fb": clock(fed, PERIOD / 2),
        "reg_en": np.where(time > enable, vdd, 0.0),
        "preset": np.where((time > release + 45e-12) & fall, 0.0, vdd),
        "clkout": clock(ring, PERIOD / 24), "tap": np.full_like(time, 0.3644),
        "vctrl": np.full_like(time, 0.3650), "vc1": np.full_like(time, 0.3640),
        "vreg": np.full_like(time, 0.30), "vbn": np.full_like(time, 0.27),
    }, release


def test_analyse_reads_the_release_edge_the_cycles_and_the_state():
    columns, release = record()
    found = bench.analyse(columns, 0.7)
    # every clock crosses half the supply half its 10 ps rise after its edge
    assert found["release"] == pytest.approx(release + 5e-12, abs=1e-12)
    assert found["release"] - found["enable"] == pytest.approx(17 * PERIOD - 40e-12, abs=3e-12)
    assert len(found["cycles"]) == bench.CYCLES
    assert found["cycles"][5].period_error == pytest.approx(0.002, abs=2e-6)
    assert found["cycles"][0].phase_error == pytest.approx(20e-12, abs=3e-12)
    assert found["ring_errors"][3] == pytest.approx(1 / 1.002 - 1, abs=2e-6)
    assert found["vctrl"] - found["tap"] == pytest.approx(0.0006, abs=1e-9)


def test_analyse_fails_where_the_preset_never_falls_or_the_record_stops_short():
    columns, _ = record(fall=False)
    with pytest.raises(ValueError, match="preset fell 0 times"):
        bench.analyse(columns, 0.7)
    columns, _ = record(stop=120e-9)
    with pytest.raises(ValueError):
        bench.analyse(columns, 0.7)


def test_a_garbled_record_fails():
    with pytest.raises(ngspice.SimulationError):
        wake.read_record(CASES / "wake_garbled.txt", bench.SIGNALS)
    with pytest.raises(ngspice.SimulationError):
        wake.read_record(CASES / "no_such_record.txt", bench.SIGNALS)


# the model beside it

def test_model_wake_is_the_model_wake_from_the_release():
    path = CASES / "model" / "tt.json"
    parameters = loopmodel.Parameters.from_json(path)
    entry = loopmodel.calibrate(parameters, 12)
    cycles, after, _ = bench.model_wake(path, entry.band, entry.dac_code, entry.pump_code, 0.002, 0.001)
    seconds, reference = loopmodel.wake(parameters, entry, entry.dac_code, loopmodel.Release(0.002, 0.001), latency=0)
    assert after == pytest.approx(seconds - loopmodel.WAKE_CYCLES / parameters.fref)
    assert [cycle.frequency for cycle in cycles] == [cycle.frequency for cycle in reference[:bench.CYCLES + 1]]
    # a release above the tap starts the loop fast
    assert cycles[0].frequency > 12 * parameters.fref
