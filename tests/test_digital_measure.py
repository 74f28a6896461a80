import numpy as np
import pytest

from coctile import digitalmeasure as dm

VDD = 0.7


def square(rising, width, stop, step=1e-12, edge=10e-12):
    """A logic signal with linear edges, high for width after every rising time."""
    time = np.arange(0, stop, step)
    level = np.zeros_like(time)
    for start in rising:
        up = np.clip((time - start) / edge + 0.5, 0, 1)
        down = np.clip((time - start - width) / edge + 0.5, 0, 1)
        level = np.maximum(level, up - down)
    return time, VDD * level


def test_edges_at_mid_supply():
    time, signal = square([100e-12, 400e-12], 50e-12, 600e-12)
    assert dm.edges(time, signal, VDD) == pytest.approx([100e-12, 400e-12], abs=0.1e-12)
    assert dm.edges(time, signal, VDD, rising=False) == pytest.approx([150e-12, 450e-12], abs=0.1e-12)


def test_edges_reject_bad_supply():
    time, signal = square([100e-12], 50e-12, 300e-12)
    with pytest.raises(ValueError):
        dm.edges(time, signal, 0.0)
    with pytest.raises(ValueError):
        dm.edges(time, signal, float("nan"))


def test_pulses_width_and_order():
    time, signal = square([100e-12, 400e-12], 60e-12, 600e-12)
    found = dm.pulses(time, signal, VDD)
    assert [start for start, _ in found] == pytest.approx([100e-12, 400e-12], abs=0.1e-12)
    assert [width for _, width in found] == pytest.approx([60e-12, 60e-12], abs=0.1e-12)


def test_pulses_skip_unfinished_pulse():
    time, signal = square([100e-12, 500e-12], 200e-12, 600e-12)
    assert len(dm.pulses(time, signal, VDD)) == 1


def test_pulse_in_window():
    found = [(100e-12, 40e-12), (400e-12, 80e-12)]
    assert dm.pulse_in(found, 350e-12, 450e-12) == pytest.approx(80e-12)
    assert dm.pulse_in(found, 200e-12, 300e-12) == 0.0
    with pytest.raises(ValueError):
        dm.pulse_in(found, 0.0, 500e-12)


def test_cycles_between_counts_half_open():
    clock = np.arange(10, dtype=float)
    assert dm.cycles_between(clock, 0.0, 3.0) == 3
    assert dm.cycles_between(clock, 0.5, 3.5) == 3
    with pytest.raises(ValueError):
        dm.cycles_between(clock, 3.0, 3.0)


def test_counts_unequal_cycles():
    clock = (np.arange(40) + 0.5) * 1e-9
    output = np.array([2.6, 8.6, 15.6, 21.6]) * 1e-9
    assert dm.counts(clock, output) == [6, 7, 6]
    with pytest.raises(ValueError):
        dm.counts(clock, output[:1])


def test_delay_to_last_clock_edge():
    clock = np.arange(5) * 1e-9
    assert dm.delay_to(clock, 2.08e-9) == pytest.approx(80e-12)
    with pytest.raises(ValueError):
        dm.delay_to(clock, -1e-9)


def test_transitions_from_20_to_80_percent():
    time, signal = square([100e-12, 400e-12], 60e-12, 600e-12, edge=10e-12)
    assert dm.transitions(time, signal, VDD) == pytest.approx([6e-12, 6e-12], abs=0.01e-12)
    assert dm.transitions(time, signal, VDD, rising=False) == pytest.approx([6e-12, 6e-12], abs=0.01e-12)
    assert dm.transitions(time, signal, VDD, share=0.1) == pytest.approx([8e-12, 8e-12], abs=0.01e-12)


def test_transitions_of_unequal_edges_in_their_direction():
    time = np.arange(0, 400e-12, 0.5e-12)
    rise = np.clip((time - 100e-12) / 10e-12 + 0.5, 0, 1)
    fall = np.clip((time - 250e-12) / 30e-12 + 0.5, 0, 1)
    signal = VDD * (rise - fall)
    assert dm.transitions(time, signal, VDD) == pytest.approx([6e-12], abs=0.01e-12)
    assert dm.transitions(time, signal, VDD, rising=False) == pytest.approx([18e-12], abs=0.01e-12)


def test_transitions_refuse_a_cut_edge_or_a_bad_share():
    time, signal = square([0.0], 60e-12, 200e-12, edge=10e-12)
    # the first samples sit at mid-supply, so the rising edge has no start
    signal = np.where(time < 2e-12, VDD * 0.45, signal)
    with pytest.raises(ValueError):
        dm.transitions(time, signal, VDD)
    time, signal = square([100e-12], 60e-12, 300e-12)
    for share in (0.0, 0.5, float("nan")):
        with pytest.raises(ValueError):
            dm.transitions(time, signal, VDD, share=share)


def test_crossing_skew_picks_worst_direction():
    time, true_signal = square([100e-12], 200e-12, 500e-12)
    # complement late by 3 ps on one edge and 1 ps on the other, then the other way round
    for rise_late, fall_late in ((3e-12, 1e-12), (1e-12, 3e-12)):
        _, high = square([100e-12 + fall_late], 200e-12 - fall_late + rise_late, 500e-12)
        complement = VDD - high
        assert dm.crossing_skew(time, true_signal, complement, VDD) == pytest.approx(3e-12, abs=0.1e-12)


def test_crossing_skew_rejects_same_polarity():
    time, signal = square([100e-12], 200e-12, 500e-12)
    with pytest.raises(ValueError):
        dm.crossing_skew(time, signal, np.zeros_like(signal), VDD)


def test_release_count_and_delay():
    clock = (np.arange(30) + 0.5) * 1.0
    # release at 2.2, edge 0 at 2.5, output 0.1 after edge 12 at 14.5
    count, delay = dm.release_count(clock, [14.6, 26.6], 2.2)
    assert count == 12
    assert delay == pytest.approx(0.1)
    assert dm.release_count(clock, [15.6], 2.2)[0] == 13


def test_release_count_needs_edges_after_release():
    clock = (np.arange(30) + 0.5) * 1.0
    with pytest.raises(ValueError):
        dm.release_count(clock, [1.0], 2.2)
    with pytest.raises(ValueError):
        dm.release_count(clock, [2.4], 2.2)


def test_unexpected_cycles_allow_old_or_new_ratio():
    changes = [(0.0, 6), (10.0, 8)]
    edges = [1.0, 7.0, 13.0, 21.0]
    assert dm.unexpected_cycles(edges, [6, 6, 8], changes) == 0
    assert dm.unexpected_cycles(edges, [6, 8, 8], changes) == 0
    assert dm.unexpected_cycles(edges, [6, 7, 8], changes) == 1
    assert dm.unexpected_cycles(edges, [8, 6, 8], changes) == 1


def test_unexpected_cycles_reject_garbled_input():
    with pytest.raises(ValueError):
        dm.unexpected_cycles([1.0, 7.0], [6, 6], [(0.0, 6)])
    with pytest.raises(ValueError):
        dm.unexpected_cycles([1.0, 7.0], [6], [(2.0, 6)])


def test_release_place_late_and_early():
    # release at 2.2, output edge 12.4 periods later, or 11.6
    assert dm.release_place([1.0, 14.6, 26.6], 2.2, 1.0, 12) == pytest.approx(0.4)
    assert dm.release_place([13.8, 25.8], 2.2, 1.0, 12) == pytest.approx(-0.4)
    assert dm.release_place([7.5e-9], 1.0e-9, 0.5e-9, 12) == pytest.approx(1.0)


def test_release_place_rejects_bad_input():
    with pytest.raises(ValueError):
        dm.release_place([1.0, 2.0], 2.2, 1.0, 12)
    with pytest.raises(ValueError):
        dm.release_place([14.6], 2.2, 0.0, 12)
    with pytest.raises(ValueError):
        dm.release_place([14.6], 2.2, 1.0, 6.5)


def test_phase_after_the_last_clock_edge():
    clock = np.arange(10) * 1e-9
    assert dm.phase_after(clock, 3.25e-9, 1e-9) == pytest.approx(0.25)
    assert dm.phase_after(clock, 3.5e-9, 1e-9) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        dm.phase_after(clock, -0.5e-9, 1e-9)


def test_spread_in_either_order():
    assert dm.spread([0.1, -0.3, 0.4]) == pytest.approx(0.7)
    assert dm.spread([0.4, 0.1, -0.3]) == pytest.approx(0.7)
    with pytest.raises(ValueError):
        dm.spread([0.2])
    with pytest.raises(ValueError):
        dm.spread([0.2, float("nan")])
