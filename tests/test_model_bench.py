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


OWN, LOW, HIGH = 0.70, 0.665, 0.735
PAIRS = [(OWN, OWN), (LOW, LOW), (LOW, HIGH), (HIGH, LOW), (HIGH, HIGH)]


def short_runs(presets, started, ring=None, far=None):
    held = {supply: dict(vctrl=0.39, vc1=0.39) for supply in presets}
    ring = ring or {supply: 2.95e9 for supply in presets}
    far = far if far is not None else {6: preset_run(), 58: preset_run()}
    return {"held": held, "presets": presets, "far": far, "startup": started, "ring": ring}


def test_the_supplies_are_the_point_s_own_and_the_range_s_ends_in_every_pair():
    for name, own in (("tt", 0.70), ("ss", 0.665), ("ff", 0.735)):
        point = bench.find_corner(name, -40.0)
        supplies = bench.wake_supplies(point)
        assert supplies[0] == own and sorted(supplies) == sorted({own, LOW, HIGH})
        pairs = bench.supply_pairs(point)
        assert pairs[0] == (own, own) and (LOW, HIGH) in pairs and (HIGH, LOW) in pairs
        assert len(pairs) == len(set(pairs)) == (5 if name == "tt" else 4)


def test_release_takes_the_preset_error_the_ring_along_vbn_and_the_supply_move_both_ways():
    ring = {OWN: 2.95e9, LOW: 2.94e9, HIGH: 2.97e9}
    runs = short_runs({OWN: preset_run(), LOW: preset_run(vctrl=2e-3, vc1=-1e-3), HIGH: preset_run(vbn=0.37)},
                      startup_run(), ring, {6: preset_run(vctrl=-3e-3), 58: preset_run(vctrl=1e-3)})
    found = bench.releases(runs, PAIRS)
    state = found[(OWN, OWN)]
    assert state.release.vctrl == pytest.approx(0.0) and state.release.ring == pytest.approx(1.0)
    assert state.share == 0.0
    assert [release.vctrl for release in state.written] == pytest.approx([-3e-3, 1e-3])
    low = found[(LOW, LOW)].release
    assert low.vctrl == pytest.approx(2e-3) and low.vc1 == pytest.approx(-1e-3)
    # captured low and woken high the bands run fast, the other way slow
    assert found[(LOW, HIGH)].share == pytest.approx(2.97 / 2.94 - 1)
    assert found[(HIGH, LOW)].share == pytest.approx(2.94 / 2.97 - 1)
    # vbn 10 mV under its settled level at the release leaves the ring 30 MHz slow
    assert found[(LOW, HIGH)].release.ring == pytest.approx((2.95 - 0.0) / (2.95 + 0.03))
    assert len(state.states(True)) == 3 and len(state.states(False)) == 1


def test_a_pair_without_its_runs_fails():
    runs = short_runs({OWN: preset_run(), LOW: preset_run()}, startup_run())
    with pytest.raises(ValueError):
        bench.releases(runs, PAIRS)


def test_a_latched_ring_gives_no_release():
    found = bench.releases(short_runs({OWN: preset_run(), LOW: preset_run()}, startup_run(latched=True)),
                           [(OWN, OWN), (LOW, LOW)])
    assert all(state is None for state in found.values())


def woken(vctrl=0.0, share=0.0, written=()):
    return bench.Woken(model.Release(vctrl=vctrl, vc1=vctrl), tuple(written), share)


def test_wake_worst_grows_with_the_preset_error_and_a_latch_fails():
    here = parameters(release_delay=0.0)
    ideal = bench.wakes(here, None, {(OWN, OWN): woken()})
    assert {key[0] for key in ideal} == {"same ratio"} and len(ideal) == len(model.RATIOS)
    fixed = (model.WAKE_REQUEST_CYCLES + model.WAKE_CYCLES) / 250e6
    assert all(fixed <= seconds < fixed + 100e-9 for seconds in ideal.values())
    off = bench.wakes(here, None, {(OWN, OWN): woken(10e-3)})
    assert model.worst(off)[1] > model.worst(ideal)[1] + 100e-9
    latched = bench.wakes(here, None, {(OWN, OWN): woken(), (LOW, HIGH): None})
    assert latched[("latched", (LOW, HIGH), 12, 12)] > 1.5e-6


def test_a_supply_move_of_the_bands_lengthens_the_wake_either_way():
    here = parameters(release_delay=0.0)
    entry = model.calibrate(here, 12)
    exact = model.lock_level(here, entry.band, 12 * here.fref) - here.tap(entry.dac_code)
    ideal = bench.woken_at(here, entry, entry.dac_code, woken(exact), False)
    for share in (0.004, -0.004):
        assert bench.woken_at(here, entry, entry.dac_code, woken(exact, share), False) > ideal + 10e-9


def test_a_written_ratio_takes_the_worst_far_release_and_an_unchanged_one_does_not():
    here = parameters(release_delay=0.0)
    entry = model.calibrate(here, 12)
    far = [model.Release(vctrl=10e-3, vc1=10e-3), model.Release()]
    for state in (woken(written=far), woken(written=far[::-1])):
        assert bench.woken_at(here, entry, entry.dac_code, state, True) > \
            bench.woken_at(here, entry, entry.dac_code, state, False) + 100e-9


def test_wake_after_the_other_end_takes_each_target_at_the_rule():
    here = parameters(release_delay=0.0, temperature_reading=27.625)
    # the other end's bands run 1% slow at every level, so its table sits higher and the rule moves it
    other = model.supplied(parameters(release_delay=0.0, temp=-40.0, temperature_reading=11.375), -0.01)
    found = bench.wakes(here, other, {(OWN, OWN): woken()})
    written = {key: value for key, value in found.items() if key[0].startswith("written")}
    assert len(written) + sum(key[0] == "stale" for key in found) == 7
    assert all(key[2] is None and value > 0 for key, value in written.items())


def test_wake_report_prints_the_worst_and_the_dump_node(capsys):
    here = parameters(release_delay=0.0)
    early, late = dict(bias=50.0, preset=30.0), dict(bias=70.0, preset=30.0)
    far = {6: preset_run(bias=10.0, preset=20.0), 58: preset_run(bias=10.0, preset=20.0)}
    cases = (({OWN: preset_run(**early), LOW: preset_run(**late)}, startup_run(), 70.0),
             ({OWN: preset_run(**late), LOW: preset_run(**early)}, startup_run(), 70.0),
             ({OWN: preset_run(bias=20.0, preset=30.0)}, startup_run(ring=40.0), 40.0))
    for presets, started, startup in cases:
        runs = short_runs(presets, started, far=far)
        pairs = [(volts, volts) for volts in runs["presets"]]
        found = bench.releases(runs, pairs)
        bench.report_wake(runs, found, bench.wakes(here, None, found))
        printed = capsys.readouterr().out
        assert "wake_latched = 0" in printed and f"wake_startup_ns = {startup:.1f}" in printed
        assert "wake_relock_ns = " in printed and "wake_dump_ns = 110.0" in printed


def test_the_dump_offset_is_the_largest_of_every_preset_run_in_both_orders(capsys):
    here = parameters(release_delay=0.0)
    for own, far in ((-4.5, 1.0), (1.0, -4.5)):
        runs = short_runs({OWN: dict(preset_run(), dump_offset_release_mv=own)}, startup_run(),
                          far={6: dict(preset_run(), dump_offset_release_mv=far), 58: preset_run()})
        found = bench.releases(runs, [(OWN, OWN)])
        bench.report_wake(runs, found, bench.wakes(here, None, found))
        assert "wake_dump_offset_mv = 4.500" in capsys.readouterr().out


def test_wake_report_with_a_missed_start_up(capsys):
    here = parameters(release_delay=0.0)
    runs = short_runs({OWN: dict(preset_run(), preset_vctrl_ns=None, dump_ns=None)}, startup_run())
    found = bench.releases(runs, [(OWN, OWN)])
    bench.report_wake(runs, found, bench.wakes(here, None, found))
    printed = capsys.readouterr().out
    assert "preset missed" in printed and "wake_startup_ns =" not in printed and "wake_relock_ns = " in printed
    assert "wake_dump_ns =" not in printed and "wake_dump_offset_mv = 3.000" in printed


def test_wake_report_of_a_latched_ring_prints_the_horizon(capsys):
    here = parameters(release_delay=0.0)
    runs = short_runs({OWN: preset_run()}, startup_run(latched=True))
    found = bench.releases(runs, [(OWN, OWN)])
    bench.report_wake(runs, found, bench.wakes(here, None, found))
    printed = capsys.readouterr().out
    assert "wake_latched = 1" in printed and "wake_startup_ns =" not in printed
    assert float(printed.split("wake_relock_ns = ")[1].split()[0]) > 1500


def test_the_tolerance_brackets_the_error_at_which_the_wake_misses_its_limit():
    here = parameters(release_delay=0.0)
    tolerances = bench.tolerance(here, {(OWN, OWN): woken()})
    assert set(tolerances) == {((OWN, OWN), ratio) for ratio in model.RATIOS}
    entry = model.calibrate(here, 12)
    level = model.lock_level(here, entry.band, 12 * here.fref)
    under, over = tolerances[((OWN, OWN), 12)]
    assert 0 < under < bench.TOLERANCE_CODES and 0 < over < bench.TOLERANCE_CODES
    step = bench.TOLERANCE_CODES / 2 ** bench.TOLERANCE_HALVINGS
    for error, inside in ((-under, True), (-(under + 2 * step), False), (over, True), (over + 2 * step, False)):
        offset = level + error * here.dac_lsb - here.tap(entry.dac_code)
        seconds = model.wake(here, entry, entry.dac_code, model.Release(vctrl=offset, vc1=offset),
                             horizon=bench.HORIZON)[0]
        assert (seconds <= bench.WAKE_LIMIT) == inside


def test_a_far_release_or_a_supply_move_narrows_the_tolerance_and_the_report_takes_the_least(capsys):
    here = parameters(release_delay=0.0)
    far = (model.Release(vctrl=1e-3, vc1=1e-3),)
    tolerances = bench.tolerance(here, {(OWN, OWN): woken(), (LOW, HIGH): woken(written=far), (HIGH, LOW): None})
    least = {pair: min(min(sides) for (p, _), sides in tolerances.items() if p == pair)
             for pair in ((OWN, OWN), (LOW, HIGH))}
    assert least[(LOW, HIGH)] < least[(OWN, OWN)]
    bench.report_tolerance(tolerances, {6: (-0.5, -0.8), 7: (1.2, 1.5), 8: None})
    printed = capsys.readouterr().out
    assert f"wake_tolerance_codes = {least[(LOW, HIGH)]:.3f}" in printed
    assert "+1.20 codes at N = 7, +1.50 with the reading's dither" in printed


def test_a_wake_that_misses_at_its_level_has_no_tolerance():
    here = parameters(release_delay=0.0)
    # the request and the wake cycles alone take longer than the limit
    limit = (model.WAKE_REQUEST_CYCLES + model.WAKE_CYCLES) / here.fref - 4e-9
    assert all(sides == (0.0, 0.0) for sides in bench.tolerance(here, {(OWN, OWN): woken()}, limit=limit).values())


def test_a_failed_wake_run_prints_no_wake_relock(capsys):
    def failing():
        raise ngspice.SimulationError("the wake run wrote no preset.txt")

    with ThreadPoolExecutor(max_workers=1) as pool:
        assert bench.wake_point(pool.submit(failing), parameters(release_delay=0.0), None) is None
        printed = capsys.readouterr().out
        assert "short runs failed" in printed and "wake_relock_ns" not in printed
        ring = {volts: 2.95e9 for volts in (OWN, LOW, HIGH)}
        started = pool.submit(short_runs, {OWN: preset_run(), LOW: preset_run(), HIGH: preset_run()}, startup_run(),
                              ring)
        runs, found, results = bench.wake_point(started, parameters(release_delay=0.0), None)
    assert found[(OWN, OWN)].release.ring == pytest.approx(1.0) and results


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


def test_a_far_release_equal_to_the_unchanged_one_wakes_once_and_a_different_one_stays():
    base, other = model.Release(vctrl=1e-3, vc1=1e-3), model.Release(vctrl=3e-3, vc1=3e-3)
    for written in ((base, other), (other, base)):
        state = bench.Woken(base, written, 0.0)
        assert state.states(False) == (base,)
        assert set(state.states(True)) == {base, other} and len(state.states(True)) == 2


def test_pairs_of_one_supply_move_and_release_share_their_tolerance():
    here = parameters(release_delay=0.0)
    found = {(OWN, OWN): woken(), (LOW, LOW): woken(), (LOW, HIGH): woken(share=0.01)}
    tolerances = bench.tolerance(here, found)
    assert all(tolerances[((LOW, LOW), r)] == tolerances[((OWN, OWN), r)] for r in model.RATIOS)
    assert any(tolerances[((LOW, HIGH), r)] != tolerances[((OWN, OWN), r)] for r in model.RATIOS)
