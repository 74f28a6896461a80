import math
from pathlib import Path

import numpy as np
import pytest

from coctile import noise

CASES = Path(__file__).parent / "cases" / "noise"
PERIOD = 333.3e-12


def edge_list(cycles, kicks, drift=0.0):
    """Rising edges of a ring with a slowly drifting period, each kick (time, shift) moving every later edge."""
    index = np.arange(cycles)
    edges = index * PERIOD + 0.5 * drift * index ** 2
    for time, shift in kicks:
        edges = edges + np.where(edges > time, shift, 0.0)
    return edges


# isf figures

def test_sine_isf_has_a_mean_square_of_one_half():
    grid = np.arange(noise.GRID) / noise.GRID
    isf = np.sin(2 * math.pi * grid)
    assert noise.rms(isf) ** 2 == pytest.approx(0.5, rel=1e-12)
    assert noise.dc(isf) == pytest.approx(0.0, abs=1e-12)


def test_sine_isf_from_scattered_kicks_keeps_its_mean_square():
    phases = np.sort(np.random.default_rng(3).uniform(0, 1, 40))
    _, isf = noise.resample(phases, np.sin(2 * math.pi * phases), 256)
    assert noise.rms(isf) ** 2 == pytest.approx(0.5, rel=0.03)


def test_resample_refuses_a_gap_of_a_quarter_cycle():
    with pytest.raises(ValueError, match="quarter"):
        noise.resample([0.0, 0.1, 0.2, 0.3], [1.0, 2.0, 3.0, 4.0])


def test_resample_refuses_mismatched_lengths():
    with pytest.raises(ValueError):
        noise.resample([0.0, 0.3, 0.6], [1.0, 2.0])


# kick extraction

def test_kick_shift_and_phase_come_back_from_a_synthetic_edge_list():
    kicks = [(10.25 * PERIOD, 0.8e-12), (14.6 * PERIOD, -0.5e-12), (18.9 * PERIOD, 0.3e-12)]
    edges = edge_list(30, kicks, drift=2e-15)
    phases, shifts = noise.kick_shifts(edges, [time for time, _ in kicks])
    assert shifts * 1e12 == pytest.approx([shift * 1e12 for _, shift in kicks], rel=0.01)
    assert phases == pytest.approx([0.25, 0.6, 0.9], abs=0.01)


def test_kick_shift_catches_a_factor_of_two_and_a_sign():
    edges = edge_list(30, [(10.25 * PERIOD, 0.8e-12)])
    _, shifts = noise.kick_shifts(edges, [10.25 * PERIOD])
    assert shifts[0] * 1e12 == pytest.approx(0.8, rel=0.01)
    assert not shifts[0] * 1e12 == pytest.approx(1.6, rel=0.1)
    assert not shifts[0] * 1e12 == pytest.approx(-0.8, rel=0.1)


def test_late_edges_are_a_phase_delay():
    assert noise.phase_shift(1e-12, PERIOD) == pytest.approx(-2 * math.pi * 1e-12 / PERIOD)
    assert noise.phase_shift(-1e-12, PERIOD) > 0


def test_kick_without_clean_periods_is_refused():
    edges = edge_list(30, [])
    with pytest.raises(ValueError, match="clean"):
        noise.kick_shifts(edges, [10.2 * PERIOD, 11.2 * PERIOD, 12.2 * PERIOD])


def test_kick_past_the_last_edge_is_refused():
    with pytest.raises(ValueError, match="outside"):
        noise.kick_shifts(edge_list(12, []), [11.5 * PERIOD])


def test_edges_out_of_order_are_refused():
    edges = edge_list(20, [])
    edges[5], edges[6] = edges[6], edges[5]
    with pytest.raises(ValueError, match="order"):
        noise.kick_shifts(edges, [8.3 * PERIOD])


# noise modulation

def test_half_cycle_nmf_on_a_sine_isf():
    grid = np.arange(noise.GRID) / noise.GRID
    isf = np.sin(2 * math.pi * grid)
    density = np.where(grid < 0.5, 4e-22, 0.0)
    effective, peak = noise.effective(isf, density)
    assert peak == pytest.approx(4e-22)
    assert noise.rms(effective) ** 2 == pytest.approx(0.25, rel=1e-9)
    assert noise.dc(effective) == pytest.approx(1 / math.pi, rel=0.01)


def test_nmf_in_the_other_half_turns_the_dc_over():
    grid = np.arange(noise.GRID) / noise.GRID
    isf = np.sin(2 * math.pi * grid)
    effective, _ = noise.effective(isf, np.where(grid < 0.5, 0.0, 4e-22))
    assert noise.dc(effective) == pytest.approx(-1 / math.pi, rel=0.01)


def test_nmf_refuses_a_noiseless_or_negative_density():
    with pytest.raises(ValueError):
        noise.modulation(np.zeros(8))
    with pytest.raises(ValueError):
        noise.modulation(np.array([1.0, -1.0, 1.0]))


def test_white_phase_noise_of_a_sine_sensitivity():
    grid = np.arange(noise.GRID) / noise.GRID
    sensitivity = 2e13 * np.sin(2 * math.pi * grid)
    found = noise.white_phase_noise(sensitivity, np.full(noise.GRID, 1e-22), 1e6)
    assert found == pytest.approx(0.5 * 4e26 * 1e-22 / (2 * math.pi * 1e6) ** 2, rel=1e-9)


def test_flicker_phase_noise_needs_a_dc_isf():
    grid = np.arange(noise.GRID) / noise.GRID
    odd = noise.flicker_phase_noise(np.sin(2 * math.pi * grid), np.full(noise.GRID, 1e-17), 1.0, 1e6)
    offset = noise.flicker_phase_noise(0.2 + np.sin(2 * math.pi * grid), np.full(noise.GRID, 1e-17), 1.0, 1e6)
    assert odd == pytest.approx(0.0, abs=1e-30)
    assert offset == pytest.approx(0.04 * 1e-17 / 1e6 / (2 * math.pi * 1e6) ** 2, rel=1e-9)


def test_fm_noise_of_a_rail():
    assert noise.fm_phase_noise(1e10, 1e-17, 1e6) == pytest.approx(1e20 * 1e-17 / 1e12)


def test_sampled_edges_give_a_flat_floor():
    # 0.1 ps on every edge of a 3.0 GHz clock
    assert noise.sampled_phase_noise(1e-13, 3e9, 3e9) == pytest.approx(2 * (2 * math.pi * 3e9 * 1e-13) ** 2 / 3e9)


def test_dbc_of_a_known_density():
    assert noise.dbc(2e-10) == pytest.approx(-100.0)
    assert noise.from_dbc(-100.0) == pytest.approx(2e-10)


# spectra and sources

def test_white_and_flicker_of_a_known_spectrum():
    frequency = np.logspace(3, 10, 15)
    white, coefficient, exponent = noise.white_and_flicker(frequency, 5e-23 + 2e-17 / frequency)
    assert white == pytest.approx(5e-23, rel=1e-3)
    assert coefficient == pytest.approx(2e-17, rel=0.02)
    assert exponent == pytest.approx(1.0, abs=0.02)


def test_source_psd_follows_a_power_law_beyond_its_ends():
    frequency = np.logspace(4, 8, 9)
    source = noise.Source("vco", frequency.tolist(), (1e4 / frequency ** 2).tolist())
    assert source.psd([1e3, 3e5, 1e9]) == pytest.approx(1e4 / np.array([1e3, 3e5, 1e9]) ** 2, rel=1e-9)


def test_source_of_an_unknown_kind_is_refused():
    with pytest.raises(ValueError, match="kind"):
        noise.Source("ring", [1e3, 1e4], [1.0, 1.0])


def test_reference_phase_noise_is_the_stated_clock():
    levels = noise.dbc(noise.reference_phase_noise(-140, -155, np.array([1e4, 1e8])))
    assert levels[0] == pytest.approx(-139.86, abs=0.01)
    assert levels[1] == pytest.approx(-155.0, abs=0.05)


# logs

def test_spectrum_lines_of_a_regulator_log():
    frequency, density = noise.spectrum_lines((CASES / "regulator.log").read_text(), "rail_noise")
    assert frequency[0] == pytest.approx(1e3)
    assert density[0] == pytest.approx(7.37785e-16)
    assert len(frequency) == 29


def test_log_without_the_figures_fails():
    with pytest.raises(ValueError, match="0 rail_noise points"):
        noise.spectrum_lines("coctile_run_complete\n", "rail_noise")


def test_garbled_spectrum_line_fails():
    with pytest.raises(ValueError, match="could not be read"):
        noise.spectrum_lines("rail_noise 1000 = 7.3E-16\nrail_noise 1e4 = nan\n", "rail_noise")


def test_device_spectra_of_a_ring_log():
    table = noise.device_spectra((CASES / "ring_phase.log").read_text(), ("p2",), ["nmain_n2p", "nlatch_p2p"])
    frequency, total, flicker = table[("p2", "nmain_n2p")]
    assert total[-1] == pytest.approx(4.61137e-23)
    assert flicker[0] * frequency[0] == pytest.approx(1.45966e-17)


def test_noise_output_missing_a_device_fails():
    text = "".join(line + "\n" for line in (CASES / "ring_phase.log").read_text().splitlines()
                   if "nlatch_p2p " not in line)
    with pytest.raises(ValueError, match="no device nlatch_p2p"):
        noise.device_spectra(text, ("p2",), ["nmain_n2p", "nlatch_p2p"])


def test_garbled_device_line_fails():
    with pytest.raises(ValueError, match="could not be read"):
        noise.device_spectra("device_noise p2 nmain_n2p 1000 =\n", ("p2",), ["nmain_n2p"])


# linearity

def sine_curve():
    grid = np.arange(noise.GRID) / noise.GRID
    return grid, 0.01 * np.sin(2 * math.pi * grid)


def test_linearity_of_pairs_that_double():
    grid, values = sine_curve()
    pairs = [(0.24, 0.01 * math.sin(2 * math.pi * 0.24), 0.25, 0.02), (0.74, -0.01 * math.sin(2 * math.pi * 0.26), 0.75, -0.02)]
    fitted, ratios = noise.linearity(pairs, (grid, values))
    assert fitted == pytest.approx(2.0, rel=0.01)
    assert ratios == pytest.approx([2.0, 2.0], rel=0.01)


def test_linearity_moves_the_single_shift_onto_the_double_phase():
    grid, values = sine_curve()
    # the single kick sits where the curve is 0.0095 and its double where it is 0.01
    pairs = [(0.2, 0.01 * math.sin(2 * math.pi * 0.2), 0.25, 0.02)]
    assert noise.linearity(pairs, (grid, values))[0] == pytest.approx(2.0, rel=0.005)


def test_linearity_weighs_strong_pairs_above_weak_ones():
    grid, values = sine_curve()
    # a weak pair that did not double barely moves the fitted ratio
    pairs = [(0.25, 0.01, 0.25, 0.02), (0.02, 0.01 * math.sin(2 * math.pi * 0.02), 0.02, 0.0)]
    fitted, ratios = noise.linearity(pairs, (grid, values))
    assert fitted == pytest.approx(2.0, rel=0.02)
    assert list(ratios) == pytest.approx([2.0])


def test_linearity_skips_weak_pairs_and_refuses_none():
    grid, values = sine_curve()
    pairs = [(0.49, 0.0006, 0.5, 0.0)]
    with pytest.raises(ValueError, match="of its peak"):
        noise.linearity(pairs, (grid, values))
