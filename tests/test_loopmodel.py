import json
import math
from dataclasses import asdict, replace

import numpy as np
import pytest
from scipy.linalg import expm

from coctile import loopmodel as model
from coctile.corners import ROOT

CASES = ROOT / "tests" / "cases" / "model"
KVCO = 14e9


def linear_bands(kvco=KVCO, level=0.39, fref=250e6):
    """Band b runs at (12 - b) x fref at the level with a slope of kvco, highest power first."""
    return [[kvco, (12 - band) * fref - kvco * level] for band in range(8)]


def parameters(**changes):
    values = dict(corner="tt", temp=25.0, fref=250e6, bands=linear_bands(), icp_unit=2e-6, icp_mismatch=0.0,
                  r1=2.5e3, c1=44e-12, c2=1.1e-12, hreg_poles_hz=[150e6, 400e6], dac_zero=0.32,
                  dac_lsb=0.14 / 63, comparator_offset=0.0, release_delay=100e-12, pfd_reset=50e-12)
    values.update(changes)
    return model.Parameters(**values)


# parameter files

def test_json_round_trip(tmp_path):
    original = parameters(pump_curve=[[0.32, 2.1e-6, 2.0e-6], [0.46, 1.9e-6, 2.0e-6]])
    original.to_json(tmp_path / "p.json")
    assert model.Parameters.from_json(tmp_path / "p.json") == original


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.Parameters.from_json(tmp_path / "none.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "p.json"
    parameters().to_json(path)
    path.write_text(path.read_text()[:-40])
    with pytest.raises(ValueError):
        model.Parameters.from_json(path)


@pytest.mark.parametrize("change", [
    lambda d: d.pop("r1"),
    lambda d: d.update(unknown=1.0),
    lambda d: d.update(bands=d["bands"][:7]),
    lambda d: d.update(c1="44p"),
    lambda d: d.update(icp_unit=-2e-6),
    lambda d: d.update(hreg_poles_hz=[0.0]),
    lambda d: d.update(bands=[None] * 8),
    lambda d: d.update(dac_lsb=float("nan")),
])
def test_broken_parameter_fails(tmp_path, change):
    data = asdict(parameters())
    change(data)
    path = tmp_path / "p.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        model.Parameters.from_json(path)


def test_committed_parameter_files_load():
    files = sorted(CASES.glob("*.json"))
    for path in files:
        loaded = model.Parameters.from_json(path)
        assert loaded.corner in path.stem


# open loop

def type_two(icp, r1, c1, kvco, n):
    """Crossover and margin of K (1 + s R1 C1) / (s^2 C1), K = Icp Kvco / N, solved by hand."""
    k = icp * kvco / n
    tau = r1 * c1
    square = (k**2 * tau**2 + math.sqrt(k**4 * tau**4 + 4 * c1**2 * k**2)) / (2 * c1**2)
    return math.sqrt(square) / (2 * math.pi), math.degrees(math.atan(math.sqrt(square) * tau))


def test_crossover_of_a_type_two_loop_matches_hand_solution():
    # no ripple capacitor, no regulator and no sampling delay
    p = parameters(c2=1e-24, hreg_poles_hz=[])
    bandwidth, margin = model.crossover(p, 12, 0, 14, delay=0.0)
    frequency, hand = type_two(28e-6, 2.5e3, 44e-12, KVCO, 12)
    assert bandwidth == pytest.approx(frequency, rel=1e-6)
    assert margin == pytest.approx(hand, abs=1e-3)


def test_delay_and_poles_take_their_phase():
    p = parameters()
    bandwidth, margin = model.crossover(p, 12, 0, 14)
    bare = parameters(c2=1e-24, hreg_poles_hz=[])
    _, hand = type_two(28e-6, 2.5e3, 44e-12, KVCO, 12)
    lost = (math.degrees(2 * math.pi * bandwidth / 250e6 / 2) + sum(math.degrees(math.atan(bandwidth / f))
            for f in (150e6, 400e6)) + math.degrees(math.atan(2 * math.pi * bandwidth * 2.5e3 * 44e-12 * 1.1e-12
                                                                / 45.1e-12)))
    reference, _ = model.crossover(bare, 12, 0, 14, delay=0.0)
    assert margin < hand - 10
    # the crossover moves a little, so the hand sum holds to a degree
    assert margin == pytest.approx(math.degrees(math.atan(2 * math.pi * bandwidth * 110e-9)) - lost, abs=1.0)
    assert bandwidth == pytest.approx(reference, rel=0.1)


def test_doubled_pump_code_nearly_doubles_the_bandwidth():
    p = parameters()
    single, _ = model.crossover(p, 12, 0, 8)
    double, _ = model.crossover(p, 12, 0, 16)
    assert 1.8 < double / single < 2.1


def test_local_gain_is_the_slope_at_the_lock_level():
    bands = linear_bands()
    bands[1] = [-20e9, bands[1][0] + 2 * 20e9 * 0.39, bands[1][1] - 20e9 * 0.39**2]
    p = parameters(bands=bands)
    assert model.lock_level(p, 1, 11 * 250e6) == pytest.approx(0.39, abs=1e-9)
    assert p.kvco(1, 0.39) == pytest.approx(KVCO, rel=1e-9)
    assert p.kvco(1, 0.42) == pytest.approx(KVCO - 2 * 20e9 * 0.03, rel=1e-9)


# pump-code rule

def test_pump_code_rule():
    assert model.pump_code(8e9, 5e-3, 12, 7.5e6) == 14
    assert model.pump_code(4e9, 5e-3, 12, 7.5e6) == 28
    assert model.pump_code(8e9, 5e-3, 6, 7.5e6) == 7
    assert model.pump_code(1e9, 5e-3, 12, 7.5e6) == 31
    assert model.pump_code(200e9, 5e-3, 6, 7.5e6) == 1


def test_pump_code_rounds_half_up():
    exact = 2 * math.pi * 7.5e6 * 12 / (8e9 * 5e-3)
    assert model.pump_code(8e9 * exact / 13.501, 5e-3, 12, 7.5e6) == 14
    assert model.pump_code(8e9 * exact / 13.499, 5e-3, 12, 7.5e6) == 13


@pytest.mark.parametrize("arguments", [(0.0, 5e-3, 12), (8e9, -5e-3, 12), (8e9, 5e-3, float("inf")),
                                       ("8e9", 5e-3, 12)])
def test_pump_code_refuses_garbled_inputs(arguments):
    with pytest.raises(ValueError):
        model.pump_code(*arguments)


def test_calibration_finds_the_band_and_code():
    p = parameters()
    entry = model.calibrate(p, 12)
    assert entry.band == 0
    assert entry.kvco == pytest.approx(KVCO, rel=0.02)
    # the SAR keeps the code below VCTRL in both conversions, so it reads up to one LSB low
    lsb = 0.14 / 63
    assert 0 <= 24e-6 * 2.5e3 - entry.icp_r1_per_code * 12 <= lsb * 1.001
    assert p.tap(entry.dac_code) <= 0.39 < p.tap(entry.dac_code) + lsb
    assert entry.pump_code == model.pump_code(entry.kvco, entry.icp_r1_per_code, 12)


def test_calibration_takes_the_band_nearest_mid_window():
    # at 2.75 GHz band 1 locks at 0.39 V and band 0 at 0.372 V, so band 1 wins; shifted, band 0 wins
    p = parameters()
    assert model.calibrate(p, 11).band == 1
    bands = linear_bands()
    bands[1][1] -= KVCO * 0.03
    assert model.calibrate(parameters(bands=bands), 11).band == 0


def test_calibration_asks_for_a_missing_band():
    bands = linear_bands()
    bands[4] = None
    with pytest.raises(model.MissingBand) as raised:
        model.calibrate(parameters(bands=bands), 12)
    assert raised.value.band == 4


def test_sar_capture_cancels_the_comparator_offset():
    lsb = 0.14 / 63
    level = 0.32 + 30.4 * lsb
    assert model.captured(parameters(), level) == 30
    assert model.captured(parameters(comparator_offset=0.3 * lsb), level) == 30
    assert model.sar(parameters(comparator_offset=0.7 * lsb), level) == 60
    assert model.sar(parameters(comparator_offset=0.3 * lsb), 0.32 + 30.8 * lsb) == 61


# propagation and the cycle loop

def test_propagator_matches_the_matrix_exponential():
    p = parameters()
    state = np.array([0.40, 0.39, 0.385, 0.38, 5.0])
    duration, current, offset, slope = 1.3e-9, 20e-6, 1e9, 1.4e10
    poles = [2 * math.pi * f for f in p.hreg_poles_hz]
    matrix = np.zeros((6, 6))
    matrix[0, :2] = [-1 / (p.r1 * p.c2), 1 / (p.r1 * p.c2)]
    matrix[1, :2] = [1 / (p.r1 * p.c1), -1 / (p.r1 * p.c1)]
    matrix[2, 2], matrix[2, 0] = -poles[0], poles[0]
    matrix[3, 3], matrix[3, 2] = -poles[1], poles[1]
    matrix[4, 3], matrix[4, 5], matrix[0, 5] = slope, offset, current / p.c2
    expected = (expm(matrix * duration) @ np.append(state, 1.0))[:5]
    assert model.Propagator(p).advance(state, duration, current, offset, slope) == pytest.approx(expected, rel=1e-9)


def test_fast_ring_gives_early_feedback_and_falling_vctrl():
    p = parameters(release_delay=0.0)
    loop = model.Loop(p, 12, 0, 0.40)
    first = loop.step(8)
    cycles = [loop.step(8) for _ in range(3)]
    assert first.frequency == pytest.approx(3e9 + KVCO * 0.01, rel=1e-4)
    # 140 MHz fast: each feedback period is 12 / 3.14 GHz, 178 ps short of the reference's
    assert cycles[0].phase_error == pytest.approx(-(4e-9 - 12 / (3e9 + KVCO * 0.01)), rel=0.02)
    assert cycles[1].phase_error < cycles[0].phase_error < 0
    assert cycles[-1].vctrl < 0.40


def test_slow_ring_gives_late_feedback_and_rising_vctrl():
    p = parameters(release_delay=0.0)
    loop = model.Loop(p, 12, 0, 0.38)
    cycles = [loop.step(8) for _ in range(4)]
    assert cycles[1].phase_error == pytest.approx(12 / (3e9 - KVCO * 0.01) - 4e-9, rel=0.02)
    assert cycles[1].phase_error > 0
    assert cycles[-1].vctrl > 0.38


def test_reset_holds_the_filter_and_counts_run():
    loop = model.Loop(parameters(), 12, 0, 0.40, vc1=0.40)
    cycles = [loop.step(8, released=False) for _ in range(5)]
    assert cycles[-1].vctrl == pytest.approx(0.40, abs=1e-12)
    assert cycles[-1].fb_edges == pytest.approx((3e9 + KVCO * 0.01) * 4e-9 / 12, rel=1e-6)
    assert all(cycle.phase_error == 0 for cycle in cycles)


def test_held_up_reads_icp_r1():
    loop = model.Loop(parameters(), 12, 0, 0.35)
    for _ in range(10):
        cycle = loop.hold_up(16, 0.35)
    assert cycle.vctrl - cycle.vc1 == pytest.approx(32e-6 * 2.5e3, rel=1e-3)


def test_static_offset_from_the_pump_mismatch():
    # a mismatch of +10% puts (Iup - Idn) t_reset of extra charge in every cycle, so the feedback settles early
    p = parameters(icp_mismatch=0.1, pfd_reset=60e-12, release_delay=0.0)
    loop = model.Loop(p, 12, 0, 0.39)
    cycles = [loop.step(8) for _ in range(400)]
    assert cycles[-1].phase_error == pytest.approx(-0.1 * 60e-12, rel=0.1)


# hops

def test_preset_at_the_level_relocks_at_the_release():
    lsb = 0.14 / 63
    p = parameters(release_delay=0.0, dac_zero=0.39 - 31 * lsb)
    entry = model.calibrate(p, 12)
    assert p.tap(31) == pytest.approx(0.39, abs=1e-12)
    seconds, _ = model.relock(p, entry, 31, latency=0)
    assert seconds <= (model.PRESET_CYCLES + 5) / 250e6
    waited, _ = model.relock(p, entry, 31)
    assert waited == pytest.approx(seconds + model.REQUEST_CYCLES * 4e-9, rel=1e-9)
    far, cycles = model.relock(p, entry, 58, latency=0)
    # code 58 is 60 mV or 28% fast, so the loop slips cycles before it pulls in
    assert cycles[model.PRESET_CYCLES].frequency == pytest.approx(3e9 + KVCO * 27 * lsb, rel=1e-3)
    assert far > seconds + 150e-9
    late, _ = model.relock(p, entry, 31, phase=150e-12, latency=0)
    assert seconds < late < far


def test_wake_from_a_settled_release_counts_the_request_and_the_wake_cycles():
    lsb = 0.14 / 63
    p = parameters(release_delay=0.0, dac_zero=0.39 - 31 * lsb)
    entry = model.calibrate(p, 12)
    seconds, cycles = model.wake(p, entry, 31)
    fixed = (model.WAKE_REQUEST_CYCLES + model.WAKE_CYCLES) / 250e6
    assert fixed == pytest.approx(76e-9)
    assert fixed <= seconds <= fixed + 5 / 250e6
    assert cycles[0].frequency == pytest.approx(3e9, rel=2e-4)


def test_wake_release_state_moves_the_first_cycle_and_slows_the_lock():
    lsb = 0.14 / 63
    p = parameters(release_delay=0.0, dac_zero=0.39 - 31 * lsb)
    entry = model.calibrate(p, 12)
    settled, _ = model.wake(p, entry, 31)
    # the rail follows VCTRL through the poles at 150 and 400 MHz, so the first cycle keeps their lag of a step
    lag = (1 / (2 * math.pi * 150e6) + 1 / (2 * math.pi * 400e6)) / 4e-9
    slow, cycles = model.wake(p, entry, 31, model.Release(ring=0.95))
    assert cycles[0].frequency == pytest.approx(3e9 - 0.05 * 3e9 * lag, rel=2e-3)
    assert slow > settled + 20e-9
    # VCTRL and vc1 left 10 mV high by the preset, with the rail following VCTRL
    high, cycles = model.wake(p, entry, 31, model.Release(vctrl=10e-3, vc1=10e-3))
    assert cycles[0].frequency == pytest.approx(3e9 + KVCO * 10e-3, rel=2e-3)
    assert high > settled + 200e-9
    low, cycles = model.wake(p, entry, 31, model.Release(vctrl=-10e-3, vc1=-10e-3))
    assert cycles[0].frequency == pytest.approx(3e9 - KVCO * 10e-3, rel=2e-3)
    # the ring's shortfall adds to the rail that follows VCTRL
    both, cycles = model.wake(p, entry, 31, model.Release(vctrl=10e-3, vc1=10e-3, ring=0.95))
    assert cycles[0].frequency == pytest.approx(3e9 + KVCO * 10e-3 - 0.05 * 3e9 * lag, rel=3e-3)
    twice, _ = model.wake(p, entry, 31, model.Release(vctrl=20e-3, vc1=20e-3))
    assert twice > high


def test_wake_release_refuses_a_garbled_state():
    for state in (dict(vctrl=float("nan")), dict(ring=0.0), dict(ring=-1.0), dict(vc1="1m")):
        with pytest.raises(ValueError):
            model.Release(**state)


def test_supply_share_moves_every_band():
    p = parameters()
    moved = model.supplied(p, 0.01)
    for band in range(8):
        assert moved.frequency(band, 0.39) == pytest.approx(1.01 * p.frequency(band, 0.39), rel=1e-12)
    assert model.supplied(p, -0.01).frequency(0, 0.39) == pytest.approx(0.99 * 3e9, rel=1e-12)
    with pytest.raises(ValueError):
        model.supplied(p, float("nan"))


def test_first_order_loop_closes_at_its_gain_without_peaking():
    f = np.logspace(3, 10, 2801)
    for gain in (5e6, 10e6):
        corner, peaking = model.transfer_figures(f, gain / (1j * f))
        assert corner == pytest.approx(gain, rel=1e-3)
        assert peaking == pytest.approx(0.0, abs=1e-6)


def test_second_order_loop_peaks_as_its_damping_says():
    # G = wn^2 / (s (s + 2 zeta wn)) closes to wn^2 / (s^2 + 2 zeta wn s + wn^2), which peaks by
    # 1 / (2 zeta sqrt(1 - zeta^2)) for zeta below 1 / sqrt(2) and falls 3 dB at wn sqrt(1 - 2 zeta^2 + sqrt(...))
    f = np.logspace(3, 10, 2801)
    wn = 2 * math.pi * 10e6
    for zeta in (0.3, 0.5):
        s = 2j * math.pi * f
        corner, peaking = model.transfer_figures(f, wn**2 / (s * (s + 2 * zeta * wn)))
        hand = 20 * math.log10(1 / (2 * zeta * math.sqrt(1 - zeta**2)))
        bandwidth = 10e6 * math.sqrt(1 - 2 * zeta**2 + math.sqrt(4 * zeta**4 - 4 * zeta**2 + 2))
        assert peaking == pytest.approx(hand, abs=0.02)
        assert corner == pytest.approx(bandwidth, rel=2e-3)


@pytest.mark.parametrize("f, g", [
    (np.logspace(3, 10, 50)[::-1], 1e6 / (1j * np.logspace(3, 10, 50)[::-1])),
    (np.logspace(3, 10, 50), np.full(50, np.nan)),
    (np.logspace(3, 10, 50), 1e6 / (1j * np.logspace(3, 10, 49))[:1].repeat(50)),
    (np.logspace(3, 5, 50), 1e9 / (1j * np.logspace(3, 5, 50))),
    (np.logspace(3, 10, 50), np.ones(50)),
])
def test_closed_loop_refuses_garbled_input(f, g):
    with pytest.raises(ValueError):
        model.transfer_figures(f, g)


def test_worst_is_found_in_both_orders():
    assert model.worst({(6, 7): 300e-9, (7, 6): 200e-9}) == ((6, 7), 300e-9)
    assert model.worst({(6, 7): 200e-9, (7, 6): 300e-9}) == ((7, 6), 300e-9)
    with pytest.raises(ValueError):
        model.worst({})
    with pytest.raises(ValueError):
        model.worst({(6, 7): float("nan")})


# jitter

def test_known_one_over_f_squared_profile_gives_its_jitter():
    level = 1e3  # S_phi = 1e3 / f^2 rad^2/Hz, -77 dBc/Hz at 1 MHz
    frequency = np.logspace(4, 8, 2001)
    seconds = model.integrate(frequency, level / frequency**2, 1e4, 1e8, 3e9)
    hand = math.sqrt(level * (1 / 1e4 - 1 / 1e8)) / (2 * math.pi * 3e9)
    assert seconds == pytest.approx(hand, rel=1e-3)
    assert model.integrate(frequency, 4 * level / frequency**2, 1e4, 1e8, 3e9) == pytest.approx(2 * hand, rel=1e-3)


@pytest.mark.parametrize("frequency, density", [
    (np.logspace(5, 8, 100), np.ones(100)),
    (np.logspace(4, 8, 100), -np.ones(100)),
    (np.logspace(4, 8, 100), np.ones(99)),
    (np.logspace(4, 8, 100)[::-1], np.ones(100)),
    (np.logspace(4, 8, 100), np.full(100, np.nan)),
])
def test_integration_refuses_garbled_input(frequency, density):
    with pytest.raises(ValueError):
        model.integrate(frequency, density, 1e4, 1e8, 3e9)


def test_filter_resistor_alone_against_hand_answer():
    # a loop far below the band (1 uA, big capacitor), no regulator and no ripple pole: above the
    # crossover S_phi = 4kTR1 (Kvco / f)^2, so the jitter from 20 to 100 MHz has a closed form
    p = parameters(c1=44e-9, c2=1e-20, hreg_poles_hz=[], icp_unit=1e-6)
    result = model.jitter(p, 12, 0, 1, {}, f1=2e7, f2=1e8)
    variance = 4 * model.BOLTZMANN * 298.15 * 2.5e3 * KVCO**2 * (1 / 2e7 - 1 / 1e8)
    hand = math.sqrt(variance) / (2 * math.pi * 3e9) * 1e12
    assert result["r1"] == pytest.approx(hand, rel=0.01)
    assert result["total"] == pytest.approx(hand, rel=0.01)


def test_vco_noise_is_high_passed_and_reference_low_passed():
    p = parameters()
    flat = model.Source("vco", lambda f: 1e3 / f**2)
    reference = model.Source("reference", lambda f: np.full_like(f, 1e-15))
    f = np.array([1e4, 1e8])
    noise = model.output_noise(p, 12, 0, 14, {"ring": flat, "reference": reference}, f)
    assert noise["ring"][0] < 1e-3 * 1e3 / 1e4**2
    assert noise["ring"][1] == pytest.approx(1e3 / 1e8**2, rel=0.2)
    assert noise["reference"][0] == pytest.approx(144e-15, rel=1e-3)
    assert noise["reference"][1] < 1e-2 * 144e-15


def test_sources_add_in_power():
    p = parameters()
    one = model.Source("vco", lambda f: 1e3 / f**2)
    result = model.jitter(p, 12, 0, 14, {"a": one, "b": one})
    assert result["total"] == pytest.approx(math.sqrt(2 * result["a"] ** 2 + result["r1"] ** 2), rel=1e-6)


def test_unknown_source_kind_fails():
    with pytest.raises(ValueError):
        model.jitter(parameters(), 12, 0, 14, {"x": model.Source("ring", lambda f: f)})


# bench functions

def rows(*values):
    return [dict(target=t, bw_min=low, bw_max=high, pm_min=margin) for t, low, high, margin in values]


def test_target_choice_takes_the_highest_that_holds_in_both_orders():
    from benches import model as bench
    table = rows((7.5e6, 6e6, 9e6, 58.0), (10e6, 8e6, 11.5e6, 54.0), (11e6, 9e6, 12.5e6, 55.0),
                 (9e6, 7e6, 10.5e6, 52.9), (10.5e6, 8.5e6, 11.9e6, 54.0))
    assert bench.choose(table)["target"] == 10e6
    assert bench.choose(table[::-1])["target"] == 10e6
    assert bench.choose(table, share=0.0)["target"] == 10.5e6
    with pytest.raises(ValueError):
        bench.choose(rows((5e6, 4.9e6, 7e6, 60.0), (12e6, 9e6, 14e6, 60.0)))


def test_overshoot_of_a_known_trajectory():
    from benches import model as bench
    assert bench.overshoot([-100e-12, -50e-12, 10e-12, 15e-12, 5e-12]) == pytest.approx(0.15)
    assert bench.overshoot([100e-12, 20e-12, -30e-12, -10e-12]) == pytest.approx(0.30)
    assert bench.overshoot([-100e-12, -50e-12, -1e-12]) == 0.0


def test_phase_step_in_the_model_starts_at_its_first_error():
    from benches import model as bench
    p = parameters()
    errors = bench.step_response(p, 12, 0, 8, 0.39, -250e-12, cycles=20)
    assert errors[0] == pytest.approx(-250e-12, abs=1e-13)
    assert errors[-1] > errors[0]


def test_level_moved_to_a_window_code():
    from benches import model as bench
    p = parameters()
    entry = model.calibrate(p, 12)
    moved = bench.at_code(p, entry, 58)
    assert model.lock_level(moved, entry.band, 3e9) == pytest.approx(p.tap(58), abs=1e-9)
    assert p.bands[entry.band] != moved.bands[entry.band]


def test_parameters_between_two_ends():
    from benches import model as bench
    cold, hot = parameters(temp=-40.0, icp_unit=1.6e-6), parameters(temp=125.0, icp_unit=2.4e-6)
    middle = bench.between(cold, hot, 0.5)
    assert middle.temp == pytest.approx(42.5)
    assert middle.icp_unit == pytest.approx(2.0e-6)
    assert bench.between(cold, hot, 0.0) == cold


def test_phase_pole_of_a_known_response():
    from benches import model as bench
    f = np.logspace(5, 9, 200)
    s = 2j * np.pi * f
    assert bench.phase_pole(f, 1 / (1 + s / (2 * np.pi * 300e6)))[0] == pytest.approx(300e6, rel=1e-3)
    # a pole at 80 MHz with a zero at 160 MHz lags like a lone pole at 160 MHz well below them
    doublet = (1 + s / (2 * np.pi * 160e6)) / (1 + s / (2 * np.pi * 80e6))
    assert bench.phase_pole(f, doublet, top=5e6)[0] == pytest.approx(160e6, rel=0.02)
    with pytest.raises(ValueError):
        bench.phase_pole(f, 2 / (1 + s / (2 * np.pi * 300e6)))
    with pytest.raises(ValueError):
        bench.phase_pole(f[::-1], 1 / (1 + s / (2 * np.pi * 300e6)))


def test_loop_gain_is_the_weaker_pump_side_in_both_orders():
    even = parameters()
    icp, _ = model.loop_values(even, 12, 0, 14)
    assert icp == pytest.approx(28e-6, rel=1e-9)
    for mismatch in (0.2, -0.2):
        p = parameters(icp_mismatch=mismatch)
        weaker, _ = model.loop_values(p, 12, 0, 14)
        assert weaker == pytest.approx(28e-6 * 0.9, rel=1e-9)
        bandwidth, _ = model.crossover(p, 12, 0, 14)
        assert bandwidth == pytest.approx(model.crossover(even, 12, 0, 14, icp=28e-6 * 0.9)[0], rel=1e-9)
        assert bandwidth < model.crossover(even, 12, 0, 14)[0]


# start from the ring's own frequency

def test_a_start_frequency_moves_the_band_by_a_constant():
    base = parameters()
    moved = model.started_at(base, 0, 0.39, 3.0078e9)
    assert moved.frequency(0, 0.39) == pytest.approx(3.0078e9, rel=1e-12)
    assert moved.frequency(0, 0.42) - base.frequency(0, 0.42) == pytest.approx(7.8e6, rel=1e-9)
    assert moved.kvco(0, 0.42) == pytest.approx(base.kvco(0, 0.42), rel=1e-12)
    slow = model.started_at(base, 0, 0.39, 2.9922e9)
    assert slow.frequency(0, 0.36) - base.frequency(0, 0.36) == pytest.approx(-7.8e6, rel=1e-9)
    # the other bands and the given parameters stay as they were
    assert moved.bands[1] == base.bands[1] and base.frequency(0, 0.39) == pytest.approx(3.0e9, rel=1e-12)


@pytest.mark.parametrize("band, frequency", [(0, 0.0), (0, -3e9), (0, float("nan")), (9, 3e9), (0, None)])
def test_a_missing_or_garbled_start_frequency_fails(band, frequency):
    with pytest.raises((ValueError, TypeError)):
        model.started_at(parameters(), band, 0.39, frequency)
