import re
from dataclasses import replace
import sys

import pytest

from benches import ring
from coctile.corners import corner


@pytest.fixture
def sweep(monkeypatch):
    """A sweep whose runs are recorded instead of simulated: band 5 stops at the longest step, once."""
    calls = []

    def fake_run(point, band, level, guess, spread, start_guess=(), longest=ring.LONGEST_STEP, place=ring.POINT):
        calls.append((band, level, longest))
        stopped = band == 5 and longest == ring.LONGEST_STEP
        used = ring.RETRY_STEP if stopped else longest
        return {"f_hz": ring.typical(band, level), "repeated": int(stopped), "longest": used}

    monkeypatch.setattr(ring, "run", fake_run)
    monkeypatch.setattr(ring, "starting_guess", lambda *arguments: [])
    found = ring.Sweep(corner("ff", -40))
    found.calls = calls
    return found


def test_a_band_that_stopped_runs_its_other_levels_at_the_retry_step(sweep):
    sweep.run([4, 5, 6], ring.LEVELS)
    steps = {(band, level): longest for band, level, longest in sweep.calls}
    first = max(ring.LEVELS)
    assert steps[5, first] == ring.LONGEST_STEP
    assert all(steps[5, level] == ring.RETRY_STEP for level in ring.LEVELS if level != first)
    assert all(steps[band, level] == ring.LONGEST_STEP for band in (4, 6) for level in ring.LEVELS)
    assert sweep.repeats == 1 and sweep.at_retry_step == len(ring.LEVELS)


def test_a_run_holds_the_measured_crossings_of_any_clock_within_its_spread():
    point = corner("tt", -40)
    for guess in (0.5e9, 2.0e9, 5.0e9):
        for spread in (ring.SPREAD, ring.FIRST_SPREAD):
            text, start = ring.deck(point, 3, 0.39, guess, spread)
            stop = float(re.search(r"(?m)^\.param .*\btstop=(\S+)", text)[1])
            for period in (0.999 / (guess * spread), 1 / guess, 0.999 * spread / guess):
                # the kicked ring's first upward crossing comes 25 ps in, then one each way every half period
                crossings = [25e-12 + half * period / 2 for half in range(200)]
                inside = [time for time in crossings if start <= time <= stop]
                assert len(inside) >= ring.CROSSINGS
            # no longer than the settling time and the crossings of the slowest clock need
            assert stop <= ring.SETTLE_TIME * spread ** 2 + 2.5 * spread / guess + ring.FIRST_EDGE
            assert start >= ring.SETTLE_TIME - 0.25 / guess


def test_the_stop_time_is_read_from_the_log():
    log = 'doAnalyses: TRAN:  Timestep too small; time = 1.21311e-10, timestep = 4.84778e-24: trouble with node "band0"'
    assert ring.ngspice.stop_time(log) == pytest.approx(1.21311e-10)
    assert ring.ngspice.stop_time("Error: no such vector v(outp)") is None
    assert ring.ngspice.stop_time("timestep too small; time = garbled") is None


def test_a_stop_is_repeated_once_at_the_retry_step(monkeypatch, tmp_path):
    decks = []

    def fake_deck(point, band, level, guess, spread, start_guess=(), prepare=False, longest=ring.LONGEST_STEP):
        decks.append(longest)
        return "deck", 1e-9

    def fake_run(text, folder, name):
        folder.mkdir(parents=True, exist_ok=True)
        if len(decks) == 1:
            (folder / "ring.log").write_text("Timestep too small; time = 9.00000e-10, timestep = 1e-24")
            raise ring.ngspice.SimulationError("ngspice exited with 1")

    monkeypatch.setattr(ring, "deck", fake_deck)
    monkeypatch.setattr(ring.ngspice, "run", fake_run)
    monkeypatch.setattr(ring, "folder_of", lambda point, name, place=ring.POINT: tmp_path / name)
    monkeypatch.setattr(ring, "read", lambda point, folder, start: {"f_hz": 2e9, "settled": True,
                                                                   "steps_per_cycle": ring.STEPS_PER_CYCLE})
    found = ring.run(corner("ff", -40), 1, 0.46, 2e9, ring.SPREAD)
    assert decks == [ring.LONGEST_STEP, ring.RETRY_STEP]
    assert found["repeated"] == 1 and found["longest"] == ring.RETRY_STEP


@pytest.mark.parametrize("log, runs_made", [
    ("Error: no such vector v(outp)", 1),
    ("Timestep too small; time = 1.2e-10, timestep = 1e-24", 2),
])
def test_a_failure_other_than_a_stop_or_a_second_stop_fails(monkeypatch, tmp_path, log, runs_made):
    runs = []

    def fake_run(text, folder, name):
        runs.append(name)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "ring.log").write_text(log)
        raise ring.ngspice.SimulationError("ngspice exited with 1")

    monkeypatch.setattr(ring, "deck", lambda *arguments, **options: ("deck", 1e-9))
    monkeypatch.setattr(ring.ngspice, "run", fake_run)
    monkeypatch.setattr(ring, "folder_of", lambda point, name, place=ring.POINT: tmp_path / name)
    with pytest.raises(ring.ngspice.SimulationError):
        ring.run(corner("ff", -40), 1, 0.46, 2e9, ring.SPREAD)
    assert len(runs) == runs_made


BOTH_ENDS = re.compile(r"^(aim_margin\w*|other_temp_c|band\d_f\d+mv_other_ghz|vctrl_at_3ghz_other_v|"
                       r"kvco_at_3ghz_other_ghz_per_v|kvco_at_3ghz_cold_to_hot|icp_at_3ghz_other_ua|icp_kvco_\w+)$")


def tuning(band, level, temp):
    """The typical curve, steeper at -40 C and flatter at 125 C about its mid-window frequency."""
    slope = 1.0 - 0.3 * (temp - 25) / 100
    middle = ring.typical(band, ring.MIDDLE)
    return middle + slope * (ring.typical(band, level) - middle)


@pytest.fixture
def point(monkeypatch):
    """main() at a point, with every ring and pump run recorded instead of simulated; returns its printed
    figures, its note lines and the temperatures of the ring and pump runs."""
    from benches import cp

    calls = {"ring": [], "pump": []}

    def fake_run(at, band, level, guess, spread, start_guess=(), longest=ring.LONGEST_STEP, place=ring.POINT):
        calls["ring"].append((at.temp, band, level))
        return {"f_hz": tuning(band, level, at.temp), "settled": True, "duty_pct": 48.0 + 0.01 * at.temp,
                "vreg": level + 0.002, "ring_mw": 0.2, "buffer_mw": 0.04, "repeated": 0,
                "longest": longest}

    def fake_currents(at, codes, level):
        calls["pump"].append(at.temp)
        unit = 2e-6 * (1 + (at.temp - 25) / 165)
        return {code: (code * unit, code * unit) for code in codes}

    monkeypatch.setattr(ring, "run", fake_run)
    monkeypatch.setattr(ring, "starting_guess", lambda *arguments: [])
    monkeypatch.setattr(ring, "SWEEPS", {})
    monkeypatch.setattr(ring, "POINT", ring.POINT)
    monkeypatch.setattr(cp, "pump_currents", fake_currents)

    def at(name, temp, capsys):
        monkeypatch.setattr(sys, "argv", ["ring", "--corner", name, "--temp", f"{temp:g}"])
        assert ring.main() == 0
        printed = capsys.readouterr().out.splitlines()
        values = {}
        for line in printed:
            if not line.startswith("#"):
                key, value = (part.strip() for part in line.split("="))
                values[key] = float(value)
        return values, [line for line in printed if line.startswith("# note:")], calls

    return at


def test_the_hot_point_runs_its_own_end_alone_and_prints_no_figure_of_both_ends(point, capsys):
    values, notes, calls = point("tt", 125, capsys)
    assert {temp for temp, _, _ in calls["ring"]} == {125}
    assert set(calls["pump"]) == {125}
    assert not [name for name in values if BOTH_ENDS.match(name)]
    assert len(notes) == 1 and "-40 C point" in notes[0]
    spans = [(tuning(band, 0.32, 125) / 1e9, tuning(band, 0.46, 125) / 1e9) for band in ring.BANDS]
    assert values["f_min_ghz"] == pytest.approx(min(low for low, _ in spans), rel=1e-5)
    assert values["f_max_ghz"] == pytest.approx(max(high for _, high in spans), rel=1e-5)
    assert values["overlap_min_pct"] == pytest.approx(ring.measure.overlap_pct(spans), rel=1e-5)
    assert {"band_at_3ghz", "kvco_at_3ghz_ghz_per_v", "pump_code_at_3ghz", "icp_at_3ghz_ua"} <= set(values)
    assert values["runs"] == len(calls["ring"])


def test_the_cold_point_runs_both_ends_and_prints_their_figures(point, capsys):
    values, notes, calls = point("tt", -40, capsys)
    assert {temp for temp, _, _ in calls["ring"]} == {-40, 125}
    assert set(calls["pump"]) == {-40, 125}
    assert not notes
    assert values["other_temp_c"] == 125
    for name in ("aim_margin_mv", "aim_margin_cold_chosen_mv", "aim_margin_hot_chosen_mv", "vctrl_at_3ghz_other_v",
                 "kvco_at_3ghz_other_ghz_per_v", "icp_at_3ghz_other_ua", "icp_kvco_cold_ua_ghz_per_v",
                 "icp_kvco_hot_ua_ghz_per_v", "icp_kvco_cold_to_hot"):
        assert name in values
    assert any(re.fullmatch(r"band\d_f\d+mv_other_ghz", name) for name in values)
    # the slope is 1.3 times the typical one at -40 C and 0.7 times at 125 C, not the other way round
    assert 1.6 < values["kvco_at_3ghz_cold_to_hot"] < 2.2
    assert values["aim_margin_mv"] == min(values["aim_margin_cold_chosen_mv"], values["aim_margin_hot_chosen_mv"])


def test_a_point_between_the_ends_runs_the_hot_end_as_its_other_end(point, capsys):
    values, notes, calls = point("tt", 25, capsys)
    assert {temp for temp, _, _ in calls["ring"]} == {25, 125}
    assert not notes
    assert values["other_temp_c"] == 125
    assert "aim_margin_mv" in values and "icp_kvco_cold_to_hot" in values
    # 25 C is the colder of the two here, with the typical slope against 0.7 of it
    assert 1.2 < values["kvco_at_3ghz_cold_to_hot"] < 1.7


@pytest.mark.parametrize("temp, paired", [(-40, 125), (25, 125), (125, None)])
def test_the_hot_end_pairs_with_no_other_end_and_a_point_between_keeps_its_pairing(temp, paired):
    assert ring.paired_end(temp) == paired


def test_a_run_at_another_supply_has_a_folder_of_its_own_and_a_place_keeps_its_runs_apart():
    own = corner("ss", -40)
    away = replace(own, vdd=0.735)
    assert ring.folder_of(own, "start") != ring.folder_of(away, "start")
    assert "735mV" in str(ring.folder_of(away, "start")) and "mV" not in str(ring.folder_of(own, "start"))
    assert ring.folder_of(own, "start", "wake") != ring.folder_of(own, "start")
