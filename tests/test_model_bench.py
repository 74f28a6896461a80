import numpy as np
import pytest

from benches import model as bench
from coctile import loopmodel as model


def parameters(**changes):
    values = dict(corner="tt", temp=25.0, fref=250e6, bands=[[14e9, (12 - band) * 250e6 - 14e9 * 0.39]
                                                             for band in range(8)],
                  icp_unit=2e-6, icp_mismatch=0.0, r1=2.5e3, c1=44e-12, c2=1.1e-12, hreg_poles_hz=[150e6],
                  dac_zero=0.32, dac_lsb=0.14 / 63, comparator_offset=0.0, release_delay=100e-12, pfd_reset=50e-12)
    values.update(changes)
    return model.Parameters(**values)


def tap(code):
    return 0.32 + code * 0.14 / 63


# the reading sits at tap(4) + 12 x I x 2.5 kohm x R scale, tap(4) = 0.3289 V

def test_reading_below_mid_window_takes_the_low_end():
    # 1.5 uA a code: 0.3739 V at nominal, 0.3829 V at R x 1.2
    assert bench.reading_sides([0.39, 1.5e-6, 1.5e-6], tap) == {0.32}


def test_reading_above_mid_window_takes_the_high_end():
    # 2.8 uA a code: 0.4129 V at nominal, 0.3961 V at R x 0.8
    assert bench.reading_sides([0.39, 2.8e-6, 2.8e-6], tap) == {0.46}


def test_reading_either_side_takes_both_ends():
    # 2.0 uA a code: 0.3889 V at nominal
    assert bench.reading_sides([0.39, 2.0e-6, 2.0e-6], tap) == {0.32, 0.46}
    # 2.6 uA a code: 0.3913 V at R x 0.8, inside the spare of mid-window
    assert bench.reading_sides([0.39, 2.6e-6, 2.6e-6], tap) == {0.32, 0.46}
    assert bench.reading_sides([0.39, 2.6e-6, 2.6e-6], tap, rscales=(1.0, 1.2)) == {0.46}


def test_reading_without_current_fails():
    with pytest.raises(ValueError):
        bench.reading_sides([0.39, 0.0, 2.0e-6], tap)


def test_reading_from_the_sides_matches_the_whole_curve():
    whole = [[0.32, 1.40e-6, 1.45e-6], [0.39, 1.50e-6, 1.52e-6], [0.46, 1.70e-6, 1.60e-6]]
    sides = bench.reading_sides(whole[1], tap)
    kept = [row for row in whole if row[0] in sides or row[0] == 0.39]
    assert len(kept) == 2
    for rscale in bench.BOX:
        full = parameters(pump_curve=whole, r1=2.5e3 * rscale)
        short = parameters(pump_curve=kept, r1=2.5e3 * rscale)
        assert model.loop_gain_reading(short) == model.loop_gain_reading(full)


def test_between_ends_with_fewer_pump_levels_in_both_orders():
    cold = parameters(temp=-40.0, pump_curve=[[0.32, 1.0e-6, 1.1e-6], [0.39, 1.2e-6, 1.3e-6]])
    hot = parameters(temp=125.0, pump_curve=[[0.32, 2.0e-6, 2.1e-6], [0.39, 2.4e-6, 2.5e-6], [0.46, 2.8e-6, 2.6e-6]])
    for first, second in ((cold, hot), (hot, cold)):
        assert [row[0] for row in bench.between(first, second, 0.5).pump_curve] == [0.32, 0.39, 0.46]
        start, end = bench.between(first, second, 0.0), bench.between(first, second, 1.0)
        for level in (0.32, 0.36, 0.39, 0.43, 0.46):
            assert start.pump(10, level) == pytest.approx(first.pump(10, level))
            assert end.pump(10, level) == pytest.approx(second.pump(10, level))
    middle = bench.between(cold, hot, 0.5)
    # the cold end holds its mid-window current above 0.39 V
    assert middle.pump(1, 0.46) == pytest.approx(((1.2e-6 + 2.8e-6) / 2, (1.3e-6 + 2.6e-6) / 2))
    assert middle.pump(1, 0.32) == pytest.approx(((1.0e-6 + 2.0e-6) / 2, (1.1e-6 + 2.1e-6) / 2))


def test_between_ends_without_pump_curves():
    cold, hot = parameters(temp=-40.0), parameters(temp=125.0, icp_unit=3e-6)
    middle = bench.between(cold, hot, 0.25)
    assert middle.pump_curve == []
    assert middle.icp_unit == pytest.approx(2.25e-6)
    assert np.isclose(middle.temp, 1.25)
