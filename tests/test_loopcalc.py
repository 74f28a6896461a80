import math

import pytest

from coctile.loopcalc import Loop, open_loop, phase_margin, pump_code, pump_current, regulator_response, \
    unity_gain_frequency

START = dict(icp=28e-6, r1=2.5e3, c1=44e-12, c2=1.1e-12, kvco=8e9, n=12)


def type_two(icp=28e-6, r1=2.5e3, c1=44e-12, kvco=8e9, n=12):
    """Crossover and margin of K (1 + s R1 C1) / (s^2 C1) with K = Icp Kvco / N, solved by hand."""
    k = icp * kvco / n
    tau = r1 * c1
    square = (k**2 * tau**2 + math.sqrt(k**4 * tau**4 + 4 * c1**2 * k**2)) / (2 * c1**2)
    crossing = math.sqrt(square)
    return crossing / (2 * math.pi), math.degrees(math.atan(crossing * tau))


def test_type_two_loop_matches_hand_solution():
    frequency, margin = type_two()
    loop = Loop(**{**START, "c2": 0.0}, tref=0.0)
    assert unity_gain_frequency(loop) == pytest.approx(frequency, rel=1e-6)
    assert phase_margin(loop) == pytest.approx(margin, abs=1e-3)


def test_type_two_loop_with_small_zero_time():
    frequency, margin = type_two(r1=100.0)
    loop = Loop(**{**START, "c2": 0.0, "r1": 100.0}, tref=0.0)
    assert unity_gain_frequency(loop) == pytest.approx(frequency, rel=1e-6)
    assert phase_margin(loop) == pytest.approx(margin, abs=1e-3)
    assert margin < 20


def test_starting_point_of_the_architecture():
    loop = Loop(**START, reg_f3db=100e6)
    assert 7.0e6 < unity_gain_frequency(loop) < 8.0e6
    assert phase_margin(loop) > 50


def test_architecture_table_worst_margin_at_minimum_regulator():
    margins, bandwidths = [], []
    nominal = unity_gain_frequency(Loop(**START, reg_f3db=70e6))
    for rscale in (0.8, 1.2):
        for cscale in (0.8, 1.2):
            for error in (0.9, 1.1):
                # calibration holds Icp R1 Kvco at 7.5 MHz within 10%
                icp = START["icp"] * 7.5e6 / nominal * error / rscale
                loop = Loop(**{**START, "icp": icp, "r1": START["r1"] * rscale, "c1": START["c1"] * cscale,
                               "c2": START["c2"] * cscale}, reg_f3db=70e6)
                margins.append(phase_margin(loop))
                bandwidths.append(unity_gain_frequency(loop))
    assert min(margins) == pytest.approx(54.8, abs=0.5)
    assert min(bandwidths) == pytest.approx(6.65e6, rel=0.02)
    assert max(bandwidths) == pytest.approx(8.44e6, rel=0.02)


def test_delay_takes_its_phase_away():
    without = Loop(**START, tref=0.0)
    with_delay = Loop(**START)
    crossing = unity_gain_frequency(without)
    assert unity_gain_frequency(with_delay) == pytest.approx(crossing, rel=1e-9)
    lost = math.degrees(2 * math.pi * crossing * with_delay.tref / 2)
    assert phase_margin(without) - phase_margin(with_delay) == pytest.approx(lost, abs=1e-3)


def test_doubled_pump_nearly_doubles_bandwidth():
    single = unity_gain_frequency(Loop(**START, tref=0.0))
    double = unity_gain_frequency(Loop(**{**START, "icp": 2 * START["icp"]}, tref=0.0))
    assert 1.9 < double / single < 2.1


def test_regulator_is_three_db_down_at_its_corner():
    for q in (0.5, 0.7071, 0.4):
        assert abs(regulator_response(2j * math.pi * 100e6, 100e6, q)) == pytest.approx(2**-0.5, rel=1e-9)
    assert abs(regulator_response(2j * math.pi * 1e3, 100e6)) == pytest.approx(1, rel=1e-6)


def test_open_loop_phase_sign():
    gain = open_loop(1e5, Loop(**START))
    assert gain.real < 0
    assert abs(gain) > 1


def test_pump_code_for_the_starting_point():
    assert pump_current(8e9, 2.5e3, 12) == pytest.approx(28.27e-6, rel=1e-3)
    assert pump_code(8e9, 2.5e3, 12) == 14
    assert pump_code(4e9, 2.5e3, 12) == 28
    assert pump_code(8e9, 2.5e3, 6) == 7
    assert pump_code(8e9, 3.0e3, 12) == 12


def test_pump_code_out_of_range_raises():
    with pytest.raises(ValueError):
        pump_code(1e9, 2.5e3, 12)
    with pytest.raises(ValueError):
        pump_code(200e9, 2.5e3, 6)


@pytest.mark.parametrize("field, value", [("icp", -28e-6), ("kvco", 0.0), ("r1", float("nan")), ("n", "12"),
                                          ("c2", -1e-12), ("reg_f3db", 0.0), ("c1", None)])
def test_garbled_loop_raises(field, value):
    with pytest.raises(ValueError):
        Loop(**{**START, field: value})


def test_garbled_pump_inputs_raise():
    with pytest.raises(ValueError):
        pump_code(float("inf"), 2.5e3, 12)
    with pytest.raises(ValueError):
        pump_current(8e9, -2.5e3, 12)


def test_loop_without_crossing_raises():
    with pytest.raises(ValueError):
        unity_gain_frequency(Loop(**{**START, "icp": 1e-30}))
