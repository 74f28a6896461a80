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


# wake

def wake_run(vctrl=0.0, vc1=0.0, ring=1.0, final=3.0, latched=False, startup=50.0):
    return dict(latched=latched, vctrl_release=0.39 + vctrl, vc1_release=0.39 + vc1, tap_final=0.39,
                f_release_ghz=final * ring, f_final_ghz=final, startup_ns=startup, bias_ns=10.0, rail_ns=20.0,
                ring_ns=startup, preset_vctrl_ns=30.0, preset_vc1_ns=40.0, dump_ns=45.0, vctrl_error_release_lsb=0.0,
                vc1_error_release_lsb=0.0, f_release_error_pct=(ring - 1) * 100, vctrl_start=0.2, vc1_start=0.2)


def test_release_takes_the_preset_error_and_the_supply_move():
    found = bench.releases({1.0: wake_run(), 0.95: wake_run(vctrl=2e-3, ring=0.98, final=2.97),
                            1.05: wake_run(vc1=-1e-3, final=3.03)})
    assert found[1.0] == (model.Release(), 0.0)
    release, share = found[0.95]
    assert release.vctrl == pytest.approx(2e-3) and release.vc1 == pytest.approx(0.0)
    assert release.ring == pytest.approx(0.98)
    assert share == pytest.approx(-0.01)
    release, share = found[1.05]
    assert release.vc1 == pytest.approx(-1e-3) and share == pytest.approx(0.01)


def test_a_latched_ring_gives_no_release():
    found = bench.releases({1.0: wake_run(), 0.95: wake_run(latched=True)})
    assert found[0.95] is None and found[1.0] is not None
    assert all(state is None for state in bench.releases({1.0: wake_run(latched=True), 0.95: wake_run()}).values())


def test_wake_worst_grows_with_the_preset_error_and_a_latch_fails():
    here = parameters(release_delay=0.0)
    ideal = bench.wakes(here, None, {1.0: (model.Release(), 0.0)})
    assert {key[0] for key in ideal} == {"same ratio"} and len(ideal) == len(model.RATIOS)
    fixed = (model.WAKE_REQUEST_CYCLES + model.WAKE_CYCLES) / 250e6
    assert all(fixed <= seconds < fixed + 100e-9 for seconds in ideal.values())
    off = bench.wakes(here, None, {1.0: (model.Release(vctrl=10e-3, vc1=10e-3), 0.0)})
    assert model.worst(off)[1] > model.worst(ideal)[1] + 100e-9
    latched = bench.wakes(here, None, {1.0: (model.Release(), 0.0), 0.95: None})
    assert latched[("latched", 0.95, 12, 12)] > 1.5e-6


def test_wake_after_the_other_end_corrects_each_target_by_the_capture():
    here = parameters(release_delay=0.0)
    # the other end's bands run 1% slow at every level, so its table sits higher and the capture finds drift
    other = model.supplied(parameters(release_delay=0.0, temp=-40.0), -0.01)
    found = bench.wakes(here, other, {1.0: (model.Release(), 0.0)})
    written = {key: value for key, value in found.items() if key[0].startswith("written")}
    assert len(written) + sum(key[0] == "stale" for key in found) == 42
    assert all(value > 0 for value in written.values())


def test_wake_report_prints_the_worst(capsys):
    here = parameters(release_delay=0.0)
    runs = {1.0: wake_run(startup=50.0), 0.95: wake_run(startup=70.0)}
    bench.report_wake(runs, bench.wakes(here, None, bench.releases(runs)))
    printed = capsys.readouterr().out
    assert "wake_latched = 0" in printed and "wake_startup_ns = 70.0" in printed
    assert "wake_relock_ns = " in printed


def test_saved_wake_takes_the_supply_tag_off(tmp_path):
    run = wake_run(vctrl=1e-3, startup=60.0)
    path = tmp_path / "wake.out"
    path.write_text("# ss -40 C\n" + "".join(f"{name}_0950 = {float(value)}\n" for name, value in run.items())
                    + "cpu_minutes = 13.3\n")
    found = bench.saved_wake(path)
    assert found["latched"] is False and found["startup_ns"] == 60.0
    assert found["vctrl_release"] == pytest.approx(0.391)


def test_saved_wake_refuses_a_short_or_missing_run(tmp_path):
    path = tmp_path / "wake.out"
    path.write_text("latched = 0\nbias_ns = 10\n")
    with pytest.raises(ValueError):
        bench.saved_wake(path)
    path.write_text("cpu_minutes = 1\n")
    with pytest.raises(ValueError):
        bench.saved_wake(path)
    with pytest.raises(FileNotFoundError):
        bench.saved_wake(tmp_path / "none.out")
    path.write_text("latched = 1\n")
    assert bench.saved_wake(path)["latched"] is True


def test_wake_report_with_a_missed_start_up(capsys):
    here = parameters(release_delay=0.0)
    late = dict(wake_run(), preset_vctrl_ns=None)
    runs = {1.0: late}
    bench.report_wake(runs, bench.wakes(here, None, bench.releases(runs)))
    printed = capsys.readouterr().out
    assert "preset missed" in printed and "wake_startup_ns =" not in printed and "wake_relock_ns = " in printed
