from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from benches import model as bench
from coctile import loopmodel as model
from coctile import ngspice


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

def preset_run(vctrl=0.0, vc1=0.0, vbn=0.38, bias=80.0, preset=100.0):
    return dict(vctrl_release=0.39 + vctrl, vc1_release=0.39 + vc1, tap_final=0.39, vbn_release=vbn,
                vbn_final=0.38, bias_ns=bias, preset_vctrl_ns=preset, preset_vc1_ns=preset - 2.0, dump_ns=110.0,
                vctrl_error_release_lsb=vctrl / 2.22e-3, vc1_error_release_lsb=vc1 / 2.22e-3,
                dump_offset_release_mv=3.0)


def startup_run(rail=35.0, ring=36.0, latched=False):
    if latched:
        return dict(latched=True, window_ns=96.0, level=0.39)
    return dict(latched=False, rail_ns=rail, ring_ns=ring, ring_first_ns=30.0, f_final_ghz=2.95, f_end_ghz=2.95,
                f_vbn_slope_ghz_per_v=3.0, vbn_end=0.37, window_ns=48.0, level=0.39)


def short_runs(presets, started):
    held = {supply: dict(vctrl=0.39, vc1=0.39) for supply in presets}
    return {"held": held, "presets": presets, "startup": started}


def test_release_takes_the_preset_error_and_the_ring_along_vbn():
    runs = short_runs({1.0: preset_run(), 0.95: preset_run(vctrl=2e-3, vc1=-1e-3), 1.05: preset_run(vbn=0.37)},
                      startup_run())
    found = bench.releases(runs)
    release, share = found[1.0]
    assert release.vctrl == pytest.approx(0.0) and release.ring == pytest.approx(1.0) and share == 0.0
    release, _ = found[0.95]
    assert release.vctrl == pytest.approx(2e-3) and release.vc1 == pytest.approx(-1e-3)
    # vbn 10 mV under its settled level at the release leaves the ring 30 MHz slow
    release, _ = found[1.05]
    assert release.ring == pytest.approx((2.95 - 0.0) / (2.95 + 0.03))


def test_a_latched_ring_gives_no_release():
    found = bench.releases(short_runs({1.0: preset_run(), 0.95: preset_run()}, startup_run(latched=True)))
    assert all(state is None for state in found.values())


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


def test_wake_after_the_other_end_takes_each_target_at_the_rule():
    here = parameters(release_delay=0.0, temperature_reading=27.625)
    # the other end's bands run 1% slow at every level, so its table sits higher and the rule moves it
    other = model.supplied(parameters(release_delay=0.0, temp=-40.0, temperature_reading=11.375), -0.01)
    found = bench.wakes(here, other, {1.0: (model.Release(), 0.0)})
    written = {key: value for key, value in found.items() if key[0].startswith("written")}
    assert len(written) + sum(key[0] == "stale" for key in found) == 7
    assert all(key[2] is None and value > 0 for key, value in written.items())


def test_wake_report_prints_the_worst(capsys):
    here = parameters(release_delay=0.0)
    early, late = dict(bias=50.0, preset=30.0), dict(bias=70.0, preset=30.0)
    for runs, startup in ((short_runs({1.0: preset_run(**early), 0.95: preset_run(**late)}, startup_run()), 70.0),
                          (short_runs({1.0: preset_run(**late), 0.95: preset_run(**early)}, startup_run()), 70.0),
                          (short_runs({1.0: preset_run(bias=20.0, preset=30.0)}, startup_run(ring=40.0)), 40.0)):
        found = bench.releases(runs)
        bench.report_wake(runs, found, bench.wakes(here, None, found))
        printed = capsys.readouterr().out
        assert "wake_latched = 0" in printed and f"wake_startup_ns = {startup:.1f}" in printed
        assert "wake_relock_ns = " in printed


def test_wake_report_with_a_missed_start_up(capsys):
    here = parameters(release_delay=0.0)
    runs = short_runs({1.0: dict(preset_run(), preset_vctrl_ns=None)}, startup_run())
    found = bench.releases(runs)
    bench.report_wake(runs, found, bench.wakes(here, None, found))
    printed = capsys.readouterr().out
    assert "preset missed" in printed and "wake_startup_ns =" not in printed and "wake_relock_ns = " in printed


def test_wake_report_of_a_latched_ring_prints_the_horizon(capsys):
    here = parameters(release_delay=0.0)
    runs = short_runs({1.0: preset_run()}, startup_run(latched=True))
    found = bench.releases(runs)
    bench.report_wake(runs, found, bench.wakes(here, None, found))
    printed = capsys.readouterr().out
    assert "wake_latched = 1" in printed and "wake_startup_ns =" not in printed
    assert float(printed.split("wake_relock_ns = ")[1].split()[0]) > 1500


def test_a_failed_wake_run_prints_no_wake_relock(capsys):
    def failing():
        raise ngspice.SimulationError("the wake run wrote no preset.txt")

    with ThreadPoolExecutor(max_workers=1) as pool:
        assert bench.wake_point(pool.submit(failing), parameters(release_delay=0.0), None) is None
        printed = capsys.readouterr().out
        assert "short runs failed" in printed and "wake_relock_ns" not in printed
        started = pool.submit(short_runs, {1.0: preset_run()}, startup_run())
        runs, found, results = bench.wake_point(started, parameters(release_delay=0.0), None)
    assert found[1.0][0].ring == pytest.approx(1.0) and results


# a pump side without current

HEALTHY_ROWS = [[0.32, 1.96e-6, 1.95e-6], [0.39, 1.97e-6, 1.97e-6], [0.46, 1.98e-6, 1.98e-6]]


def with_side(level, up, down):
    return [[row[0], up, down] if row[0] == level else list(row) for row in HEALTHY_ROWS]


def test_a_side_without_current_at_any_level_leaves_no_gain():
    assert not bench.without_gain(HEALTHY_ROWS)
    for level in (0.32, 0.39, 0.46):
        for up, down in ((0.0, 1.97e-6), (1.97e-6, 0.0), (-2.8e-12, 1.97e-6), (1.97e-6, -2.9e-9),
                         (-2.8e-12, -2.9e-9)):
            assert bench.without_gain(with_side(level, up, down))
    # a small but positive current still has gain
    assert not bench.without_gain(with_side(0.39, 1e-9, 1.97e-6))


def test_a_garbled_pump_row_fails():
    for row in ([0.39, float("nan"), 1.97e-6], [0.39, 1.97e-6, float("inf")], [0.39, 1.97e-6], [0.39, "1e-6", 1e-6],
                [0.39, None, 1e-6]):
        with pytest.raises(ValueError):
            bench.without_gain([HEALTHY_ROWS[0], row])


def fake_blocks(monkeypatch, tmp_path, pump):
    """The model bench's block runs with the DAC's taps of tt and a pump of the given (up, down) at each level; the
    runs after the pump's are not reached."""
    from benches import cp

    def unreached(*arguments):
        raise AssertionError("a block run after the pump's")

    monkeypatch.setattr(bench, "RUNS", tmp_path)
    monkeypatch.setattr(bench.Blocks, "taps", lambda self: (0.32, 0.14 / 63))
    monkeypatch.setattr(cp, "pump_currents",
                        lambda point, codes, level, any_sign=False, warm=None: {codes[0]: pump(level)})
    for name in ("curve", "regulator", "release", "reset_pulse"):
        monkeypatch.setattr(bench.Blocks, name, unreached)


def test_the_pump_levels_after_the_first_start_from_its_state(monkeypatch):
    from benches import cp
    from coctile.corners import corner
    calls = []
    monkeypatch.setattr(cp, "pump_currents", lambda point, codes, level, any_sign=False, warm=None:
                        calls.append((level, warm)) or {codes[0]: (23.6e-6, 23.5e-6)})
    point = corner("tt", -40.0)
    blocks = bench.Blocks(point)
    rows = blocks.pump(12, (0.46, 0.32, 0.39))
    first = cp.current_state(point, 12, 0.32)
    assert calls == [(0.32, None), (0.39, first), (0.46, first)]
    assert [row[0] for row in rows] == [0.32, 0.39, 0.46]
    # another code has no state of its own yet
    blocks.pump(9, (0.39,))
    assert calls[-1] == (0.39, None)


def test_a_pump_without_gain_prints_failing_figures(monkeypatch, tmp_path, capsys):
    code = model.GAIN_PUMP_CODE
    healthy = {0.32: (23.5e-6, 23.4e-6), 0.39: (23.6e-6, 23.6e-6), 0.46: (23.7e-6, 23.8e-6)}
    # UP into VCTRL and DN from it as the swapped UP steering pair reads at tt, DN without current, and UP of the
    # wrong sign at one window end
    for pump in (lambda level: (-3.39e-11, -3.43e-8), lambda level: (healthy[level][0], 0.0),
                 lambda level: (-1.2e-6, healthy[level][1]) if level == 0.46 else healthy[level]):
        fake_blocks(monkeypatch, tmp_path, pump)
        assert bench.main(["--corner", "tt"]) == 0
        printed = capsys.readouterr().out
        figures = ngspice.values(printed)
        assert figures["bw_min_mhz"] == 0 and figures["bw_max_mhz"] == 0 and figures["pm_min_deg"] == 0
        assert "hop_relock_ns" not in figures and "jitter_rms_ps" not in figures
        assert f"UP {pump(0.46)[0] / code:.3g} and DN {pump(0.46)[1] / code:.3g} A a code at 0.46 V" in printed
        assert "cpu_simulation_s" in figures


def test_a_pump_without_gain_writes_no_parameters(monkeypatch, tmp_path):
    fake_blocks(monkeypatch, tmp_path, lambda level: (23.6e-6, -1e-9))
    assert bench.main(["--corner", "tt", "--write", str(tmp_path / "tt.json")]) == 1
    assert not (tmp_path / "tt.json").exists()


def test_a_garbled_pump_reading_fails_the_bench(monkeypatch, tmp_path):
    for reading in ((float("nan"), 23.6e-6), (23.6e-6, None), (23.6e-6, float("inf"))):
        fake_blocks(monkeypatch, tmp_path, lambda level: reading)
        with pytest.raises(ngspice.SimulationError):
            bench.main(["--corner", "tt"])
